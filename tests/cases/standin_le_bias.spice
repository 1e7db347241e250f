* Stand-in for klamp around the le_bias bench: 1 V on rail1 drives 99 ohm from
* c1 to e1 and then Le, so stage 1's current is 1 V over 99 ohm plus Le's DC
* resistance, and moves by 1 % between Le at 0 and at 1 ohm.
.param le_rdc=-1 straps=0 iref_bias=657u

.subckt rppd a b body w=1u l=1u m=1 b=0
r1 a b {260*l/w}
.ends rppd

.subckt klamp_core rfin rfout vdd vss iref lb_in b1 e1 c1 c2 rail rail1
rref iref vss 1k
vrail rail1 vss 1
rrail rail vss 1k
rstage c1 e1 99
rin rfin vss 50
rout rfout vss 50
.ends klamp_core

.subckt klamp_inductors lb_in b1 e1 c1 c2 rail rail1 vss
rl1 c1 rail1 1m
rle e1 vss {1e-9 + max(le_rdc, 0)}
rlb lb_in b1 1m
rl2 c2 rail 1m
.ends klamp_inductors
