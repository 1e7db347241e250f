* Stand-in for klamp: a series resistor that falls with q, as the loss of ind_spiral
* does, then 500 ohm to vss at rfout
.param iref_bias=10u

.subckt ind_spiral a b l=100p q=15
r1 a b {2*3.14159265*23e9*l/q}
.ends ind_spiral

.subckt klamp rfin rfout vdd vss iref
x1 rfin rfout ind_spiral l=0.5n
r1 rfout vss 500
rbias iref vss 1k
.ends klamp
