Design notes
============

These notes record how the first cut was sized, what failed on the way and
where it stands against the design targets. Every figure is from the
schematic. Figures from ``signoff run signoff/klamp.toml`` cover the five
corners of the specification; figures from ``make review`` or
``signoff sim`` name their bench and corner.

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
  decks of stage 2 alone with an ideal bias and rail, not kept). Cmu against
  an inductive load gives a negative input conductance of about
  -w^2 Cmu gm L2. A series base resistor, a de-Q resistor or fewer devices
  alone raised K only to 0.3 to 0.6. The fix is RF2 and CF2 (1.05 kohm shunt
  feedback from c2 to b2), de-Q resistors RD1 (127 ohm) across L1 and RD2
  (330 ohm) across L2, a 1.25 ohm base resistor RS2, and 12 devices at 5 mA,
  which gave more gain than 16 or 20 at the same current. On the final
  netlist (scratch runs of the sparam deck at tt and fast_cold, both inductor
  models) the least K is 1.25, and it falls to 0.65 without RF2, 0.62 without
  RD1, 0.76 without RD2 and 1.20 without RS2.
* **A shared rail closed a loop from c2 back to c1.** With the real follower
  and its 40 pF in place, K with the low-loss inductors fell to 0.60 at 8 GHz
  (sparam bench, tt), while the same netlist with an ideal rail gave 1.24 (a
  scratch run). At 8 GHz the rail is about 0.5 ohm, and stage
  2's collector current through L2 drove stage 1's collector through L1. The fix
  is a separate branch for stage 1: RISO (5 ohm rsil) from the rail to rail1,
  with CL1 (2 pF) on rail1. Larger CL1 tuned with L1 near 17 GHz and lowered K
  again. rail1 is a new port of lna_rail, lna_input and klamp_core, and L1 and
  RD1 now end on it. RISO drops 26 mV at tt, which comes out of stage 1's VCE.
* After both fixes the least K over all corners is 1.17 (slow_cold, low-loss
  inductors) and the least mu is 1.0009 (fast_cold). mu falls toward 1 at
  1 GHz only because both ports reflect almost fully below the band.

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
36.1 + j0.9 ohm with its load in place and 39.5 - j57.0 ohm with its
collector on an AC ground.

Noise of the bias feed
----------------------

``make review`` reruns the noise bench at tt in a copy of the project where
RB1 is an ideal noiseless 2.2 kohm resistor. The noise figure falls by
0.070 dB across the band (1.965 dB to 1.895 dB at 23 GHz), so the feed at
lb_in costs less than the 0.1 dB allowed for it.

Corners
-------

The sparam bench at slow_hot gives 18.92, 18.45 and 17.95 dB at 22, 23 and
24 GHz, with S11 at most -12.0 dB and K at least 1.43. Mismatch at slow_hot
takes the least S21 to 17.45 dB (sample 3).

Stage currents and rail from the startup bench, at the end of the run:

========= ======= ======= ======== =========
corner    rail V  ic1 mA  ic2 mA   settle us
========= ======= ======= ======== =========
tt        1.131   4.855   5.021    6.5
slow_cold 0.952   4.764   4.960    10.3
slow_hot  0.921   4.841   4.842    11.6
fast_cold 1.353   4.808   5.322    16.2
fast_hot  1.314   5.025   5.197    10.2
========= ======= ======= ======== =========

Stage 1 stays within -1.9 to +3.5 % of its tt value. Stage 2 runs -3.6 % at
slow_hot and +6.0 % at fast_cold, which misses the 5 % target. At the fast
corners the arrays sit at a VCE of about 1.3 V while the references sit at
their VBE, so the arrays run hotter and their base current drops with
avalanche. The tie then overcompensates. A reference biased at the rail's VCE
would remove most of the spread. This is left for the corner step.

The references and the diode stack run at VCE = VBE (0.66 to 0.88 V). Row
vce_min covers the two amplifying arrays, which hold 0.874 V or more.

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

Design targets
--------------

============================== ================ ==========================
Target                         Where it stands  Run
============================== ================ ==========================
S21 at least 21 dB at both     21.61 and        sparam, tt
band edges at tt               20.70 dB, missed
                               at 24 GHz
NF near 2.5 dB at tt           1.99 dB          noise, tt
Stage currents within 5 %      stage 2 +6.0 %   startup, fast_cold
over corners                   at fast_cold
VCE at most 1.4 V              1.335 V          startup, fast_cold
Power near 17.5 mW             26.4 mW          startup, tt
============================== ================ ==========================
