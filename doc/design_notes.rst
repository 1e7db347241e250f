Design notes
============

These notes record how the first cut was sized, how its rail and bias were
reworked for headroom and current spread, what failed on the way and where it
stands against the design targets. Every figure is from the
schematic. Figures from ``signoff run signoff/klamp.toml`` cover the five
corners of the specification; figures from ``make review`` or
``signoff sim`` name their bench and corner.
These notes record how KLAMP was sized, what failed on the way and where it
stands against the design targets. Every figure is from the schematic with
ind_q15 standing in for the inductors. Figures from
``signoff run signoff/klamp.toml`` cover the five corners of the
specification; figures from ``make review``, ``make qsweep``,
``make noiseparams`` or ``signoff sim`` name their bench and corner. Scratch
runs named below were decks on the built netlists with one part changed, and
were not kept.

Noise match
-----------

``make fit`` runs ngspice .noise on one npn13G2 (Nx=1, VCE 1.2 V, 27 C) at
23 GHz from six source impedances, for twelve collector currents. The least
Fmin is 0.722 dB at 0.24 mA a device (J = 3.81 mA/um2), where one device has
Zopt = 1095 + j1312 ohm, so N1 = 22 and the array's Zopt is 49.8 + j59.6 ohm.
The minimum is flat: 0.724 dB at 0.20 mA and 0.725 dB at 0.28 mA.

We kept the least-Fmin point although it puts stage 1 near 5.3 mA, against the
3 mA of the first budget. This is the main reason the power is 26.0 mW rather
than the 17.5 mW target.

Stage 1 runs 4.78 mA at tt, not 22 x 0.24 mA = 5.28 mA. The series resistance
of ind_q15 for Le (0.92 ohm, sized for Q = 15 at 23 GHz) also sits in the DC
path and degenerates the array by about 4.5 mV. A drawn inductor has less DC
resistance, so the drop will change with the real inductor. At 0.22 mA a
device the fit's Fmin is within 0.003 dB of its minimum, so we left the mirror
as it is.

Stability
---------

* **Stage 2 alone is potentially unstable.** With 16 devices and an inductive
  load, its least K was 0.12 near 11 GHz in the first sizing runs (scratch
  decks of stage 2 alone with an ideal bias and rail). Cmu against an
  inductive load gives a negative input conductance of about
  -w^2 Cmu gm L2. RF2 and CF2 (shunt feedback from c2 to b2), the de-Q
  resistors RD1 across L1 and RD2 across L2, the base resistor RS2 and 12
  devices at 5 mA hold it. On the present netlist at fast_cold with q = 50
  (scratch runs) the least K falls to 0.76 without RD1 and to 0.89 with the
  first cut's 1.05 kohm for RF2. RD2 now matters little (K 1.20 without it).
* **A shared rail closed a loop from c2 back to c1.** With the real follower
  and its 40 pF in place, K with low-loss inductors fell to 0.60 at 8 GHz
  (sparam bench, tt), while the same netlist with an ideal rail gave 1.24.
  The fix is a separate branch for stage 1: RISO (5 ohm rsil) from the rail to
  rail1, with CL1 (2 pF) on rail1. rail1 is a port of lna_rail, lna_input and
  klamp_core, and L1 and RD1 end on it. RISO drops 26 mV at tt.
* **The first cut was stable only through the inductor model's loss.**
  ind_q15 is a fixed series R, so its Q falls in proportion to frequency
  (2.5 at 4 GHz for q = 15). With q = 50 the first cut's least K was 0.61 at
  3.8 GHz and its least mu 0.9965 at 5.5 GHz, at fast_cold, and K was below 1
  from 2.7 to 6.3 GHz. Below the band L2 is nearly a short at c2 (9 ohm at
  4 GHz) and COUT is a large series reactance, so the output port was almost
  lossless (\|S22\| 0.996 at 4 GHz) and a fraction of an ohm of negative
  resistance from stage 2 at c2 was enough. The 3.3 ohm in series with L2 in
  the q = 15 model had hidden it. In scratch runs at fast_cold with q = 50, a
  10 ohm RS2 gave K 0.69, RD2 near 140 ohm gave 1.10 for 1.2 dB of gain, RF2
  near 550 ohm gave 0.99 for 1.3 dB, a series 100 ohm and 1 pF from c2 to the
  rail gave 1.54 for 2.6 dB, and a series R-C from b2 to vss cost 0.45 dB of
  noise figure. The fix is ROUT, a 1 kohm rppd from rfout to vss. Whatever
  passive load sits on rfout, c2 sees ROUT through COUT, and below the band
  COUT's reactance makes ROUT the dominant loss at the output. In the band it
  is 1 kohm beside 50 ohm and costs 0.17 dB of S21. It also gives rfout a DC
  path, and with the smaller COUT the supply-to-output transfer falls from
  -50 to -57 dB. Without ROUT the retuned netlist has K 0.37 at 5.25 GHz
  (fast_cold, q = 50).
* A 2 kohm ROUT was enough for the first cut, but at one point of the retune
  (Lb 400 pH, CIN 0.25 pF) the least K at fast_cold with q = 50 was 1.07 at
  10 GHz with mu 1.009, from the high-Q input resonance. 1 kohm gave 1.41
  there for 0.1 dB more loss. On the final netlist 2 kohm would give K 1.23
  and mu 1.04, and we kept 1 kohm for its margin in mu.
* ``make qsweep`` reruns K and mu at every corner for q = 10, 15, 20, 30, 40
  and 50. The least K is 1.155 (slow_cold, q = 50, 18.25 GHz) and the least mu
  1.070 (slow_cold, q = 50, 13.5 GHz). K falls monotonically with q at every
  corner, and above 20 GHz its minimum is the in-band peaking of the tanks.

========= ===== ===== ===== ===== ===== ===== ======
corner    q 10  q 15  q 20  q 30  q 40  q 50  mu min
========= ===== ===== ===== ===== ===== ===== ======
tt        1.952 1.708 1.578 1.443 1.372 1.329 1.0860
slow_cold 1.746 1.519 1.396 1.266 1.197 1.155 1.0698
slow_hot  2.236 1.901 1.726 1.544 1.451 1.394 1.0797
fast_cold 1.694 1.524 1.430 1.329 1.275 1.242 1.0903
fast_hot  2.105 1.863 1.736 1.603 1.535 1.493 1.0988
========= ===== ===== ===== ===== ===== ===== ======

The table gives the least K from 1 to 60 GHz for each q, and the least mu over
all six runs of the corner, always at q = 50 (``make qsweep``).

Tuning
------

Le, Lb, L1, L2, CIN, C12, COUT and the stabilising resistors were tuned
together on the whole amplifier, with the real bias and rail networks and the
wire loads, by a scratch search (not kept in the project) that ran the
sparam and noise decks on the built netlists and held the least K above 1.25
at tt and fast_cold with both inductor models. The committed values were
then run through ``signoff run``. The textbook values (Le near 40 pH, Lb near
500 pH) do not apply, since the Miller effect moves the input far off. The
``zin`` bench shows it (``make review``, tt, 23 GHz): stage 1 presents
35.8 + j0.7 ohm with its load in place and 39.3 - j56.7 ohm with its
collector on an AC ground.
The first cut had S21 peaking near 18 GHz (22.3 dB) and S11 deepest near
27 GHz, so the band sat on the falling slope of the gain with 16 dB still at
10 GHz. Lb, L1, L2, CIN, C12, COUT, RD1, RD2 and RF2 were retuned together
on the whole amplifier by a scratch search on the built netlists, with Le
held for the power (see Power). Each step ran an S-parameter deck with noise
(``sp ... donoise``) at tt and the q = 50 stability runs at fast_cold and
slow_cold. It weighed the noise figure at 23 GHz, S21 at 22 and 24 GHz within
0.9 dB of the peak, S11 deepest between 23.5 and 24 GHz, S11 and S22 in the
band and K above 1.2 at q = 50.

* The response is staggered. The c1 node peaks near 19 GHz, heavily loaded
  (33 ohm at its peak), and the c2 tank resonates near 26 GHz, so S21 is flat
  within 0.8 dB from 20 to 24 GHz and falls to 5 dB at 10 GHz. RF2 at
  580 ohm flattens it further.
* At tt S21 peaks at 20.75 GHz (20.84 dB) and is 20.71, 20.43 and 20.05 dB at
  22, 23 and 24 GHz. S11 is deepest at 23.75 GHz (-14.3 dB), about 3 % above
  the band centre, because the layout's capacitance will pull the input
  resonance down (sparam bench, tt).
* The gain peak is not aimed high. Its slope comes from the transistors' fT,
  and the c2 tank already sits 13 % above the band centre. S21 at 25 GHz is
  19.6 dB, 1.2 dB under the peak. If the layout pulls the tanks down by 4 %,
  the 24 GHz edge lands near that point, so the flatness target will be
  missed by about 0.2 dB unless L2 is retuned after extraction.
* S21 is 0.75 dB lower than the first cut at 23 GHz and slow_hot keeps
  17.5 dB (17.2 dB under mismatch). S11 is at most -13.6 dB at tt and
  -11.9 dB at slow_hot, against -13.5 and -12.0 dB before. S22 is -10.9 dB at
  worst at tt, against -12.5 dB in the first cut, and -8.9 dB at fast_hot.

The ``zin`` bench shows the Miller effect that makes the textbook values
(Le near 40 pH, Lb near 500 pH) a poor start. In the first cut stage 1
presented 36.1 + j0.9 ohm with its load in place and 39.5 - j57.0 ohm with its
collector on an AC ground (``make review``, tt, 23 GHz).

Noise and power match
---------------------

``make noiseparams`` fits the whole amplifier's noise parameters at 23 GHz
with the fit's own solver, from six source impedances on the noiseparams
bench, and sets them beside Zin from the same bench.

========================== ============== ============== ============== ==============
Figure                     tt, first cut  tt             slow_hot,      slow_hot
                                                         first cut
========================== ============== ============== ============== ==============
NFmin                      1.739 dB       1.911 dB       2.533 dB       2.772 dB
Rn                         11.06 ohm      10.70 ohm      14.39 ohm      13.94 ohm
Zopt                       40.1 + j27.5   44.1 + j18.2   36.2 + j21.2   40.0 + j10.1
\|Gamma_opt\|              0.310          0.200          0.285          0.157
Zin                        36.1 + j0.9    44.5 + j18.0   33.2 + j2.2    39.8 + j18.3
S11                        -15.9 dB       -14.2 dB       -13.8 dB       -12.8 dB
\|Gamma_opt - S11*\|       0.353          0.392          0.319          0.342
NF(50 ohm) - NFmin         0.226 dB       0.095 dB       0.246 dB       0.075 dB
========================== ============== ============== ============== ==============

NF at 50 ohm is now within 0.1 dB of NFmin at both corners, but
\|Gamma_opt - S11*\| stays near 0.4, against a target of 0.15. A lossless
network ahead of the input (Lb, CIN, the reactive part of Le) moves Zopt and
Zin* together, and the distance between Gamma_opt and S11* measured on the
Smith chart does not change. It only decides whether the mismatch shows in
NF or in S11. What sets the distance is that Im(Zopt) + Im(Zin) is about
+30 ohm. In the first cut stage 1 alone, with its collector on an AC ground,
sat about 30 ohm the other way, and the Miller effect of its load moved Zin
by about +58 ohm (zin bench, tt). Less stage-1 gain would shrink that shift,
but every step of RD1 that we tried cost more noise figure than the match
gave back (RD1 near 80 ohm: distance 0.28, NF 2.19 dB in a scratch run of
the first cut). A Cbe across the array lowered the distance to 0.22 at
200 fF for 1.2 dB of NFmin, and N1 from 18 to 22 left it unchanged. We chose
the split that meets NF(50 ohm) - NFmin and keeps S11 under -11.9 dB at
every corner.

The cost is NFmin. Lb is now 268 pH, and its ind_q15 loss (2.6 ohm at
q = 15) is ahead of the array, so NFmin is 0.17 dB above the first cut and
the noise figure at 50 ohm is 2.01 dB at 23 GHz instead of 1.97 dB. With Lb
alone at q = 50 it is 1.84 dB, against 1.89 dB for the first cut with the
same change (scratch runs, tt), so a drawn Lb of higher Q gives it back.

Power
-----

Power at tt is 26.36 mW from the startup bench, as in the first cut. Le's DC
resistance in ind_q15 sets part of stage 1's current, so Le stays at 95 pH.
We tried two retunes with a smaller Le. With 22 devices and Le at 56 pH the
noise figure at 23 GHz was 1.97 dB and S11 -12.8 dB at tt, but the power rose
to 26.8 mW (scratch operating point). With 20 devices and Le at 66 pH the
power was 25.9 mW and S11 -14.1 dB at tt and -11.5 dB at slow_hot, for a noise
figure of 2.04 dB, but N1 then leaves the fit's chosen row and its flat
minimum (20 devices match the 0.16 mA row, 0.013 dB above the least Fmin),
which tests/array.test refuses.

Noise of the bias feed
----------------------

``make review`` reruns the noise bench at tt in a copy of the project where
RB1 is an ideal noiseless 2.2 kohm resistor. The noise figure falls by
0.070 dB across the band (1.970 dB to 1.901 dB at 23 GHz), so the feed at
lb_in costs less than the 0.1 dB allowed for it.
``make review`` reran the noise bench of the first cut at tt in a copy of the
project where RB1 is an ideal noiseless 2.2 kohm resistor. The noise figure
fell by 0.070 dB across the band (1.965 dB to 1.895 dB at 23 GHz), so the
feed at lb_in costs less than the 0.1 dB allowed for it. This was not rerun
after the retune.

Rail
----

The follower's gate reference is a divider from vdd to a stack of two
diode-connected sg13_hv_nmos (MD2 and MD1, 5/1 um), so that
Vref = Vstk + k (vdd - Vstk) with k = 0.64 (RTOP 23 kohm, RBOT 42 kohm). The
diodes run at about M1's current density (9 uA), and MD2's source sits near
the rail, so the stack follows M1's VGS over process and temperature. It
stands at 1.8 V, close to Vref, which is what lets k drop.

The first cut divided onto two diode-connected npn13G2 with k = 0.72. Half a
volt of supply range then put 0.36 V on the rail. With a stack of VBE, a lower
k needs a larger share of the stack to hold the level, and that share brings
its -2.2 mV/K per VBE with it. In scratch operating-point runs of the whole
amplifier at the five corners (not kept) the rail spread stayed near 0.40 V
for every ratio and VBE multiple we tried. With the MOS stack it is 0.37 V.
Wider diodes (weak inversion) narrow it further but pull the level down, and
the level then costs headroom at slow_hot.

Rail and VCE from the startup bench (``signoff run``), first cut against now:

========= ============= ============= =============
corner    rail V        vce_min V     vce_max V
========= ============= ============= =============
tt        1.131 / 1.162 1.091 / 1.123 1.115 / 1.151
slow_cold 0.952 / 0.975 0.916 / 0.940 0.936 / 0.967
slow_hot  0.921 / 0.982 0.874 / 0.937 0.905 / 0.981
fast_cold 1.353 / 1.340 1.320 / 1.310 1.335 / 1.330
fast_hot  1.314 / 1.350 1.271 / 1.309 1.297 / 1.339
========= ============= ============= =============

The least VCE keeps 37 mV above 0.9 V and the greatest 61 mV below 1.4 V. Stage
1 sits 35 to 47 mV below the rail (RISO, the series resistance of L1 and the
drop in Le), stage 2 about 17 mV.

M1 is drawn in 60 fingers of 80 um, because the extracted core simulates every
finger on its own. Wide fingers need about 12 mV more VGS than the 8 um fingers
of the earlier layout, so the rail sits 11 to 13 mV lower at every corner than
with those. With this layout S21 of the extracted core is 0.013 to 0.017 dB lower.

Mirror references
-----------------

Each mirror reference now works at its array's VCE. MC1 and MC2 (sg13_hv_nmos,
112/1 um and 192/1 um) cascode QR1 and QR2 and run at M1's current density.
Their gate VCAS comes from RG1, RG2, MG2 and MG1, a copy of the rail's gate
reference inside lna_bias, so the collectors CR1 and CR2 sit one VGS of M1
below the rail's gate voltage, which is the rail itself.

The tie from the cascode drain TOP1 down to T1 is MT1, an lv PMOS (10/1 um) in
common gate with its nwell on TOP1. It carries the base currents exactly as
RT1 did, so the compensation of the first cut (RT = N Rb + N(N+1)VT/Istage)
is unchanged. Its gate GT comes from a replica of the collectors:

* MCR (sg13_hv_nmos, 4/1 um) from vdd, gated by VCAS, runs near the density
  of MC1, so its source REP sits at the level of CR1 and CR2.
* MPR (lv PMOS, 80/1 um, nwell on REP) puts GT one VSG below REP.
* RSR (130 kohm rhigh) sinks the 5 to 8 uA of the replica to ground.

MT1 runs several times MPR's density, so TOP1 settles 0.08 to 0.29 V above
CR1 and follows the rail over supply, process and temperature, whatever VBE
and the base currents do. MT2 is MT1 widened to 11.4 um by the ratio of the
base currents, and TOP2 sits within 3 mV of TOP1. RS1 and RS2 (0.41 and
0.24 kohm) then split iref by their ratio alone, with a drop of 0.1 V. CF1
(1 pF) across MT1 makes TOP1 and T1 one node for the loop, and CT1 stays its
dominant pole.

========= ======= ======= ======= ======= ======= ======= ======= ========
corner    CR1 V   c1 V    CR2 V   c2 V    TOP1 V  T1 V    iref V  settle us
========= ======= ======= ======= ======= ======= ======= ======= ========
tt        1.146   1.139   1.144   1.157   1.306   0.831   1.405   6.4
slow_cold 0.969   0.956   0.967   0.972   1.165   0.899   1.272   9.9
slow_hot  0.981   0.951   0.976   0.977   1.274   0.812   1.381   10.6
fast_cold 1.285   1.326   1.288   1.337   1.363   0.872   1.455   16.6
fast_hot  1.287   1.324   1.289   1.344   1.384   0.763   1.475   16.4
========= ======= ======= ======= ======= ======= ======= ======= ========

CR1, c1, CR2, c2, TOP1 and T1 come from scratch transient runs of the startup
deck on the same netlists (not kept), which agree with the startup bench to
1 mV. The iref pin and the settling time come from the startup bench
(``signoff run``). With iref 10 % high (same scratch runs, ``iref_scale``
1.1) the pin rises by 13 to 24 mV, to at most 1.493 V at fast_hot, so at
least 0.84 V is left for the reference source at 2.25 V. The references sit
0.04 to 0.06 V under their arrays at the fast corners, where MC1 and MC2 keep
0.08 to 0.10 V of drain voltage, and at most 0.03 V over them at slow_hot.
Stage 1's emitter sits 4.5 mV above ground.

A 20 uA step of iref overshoots at T1 by 15 % at tt, 18 % at slow_cold and
26 % at fast_cold (scratch transients of the startup deck, not kept). With
the diode tie it was 22 %, 29 % and 21 %.

A 100/1 um sg13_hv_pmos mirror from vdd in place of the bench's ideal source,
fed by an ideal 0.657 mA, delivers 651.2 uA at slow_hot (-0.9 %) and 714.8 uA
with iref 10 % high (-1.1 %). At the other four corners it is within 0.5 %.
These are scratch transient runs of the startup deck with the mirror in
place (not kept). With the diode tie of the rework the same mirror delivered
579 uA at slow_hot (-11.9 %).

Stage currents and power from the startup bench (``signoff run``):

========= ======= ======= ======== ========
corner    ic1 mA  ic2 mA  ic1 %    ic2 %
========= ======= ======= ======== ========
tt        4.783   4.945    0.0      0.0
slow_cold 4.764   4.952   -0.4     +0.1
slow_hot  4.755   4.877   -0.6     -1.4
fast_cold 4.700   4.967   -1.7     +0.4
fast_hot  4.893   4.988   +2.3     +0.9
========= ======= ======= ======== ========

The first cut ran stage 2 from -3.6 % to +6.0 %, and the diode tie ran stage 1
from -2.4 % to +3.6 %. Power at tt is 26.03 mW against 26.36 mW in the first
cut. The references draw more current at a given VBE than in the first cut
(Early effect at 1.15 V rather than 0.84 V), so with iref unchanged both stages
run about 1.5 % lower.

The crossings and power-sweep tables below were run with the diode tie and
were not rerun after the change to MT1 and MT2.

Stage 1 keeps a temperature slope of its own. Le's 0.92 ohm of series
resistance drops about 4.5 mV in the emitter, and 4.5 mV is a larger share of
VT cold than hot. With an ideal Le in a scratch operating-point run, stage 1
at fast_cold is -0.4 % rather than -2.4 %. The drawn inductor will have less
DC resistance, so the reference has no emitter resistor to match it.

Corners
-------

The sparam bench at slow_hot gives 18.99, 18.53 and 18.03 dB at 22, 23 and
24 GHz, with S11 at most -11.9 dB and K at least 1.43 (``signoff run``).
Mismatch at slow_hot takes the least S21 to 17.79 dB (sample 1).
The sparam bench at slow_hot gives 18.19, 17.88 and 17.47 dB at 22, 23 and
24 GHz, with S11 at most -11.9 dB and K at least 1.39. Mismatch at slow_hot
takes the least S21 to 17.22 dB and the greatest noise figure to 2.92 dB
(both sample 1).

Crossings
---------

``make crossings`` runs sparam, noise and startup from benches/crossings.toml
at the crossings of the specification's ranges, on the schematic. Every row
holds at each of them.

================ ========== ========== ========== ========== ==========
figure           tt         ss, -40 C, ff, 85 C,  tt, wcs    tt, bcs
                            2.75 V     2.25 V     passives   passives
================ ========== ========== ========== ========== ==========
S21 least, dB    20.65      21.01      20.41      19.45      21.77
S11 greatest, dB -13.28     -14.54     -11.78     -13.01     -13.52
K least          1.355      1.174      1.530      1.318      1.412
mu least         1.0012     1.0013     1.0010     1.0014     1.0010
NF greatest, dB  1.99       1.72       2.18       2.28       1.75
settle, us       6.4        7.9        5.9        7.6        8.0
vce_min, V       1.134      1.261      1.010      1.127      1.144
vce_max, V       1.157      1.281      1.034      1.157      1.163
rail, V          1.174      1.297      1.051      1.169      1.180
ic1, mA          4.780      4.753      4.799      4.812      4.727
ic2, mA          4.940      4.953      4.940      4.899      4.955
power, mW        25.99      28.56      23.44      25.97      25.91
================ ========== ========== ========== ========== ==========

Power sweep
-----------

``make powersweep`` scales iref through ``iref_scale`` (``signoff sim --at``),
on the schematic:

===== ======= ============= ============= ========= ========
scale iref mA S21 least, dB S21 23 GHz,   NF        power
              slow_hot      dB, slow_hot  greatest, tt, mW
                                          dB, tt
===== ======= ============= ============= ========= ========
0.6   0.394   15.09         15.51         2.28      15.79
0.7   0.460   16.08         16.52         2.18      18.35
0.8   0.526   16.86         17.33         2.10      20.90
0.9   0.591   17.50         17.98         2.04      23.45
1.0   0.657   18.03         18.53         1.99      25.99
===== ======= ============= ============= ========= ========

At 0.6 the least S21 at slow_hot is 0.09 dB over the 15 dB row before any
mismatch, so the 17.5 mW budget is not in reach by scaling iref alone.
========= ======= ======= ======== =========
corner    rail V  ic1 mA  ic2 mA   settle us
========= ======= ======= ======== =========
tt        1.131   4.855   5.023    6.4
slow_cold 0.952   4.763   4.962    10.1
slow_hot  0.921   4.840   4.843    11.5
fast_cold 1.353   4.808   5.331    15.8
fast_hot  1.314   5.025   5.205    9.9
========= ======= ======= ======== =========

Stage 1 stays within -1.9 to +3.5 % of its tt value. Stage 2 runs -3.6 % at
slow_hot and +6.1 % at fast_cold, which misses the 5 % target. At the fast
corners the arrays sit at a VCE of about 1.3 V while the references sit at
their VBE, so the arrays run hotter and their base current drops with
avalanche. The tie then overcompensates. A reference biased at the rail's VCE
would remove most of the spread. This is left for the corner step.

The references and the diode stack run at VCE = VBE (0.66 to 0.88 V). Row
vce_min covers the two amplifying arrays, which hold 0.875 V or more.

Gate filter
-----------

The follower's gate adds about 4.7 pF to CG, so CG is 11.2 pF and the corner
is 9.9 kHz at tt, 8.3 kHz at slow_hot and 12.0 kHz at fast_cold (supply
bench, ``signoff run``). With the first 16 pF it was 7.6 kHz.

Tool and kit traps met
----------------------

* **Resistor temperature in ngspice 45.** A resistor given ``temp=T`` makes
  its noise at T + 300.15 K whatever the circuit temperature, so the planned
  ``temp=16.85`` gave a 317 K source. The noise bench uses ``temp=-10.15``,
  and the fit uses ``dtemp`` at its fixed 27 C. tests/bench.test checks the
  source at -40, 16.85 and 85 C against a pad with a known noise figure.
* **No pi in ngspice parameter expressions.** ind_q15 writes the number.
* **Vectors stay in their plot.** After ``reset`` the sparam bench's first
  K and mu minima were out of reach, so they are carried in variables.
* **A stale xschem symbol.** A symbol beside a schematic that lacks the
  schematic's new port made xschem exit 10 and write a subcircuit header
  without that port. The leaves have no symbols, since klamp_core is SPICE.
* **Huge ideal elements in the fit's fixture** (1 F, 1 kH) spoiled the noise
  solution by 0.3 %. The fixture uses LC pairs tuned to 23 GHz instead.
* **alterparam on a missing subcircuit is silent.** ``alterparam ind_q15
  q=50`` does nothing in a deck without ind_q15, so the stand-ins that test
  the q = 50 rerun define their own ind_q15, one with its loss rising with q.
* **xschem names a net from a label symbol or a pin only.** The lab attribute
  of a wire is not enough, and b2s and fb2 came out as net1 and net2 until
  lab_wire labels were placed on them.
* **A one-point .noise makes no integrated-noise plot.** Its spectrum plot is
  left current, so the noiseparams bench reads inoise_spectrum right after
  each run and keeps its counter in the const plot.

Failures met in the rail and bias rework
----------------------------------------

* **No divider ratio narrowed the rail.** Lowering k onto a VBE stack traded
  supply range for temperature slope one for one (about 0.40 V of spread
  either way). The stack became two hv NMOS diodes, which follow M1.
* **A hv NMOS follower as the level shift put iref above the supply.** The
  first try drove T1 from TOP1 through a sg13_hv_nmos source follower. Its
  VGS with body effect is 0.9 V, so the iref pin reached 2.1 to 2.3 V at
  2.25 V supply. MF1 and MF2 became lv NMOS diodes, and RS1 and RS2 drop
  0.2 V rather than 0.48 V.
* **A narrower lv diode failed at slow_hot.** At 0.5/2 um the base currents
  of the low-beta corner put MF1 in strong inversion and TOP1 at 1.92 V. At
  1/2 um it is 1.67 V.
* **The reference loop rang.** With CT1 on T1 and nothing across MF1, a
  20 uA step of iref rang at about 100 MHz with 60 % overshoot at T1
  (scratch transient, tt). CF1 and CF2 (1 pF) bring it to 21 % at tt and
  fast_cold and 28 % at slow_cold. The first cut gave 8 % at tt and 32 % at
  fast_cold in the same run.
* **Small split drops moved the currents.** The 35 mV between TOP1 and TOP2
  grows with temperature (it is mostly the VBE step), while the drops of RS1
  and RS2 do not. With plain rppd the stage-1 spread grew from -2.4..+3.6 %
  to -3.8..+4.2 %. RP1 in rsil (+3100 ppm/K) carries the step.
* **The zin bench's bare stage 1 lost its bias.** Its copy of lna_bias had
  b2 open, so MF2 carried no base current, TOP2 fell and the split of iref
  moved toward mirror 2. Zin with the collector on an AC ground read
  35.0 - j50.1 ohm. The bench now loads b2 with a second copy of stage 2 and
  reads 39.3 - j56.7 ohm (first cut 39.5 - j57.0 ohm).
* **The diode tie left too little headroom for the reference source.** MF1 and
  MF2, lv NMOS diodes of 1/2 um, stacked a VGS that grows with the base
  currents of the low-beta corners on top of VBE, and RS1 and RS2 dropped
  0.2 V more. At slow_hot the iref pin stood at 1.95 V (2.01 V with iref
  10 % high), and a 100/1 um hv PMOS mirror from vdd lost 11.9 % of its
  current. At fast_cold the same diode gave only 0.43 V and left MC1 55 mV
  of drain voltage. A MOS diode falls at ff while the rail rises with vdd, so
  no size of it serves both ends. The tie became MT1 and MT2, common-gate
  PMOS whose gate follows a replica of CR1, and the pin now tracks the rail.
* **A mirrored sink let the tie gate float at start-up.** GT was first sunk
  by an hv NMOS mirrored from GMID. While vdd ramped GMID was low and
  nothing held GT and REP down, so they rose with TOP1 (GT at 9.7 V with
  TOP1 at 10.9 V) and the startup bench's ideal iref drove the pin to 11 V.
  Scratch runs with a PMOS mirror as the source stopped with "Timestep too
  small" at slow_cold and fast_hot. RSR, a resistor to ground, holds GT low from the start. The pin
  now peaks at 1.98 to 2.11 V in that bench (4.3 to 5.5 V with the diode tie),
  and the mirror runs complete at the five corners.
* **Equal PMOS ties unbalanced the split.** With MT2 the size of MT1, TOP2
  sat 5 mV above TOP1, which is 5 % of the 0.1 V split drop, and stage 2 ran
  2 % low at tt. MT2 is wider by the ratio of the base currents (1.14).
  RP1 (rsil) carried the PTAT step between TOP1 and TOP2 of the diode tie.
  With the PMOS tie that step is gone, so RP1 was removed.
* **The r3_cmc resistors warn during the first operating point.** The
  V(i1,c) > vmax and jmax warnings come from Newton iterations, not from the
  bias point (vmax defaults to 9.9e9 V). They have no effect on the run.

Retune for the drawn core
-------------------------

The first drawn core gave 15.82 dB of S21 at slow_hot on its C-only
extraction. Its wiring capacitance (47 to 70 fF in all on each of c1, b2, c2,
b1 and e1) pulled the c1 tank and the input resonance down, and the estimated strap
resistance costs another 0.9 to 1.0 dB. We retuned on scratch decks made from
the current schematic with every capacitance of that extraction added, with and
without the strap resistors of ``make straps``. Only Lb, L1, L2 and RD1
changed (Lb 268 to 251 pH, L1 224 to 199 pH, L2 221 to 200 pH, RD1 1.69 to
1.86 um long, 127 to 138 ohm). Le stays at 95 pH, so the power at tt is
26.04 mW (startup bench, schematic).

The search aimed for K above 1.12 with the capacitance alone and above 1.06 on
the bare schematic, with the band centred and S11 under -11.5 dB. RF2 and RD2
then went back to their sizes, which costs the bare schematic 0.02 of K for
less change to the layout. The bare schematic is the limit. Without the wiring capacitance its tanks sit higher
and its least K is 1.04 (slow_cold, Q 50). Points that reach 16.6 dB at
slow_hot with the straps exist, but their K is 0.94 with the capacitance alone
and 0.70 on the bare schematic, so they rest on the estimated strap
resistance.

=================== ============ ============ ============ ============
figure              tt, before   tt, now      slow_hot,    slow_hot,
                                              before       now
=================== ============ ============ ============ ============
S21 22/23/24 GHz,   19.08/18.62/ 19.26/18.89/ 16.83/16.33/ 16.99/16.59/
capacitance, dB     18.11        18.43        15.79        16.11
S21 22/23/24 GHz,   18.23/17.80/ 18.31/17.99/ 16.02/15.55/ 16.08/15.73/
with straps, dB     17.32        17.57        15.05        15.29
S11 greatest, with  -21.7        -25.2        -24.8        -19.3
straps, dB
NF greatest, with   2.53         2.56         3.47         3.49
straps, dB
S21 peak at tt,     18.83 at     18.48 at
with straps         19.5 GHz     20.75 GHz
=================== ============ ============ ============ ============

These are scratch runs of the sparam and noise benches (not kept). With the
straps S21 at 24 GHz is 0.91 dB under its peak at tt, against 1.51 dB before,
and S11 is deepest at 22.75 GHz. The least K over Q 10 to 50 (qsweep bench) is
1.30 with the capacitance alone and 1.52 with the straps as well, both at
slow_cold. On the bare schematic S21 at slow_hot is 17.79 dB, S11 -8.29 dB and
the noise figure 2.87 dB.

RF2 and ROUT were checked on the retuned core at Q = 50. Without RF2 the least
K falls to 0.72 on the bare schematic and 0.91 with the capacitance
(fast_cold). Without ROUT K hardly moves, but mu falls to 1.002 at slow_cold
and fast_cold.

Design targets
--------------

============================== ================ ==========================
Target                         Where it stands  Run
============================== ================ ==========================
S21 at least 21 dB at both     21.55 and        sparam, tt
band edges at tt               20.65 dB, missed
                               at 24 GHz
NF near 2.5 dB at tt           1.99 dB          noise, tt
Stage currents within 5 %      -1.7 to +2.3 %   startup, five corners
over corners                   and -1.4 to
                               +0.9 %
VCE at most 1.4 V              1.344 V          startup, fast_hot
Least VCE at least 0.90 V      0.946 V          startup, slow_hot
Power near 17.5 mW             26.0 mW          startup, tt
============================== ================ ==========================
================================= ================= ==========================
Target                            Where it stands   Run
================================= ================= ==========================
S21 at least 21 dB at both band   20.71 and         sparam, tt
edges at tt                       20.05 dB, missed
S21 at 22 and 24 GHz within 1 dB  0.13 and 0.79 dB  sparam, tt
of its peak                       under 20.84 dB
S11 deepest inside 22 to 24 GHz   23.75 GHz         sparam, tt
K and mu above 1 for inductor q   K 1.155,          make qsweep, slow_cold
from 10 to 50                     mu 1.070
\|Gamma_opt - S11*\| at most 0.15  0.392, missed     make noiseparams, tt
NF(50 ohm) - NFmin at most 0.1 dB 0.095 dB          make noiseparams, tt
NF near 2.5 dB at tt              2.03 dB           noise, tt
Stage currents within 5 %         stage 2 +6.1 %    startup, fast_cold
over corners                      at fast_cold
VCE at most 1.4 V                 1.341 V           startup, fast_cold
Power near 17.5 mW                26.4 mW           startup, tt
================================= ================= ==========================
