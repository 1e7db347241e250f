* KLAMP: the core with its four lumped inductors
.include ind_q15.spice

* Inductors, tuned with the arrays, C12 and stage 2 in place
.param l_b=126p l_e=95p l_1=245p l_2=346p

* Bench reference current: 0.24 mA for QR1 and 0.417 mA for QR2
.param iref_bias=657u

.subckt klamp rfin rfout vdd vss iref
xcore rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1 klamp_core
xlb lb_in b1 ind_q15 l={l_b}
xle e1 vss ind_q15 l={l_e}
xl1 c1 rail1 ind_q15 l={l_1}
xl2 c2 rail ind_q15 l={l_2}
.ends klamp
