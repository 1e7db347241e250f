* Stand-in for klamp: a series resistor that grows with q (0.1 ohm for each unit
* of q), then 500 ohm to vss at rfout, so that the q = 15 run is the worse one
.param iref_bias=10u

.subckt ind_spiral a b l=100p q=15
r1 a b {0.1*q}
.ends ind_spiral

.subckt klamp rfin rfout vdd vss iref
x1 rfin rfout ind_spiral l=0.5n
r1 rfout vss 500
rbias iref vss 1k
.ends klamp
