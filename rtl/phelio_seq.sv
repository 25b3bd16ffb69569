// Self-test sequencer of the Phelio LDO, which steps the test load and judges the window flags.
// A rising start raises test_en with the load code tl at 1, and tl then steps through 1, 2, 4, 8
// and 15, each code getting 16 clocks to settle and then 4 clocks in which both flags must be high.
// The run always goes through all five codes (100 clocks, 20 us at 5 MHz) and then drops test_en
// and tl on the same edge and raises done, with pass high only if no judged flag was low.

module phelio_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       flag_lo,
    input  logic       flag_hi,
    output logic       test_en,
    output logic [3:0] tl,
    output logic       done,
    output logic       pass
);

    localparam int SETTLE_CLOCKS = 16;
    localparam int JUDGE_CLOCKS = 4;
    localparam int STEP_CLOCKS = SETTLE_CLOCKS + JUDGE_CLOCKS;
    localparam logic [3:0] FIRST_CODE = 4'd1;
    localparam logic [3:0] LAST_CODE = 4'd15;

    // start comes from the tester and both flags from comparators clocked by clk, and all three
    // are sampled without a synchroniser. A flag seen on an edge holds the comparator's decision
    // from the edge before, which makes counts 16 to 19 judge the decisions taken 16 to 19 clocks
    // after a step. A start seen while a run is on is ignored.
    logic       start_seen;
    logic [4:0] count;
    logic       failed;

    logic begin_run;
    logic judging;
    logic step_end;
    logic failed_now;

    assign begin_run = start && !start_seen && !test_en;
    assign judging = test_en && count >= 5'(SETTLE_CLOCKS);
    assign step_end = test_en && count == 5'(STEP_CLOCKS - 1);
    assign failed_now = failed || (judging && !(flag_lo && flag_hi));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            test_en <= 1'b0;
            tl <= 4'd0;
            count <= 5'd0;
            failed <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            start_seen <= start;

            if (begin_run) begin
                test_en <= 1'b1;
                tl <= FIRST_CODE;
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

                    // next code, or the end of the run
                    if (tl == LAST_CODE) begin
                        test_en <= 1'b0;
                        tl <= 4'd0;
                        done <= 1'b1;
                        pass <= !failed_now;
                    end else if (tl == 4'd8) begin
                        tl <= LAST_CODE;
                    end else begin
                        tl <= tl << 1;
                    end
                end
            end
        end
    end

endmodule
