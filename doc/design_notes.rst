Design notes
============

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
3 mA of the first budget. This is the main reason the power is 26.4 mW rather
than the 17.5 mW target.

Stage 1 runs 4.86 mA at tt, not 22 x 0.24 mA = 5.28 mA. The series resistance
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

``make review`` reran the noise bench of the first cut at tt in a copy of the
project where RB1 is an ideal noiseless 2.2 kohm resistor. The noise figure
fell by 0.070 dB across the band (1.965 dB to 1.895 dB at 23 GHz), so the
feed at lb_in costs less than the 0.1 dB allowed for it. This was not rerun
after the retune.

Corners
-------

The sparam bench at slow_hot gives 18.19, 17.88 and 17.47 dB at 22, 23 and
24 GHz, with S11 at most -11.9 dB and K at least 1.39. Mismatch at slow_hot
takes the least S21 to 17.22 dB and the greatest noise figure to 2.92 dB
(both sample 1).

Stage currents and rail from the startup bench, at the end of the run:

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
is 9.9 kHz at tt, 8.2 kHz at slow_hot and 11.9 kHz at fast_cold (supply
bench).
With the first 16 pF it was 7.6 kHz.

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

Design targets
--------------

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
