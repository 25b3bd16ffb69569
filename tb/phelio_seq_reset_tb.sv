// Reset test of phelio_seq with unknown inputs, with and without a running clock

`timescale 1ns / 1ps

module phelio_seq_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       start;
    logic       flag_lo;
    logic       flag_hi;
    logic       test_en;
    logic [3:0] tl;
    logic       done;
    logic       pass;

    phelio_seq seq (.*);

    // 5 MHz while running, otherwise held where it was left
    bit clock_running = 0;

    always #100 if (clock_running) clk = ~clk;

    int unknown_outputs = 0;

    function automatic int count_unknown();
        logic [6:0] outputs;
        int count;

        outputs = {test_en, tl, done, pass};
        count = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(string where);
        int count;

        count = count_unknown();
        if (count > 0) begin
            unknown_outputs += count;
            $display("UNKNOWN %s at %0d ns: test_en %b, tl %b, done %b, pass %b", where,
                $time, test_en, tl, done, pass);
        end
    endtask

    task automatic check_clocks(int count, string where);
        repeat (count) begin
            @(negedge clk);
            check(where);
        end
    endtask

    task automatic drive(logic en_level, logic start_level, logic flag_lo_level,
        logic flag_hi_level);
        en = en_level;
        start = start_level;
        flag_lo = flag_lo_level;
        flag_hi = flag_hi_level;
    endtask

    initial begin
        // power-up with nothing driven
        clk = 1'bx;
        rst_n = 1'bx;
        drive(1'bz, 1'bx, 1'bz, 1'bx);
        #50;

        // Every output must start unknown, or the test could not tell a reset from the
        // simulator's own start values.
        if (count_unknown() != 7) begin
            $display("FAIL outputs known before any reset: test_en %b, tl %b, done %b, pass %b",
                test_en, tl, done, pass);
            $finish(0);
        end

        // reset with the clock undriven and the inputs unknown
        rst_n = 1'b0;
        #1;
        check("reset, clock undriven");
        #300;
        check("reset held, clock undriven");

        // release with known inputs, clock still stopped low
        clk = 1'b0;
        #100;
        drive(1'b1, 1'b0, 1'b0, 1'b0);
        #50;
        rst_n = 1'b1;
        #50;
        check("released, clock stopped");
        clock_running = 1;
        check_clocks(10, "released, clock running");

        // inputs go unknown with the clock running, which leaves the state unknown
        drive(1'bx, 1'bx, 1'bx, 1'bz);
        repeat (5) @(posedge clk);

        // reset with the clock running, mid-cycle
        #37;
        rst_n = 1'b0;
        #1;
        check("reset, clock running, inputs unknown");
        check_clocks(5, "reset held, clock running, inputs unknown");

        // release with en still unknown, then known
        drive(1'bx, 1'b0, 1'b1, 1'b1);
        @(posedge clk);
        #50;
        rst_n = 1'b1;
        check_clocks(10, "released, clock running, en unknown");
        en = 1'b1;
        check_clocks(10, "released, clock running");

        // A run judged on unknown flags, stopped with the clock high and reset. The start waits
        // out the hold-off, 102 clocks after en rose.
        @(posedge clk);
        #50;
        start = 1'b1;
        @(posedge clk);
        #50;
        start = 1'b0;
        repeat (100) @(posedge clk);
        #50;
        // without a run the case would test nothing, so the test stops short of its end line
        if (test_en !== 1'b1) begin
            $display("FAIL no run to judge unknown flags: test_en %b", test_en);
            $finish(0);
        end
        drive(1'b1, 1'b0, 1'bx, 1'bx);
        repeat (30) @(posedge clk);
        clock_running = 0;
        #50;
        en = 1'bx;
        rst_n = 1'b0;
        #1;
        check("reset, clock stopped high, run on unknown flags, en unknown");
        #300;
        check("reset held, clock stopped high");
        drive(1'b1, 1'b0, 1'b1, 1'b1);
        rst_n = 1'b1;
        #50;
        check("released, clock stopped high");

        // a whole run with known inputs after the resets, from a start during the hold-off
        clock_running = 1;
        check_clocks(5, "released, clock restarted");
        @(posedge clk);
        #50;
        start = 1'b1;
        @(posedge clk);
        #50;
        start = 1'b0;
        check_clocks(240, "run after reset");
        if (done !== 1'b1) begin
            $display("FAIL no finished run after the resets: done %b", done);
            $finish(0);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of phelio_seq_reset_tb");
        $finish(0);
    end

    // the test ends by its own count of clocks
    initial begin
        #1ms;
        $display("FAIL watchdog: the reset test ran past 1 ms");
        $finish(0);
    end

endmodule
