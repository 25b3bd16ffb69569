// Self-checking testbench of phelio_seq around the window flags model

`timescale 1ns / 1ps

module phelio_seq_tb;

    localparam int SYNC_CLOCKS = 2;
    localparam int HOLDOFF_CLOCKS = 100;
    localparam int STEP_CLOCKS = 20;
    localparam int RAMP_CLOCKS = 8;
    localparam int LAST_JUDGED_INDEX = 4;
    localparam int LAST_INDEX = 8;
    localparam int JUDGED_CLOCKS = 100;
    localparam int RUN_CLOCKS = JUDGED_CLOCKS + 4 * RAMP_CLOCKS;
    localparam int WATCHDOG_CLOCKS = 30000;

    logic       clk = 1'b0;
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

    // codes of a run, judged up to LAST_JUDGED_INDEX and then stepped down
    function automatic logic [3:0] code_at(int index);
        case (index)
            0: return 4'd1;
            1: return 4'd2;
            2: return 4'd4;
            3: return 4'd8;
            4: return 4'd15;
            5: return 4'd8;
            6: return 4'd4;
            7: return 4'd2;
            8: return 4'd1;
            default: return 4'd0;
        endcase
    endfunction

    function automatic int dwell_at(int index);
        return index <= LAST_JUDGED_INDEX ? STEP_CLOCKS : RAMP_CLOCKS;
    endfunction

    // Protocol monitor. The stimulus and the case checks act a quarter period after each rising
    // edge, and the monitor samples on the falling edge, so neither races the sequencer. An en
    // that is not 1 counts as low.
    bit         watching = 0;
    logic       prev_test_en;
    logic       prev_done;
    logic       prev_pass;
    logic       prev_start;
    logic [3:0] prev_tl;
    int         code_index;
    int         code_clocks;
    int         run_clocks;
    int         en_high_samples = 0;
    int         en_low_samples = 0;
    int         since_en_low = 1000;
    bit         run_complete;
    int         runs_started = 0;
    int         runs_completed = 0;
    int         runs_cut = 0;

    always @(negedge clk) begin
        if (watching) begin
            if (en === 1'b1) begin
                en_high_samples++;
                en_low_samples = 0;
                since_en_low++;
            end else begin
                en_high_samples = 0;
                en_low_samples++;
                since_en_low = 0;
            end

            // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
            // so the reduction XOR stands in for it.
            if ((^{test_en, tl, done, pass}) === 1'bx) begin
                fail($sformatf("unknown output: test_en %b, tl %b, done %b, pass %b",
                    test_en, tl, done, pass));
            end else if (!rst_n) begin
                if (test_en || tl != 4'd0 || done || pass)
                    fail("outputs not idle while rst_n is low");
                en_high_samples = 0;
            end else begin
                if (test_en && tl == 4'd0)
                    fail("tl is 0 while test_en is high");
                if (!test_en && tl != 4'd0)
                    fail($sformatf("tl is %0d while test_en is low", tl));
                if (test_en && (done || pass))
                    fail("done or pass high during a run");
                if (pass && !done)
                    fail("pass high without done");

                // Synchroniser and hold-off take 102 edges from en to test_en at the earliest,
                // and a fall of en ends a run within 3 edges.
                if (test_en && !prev_test_en && en_high_samples < SYNC_CLOCKS + HOLDOFF_CLOCKS)
                    fail($sformatf("run began %0d clocks after en rose", en_high_samples));
                if (test_en && en_low_samples > SYNC_CLOCKS + 1)
                    fail($sformatf("test_en still high %0d clocks after en fell",
                        en_low_samples));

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
                        if (code_clocks != dwell_at(code_index))
                            fail($sformatf("tl %0d lasted %0d clocks", prev_tl, code_clocks));
                        code_index++;
                        if (tl != code_at(code_index))
                            fail($sformatf("tl stepped from %0d to %0d", prev_tl, tl));
                        code_clocks = 1;
                    end
                end else if (prev_test_en) begin
                    if (!done)
                        fail("test_en fell without done");
                    run_complete = code_index == LAST_INDEX
                        && code_clocks == dwell_at(LAST_INDEX) && run_clocks == RUN_CLOCKS;
                    if (run_complete) begin
                        runs_completed++;
                    end else begin
                        runs_cut++;
                        if (pass)
                            fail($sformatf("pass high after a run cut after %0d clocks",
                                run_clocks));
                        if (since_en_low > SYNC_CLOCKS + 1)
                            fail($sformatf("run ended after %0d clocks of tl %0d with en high",
                                code_clocks, prev_tl));
                    end
                end

                if (done && !prev_done && !(prev_test_en && !test_en))
                    fail("done rose without the fall of test_en");
                if (!done && prev_done && start !== 1'b1 && prev_start !== 1'b1)
                    fail("done fell without a start");
                if (done && prev_done && pass != prev_pass)
                    fail("pass changed while done was high");
            end

            prev_test_en = test_en;
            prev_tl = tl;
            prev_done = done;
            prev_pass = pass;
            prev_start = start;
        end
    end

    // stimulus
    task automatic wait_clocks(int count);
        repeat (count) @(posedge clk);
        #50;
    endtask

    // reset with en high, then wait out the hold-off
    task automatic reset_part();
        rst_n = 1'b0;
        start = 1'b0;
        en = 1'b1;
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(SYNC_CLOCKS + HOLDOFF_CLOCKS);
    endtask

    int runs_before;
    int completed_before;
    int cut_before;

    task automatic count_runs();
        runs_before = runs_started;
        completed_before = runs_completed;
        cut_before = runs_cut;
    endtask

    task automatic raise_start();
        count_runs();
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
    // after. elapsed counts the clocks since test_en rose, plus one.
    task automatic finish_run(bit expected, int elapsed = 1);
        logic verdict;

        wait_clocks(RUN_CLOCKS - elapsed);
        if (test_en !== 1'b1 || done !== 1'b0)
            fail($sformatf("run ended before %0d clocks", RUN_CLOCKS));
        wait_clocks(1);
        if (test_en !== 1'b0 || done !== 1'b1)
            fail($sformatf("done not high after %0d clocks", RUN_CLOCKS));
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

    // Lowers en during a run. The run must go on while the fall crosses the synchroniser and
    // end on the edge after, with done high and pass low.
    task automatic cut_run(string where);
        count_runs();
        en = 1'b0;
        wait_clocks(SYNC_CLOCKS);
        if (test_en !== 1'b1)
            fail($sformatf("run ended before en crossed the synchroniser (%s)", where));
        wait_clocks(1);
        if (test_en !== 1'b0 || tl !== 4'd0 || done !== 1'b1 || pass !== 1'b0)
            fail($sformatf("%s: test_en %b, tl %0d, done %b, pass %b after en fell",
                where, test_en, tl, done, pass));
        wait_clocks(10);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b0 || runs_cut != cut_before + 1)
            fail($sformatf("outputs moved after the cut run (%s)", where));
    endtask

    // Waits the given clocks, which must leave one clock of the hold-off, and checks that the
    // waiting start runs exactly on its last edge and ends with the expected verdict.
    task automatic run_at_hold_off_end(int clocks, bit expected, string what);
        wait_clocks(clocks);
        if (test_en !== 1'b0)
            fail("run began during the hold-off");
        count_runs();
        wait_clocks(1);
        if (test_en !== 1'b1 || tl !== code_at(0))
            fail($sformatf("%s did not run at the end of the hold-off", what));
        finish_run(expected);
    endtask

    // raises en and checks that a waiting start runs exactly at the end of the hold-off
    task automatic hold_off_then_run(bit expected);
        en = 1'b1;
        run_at_hold_off_end(SYNC_CLOCKS + HOLDOFF_CLOCKS - 1, expected, "waiting start");
    endtask

    task automatic check_idle(int clocks, logic done_level, logic pass_level, string what);
        int started;
        bit idle;

        started = runs_started;
        idle = 1;
        repeat (clocks) begin
            wait_clocks(1);
            if (test_en !== 1'b0 || tl !== 4'd0 || done !== done_level || pass !== pass_level)
                idle = 0;
        end
        if (!idle || runs_started != started)
            fail($sformatf("outputs moved %s", what));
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
        en = 1'b1;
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
        for (int index = 0; index <= LAST_JUDGED_INDEX; index++) begin
            code = code_at(index);
            flags.offset[code] = -0.060;
            run_case($sformatf("low output at code %0d", code), 1'b0);
        end

        for (int index = 0; index <= LAST_JUDGED_INDEX; index++) begin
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

        // Code 15 ends on the 101st edge of test_en, then each step down holds 8 clocks.
        case_name = "ramp-down codes and their dwell";
        reset_part();
        start_run();
        wait_clocks(JUDGED_CLOCKS - 1);
        if (test_en !== 1'b1 || tl !== 4'd15)
            fail($sformatf("tl %0d on the last judged clock, expected 15", tl));
        for (int index = LAST_JUDGED_INDEX + 1; index <= LAST_INDEX; index++) begin
            for (int clock = 0; clock < RAMP_CLOCKS; clock++) begin
                wait_clocks(1);
                if (test_en !== 1'b1 || tl !== code_at(index) || done !== 1'b0)
                    fail($sformatf("clock %0d of step %0d down: test_en %b, tl %0d, done %b",
                        clock, index - LAST_JUDGED_INDEX, test_en, tl, done));
            end
        end
        wait_clocks(1);
        if (test_en !== 1'b0 || tl !== 4'd0 || done !== 1'b1 || pass !== 1'b1)
            fail("run did not end after the last step down");

        // the ramp-down is not judged
        flags.low_descending = 1;
        run_case("both flags low in the ramp-down", 1'b1);

        // start held high through the run and after it
        case_name = "start held high";
        reset_part();
        raise_start();
        started = runs_started;
        wait_clocks(1);
        if (test_en !== 1'b1)
            fail("test_en did not rise on the first edge after start");
        finish_run(1'b1);
        wait_clocks(200);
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

        // start pulsed while settling and while judging, in the ramp-down, and across the
        // run's last edge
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
        wait_clocks(50);
        if (test_en !== 1'b1 || tl !== 4'd8)
            fail("not in the ramp-down's code 8 106 clocks into the run");
        start = 1'b1;
        wait_clocks(3);
        start = 1'b0;
        wait_clocks(22);
        if (test_en !== 1'b1 || tl !== 4'd1)
            fail("not in the last code 131 clocks into the run");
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
        check_idle(SYNC_CLOCKS + HOLDOFF_CLOCKS, 1'b0, 1'b0, "after reset without start");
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

        // A release with en high holds off again, and a reset drops a waiting start.
        case_name = "reset during the hold-off";
        reset_part();
        start_run();
        finish_run(1'b1);
        rst_n = 1'b0;
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(10);
        raise_start();
        wait_clocks(1);
        start = 1'b0;
        if (test_en !== 1'b0)
            fail("run began during the hold-off after a release");
        wait_clocks(20);
        rst_n = 1'b0;
        wait_clocks(2);
        rst_n = 1'b1;
        check_idle(300, 1'b0, 1'b0, "after a reset dropped a waiting start");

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

        // power-down and hold-off

        // start and en raised at once, 50 ns after a clock edge. The start edge is seen before the
        // synchronised en, and the run begins 102 edges after en.
        case_name = "start raised with en";
        reset_part();
        en = 1'b0;
        wait_clocks(10);
        start = 1'b1;
        hold_off_then_run(1'b1);
        check_idle(200, 1'b1, 1'b1, "while start and en stayed high");
        en = 1'b0;
        start = 1'b0;
        check_idle(20, 1'b1, 1'b1, "when start and en fell together");

        case_name = "start pulse raised with en";
        start = 1'b1;
        en = 1'b1;
        wait_clocks(1);
        start = 1'b0;
        if (done !== 1'b0 || pass !== 1'b0)
            fail("old verdict not cleared by the start");
        run_at_hold_off_end(SYNC_CLOCKS + HOLDOFF_CLOCKS - 2, 1'b1, "start pulse raised with en");

        // done from the last run falls as the start is taken, and the run waits for the end of
        // the hold-off
        case_name = "start during the hold-off";
        en = 1'b0;
        wait_clocks(10);
        en = 1'b1;
        wait_clocks(50);
        raise_start();
        wait_clocks(1);
        start = 1'b0;
        if (test_en !== 1'b0 || done !== 1'b0 || pass !== 1'b0)
            fail($sformatf("after a start 51 clocks into the hold-off: test_en %b, done %b, pass %b",
                test_en, done, pass));
        run_at_hold_off_end(SYNC_CLOCKS + HOLDOFF_CLOCKS - 52, 1'b1, "start");

        case_name = "start on the last clock of the hold-off";
        en = 1'b0;
        wait_clocks(10);
        en = 1'b1;
        wait_clocks(SYNC_CLOCKS + HOLDOFF_CLOCKS - 1);
        start_run();
        finish_run(1'b1);

        // The run goes on while the fall of en crosses the synchroniser. The flags model keeps
        // its flags good, as unbiased comparators might, and pass must still be low.
        case_name = "en falling on a settling clock";
        reset_part();
        start_run();
        wait_clocks(44);
        if (tl !== 4'd4)
            fail($sformatf("tl %0d on the fifth settling clock of code 4", tl));
        cut_run("code 4, settling");
        check_idle(50, 1'b1, 1'b0, "with en low after the cut run");
        raise_start();
        wait_clocks(1);
        start = 1'b0;
        hold_off_then_run(1'b1);

        case_name = "en falling on a judged clock";
        reset_part();
        start_run();
        wait_clocks(76);
        if (tl !== 4'd8)
            fail($sformatf("tl %0d on the first judged clock of code 8", tl));
        cut_run("code 8, judged");

        case_name = "en falling on the last judged clock";
        reset_part();
        start_run();
        wait_clocks(JUDGED_CLOCKS - 1);
        cut_run("code 15, last judged");

        case_name = "en falling in the ramp-down";
        reset_part();
        start_run();
        wait_clocks(JUDGED_CLOCKS + 11);
        if (tl !== 4'd4)
            fail($sformatf("tl %0d 12 clocks into the ramp-down", tl));
        cut_run("ramp-down, code 4");

        // A fall that has crossed the synchroniser before the run's last edge ends the run there
        // with pass low. One that crosses it on that edge leaves the finished verdict.
        case_name = "en crossing the synchroniser before the last edge";
        reset_part();
        start_run();
        wait_clocks(RUN_CLOCKS - 3);
        count_runs();
        en = 1'b0;
        wait_clocks(SYNC_CLOCKS);
        if (test_en !== 1'b1)
            fail("run ended early");
        wait_clocks(1);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b0)
            fail($sformatf("test_en %b, done %b, pass %b after the last edge", test_en, done,
                pass));

        case_name = "en crossing the synchroniser on the last edge";
        reset_part();
        start_run();
        wait_clocks(RUN_CLOCKS - 2);
        en = 1'b0;
        wait_clocks(1);
        if (test_en !== 1'b1)
            fail("run ended early");
        wait_clocks(1);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b1)
            fail($sformatf("test_en %b, done %b, pass %b after the last edge", test_en, done,
                pass));
        check_idle(20, 1'b1, 1'b1, "with en low after a finished run");

        // A low pulse across one edge ends the run, and the hold-off starts again after it.
        case_name = "en low for one clock during a run";
        reset_part();
        start_run();
        wait_clocks(30);
        en = 1'b0;
        wait_clocks(1);
        en = 1'b1;
        wait_clocks(1);
        if (test_en !== 1'b1)
            fail("run ended before the pulse crossed the synchroniser");
        wait_clocks(1);
        if (test_en !== 1'b0 || tl !== 4'd0 || done !== 1'b1 || pass !== 1'b0)
            fail($sformatf("test_en %b, tl %0d, done %b, pass %b after the pulse", test_en, tl,
                done, pass));
        raise_start();
        wait_clocks(1);
        start = 1'b0;
        if (test_en !== 1'b0 || done !== 1'b0)
            fail("start right after the pulse did not wait for the hold-off");
        run_at_hold_off_end(HOLDOFF_CLOCKS - 2, 1'b1, "start");

        case_name = "en low for one clock on a bad part";
        flags.offset[15] = -0.060;
        reset_part();
        start_run();
        wait_clocks(85);
        count_runs();
        en = 1'b0;
        wait_clocks(1);
        en = 1'b1;
        wait_clocks(2);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b0)
            fail("run not cut with pass low");
        wait_clocks(1);
        if (runs_cut != cut_before + 1)
            fail("the monitor saw no cut run");
        flags.clear_faults();

        // a high pulse while powered down starts nothing, keeps the verdict, and keeps a
        // waiting start for the next real rise
        case_name = "en high for one clock while idle";
        reset_part();
        start_run();
        finish_run(1'b1);
        en = 1'b0;
        wait_clocks(10);
        en = 1'b1;
        wait_clocks(1);
        en = 1'b0;
        check_idle(200, 1'b1, 1'b1, "after a high pulse of en");
        start = 1'b1;
        wait_clocks(1);
        start = 1'b0;
        en = 1'b1;
        wait_clocks(1);
        en = 1'b0;
        check_idle(200, 1'b0, 1'b0, "after a high pulse of en with a start waiting");
        hold_off_then_run(1'b1);

        // A start while powered down waits, through a rise of en too short for the hold-off,
        // until en has been high for the whole hold-off.
        case_name = "start while en is low";
        reset_part();
        start_run();
        finish_run(1'b1);
        en = 1'b0;
        wait_clocks(5);
        start = 1'b1;
        wait_clocks(1);
        start = 1'b0;
        if (done !== 1'b0 || pass !== 1'b0)
            fail("old verdict not cleared by the start");
        check_idle(300, 1'b0, 1'b0, "with a start waiting and en low");
        en = 1'b1;
        wait_clocks(60);
        en = 1'b0;
        check_idle(20, 1'b0, 1'b0, "after en fell during the hold-off");
        hold_off_then_run(1'b1);

        // an unknown en must never give pass high
        case_name = "en unknown during a run";
        reset_part();
        start_run();
        wait_clocks(50);
        en = 1'bx;
        wait_clocks(SYNC_CLOCKS + 1);
        if (test_en !== 1'b0 || done !== 1'b1 || pass !== 1'b0)
            fail($sformatf("test_en %b, done %b, pass %b with en unknown", test_en, done, pass));
        start = 1'b1;
        wait_clocks(1);
        start = 1'b0;
        check_idle(300, 1'b0, 1'b0, "with en unknown and a start waiting");
        hold_off_then_run(1'b1);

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
