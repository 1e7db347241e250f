* KLAMP: the core with its four lumped inductors
.include ind_q15.spice

* INDUCTORS
* Tuned with both stages, the bias and the rail in place; the textbook input
* match (Le near 40 pH, Lb near 500 pH) is far off once Cmu sees stage 1's gain.
.param l_b=268p   $ with CIN, least S11 near 23.8 GHz and Zopt near 44 + j18 ohm, so NF at 50 ohm is within 0.1 dB of NFmin
.param l_e=95p    $ Re(Zin) near 45 ohm; ind_q15's DC resistance here also sets stage 1's current, so less would raise the power
.param l_1=224p   $ c1 tank near 19 GHz, staggered below the output to flatten S21 over 20 to 24 GHz
.param l_2=221p   $ shunt L of the output match with COUT, c2 tank near 26 GHz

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
