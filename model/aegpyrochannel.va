// Behavioural model of the two-range pyroelectric readout channel, continuous time only.

`include "constants.vams"
`include "disciplines.vams"

// ELEMENT
// One self-referenced element: I = I0 tanh(V / 2Ut) with its MIM units across it and its
// joint to the substrate on the far side. gleak keeps a joint defined while I0 is zero,
// as it is at the start of an operating point. The element's capacitance steps with the
// sign of its own voltage and the joint's with the sign of the joint against in, which is
// that of out - in at dc, each as a charge of one voltage.
`define element(a, b, i0, cel_minus, cel_plus, cj_minus, cj_plus) \
    I(a, b) <+ i0 * tanh(V(a, b) / (2 * ut)) + gleak * V(a, b); \
    I(a, b) <+ ddt(cel_minus * V(a, b) + (cel_plus - cel_minus) * ramp(V(a, b), velement)); \
    I(b, vss) <+ ddt(cj_minus * V(b, vss) + (cj_plus - cj_minus) * ramp(V(b, in), velement));

module aegpyrochannel(in, vcm, iref, col, col_sel, sel_hi, sel_lo, code0, code1, code2, code3, code4, boost, vdd, vss);
    inout in, vcm, iref, col, col_sel, sel_hi, sel_lo, code0, code1, code2, code3, code4, boost, vdd, vss;
    electrical in, vcm, iref, col, col_sel, sel_hi, sel_lo, code0, code1, code2, code3, code4, boost, vdd, vss;
    electrical out, pole1, pole2, src;
    electrical h1, h2, h3, h4, h5, hend;
    electrical l1, l2, l3, l4, l5, lend;

    // LOGIC PINS
    parameter real vlogic = 0.9;              // threshold of every control pin
    parameter real vsharp = 0.05;             // width of the threshold, continuous for the solver

    // BIAS AND TRIM DAC
    parameter real riref = 600e3 from (0:inf);              // IREF pin, diode-like load
    parameter real dac_gain = 1.0 / (10 * 50 * 96) from (0:inf);  // DAC lsb per IREF ampere
    parameter real dac_base = 24 from (0:inf);               // base leg in lsb
    parameter real boost_gain = 4 from [1:inf);

    // FEEDBACK NETWORKS
    // kel is the element's current per unit of the half against the replica's, at tfit
    parameter real m_units = 30 from (0:inf);
    parameter real units_hi = 1 from (0:inf);
    parameter real units_lo = 10 from (0:inf);
    parameter real kel_hi = 1 from (0:inf);
    parameter real kel_lo = 1 from (0:inf);
    parameter real kel_tc_hi = 0;             // 1/K
    parameter real kel_tc_lo = 0;             // 1/K
    parameter real tfit = 27;                 // C
    // The kit's transistors change their capacitance with the sign of their drain-source
    // voltage, which at dc is that of out - in in every element and in the clamp. Each
    // capacitance has a value for either sign (minus, plus) at tfit and a drift of its own.
    // vsign is the width of the step in out - in; each element sees a sixth of it.
    parameter real vsign = 5e-6 from (0:inf);
    parameter real cel_minus_hi = 100e-15 from [0:inf);
    parameter real cel_plus_hi = 100e-15 from [0:inf);
    parameter real cj_minus_hi = 0 from [0:inf);
    parameter real cj_plus_hi = 0 from [0:inf);
    parameter real cel_minus_lo = 1e-12 from [0:inf);
    parameter real cel_plus_lo = 1e-12 from [0:inf);
    parameter real cj_minus_lo = 0 from [0:inf);
    parameter real cj_plus_lo = 0 from [0:inf);
    parameter real cel_tc_minus_hi = 0;       // 1/K
    parameter real cel_tc_plus_hi = 0;        // 1/K
    parameter real cj_tc_minus_hi = 0;        // 1/K
    parameter real cj_tc_plus_hi = 0;         // 1/K
    parameter real cel_tc_minus_lo = 0;       // 1/K
    parameter real cel_tc_plus_lo = 0;        // 1/K
    parameter real cj_tc_minus_lo = 0;        // 1/K
    parameter real cj_tc_plus_lo = 0;         // 1/K
    parameter real gleak = 1e-15 from [0:inf);
    parameter real gsw_on = 1e-6 from (0:inf);
    parameter real gsw_off = 1e-15 from [0:inf);

    // JUNCTION LEAKAGE AT IN
    // ileak_base + ileak exp(ileak_tc (T - tfit)) out of in, a set for each selected range
    parameter real ileak_base_hi = 0;
    parameter real ileak_hi = 0 from [0:inf);
    parameter real ileak_tc_hi = 0;           // 1/K
    parameter real ileak_base_lo = 0;
    parameter real ileak_lo = 0 from [0:inf);
    parameter real ileak_tc_lo = 0;           // 1/K

    // AMPLIFIER
    parameter real a0 = 1e4 from (0:inf);
    parameter real fp1 = 1e3 from (0:inf);
    parameter real fp2 = 20e6 from (0:inf);
    parameter real a0_tc = 0;                 // 1/K
    parameter real fp1_tc = 0;                // 1/K
    parameter real vos = 0;
    parameter real vos_tc = 0;                // V/K
    parameter real cin = 1e-12 from [0:inf);
    parameter real rout = 100e3 from (0:inf);
    parameter real vout_lo = 0.1;
    parameter real vout_hi = 1.6;
    parameter real cout = 30e-15 from [0:inf);
    parameter real cwin = 20e-15 from [0:inf);

    // OVERLOAD CLAMP
    // each direction conducts iclamp at its onset voltage and rises e-fold every n Ut beyond it
    parameter real iclamp = 1e-9 from (0:inf);
    parameter real von_down = 0.45;           // vcm - out at iclamp, in to out
    parameter real n_down = 1.5 from (0:inf);
    parameter real von_up = 0.6;              // out - in at iclamp, out to in
    parameter real n_up = 1.5 from (0:inf);
    // The transcapacitance from out to in. The kit's transistors make it negative for
    // out above in, so either value may take either sign.
    parameter real cclamp_minus = 0;
    parameter real cclamp_plus = 0;
    parameter real cclamp_tc_minus = 0;       // F/K
    parameter real cclamp_tc_plus = 0;        // F/K

    // COLUMN BUFFER
    parameter real gbuf = 0.84;
    parameter real vbuf = -0.06;              // col at out = 0
    parameter real rbuf = 10e3 from (0:inf);
    parameter real gcol_on = 1e-4 from (0:inf);
    parameter real gcol_off = 1e-15 from [0:inf);

    real ut, code, iunit, idac, celsius, dtemp, i0_hi, i0_lo, s_hi, s_lo, s_col, s_boost;
    real c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi;
    real c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo;
    real c_clamp_minus, c_clamp_plus, velement, leak_hi, leak_lo, gain, pole1_hz, offset;
    real vtarget, vmid, vhalf;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // integral of level from 0 to v, through ln cosh written so that it cannot overflow
    analog function real ramp;
        input v, width;
        real v, width, u;
        begin
            u = abs(v / width);
            ramp = 0.5 * (v + width * (u + ln(1 + exp(-2 * u)) - ln(2)));
        end
    endfunction

    analog begin
        ut = $vt;
        celsius = $temperature - `P_CELSIUS0;
        dtemp = celsius - tfit;

        // CONTROLS
        s_hi = level(V(sel_hi, vss), vlogic, vsharp);
        s_lo = level(V(sel_lo, vss), vlogic, vsharp);
        s_col = level(V(col_sel, vss), vlogic, vsharp);
        s_boost = level(V(boost, vss), vlogic, vsharp);
        code = level(V(code0, vss), vlogic, vsharp) + 2 * level(V(code1, vss), vlogic, vsharp)
            + 4 * level(V(code2, vss), vlogic, vsharp) + 8 * level(V(code3, vss), vlogic, vsharp)
            + 16 * level(V(code4, vss), vlogic, vsharp);

        // DAC CURRENT
        I(iref, vss) <+ V(iref, vss) / riref;
        iunit = V(iref, vss) / riref * dac_gain;
        idac = iunit * (dac_base + code) * (1 + (boost_gain - 1) * s_boost);
        i0_hi = kel_hi * (1 + kel_tc_hi * dtemp) * idac * units_hi / m_units;
        i0_lo = kel_lo * (1 + kel_tc_lo * dtemp) * idac * units_lo / m_units;

        // TEMPERATURE DRIFT
        c_element_minus_hi = cel_minus_hi * (1 + cel_tc_minus_hi * dtemp);
        c_element_plus_hi = cel_plus_hi * (1 + cel_tc_plus_hi * dtemp);
        c_joint_minus_hi = cj_minus_hi * (1 + cj_tc_minus_hi * dtemp);
        c_joint_plus_hi = cj_plus_hi * (1 + cj_tc_plus_hi * dtemp);
        c_element_minus_lo = cel_minus_lo * (1 + cel_tc_minus_lo * dtemp);
        c_element_plus_lo = cel_plus_lo * (1 + cel_tc_plus_lo * dtemp);
        c_joint_minus_lo = cj_minus_lo * (1 + cj_tc_minus_lo * dtemp);
        c_joint_plus_lo = cj_plus_lo * (1 + cj_tc_plus_lo * dtemp);
        c_clamp_minus = cclamp_minus + cclamp_tc_minus * dtemp;
        c_clamp_plus = cclamp_plus + cclamp_tc_plus * dtemp;
        leak_hi = ileak_base_hi + ileak_hi * exp(ileak_tc_hi * dtemp);
        leak_lo = ileak_base_lo + ileak_lo * exp(ileak_tc_lo * dtemp);
        gain = a0 * (1 + a0_tc * dtemp);
        pole1_hz = fp1 * (1 + fp1_tc * dtemp);
        offset = vos + vos_tc * dtemp;
        velement = vsign / 6;

        // HI NETWORK
        `element(out, h1, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        `element(h1, h2, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        `element(h2, h3, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        `element(h3, h4, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        `element(h4, h5, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        `element(h5, hend, i0_hi, c_element_minus_hi, c_element_plus_hi, c_joint_minus_hi, c_joint_plus_hi)
        I(hend, in) <+ (gsw_off + gsw_on * s_hi) * V(hend, in);

        // LO NETWORK
        `element(out, l1, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        `element(l1, l2, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        `element(l2, l3, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        `element(l3, l4, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        `element(l4, l5, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        `element(l5, lend, i0_lo, c_element_minus_lo, c_element_plus_lo, c_joint_minus_lo, c_joint_plus_lo)
        I(lend, in) <+ (gsw_off + gsw_on * s_lo) * V(lend, in);

        // CLAMP
        I(in, out) <+ iclamp * limexp((V(vcm, out) - von_down) / (n_down * ut)) * (1 - limexp(-V(in, out) / ut));
        I(out, in) <+ iclamp * limexp((V(out, in) - von_up) / (n_up * ut)) * (1 - limexp(-V(out, in) / ut));
        I(out, in) <+ ddt(c_clamp_minus * V(out, in) + (c_clamp_plus - c_clamp_minus) * ramp(V(out, in), vsign));

        // LEAKAGE
        I(in, vss) <+ (s_hi * leak_hi + (1 - s_hi) * leak_lo) * (1 - limexp(-V(in, vss) / ut));

        // AMPLIFIER
        // two poles on normalised nodes of 1 ohm, then a soft limit to the output swing
        I(pole1, vss) <+ V(pole1, vss) - gain * (V(vcm, in) + offset);
        I(pole1, vss) <+ ddt(V(pole1, vss)) / (`M_TWO_PI * pole1_hz);
        I(pole2, vss) <+ V(pole2, pole1);
        I(pole2, vss) <+ ddt(V(pole2, vss)) / (`M_TWO_PI * fp2);
        vmid = 0.5 * (vout_lo + vout_hi);
        vhalf = 0.5 * (vout_hi - vout_lo);
        vtarget = vmid + vhalf * tanh((V(vcm, vss) + V(pole2, vss) - vmid) / vhalf);
        I(out, vss) <+ (V(out, vss) - vtarget) / rout + cout * ddt(V(out, vss));
        I(in, vcm) <+ cin * ddt(V(in, vcm));
        I(in, vss) <+ cwin * ddt(V(in, vss));

        // COLUMN BUFFER
        I(src, vss) <+ (V(src, vss) - gbuf * V(out, vss) - vbuf) / rbuf;
        I(src, col) <+ (gcol_off + gcol_on * s_col) * V(src, col);
    end
endmodule
