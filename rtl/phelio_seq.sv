// Self-test sequencer of the Phelio LDO, which steps the test load and judges the window flags.
// Once en has been high for 100 clocks (20 us at 5 MHz, the regulator's start-up), a rising start
// raises test_en with the load code tl at 1 and steps tl through 1, 2, 4, 8 and 15, each code
// getting 16 clocks to settle and then 4 clocks in which both flags must be high. The run then
// steps tl back down through 8, 4, 2 and 1, 8 clocks each and not judged, before test_en and tl
// fall together and done rises, with pass high only if no judged flag was low. A fall of en ends
// a run at once with pass low, because the comparators lose their bias with it.

module phelio_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       flag_lo,
    input  logic       flag_hi,
    output logic       test_en,
    output logic [3:0] tl,
    output logic       done,
    output logic       pass
);

    localparam int HOLDOFF_CLOCKS = 100;
    localparam int SETTLE_CLOCKS = 16;
    localparam int JUDGE_CLOCKS = 4;
    localparam int STEP_CLOCKS = SETTLE_CLOCKS + JUDGE_CLOCKS;
    localparam int RAMP_CLOCKS = 8;
    localparam logic [3:0] FIRST_CODE = 4'd1;
    localparam logic [3:0] TURN_CODE = 4'd8;
    localparam logic [3:0] LAST_CODE = 4'd15;

    // en synchroniser and hold-off
    logic       en_meta;
    logic       en_sync;
    logic [6:0] holdoff;

    // start comes from the tester and both flags from comparators clocked by clk, and all three
    // are sampled without a synchroniser. A flag seen on an edge holds the comparator's decision
    // from the edge before, which makes counts 16 to 19 judge the decisions taken 16 to 19 clocks
    // after a step. A start seen while a run is on is ignored.
    logic       start_seen;
    logic       start_waiting;
    logic       ramping;
    logic [4:0] count;
    logic       failed;

    logic start_edge;
    logic ready;
    logic begin_run;
    logic judging;
    logic step_end;
    logic failed_now;

    assign start_edge = start && !start_seen;
    assign ready = holdoff == 7'(HOLDOFF_CLOCKS - 1);
    assign begin_run = ready && !test_en && (start_edge || start_waiting);
    assign judging = test_en && !ramping && count >= 5'(SETTLE_CLOCKS);
    assign step_end = test_en && count == (ramping ? 5'(RAMP_CLOCKS - 1) : 5'(STEP_CLOCKS - 1));
    assign failed_now = failed || (judging && !(flag_lo && flag_hi));

    // A start taken while en is low or during the hold-off waits for the end of the hold-off. We
    // keep it rather than drop it, because a start raised with en is seen before the synchronised
    // en rises, and a tester waiting for done would otherwise wait forever. done and pass clear
    // as soon as a start is taken, so the old verdict is never read as the answer to the new one.
    //
    // en falling with no run on leaves done and pass as they are. They describe the last run,
    // and the logic stays powered, so the verdict can still be read in power-down. Reset clears
    // the synchroniser, so a release with en high holds off again, because the sequencer cannot
    // know how long the regulator has been up.
    //
    // Power-down is the else branch of if (en_sync) on purpose. An unknown en in simulation then
    // ends a run with pass low and keeps the hold-off at 0, as a low en does.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            holdoff <= 7'd0;
            start_seen <= 1'b0;
            start_waiting <= 1'b0;
            test_en <= 1'b0;
            tl <= 4'd0;
            ramping <= 1'b0;
            count <= 5'd0;
            failed <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            start_seen <= start;

            if (en_sync) begin
                if (!ready) begin
                    holdoff <= holdoff + 7'd1;
                end

                if (begin_run) begin
                    start_waiting <= 1'b0;
                    test_en <= 1'b1;
                    tl <= FIRST_CODE;
                    ramping <= 1'b0;
                    count <= 5'd0;
                    failed <= 1'b0;
                    done <= 1'b0;
                    pass <= 1'b0;
                end else if (test_en) begin
                    failed <= failed_now;

                    if (!step_end) begin
                        count <= count + 5'd1;
                    end else begin
                        count <= 5'd0;

                        // next code, the turn into the ramp-down, or the end of the run
                        if (!ramping) begin
                            if (tl == LAST_CODE) begin
                                ramping <= 1'b1;
                                tl <= TURN_CODE;
                            end else if (tl == TURN_CODE) begin
                                tl <= LAST_CODE;
                            end else begin
                                tl <= tl << 1;
                            end
                        end else if (tl != FIRST_CODE) begin
                            tl <= tl >> 1;
                        end else begin
                            test_en <= 1'b0;
                            tl <= 4'd0;
                            ramping <= 1'b0;
                            done <= 1'b1;
                            pass <= !failed_now;
                        end
                    end
                end else if (start_edge) begin
                    start_waiting <= 1'b1;
                    done <= 1'b0;
                    pass <= 1'b0;
                end
            end else begin
                // power-down
                holdoff <= 7'd0;

                if (test_en) begin
                    test_en <= 1'b0;
                    tl <= 4'd0;
                    ramping <= 1'b0;
                    count <= 5'd0;
                    done <= 1'b1;
                    pass <= 1'b0;
                end else if (start_edge) begin
                    start_waiting <= 1'b1;
                    done <= 1'b0;
                    pass <= 1'b0;
                end
            end
        end
    end

endmodule
