* Lumped inductor, Q = q at 23 GHz (default 15)
* The series R is fixed, so Q falls in proportion to frequency below the band
* (2.6 at 4 GHz for q = 15). The sparam bench reruns with q = 50 by alterparam,
* and make qsweep runs q from 10 to 50, so that K and mu do not rest on this loss.

.subckt ind_q15 a b l=100p q=15
L1 a mid {l}
R1 mid b {2*3.14159265*23e9*l/q}
.ends ind_q15
