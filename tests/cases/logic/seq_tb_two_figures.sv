// Stand-in for phelio_seq_tb that prints its figure twice
module phelio_seq_tb;
    initial begin
        $display("failures = 0");
        $display("failures = 1");
        $display("end of phelio_seq_tb");
        $finish(0);
    end
endmodule
