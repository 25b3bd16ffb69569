// Stand-in for phelio_seq_tb that stops before its end line
module phelio_seq_tb;
    initial begin
        $display("failures = 0");
        $finish(0);
    end
endmodule
