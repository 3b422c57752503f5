// Behavioural model of the two-range pyroelectric readout channel, continuous time only.

`include "constants.vams"
`include "disciplines.vams"

// ELEMENT
// One self-referenced element: I = I0 tanh(V / 2Ut) with its MIM units across it and its
// joint to the substrate on the far side. gleak keeps a joint defined while I0 is zero,
// as it is at the start of an operating point.
`define element(a, b, i0, cel, cj) \
    I(a, b) <+ i0 * tanh(V(a, b) / (2 * ut)) + gleak * V(a, b) + cel * ddt(V(a, b)); \
    I(b, vss) <+ cj * ddt(V(b, vss));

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
    parameter real cel_hi = 100e-15 from [0:inf);
    parameter real cel_lo = 1e-12 from [0:inf);
    parameter real cj_hi = 0 from [0:inf);
    parameter real cj_lo = 0 from [0:inf);
    parameter real gleak = 1e-15 from [0:inf);
    parameter real gsw_on = 1e-6 from (0:inf);
    parameter real gsw_off = 1e-15 from [0:inf);
    // The kit's transistors give each network a capacitance that steps where the channel's
    // out - in offset changes sign, at tstep in the bench's fixture. cel and cj drift by their
    // tc on either side and by their step across it, both relative to the value at tfit.
    parameter real tstep_hi = 200;            // C
    parameter real tstep_lo = 200;            // C
    parameter real tstep_width = 1 from (0:inf);  // K
    parameter real cel_tc_hi = 0;             // 1/K
    parameter real cel_step_hi = 0;
    parameter real cj_tc_hi = 0;              // 1/K
    parameter real cj_step_hi = 0;
    parameter real cel_tc_lo = 0;             // 1/K
    parameter real cel_step_lo = 0;
    parameter real cj_tc_lo = 0;              // 1/K
    parameter real cj_step_lo = 0;

    // AMPLIFIER
    parameter real a0 = 1e4 from (0:inf);
    parameter real fp1 = 1e3 from (0:inf);
    parameter real fp2 = 20e6 from (0:inf);
    parameter real a0_tc = 0;                 // 1/K
    parameter real fp1_tc = 0;                // 1/K
    parameter real vos = 0;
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
    // cclamp is the transcapacitance from out to in at the channel's own offset, which the
    // kit's transistors make negative on one side of zero drain-source voltage. It steps
    // at tstep_hi, the hi range's.
    parameter real cclamp = 0;
    parameter real cclamp_tc = 0;             // F/K
    parameter real cclamp_step = 0;           // F

    // COLUMN BUFFER
    parameter real gbuf = 0.84;
    parameter real vbuf = -0.06;              // col at out = 0
    parameter real rbuf = 10e3 from (0:inf);
    parameter real gcol_on = 1e-4 from (0:inf);
    parameter real gcol_off = 1e-15 from [0:inf);

    real ut, code, iunit, idac, celsius, dtemp, i0_hi, i0_lo, s_hi, s_lo, s_col, s_boost, step_hi, step_lo;
    real c_element_hi, c_joint_hi, c_element_lo, c_joint_lo, c_clamp, gain, pole1_hz;
    real vtarget, vmid, vhalf;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // zero at tfit, so every parameter keeps its fitted value there
    analog function real step;
        input celsius, fit, onset, width;
        real celsius, fit, onset, width;
        step = 0.5 * (tanh((celsius - onset) / width) - tanh((fit - onset) / width));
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
        step_hi = step(celsius, tfit, tstep_hi, tstep_width);
        step_lo = step(celsius, tfit, tstep_lo, tstep_width);
        c_element_hi = cel_hi * (1 + cel_tc_hi * dtemp + cel_step_hi * step_hi);
        c_joint_hi = cj_hi * (1 + cj_tc_hi * dtemp + cj_step_hi * step_hi);
        c_element_lo = cel_lo * (1 + cel_tc_lo * dtemp + cel_step_lo * step_lo);
        c_joint_lo = cj_lo * (1 + cj_tc_lo * dtemp + cj_step_lo * step_lo);
        c_clamp = cclamp + cclamp_tc * dtemp + cclamp_step * step_hi;
        gain = a0 * (1 + a0_tc * dtemp);
        pole1_hz = fp1 * (1 + fp1_tc * dtemp);

        // HI NETWORK
        `element(out, h1, i0_hi, c_element_hi, c_joint_hi)
        `element(h1, h2, i0_hi, c_element_hi, c_joint_hi)
        `element(h2, h3, i0_hi, c_element_hi, c_joint_hi)
        `element(h3, h4, i0_hi, c_element_hi, c_joint_hi)
        `element(h4, h5, i0_hi, c_element_hi, c_joint_hi)
        `element(h5, hend, i0_hi, c_element_hi, c_joint_hi)
        I(hend, in) <+ (gsw_off + gsw_on * s_hi) * V(hend, in);

        // LO NETWORK
        `element(out, l1, i0_lo, c_element_lo, c_joint_lo)
        `element(l1, l2, i0_lo, c_element_lo, c_joint_lo)
        `element(l2, l3, i0_lo, c_element_lo, c_joint_lo)
        `element(l3, l4, i0_lo, c_element_lo, c_joint_lo)
        `element(l4, l5, i0_lo, c_element_lo, c_joint_lo)
        `element(l5, lend, i0_lo, c_element_lo, c_joint_lo)
        I(lend, in) <+ (gsw_off + gsw_on * s_lo) * V(lend, in);

        // CLAMP
        I(in, out) <+ iclamp * limexp((V(vcm, out) - von_down) / (n_down * ut)) * (1 - limexp(-V(in, out) / ut));
        I(out, in) <+ iclamp * limexp((V(out, in) - von_up) / (n_up * ut)) * (1 - limexp(-V(out, in) / ut));
        I(in, out) <+ c_clamp * ddt(V(in, out));

        // AMPLIFIER
        // two poles on normalised nodes of 1 ohm, then a soft limit to the output swing
        I(pole1, vss) <+ V(pole1, vss) - gain * (V(vcm, in) + vos);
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
