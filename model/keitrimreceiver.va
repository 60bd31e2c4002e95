// ============================================================================
// keitrimreceiver.va    behavioural model of the receive front end
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module keitrimreceiver_va(vdd, vss, rf_p, rf_n, lo_p, lo_n, bbi_p, bbi_n, bbq_p, bbq_n, iref, code2, code1, code0);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, bbi_p, bbi_n, bbq_p, bbq_n, iref, code2, code1, code0;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, bbi_p, bbi_n, bbq_p, bbq_n, iref, code2, code1, code0;

    // tank voltage per side, and coil current per side (1 V stands for 1 A)
    electrical tank_p, tank_n, coil_p, coil_n;

    // divider latch outputs, differential, in units of the latch swing
    electrical master, slave;

    // LNA tank at each code: centre, loaded Q, and peak gain from the
    // available input voltage to the differential tank voltage
    parameter real f0_0 = 2.70e9 from (0:inf);
    parameter real f0_1 = 2.63e9 from (0:inf);
    parameter real f0_2 = 2.57e9 from (0:inf);
    parameter real f0_3 = 2.51e9 from (0:inf);
    parameter real f0_4 = 2.45e9 from (0:inf);
    parameter real f0_5 = 2.40e9 from (0:inf);
    parameter real f0_6 = 2.35e9 from (0:inf);
    parameter real f0_7 = 2.30e9 from (0:inf);
    parameter real q_0 = 8 from (0:inf);
    parameter real q_1 = 8 from (0:inf);
    parameter real q_2 = 8 from (0:inf);
    parameter real q_3 = 8 from (0:inf);
    parameter real q_4 = 8 from (0:inf);
    parameter real q_5 = 8 from (0:inf);
    parameter real q_6 = 8 from (0:inf);
    parameter real q_7 = 8 from (0:inf);
    parameter real gpk_0 = 6 from (0:inf);
    parameter real gpk_1 = 6 from (0:inf);
    parameter real gpk_2 = 6 from (0:inf);
    parameter real gpk_3 = 6 from (0:inf);
    parameter real gpk_4 = 6 from (0:inf);
    parameter real gpk_5 = 6 from (0:inf);
    parameter real gpk_6 = 6 from (0:inf);
    parameter real gpk_7 = 6 from (0:inf);

    // LNA: coil per side, which sets only the impedance level of the tank,
    // and the signal current per side at which the input pair limits, with
    // a sharp knee: its drain current swings from zero to twice its bias
    // and stays nearly linear on the way
    parameter real lt   = 0.85e-9 from (0:inf);
    parameter real ilna = 2.5e-3  from (0:inf);
    parameter real plna = 4       from [1:inf);

    // divider: latch time constant, small-signal gain of the tracking and
    // holding pairs, and the clock voltage over which a latch changes phase
    parameter real tlatch = 10e-12 from (0:inf);
    parameter real alatch = 3      from (1:inf);
    parameter real vclk   = 0.05   from (0:inf);

    // The master's input carries this offset, in units of the latch swing.
    // Two matched latches rest forever at their symmetric state, so without
    // it the divider would never start in a transient.
    parameter real doff   = 1e-3;

    // mixers: transconductance into the load, tank voltage at which it
    // limits and the sharpness of that limit, and the latch output at
    // which the quads switch (in units of the latch swing)
    parameter real gc   = 5e-3   from (0:inf);
    parameter real vlim = 0.5    from (0:inf);
    parameter real pmix = 1.5    from [1:inf);
    parameter real vlo  = 0.1    from (0:inf);

    // Q mixer against I: gain ratio and phase error at the IF, degrees,
    // positive when Q leads I by more than 90 degrees
    parameter real gq    = 1     from (0:inf);
    parameter real phq   = 0     from (-45:45);

    // baseband load per side, its drop from vdd, and each output's offset
    // as a differential current
    parameter real rout  = 1.1e3   from (0:inf);
    parameter real cout  = 0.5e-12 from [0:inf);
    parameter real vdrop = 0.5;
    parameter real ioff  = 0;
    parameter real ioffq = 0;

    // ports
    parameter real rin  = 100    from (0:inf);
    parameter real rlo  = 1e3    from (0:inf);
    parameter real riref = 35e3  from (0:inf);
    parameter real idd  = 9e-3   from [0:inf);

    real code, f0, q, gpk, wt, rt, ct, gm, vin, ilna_out, clock, vt, loi, loq, imixi, imixq;

    // soft limit of x at +-limit; sharper as p grows, and near tanh at p = 1
    analog function real softlimit;
        input x, limit, p;
        real x, limit, p;
        begin
            softlimit = x / pow(1 + pow((x / limit) * (x / limit), p), 0.5 / p);
        end
    endfunction

    analog begin
        // code bits are static CMOS levels
        code = 0;
        if (V(code2, vss) > V(vdd, vss) / 2) code = code + 4;
        if (V(code1, vss) > V(vdd, vss) / 2) code = code + 2;
        if (V(code0, vss) > V(vdd, vss) / 2) code = code + 1;

        f0 = f0_0; q = q_0; gpk = gpk_0;
        if (code == 1) begin f0 = f0_1; q = q_1; gpk = gpk_1; end
        if (code == 2) begin f0 = f0_2; q = q_2; gpk = gpk_2; end
        if (code == 3) begin f0 = f0_3; q = q_3; gpk = gpk_3; end
        if (code == 4) begin f0 = f0_4; q = q_4; gpk = gpk_4; end
        if (code == 5) begin f0 = f0_5; q = q_5; gpk = gpk_5; end
        if (code == 6) begin f0 = f0_6; q = q_6; gpk = gpk_6; end
        if (code == 7) begin f0 = f0_7; q = q_7; gpk = gpk_7; end

        // parallel RLC per side: C follows the code, R gives the loaded Q
        wt = 2 * `M_PI * f0;
        rt = q * wt * lt;
        ct = 1 / (wt * wt * lt);
        gm = gpk / rt;

        // inputs
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / rin;
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / rlo;
        I(iref, vss)  <+ V(iref, vss) / riref;
        I(vdd, vss)   <+ idd;

        // LNA: transconductance with a soft limit into the tank
        vin = V(rf_p, rf_n);
        ilna_out = softlimit(gm * vin / 2, ilna, plna);
        I(tank_p, vss) <+ V(tank_p, vss) / rt + ct * ddt(V(tank_p, vss)) + V(coil_p) - ilna_out;
        I(tank_n, vss) <+ V(tank_n, vss) / rt + ct * ddt(V(tank_n, vss)) + V(coil_n) + ilna_out;
        I(coil_p) <+ lt * ddt(V(coil_p)) - V(tank_p, vss);
        I(coil_n) <+ lt * ddt(V(coil_n)) - V(tank_n, vss);

        // divider: the master tracks the inverted slave while the clock is
        // high and holds while it is low; the slave tracks the master while
        // the clock is low
        clock = 0.5 * (1 + tanh(V(lo_p, lo_n) / vclk));
        I(master) <+ V(master) + tlatch * ddt(V(master))
                     - clock * tanh(alatch * (doff - V(slave)))
                     - (1 - clock) * tanh(alatch * V(master));
        I(slave)  <+ V(slave) + tlatch * ddt(V(slave))
                     - (1 - clock) * tanh(alatch * V(master))
                     - clock * tanh(alatch * V(slave));

        // LO of each mixer: the master drives I, the slave, a quarter LO
        // period later, drives Q, rotated by the phase error
        loi = tanh(V(master) / vlo);
        loq = cos(phq * `M_PI / 180) * tanh(V(slave) / vlo) - sin(phq * `M_PI / 180) * loi;

        // mixers: limited tank voltage times the LO
        vt = V(tank_p, tank_n);
        imixi = gc * softlimit(vt, vlim, pmix) * loi;
        imixq = gq * gc * softlimit(vt, vlim, pmix) * loq;

        // RC load per side, offset and signal as currents drawn from it
        I(bbi_p, vdd) <+ (V(bbi_p, vdd) + vdrop) / rout;
        I(bbi_n, vdd) <+ (V(bbi_n, vdd) + vdrop) / rout;
        I(bbi_p, vss) <+ cout * ddt(V(bbi_p, vss)) + (ioff + imixi) / 2;
        I(bbi_n, vss) <+ cout * ddt(V(bbi_n, vss)) - (ioff + imixi) / 2;
        I(bbq_p, vdd) <+ (V(bbq_p, vdd) + vdrop) / rout;
        I(bbq_n, vdd) <+ (V(bbq_n, vdd) + vdrop) / rout;
        I(bbq_p, vss) <+ cout * ddt(V(bbq_p, vss)) + (ioffq + imixq) / 2;
        I(bbq_n, vss) <+ cout * ddt(V(bbq_n, vss)) - (ioffq + imixq) / 2;
    end
endmodule
