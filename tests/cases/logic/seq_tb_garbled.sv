// Stand-in for phelio_seq_tb that does not compile
module phelio_seq_tb;
    initial begin
        $display("failures = 0")
        $display("end of phelio_seq_tb");
    end
endmodule
