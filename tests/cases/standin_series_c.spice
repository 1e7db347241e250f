* Stand-in for klamp: 0.1 pF in series, then 500 ohm to vss at rfout
.param iref_bias=10u

.subckt klamp rfin rfout vdd vss iref
c1 rfin rfout 0.1p
r1 rfout vss 500
rdc rfin vss 1meg
rbias iref vss 1k
.ends klamp
