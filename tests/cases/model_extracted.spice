* klamp_core in the form of Magic's C-only extraction, written for the tests
.subckt klamp_core rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1
X0 c1 b1 e1 vss npn13g2 nx=1
X1 c1 xsecond_b2s cap_cmim l=42.9u w=42.9u
Cw0 b1 c1 3e-15
Cw1 c1 vss 4e-14
Cw2 c1 xsecond_b2s 4e-15
Cw3 b2 c1 1e-17
Cw4 c2 rfout 2e-15
Cw5 xbias_t1 vss 8e-14
Cw6 net_1_2_3 c1 1e-16
Cw7 net_1_2_3 vss 8e-16
Cw8 rail xrail_g 2e-13
Rfloat0 net_1_2_3 0 1e15
.ends
