** two-device stand-in for an array leaf
.subckt pair rfin b1 e1 c1 rail vss
XCIN rfin b1 cap_cmim w=20u l=20u m=1
XQ1[1] c1 b1 e1 vss npn13G2 Nx=1
XQ1[0] c1 b1 e1
+ vss npn13G2 Nx=1
XRD1 c1 rail vss rppd w=4u l=1.69u m=1 b=0
.ends
