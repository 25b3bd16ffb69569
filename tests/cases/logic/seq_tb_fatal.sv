// Stand-in for phelio_seq_tb that dies in $fatal after printing a figure
module phelio_seq_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stub stopped");
        $display("end of phelio_seq_tb");
    end
endmodule
