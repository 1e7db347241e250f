* KLAMP: the core with its four lumped inductors
.include ind_spiral.spice

* INDUCTORS
* Tuned with both stages, the bias and the rail in place; the textbook input
* match (Le near 40 pH, Lb near 500 pH) is far off once Cmu sees stage 1's gain.
* Retuned on the RC extraction of the redrawn core with the straps at the
* pins, where the wiring's loss tilted S21 down across the band. Each is a
* planned square spiral on TopMetal2 (ind_spiral) whose current-sheet L is the
* tuned value. Spacing is TopMetal2's least, 2 um; the wide-line spacing rule
* exempts inductors. Beside each geometry: L, DC resistance, oxide capacitance
* at each end. The figures are from scratch runs of the slow_hot RC netlist.

* Lb 221 pH: input match with the smaller Le, S11 -12.4 dB at tt and -11.0 dB
* at worst on the RC core; 251 pH gave 0.04 dB less at 24 GHz
.param lb_dout=90u lb_w=15u lb_s=2u lb_n=1.5   $ 220.6 pH, 0.29 ohm, 9.7 fF

* Le 68 pH: less degeneration for gain at 24 GHz (+0.3 dB at slow_hot from
* 95 to 83 pH), paid in S11. Its DC resistance drops out of stage 1's bias,
* since QR1's emitter returns through it too; le_rdc, when not negative,
* replaces the geometry's figure (le_bias bench).
.param le_dout=56u le_w=13u le_s=2u le_n=1   $ 68.3 pH, 0.15 ohm, 3.6 fF
.param le_rdc=-1

* L1 152 pH: c1 tank moved up toward 24 GHz against the tilt; smaller spends
* S11 at 22 GHz and lowers the least K, 1.08 here (slow_cold, Q 50)
.param l1_dout=70u l1_w=13u l1_s=2u l1_n=1.5   $ 151.6 pH, 0.25 ohm, 6.2 fF

* L2 241 pH: shunt L of the output match with COUT; up from 200 pH, S22 at
* slow_hot went from -11 to -19 dB and S21 at 24 GHz rose 0.27 dB
.param l2_dout=88u l2_w=13u l2_s=2u l2_n=1.5   $ 240.7 pH, 0.34 ohm, 8.5 fF

* BENCH REFERENCE
* 0.24 mA for QR1 and 0.417 mA for QR2, the two arrays' current densities.
* iref_scale moves the whole bias for the power sweep.
.param iref_scale=1
.param iref_bias={657u*iref_scale}

* STRAPS AT THE CORE PINS
* Hand estimates of the array straps that end at a core pin, which no
* extraction carries. They sit between the pin and its inductor when straps
* is 1, which the benches set for klamp_rc alone. Elsewhere 1 mohm stays,
* since a micro-ohm here slowed the startup transient a hundredfold.
.param straps=0
.param strap_b1=1.01 strap_e1=0.42 strap_c1=0.50 strap_c2=0.65

* The inductors are a subcircuit of their own, so that a bench can place them
* beside klamp_core and reach the core's inner ports.
.subckt klamp_inductors lb_in b1 e1 c1 c2 rail rail1 vss
xlb lb_in b1_strap vss ind_spiral dout={lb_dout} w={lb_w} s={lb_s} n={lb_n}
xle e1_strap vss vss ind_spiral dout={le_dout} w={le_w} s={le_s} n={le_n} rdc={le_rdc}
xl1 c1_strap rail1 vss ind_spiral dout={l1_dout} w={l1_w} s={l1_s} n={l1_n}
xl2 c2_strap rail vss ind_spiral dout={l2_dout} w={l2_w} s={l2_s} n={l2_n}
rstrap_b1 b1_strap b1 {1e-3 + straps*strap_b1}
rstrap_e1 e1 e1_strap {1e-3 + straps*strap_e1}
rstrap_c1 c1 c1_strap {1e-3 + straps*strap_c1}
rstrap_c2 c2 c2_strap {1e-3 + straps*strap_c2}
.ends klamp_inductors

.subckt klamp rfin rfout vdd vss iref
xcore rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1 c2 rail rail1 vss klamp_inductors
.ends klamp
