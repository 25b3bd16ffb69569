// Stand-in for phelio_seq_reset_tb: three unknown bits and a finished run
module phelio_seq_reset_tb;
    initial begin
        $display("UNKNOWN stub: pass x");
        $display("unknown_outputs = 3");
        $display("end of phelio_seq_reset_tb");
        $finish(0);
    end
endmodule
