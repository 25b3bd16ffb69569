// Phelio behavioural model: the core (EA, pass device, Miller capacitor, divider) with its output capacitor
//
// Divider, fb at vout * r_bottom / (r_top + r_bottom)
//   I(vout->fb) = V(vout,fb) / r_top + c_ff dV(vout,fb)/dt
//   I(fb->vss)  = V(fb) / r_bottom + c_fb dV(fb)/dt
//
// Error amplifier, a Norton source into the gate
//   vd   = V(fb_ea) - V(vref) - v_offset, lagged by two mirror poles at f_mirror
//   t    = tanh(gm vd / i_max)
//   dg   = V(gate) - gate_op
//   i_ea = i_max/2 [(1 + t) c_source - (1 - t) c_sink]
//          + (g_supply + g_supply_slope tanh(dg)) (V(vin) - vin_op) - (exp(k_out dg) - 1) / (k_out r_out)
//   c_sink   = tanh((V(gate) - v_floor) / v_floor_knee)
//   c_source = tanh((V(vin,gate) - v_ceiling) / v_ceiling_knee)
//
//   The supply feed-through and the output conductance exp(k_out dg) / r_out follow the
//   gate level, so each holds at every load. tanh(dg), with dg in volts, bounds the
//   feed-through far outside the rails, where a linear term let ngspice find a false
//   operating point with the gate at hundreds of kilovolts.
//
// Gate node
//   i_ea = c_gate dV(gate)/dt + c_gate_vin dV(gate,vin)/dt + c_miller dV(gate,vout)/dt
//   These give the dominant pole, the output pole and the Miller zero gm_pass / c_miller.
//
// Pass device, vsg = V(vin,gate), vsd = V(vin,vout)
//   F      = ln(1 + exp((vsg - v_threshold) / (2 n Ut)))
//   vov    = 2 n Ut F
//   vdsat  = vdsat0 + k_vdsat vov
//   beyond = |vsd| - vdsat tanh(|vsd| / vdsat)
//   i_pass = i_spec F^2 (1 + lambda beyond) / (1 + theta vov) tanh(vsd / vdsat)
//
// Output node
//   i_pass = c_out dV(vout)/dt + c_out_vin dV(vout,vin)/dt + divider + load
//
// Supply rejection comes from g_supply and c_gate_vin at the gate, and from the pass
// device's vsg and vsd at the output, all closed by the loop.

`include "constants.vams"
`include "disciplines.vams"

module phelio_ldo(vin, vss, vout, vref, fb, fb_ea);
    inout vin, vss, vout, vref, fb, fb_ea;
    electrical vin, vss, vout, vref, fb, fb_ea;
    electrical gate, lag1, lag2;

    // divider
    parameter real r_top = 100e3 from (0:inf);
    parameter real r_bottom = 400e3 from (0:inf);
    parameter real c_ff = 0.6e-12 from [0:inf);
    parameter real c_fb = 30e-15 from [0:inf);

    // error amplifier
    parameter real gm = 110e-6 from (0:inf);
    parameter real i_max = 9e-6 from (0:inf);
    parameter real v_offset = 0.0;
    parameter real r_out = 14e6 from (0:inf);
    parameter real g_supply = 20e-9;
    parameter real g_supply_slope = 90e-9;
    parameter real k_out = -1.2;
    parameter real vin_op = 1.2;
    parameter real gate_op = 0.6;
    parameter real f_mirror = 20e6 from (0:inf);
    parameter real v_floor = 10e-3;
    parameter real v_floor_knee = 0.13 from (0:inf);
    parameter real v_ceiling = 0.1;
    parameter real v_ceiling_knee = 0.1 from (0:inf);
    parameter real c_in = 60e-15 from [0:inf);
    parameter real i_quiescent = 16e-6 from [0:inf);

    // gate node
    parameter real c_gate = 0.1e-12 from [0:inf);
    parameter real c_gate_vin = 0.15e-12 from [0:inf);
    parameter real c_miller = 6e-12 from [0:inf);

    // pass device
    parameter real i_spec = 160e-6 from (0:inf);
    parameter real v_threshold = 0.4;
    parameter real n_slope = 1.25 from (0:inf);
    parameter real theta = 0.45 from [0:inf);
    parameter real lambda = 1.8 from [0:inf);
    parameter real vdsat0 = 30e-3 from (0:inf);
    parameter real k_vdsat = 0.2 from [0:inf);

    // output node
    parameter real c_out = 50e-12 from [0:inf);
    parameter real c_out_vin = 0.1e-12 from [0:inf);

    real tau, vd, t, c_sink, c_source, dg, i_out, i_ea;
    real vsg, vsd, x, f, vov, vdsat, beyond, i_pass;

    analog begin
        tau = 1.0 / (2.0 * `M_PI * f_mirror);

        // divider
        I(vout, fb) <+ V(vout, fb) / r_top + c_ff * ddt(V(vout, fb));
        I(fb, vss) <+ V(fb, vss) / r_bottom + c_fb * ddt(V(fb, vss));

        // EA input and mirror lag; the lag nodes use a 1 S conductance, so their voltage is the lagged input
        I(fb_ea, vss) <+ c_in * ddt(V(fb_ea, vss));
        I(vref, vss) <+ c_in * ddt(V(vref, vss));
        vd = V(fb_ea, vref) - v_offset;
        I(lag1, vss) <+ V(lag1, vss) - vd + tau * ddt(V(lag1, vss));
        I(lag2, vss) <+ V(lag2, vss) - V(lag1, vss) + tau * ddt(V(lag2, vss));

        // EA output
        t = tanh(gm * V(lag2, vss) / i_max);
        c_sink = tanh((V(gate, vss) - v_floor) / v_floor_knee);
        c_source = tanh((V(vin, gate) - v_ceiling) / v_ceiling_knee);
        dg = V(gate, vss) - gate_op;
        if (abs(k_out) > 1e-6)
            i_out = (limexp(k_out * dg) - 1.0) / (k_out * r_out);
        else
            i_out = dg / r_out;
        i_ea = 0.5 * i_max * ((1.0 + t) * c_source - (1.0 - t) * c_sink)
            + (g_supply + g_supply_slope * tanh(dg)) * (V(vin, vss) - vin_op) - i_out;
        I(gate, vss) <+ -i_ea;
        I(vin, vss) <+ i_quiescent;

        // gate node
        I(gate, vss) <+ c_gate * ddt(V(gate, vss));
        I(gate, vin) <+ c_gate_vin * ddt(V(gate, vin));
        I(gate, vout) <+ c_miller * ddt(V(gate, vout));

        // pass device
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        x = (vsg - v_threshold) / (2.0 * n_slope * $vt);
        if (x > 40.0)
            f = x;
        else
            f = ln(1.0 + exp(x));
        vov = 2.0 * n_slope * $vt * f;
        vdsat = vdsat0 + k_vdsat * vov;
        beyond = abs(vsd) - vdsat * tanh(abs(vsd) / vdsat);
        i_pass = i_spec * f * f * (1.0 + lambda * beyond) / (1.0 + theta * vov) * tanh(vsd / vdsat);
        I(vin, vout) <+ i_pass;

        // output node
        I(vout, vss) <+ c_out * ddt(V(vout, vss));
        I(vout, vin) <+ c_out_vin * ddt(V(vout, vin));
    end
endmodule
