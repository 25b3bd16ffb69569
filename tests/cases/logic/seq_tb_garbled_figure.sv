// Stand-in for phelio_seq_tb whose figure is not an integer
module phelio_seq_tb;
    initial begin
        $display("failures = x");
        $display("end of phelio_seq_tb");
        $finish(0);
    end
endmodule
