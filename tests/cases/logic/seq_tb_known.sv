// Stand-in for phelio_seq_tb: two failed checks and a finished run
module phelio_seq_tb;
    initial begin
        $display("FAIL stub: first check");
        $display("FAIL stub: second check");
        $display("failures = 2");
        $display("end of phelio_seq_tb");
        $finish(0);
    end
endmodule
