// Window flags of the phelio macro, as the sequencer sees them

`timescale 1ns / 1ps

// The defaults follow the benches. The Verilog-A model gives 1.0003 V at 0.1 mA and 0.076 mV/mA
// of load regulation (model bench, typical, CI run). The opening dip is the selftest bench's
// 66 mV at typical, and a 0.1 to 2 mA step undershoots by 39.9 mV at worst (step bench, ff, CI
// run), both on the extracted core. A decay of 2 clocks brings the opening dip within 1 mV in
// under 2 us.
module phelio_flags_model #(
    parameter real VOUT_NOMINAL = 1.0003,
    parameter real LOAD_SLOPE = -0.076e-3,
    parameter real LSB_MA = 0.125,
    parameter real FB_RATIO = 0.8,
    parameter real VLO = 0.76,
    parameter real VHI = 0.84,
    parameter real OPENING_DIP = 0.066,
    parameter real STEP_DIP_PER_MA = 0.021,
    parameter real SETTLE_CLOCKS = 2.0
) (
    input  logic       clk,
    input  logic       test_en,
    input  logic [3:0] tl,
    output logic       flag_lo,
    output logic       flag_hi
);

    // load slope in V/mA, dips in V at vout, settling as the decay constant in clocks
    real load_slope;
    real opening_dip;
    real step_dip_per_ma;
    real settle_clocks;

    // injected faults
    real offset[0:15];
    bit  lo_stuck;
    bit  hi_stuck;
    int  lo_low_from;
    int  lo_low_to;
    int  hi_low_from;
    int  hi_low_to;
    logic [3:0] low_code;
    bit  low_descending;

    // state of the analog side
    bit         running;
    logic [3:0] last_code;
    int         since_step;
    real        dip;
    real        vout;
    real        fb;
    bit         in_code;
    bit         descending;

    task automatic clear_faults();
        load_slope = LOAD_SLOPE;
        opening_dip = OPENING_DIP;
        step_dip_per_ma = STEP_DIP_PER_MA;
        settle_clocks = SETTLE_CLOCKS;
        for (int code = 0; code < 16; code++) offset[code] = 0.0;
        lo_stuck = 0;
        hi_stuck = 0;
        lo_low_from = 1;
        lo_low_to = 0;
        hi_low_from = 1;
        hi_low_to = 0;
        low_code = 4'd0;
        low_descending = 0;
    endtask

    initial clear_faults();

    function automatic real load_ma(logic [3:0] code);
        return LSB_MA * code;
    endfunction

    // Each decision uses tl and test_en as they were before the edge. A step taken by the
    // sequencer on edge N is first decided on at edge N + 1, and the sequencer sees that
    // decision at N + 2.
    always @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            running = 0;
            descending = 0;
            flag_lo <= 1'b0;
            flag_hi <= 1'b0;
        end else begin
            if (!running) begin
                dip = opening_dip;
                since_step = 1;
            end else if (tl != last_code) begin
                descending = descending || tl < last_code;
                dip = step_dip_per_ma * (load_ma(tl) - load_ma(last_code));
                since_step = 1;
            end else begin
                since_step++;
            end
            running = 1;
            last_code = tl;

            vout = VOUT_NOMINAL + load_slope * load_ma(tl) + offset[tl]
                - dip * $exp(-(since_step - 1) / settle_clocks);
            fb = FB_RATIO * vout;

            // forced lows apply at low_code alone, or at every code while it is 0, and to every
            // decision from the first step down with low_descending
            in_code = low_code == 4'd0 || low_code == tl;
            flag_lo <= fb > VLO && !lo_stuck && !(low_descending && descending)
                && !(in_code && since_step >= lo_low_from && since_step <= lo_low_to);
            flag_hi <= VHI > fb && !hi_stuck && !(low_descending && descending)
                && !(in_code && since_step >= hi_low_from && since_step <= hi_low_to);
        end
    end

endmodule
