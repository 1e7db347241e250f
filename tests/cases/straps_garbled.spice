** pair with its last device cut short and no .ends
.subckt pair rfin b1 e1 c1 rail vss
XQ1[1] c1 b1 e1 vss npn13G2 Nx=1
XQ1[0] c1 b1
