* Ideal series L-R: 200 pH and the R that gives Q = 15 at 23 GHz

.subckt series_lr a b sub
l1 a mid 200p
r1 mid b 1.926847
.ends series_lr
