// Terpico behavioural model, continuous in time, parameters from block benches at one corner.
`include "constants.vams"
`include "disciplines.vams"

`define TAPS 128
`define MUX_TAPS 64
`define LEVELS 6
`define BASE_UNITS 4
`define SOURCE_UNITS 35
`define CORE_REFERENCE 0.4
`define SUPPLY 0.6
`define LCG_MODULUS 2147483647.0
`define PASS_TERMS 35
`define DEVICES 256
`define SOLVE_ROUNDS 5
`define TOP_STEPS 4
`define UNIT_STEPS 4
`define U_LOW -0.5
`define U_HIGH -0.1
`define U_STEP 0.01
`define D_LOW 0.005
`define D_HIGH 0.3
`define W_LOW 0.0
`define W_HIGH 0.45
`define ON_LOW 0.02
`define ON_HIGH 0.5
`define OUTPUT_STEPS 10
`define OUTPUT_DELTA 1e-5
`define OUTPUT_STEP 0.05

// ln of an off device's channel current over its drain saturation, by its class's law at the
// clamped drive and then at one step above the lower edge for its slope; out gets the current
`define PASS_CURRENT(out, law, drive, drain, well) \
    d_in = min(max(drain, `D_LOW), `D_HIGH); \
    w_in = min(max(well, `W_LOW), `W_HIGH); \
    d_ln = ln(d_in); \
    d_sqrt = sqrt(d_in); \
    for (point = 0; point < 2; point = point + 1) begin \
        u_in = (point == 0) ? min(max(drive, `U_LOW), `U_HIGH) : `U_LOW + `U_STEP; \
        if (law == 0) \
            lower = pass_short_0 + pass_short_1 * u_in + pass_short_2 * u_in * u_in \
                + pass_short_3 * u_in * u_in * u_in + pass_short_4 * 1.0 * tc + pass_short_5 * u_in * tc \
                + pass_short_6 * u_in * u_in * tc + pass_short_7 * u_in * u_in * u_in * tc \
                + pass_short_8 * 1.0 * tc * tc + pass_short_9 * u_in * tc * tc \
                + pass_short_10 * u_in * u_in * tc * tc + pass_short_11 * u_in * u_in * u_in * tc * tc \
                + pass_short_12 * d_in + pass_short_13 * d_in * u_in + pass_short_14 * d_in * tc \
                + pass_short_15 * d_in * u_in * u_in + pass_short_16 * d_ln + pass_short_17 * d_ln * u_in \
                + pass_short_18 * d_ln * tc + pass_short_19 * d_ln * u_in * u_in + pass_short_20 * d_sqrt \
                + pass_short_21 * d_sqrt * u_in + pass_short_22 * d_sqrt * tc \
                + pass_short_23 * d_sqrt * u_in * u_in + pass_short_24 * d_in * d_in \
                + pass_short_25 * d_in * d_in * u_in + pass_short_26 * d_in * d_in * tc \
                + pass_short_27 * d_in * d_in * u_in * u_in + pass_short_28 * w_in + pass_short_29 * w_in * u_in \
                + pass_short_30 * w_in * tc + pass_short_31 * w_in * w_in + pass_short_32 * w_in * d_in \
                + pass_short_33 * w_in * u_in * u_in + pass_short_34 * w_in * w_in * u_in; \
        else if (law == 1) \
            lower = pass_long_0 + pass_long_1 * u_in + pass_long_2 * u_in * u_in + pass_long_3 * u_in * u_in * u_in \
                + pass_long_4 * 1.0 * tc + pass_long_5 * u_in * tc + pass_long_6 * u_in * u_in * tc \
                + pass_long_7 * u_in * u_in * u_in * tc + pass_long_8 * 1.0 * tc * tc \
                + pass_long_9 * u_in * tc * tc + pass_long_10 * u_in * u_in * tc * tc \
                + pass_long_11 * u_in * u_in * u_in * tc * tc + pass_long_12 * d_in + pass_long_13 * d_in * u_in \
                + pass_long_14 * d_in * tc + pass_long_15 * d_in * u_in * u_in + pass_long_16 * d_ln \
                + pass_long_17 * d_ln * u_in + pass_long_18 * d_ln * tc + pass_long_19 * d_ln * u_in * u_in \
                + pass_long_20 * d_sqrt + pass_long_21 * d_sqrt * u_in + pass_long_22 * d_sqrt * tc \
                + pass_long_23 * d_sqrt * u_in * u_in + pass_long_24 * d_in * d_in \
                + pass_long_25 * d_in * d_in * u_in + pass_long_26 * d_in * d_in * tc \
                + pass_long_27 * d_in * d_in * u_in * u_in + pass_long_28 * w_in + pass_long_29 * w_in * u_in \
                + pass_long_30 * w_in * tc + pass_long_31 * w_in * w_in + pass_long_32 * w_in * d_in \
                + pass_long_33 * w_in * u_in * u_in + pass_long_34 * w_in * w_in * u_in; \
        else \
            lower = pass_dummy_0 + pass_dummy_1 * u_in + pass_dummy_2 * u_in * u_in \
                + pass_dummy_3 * u_in * u_in * u_in + pass_dummy_4 * 1.0 * tc + pass_dummy_5 * u_in * tc \
                + pass_dummy_6 * u_in * u_in * tc + pass_dummy_7 * u_in * u_in * u_in * tc \
                + pass_dummy_8 * 1.0 * tc * tc + pass_dummy_9 * u_in * tc * tc \
                + pass_dummy_10 * u_in * u_in * tc * tc + pass_dummy_11 * u_in * u_in * u_in * tc * tc \
                + pass_dummy_12 * d_in + pass_dummy_13 * d_in * u_in + pass_dummy_14 * d_in * tc \
                + pass_dummy_15 * d_in * u_in * u_in + pass_dummy_16 * d_ln + pass_dummy_17 * d_ln * u_in \
                + pass_dummy_18 * d_ln * tc + pass_dummy_19 * d_ln * u_in * u_in + pass_dummy_20 * d_sqrt \
                + pass_dummy_21 * d_sqrt * u_in + pass_dummy_22 * d_sqrt * tc \
                + pass_dummy_23 * d_sqrt * u_in * u_in + pass_dummy_24 * d_in * d_in \
                + pass_dummy_25 * d_in * d_in * u_in + pass_dummy_26 * d_in * d_in * tc \
                + pass_dummy_27 * d_in * d_in * u_in * u_in + pass_dummy_28 * w_in + pass_dummy_29 * w_in * u_in \
                + pass_dummy_30 * w_in * tc + pass_dummy_31 * w_in * w_in + pass_dummy_32 * w_in * d_in \
                + pass_dummy_33 * w_in * u_in * u_in + pass_dummy_34 * w_in * w_in * u_in; \
        if (point == 0) \
            lnpass = lower; \
    end \
    if (drive < `U_LOW) \
        lnpass = lnpass + (drive - `U_LOW) * (lower - lnpass) / `U_STEP; \
    out = exp(lnpass) * (1.0 - exp(-(drain) / vt));

// Forward current of one on pass device of class law with its gate at vss
`define ON_CURRENT(out, law, source, well) \
    on_u = min(max(source, `ON_LOW), `ON_HIGH); \
    on_w = min(max(well, `W_LOW), `W_HIGH); \
    if ((law) == 0) \
        out = exp(on_short_0 + on_short_1 * on_u + on_short_2 * on_u * on_u + on_short_3 * on_u * on_u * on_u \
            + on_short_4 * on_u * on_u * on_u * on_u + on_short_5 * tc + on_short_6 * on_u * tc \
            + on_short_7 * on_u * on_u * tc + on_short_8 * on_u * on_u * on_u * tc \
            + on_short_9 * on_u * on_u * on_u * on_u * tc + on_short_10 * tc * tc \
            + on_short_11 * on_u * tc * tc + on_short_12 * on_u * on_u * tc * tc \
            + on_short_13 * on_u * on_u * on_u * tc * tc \
            + on_short_14 * on_u * on_u * on_u * on_u * tc * tc + on_short_15 * on_w \
            + on_short_16 * on_w * on_u + on_short_17 * on_w * tc + on_short_18 * on_w * on_w \
            + on_short_19 * on_w * on_u * on_u + on_short_20 * on_w * on_w * on_u); \
    else \
        out = exp(on_long_0 + on_long_1 * on_u + on_long_2 * on_u * on_u + on_long_3 * on_u * on_u * on_u \
            + on_long_4 * on_u * on_u * on_u * on_u + on_long_5 * tc + on_long_6 * on_u * tc \
            + on_long_7 * on_u * on_u * tc + on_long_8 * on_u * on_u * on_u * tc \
            + on_long_9 * on_u * on_u * on_u * on_u * tc + on_long_10 * tc * tc \
            + on_long_11 * on_u * tc * tc + on_long_12 * on_u * on_u * tc * tc \
            + on_long_13 * on_u * on_u * on_u * tc * tc + on_long_14 * on_u * on_u * on_u * on_u * tc * tc \
            + on_long_15 * on_w + on_long_16 * on_w * on_u + on_long_17 * on_w * tc \
            + on_long_18 * on_w * on_w + on_long_19 * on_w * on_u * on_u + on_long_20 * on_w * on_w * on_u);

// What the mux output needs from the selected tap with the output at vout: its own network's
// draw, less what the off RANGE device brings in from the other half's routed tap (cross_out)
`define OUTPUT_NEED(need_out, cross_out, vout) \
    other_v = volts[other]; \
    body_v = (mux_rails && range_code == 0) ? (vout) : ((range_code == 1) ? rail0 : rail1); \
    high_v = max(vout, other_v); \
    low_v = min(vout, other_v); \
    law = (range_code == 0) ? mux_range_lower : mux_range_upper; \
    `PASS_CURRENT(current, law, high_v - gate_select, high_v - low_v, body_v - high_v) \
    current = off_range * current; \
    cross_out = (other_v > (vout)) ? current : -current; \
    inward = exp(out_k0 + tc * (out_k1 + tc * out_k2) - (vout) / vt * (out_k3 + out_k4 * tc)); \
    own = out_scale * (exp(out_j0 + tc * (out_j1 + tc * out_j2)) * (1.0 - exp(-(vout) / vt)) + out_g * (vout) \
                       - inward * (1.0 - exp(-(vsupply - (vout)) / vt))) \
        - out_push * (junction_is * (1.0 - exp(-(rail0 - (vout)) / vt)) + jn_g * (rail0 - (vout))); \
    need_out = own - cross_out;

module terpico(vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4,
               sel0, sel1, sel2, sel3, sel4, sel5, range, trim_en, ibias, vdd_trim);
inout vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4;
inout sel0, sel1, sel2, sel3, sel4, sel5, range, trim_en, ibias, vdd_trim;
electrical vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4;
electrical sel0, sel1, sel2, sel3, sel4, sel5, range, trim_en, ibias, vdd_trim;
electrical core;

// NATIVE SOURCE: ln of one unit's current over t (C from 25) and body bias (Vcore - 0.4)
parameter real src_p00 = -23.0, src_p01 = -7.5, src_p02 = 0.0, src_p03 = 0.0;
parameter real src_p10 = 0.06, src_p11 = 0.0, src_p12 = 0.0, src_p13 = 0.0;
parameter real src_p20 = 0.0, src_p21 = 0.0, src_p22 = 0.0, src_p23 = 0.0;
parameter real src_p30 = 0.0, src_p31 = 0.0, src_p32 = 0.0, src_p33 = 0.0;
parameter real src_v1 = 0.0;              // per V of supply above 0.6 V
parameter real src_v2 = 0.0;
parameter real src_vt = 0.0;

// DIODE STACK: ln of its current over t and (Vcore - 0.4), held inside 0.15 to 0.6 V
parameter real stk_p00 = -20.7, stk_p01 = 15.0, stk_p02 = 0.0, stk_p03 = 0.0, stk_p04 = 0.0;
parameter real stk_p10 = 0.0, stk_p11 = 0.0, stk_p12 = 0.0, stk_p13 = 0.0, stk_p14 = 0.0;
parameter real stk_p20 = 0.0, stk_p21 = 0.0, stk_p22 = 0.0, stk_p23 = 0.0, stk_p24 = 0.0;
parameter real stk_p30 = 0.0, stk_p31 = 0.0, stk_p32 = 0.0, stk_p33 = 0.0, stk_p34 = 0.0;
parameter real stk_p40 = 0.0, stk_p41 = 0.0, stk_p42 = 0.0, stk_p43 = 0.0, stk_p44 = 0.0;

// STRING UNIT: ln of its current over (1 - exp(-x)), x its voltage over VT
parameter real str_ln_is25 = -27.0, str_t1 = 0.08, str_t2 = 0.0, str_t3 = 0.0;
parameter real str_x1 = 1.0, str_x2 = 0.0, str_xt = 0.0;

// JUNCTIONS: one string n-well, and the diffusions of one pass device under its well
parameter real well_ln_is25 = -38.5, well_t1 = 0.15, well_t2 = 0.0, well_g = 0.0;
parameter real jn_ln_is25 = -40.0, jn_t1 = 0.15, jn_t2 = 0.0, jn_g = 0.0;

// TREE: its form, its rails and each tap's and each routed level's share of pass devices
parameter integer mux_rails = 0 from [0:1];          // 1: wells on rail0 and rail1, 0: on n0
parameter integer mux_long_taps = 32 from [0:128];   // long pass devices reach down to this tap
parameter integer mux_long_root = 0 from [0:1];      // 1: the pass devices at the upper half's root are long
parameter integer mux_range_upper = 0 from [0:1];    // pass law of each RANGE device: 0 short, 1 long
parameter integer mux_range_lower = 0 from [0:1];
parameter real rail0_c00 = 0.0, rail0_c01 = 0.0, rail0_c02 = 0.0, rail0_c10 = 0.0, rail0_c11 = 0.0;
parameter real rail0_c12 = 0.0, rail0_c20 = 0.0, rail0_c21 = 0.0, rail0_c22 = 0.0;
parameter real rail1_c00 = 0.0, rail1_c01 = 0.0, rail1_c02 = 0.0, rail1_c10 = 0.0, rail1_c11 = 0.0;
parameter real rail1_c12 = 0.0, rail1_c20 = 0.0, rail1_c21 = 0.0, rail1_c22 = 0.0;
parameter real jn_tap = 0.0, jn_level = 0.0;

// OFF DEVICES: ln of a class's channel current over its drain saturation, and each class's scale
parameter real pass_short_0 = 0.0, pass_short_1 = 0.0, pass_short_2 = 0.0, pass_short_3 = 0.0, pass_short_4 = 0.0;
parameter real pass_short_5 = 0.0, pass_short_6 = 0.0, pass_short_7 = 0.0, pass_short_8 = 0.0, pass_short_9 = 0.0;
parameter real pass_short_10 = 0.0, pass_short_11 = 0.0, pass_short_12 = 0.0, pass_short_13 = 0.0, pass_short_14 = 0.0;
parameter real pass_short_15 = 0.0, pass_short_16 = 0.0, pass_short_17 = 0.0, pass_short_18 = 0.0, pass_short_19 = 0.0;
parameter real pass_short_20 = 0.0, pass_short_21 = 0.0, pass_short_22 = 0.0, pass_short_23 = 0.0, pass_short_24 = 0.0;
parameter real pass_short_25 = 0.0, pass_short_26 = 0.0, pass_short_27 = 0.0, pass_short_28 = 0.0, pass_short_29 = 0.0;
parameter real pass_short_30 = 0.0, pass_short_31 = 0.0, pass_short_32 = 0.0, pass_short_33 = 0.0, pass_short_34 = 0.0;
parameter real pass_long_0 = 0.0, pass_long_1 = 0.0, pass_long_2 = 0.0, pass_long_3 = 0.0, pass_long_4 = 0.0;
parameter real pass_long_5 = 0.0, pass_long_6 = 0.0, pass_long_7 = 0.0, pass_long_8 = 0.0, pass_long_9 = 0.0;
parameter real pass_long_10 = 0.0, pass_long_11 = 0.0, pass_long_12 = 0.0, pass_long_13 = 0.0, pass_long_14 = 0.0;
parameter real pass_long_15 = 0.0, pass_long_16 = 0.0, pass_long_17 = 0.0, pass_long_18 = 0.0, pass_long_19 = 0.0;
parameter real pass_long_20 = 0.0, pass_long_21 = 0.0, pass_long_22 = 0.0, pass_long_23 = 0.0, pass_long_24 = 0.0;
parameter real pass_long_25 = 0.0, pass_long_26 = 0.0, pass_long_27 = 0.0, pass_long_28 = 0.0, pass_long_29 = 0.0;
parameter real pass_long_30 = 0.0, pass_long_31 = 0.0, pass_long_32 = 0.0, pass_long_33 = 0.0, pass_long_34 = 0.0;
parameter real pass_dummy_0 = 0.0, pass_dummy_1 = 0.0, pass_dummy_2 = 0.0, pass_dummy_3 = 0.0, pass_dummy_4 = 0.0;
parameter real pass_dummy_5 = 0.0, pass_dummy_6 = 0.0, pass_dummy_7 = 0.0, pass_dummy_8 = 0.0, pass_dummy_9 = 0.0;
parameter real pass_dummy_10 = 0.0, pass_dummy_11 = 0.0, pass_dummy_12 = 0.0, pass_dummy_13 = 0.0, pass_dummy_14 = 0.0;
parameter real pass_dummy_15 = 0.0, pass_dummy_16 = 0.0, pass_dummy_17 = 0.0, pass_dummy_18 = 0.0, pass_dummy_19 = 0.0;
parameter real pass_dummy_20 = 0.0, pass_dummy_21 = 0.0, pass_dummy_22 = 0.0, pass_dummy_23 = 0.0, pass_dummy_24 = 0.0;
parameter real pass_dummy_25 = 0.0, pass_dummy_26 = 0.0, pass_dummy_27 = 0.0, pass_dummy_28 = 0.0, pass_dummy_29 = 0.0;
parameter real pass_dummy_30 = 0.0, pass_dummy_31 = 0.0, pass_dummy_32 = 0.0, pass_dummy_33 = 0.0, pass_dummy_34 = 0.0;
parameter real off_short = 1.0, off_long = 1.0, off_dummy = 1.0, off_range = 1.0;

// ON DEVICES: ln of the forward current of a short and a long pass device with the gate at vss
parameter real on_short_0 = 0.0, on_short_1 = 0.0, on_short_2 = 0.0, on_short_3 = 0.0, on_short_4 = 0.0;
parameter real on_short_5 = 0.0, on_short_6 = 0.0, on_short_7 = 0.0, on_short_8 = 0.0, on_short_9 = 0.0;
parameter real on_short_10 = 0.0, on_short_11 = 0.0, on_short_12 = 0.0, on_short_13 = 0.0, on_short_14 = 0.0;
parameter real on_short_15 = 0.0, on_short_16 = 0.0, on_short_17 = 0.0, on_short_18 = 0.0, on_short_19 = 0.0;
parameter real on_short_20 = 0.0;
parameter real on_long_0 = 0.0, on_long_1 = 0.0, on_long_2 = 0.0, on_long_3 = 0.0, on_long_4 = 0.0;
parameter real on_long_5 = 0.0, on_long_6 = 0.0, on_long_7 = 0.0, on_long_8 = 0.0, on_long_9 = 0.0;
parameter real on_long_10 = 0.0, on_long_11 = 0.0, on_long_12 = 0.0, on_long_13 = 0.0, on_long_14 = 0.0;
parameter real on_long_15 = 0.0, on_long_16 = 0.0, on_long_17 = 0.0, on_long_18 = 0.0, on_long_19 = 0.0;
parameter real on_long_20 = 0.0;

// OUTPUT: what hangs on the mux output, the RANGE drains under their well, and the path's strength
parameter real out_j0 = -60.0, out_j1 = 0.0, out_j2 = 0.0, out_g = 0.0;
parameter real out_k0 = -60.0, out_k1 = 0.0, out_k2 = 0.0, out_k3 = 1.0, out_k4 = 0.0;
parameter real out_scale = 1.0, out_push = 0.0;
parameter real path0_scale = 1.0, path1_scale = 1.0;

// WELL FEED: current the mux wells draw from n0 when they sit on it
parameter real feed_a = 0.0, feed_t1 = 0.0, feed_t2 = 0.0, feed_g = 0.0;

// OUTPUT AND READOUT
parameter real cout = 2.0e-12 from (0:inf);
parameter real buf_offset = 0.0;
parameter real buf_rout = 1.0e3 from (0:inf);

// MISMATCH: a part is drawn from its seed; seed 0 is the nominal part
(* type="instance" *) parameter integer seed = 0 from [0:inf);
parameter real str_sigma_vth = 0.0 from [0:inf);      // V, one string unit
parameter real src_sigma_vth = 0.0 from [0:inf);      // V, one native unit
parameter real src_inv_n = 0.75 from (0:inf);         // 1/n of the native units
parameter real stk_sigma = 0.0 from [0:inf);          // V, the two diodes together
parameter real buf_sigma = 0.0 from [0:inf);          // V, readout offset

analog function real cubic;
    input a0, a1, a2, a3, x;
    real a0, a1, a2, a3, x;
    cubic = a0 + x * (a1 + x * (a2 + x * a3));
endfunction

analog function real quartic;
    input a0, a1, a2, a3, a4, x;
    real a0, a1, a2, a3, a4, x;
    quartic = a0 + x * (a1 + x * (a2 + x * (a3 + x * a4)));
endfunction

// exp held linear above 40, so a Newton step far off the solution stays finite
analog function real safexp;
    input x;
    real x;
    safexp = (x < 40.0) ? exp(x) : exp(40.0) * (x - 39.0);
endfunction

analog function real bit;
    input level, supply;
    real level, supply;
    bit = 0.5 * (1.0 + tanh((level - 0.5 * supply) / 0.01));
endfunction

real vt, t, tc, vcore, vsupply, sel, count, body, body_in, lnunit, slope, isrc;
real v_in, lnstack, istack, enable, rth, offset, stack_offset;
real lcg, u1, u2, gauss, factor, weight;
real c0, c1, c2, c3, c4;
real bits0, bits1, bits2, bits3, bits4, range_bit;
real rail0, rail1, gate_select, well_bias, bias, junction_is;
real high_v, low_v, drive, drain, well, u_in, d_in, w_in, lnpass, lower, scale, current;
real total, cumulative, top, span, resistance, current_in, unit_v, unit_x, unit_log, unit_i, unit_g, level_v;
real output_v, own, inward, tap_v, vref_target, well_is, feed, core_drawn, x_path;
real other_v, body_v, need, cross_in, strength, probe_v, excess0, excess1, slope_o, step_v, on_u, on_w;
real volts[0:127];
real drops[0:127];
real leak[0:127];
integer code_sel, local, selected, other, node, levels, span_taps, unit, devices, half, base, level, parent;
integer child, whole, pair, index, ends0, ends1, round, step, inner, point, kind, range_code, k, high_node, low_node;
integer law, count_level, probe;
real d_ln, d_sqrt;
real lcg_string, gate_v, well_v, sign_i, target, next_x, factor0, vchain;

analog begin
    vt = $vt;
    t = min(max($temperature - 298.15, -25.0), 45.0);
    tc = $temperature - 298.15;
    vcore = V(core, vss);
    vsupply = V(vdd, vss);

    // CODES
    bits0 = bit(V(ctrl0, vss), vsupply);
    bits1 = bit(V(ctrl1, vss), vsupply);
    bits2 = bit(V(ctrl2, vss), vsupply);
    bits3 = bit(V(ctrl3, vss), vsupply);
    bits4 = bit(V(ctrl4, vss), vsupply);
    sel = bit(V(sel0, vss), vsupply) + 2 * bit(V(sel1, vss), vsupply) + 4 * bit(V(sel2, vss), vsupply)
        + 8 * bit(V(sel3, vss), vsupply) + 16 * bit(V(sel4, vss), vsupply) + 32 * bit(V(sel5, vss), vsupply);
    range_bit = bit(V(range, vss), vsupply);
    code_sel = floor(sel + 0.5);
    range_code = floor(range_bit + 0.5);
    local = `MUX_TAPS - 1 - code_sel;
    selected = `MUX_TAPS * range_code + local;
    other = `MUX_TAPS * (1 - range_code) + local;

    // MISMATCH DRAW: a Park-Miller sequence from the seed, in exact double arithmetic
    lcg = seed * 7919.0 + 1.0;

    // NATIVE SOURCE
    body = vcore - `CORE_REFERENCE;
    body_in = min(max(body, -0.15), 0.15);
    // each power of t first: the installed OpenVAF returns wrong values for a function call
    // nested in another call
    c0 = cubic(src_p00, src_p01, src_p02, src_p03, body_in);
    c1 = cubic(src_p10, src_p11, src_p12, src_p13, body_in);
    c2 = cubic(src_p20, src_p21, src_p22, src_p23, body_in);
    c3 = cubic(src_p30, src_p31, src_p32, src_p33, body_in);
    lnunit = cubic(c0, c1, c2, c3, t);
    slope = cubic(src_p01 + body_in * (2 * src_p02 + 3 * src_p03 * body_in),
                  src_p11 + body_in * (2 * src_p12 + 3 * src_p13 * body_in),
                  src_p21 + body_in * (2 * src_p22 + 3 * src_p23 * body_in),
                  src_p31 + body_in * (2 * src_p32 + 3 * src_p33 * body_in), t);
    lnunit = lnunit + slope * (body - body_in)
           + src_v1 * (vsupply - `SUPPLY) + src_v2 * (vsupply - `SUPPLY) * (vsupply - `SUPPLY) + src_vt * (vsupply - `SUPPLY) * t;
    count = 0.0;
    for (unit = 0; unit < `SOURCE_UNITS; unit = unit + 1) begin
        factor = 1.0;
        if (seed > 0) begin
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
            gauss = sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
            factor = exp(-src_sigma_vth * gauss * src_inv_n / vt);
        end
        // units 0 to 3 are the base group, then group b holds 2^b units under bit b
        if (unit < `BASE_UNITS)
            weight = 1.0;
        else if (unit < `BASE_UNITS + 1)
            weight = bits0;
        else if (unit < `BASE_UNITS + 3)
            weight = bits1;
        else if (unit < `BASE_UNITS + 7)
            weight = bits2;
        else if (unit < `BASE_UNITS + 15)
            weight = bits3;
        else
            weight = bits4;
        count = count + factor * weight;
    end
    isrc = count * safexp(lnunit) * (1.0 - safexp(-V(vdd, core) / vt));

    // DIODE STACK
    stack_offset = 0.0;
    if (seed > 0) begin
        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
        stack_offset = stk_sigma * sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
    end
    body = vcore - stack_offset - `CORE_REFERENCE;
    v_in = min(max(body, 0.15 - `CORE_REFERENCE), 0.6 - `CORE_REFERENCE);
    c0 = quartic(stk_p00, stk_p01, stk_p02, stk_p03, stk_p04, v_in);
    c1 = quartic(stk_p10, stk_p11, stk_p12, stk_p13, stk_p14, v_in);
    c2 = quartic(stk_p20, stk_p21, stk_p22, stk_p23, stk_p24, v_in);
    c3 = quartic(stk_p30, stk_p31, stk_p32, stk_p33, stk_p34, v_in);
    c4 = quartic(stk_p40, stk_p41, stk_p42, stk_p43, stk_p44, v_in);
    lnstack = cubic(c0, c1, c2, c3, t) + t * t * t * t * c4;
    slope = cubic(stk_p01 + v_in * (2 * stk_p02 + v_in * (3 * stk_p03 + 4 * stk_p04 * v_in)),
                  stk_p11 + v_in * (2 * stk_p12 + v_in * (3 * stk_p13 + 4 * stk_p14 * v_in)),
                  stk_p21 + v_in * (2 * stk_p22 + v_in * (3 * stk_p23 + 4 * stk_p24 * v_in)),
                  stk_p31 + v_in * (2 * stk_p32 + v_in * (3 * stk_p33 + 4 * stk_p34 * v_in)), t)
          + t * t * t * t * (stk_p41 + v_in * (2 * stk_p42 + v_in * (3 * stk_p43 + 4 * stk_p44 * v_in)));
    istack = safexp(lnstack + slope * (body - v_in)) * (1.0 - safexp(-(vcore - stack_offset) / (2.0 * vt)));

    // STRING UNITS
    total = 0.0;
    lcg_string = lcg;
    for (unit = 0; unit < `TAPS; unit = unit + 1) begin
        factor = 1.0;
        if (seed > 0) begin
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
            factor = exp(-str_sigma_vth * sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2) * str_x1 / vt);
        end
        total = total + 1.0 / factor;
        if (unit == 0)
            factor0 = factor;
    end
    lcg = lcg_string;

    // RAILS AND GATES
    if (mux_rails) begin
        rail0 = rail0_c00 + tc * (rail0_c01 + tc * rail0_c02) + vcore * (rail0_c10 + tc * (rail0_c11 + tc * rail0_c12))
              + vcore * vcore * (rail0_c20 + tc * (rail0_c21 + tc * rail0_c22));
        rail0 = min(rail0, vsupply);
        rail1 = 0.0;
        gate_select = rail0;
    end else begin
        rail0 = vcore;
        rail1 = vcore;
        gate_select = vsupply;
    end

    // DIVISION
    // The chain is solved at no less than 1 mV of core, so a solver's start at zero stays finite.
    vchain = max(vcore, 1e-3);
    // The leakage of every node is taken at the last pass's node voltages, and each pass finds
    // the top unit's current that brings the chain down to vss.
    cumulative = 0.0;
    lcg_string = lcg;
    for (unit = 0; unit < `TAPS; unit = unit + 1) begin
        volts[unit] = vchain * (1.0 - cumulative / total);
        factor = 1.0;
        if (seed > 0) begin
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
            factor = exp(-str_sigma_vth * sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2) * str_x1 / vt);
        end
        cumulative = cumulative + 1.0 / factor;
        drops[unit] = vchain / total / factor;
    end
    devices = 2 * (`MUX_TAPS - 1) + (mux_rails ? 2 * 57 : 120);
    top = 0.0;
    output_v = volts[selected];
    for (round = 0; round <= `SOLVE_ROUNDS; round = round + 1) begin
        if (!mux_rails) begin
            rail0 = volts[0];
            rail1 = volts[0];
        end else begin
            // rail1 follows n64 where the chain has put it
            level_v = volts[`MUX_TAPS];
            rail1 = rail1_c00 + tc * (rail1_c01 + tc * rail1_c02) + level_v * (rail1_c10 + tc * (rail1_c11 + tc * rail1_c12))
                  + level_v * level_v * (rail1_c20 + tc * (rail1_c21 + tc * rail1_c22));
        end
        well_is = exp(well_ln_is25 + well_t1 * tc + well_t2 * tc * tc);
        junction_is = exp(jn_ln_is25 + jn_t1 * tc + jn_t2 * tc * tc);

        // JUNCTIONS
        for (node = 0; node < `TAPS; node = node + 1) begin
            levels = 0;
            span_taps = 2;
            while (levels < `LEVELS && ((node % `MUX_TAPS) - local) % span_taps == 0) begin
                levels = levels + 1;
                span_taps = span_taps * 2;
            end
            level_v = volts[node];
            well_bias = ((node < `MUX_TAPS) ? rail0 : rail1) - level_v;
            leak[node] = well_is * (1.0 - exp(-level_v / vt)) + well_g * level_v
                       - (jn_tap + levels * jn_level) * (junction_is * (1.0 - exp(-well_bias / vt)) + jn_g * well_bias);
        end

        // OFF DEVICES
        // Device k is decoded from its index: the pass devices of each half level by level, the
        // dummies, then the off RANGE device. Each inner node is stood for by the tap the code
        // routes onto it. Kinds: 0 short, 1 long, 2 dummy, 3 RANGE.
        for (k = 0; k < devices; k = k + 1) begin
            if (k < 2 * (`MUX_TAPS - 1)) begin
                half = k / (`MUX_TAPS - 1);
                parent = k - (`MUX_TAPS - 1) * half;
                level = 1;
                pair = `MUX_TAPS / 2;
                while (parent >= pair) begin
                    parent = parent - pair;
                    level = level + 1;
                    pair = pair / 2;
                end
                base = `MUX_TAPS * half;
                child = 2 * parent + 1 - ((local >> (level - 1)) % 2);
                whole = (base >> (level - 1)) + child;
                ends0 = base + parent * (1 << level) + local % (1 << level);
                ends1 = base + child * (1 << (level - 1)) + local % (1 << (level - 1));
                kind = ((((whole + 1) << (level - 1)) <= mux_long_taps) || (mux_long_root && level == `LEVELS && half == 0))
                     ? 1 : 0;
                gate_v = gate_select;
                well_v = (half == 0) ? rail0 : rail1;
            end else begin
                index = k - 2 * (`MUX_TAPS - 1);
                if (mux_rails) begin
                    half = index / 57;
                    pair = index - 57 * half;
                    count_level = `MUX_TAPS / 2 - 1;
                end else begin
                    half = 0;
                    pair = index;
                    count_level = `MUX_TAPS - 1;
                end
                level = 1;
                while (pair >= count_level) begin
                    pair = pair - count_level;
                    level = level + 1;
                    count_level = (count_level - 1) / 2;
                end
                // on the rails a dummy's children are counted in its half, along n0 in the whole tree
                index = 2 * pair + 1;
                base = mux_rails ? `MUX_TAPS * half : `MUX_TAPS * ((index << (level - 1)) / `MUX_TAPS);
                whole = mux_rails ? index : index - (base >> (level - 1));
                ends0 = base + whole * (1 << (level - 1)) + local % (1 << (level - 1));
                index = 2 * pair + 2;
                base = mux_rails ? `MUX_TAPS * half : `MUX_TAPS * ((index << (level - 1)) / `MUX_TAPS);
                whole = mux_rails ? index : index - (base >> (level - 1));
                ends1 = base + whole * (1 << (level - 1)) + local % (1 << (level - 1));
                kind = 2;
                gate_v = gate_select;
                well_v = (half == 0) ? rail0 : rail1;
            end
            high_v = volts[ends0];
            low_v = volts[ends1];
            high_node = ends0;
            low_node = ends1;
            if (low_v > high_v) begin
                high_node = ends1;
                low_node = ends0;
                high_v = low_v;
                low_v = volts[ends0];
            end
            if (kind == 0)
                scale = off_short;
            else if (kind == 1)
                scale = off_long;
            else
                scale = off_dummy;
            law = kind;
            `PASS_CURRENT(current, law, high_v - gate_v, high_v - low_v, well_v - high_v)
            current = scale * current;
            leak[high_node] = leak[high_node] + current;
            leak[low_node] = leak[low_node] - current;
        end

        // OUTPUT
        // What the output needs from the selected tap: its own network's draw, less what the
        // off RANGE device brings in from the other half's routed tap at the present output.
        `OUTPUT_NEED(need, cross_in, output_v)
        leak[selected] = leak[selected] + need;
        leak[other] = leak[other] + cross_in;

        // CHAIN
        if (round < `SOLVE_ROUNDS) begin
            unit_x = drops[0] / vt;
            top = exp(str_ln_is25 + tc * (str_t1 + tc * (str_t2 + tc * str_t3))
                      + unit_x * (str_x1 + str_x2 * unit_x + str_xt * tc)) * (1.0 - exp(-unit_x)) * factor0;
            for (step = 0; step < `TOP_STEPS; step = step + 1) begin
                current_in = top;
                span = 0.0;
                resistance = 0.0;
                lcg = lcg_string;
                for (unit = 0; unit < `TAPS; unit = unit + 1) begin
                    factor = 1.0;
                    if (seed > 0) begin
                        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
                        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
                        factor = exp(-str_sigma_vth * sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2) * str_x1 / vt);
                    end
                    if (unit > 0)
                        current_in = current_in - leak[unit];
                    // Newton's method on ln |I|, which keeps a step sane when the current is many
                    // times the last pass's; a current up the string gives a negative voltage
                    sign_i = (current_in >= 0) ? 1.0 : -1.0;
                    target = ln(max(abs(current_in / factor), 1e-30));
                    unit_x = drops[unit] / vt;
                    if (unit_x * sign_i <= 0)
                        unit_x = sign_i * 1e-3;
                    for (inner = 0; inner < `UNIT_STEPS; inner = inner + 1) begin
                        unit_log = str_ln_is25 + tc * (str_t1 + tc * (str_t2 + tc * str_t3))
                                 + unit_x * (str_x1 + str_x2 * unit_x + str_xt * tc);
                        next_x = unit_x - (unit_log + ln(abs(1.0 - exp(-unit_x))) - target)
                                        / (str_x1 + 2 * str_x2 * unit_x + str_xt * tc + 1.0 / (exp(unit_x) - 1.0));
                        unit_x = (next_x * sign_i > 0) ? min(max(next_x, -30.0), 30.0) : unit_x / 4.0;
                    end
                    unit_v = unit_x * vt;
                    unit_log = str_ln_is25 + tc * (str_t1 + tc * (str_t2 + tc * str_t3))
                             + unit_x * (str_x1 + str_x2 * unit_x + str_xt * tc);
                    unit_g = exp(unit_log) / vt * ((str_x1 + 2 * str_x2 * unit_x + str_xt * tc) * (1.0 - exp(-unit_x))
                                                   + exp(-unit_x));
                    drops[unit] = unit_v;
                    span = span + unit_v;
                    resistance = resistance + 1.0 / (factor * unit_g);
                end
                top = top - (span - vchain) / resistance;
            end
            level_v = vchain;
            for (unit = 0; unit < `TAPS; unit = unit + 1) begin
                volts[unit] = min(max(level_v, 0.0), vsupply);
                level_v = level_v - drops[unit];
            end

            if (mux_rails) begin
                level_v = volts[`MUX_TAPS];
                rail1 = rail1_c00 + tc * (rail1_c01 + tc * rail1_c02)
                      + level_v * (rail1_c10 + tc * (rail1_c11 + tc * rail1_c12))
                      + level_v * level_v * (rail1_c20 + tc * (rail1_c21 + tc * rail1_c22));
            end

            // OUTPUT VOLTAGE
            // where the path passes what the output needs, by Newton's method from the selected
            // tap with a numerical slope and steps held under OUTPUT_STEP
            // the chain of on devices up to the output carries the reciprocal of the sum of their
            // own forward currents' reciprocals, each at the tap's voltage
            tap_v = volts[selected];
            well_v = (range_code == 0) ? rail0 : rail1;
            resistance = 0.0;
            for (level = 1; level <= `LEVELS + 1; level = level + 1) begin
                if (level <= `LEVELS) begin
                    whole = ((`MUX_TAPS * range_code) >> (level - 1)) + (local >> (level - 1));
                    law = ((((whole + 1) << (level - 1)) <= mux_long_taps)
                           || (mux_long_root && level == `LEVELS && range_code == 0)) ? 1 : 0;
                    body_v = well_v - tap_v;
                end else begin
                    law = (range_code == 0) ? mux_range_upper : mux_range_lower;
                    body_v = (mux_rails && range_code == 1) ? 0.0 : well_v - tap_v;
                end
                `ON_CURRENT(current, law, tap_v, body_v)
                resistance = resistance + 1.0 / current;
            end
            strength = ((range_code == 0) ? path0_scale : path1_scale) / resistance;
            output_v = tap_v;
            for (step = 0; step < `OUTPUT_STEPS; step = step + 1) begin
                for (probe = 0; probe < 2; probe = probe + 1) begin
                    probe_v = output_v + probe * `OUTPUT_DELTA;
                    `OUTPUT_NEED(need, cross_in, probe_v)
                    if (probe == 0)
                        excess0 = strength * (1.0 - exp((probe_v - tap_v) / vt)) - need;
                    else
                        excess1 = strength * (1.0 - exp((probe_v - tap_v) / vt)) - need;
                end
                slope_o = (excess1 - excess0) / `OUTPUT_DELTA;
                step_v = (slope_o < 0) ? -excess0 / slope_o : -`OUTPUT_STEP;
                output_v = output_v + min(max(step_v, -`OUTPUT_STEP), `OUTPUT_STEP);
            end
        end
    end
    if (mux_rails)
        feed = 0.0;
    else
        feed = feed_a * exp(feed_t1 * tc + feed_t2 * tc * tc) * (1.0 - exp(-vcore / vt)) + feed_g * vcore;
    core_drawn = (top + leak[0]) * vcore / vchain + feed;

    // CORE NODE
    I(vdd, core) <+ isrc;
    I(core, vss) <+ istack + core_drawn;

    // OUTPUT
    // vref follows the output through the path's and the tap's own resistance in the string
    vref_target = output_v;
    rth = vt / strength + 1.0 * selected * (`TAPS - selected) / (`TAPS * `TAPS) * vchain / max(top, 1e-20);
    I(vref, vss) <+ (V(vref, vss) - vref_target) / rth;
    I(vref, vss) <+ ddt(cout * V(vref, vss));

    // READOUT
    offset = buf_offset;
    if (seed > 0) begin
        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
        lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
        offset = offset + buf_sigma * sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
    end
    enable = bit(V(trim_en, vss), V(vdd_trim, vss)) * bit(V(vdd_trim, vss), 2.0);
    I(vbuf, vss) <+ (V(vbuf, vss) - enable * (V(vref, vss) + offset)) / buf_rout;
    // The bias mirror's diode, so a tester's current into ibias finds its path
    I(vdd_trim, ibias) <+ 1e-6 * safexp(V(vdd_trim, ibias) / (1.4 * vt) - 20.0);
end
endmodule
