* KLAMP core: the drawn part, everything but the four inductors

.subckt klamp_core rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1
xinput rfin lb_in b1 e1 c1 rail1 vss lna_input
xsecond c1 b2 c2 rfout rail vss lna_second
xbias iref lb_in b2 vdd vss e1 lna_bias
xrail vdd rail rail1 vss lna_rail
.ends klamp_core
