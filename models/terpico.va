// Terpico behavioural model, continuous in time, parameters from block benches at one corner.
`include "constants.vams"
`include "disciplines.vams"

`define TAPS 128
`define MUX_TAPS 64
`define BASE_UNITS 4
`define SOURCE_UNITS 35
`define CORE_REFERENCE 0.4
`define SUPPLY 0.6
`define LCG_MODULUS 2147483647.0

module terpico(vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4,
               sel0, sel1, sel2, sel3, sel4, sel5, trim_en, ibias, vdd_trim);
inout vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4;
inout sel0, sel1, sel2, sel3, sel4, sel5, trim_en, ibias, vdd_trim;
electrical vdd, vss, vref, vbuf, ctrl0, ctrl1, ctrl2, ctrl3, ctrl4;
electrical sel0, sel1, sel2, sel3, sel4, sel5, trim_en, ibias, vdd_trim;
electrical core;

// NATIVE SOURCE: ln of one unit's current over t (C from 25) and body bias (Vcore - 0.4)
parameter real src_p00 = -23.0;
parameter real src_p01 = -7.5;
parameter real src_p02 = 0.0;
parameter real src_p03 = 0.0;
parameter real src_p10 = 0.06;
parameter real src_p11 = 0.0;
parameter real src_p12 = 0.0;
parameter real src_p13 = 0.0;
parameter real src_p20 = 0.0;
parameter real src_p21 = 0.0;
parameter real src_p22 = 0.0;
parameter real src_p23 = 0.0;
parameter real src_p30 = 0.0;
parameter real src_p31 = 0.0;
parameter real src_p32 = 0.0;
parameter real src_p33 = 0.0;
parameter real src_v1 = 0.0;              // per V of supply above 0.6 V
parameter real src_v2 = 0.0;
parameter real src_vt = 0.0;

// DIODE STACK: ln of its current over t and (Vcore - 0.4), held inside 0.15 to 0.6 V
parameter real stk_p00 = -20.7;
parameter real stk_p01 = 15.0;
parameter real stk_p02 = 0.0;
parameter real stk_p03 = 0.0;
parameter real stk_p04 = 0.0;
parameter real stk_p10 = 0.0;
parameter real stk_p11 = 0.0;
parameter real stk_p12 = 0.0;
parameter real stk_p13 = 0.0;
parameter real stk_p14 = 0.0;
parameter real stk_p20 = 0.0;
parameter real stk_p21 = 0.0;
parameter real stk_p22 = 0.0;
parameter real stk_p23 = 0.0;
parameter real stk_p24 = 0.0;
parameter real stk_p30 = 0.0;
parameter real stk_p31 = 0.0;
parameter real stk_p32 = 0.0;
parameter real stk_p33 = 0.0;
parameter real stk_p34 = 0.0;
parameter real stk_p40 = 0.0;
parameter real stk_p41 = 0.0;
parameter real stk_p42 = 0.0;
parameter real stk_p43 = 0.0;
parameter real stk_p44 = 0.0;

// STRING UNIT
parameter real str_ln_is25 = -27.0;
parameter real str_t1 = 0.08;
parameter real str_t2 = 0.0;
parameter real str_inv_n = 1.0;

// LEAKAGE: n-well per node, mux per tap and per routed level, output node at the selected tap
parameter real well_ln_is25 = -38.5;
parameter real well_t1 = 0.15;
parameter real well_t2 = 0.0;
parameter real mux_tap25 = 0.0;
parameter real mux_tap_t1 = 0.0;
parameter real mux_tap_t2 = 0.0;
parameter real mux_level25 = 0.0;
parameter real mux_level_t1 = 0.0;
parameter real mux_level_t2 = 0.0;
parameter real out_a25 = 0.0;
parameter real out_a_t1 = 0.0;
parameter real out_a_t2 = 0.0;
parameter real out_b25 = 0.0;
parameter real out_b_t1 = 0.0;
parameter real out_b_t2 = 0.0;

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
real v_in, lnstack, istack, vunit, unit_scale, iunit, incremental;
real cumulative, total, near, far, ideal, leak, bend, drawn, vtap, rth, istr;
real inward_tap, inward_level, out_a, out_b, well_is, enable;
real lcg, u1, u2, gauss, factor, offset, stack_offset, rselected;
real c0, c1, c2, c3, c4;
real lcg_string, bits0, bits1, bits2, bits3, bits4, weight;
integer code_sel, selected, node, levels, span, unit, group;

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
    code_sel = floor(sel + 0.5);
    selected = `MUX_TAPS - 1 - code_sel;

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

    // STRING UNIT
    vunit = vcore / `TAPS;
    unit_scale = safexp(str_ln_is25 + str_t1 * tc + str_t2 * tc * tc + str_inv_n * vunit / vt);
    iunit = unit_scale * (1.0 - safexp(-vunit / vt));       // one unit's current, finite at zero bias
    incremental = unit_scale / vt * (str_inv_n * (1.0 - safexp(-vunit / vt)) + safexp(-vunit / vt));

    // LEAKAGE LAWS
    well_is = exp(well_ln_is25 + well_t1 * tc + well_t2 * tc * tc);
    inward_tap = mux_tap25 * exp(mux_tap_t1 * tc + mux_tap_t2 * tc * tc);
    inward_level = mux_level25 * exp(mux_level_t1 * tc + mux_level_t2 * tc * tc);
    out_a = out_a25 * exp(out_a_t1 * tc + out_a_t2 * tc * tc);
    out_b = out_b25 * exp(out_b_t1 * tc + out_b_t2 * tc * tc);

    // DIVISION
    // Resistances are in units of one nominal unit's. A first pass finds the total and the
    // selected tap's place; the second bends each node's ideal voltage by its leakage.
    total = 0.0;
    rselected = 0.0;
    lcg_string = lcg;
    for (unit = 0; unit < `TAPS; unit = unit + 1) begin
        factor = 1.0;
        if (seed > 0) begin
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
            gauss = sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
            factor = exp(-str_sigma_vth * gauss * str_inv_n / vt);
        end
        if (unit == selected)
            rselected = total;
        total = total + 1.0 / factor;
    end
    lcg = lcg_string;
    bend = 0.0;
    drawn = iunit * `TAPS / total;
    cumulative = 0.0;
    for (node = 0; node < `TAPS; node = node + 1) begin
        ideal = vcore * (1.0 - cumulative / total);
        leak = well_is * (1.0 - safexp(-ideal / vt));
        if (node < `MUX_TAPS) begin
            levels = 0;
            span = 2;
            while (levels < 6 && (node - selected) % span == 0) begin
                levels = levels + 1;
                span = span * 2;
            end
            leak = leak - (inward_tap + levels * inward_level) * (1.0 - safexp(-(vsupply - ideal) / vt));
            if (node == selected)
                leak = leak + out_a + out_b * (ideal - `CORE_REFERENCE);
        end
        near = min(cumulative, rselected);
        far = max(cumulative, rselected);
        bend = bend + leak * near * (total - far) / total;
        drawn = drawn + leak * (total - cumulative) / total;
        factor = 1.0;
        if (seed > 0) begin
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u1 = lcg / `LCG_MODULUS;
            lcg = 16807.0 * lcg; lcg = lcg - floor(lcg / `LCG_MODULUS) * `LCG_MODULUS; u2 = lcg / `LCG_MODULUS;
            gauss = sqrt(-2.0 * ln(u1)) * cos(2.0 * `M_PI * u2);
            factor = exp(-str_sigma_vth * gauss * str_inv_n / vt);
        end
        cumulative = cumulative + 1.0 / factor;
    end
    vtap = vcore * (1.0 - rselected / total) - bend / incremental;

    // CORE NODE
    I(vdd, core) <+ isrc;
    I(core, vss) <+ istack + drawn;

    // OUTPUT
    // vref follows the selected tap through the tap's Thevenin resistance: the string above
    // and below it in parallel, and the stack seen through the upper part.
    rth = rselected * (total - rselected) / total / incremental
        + (total - rselected) * (total - rselected) / (total * total) * 2.0 * vt / max(istack, 1e-18);
    I(vref, vss) <+ (V(vref, vss) - vtap) / rth;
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
