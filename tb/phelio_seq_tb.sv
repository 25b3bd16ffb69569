// Self-checking testbench of phelio_seq around the window flags model

`timescale 1ns / 1ps

module phelio_seq_tb;

    localparam int STEP_CLOCKS = 20;
    localparam int RUN_CLOCKS = 100;
    localparam int LAST_INDEX = 4;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       flag_lo;
    logic       flag_hi;
    logic       test_en;
    logic [3:0] tl;
    logic       done;
    logic       pass;

    phelio_seq seq (.*);

    phelio_flags_model flags (
        .clk(clk),
        .test_en(test_en),
        .tl(tl),
        .flag_lo(flag_lo),
        .flag_hi(flag_hi)
    );

    // 5 MHz
    always #100 clk = ~clk;

    int    failures = 0;
    string case_name = "power-up";

    task automatic fail(string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    function automatic logic [3:0] code_at(int index);
        case (index)
            0: return 4'd1;
            1: return 4'd2;
            2: return 4'd4;
            3: return 4'd8;
            4: return 4'd15;
            default: return 4'd0;
        endcase
    endfunction

    // Protocol monitor. The stimulus and the case checks act a quarter period after each rising
    // edge, and the monitor samples on the falling edge, so neither races the sequencer.
    bit         watching = 0;
    logic       prev_test_en;
    logic       prev_done;
    logic       prev_pass;
    logic [3:0] prev_tl;
    int         code_index;
    int         code_clocks;
    int         run_clocks;
    int         runs_started = 0;
    int         runs_completed = 0;

    always @(negedge clk) begin
        if (watching) begin
            // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
            // so the reduction XOR stands in for it.
            if ((^{test_en, tl, done, pass}) === 1'bx) begin
                fail($sformatf("unknown output: test_en %b, tl %b, done %b, pass %b",
                    test_en, tl, done, pass));
            end else if (!rst_n) begin
                if (test_en || tl != 4'd0 || done || pass)
                    fail("outputs not idle while rst_n is low");
            end else begin
                if (test_en && tl == 4'd0)
                    fail("tl is 0 while test_en is high");
                if (!test_en && tl != 4'd0)
                    fail($sformatf("tl is %0d while test_en is low", tl));
                if (test_en && (done || pass))
                    fail("done or pass high during a run");
                if (pass && !done)
                    fail("pass high without done");

                if (test_en && !prev_test_en) begin
                    runs_started++;
                    if (tl != code_at(0))
                        fail($sformatf("run opened with tl %0d", tl));
                    code_index = 0;
                    code_clocks = 1;
                    run_clocks = 1;
                end else if (test_en) begin
                    run_clocks++;
                    if (tl == prev_tl) begin
                        code_clocks++;
                    end else begin
                        if (code_clocks != STEP_CLOCKS)
                            fail($sformatf("tl %0d lasted %0d clocks", prev_tl, code_clocks));
                        code_index++;
                        if (tl != code_at(code_index))
                            fail($sformatf("tl stepped from %0d to %0d", prev_tl, tl));
                        code_clocks = 1;
                    end
                end else if (prev_test_en) begin
                    runs_completed++;
                    if (!done)
                        fail("test_en fell without done");
                    if (code_index != LAST_INDEX || code_clocks != STEP_CLOCKS)
                        fail($sformatf("run ended after %0d clocks of tl %0d", code_clocks,
                            prev_tl));
                    if (run_clocks != RUN_CLOCKS)
                        fail($sformatf("run lasted %0d clocks", run_clocks));
                end

                if (done && !prev_done && !(prev_test_en && !test_en))
                    fail("done rose without the fall of test_en");
                if (!done && prev_done && !(test_en && !prev_test_en))
                    fail("done fell without a new run");
                if (done && prev_done && pass != prev_pass)
                    fail("pass changed while done was high");
            end

            prev_test_en = test_en;
            prev_tl = tl;
            prev_done = done;
            prev_pass = pass;
        end
    end

    // stimulus
    task automatic wait_clocks(int count);
        repeat (count) @(posedge clk);
        #50;
    endtask

    task automatic reset_part();
        rst_n = 1'b0;
        start = 1'b0;
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(2);
    endtask

    int runs_before;
    int completed_before;

    task automatic raise_start();
        runs_before = runs_started;
        completed_before = runs_completed;
        start = 1'b1;
    endtask

    task automatic start_run();
        raise_start();
        wait_clocks(1);
        start = 1'b0;
        if (test_en !== 1'b1 || tl !== code_at(0))
            fail("test_en and tl 1 did not come on the first edge after start");
    endtask

    // Checks the verdict on the edge that ends the run, then that nothing moves for some clocks
    // after. elapsed counts the clocks since start was seen.
    task automatic finish_run(bit expected, int elapsed = 1);
        logic verdict;

        wait_clocks(RUN_CLOCKS - elapsed);
        if (test_en !== 1'b1 || done !== 1'b0)
            fail("run ended before 100 clocks");
        wait_clocks(1);
        if (test_en !== 1'b0 || done !== 1'b1)
            fail("done not high after 100 clocks");
        if (pass !== expected)
            fail($sformatf("pass %b, expected %b", pass, expected));
        verdict = pass;
        wait_clocks(10);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== verdict)
            fail("outputs moved after done");
        if (runs_started != runs_before + 1 || runs_completed != completed_before + 1)
            fail($sformatf("%0d runs started and %0d completed, expected 1 and 1",
                runs_started - runs_before, runs_completed - completed_before));
    endtask

    task automatic run_case(string name, bit expected);
        case_name = name;
        reset_part();
        start_run();
        finish_run(expected);
        flags.clear_faults();
    endtask

    // cases
    int  started;
    bit  idle;
    logic [3:0] code;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        reset_part();
        watching = 1;

        // The opening dip of 66 mV takes fb to 0.747 V on the first decision, one clock after
        // test_en rises, and the flag is good again from the second. The latches give 0 before.
        case_name = "good part";
        reset_part();
        start_run();
        if (flag_lo !== 1'b0 || flag_hi !== 1'b0)
            fail("flags not 0 before the first decision");
        wait_clocks(1);
        if (flag_lo !== 1'b0 || flag_hi !== 1'b1)
            fail($sformatf("first decision flag_lo %b flag_hi %b, expected 0 and 1 (opening dip)",
                flag_lo, flag_hi));
        wait_clocks(1);
        if (flag_lo !== 1'b1 || flag_hi !== 1'b1)
            fail($sformatf("second decision flag_lo %b flag_hi %b, expected 1 and 1",
                flag_lo, flag_hi));
        finish_run(1'b1, 3);
        if (flag_lo !== 1'b0 || flag_hi !== 1'b0)
            fail("flags not 0 after the run");

        // A 60 mV offset at vout moves fb by 48 mV, 4 to 8 mV past the window's edge at any code.
        for (int index = 0; index <= LAST_INDEX; index++) begin
            code = code_at(index);
            flags.offset[code] = -0.060;
            run_case($sformatf("low output at code %0d", code), 1'b0);
        end

        for (int index = 0; index <= LAST_INDEX; index++) begin
            code = code_at(index);
            flags.offset[code] = 0.060;
            run_case($sformatf("high output at code %0d", code), 1'b0);
        end

        flags.lo_stuck = 1;
        run_case("flag_lo stuck low", 1'b0);

        flags.hi_stuck = 1;
        run_case("flag_hi stuck low", 1'b0);

        // decisions 16 to 19 clocks after a step are judged, the rest are not
        flags.lo_low_to = 15;
        flags.hi_low_to = 15;
        run_case("both flags low while settling", 1'b1);

        flags.lo_low_from = 16;
        flags.lo_low_to = 16;
        run_case("flag_lo low on the first judged decision", 1'b0);

        flags.hi_low_from = 19;
        flags.hi_low_to = 19;
        run_case("flag_hi low on the last judged decision", 1'b0);

        // the first and the last judged decision of a run
        flags.low_code = 4'd1;
        flags.lo_low_from = 16;
        flags.lo_low_to = 16;
        run_case("flag_lo low on the first judged decision of code 1 alone", 1'b0);

        flags.low_code = 4'd15;
        flags.hi_low_from = 19;
        flags.hi_low_to = 19;
        run_case("flag_hi low on the last judged decision of code 15 alone", 1'b0);

        flags.lo_low_from = 20;
        flags.lo_low_to = 20;
        flags.hi_low_from = 20;
        flags.hi_low_to = 20;
        run_case("both flags low on the decision at each step", 1'b1);

        // A 300 mV dip has decayed to 2 mV at the first judged decision with 3 clocks of
        // decay, and is still 67 mV there with 10.
        flags.opening_dip = 0.300;
        flags.settle_clocks = 3.0;
        run_case("deep dip settling in time", 1'b1);

        flags.opening_dip = 0.300;
        flags.settle_clocks = 10.0;
        run_case("deep dip settling too slowly", 1'b0);

        // start held high through the run and after it
        case_name = "start held high";
        reset_part();
        raise_start();
        started = runs_started;
        wait_clocks(1);
        if (test_en !== 1'b1)
            fail("test_en did not rise on the first edge after start");
        finish_run(1'b1);
        wait_clocks(100);
        if (runs_started != started + 1 || test_en !== 1'b0 || done !== 1'b1)
            fail("run restarted while start stayed high");
        start = 1'b0;
        wait_clocks(3);
        if (runs_started != started + 1 || done !== 1'b1)
            fail("run restarted when start fell");
        raise_start();
        wait_clocks(1);
        if (test_en !== 1'b1 || done !== 1'b0)
            fail("no new run when start rose again");
        finish_run(1'b1);
        start = 1'b0;

        // start pulsed within a run, and across its last edge
        case_name = "start pulsed during a run";
        reset_part();
        start_run();
        wait_clocks(29);
        start = 1'b1;
        wait_clocks(1);
        start = 1'b0;
        wait_clocks(20);
        start = 1'b1;
        wait_clocks(5);
        start = 1'b0;
        wait_clocks(43);
        if (test_en !== 1'b1 || tl !== 4'd15)
            fail("not in the last code 99 clocks into the run");
        start = 1'b1;
        wait_clocks(2);
        start = 1'b0;
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b1)
            fail("run did not end normally with start high on its last edge");
        wait_clocks(10);
        if (runs_started != runs_before + 1 || runs_completed != completed_before + 1
            || test_en !== 1'b0 || done !== 1'b1)
            fail("a start within the run began another");

        // asynchronous reset half way through
        case_name = "reset in mid-run";
        reset_part();
        start_run();
        wait_clocks(49);
        #37;
        rst_n = 1'b0;
        #1;
        if (test_en !== 1'b0 || tl !== 4'd0 || done !== 1'b0 || pass !== 1'b0)
            fail("outputs not idle 1 ns after rst_n fell");
        wait_clocks(3);
        rst_n = 1'b1;
        started = runs_started;
        wait_clocks(20);
        if (runs_started != started || test_en !== 1'b0 || done !== 1'b0 || pass !== 1'b0)
            fail("outputs not idle after reset without start");
        start_run();
        finish_run(1'b1);
        #37;
        rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || pass !== 1'b0)
            fail("done and pass not cleared by reset after a run");
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(2);

        // a failed run, then a new start on a good part without reset
        case_name = "fail then good run";
        flags.offset[4] = -0.060;
        reset_part();
        start_run();
        finish_run(1'b0);
        flags.clear_faults();
        start_run();
        finish_run(1'b1);

        case_name = "no start";
        reset_part();
        started = runs_started;
        idle = 1;
        repeat (500) begin
            wait_clocks(1);
            if (test_en !== 1'b0 || tl !== 4'd0 || done !== 1'b0 || pass !== 1'b0
                || flag_lo !== 1'b0 || flag_hi !== 1'b0)
                idle = 0;
        end
        if (!idle || runs_started != started)
            fail("outputs or flags moved with no start");

        $display("failures = %0d", failures);
        $display("end of phelio_seq_tb");
        $finish(0);
    end

    // The bench must end by its own count of clocks, so running past this is a failure.
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("FAIL watchdog: the bench ran %0d clocks", WATCHDOG_CLOCKS);
        $finish(0);
    end

endmodule
