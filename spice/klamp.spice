* KLAMP: the core with its four lumped inductors
.include ind_q15.spice

* INDUCTORS
* Tuned with both stages, the bias and the rail in place; the textbook input
* match (Le near 40 pH, Lb near 500 pH) is far off once Cmu sees stage 1's gain.
* Retuned for the drawn core, whose wiring capacitance pulls the c1 tank and
* the input resonance down. The bare schematic therefore peaks higher and
* matches worse (S11 near -8 dB at slow_hot) than the extracted core.
.param l_b=251p   $ input match on the extracted core, S11 -18.8 dB at 22 GHz and -24.1 dB at 24 GHz (tt); more Lb worsens 22 GHz (-18.1 dB at 262 pH)
.param l_e=95p    $ Re(Zin) near 50 ohm on the extracted core; ind_q15's DC resistance here also sets stage 1's current, so less would raise the power
.param l_1=185p   $ c1 tank centres S21 on the extracted core (22 and 24 GHz within 0.9 dB of the 21 GHz peak at tt); smaller lowers the least K, 1.28 here (slow_cold, Q 50)
.param l_2=200p   $ shunt L of the output match with COUT, c2 tank above the band; lower costs S21, higher tilts it down

* BENCH REFERENCE
* 0.24 mA for QR1 and 0.417 mA for QR2, the two arrays' current densities.
* iref_scale moves the whole bias for the power sweep.
.param iref_scale=1
.param iref_bias={657u*iref_scale}

* STRAPS AT THE CORE PINS
* Hand estimates of the array straps that end at a core pin, which no
* extraction carries. They sit between the pin and its inductor when straps
* is 1, which the benches set for klamp_rc alone; elsewhere a micro-ohm stays.
.param straps=0
.param strap_b1=1.25 strap_e1=0.45 strap_c1=1.43 strap_c2=1.1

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
