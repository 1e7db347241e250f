* Stand-in for klamp: 0.5 nH in series, then 500 ohm to vss at rfout
.param iref_bias=10u

.subckt klamp rfin rfout vdd vss iref
l1 rfin rfout 0.5n
r1 rfout vss 500
rbias iref vss 1k
.ends klamp
