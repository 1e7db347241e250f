// KLAMP behavioural model: two cascaded stages with tanh limiting and white noise.
`include "constants.vams"
`include "disciplines.vams"

module klamp(rfin, c1, rfout, vss);
    inout rfin, c1, rfout, vss;
    electrical rfin, c1, rfout, vss;
    electrical device1, device2;                // device currents times rscale
    electrical excess1, excess2;                // their excess over the limit, times rscale
    electrical voltage1, current1;              // stage 1 noise, en1 and iu1
    electrical voltage2, current2;              // stage 2 noise, en2 and iu2
    electrical flux11_1, flux22_1;              // gyrator nodes of the shunt inductances
    electrical flux11_2, flux22_2;

    parameter real freq = 23e9 from (0:inf);    // frequency of the fit, Hz
    parameter real rscale = 1e3 from (0:inf);   // ohm
    parameter real lag = 1e-12 from [0:inf);    // s, on the current nodes

    // STAGE 1, RFIN TO C1
    parameter real g11_1 = 0;                   // S
    parameter real c11_1 = 0;                   // F
    parameter real g12_1 = 0;
    parameter real c12_1 = 0;
    parameter real g21_1 = 0;
    parameter real c21_1 = 0;
    parameter real g22_1 = 0;
    parameter real c22_1 = 0;
    parameter real l11_1 = 0 from [0:inf);      // H, shunt at port 1, 0 for none
    parameter real l22_1 = 0 from [0:inf);      // H, shunt at port 2
    parameter real ga1_1 = 0;                    // device current against v1
    parameter real ca1_1 = 0;
    parameter real gh_1 = 0;                     // device current to port 2 current
    parameter real ch_1 = 0;
    parameter real ibias_1 = 1e-3 from (0:inf); // A
    parameter real fmin_1 = 1 from [1:inf);     // at 290 K, not in dB
    parameter real rn_1 = 0 from [0:inf);       // ohm, at 290 K
    parameter real gopt_1 = 0 from [0:inf);     // S
    parameter real bopt_1 = 0;                  // S

    // STAGE 2, C1 TO RFOUT
    parameter real g11_2 = 0;
    parameter real c11_2 = 0;
    parameter real g12_2 = 0;
    parameter real c12_2 = 0;
    parameter real g21_2 = 0;
    parameter real c21_2 = 0;
    parameter real g22_2 = 0;
    parameter real c22_2 = 0;
    parameter real l11_2 = 0 from [0:inf);
    parameter real l22_2 = 0 from [0:inf);
    parameter real ga1_2 = 0;                    // device current against v1
    parameter real ca1_2 = 0;
    parameter real gh_2 = 0;                     // device current to port 2 current
    parameter real ch_2 = 0;
    parameter real ibias_2 = 1e-3 from (0:inf);
    parameter real fmin_2 = 1 from [1:inf);
    parameter real rn_2 = 0 from [0:inf);
    parameter real gopt_2 = 0 from [0:inf);
    parameter real bopt_2 = 0;

    real omega;
    real gcor_1, bcor_1, gu_1;
    real gcor_2, bcor_2, gu_2;
    real ga1l_1, ca1l_1, ghl_1, chl_1;
    real ga1l_2, ca1l_2, ghl_2, chl_2;
    real b11_1, b11_2;

    analog begin
        omega = 2 * `M_PI * freq;

        // CORRELATION FORM OF THE NOISE PARAMETERS
        // Fmin = 1 + 2 Rn (Gcor + Gopt), Gopt^2 = Gu / Rn + Gcor^2, Bopt = -Bcor
        gcor_1 = (fmin_1 - 1) / (2 * max(rn_1, 1e-12)) - gopt_1;
        bcor_1 = -bopt_1;
        gu_1 = max(rn_1 * (gopt_1 * gopt_1 - gcor_1 * gcor_1), 0);
        gcor_2 = (fmin_2 - 1) / (2 * max(rn_2, 1e-12)) - gopt_2;
        bcor_2 = -bopt_2;
        gu_2 = max(rn_2 * (gopt_2 * gopt_2 - gcor_2 * gcor_2), 0);

        // LAG DIVIDED OUT AT FREQ
        // (g + j omega c)(1 + j omega lag) = g - omega^2 c lag + j omega (c + g lag)
        ga1l_1 = ga1_1 - omega * omega * ca1_1 * lag;  ca1l_1 = ca1_1 + ga1_1 * lag;
        ghl_1 = gh_1 - omega * omega * ch_1 * lag;     chl_1 = ch_1 + gh_1 * lag;
        ga1l_2 = ga1_2 - omega * omega * ca1_2 * lag;  ca1l_2 = ca1_2 + ga1_2 * lag;
        ghl_2 = gh_2 - omega * omega * ch_2 * lag;     chl_2 = ch_2 + gh_2 * lag;

        // INPUT SUSCEPTANCE AT FREQ, FOR THE NOISE
        b11_1 = omega * c11_1;
        if (l11_1 > 0) b11_1 = b11_1 - 1 / (omega * l11_1);
        b11_2 = omega * c11_2;
        if (l11_2 > 0) b11_2 = b11_2 - 1 / (omega * l11_2);

        // SHUNT INDUCTANCES
        // An inductive y11 or y22 is a shunt L, not a negative C, which would
        // put a pole in the right half-plane. Each L is a gyrator of
        // 1 / rscale into a capacitor on its flux node; an unused node is held
        // at 0 V by 1 S.
        if (l11_1 > 0) begin
            I(rfin, vss) <+ V(flux11_1, vss) / rscale;
            I(flux11_1, vss) <+ -V(rfin, vss) / rscale + l11_1 / (rscale * rscale) * ddt(V(flux11_1, vss));
        end else
            I(flux11_1, vss) <+ V(flux11_1, vss);
        if (l22_1 > 0) begin
            I(c1, vss) <+ V(flux22_1, vss) / rscale;
            I(flux22_1, vss) <+ -V(c1, vss) / rscale + l22_1 / (rscale * rscale) * ddt(V(flux22_1, vss));
        end else
            I(flux22_1, vss) <+ V(flux22_1, vss);
        if (l11_2 > 0) begin
            I(c1, vss) <+ V(flux11_2, vss) / rscale;
            I(flux11_2, vss) <+ -V(c1, vss) / rscale + l11_2 / (rscale * rscale) * ddt(V(flux11_2, vss));
        end else
            I(flux11_2, vss) <+ V(flux11_2, vss);
        if (l22_2 > 0) begin
            I(rfout, vss) <+ V(flux22_2, vss) / rscale;
            I(flux22_2, vss) <+ -V(rfout, vss) / rscale + l22_2 / (rscale * rscale) * ddt(V(flux22_2, vss));
        end else
            I(flux22_2, vss) <+ V(flux22_2, vss);

        // STAGE 1
        // Each y = g + j omega c (or g + 1 / (j omega l) on the diagonal) is
        // exact at freq alone. The bench refuses a card whose cascade has a
        // pole in the right half-plane between 50 ohm ports, so that its
        // transients settle.
        I(rfin, vss) <+ g11_1 * V(rfin, vss) + c11_1 * ddt(V(rfin, vss));
        I(rfin, vss) <+ g12_1 * V(c1, vss) + c12_1 * ddt(V(c1, vss));
        I(c1, vss) <+ g22_1 * V(c1, vss) + c22_1 * ddt(V(c1, vss));

        I(c1, vss) <+ g21_1 * V(rfin, vss) + c21_1 * ddt(V(rfin, vss));

        // The array's emitter current driven by port 1, a1 v1, is limited by a
        // tanh at its bias, and the excess is taken off port 2 through
        // h = y21 / a1. y21 itself is not limited, since it holds the
        // passives' current gain as well (stage 2's L-match several times
        // over) and would clip tens of dB early. The emitter current's part
        // from port 2's voltage is left out: with it, a clipped stage lost
        // that feedback from its output admittance, which the single-frequency
        // fit then made active at the harmonics, and the transient ran away
        // at -6 dBm at tt. Both current nodes lag by 1 ps, which is divided
        // out of a1 and h at freq. Without the lag the transient takes
        // the derivative of an algebraic node through h and stops on a too
        // small time step (0.5 ps was not enough at tt).
        I(device1, vss) <+ V(device1, vss) / rscale + lag / rscale * ddt(V(device1, vss));
        I(device1, vss) <+ -(ga1l_1 * V(rfin, vss) + ca1l_1 * ddt(V(rfin, vss)));
        I(excess1, vss) <+ V(excess1, vss) / rscale + lag / rscale * ddt(V(excess1, vss));
        I(excess1, vss) <+ -(V(device1, vss) / rscale - ibias_1 * tanh(V(device1, vss) / (rscale * ibias_1)));
        I(c1, vss) <+ -(ghl_1 * V(excess1, vss) + chl_1 * ddt(V(excess1, vss))) / rscale;

        // STAGE 2
        I(c1, vss) <+ g11_2 * V(c1, vss) + c11_2 * ddt(V(c1, vss));
        I(c1, vss) <+ g12_2 * V(rfout, vss) + c12_2 * ddt(V(rfout, vss));
        I(rfout, vss) <+ g22_2 * V(rfout, vss) + c22_2 * ddt(V(rfout, vss));
        I(rfout, vss) <+ g21_2 * V(c1, vss) + c21_2 * ddt(V(c1, vss));
        I(device2, vss) <+ V(device2, vss) / rscale + lag / rscale * ddt(V(device2, vss));
        I(device2, vss) <+ -(ga1l_2 * V(c1, vss) + ca1l_2 * ddt(V(c1, vss)));
        I(excess2, vss) <+ V(excess2, vss) / rscale + lag / rscale * ddt(V(excess2, vss));
        I(excess2, vss) <+ -(V(device2, vss) / rscale - ibias_2 * tanh(V(device2, vss) / (rscale * ibias_2)));
        I(rfout, vss) <+ -(ghl_2 * V(excess2, vss) + chl_2 * ddt(V(excess2, vss))) / rscale;

        // NOISE
        // Each stage has en in series and in = Ycor en + iu in shunt at its
        // input. At the ports they are (Ycor - y11) en + iu at the input and
        // -y21 en at the output, with en and iu the voltages of unit
        // conductances. These nodes are taken to vss, not to ground: ngspice
        // 45 dropped the ddt terms from the noise of internal nodes that were
        // referred to ground.
        I(voltage1, vss) <+ V(voltage1, vss);
        I(voltage1, vss) <+ white_noise(4 * `P_K * 290 * rn_1, "en1");
        I(current1, vss) <+ V(current1, vss);
        I(current1, vss) <+ white_noise(4 * `P_K * 290 * gu_1, "iu1");
        I(rfin, vss) <+ (gcor_1 - g11_1) * V(voltage1, vss) + (bcor_1 - b11_1) / omega * ddt(V(voltage1, vss));
        I(rfin, vss) <+ V(current1, vss);
        I(c1, vss) <+ -(g21_1 * V(voltage1, vss) + c21_1 * ddt(V(voltage1, vss)));

        I(voltage2, vss) <+ V(voltage2, vss);
        I(voltage2, vss) <+ white_noise(4 * `P_K * 290 * rn_2, "en2");
        I(current2, vss) <+ V(current2, vss);
        I(current2, vss) <+ white_noise(4 * `P_K * 290 * gu_2, "iu2");
        I(c1, vss) <+ (gcor_2 - g11_2) * V(voltage2, vss) + (bcor_2 - b11_2) / omega * ddt(V(voltage2, vss));
        I(c1, vss) <+ V(current2, vss);
        I(rfout, vss) <+ -(g21_2 * V(voltage2, vss) + c21_2 * ddt(V(voltage2, vss)));
    end
endmodule
