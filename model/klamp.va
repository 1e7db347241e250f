// KLAMP behavioural model: two cascaded stages with tanh limiting and white noise.
`include "constants.vams"
`include "disciplines.vams"

module klamp(rfin, c1, rfout, vss);
    inout rfin, c1, rfout, vss;
    electrical rfin, c1, rfout, vss;
    electrical drive1, drive2;                  // y21 currents times rscale
    electrical voltage1, current1;              // stage 1 noise, en1 and iu1
    electrical voltage2, current2;              // stage 2 noise, en2 and iu2

    parameter real freq = 23e9 from (0:inf);    // frequency of the fit, Hz
    parameter real rscale = 1e3 from (0:inf);   // ohm

    // STAGE 1, RFIN TO C1
    parameter real g11_1 = 0;                   // S
    parameter real c11_1 = 0;                   // F
    parameter real g12_1 = 0;
    parameter real c12_1 = 0;
    parameter real g21_1 = 0;
    parameter real c21_1 = 0;
    parameter real g22_1 = 0;
    parameter real c22_1 = 0;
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
    parameter real ibias_2 = 1e-3 from (0:inf);
    parameter real fmin_2 = 1 from [1:inf);
    parameter real rn_2 = 0 from [0:inf);
    parameter real gopt_2 = 0 from [0:inf);
    parameter real bopt_2 = 0;

    real omega;
    real gcor_1, bcor_1, gu_1;
    real gcor_2, bcor_2, gu_2;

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

        // STAGE 1
        // Each y = g + j omega c is exact at freq alone. A negative c is kept
        // as it is (stage 1's y22 is inductive at every corner in the model
        // bench's runs on the extracted core). The bench refuses a card whose
        // cascade has a pole in the right half-plane between 50 ohm ports,
        // so that its transients settle.
        I(rfin, vss) <+ g11_1 * V(rfin, vss) + c11_1 * ddt(V(rfin, vss));
        I(rfin, vss) <+ g12_1 * V(c1, vss) + c12_1 * ddt(V(c1, vss));
        I(c1, vss) <+ g22_1 * V(c1, vss) + c22_1 * ddt(V(c1, vss));

        // y21 is mostly imaginary at freq, so tanh limits its whole current,
        // g21 v + c21 dv/dt, which is carried on drive1.
        I(drive1, vss) <+ V(drive1, vss) / rscale;
        I(drive1, vss) <+ -(g21_1 * V(rfin, vss) + c21_1 * ddt(V(rfin, vss)));
        I(c1, vss) <+ ibias_1 * tanh(V(drive1, vss) / (rscale * ibias_1));

        // STAGE 2
        I(c1, vss) <+ g11_2 * V(c1, vss) + c11_2 * ddt(V(c1, vss));
        I(c1, vss) <+ g12_2 * V(rfout, vss) + c12_2 * ddt(V(rfout, vss));
        I(rfout, vss) <+ g22_2 * V(rfout, vss) + c22_2 * ddt(V(rfout, vss));
        I(drive2, vss) <+ V(drive2, vss) / rscale;
        I(drive2, vss) <+ -(g21_2 * V(c1, vss) + c21_2 * ddt(V(c1, vss)));
        I(rfout, vss) <+ ibias_2 * tanh(V(drive2, vss) / (rscale * ibias_2));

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
        I(rfin, vss) <+ (gcor_1 - g11_1) * V(voltage1, vss) + (bcor_1 / omega - c11_1) * ddt(V(voltage1, vss));
        I(rfin, vss) <+ V(current1, vss);
        I(c1, vss) <+ -(g21_1 * V(voltage1, vss) + c21_1 * ddt(V(voltage1, vss)));

        I(voltage2, vss) <+ V(voltage2, vss);
        I(voltage2, vss) <+ white_noise(4 * `P_K * 290 * rn_2, "en2");
        I(current2, vss) <+ V(current2, vss);
        I(current2, vss) <+ white_noise(4 * `P_K * 290 * gu_2, "iu2");
        I(c1, vss) <+ (gcor_2 - g11_2) * V(voltage2, vss) + (bcor_2 / omega - c11_2) * ddt(V(voltage2, vss));
        I(c1, vss) <+ V(current2, vss);
        I(rfout, vss) <+ -(g21_2 * V(voltage2, vss) + c21_2 * ddt(V(voltage2, vss)));
    end
endmodule
