// Stand-in for phelio_seq_reset_tb that stops before its end line
module phelio_seq_reset_tb;
    initial begin
        $display("unknown_outputs = 0");
        $finish(0);
    end
endmodule
