// Behavioural model of the Suivo LDO, with the feedback wires of ldo_open.

`include "disciplines.vams"
`include "constants.vams"

module ldo_va(VDD, VSS, VREF, EN, VOUT, VSNS, VFBD, VFB);
    inout VDD, VSS, VREF, EN, VOUT, VSNS, VFBD, VFB;
    electrical VDD, VSS, VREF, EN, VOUT, VSNS, VFBD, VFB;
    electrical vreff, v1, vcb, vm, g1, ncm, sx, hs;

    // Defaults are the typical corner's card (1.8 V, 27 C); the model bench
    // writes a card for each corner.

    // error amplifier
    parameter real vos = -0.0005939;  // input offset at 0.1 mA, VFB - VREFF
    parameter real n1 = 1.843;  // input pair slope factor, gm1 = Itail / (4 n1 UT)
    parameter real it0 = 2.758e-06;  // tail current with MP2 off
    parameter real k9b = 78.06;  // MP2 over its tail replica M9B
    parameter real is_fold = 1.514e-05;  // each fold sink
    parameter real isp15 = 1.142e-05;  // cascode M15, EKV specific current
    parameter real vx15 = 0.2989;  // cascode M15, gate drive as seen from VCB
    parameter real vcb_max = 0.996;  // VCB where M11 leaves saturation
    parameter real go1 = 1.691e-07;  // output conductance at V1
    parameter real v1q = 1.12;  // V1 at which go1 carries no current
    parameter real c1 = 8.69e-13 from (0:inf);
    parameter real cvcb = 1.152e-13 from (0:inf);
    parameter real cvm = 3.46e-12 from (0:inf);
    parameter real cfb = 7.962e-14 from (0:inf);

    // mirror M16/M17 and feedforward M19, EKV in VM
    parameter real isp16 = 7.387e-07;
    parameter real vt16 = 0.6298;
    parameter real n16 = 1.373;
    parameter real isp19 = 2.309e-06;
    parameter real vt19 = 0.6318;
    parameter real n19 = 1.391;
    parameter real v19 = 0.107 from (0:inf);  // M19's triode knee
    parameter real c19 = 1.352e-12 from [0:inf);  // M19's gate to drain in deep triode

    // pull-down M18 -> M20/M21
    parameter real k18 = 9.344;  // MP2 over M18
    parameter real i21max = 0.0001082 from (0:inf);
    parameter real v21 = 0.1806 from (0:inf);

    // pass devices, EKV forward minus reverse
    parameter real isp1 = 0.0003373;
    parameter real vt1 = 0.5587;
    parameter real np1 = 1.324;
    parameter real lam1 = 0.1434;
    parameter real isp2 = 3.13e-05;
    parameter real vt2 = 0.5673;
    parameter real np2 = 1.345;
    parameter real lam2 = 0.1433;

    // fast sink: K times M20's copy short of its reference
    parameter real kf = 800 from [0:inf);
    parameter real if_ref = 1.9e-7 from (0:inf);
    parameter real q_sx = 1.7e-14 from (0:inf);  // SX's charge to its diode's turn-on
    parameter real w_sx = 0.06 from (0:inf);  // the diode's slope over its turn-on

    // holding sink, its drive in mA (1 V of hs = 1 mA)
    parameter real ih_ref = 4.5e-7 from (0:inf);  // M18's current that SI holds
    parameter real c_si = 1.2e-10 from (0:inf);  // SI's capacitance, referred to M18 and to hs
    parameter real h_lo = -0.05;  // drive at SI = 0, below the sink's threshold
    parameter real h_hi = 0.1;  // drive at SI's top
    parameter real h_w = 0.005 from (0:inf);  // the sink's turn-on knee
    parameter real k_ki = 0 from [0:inf);  // the fast path's diode current that charges SI, referred to M18

    // passives
    parameter real cg1 = 2.938e-12 from (0:inf);
    parameter real cgd1 = 4.336e-13 from [0:inf);  // MP1's gate to drain
    parameter real cgd2 = 5.198e-14 from [0:inf);  // MP2's gate to drain
    parameter real cq = 9.728e-14 from [0:inf);
    parameter real cn = 1.8e-13 from [0:inf);  // G1 to VCB
    parameter real cm = 5.41e-12 from [0:inf);
    parameter real rm = 1198 from (0:inf);
    parameter real cc = 3.045e-12 from [0:inf);
    parameter real cout = 1.009e-10 from (0:inf);
    parameter real rdiv = 1.1e+05 from (0:inf);
    parameter real ratio = 0.3333 from (0:1);
    parameter real rss = 250e3 from (0:inf);
    parameter real css = 4e-12 from (0:inf);
    parameter real iq0 = 2.171e-05;  // bias and soft start, from VDD

    real ut, vdd, vsg1, vsg2, vsd, i_mp1, i_mp2, i_tail, x, i10, i11;
    real i14, i15, i16, i17, i19, i18, i21, ena, vs19;
    real i_dx, h, hk;

    // log(1 + e^x) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // EKV drain current of a PMOS with source and bulk at VDD
    analog function real ekv;
        input vsg, vsd, isp, vt, n, lam, ut;
        real vsg, vsd, isp, vt, n, lam, ut;
        real f, r;
        begin
            f = softplus((vsg - vt) / (2 * n * ut));
            r = softplus((vsg - vt - n * vsd) / (2 * n * ut));
            ekv = isp * (f * f - r * r) * (1 + lam * vsd);
        end
    endfunction

    // smooth max(x, 0) with a knee of width w
    analog function real smax;
        input x, w;
        real x, w;
        begin
            smax = w * softplus(x / w);
        end
    endfunction

    analog begin
        ut = $vt;
        vdd = V(VDD, VSS);
        ena = 0.5 * (1 + tanh((V(EN, VSS) - 0.6) / 0.05));

        // PASS DEVICES
        vsd = vdd - V(VOUT, VSS);
        vsg1 = V(VDD, g1);
        vsg2 = V(VDD, v1);
        i_mp1 = ekv(vsg1, vsd, isp1, vt1, np1, lam1, ut);
        i_mp2 = ekv(vsg2, vsd, isp2, vt2, np2, lam2, ut);
        I(VDD, VOUT) <+ i_mp1 + i_mp2;

        // ERROR AMPLIFIER
        // soft start filter on VREF
        I(VREF, vreff) <+ V(VREF, vreff) / rss;
        I(vreff, VSS) <+ css * ddt(V(vreff, VSS));

        // weak-inversion pair: the tail limits the slew both ways
        i_tail = ena * (it0 + ekv(vsg2, 1.0, isp2, vt2, np2, 0, ut) / k9b);
        x = (V(VFB, vreff) - vos) / (2 * n1 * ut);
        i10 = 0.5 * i_tail * (1 - tanh(x));

        // M10's branch carries at most its fold sink (FA rises and M10
        // leaves saturation); the rest of the tail goes through M11
        i10 = i10 - smax(i10 - is_fold, 0.02 * is_fold);
        i11 = i_tail - i10;

        // folded cascodes: each branch carries what its sink leaves
        i14 = is_fold - i10;
        x = (vx15 - V(vcb, VSS)) / (2.6 * ut);
        i15 = isp15 * softplus(x) * softplus(x);

        // mirror diode at VM, copied by M17 into V1 and by M19 onto G1
        vs19 = V(VDD, vm);
        i16 = ekv(vs19, vs19, isp16, vt16, n16, 0, ut);
        i17 = ekv(vs19, V(VDD, v1), isp16, vt16, n16, 0, ut);
        i19 = ekv(vs19, vdd, isp19, vt19, n19, 0, ut) * tanh(V(VDD, g1) / v19);

        I(VDD, vm) <+ i16;
        I(vm, VSS) <+ i14;
        I(VDD, vm) <+ cvm * ddt(V(VDD, vm));

        I(VDD, vcb) <+ i11;
        I(vcb, VSS) <+ is_fold;
        I(VDD, VSS) <+ i10;
        I(v1, vcb) <+ i15;
        I(VSNS, vcb) <+ cc * ddt(V(VSNS, vcb));
        I(vcb, VSS) <+ cvcb * ddt(V(vcb, VSS));
        // M11 leaves saturation: VCB stops rising
        I(vcb, VSS) <+ is_fold * limexp((V(vcb, VSS) - vcb_max) / 0.05);

        I(VDD, v1) <+ i17;
        I(v1, VSS) <+ go1 * (V(v1, VSS) - v1q);
        I(VDD, v1) <+ c1 * ddt(V(VDD, v1));
        I(VDD, v1) <+ (1 - ena) * 1e-4 * V(VDD, v1);

        // PUSH-PULL STAGE
        // M18 copies MP2 at 1/k18; the mirror M20/M21 limits the pull-down
        i18 = ekv(vsg2, 1.0, isp2, vt2, np2, 0, ut) / k18;
        i21 = i21max * tanh(i18 / i21max) * tanh(V(g1, VSS) / v21);
        I(g1, VSS) <+ i21;
        I(VDD, g1) <+ i19;
        I(VDD, g1) <+ cg1 * ddt(V(VDD, g1));
        I(VDD, g1) <+ (1 - ena) * 1e-4 * V(VDD, g1);

        // LIGHT-LOAD RECOVERY
        // The sink's enable latch is left out (always set), because the
        // model bench starts from a regulating state: both sinks follow EN.

        // fast sink: SX (1 at its diode's turn-on) charges with the
        // reference against M20's copy, which leaves saturation as SX
        // nears 0 V; the diode takes the shortfall and the sink copies it.
        // The diode turns linear above its turn-on and SX leaks 1% of the
        // reference, so that Newton's steps come back with M18 off.
        i_dx = if_ref * softplus((V(sx, VSS) - 1) / w_sx);
        I(VSS, sx) <+ if_ref - i18 * tanh(V(sx, VSS) / 0.1);
        I(sx, VSS) <+ i_dx + 0.01 * if_ref * V(sx, VSS) + q_sx * ddt(V(sx, VSS));
        I(VOUT, VSS) <+ ena * kf * i_dx;

        // holding sink: SI integrates its reference, and k_ki times the
        // fast path's diode current while that conducts, against M18's
        // current, between rails past which each current turns linear; hs
        // is the degenerated sink's drive. A conductance of 1% of the
        // reference across the range gives SI a DC solution between them.
        h = V(hs, VSS);
        hk = 0.02 * (h_hi - h_lo);
        I(VSS, hs) <+ (ih_ref + k_ki * i_dx) * (1 - softplus((h - h_hi) / hk)) - i18 * (1 - softplus((h_lo - h) / hk));
        I(hs, VSS) <+ 0.01 * ih_ref * (h - h_lo) / (h_hi - h_lo) + c_si * ddt(h);
        I(VOUT, VSS) <+ ena * 1e-3 * smax(h, h_w);

        // COMPENSATION AND OUTPUT
        I(g1, vm) <+ cq * ddt(V(g1, vm));
        I(g1, vcb) <+ cn * ddt(V(g1, vcb));
        // M19's channel couples G1's swing into VM while it is in triode:
        // a charge in G1's swing alone, c19 (1 - tanh(VSD / v19)) dVSD
        x = V(VDD, g1) / v19;
        I(vm, g1) <+ ddt(c19 * v19 * (x - (abs(x) + softplus(-2 * abs(x)) - ln(2))));
        I(g1, VOUT) <+ cgd1 * ddt(V(g1, VOUT));
        I(v1, VOUT) <+ cgd2 * ddt(V(v1, VOUT));
        I(g1, ncm) <+ cm * ddt(V(g1, ncm));
        I(ncm, VOUT) <+ V(ncm, VOUT) / rm;
        I(VOUT, VSS) <+ cout * ddt(V(VOUT, VSS));

        // divider from the sense wire; the EA's gate on VFB
        I(VSNS, VFBD) <+ V(VSNS, VFBD) / (rdiv * (1 - ratio));
        I(VFBD, VSS) <+ V(VFBD, VSS) / (rdiv * ratio);
        I(VFB, VSS) <+ cfb * ddt(V(VFB, VSS));

        // QUIESCENT DRAW
        I(VDD, VSS) <+ ena * iq0;
    end
endmodule
