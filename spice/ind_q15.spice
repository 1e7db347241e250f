* Lumped inductor, Q = 15 at 23 GHz
* The sparam bench moves ind_fq to 10 GHz with alterparam, so that K and mu are also
* seen with inductors far less lossy below the band than this series-R model.

.param ind_fq=23e9

.subckt ind_q15 a b l=100p
L1 a mid {l}
R1 mid b {2*3.14159265*ind_fq*l/15}
.ends ind_q15
