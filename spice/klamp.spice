* KLAMP: the core with its four lumped inductors
.include ind_q15.spice

* INDUCTORS
* Tuned with both stages, the bias and the rail in place; the textbook input
* match (Le near 40 pH, Lb near 500 pH) is far off once Cmu sees stage 1's gain.
.param l_b=126p   $ tunes out the input capacitance left after Le
.param l_e=95p    $ Re(Zin) near 36 ohm with the Miller load of c1
.param l_1=245p   $ c1 tank, with C12 the high-pass match into b2
.param l_2=346p   $ shunt L of the output L-match with COUT

* BENCH REFERENCE
* 0.24 mA for QR1 and 0.417 mA for QR2, the two arrays' current densities.
* iref_scale moves the whole bias for the power sweep.
.param iref_scale=1
.param iref_bias={657u*iref_scale}

* The inductors are a subcircuit of their own, so that a bench can place them
* beside klamp_core and reach the core's inner ports.
.subckt klamp_inductors lb_in b1 e1 c1 c2 rail rail1 vss
xlb lb_in b1 ind_q15 l={l_b}
xle e1 vss ind_q15 l={l_e}
xl1 c1 rail1 ind_q15 l={l_1}
xl2 c2 rail ind_q15 l={l_2}
.ends klamp_inductors

.subckt klamp rfin rfout vdd vss iref
xcore rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xinductors lb_in b1 e1 c1 c2 rail rail1 vss klamp_inductors
.ends klamp
