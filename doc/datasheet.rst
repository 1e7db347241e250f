KLAMP datasheet
===============

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path
of a line-of-sight microwave link. Two common-emitter stages of npn13G2 give
19.7 dB of gain and a 2.60 dB noise figure at 23 GHz at the typical corner,
with the resistance of the drawn core's wiring extracted. The input stage is an array of 22 devices, a count chosen so that the
array's optimum source impedance at its minimum-noise current density lies
near 50 ohm. Emitter degeneration (Le) then sets the real part of the input
impedance and a base inductor (Lb) tunes out the input capacitance, so the
noise and power matches come from the same array. The second stage is an
array of 12 devices whose load inductor L2 and series capacitor COUT form an
L-match to 50 ohm. Each stage is biased by its own current mirror from a
reference current supplied by the user. The collectors run from an on-chip
rail made by a high-voltage NMOS source follower, so KLAMP shares a 2.5 V
supply while no HBT sees more than 1.35 V at its operating point.

The four inductors are lumped models of planned TopMetal2 spirals outside the
drawn core (klamp_core), each with Q = 15 at 23 GHz. Every figure in this
datasheet was simulated on the capacitance-only extraction of klamp_core with
those models in place, unless it says that it comes from the RC extraction,
which adds the resistance of the wiring.

Block diagram
-------------

::

      vdd ─── lna_rail: hv NMOS follower, 10 kHz gate filter, 40 pF
                                   │ rail1                     │ rail
                                   L1 ∥ RD1                    L2 ∥ RD2
                                   │                           │
      rfin ─ CIN ─┬─ Lb ─ Q1 x22 ─ c1 ─ C12 ─ RS2 ─┬─ Q2 x12 ─ c2 ─ COUT ─┬─ rfout
                  │       │                        │  │                   │
                  │       Le ─ vss                 │  vss                 ROUT ─ vss
                  │                                │
                  └─ RB1 ─── lna_bias ─── RB2 ─────┘
                                 │
                                iref

RF2 and CF2 (not drawn) feed back from c2 to b2. Stage 1 has a branch of the
rail of its own (rail1, behind RISO and CL1), which breaks a loop from c2 back
to c1 through a shared rail.

Pins
----

=========== ========= ==========================================================
Pin         Direction Function
=========== ========= ==========================================================
rfin        input     RF input, 50 ohm, DC-blocked on chip by CIN
rfout       output    RF output, 50 ohm, DC-blocked by COUT, 1 kohm (ROUT) to vss
vdd         supply    2.5 V, shared with the baseband
vss         ground    substrate and every return, the two RF ports' included
iref        input     bias reference, 0.657 mA pushed into the pin from a
                      source on vdd (iref_bias in spice/klamp.spice)
=========== ========= ==========================================================

The reference splits in the bias block into 0.24 mA for stage 1's mirror and
0.417 mA for stage 2's, the two arrays' current densities. The source must be
fixed over temperature, because the mirrors copy it as it is.

Operating conditions
--------------------

================== ============================================================
Condition          Range
================== ============================================================
vdd                2.25 to 2.75 V (2.5 V nominal)
Temperature        -40 to 85 C
iref               0.657 mA, fixed over temperature
iref pin voltage   1.27 to 1.48 V at the five corners (startup bench of the
                   run below), 1.55 V at ss, 2.75 V and -40 C (make crossings)
Source and load    50 ohm, each returned to vss at the core. The rows hold only
                   with no inductance common to the input and output returns.
Inductors          Lb 221 pH, Le 68 pH, L1 152 pH, L2 241 pH, each with
                   Q = 15 at 23 GHz (spice/klamp.spice, ind_spiral)
================== ============================================================

At 2.25 V this leaves the iref source at least 0.84 V. iref must be present
whenever vdd is up. With vdd up and no iref, the unloaded rail stands at 1.6 to
1.7 V, and an iref that arrives later drives the mirror references far above
1.5 V of VCE and the cascode gates above vdd.

Stage 1's bias does not depend on Le's DC resistance, because the mirror's
reference returns through Le as well. Stage 1's current moves by at most
0.23 % for Le's DC resistance anywhere from 0 to 1 ohm at every corner (row
le_bias below).

Performance
-----------

The figures below come from ``signoff run signoff/klamp.toml`` (signoff 1.6c,
verdict OPEN, with row reference_startup of the on-chip reference alone open)
on the sources of commit 5c57770, at the five corners of the specification
and with 10 fixed-seed mismatch samples at tt and slow_hot.
``make datasheet-tables`` prints the table of rows and the cascade table
below from that run's folders.

========= ======= ======= ====== ================================
Corner    Process Supply  Temp.  Passives and HBT
========= ======= ======= ====== ================================
tt        tt      2.5 V   27 C   typical
slow_cold ss      2.25 V  -40 C  wcs
slow_hot  ss      2.25 V  85 C   wcs
fast_cold ff      2.75 V  -40 C  bcs
fast_hot  ff      2.75 V  85 C   bcs
========= ======= ======= ====== ================================

Each row holds at every corner it names. The margin is the distance of the
worst figure from the limit, positive where the limit holds. Stretch rows are
printed but gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 14 10 14

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - Margin
     - From
   * - S21 at 23 GHz, typical corner alone (gain_typ)
     - at least 15 dB
     - 20.22 dB
     - 20.22 dB
     - tt
     - 5.22 dB
     - extracted core
   * - S21, least across 22 to 24 GHz (s21)
     - at least 15 dB
     - 19.58 dB
     - 17.05 dB
     - slow_hot
     - 2.05 dB
     - extracted core
   * - Noise figure from .noise, greatest across 22 to 24 GHz (nf)
     - at most 4.5 dB
     - 2.38 dB
     - 3.30 dB
     - slow_hot
     - 1.20 dB
     - extracted core
   * - S11, greatest across 22 to 24 GHz (s11)
     - at most -8 dB
     - -12.62 dB
     - -10.36 dB
     - slow_hot
     - 2.36 dB
     - extracted core
   * - Supply-to-output transfer, greatest from 1 MHz to 1 GHz, both ports terminated (supply_rejection)
     - at most -30 dB
     - -58.91 dB
     - -58.76 dB
     - slow_cold
     - 28.76 dB
     - extracted core
   * - Rollett K, least from 1 to 60 GHz (above 1) (rollett_k)
     - above 1
     - 1.291
     - 1.081
     - slow_cold
     - 0.08136
     - extracted core
   * - Edwards-Sinsky mu, least from 1 to 60 GHz (above 1: unconditionally stable) (mu)
     - above 1
     - 1.083
     - 1.059
     - slow_cold
     - 0.05922
     - extracted core
   * - Supply current within 5 % of its final value, after the supply ramp ends (startup)
     - at most 200 us
     - 6.9 us
     - 18.7 us
     - fast_cold
     - 181.3 us
     - extracted core
   * - Lesser of the two stages' collector currents at the end of the start-up transient, on-chip reference, supply ramps of 10 us and 1 ms (reference_startup)
     - at least 1 mA
     - not built
     -
     -
     -
     - open in signoff/pending
   * - Power from the 2.5 V supply, reference current included, from a transient (power)
     - at most 35 mW
     - 27.0 mW
     - 27.0 mW
     - tt
     - 8.0 mW
     - extracted core
   * - Least collector-emitter voltage of the two amplifying arrays (headroom) (vce_min)
     - at least 0.85 V
     - 1.130 V
     - 0.946 V
     - slow_hot
     - 0.096 V
     - extracted core
   * - Greatest collector-emitter voltage of any npn13G2 (breakdown) (vce_max)
     - at most 1.5 V
     - 1.156 V
     - 1.343 V
     - fast_hot
     - 0.157 V
     - extracted core
   * - S21, least across 22 to 24 GHz, fixed-seed mismatch samples (s21_mismatch)
     - at least 15 dB
     -
     - 16.97 dB
     - slow_hot sample 3
     - 1.97 dB
     - extracted core
   * - Noise figure, greatest across 22 to 24 GHz, fixed-seed mismatch samples (nf_mismatch)
     - at most 4.5 dB
     -
     - 3.35 dB
     - slow_hot sample 9
     - 1.15 dB
     - extracted core
   * - Verilog-A model S21 at 23 GHz against the transistors, absolute difference (model_s21)
     - at most 0.5 dB
     - 0.09 dB
     - 0.10 dB
     - fast_cold
     - 0.40 dB
     - model against the extracted core
   * - Noise figure from .noise at 23 GHz, typical corner (nf_23_typ, stretch)
     - at most 3.5 dB
     - 2.35 dB
     - 2.35 dB
     - tt
     - 1.15 dB
     - extracted core
   * - Input-referred 1 dB compression at 23 GHz, transistor transient (p1db, stretch)
     - at least -20 dBm
     - not in this run
     -
     -
     -
     - see below
   * - Late envelope over peak after a pulse at rfin and one at the rail, greatest of rail, c1, c2 and rfout (kick)
     - at most 0.01
     - 0.003585
     - 0.003991
     - fast_cold
     - 0.006009
     - extracted core
   * - Envelope of the last window over the one before it, greatest of rail, c1, c2 and rfout (kick_growth)
     - at most 1
     - 0.888
     - 0.9106
     - fast_cold
     - 0.08937
     - extracted core
   * - Change of stage 1's collector current between Le's DC resistance at 0 and at 1 ohm (le_bias)
     - at most 3 %
     - 0.02285 %
     - 0.2348 %
     - fast_hot
     - 2.765 %
     - extracted core

Row model_s21 compares the Verilog-A model's S21 at 23 GHz with that of the
transistors at the same corner, each from the model bench of the run. The
compression row p1db is not part of the run, because its transient takes
about an hour. ``make p1db`` ran it at tt on the extracted core, on the
sources of commit 2d05dcd:

================================ ============ ============
Figure (make p1db, tt)           Transistors  Model
================================ ============ ============
Small-signal gain                20.17 dB     no figure
Input P1dB (stretch, -20 dBm)    -18.47 dBm   no figure
Output P1dB                      0.70 dBm     no figure
================================ ============ ============

The transistors meet the stretch limit by 1.53 dB. Stage 2 compresses first.
At that point c2 swings by 0.48 V and dips to 0.64 V, and stage 1's emitter
current swings by 0.41 of its bias. The model's compression transient runs
away at tt from -16 dBm, so it gives no figure (see Model below).

The supply rejection row is the greatest transfer from vdd to rfout from
1 MHz to 1 GHz with both ports terminated. The kick rows come from a 5 ps
pulse at rfin and a current pulse into the rail, watched for 40 ns on the
rail, c1, c2 and rfout. K and mu are the worse of two runs, one with the
inductor models at Q = 15 at 23 GHz and one at Q = 50, which stands in for a
drawn spiral of lower loss below the band.

C-only extraction carries no wire resistance, so the S21 and noise figure
above are optimistic for the drawn core. ``signoff run signoff/klamp_rc.toml``
(verdict PASS, same sources) judges the rows that wire resistance moves on the
RC extraction, with hand estimates of the array straps that end at the core
pins (0.42 to 1.01 ohm) in series with the inductors:

================================== ============ ============ ================
Row, RC extraction                 Limit        tt           worst
================================== ============ ============ ================
S21, least across 22 to 24 GHz     at least 15  19.03 dB     16.17 dB,
                                   dB                        slow_hot
S21 under mismatch                 at least 15               16.06 dB,
                                   dB                        slow_hot
Noise figure, greatest, 22 to 24   at most 4.5  2.63 dB      3.67 dB,
GHz                                dB                        slow_hot
Noise figure under mismatch        at most 4.5               3.72 dB,
                                   dB                        slow_hot
S11, greatest across 22 to 24 GHz  at most -8   -12.4 dB     -11.0 dB,
                                   dB                        fast_hot
Least VCE of the arrays            at least     1.101 V      0.917 V,
                                   0.85 V                    slow_cold
================================== ============ ============ ================

Stage 2's base and emitter straps end inside the core and are in neither
extraction. By hand estimate they cost a further 0.31 dB of S21 and 0.06 dB of
noise figure at slow_hot, which leaves the worst mismatch sample at 15.75 dB
and its noise figure at 3.78 dB.

Plots
-----

.. image:: klamp_sparameters.png

S21, S11 and S22 from 1 to 60 GHz at tt, slow_hot and fast_cold, with the
band shaded and the S21 and S11 limits drawn across it. At tt S21 peaks at
20 GHz (21.41 dB), and from 22 to 24 GHz it falls by 1.0 to 1.4 dB at each
corner. S11 is -10.35 dB or lower in the band at every corner. S22 has no
row, and its greatest value in the band is -14.7 dB at tt and -12.0 dB at
fast_cold.

.. image:: klamp_noise.png

Noise figure from a 50 ohm source at 290 K across 22 to 24 GHz at the five
corners, with the 4.5 dB limit. The noise figure is flat within 0.08 dB at
each corner and spans 1.56 dB (fast_cold) to 3.30 dB (slow_hot).

.. image:: klamp_stability.png

Rollett K and mu from 1 to 60 GHz at tt and at slow_cold, the corner with the
least K, each with the inductor models at Q = 15 and with their loss scaled
to Q = 50 at 23 GHz. Q = 50 is the harder case. The least K is 1.081 at
17.25 GHz and the least mu 1.059 at 15.5 GHz, both at slow_cold and Q = 50.
K falls as Q rises (``make qsweep``), so inductors with less loss than these
models need a stability run of their own.

.. image:: klamp_powersweep.png

S21 at slow_hot and noise figure and power at tt against iref, from
``make powersweep`` (iref scaled by 0.6 to 1.0 with ``signoff sim --at
iref_scale``, extracted core). S21 at slow_hot falls 0.5 to 1 dB for each
tenth of iref, and at 0.6 times iref its least value in the band (14.05 dB)
is below the 15 dB limit. With wire resistance the gain at slow_hot is about
0.9 dB lower, so iref must not be lowered to save power.

.. image:: klamp_compression.png

Output power and gain at 23 GHz against input power at tt, from the
transistors and from the Verilog-A model, with the -20 dBm input limit of the
p1db stretch row marked. This plot is the first release's (commit 7b8fe56),
since the model's compression run fails on this design.

.. image:: klamp_core_layout.png

The drawn core is 465 x 399 um (185,200 um2, ``signoff run
signoff/klamp_core.toml``), with the RF path running left to right from rfin
to rfout. Each inductor's two pins sit side by side on the edge where its
spiral will go: lb_in, b1, e1 and vss on the left, c1 and rail1 on the top,
c2 and rail on the right.

Model
-----

model/klamp.va is a Verilog-A model of KLAMP for system simulation. It joins
two bilateral two-ports at c1, each fitted exactly at 23 GHz from a run of
that stage at the corner in question, with the drawn core's extracted
capacitance. An inductive y11 or y22 is a shunt inductance, since a negative
capacitance would make the cascade unstable. Each stage carries correlated white noise sources from its own
noise parameters and limits its array's current with a tanh at its bias.
``make model`` compiles it into build/klamp.osdi. The model bench writes a
card for each corner, klamp_card.spice, into its run folder
(build/signoff/klamp/spec/model/CORNER after ``signoff run``, or the folder
given to ``signoff sim signoff/klamp.toml model --corner CORNER --out
FOLDER``). It is placed as::

    .include klamp_card.spice
    nklamp rfin c1 rfout 0 klamp_card

with ``pre_osdi build/klamp.osdi`` in the control section. The terminals are
the input, stage 1's output (c1), the output and ground.

============ =========== ================= =========== =============
Corner       Model S21   Transistor S21    Model NF    Transistor NF
============ =========== ================= =========== =============
tt           20.31 dB    20.22 dB          2.353 dB    2.354 dB
slow_cold    20.61 dB    20.52 dB          2.041 dB    2.042 dB
slow_hot     17.78 dB    17.71 dB          3.270 dB    3.271 dB
fast_cold    22.95 dB    22.84 dB          1.539 dB    1.540 dB
fast_hot     20.10 dB    20.01 dB          2.579 dB    2.581 dB
============ =========== ================= =========== =============

The figures are at 23 GHz from the model bench of the run above. S11 agrees
within 0.8 dB. Away from 23 GHz each admittance is a conductance with a
capacitance or an inductance, so the model does not follow the band's shape
and must not be used for stability. It is for small-signal runs. Its
compression transient runs away at tt from -16 dBm, and in the first release
it ran away at slow_hot and did not settle at slow_cold.

Cascade with a mixer
--------------------

We place KLAMP ahead of a mixer with a 12 dB noise figure and take the
cascade noise figure by Friis, F = F1 + (F2 - 1)/G1, with KLAMP's noise
figure and S21 at 23 GHz from the run above at each corner. S21 stands in for
the available gain, which is conservative: with S22 at most -12.0 dB in the
band, the available gain from a 50 ohm source lies up to 0.3 dB above S21.

================== ================ ================ ================
corner             S21 (dB)         NF (dB)          cascade NF (dB)
================== ================ ================ ================
tt                 20.22            2.35             2.70
slow_cold          20.52            2.04             2.39
slow_hot           17.71            3.27             3.76
fast_cold          22.84            1.54             1.77
fast_hot           20.01            2.58             2.92
at the limits      15.00            4.50             5.17
================== ================ ================ ================

At the limits of the rows (4.5 dB and 15 dB) the cascade is 5.17 dB. At the
run's worst corner, slow_hot, it is 3.76 dB, and at tt 2.70 dB.

S-parameter files
-----------------

``make touchstone`` runs the sparam bench at the five corners (two at a time)
and writes build/klamp_tt.s2p, build/klamp_slow_cold.s2p,
build/klamp_slow_hot.s2p, build/klamp_fast_cold.s2p and
build/klamp_fast_hot.s2p. Each file is a Touchstone two-port in real and
imaginary parts with a 50 ohm reference, port 1 at rfin and port 2 at rfout,
with 237 frequencies from 1 to 60 GHz in steps of 0.25 GHz. Its comment lines
name the corner, the netlist (the C-only extracted core with the four
ind_spiral inductors at Q = 15) and the command that made it. The target checks that
each file holds the whole sweep and that its S21 matches the bench's own
curve. The files are made on demand and are not kept in the repository.

The files include the lumped inductor models. A design that uses drawn
spirals should simulate the core with its own inductor models rather than
de-embed these.
