** leaves reduced to the nets that the extracted test netlist names
.subckt lna_input rfin lb_in b1 e1 c1 rail vss
XCIN rfin lb_in cap_cmim w=22.49u l=22.49u m=1
XQ1[0] c1 b1 e1 vss npn13G2 Nx=1
.ends
.subckt lna_second c1 b2 c2 rfout rail vss
XC12 c1 b2s cap_cmim w=42.9u l=42.9u m=1
XRS2 b2s b2 vss rsil w=10u l=0.5u m=1 b=0
XQ2[0] c2 b2 vss vss npn13G2 Nx=1
.ends
.subckt lna_bias iref lb_in b2 vdd vss
XRB1 t1 lb_in vss rppd w=1u l=8.24u m=1 b=0
.ends
.subckt lna_rail vdd rail rail1 vss
XRF vref g vss rppd w=0.5u l=96.6u m=1 b=19
XM1 vdd g rail vss sg13_hv_nmos w=4800u l=1u ng=60 m=1
.ends
