* Stand-in for klamp: a matched 6 dB pi attenuator, loss exactly 4
.param iref_bias=10u

.subckt klamp rfin rfout vdd vss iref
r1 rfin vss 150
r2 rfin rfout 37.5
r3 rfout vss 150
rbias iref vss 1k
.ends klamp
