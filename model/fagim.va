// fagim_core: the mixer core (transconductor, bleeders, switching quad,
// loads and R_D) as its equations, for OpenVAF. Continuous time only. Every
// parameter is fitted, at the corner that the bench runs, from sweeps of
// the transistors of the netlist that the bench is given (fagim.model,
// fagim.fit), under the names used here.
//
// Nodes as in mixer_core: gp/gn transconductor gates, lop/lon quad gates,
// outp/outn the outputs (the IF), vdd and vss the supplies. csp/csn are the
// common-source nodes and pcm the steered gate of loads and bleeders,
// solved by the simulator; the bleeders' other gate, VBB, is held at its
// bias and is no node here. pd and ed carry ts times the rates of change
// of the steered gate's move and of the common-mode error, for the CMFB's
// transfer.
`include "constants.vams"
`include "disciplines.vams"

module fagim_core(vdd, vss, gp, gn, lop, lon, outp, outn);
    inout vdd, vss, gp, gn, lop, lon, outp, outn;
    electrical vdd, vss, gp, gn, lop, lon, outp, outn;
    electrical csp, csn, pcm, pd, ed;

    // Transconductor M1/M2, per side: i = c0 + c1 v + c2 v^2 + c3 v^3,
    // v = V_GS - vgs0, each coefficient a quadratic in the drain, w = V_DS -
    // vds0: c0 = i0 + i0_w1 w + i0_w2 w^2, c1 = g1 + g1_w1 w + g1_w2 w^2, ...
    // Each coefficient takes its own drain terms because near V_DSsat (slow
    // corners) g3 changes sign within the drain's swing with the LO.
    // g2 is common to both sides and leaves the differential output, but it
    // makes the two tones' common-mode beat, which the CMFB answers through
    // the steered loads and bleeders.
    parameter real vgs0 = 0.5 from (0:inf);      // V, gate bias (VGCM)
    parameter real vds0 = 0.35 from (0:inf);     // V, mean common-source voltage, LO running
    parameter real i0 = 0.75e-3 from [0:inf);    // A, drain current at the bias
    parameter real g1 = 8e-3 from (0:inf);       // A/V
    parameter real g2 = 0;                       // A/V^2
    parameter real g3 = 0;                       // A/V^3
    parameter real i0_w1 = 0;                    // A/V, the drain's conductance
    parameter real i0_w2 = 0;                    // A/V^2
    parameter real g1_w1 = 0;                    // A/V^2
    parameter real g1_w2 = 0;                    // A/V^3
    parameter real g2_w1 = 0;                    // A/V^3
    parameter real g2_w2 = 0;                    // A/V^4
    parameter real g3_w1 = 0;                    // A/V^4
    parameter real g3_w2 = 0;                    // A/V^5
    parameter real c_in = 60e-15 from [0:inf);    // F, gate to vss (C_gs + Miller)
    parameter real c_cs = 0.3e-12 from [0:inf);   // F, common-source node to vss

    // Quad M3-M6, each by the EKV interpolation (bulk at vss):
    // I = ispec*(ln^2(1 + exp((V_P - V_S)/2U_T)) - ln^2(1 + exp((V_P - V_D)/2U_T))),
    // V_P = (V_G - vt0 + sigma*w - sigma2*w^2)/n, w = |V_D - V_S|: the
    // threshold falls with the drain-source voltage (DIBL), by sigma per volt
    // at first and less as w grows. It gives the switches the output
    // conductance of the transistors, and its bend with the output voltage.
    parameter real ispec = 0.4e-3 from (0:inf);  // A
    parameter real vt0 = 0.35;                   // V
    parameter real n = 1.3 from [1:3];
    parameter real sigma = 0 from [-0.05:0.5];   // V/V
    parameter real sigma2 = 0 from [-1:1];       // 1/V
    parameter real vds_smooth = 0.01 from (0:inf);  // V: |V_D - V_S| smoothed at 0

    // Loads, per side: the fixed and steered PMOS at their real gate biases,
    // as current into the output against u = V_SD - vsd0 and p = V(pcm) -
    // pcm0, the steered gate's move from its settled value:
    // i = sum k_j u^j + p*(m0 + m1 u + m2 u^2 + m3 u^3) + m_p2 p^2, fitted
    // over [u_min, u_max] and carried on in u with its edge slope beyond.
    parameter real vsd0 = 0.45;                  // V, V_SD at the output common mode
    parameter real pcm0 = 0.55;                  // V, the steered gate, settled
    parameter real k0 = 0.75e-3;                 // A
    parameter real k1 = 0.1e-3;                  // A/V
    parameter real k2 = 0;                       // A/V^2
    parameter real k3 = 0;                       // A/V^3
    parameter real k4 = 0;                       // A/V^4
    parameter real k5 = 0;                       // A/V^5
    parameter real m0 = -1e-3;                   // A/V: the steered gate's transconductance
    parameter real m1 = 0;                       // A/V^2
    parameter real m2 = 0;                       // A/V^3
    parameter real m3 = 0;                       // A/V^4
    parameter real m_p2 = 0;                     // A/V^2
    parameter real u_min = -0.3;                 // V
    parameter real u_max = 0.3;                  // V

    // Bleeders, per side: the PMOS on VBB and the steered one on PCM as one
    // current from vdd into the common-source node, against its voltage,
    // w = V_CS - vds0 as for M1, and the steered gate's move p:
    // i = ib0 + ib1 w + ib2 w^2 + p*(nb0 + nb1 w) + nb_p2 p^2.
    // Their drain capacitance is part of c_cs.
    parameter real ib0 = 0.37e-3 from [0:inf);   // A, at the mean common-source voltage
    parameter real ib1 = -15e-6 from (-inf:0];   // A/V: minus the output conductance
    parameter real ib2 = 0;                      // A/V^2
    parameter real nb0 = -0.7e-3 from (-inf:0];  // A/V: the steered bleeder's transconductance
    parameter real nb1 = 0;                      // A/V^2
    parameter real nb_p2 = 0;                    // A/V^2

    // R_D (both halves) and the capacitance of each output to vss (the
    // pair-to-pair capacitance counted twice, as a differential signal sees it).
    parameter real r_d = 3.1e3 from (0:inf);     // Ohm
    parameter real c_out = 0.2e-12 from [0:inf); // F

    // The CMFB amplifier, from the output common mode to the steered gate,
    // as its transfer (b0 + b1 s + b2 s^2)/(1 + t1 s + t2 s^2) with its real
    // load (the steered gates, the Miller capacitor): e = V_CM - vocm, vocm
    // the output common mode that the transistors settle to at this corner.
    // Its response at the even-order products of the IF tones (5 MHz and
    // 40-50 MHz) moves the steered loads and bleeders, which turns them
    // into third-order products at the output.
    parameter real vocm = 0.75;                  // V
    parameter real b0 = 70;                      // V/V
    parameter real b1 = 0;                       // s
    parameter real b2 = 0;                       // s^2
    parameter real t1 = 1e-6 from (0:inf);       // s
    parameter real t2 = 0 from [0:inf);          // s^2
    parameter real ts = 1e-9 from (0:inf);       // s, the scale of pd and ed

    real ut, vp, e, p;
    real v_p, v_n, u_p, u_n, w_p, w_n;

    analog function real quadratic;
        input x, a0, a1, a2;
        real x, a0, a1, a2;
        begin
            quadratic = a0 + x * (a1 + x * a2);
        end
    endfunction

    // ln(1 + e^x), safe for large x
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real ekv;
        input vg, vs, vd, ispec, vt0, n, sigma, sigma2, vds_smooth, ut;
        real vg, vs, vd, ispec, vt0, n, sigma, sigma2, vds_smooth, ut;
        real vp, ff, rr, w;
        begin
            w = sqrt((vd - vs) * (vd - vs) + vds_smooth * vds_smooth) - vds_smooth;
            vp = (vg - vt0 + sigma * w - sigma2 * w * w) / n;
            ff = softplus((vp - vs) / (2 * ut));
            rr = softplus((vp - vd) / (2 * ut));
            ekv = ispec * (ff * ff - rr * rr);
        end
    endfunction

    analog function real load;
        input u, p, k0, k1, k2, k3, k4, k5, m0, m1, m2, m3, m_p2, u_min, u_max;
        real u, p, k0, k1, k2, k3, k4, k5, m0, m1, m2, m3, m_p2, u_min, u_max;
        real ue;
        begin
            ue = u;
            if (u > u_max) ue = u_max;
            if (u < u_min) ue = u_min;
            load = k0 + ue * (k1 + ue * (k2 + ue * (k3 + ue * (k4 + ue * k5))))
                   + (u - ue) * (k1 + ue * (2 * k2 + ue * (3 * k3 + ue * (4 * k4 + ue * 5 * k5))))
                   + p * (m0 + ue * (m1 + ue * (m2 + ue * m3)) + (u - ue) * (m1 + ue * (2 * m2 + ue * 3 * m3)))
                   + m_p2 * p * p;
        end
    endfunction

    analog begin
        ut = $vt;

        // Transconductor
        v_p = V(gp, vss) - vgs0;
        v_n = V(gn, vss) - vgs0;
        w_p = V(csp, vss) - vds0;
        w_n = V(csn, vss) - vds0;
        I(csp, vss) <+ quadratic(w_p, i0, i0_w1, i0_w2) + v_p * (quadratic(w_p, g1, g1_w1, g1_w2)
                       + v_p * (quadratic(w_p, g2, g2_w1, g2_w2) + v_p * quadratic(w_p, g3, g3_w1, g3_w2)));
        I(csn, vss) <+ quadratic(w_n, i0, i0_w1, i0_w2) + v_n * (quadratic(w_n, g1, g1_w1, g1_w2)
                       + v_n * (quadratic(w_n, g2, g2_w1, g2_w2) + v_n * quadratic(w_n, g3, g3_w1, g3_w2)));
        I(gp, vss) <+ c_in * ddt(V(gp, vss));
        I(gn, vss) <+ c_in * ddt(V(gn, vss));
        I(csp, vss) <+ c_cs * ddt(V(csp, vss));
        I(csn, vss) <+ c_cs * ddt(V(csn, vss));

        // Quad: OUTP takes M3 (LOP, CSP) and M6 (LON, CSN), OUTN takes M4
        // (LON, CSP) and M5 (LOP, CSN)
        I(outp, csp) <+ ekv(V(lop, vss), V(csp, vss), V(outp, vss), ispec, vt0, n, sigma, sigma2, vds_smooth, ut);
        I(outn, csp) <+ ekv(V(lon, vss), V(csp, vss), V(outn, vss), ispec, vt0, n, sigma, sigma2, vds_smooth, ut);
        I(outn, csn) <+ ekv(V(lop, vss), V(csn, vss), V(outn, vss), ispec, vt0, n, sigma, sigma2, vds_smooth, ut);
        I(outp, csn) <+ ekv(V(lon, vss), V(csn, vss), V(outp, vss), ispec, vt0, n, sigma, sigma2, vds_smooth, ut);

        // The CMFB amplifier: (1 + t1 s + t2 s^2) p = (b0 + b1 s + b2 s^2) e
        e = (V(outp, vss) + V(outn, vss)) / 2 - vocm;
        p = V(pcm, vss) - pcm0;
        I(pd, vss) <+ V(pd, vss) - ddt(ts * p);
        I(ed, vss) <+ V(ed, vss) - ddt(ts * e);
        I(pcm, vss) <+ p + t1 / ts * V(pd, vss) + t2 / ts * ddt(V(pd, vss))
                       - b0 * e - b1 / ts * V(ed, vss) - b2 / ts * ddt(V(ed, vss));

        // Loads
        u_p = V(vdd, outp) - vsd0;
        u_n = V(vdd, outn) - vsd0;
        I(vdd, outp) <+ load(u_p, p, k0, k1, k2, k3, k4, k5, m0, m1, m2, m3, m_p2, u_min, u_max);
        I(vdd, outn) <+ load(u_n, p, k0, k1, k2, k3, k4, k5, m0, m1, m2, m3, m_p2, u_min, u_max);

        // Bleeders
        I(vdd, csp) <+ ib0 + w_p * (ib1 + w_p * ib2) + p * (nb0 + nb1 * w_p) + nb_p2 * p * p;
        I(vdd, csn) <+ ib0 + w_n * (ib1 + w_n * ib2) + p * (nb0 + nb1 * w_n) + nb_p2 * p * p;

        // R_D and the output capacitance
        I(outp, outn) <+ V(outp, outn) / r_d;
        I(outp, vss) <+ c_out * ddt(V(outp, vss));
        I(outn, vss) <+ c_out * ddt(V(outn, vss));
    end
endmodule
