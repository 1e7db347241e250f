Design notes
============

These notes record how KLAMP was sized and drawn, what failed on the way and
where it stands against the design targets. Unless a figure says otherwise, it
is from the C-only extraction of the drawn core with the ind_spiral models of
the four inductors, by ``signoff run signoff/klamp.toml`` at the five corners
of the specification. Figures with wire resistance come from
``signoff run signoff/klamp_rc.toml`` on the RC extraction of the same layout,
and say so. Sections that describe the first release (ind_q15 standing in for
the inductors, the first layout) say so too. Figures from ``make`` targets and
``signoff sim`` name their bench, corner and netlist. Scratch runs named below
were decks on the built netlists with one part changed, and were not kept.

Noise match
-----------

``make fit`` runs ngspice .noise on one npn13G2 (Nx=1, VCE 1.2 V, 27 C) at
23 GHz from six source impedances, for twelve collector currents. The least
Fmin is 0.722 dB at 0.24 mA a device (J = 3.81 mA/um2), where one device has
Zopt = 1095 + j1312 ohm, so N1 = 22 and the array's Zopt is 49.8 + j59.6 ohm.
The minimum is flat: 0.724 dB at 0.20 mA and 0.725 dB at 0.28 mA.

We kept the least-Fmin point although it puts stage 1 near 5 mA, against the
3 mA of the first budget. This is the main reason the power is 26.0 mW rather
than the 17.5 mW target.

Stage 1 runs 5.11 mA at tt (0.232 mA a device), a little under
22 x 0.24 mA, since the compensated mirror leaves a few per cent. In the first
release it ran 4.78 mA, because ind_q15 put 0.92 ohm in Le and so in the
array's emitter alone. QR1's emitter now returns through e1 as well (see
Stage 1's bias and Le). At 0.22 mA a device the fit's Fmin is within
0.003 dB of its minimum.

Stability
---------

* **Stage 2 alone is potentially unstable.** With 16 devices and an inductive
  load, its least K was 0.12 near 11 GHz in the first sizing runs (scratch
  decks of stage 2 alone, schematic). Cmu against an inductive load gives a negative
  input conductance of about -w^2 Cmu gm L2. RF2 and CF2 (shunt feedback from
  c2 to b2), the de-Q resistors RD1 across L1 and RD2 across L2, the base
  resistor RS2 and 12 devices at 5 mA hold it. Without RF2 the least K falls
  to 0.72 on the schematic and 0.91 with the wiring capacitance (fast_cold,
  Q = 50, scratch runs).
* **A shared rail closed a loop from c2 back to c1.** With the real follower
  and its 40 pF in place, K fell to 0.60 at 8 GHz while the same netlist with
  an ideal rail gave 1.24 (first cut, schematic). Stage 1 has a branch of its own: RISO (5 ohm rsil)
  from the rail to rail1, with CL1 (2 pF) on rail1. rail1 is a port of
  lna_rail, lna_input and klamp_core, and L1 and RD1 end on it.
* **The first cut was stable only through the inductor model's loss.**
  ind_q15 is a fixed series R, so its Q falls in proportion to frequency
  (2.6 at 4 GHz for Q = 15). With Q = 50 the first cut's least K was 0.61 at
  3.8 GHz and its least mu 0.9965 at 5.5 GHz (fast_cold, schematic). Below the band L2
  is nearly a short at c2 and COUT a large series reactance, so the output
  port was almost lossless (\|S22\| 0.996 at 4 GHz) and a fraction of an ohm
  of negative resistance from stage 2 was enough. In scratch runs a 10 ohm
  RS2 gave K 0.69, RD2 near 140 ohm gave 1.10 for 1.2 dB of gain, RF2 near
  550 ohm gave 0.99 for 1.3 dB, a series 100 ohm and 1 pF from c2 to the rail
  gave 1.54 for 2.6 dB, and a series R-C from b2 to vss cost 0.45 dB of noise
  figure. The fix is ROUT, a 1 kohm rppd from rfout to vss. Below the band
  c2 sees it through COUT's reactance, where it is the dominant loss, and in
  the band it costs 0.17 dB of S21. It also gives rfout a DC path. Without
  ROUT the least K is 0.73 at 5.25 GHz and the least mu 0.9998 (schematic,
  fast_cold, Q = 50). Without RD2 they are 0.94 and 0.92, and without RD1
  0.64 and 0.18 (schematic, slow_cold, Q = 50).
* The sparam bench reruns K and mu with Q = 50 at 23 GHz and reports the worse
  of both runs. ``make qsweep`` runs Q = 10 to 50 at every corner, by scaling
  the frequency-dependent loss of the same ind_spiral models. K falls
  monotonically with Q, and its minimum lies at 17.25 to 21.5 GHz, the
  peaking of the tanks near the band. The least mu of a corner is always at
  Q = 50.

========= ===== ===== ===== ===== ===== ===== ======
corner    Q 10  Q 15  Q 20  Q 30  Q 40  Q 50  mu min
========= ===== ===== ===== ===== ===== ===== ======
tt        2.226 1.824 1.631 1.441 1.347 1.291 1.0833
slow_cold 1.919 1.562 1.389 1.217 1.132 1.081 1.0592
slow_hot  2.481 1.980 1.742 1.511 1.398 1.330 1.0778
fast_cold 1.931 1.613 1.456 1.300 1.222 1.175 1.0795
fast_hot  2.512 2.076 1.868 1.664 1.564 1.505 1.0957
========= ===== ===== ===== ===== ===== ===== ======

The table gives the least K from 1 to 60 GHz (``make qsweep``, C-only
extraction). The least K is 1.081 at slow_cold and 17.25 GHz, and the least mu
1.059 at slow_cold and 15.5 GHz, both at Q = 50. The first release, with
ind_q15 and before the gain reserve below, had 1.281 and 1.073 there. The
retune for wire resistance spent that margin for gain (see Gain reserve).

Tuning and centring
-------------------

The first cut had S21 peaking near 18 GHz (22.3 dB) and S11 deepest near
27 GHz, so the band sat on the falling slope of the gain with 16 dB still at
10 GHz. Lb, L1, L2, CIN, C12, COUT, RD1, RD2 and RF2 were retuned together on
the schematic by a scratch search, with Le held for the power (see Power).
The response is staggered: the c1 node peaks below the band, heavily loaded,
and the c2 tank resonates above it, so S21 is flat across the band and falls
to about 5 dB at 10 GHz.

The drawn core, once its wiring was trimmed (see The drawn core), gave
15.82 dB of S21 at slow_hot. Its wiring
capacitance pulled the c1 tank and the input resonance down. We retuned Lb,
L1, L2 and RD1 on scratch decks of the schematic with every capacitance of that
extraction added, with and without the strap resistors of ``make straps``,
and finally set L1 on the extracted core itself (``signoff sim --at l_1``).
L1 at 185 pH rather than 199 pH gained 0.21 dB at slow_hot and moved the peak
from 20.5 to 21 GHz for 0.03 of K at slow_cold.

At tt S21 peaks at 21 GHz (19.41 dB) and is 19.27, 18.94 and 18.51 dB at 22,
23 and 24 GHz, so both band edges are within 0.9 dB of the peak. S11 is -18.8,
-22.5 and -24.1 dB at 22, 23 and 24 GHz. Its local minimum near the band is
broad and lies at 24.25 GHz (-24.11 dB, within 0.1 dB from 23.75 to
24.75 GHz), just outside it. A deeper one lies at 35.75 GHz. A larger Lb did not move it in and made S11 at 22 GHz worse (Lb at
262 pH: -18.1 dB, scratch runs). S22 is at worst -10.9 dB at tt and -8.9 dB
at fast_hot (no row).

The ``zin`` bench shows the Miller effect that makes the textbook values
(Le near 40 pH, Lb near 500 pH) a poor start. On the schematic stage 1
presents 26.5 + j9.7 ohm with its load in place and 57.5 - j51.9 ohm with its
collector on an AC ground (``make review``, tt, 23 GHz).

Noise and power match
---------------------

``make noiseparams`` fits the whole amplifier's noise parameters at 23 GHz
with the fit's own solver, from six source impedances on the noiseparams
bench, and sets them beside Zin from the same bench.

========================== ============== ============== ============== ==============
Figure                     tt, first cut  tt             slow_hot,      slow_hot
                           (schematic)                   first cut
                                                         (schematic)
========================== ============== ============== ============== ==============
NFmin                      1.739 dB       2.095 dB       2.533 dB       2.968 dB
Rn                         11.06 ohm      9.17 ohm       14.39 ohm      12.09 ohm
Zopt                       40.1 + j27.5   34.3 + j14.8   36.2 + j21.2   32.5 + j8.3
\|Gamma_opt\|              0.310          0.252          0.285          0.233
Zin                        36.1 + j0.9    49.3 + j7.5    33.2 + j2.2    42.8 + j10.0
S11                        -15.9 dB       -22.5 dB       -13.8 dB       -17.6 dB
\|Gamma_opt - S11*\|       0.353          0.314          0.319          0.271
NF(50 ohm) - NFmin         0.226 dB       0.160 dB       0.246 dB       0.173 dB
========================== ============== ============== ============== ==============

Neither design target is met on the extracted core: \|Gamma_opt - S11*\| is
0.314 against 0.15, and NF(50 ohm) - NFmin is 0.160 dB against 0.1 dB. On the
schematic before the drawn core, the retune had reached 0.095 dB, with the
distance at 0.392. A lossless network ahead of the input (Lb, CIN, the
reactive part of Le) moves Zopt and Zin* together, so the distance between
Gamma_opt and S11* does not change. It only decides whether the mismatch
shows in NF or in S11. What sets it is the sum Im(Zopt) + Im(Zin), which the
Miller effect of stage 1's load pushes positive. Less stage-1 gain would
shrink that shift, but every step of RD1 that we tried cost more noise figure
than the match gave back (RD1 near 80 ohm: distance 0.28, NF 2.19 dB, scratch
run of the first cut), a Cbe across the array lowered it to 0.22 at 200 fF for
1.2 dB of NFmin, and N1 from 18 to 22 left it unchanged. We favoured S11,
which holds -14.97 dB or better at every corner.

NFmin is 0.36 dB above the first cut. Lb is 251 pH and its ind_q15 loss sits
ahead of the array, and the wiring capacitance of b1 and e1 (26 and 23 fF to
vss, 15 fF between them) adds the rest. With Lb alone at Q = 50 the noise
figure at 23 GHz on the schematic fell by 0.17 dB (scratch run), so a drawn Lb
of higher Q gives part of it back.

Power
-----

Power at tt is 27.01 mW (startup bench), 27.05 mW on the RC extraction. The
first release drew 26.02 mW, with 0.92 ohm of ind_q15 in Le holding stage 1
near 4.78 mA. The bias no longer rests on Le, so stage 1 now runs its mirror's
5.11 mA. With 20 devices in place of 22 the power would fall about 2.4 mW,
but N1 then leaves the fit's chosen row and its flat minimum, which
tests/array.test refuses.

``make powersweep`` scales iref through ``iref_scale`` (``signoff sim --at``)
on the extracted core:

===== ======= ============= ============= ========= ========
scale iref mA S21 least, dB S21 23 GHz,   NF        power
              slow_hot      dB, slow_hot  greatest, tt, mW
                                          dB, tt
===== ======= ============= ============= ========= ========
0.6   0.394   14.04         14.61         2.75      16.18
0.7   0.460   15.05         15.65         2.61      18.88
0.8   0.526   15.85         16.48         2.51      21.59
0.9   0.591   16.51         17.15         2.43      24.30
1.0   0.657   17.05         17.70         2.38      27.01
===== ======= ============= ============= ========= ========

S21 at slow_hot falls 0.5 to 1 dB for each tenth of iref, so the 17.5 mW
budget is not in reach by scaling iref alone. At 0.7 the least S21 at
slow_hot (C-only) is at the 15 dB row, and on the RC extraction it would be
about 1 dB lower.

Noise of the bias feed
----------------------

``make review`` reruns the noise bench at tt on the schematic in a copy of the
project where RB1 is an ideal noiseless 2.2 kohm resistor. The noise figure
falls by 0.069 dB across the band (2.072 to 2.004 dB at 23 GHz), so the feed
at lb_in costs less than the 0.1 dB allowed for it.

Rail
----

The follower's gate reference is a divider from vdd to a stack of two
diode-connected sg13_hv_nmos (MD2 and MD1, 5/1 um), so that
Vref = Vstk + k (vdd - Vstk) with k = 0.64 (RTOP 23 kohm, RBOT 41 kohm). The
diodes run near M1's current density, and MD2's source sits near the rail, so
the stack follows M1's VGS over process and temperature.

The first cut divided onto two diode-connected npn13G2 with k = 0.72. With a
stack of VBE, a lower k needs a larger share of the stack to hold the level,
and that share brings its -2.2 mV/K per VBE with it. In scratch operating-point
runs at the five corners the rail spread stayed near 0.40 V for every ratio
and VBE multiple we tried. With the MOS stack it is 0.37 V.

M1 is drawn in 60 fingers of 80 um (see Simulation time). Wider fingers need
more VGS in the kit's model (+11.6 mV at 8 mA for 80 um against 8 um fingers),
so the rail sits 11 to 13 mV lower than with the first 600 fingers.

========= ======= ========= ========= ======= ======= ======= ======= ========
corner    rail V  vce_min V vce_max V ic1 mA  ic2 mA  ic1 %   ic2 %   iref V
========= ======= ========= ========= ======= ======= ======= ======= ========
tt        1.158   1.130     1.156     5.105   5.013    0.0     0.0    1.407
slow_cold 0.971   0.947     0.970     5.129   5.014   +0.5     0.0    1.274
slow_hot  0.980   0.946     0.982     4.920   4.923   -3.6    -1.8    1.383
fast_cold 1.334   1.314     1.332     5.293   5.053   +3.7    +0.8    1.457
fast_hot  1.345   1.316     1.343     5.221   5.068   +2.3    +1.1    1.478
========= ======= ========= ========= ======= ======= ======= ======= ========

The least VCE keeps 96 mV above its 0.85 V limit and the greatest 157 mV below
its 1.5 V limit, and every VCE is at most 1.35 V. The first cut had 0.874 V at
slow_hot and 1.335 V at fast_cold. Stage 1 sits lowest, behind RISO and the
series resistance of L1. On the RC extraction the least VCE is 0.917 V at
slow_cold (see Wire resistance and physical inductors). The first cut ran
stage 2 from -3.6 % to +6.0 %, and the first release stage 1 from -2.0 to
+2.0 %, when Le's 0.92 ohm still degenerated it.

Mirror references
-----------------

Each mirror reference works at its array's VCE. MC1 and MC2 (sg13_hv_nmos,
112/1 um and 192/1 um) cascode QR1 and QR2 and run at M1's current density.
Their gate VCAS comes from RG1, RG2, MG2 and MG1, a copy of the rail's gate
reference inside lna_bias, so the collectors CR1 and CR2 sit one VGS of M1
below the rail's gate voltage, which is the rail itself.

The tie from the cascode drain TOP1 down to T1 is MT1, an lv PMOS (10/1 um) in
common gate with its nwell on TOP1. It carries the base currents exactly as
RT1 did, so the base-current compensation of the first cut
(RT = N Rb + N(N+1)VT/Istage) is unchanged. Its gate GT comes from a replica
of the collectors:

* MCR (sg13_hv_nmos, 4/1 um) from vdd, gated by VCAS, runs near the density
  of MC1, so its source REP sits at the level of CR1 and CR2.
* MPR (lv PMOS, 80/1 um, nwell on REP) puts GT one VSG below REP.
* RSR (130 kohm rhigh) sinks the 5 to 8 uA of the replica to ground.

TOP1 settles 0.08 to 0.29 V above CR1 and follows the rail, whatever VBE and
the base currents do. MT2 is MT1 widened to 11.4 um by the ratio of the base
currents, and TOP2 sits within 3 mV of TOP1. RS1 and RS2 (0.41 and 0.24 kohm)
split iref by their ratio alone. CF1 (1 pF) across MT1 makes TOP1 and T1 one
node for the loop, and CT1 stays its dominant pole. On the extracted core the
references sit 24 to 52 mV under their arrays at the fast corners, where the
cascodes run short of drain voltage, and up to 42 mV over them at slow_hot
(scratch reruns of the startup deck with the reference collectors printed).

The iref pin sits at 1.27 to 1.48 V. With iref 10 % high it rises by 13 to
24 mV. A 100/1 um sg13_hv_pmos mirror from vdd in place of the bench's ideal
source, fed by an ideal 0.657 mA, delivers 651.2 uA at slow_hot (-0.9 %) and
714.8 uA with iref 10 % high (-1.1 %), and stays within 0.5 % at the other
corners (scratch runs on the schematic). A 20 uA step of iref overshoots at
T1 by 15 % at tt, 18 % at slow_cold and 26 % at fast_cold (scratch
transients).

Stage 1 keeps a temperature slope of its own. Le's series resistance drops
about 4.5 mV in the emitter, which is a larger share of VT cold than hot. With
an ideal Le, stage 1 at fast_cold was -0.4 % rather than -2.4 % (scratch run
on the schematic of the rework, before the wide-finger follower; the extracted
core gives -2.0 %).

Crossings
---------

``make crossings`` runs sparam, noise and startup from benches/crossings.toml
at the crossings of the specification's ranges, on the extracted core.
Every row holds at each of them, so no case was added as a row. The passive
crossings keep the transistors typical (tt MOS and HBT) and move the
resistors and capacitors alone. With bcs passives S21 falls to 17.87 dB,
and with wcs passives it rises to 19.04 dB. The crossing at ss,
2.75 V and -40 C puts the iref pin at its highest, 1.55 V.

================ ========== ========== ========== ========== ==========
figure           tt         ss, -40 C, ff, 85 C,  tt, wcs    tt, bcs
                            2.75 V     2.25 V     passives   passives
================ ========== ========== ========== ========== ==========
S21 least, dB    18.51      19.08      18.03      19.04      17.87
S11 greatest, dB -18.79     -17.26     -18.39     -16.77     -21.38
K least          1.509      1.289      1.723      1.352      1.687
mu least         1.085      1.073      1.097      1.076      1.097
NF greatest, dB  2.28       1.95       2.53       2.20       2.37
settle, us       6.7        7.7        6.2        8.6        5.0
vce_min, V       1.125      1.249      1.002      1.117      1.133
vce_max, V       1.152      1.274      1.030      1.147      1.158
rail, V          1.161      1.283      1.040      1.156      1.167
ic1, mA          4.779      4.764      4.797      4.784      4.776
ic2, mA          4.943      4.947      4.954      4.956      4.930
iref pin, V      1.405      1.545      1.220      1.432      1.369
power, mW        26.02      28.58      23.48      26.06      25.99
================ ========== ========== ========== ========== ==========

Gate filter
-----------

CG is 11.2 pF, and the follower's gate adds about 4.7 pF, so the gate node
carries about 16 pF behind the 1 Mohm RF. The corner is 9.6 kHz at tt,
8.1 kHz at slow_hot and 11.7 kHz at fast_cold (supply bench).

The drawn core
--------------

This section describes the first release's layout and its C-only figures.
The section after it gives the redraw for wire resistance.

The first release's drawn core was 465 x 401 um (186,300 um2) with 2,715 fF
of extracted wiring capacitance (``signoff run signoff/klamp_core.toml``). The
RF nets carried:

========= ============ ===========
net       to vss, fF   in all, fF
========= ============ ===========
c1        45.7         69.7
e1        23.0         52.2
b1        25.7         44.1
c2        35.9         42.9
b2        35.5         39.9
lb_in     10.6         12.3
rfout     6.8          11.7
rfin      5.3          6.8
========= ============ ===========

b1 to e1 is 15.1 fF and c1 to e1 14.0 fF. The first drawn core carried 74 fF
on c1, 53 on c2, 51 on b2 and 46 on b1, and gave 14.35 dB of S21 at slow_hot.
On the schematic, removing one net's extracted capacitance at a time gained
1.6 dB for c1, 1.1 dB for b2, 0.7 dB for b1, 0.6 dB for e1 and 0.4 dB for c2.
The straps were cut from 11.4 to 3 um, compact base and collector stubs were
set away from the emitter, the rail block moved below the vss strap so that
c1 and rail1 rise straight to their pins, and the array moved to the left
edge.

C-only extraction carries no wire resistance. The array straps were estimated
by hand from the kit's sheet resistances (TopMetal1 18, TopMetal2 11 and
Metal1 110 mohm/sq, TopVia2 1.1 and TopVia1 2.2 ohm a cut, typical), counting
a uniformly loaded strap fed from one end as R/3:

======================= ========== ========
feed                    typical    high
======================= ========== ========
stage 1 base            1.25 ohm   2.1 ohm
stage 1 emitter         0.45 ohm   0.8 ohm
stage 1 collector       0.83 ohm
c1 riser to its pin     0.60 ohm
stage 2 base            1.4 ohm    2.6 ohm
stage 2 emitter         0.23 ohm   0.45 ohm
stage 2 collector       1.1 ohm
======================= ========== ========

Each array's re is about 5.3 ohm. ``make straps`` inserts the typical values
into copies of the leaf netlists and runs the schematic with and without
them:

=================== ======== ============ ======== ============
figure              tt       tt, straps   slow_hot slow_hot,
                                                   straps
=================== ======== ============ ======== ============
S21 least, dB       20.31    19.21        17.81    16.80
S11 greatest, dB    -8.85    -10.33       -7.95    -9.32
NF greatest, dB     2.08     2.36         2.96     3.30
=================== ======== ============ ======== ============

The straps cost 1.0 to 1.1 dB of S21 and 0.28 to 0.35 dB of noise figure.
They help S11, since their loss sits in the input. The bare schematic carries
neither the wiring capacitance nor the straps, so it is not the netlist of any
row. Its S11 at slow_hot is -7.95 dB, because the inductors were tuned for the
extracted core.

The margin was thin. Taking the straps' 1.0 dB from the extracted figures put
the least S21 at slow_hot near 15.14 dB and the worst mismatch sample near
15.0 dB, at the limit. The RC extraction then showed that the straps were not
the main loss (see the next section). Every retune point that reached 16.5 dB at slow_hot
with the straps rested on the estimated strap resistance for its stability
(K 0.94 with the capacitance alone, scratch runs). More gain needs more
current than the 26.0 mW drawn now (design target at most 26.4 mW), or a
lower-loss interstage.

Wire resistance and physical inductors
--------------------------------------

The first release's layout, extracted with wire resistance
(``signoff sim signoff/klamp_rc.toml sparam``), gave 15.08 dB of S21 at tt and
12.5 dB at slow_hot, against 18.5 and 16.2 dB on the C-only extraction. Most
of the loss was in two ordinary wires. Magic attached the 12 stage-2 bases at
RB2's tap, so RB2's via stack (about 14 ohm) sat in the RF path, and the link
from C12 to RS2 was 3.75 ohm. signoff/klamp_rc.toml now judges s21, nf, s11,
vce_min and both mismatch rows on the RC extraction at every corner, with the
straps at the core pins and the physical inductors in place.

Physical inductors
~~~~~~~~~~~~~~~~~~

ind_spiral (spice/ind_spiral.spice) is a lumped model of a square spiral on
TopMetal2. L comes from the current-sheet expression of Mohan, Hershenson,
Boyd and Lee ("Simple accurate expressions for planar spiral inductances",
IEEE JSSC 1999) for the outer size, width, spacing and turns. The DC
resistance is TopMetal2's 0.011 ohm a square times the trace's squares. Two
parallel R-L sections in series give the skin effect, and each end has the
oxide capacitance of half the metal area over 11.23 um of oxide in series with
a spreading resistance into 50 ohm cm silicon, returned to vss. The ladder's
loss is scaled in closed form so that the one-port Q with the other end
grounded is exactly q at 23 GHz (15 unless a run sets it). The sparam bench's
Q = 50 rerun and ``make qsweep`` set q on the same model.

========= ================ ======== ======== ======= ==========
inductor  geometry         L, pH    DC R,    end C,  substrate
          (outer, width,            ohm      fF      R, ohm
          turns), um
========= ================ ======== ======== ======= ==========
Lb        90, 15, 1.5      220.6    0.29     9.7     4,050
Le        56, 13, 1        68.3     0.15     3.6     6,630
L1        70, 13, 1.5      151.6    0.25     6.2     5,040
L2        88, 13, 1.5      240.7    0.34     8.5     4,320
========= ================ ======== ======== ======= ==========

``make inductors`` runs each model alone in ngspice, one port with the far
end grounded:

========= ====== ====== ====== ====== ====== ====== ====== ====== ======
inductor  DC R   L      Q      L      Q      L      Q      L      Q
          ohm    2 GHz  2 GHz  10 GHz 10 GHz 23 GHz 23 GHz 40 GHz 40 GHz
========= ====== ====== ====== ====== ====== ====== ====== ====== ======
Lb        0.293  240.3  8.59   229.6  12.66  220.7  15.00  216.7  17.27
Le        0.146  74.4   5.71   71.1   11.18  68.3   15.00  67.1   19.66
L1        0.251  165.4  7.11   157.9  11.93  151.7  15.00  148.9  18.46
L2        0.343  261.8  8.10   250.4  12.56  240.8  15.00  236.6  17.26
========= ====== ====== ====== ====== ====== ====== ====== ====== ======

L is in pH.

L is about 9 % above its band value at 2 GHz, from the ladder's inductance,
and Q at 2 GHz is 6 to 9, where ind_q15 gave 1.3. Le needs less loss than its
geometry's own skin effect to hold Q = 15 (a ladder scale below 1), and every
spiral needs a scale near 0.06 to 0.09 for Q = 50. A drawn spiral of this size
would reach a Q of about 20 to 35, so the series loss is raised to meet the
specification's Q of 15.

The redraw for resistance
~~~~~~~~~~~~~~~~~~~~~~~~~

* Every RF link runs on TopMetal1 or TopMetal2 with via arrays where it
  changes layer. Magic's extraction lumps each via region into one node, so
  long via rows are drawn in pieces of at most 8 um. A long stack at rfout
  read 0.59 ohm, and 0.35 ohm once split.
* RB2 moved from the far end of the stage-2 row to beside RS2, and joins the
  b2 bus through its own resistor. RS2 is contacted across its full width at
  both ends, and C12's bottom plate reaches it on a Metal5 bridge.
* A plain label on the b2 bus at RS2's output, which is not a port, makes
  that point the start node of b2 in the RC extraction. On the first layout
  this label alone took S21 at tt from 15.08 to 16.57 dB.
* QR1's emitter reaches the e1 strap through a wide stack of its own (about
  0.4 ohm by hand at 0.24 mA).
* The collector stacks of both arrays are 1.48 by 1.02 um, with 12 cuts on
  each of Via1 to Via4 and two TopVia1, about 4.3 ohm a device against 11.5.
  This gained 0.21 dB at slow_hot on the RC extraction. Wider base stacks
  were tried on both arrays and lost S21 to their capacitance on b1 (53.4 fF
  against 45.9 fF for the widest), so the bases keep single stacks.
* The rail riser, the rail1 riser and the c1 riser carry TopMetal2 over
  TopMetal1, and RISO is contacted across its width.
* The rail is drawn for its 10 mA. Every source strip of the follower drops
  to Metal3 along its length and each of its three cells is stacked to a
  TopMetal1 plate of its own (the slit rule refuses wider plates). TopMetal2
  bands join the cells and run over the decoupling caps, the right-edge riser
  is 26 um wide, and RISO's top is stacked over the whole height of the rail
  strap. At slow_cold on the RC extraction the follower's source fingers sit
  3.0 to 3.3 mV above the rail pin, against 9.6 to 12.4 mV before. To the
  rail1 pin the wiring drops about 6 mV beside RISO's body and its kit
  contact rows (about 0.52 ohm each, which by themselves take 5.4 mV). A
  wider rail1 riser gained 0.2 mV for 1.9 fF more from c1 to rail1 and was
  not kept.

Magic's RC extraction finds no npn13G2 terminal and hangs every device on
one node of its net. We read the RC netlist of the final layout
(build/signoff/klamp_rc/cells) for the node of each device:

=========================== ==================== ===================================
devices                     node                 RF links from that node, extracted
=========================== ==================== ===================================
Q1 x22 base, coll., emitter b1, c1 and e1 pins   c1 to C12 0.18 ohm, RD1 4.1 ohm
Q2 x12 base                 b2 label at RS2      RS2 0.76 ohm, CF2 0.13 ohm, RB2 13.3
Q2 x12 collector, emitter   c2 and vss pins      COUT 0.30 ohm, RF2 4.4, RD2 6.0 ohm
QR1 coll., base, emitter    cr1, br1, e1 pin
QR2 coll., base, emitter    cr2, br2, vss pin
=========================== ==================== ===================================

So each array lands where its RF enters, and the bias resistors hang off the
RF path. The link resistances were read from the tt RC netlist before the
collector stacks were widened, a change that left these links alone. The
other RF links are rfin to CIN 0.06 ohm, CIN to lb_in 0.08 ohm, C12 to RS2
0.91 ohm and COUT to rfout 0.35 ohm. About two thirds of each RS2 figure is
the kit cell's own contact row, which wiring cannot reduce, so C12 to b2 is
about 1.7 ohm against the 0.5 ohm aim for a link.

Straps
~~~~~~

The straps and per-device stacks inside the rows get no resistance in either
extraction, so benches/straps.tcl keeps hand estimates from the kit's Magic
figures (Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm, TopVia2 1.1 ohm, Metal1
0.110, TopMetal1 0.018 and TopMetal2 0.011 ohm a square, typical):

======================= ======== ====================================================
strap                   ohm      working
======================= ======== ====================================================
stage 1 base (b1)       1.01     TopMetal1, 56 sq: strap 16.9, stacks 29.0
                                 (11.49 ohm over 22), riser and tab 3.1, TopVia2 6.8
stage 1 emitter (e1)    0.42     TopMetal2, 38 sq: strap 17.1, stacks 18.4, tab 2.2
stage 1 collector (c1)  0.50     TopMetal1, 28 sq: strap 16.9, stacks 10.8
stage 2 base (b2)       1.21     TopMetal1, 67 sq: strap 9.0, stacks 53.2, bus 5.0
stage 2 emitter (vss)   0.23     TopMetal2, 21 sq: strap fed from both ends 2.3,
                                 stacks 15.9, drops 2.4
stage 2 collector (c2)  0.65     TopMetal1, 36 sq: strap 9.0, stacks 19.7, link 7.0
======================= ======== ====================================================

The four that end at core pins (b1, e1, c1 and c2) are series resistors
between the pin and its inductor in klamp_inductors, set by the parameter
straps, which the benches switch on only in klamp_rc's runs (the
.spiceinit variable klamp_straps). A test holds those four parameters to the
table. Outside klamp_rc they stay at 1 mohm, because a micro-ohm there slowed
the startup transient a hundredfold.

Stage 2's base and emitter straps end inside the core and stay hand
estimates, listed in signoff/pending under a 'tool:' reason. Added by hand to
the slow_hot RC netlist of the final run (scratch deck), they take the least
S21 from 16.17 to 15.86 dB and the noise figure from 3.67 to 3.73 dB.

Stage 1's bias and Le
~~~~~~~~~~~~~~~~~~~~~

With ind_q15, Le's 0.92 ohm sat in the array's emitter but not in QR1's, so
stage 1's current rested on the inductor model: 6 % at tt and 11 % at
fast_cold between that and a spiral near 0.2 ohm. QR1's emitter now returns
through e1, so Le's drop is in both VBEs and leaves the ratio. The le_bias
bench sets Le's DC resistance to 0 and to 1 ohm (le_rdc) and prints the change
of stage 1's collector current, read from L1's current and a copy of RD1. A
plain operating point of the extracted core did not converge for some values
of Le, so each point comes from a supply sweep up from 1.2 V with iref
following the supply.

========= ====================== ======================
corner    change, C-only, %      change, RC, %
========= ====================== ======================
tt        0.023                  0.017
slow_cold 0.027                  0.028
slow_hot  0.014                  0.014
fast_cold 0.164                  0.114
fast_hot  0.235                  0.168
========= ====================== ======================

The figures are row le_bias (at most 3 %) of ``signoff run`` on
signoff/klamp.toml and signoff/klamp_rc.toml. QR1's 0.24 mA now returns
through Le as well, so the startup bench reads stage 1 at L1 and RD1, and the
p1db bench's probe at e1 reads QR1's current with the array's.

Gain reserve
~~~~~~~~~~~~

The aim on the RC extraction, with the physical inductors and the straps at
the pins, is S21 of at least 15.5 dB at slow_hot under mismatch, plus the cost
of the straps that stay hand estimates (0.31 dB), and NF at most 4.0 dB. The
redrawn layout with the first release's circuit gave 14.49 dB at slow_hot on
the RC extraction with the straps at the pins, 0.9 dB tilted down from 22 to
24 GHz. We searched the levers on scratch decks of the slow_hot RC netlist,
with the least K from 1 to 60 GHz at Q = 50 on the C-only slow_cold netlist
beside it (before the collector stacks were widened, L2 at 241 pH):

=========================== =============== ========== ==========
change                      S21 least, dB   S11, dB    least K
=========================== =============== ========== ==========
none                        14.76           -19.3      1.234
RD1 +40 % (1.86 to 2.6 um)  15.02           -19.5      1.114
RF2 +41 % (4.25 to 6 um)    15.24           -20.2      1.025
RD2 x2 (8.24 to 16 um)      14.87           -19.5      1.188
iref +5 %                   14.99           -20.1      1.225
L1 185 to 166 pH            14.91           -16.2      1.221
Le 95 to 83 pH              15.06           -16.5      1.213
=========================== =============== ========== ==========

Every loss resistor buys about 2.3 dB per unit of K, since each holds the
stability of the inductive stages. Current is the cheapest lever for K but
costs 1.35 mW per 5 %, against a 28 mW ceiling at tt. Centring moves gain from
22 to 24 GHz and spends S11. We took L2 from 200 to 241 pH (output match, S22
from -11 to -19 dB at slow_hot), RF2 from 580 to 680 ohm, then re-centred on
the final layout: Lb 221 pH, Le 68 pH and L1 152 pH. RD1, RD2, RS2 and the
currents are unchanged.

=============================== ============ ============ ============
figure                          first        C-only       RC
                                release
=============================== ============ ============ ============
S21 least, slow_hot, dB         16.16        17.05        16.17
S21, slow_hot under mismatch    16.00        16.97        16.06
NF greatest, slow_hot, dB       3.19         3.30         3.67
S11 greatest, dB                -14.97       -10.35       -10.97
least K (Q = 50), mu            1.281, 1.073 1.081, 1.059
power at tt, mW                 26.02        27.01        27.05
=============================== ============ ============ ============

Less the 0.31 dB of the stage-2 straps, the worst mismatch sample at slow_hot
on the RC extraction is 15.75 dB against the 15.5 dB aim, and the noise figure
under mismatch 3.78 dB against 4.0 dB. The least VCE on the RC extraction is
0.917 V at slow_cold, against the 0.90 V aim. The figures of this table and
paragraph are from the final runs, after the rail redraw, which moved S21 at
slow_hot by 0.05 dB and the least VCE by 11 mV.

Model
-----

The model bench cuts the amplifier at c1 and runs each stage on the leaf
schematics with the extracted capacitance added, both at the same corner as
the whole amplifier. Each stage's y-parameters and noise parameters at
23 GHz go into the card as conductances and capacitances. The cascade follows
the transistors within 0.07 dB of S21, 1.2 dB of S11 and 0.002 dB of noise
figure at the five corners (the model bench in ``signoff run
signoff/klamp.toml``, tabled in the README under Model).

The first compression form put the tanh on each stage's whole y21 current at
its bias. Stage 2's y21 from c1 to a shorted rfout holds the L-match's
current gain, 0.38 S against an array current of about 0.09 S per volt at
c1, so the model was already 1.3 dB down at -40 dBm (tt, scratch run of the
model bench). We now split each array's own emitter current from the two port
voltages, with a probe in the stage run (Le's return for stage 1, and the
array's emitters brought out of a copy of lna_second for stage 2). The tanh
limits that current at its bias, and the excess is taken off port 2 through
h = y21 / a1.

* **The emitter current's share of the output voltage made the transient
  run away.** With a2 v2 in the limited current, a clipped stage lost that
  feedback from its output admittance. Fitted at 23 GHz alone, the rest was
  active at other frequencies, and at tt the gain grew without bound from
  -6 dBm. The limit now follows port 1 alone.
* **The excess path stopped the transient on a too small time step.** h
  differentiates a node that is itself algebraic in a derivative of the
  input. A lag of 1 ps on the two current nodes, divided out of a1 and h at
  23 GHz, cures it. 0.1, 0.3 and 0.5 ps were not enough at tt.
* **The model's compression is pessimistic.** At tt its input P1dB is
  -29.1 dBm against the transistors' -19.8 dBm (``make p1db``). A tanh at the
  bias clips the array's current symmetrically, while the HBT's current grows
  past its bias on the positive half and its mean rises. At slow_hot the
  model's transient still ran away from -26 dBm, and at slow_cold a step at
  -22 dBm moved 0.025 dB between its last two windows, so the compression
  run is kept out of the model bench and made at tt alone. signoff/pending
  lists this.

Compression
-----------

``make p1db`` runs benches/p1db.sp from benches/p1db.toml at tt on the
extracted core. A 23 GHz tone from 50 ohm is stepped in available power in
one transient. Each step is held for 200 to 2000 periods, since the drive
raises both stages' bias through slow loops, and the measurement fails a step
whose output power in its last window differs by more than 0.02 dB from the
window a quarter of the step earlier. benches/compression.tcl takes the
fundamental by a DFT over whole periods and interpolates the 1 dB point. The
run takes 42 minutes on one core, which keeps it out of CI.

On this design (commit 2d05dcd, steps from -24 dBm held 4000 periods) the
input P1dB is -18.47 dBm and the output P1dB 0.70 dBm, from a small-signal
gain of 20.17 dB. Stage 2 drops 1.59 dB and stage 1 rises 0.59 dB, stage 1's
emitter current swings by 0.41 of its bias (least 3.45 mA), and c2 swings
0.48 V down to 0.64 V. The model's run ran away at -16 dBm. The table below
is the first release's run (commit 7b8fe56).

================================ ============
Figure (make p1db, tt)           Value
================================ ============
Small-signal gain                18.91 dB
Input P1dB                       -19.81 dBm
Output P1dB                      -1.90 dBm
Stage 1 gain change at P1dB      +0.52 dB
Stage 2 gain change at P1dB      -1.52 dB
Stage 1 emitter swing over bias  0.33
Least stage 1 emitter current    3.64 mA
Least VCE of stage 1             1.03 V
Least c2 voltage                 0.77 V
c2 swing (fundamental)           0.35 V
Model input P1dB                 -29.07 dBm
================================ ============

Stage 2 compresses first. Its base swings about 73 mV peak at -20 dBm (a
scratch run of the deck with v(xdut.b2) written) on an
array without emitter degeneration. Stage 1 expands slightly, because its
bias grows with the drive (4.79 mA small-signal, 5.28 mA at -20 dBm, scratch
runs of the deck). Stage 1's emitter current swings by a third of its bias at
the compression point, so stage 1's 4.8 mA is not what limits the stretch
row. c2 stays clear of the rail up to -14 dBm.

* **Short steps read the compression early.** With 120 periods a step the
  bias had not caught up with the drive and P1dB came out at -21.0 dBm, and
  900 periods gave -19.90 dBm. Steps from -24 dBm now hold 2000 periods.
* **The mean of the lowest steps understated the small-signal gain.** At
  -40, -38 and -36 dBm the gain is already 0.01 to 0.03 dB down, which moved
  P1dB to -19.68 dBm. The small-signal gain is now the line through those
  steps in mW taken to zero power, as a third-order drop grows in proportion
  to input power. The row is met by 0.19 dB.

Simulation time
---------------

The extraction simulates every MOS finger as a PSP instance. With the
follower in 600 fingers of 8 um the extracted core held 655 MOS instances and
the kick bench took 7.8 minutes at tt. M1 is now 60 fingers of 80 um in three
cells with substrate ties between them, MC1 8 of 14 um and MC2 16 of 12 um,
which leaves 101 MOS instances, and the kick bench takes 79 s. The whole
``signoff run signoff/klamp.toml`` takes about 2 to 3 minutes on 8 cores.

Four mismatch samples at tt first spent 5 to 15 minutes each in the operating
point. The first plain Newton step ran into a NaN in the HBT self-heating
limiter, and dynamic gmin stepping then crawled. The ``noopiter`` option skips
that step, so the solver starts with gmin stepping. The stalled sample took
6 s with it and gave the same noise figure to seven digits, and every
configuration now sets it.

On the RC extraction, sample 9 at tt and sample 1 at slow_hot of the sparam
bench found no operating point at all: gmin, source and transient stepping
each failed, after 5 to 9 minutes. Without ``noopiter`` those two converged,
but sample 9 of the noise bench failed in the same way. The sparam and noise
benches now set a ``.nodeset`` on the core's pins near the bias point at tt.
From there all three converge in 3 to 17 s, and the runs that converged
without it give the same figures within 2e-6 dB.

Tool and kit traps met
----------------------

* **Resistor temperature in ngspice 45.** A resistor given ``temp=T`` makes
  its noise at T + 300.15 K whatever the circuit temperature, so ``temp=16.85``
  gives a 317 K source. The noise bench uses ``temp=-10.15``, and
  tests/bench.test checks the source at -40, 16.85 and 85 C.
* **No pi in ngspice parameter expressions.** ind_q15 writes the number.
* **Vectors stay in their plot.** After ``reset`` the sparam bench's first K
  and mu minima were out of reach, so they are carried in variables.
* **alterparam on a missing subcircuit is silent.** ``alterparam ind_q15
  q=50`` does nothing in a deck without ind_q15, so the stand-ins that test
  the Q = 50 rerun define their own ind_q15.
* **A one-point .noise makes no integrated-noise plot.** Its spectrum plot is
  left current, so the noiseparams bench reads inoise_spectrum right after
  each run.
* **xschem names a net from a label symbol or a pin only.** The lab attribute
  of a wire is not enough, and b2s and fb2 came out as net1 and net2 until
  lab_wire labels were placed on them.
* **A stale xschem symbol** beside a schematic that lacks the schematic's new
  port made xschem write a subcircuit header without that port. The leaves
  have no symbols, since klamp_core is SPICE.
* **Huge ideal elements in the fit's fixture** (1 F, 1 kH) spoiled the noise
  solution by 0.3 %. The fixture uses LC pairs tuned to 23 GHz instead.
* **Inner nets of a drawn cell** are mapped to the extraction only when the
  cell is placed at the deck's top level, and device parameters cannot be
  probed at all. The startup and supply benches place klamp_core and
  klamp_inductors themselves, and the startup bench reads RD2's current from
  a copy of RD2 outside the core (tests/array.test holds the copy to RD2's
  size).
* **signoff sim refuses two runs of one bench into one folder**, so the sweep
  scripts give each run its own ``--out``. ``--at`` refuses a parameter that
  the deck never uses.
* **Magic exits 0 after an error in its script.** The layout target checks
  Magic's log and the GDS.
* **The npn13G2 cell's pSD box is 6.7 um**, so a 7.0 um pitch breaks pSD.b
  (0.30 against 0.31 um). The arrays use 7.1 um.
* **Metal5 wider than 30 um outside a MIM needs slits** (Slt.c.M5). The vss
  plane is drawn as strips.
* **Every N+ needs a substrate tie within 20 um** (LU.b). Each NMOS row has a
  tie strip along it.
* **A TopVia2 region past the end of a strap** left a sliver of TopMetal2
  (TM2.a). The straps run past their last via.
* **The kit's DRC deck reads M1.e and TM2.bR one pair of edges at a time,**
  and finds no TM2.bR gap at all, since it measures TopMetal2 against its own
  wide part. A via pad at 0.19 um and a lead at 0.21 um beside the divider's
  near lead ran 1.57 um together (M1.e asks 0.22 um over 1 um), and the rail's
  TopMetal2 bands stood 2 um apart over 89 and 365 um (TM2.bR asks 5 um over
  50 um). The far lead and its pad keep the pins' 0.22 um, the bands are 5 um
  apart, and ``make spacing`` measures both rules over each gap's whole run.
* **The cmim PCell's TopMetal1 plate moves with its size** (0.04 um outside the
  MIM at 73 um, about 0.5 um inside at 30 um). A tab drawn to the edge left a
  10 nm gap, an LVS open and TM1.b. Every tab overlaps its plate by 3 um.
* **The r3_cmc resistors warn during the first operating point.** The
  V(i1,c) > vmax warnings come from Newton iterations, not from the bias
  point. They have no effect on the run.
* **Internal Verilog-A nodes taken to ground lost their ddt terms in
  noise.** With ``I(node) <+ ...`` the correlated noise of the model came
  out wrong in ngspice 45. Every internal branch of model/klamp.va is taken
  to the vss terminal.
* **Port sources keep their z0 in an ac analysis.** A ``portnum`` source
  with its AC magnitude altered to 0 is still 50 ohm, so the model bench
  drives one port at a time and solves the two runs together.
* **The model bench runs ngspice from the project root**, where a bare
  ``wrdata`` name lands. Its decks give every data file the run folder's
  path.

Failures met
------------

* **No divider ratio narrowed the rail.** Lowering k onto a VBE stack traded
  supply range for temperature slope one for one. The stack became two hv
  NMOS diodes, which follow M1.
* **An hv NMOS follower as the reference level shift put iref above the
  supply.** Its VGS with body effect is 0.9 V, so the iref pin reached 2.1 to
  2.3 V at a 2.25 V supply. lv NMOS diodes replaced it.
* **The lv diode tie left too little headroom for the reference source.** The
  diodes stacked a VGS that grows with the base currents of the low-beta
  corners on top of VBE. At slow_hot the iref pin stood at 1.95 V, and a
  100/1 um hv PMOS mirror from vdd lost 11.9 % of its current. At fast_cold
  the same diode left MC1 55 mV of drain voltage. A MOS diode falls at ff
  while the rail rises with vdd, so no size serves both ends. The tie became
  the common-gate PMOS MT1 and MT2, whose gate follows a replica of CR1.
* **A mirrored sink let the tie gate float at start-up.** GT was first sunk by
  an hv NMOS mirrored from GMID. While vdd ramped nothing held GT down, and
  the startup bench's ideal iref drove the pin to 11 V. RSR, a resistor to
  ground, holds GT low from the start.
* **Equal PMOS ties unbalanced the split.** With MT2 the size of MT1, TOP2 sat
  5 mV above TOP1, 5 % of the split drop, and stage 2 ran 2 % low. MT2 is
  wider by the ratio of the base currents.
* **The reference loop rang.** With nothing across the tie, a 20 uA step of
  iref rang at about 100 MHz with 60 % overshoot at T1. CF1 and CF2 (1 pF)
  damp it.
* **The startup bench drove the full iref from t = 0** while vdd ramped from
  zero, a sequence that a source on vdd cannot make, and the pin rose to
  several volts. iref now ramps with vdd.
* **The zin bench's bare stage 1 lost its bias.** Its copy of lna_bias had b2
  open, which moved the split of iref. The bench loads b2 with a second copy
  of stage 2.
* **The first drawn core missed s21 at slow_hot (14.35 dB)** on its wiring
  capacitance. See The drawn core.
* **The c1 path to its pin was about 3.1 ohm** through a Metal5 crossing and
  single TopVia2 cuts. A 6 um TopMetal1 riser with four TopVia2 brought it to
  0.6 ohm, and b1 has four TopVia2 as well.
* **A tie bar in the PMOS cells was drawn in metres** in place of microns,
  which left a 0.36 um stub and three M1.b errors.
* **The retune first judged stability with the straps in place.** Points of
  16.6 dB at slow_hot were then unstable without them. The search kept the
  capacitance alone and the bare schematic as stability constraints.
* **The first layout lost 3.7 dB of S21 at slow_hot to wire resistance.**
  The stage-2 bases landed on RB2's tap, behind its via stack, and C12 to RS2
  was 3.75 ohm. The RF path was redrawn and a label sets b2's start node
  (see Wire resistance and physical inductors).
* **Wider links cost 0.45 dB on the C-only extraction.** They added
  capacitance to c1 and b2, and the tanks had been centred on the old
  extraction. The inductors were re-centred on the RC extraction.
* **Stage 1's bias rested on the inductor model.** ind_q15's 0.92 ohm in Le
  set stage 1 6 to 11 % low. QR1's emitter now returns through e1.
* **A micro-ohm strap resistor slowed the startup transient a hundredfold.**
  The straps at the core pins sit at 1 mohm where klamp_rc does not switch
  them on.
* **A plain operating point of the extracted core failed for some values of
  Le's resistance** (0.9 and 1.0 ohm at slow_hot, but not 0.5 or 1.1 ohm),
  through gmin and source stepping. The le_bias bench sweeps the supply up
  from 1.2 V with iref following it. From 0 V the sweep's lowest points fell
  back on a transient operating point, which signoff notes.
* **The model card had a pole in the right half-plane after the retune.**
  Stage 2's y22 at rfout is inductive (L2 through COUT), and its negative
  capacitance with a positive conductance made an unstable pole at four of
  five corners. An inductive y11 or y22 is now a shunt inductance in the
  card, drawn as a gyrator in the Verilog-A model, and the stability check
  takes it.
* **ngspice's notes broke a figure of a stage run.** With stdout and stderr in
  one log, a gmin-stepping note landed in the middle of a printed number at
  slow_hot. The model bench keeps stderr in a file of its own and still
  scans both for errors.
* **The compression steps did not settle.** With the higher gain of this
  design, ``make p1db`` found the step at -22 dBm still moving 0.03 dB over
  the last 500 of its 2000 periods. The steps from -24 dBm now hold 4000
  periods. The longer run then lost the end of its last window, because
  linearize dropped the last two samples, so the run goes one period past
  its last stop.
* **Sweeps stopped on the reference row.** The locked limits gained
  reference_startup, which no bench prints until the on-chip reference is
  built, so ``make powersweep`` refused the run. Sweeps now pass a row not
  measured only when signoff/pending keeps it open.

Design targets
--------------

================================= ================= ==============================
Target                            Where it stands   Run
================================= ================= ==============================
S21 at least 15.5 dB at slow_hot  16.06 dB, 15.75   klamp_rc, slow_hot sample 3
under mismatch on the RC core,    less the stage-2
plus the hand-estimated straps    straps
NF at most 4.0 dB at slow_hot     3.72 dB, 3.78     klamp_rc, slow_hot sample 9
under mismatch on the RC core     with the straps
Least VCE at least 0.90 V on the  0.917 V           klamp_rc startup, slow_cold
RC core
Stage 1 moves under 3 % for Le    0.235 % at most   le_bias, klamp and klamp_rc
from 0 to 1 ohm
Each RF link under 0.5 ohm        C12 to b2 about   RC netlist, tt
                                  1.7 ohm, missed
K and mu above 1 for inductor Q   K 1.081,          make qsweep, slow_cold
from 10 to 50                     mu 1.059
\|Gamma_opt - S11*\| at most 0.15  0.246, missed     make noiseparams, tt
NF(50 ohm) - NFmin at most 0.1 dB 0.281 dB, missed  make noiseparams, tt
vce_min and vce_max 50 mV inside  96 and 157 mV     startup, slow_hot and fast_hot
their limits, every VCE at most
1.4 V                             1.35 V
Stage currents within 5 % over    -3.6 to +3.7 %,   startup, five corners
the corners                       -1.8 to +1.1 %
Power at tt at most 28 mW         27.01 mW          startup, tt
S21 at least 21 dB at both band   20.21 dB at       sparam, tt
edges at tt (first budget)        23 GHz, missed
Power near 17.5 mW (first         27.0 mW, missed   startup, tt
budget)
================================= ================= ==============================
