KLAMP datasheet
===============

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path
of a line-of-sight microwave link. Two common-emitter stages of npn13G2 give
18.9 dB of gain and a 2.25 dB noise figure at 23 GHz at the typical
corner. The input stage is an array of 22 devices, a count chosen so that the
array's optimum source impedance at its minimum-noise current density lies
near 50 ohm. Emitter degeneration (Le) then sets the real part of the input
impedance and a base inductor (Lb) tunes out the input capacitance, so the
noise and power matches come from the same array. The second stage is an
array of 12 devices whose load inductor L2 and series capacitor COUT form an
L-match to 50 ohm. Each stage is biased by its own current mirror from a
reference current supplied by the user. The collectors run from an on-chip
rail made by a high-voltage NMOS source follower, so KLAMP shares a 2.5 V
supply while no HBT sees more than 1.34 V.

The four inductors are lumped models outside the drawn core (klamp_core).
Every figure in this datasheet was simulated on the capacitance-only
extraction of klamp_core with those models in place, unless it says
otherwise.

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
vss         ground    substrate and every return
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
Source and load    50 ohm
Inductors          Lb 251 pH, Le 95 pH, L1 185 pH, L2 200 pH
================== ============================================================

At 2.25 V this leaves the iref source at least 0.84 V. iref should be present
when vdd rises. Without it the rail stands unloaded at 1.6 to 1.7 V, and when
iref arrives later the mirror references see up to 1.69 V for about 40 ns (a
scratch transient on the schematic at fast_cold).

Le's series resistance is part of stage 1's bias. The ind_q15 model used here
carries 0.92 ohm for Le, which degenerates the array by about 4.5 mV. With
an ideal Le, stage 1 would run about 19 % more current (exp(4.5 mV/VT)) and
the power would rise by about 2.3 mW, so the inductor models given with the
IP must carry Le's DC resistance.

Performance
-----------

The figures below come from ``signoff run signoff/klamp.toml`` (signoff 1.6c,
verdict PASS) on the sources of commit 9e7b1da, at the five corners of the
specification and with 10 fixed-seed mismatch samples at tt and slow_hot.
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
     - 18.94 dB
     - 18.94 dB
     - tt
     - 3.94 dB
     - extracted core
   * - S21, least across 22 to 24 GHz (s21)
     - at least 15 dB
     - 18.51 dB
     - 16.16 dB
     - slow_hot
     - 1.16 dB
     - extracted core
   * - Noise figure from .noise, greatest across 22 to 24 GHz (nf)
     - at most 4.5 dB
     - 2.28 dB
     - 3.19 dB
     - slow_hot
     - 1.31 dB
     - extracted core
   * - S11, greatest across 22 to 24 GHz (s11)
     - at most -8 dB
     - -18.79 dB
     - -14.97 dB
     - slow_hot
     - 6.97 dB
     - extracted core
   * - Supply-to-output transfer, greatest from 1 MHz to 1 GHz, both ports terminated (supply_rejection)
     - at most -30 dB
     - -61.99 dB
     - -61.93 dB
     - slow_cold
     - 31.93 dB
     - extracted core
   * - Rollett K, least from 1 to 60 GHz (above 1) (rollett_k)
     - above 1
     - 1.509
     - 1.281
     - slow_cold
     - 0.2805
     - extracted core
   * - Edwards-Sinsky mu, least from 1 to 60 GHz (above 1: unconditionally stable) (mu)
     - above 1
     - 1.085
     - 1.073
     - slow_cold
     - 0.07294
     - extracted core
   * - Supply current within 5 % of its final value, after the supply ramp ends (startup)
     - at most 200 us
     - 6.7 us
     - 16.3 us
     - fast_cold
     - 183.7 us
     - extracted core
   * - Power from the 2.5 V supply, reference current included, from a transient (power)
     - at most 35 mW
     - 26.0 mW
     - 26.0 mW
     - tt
     - 9.0 mW
     - extracted core
   * - Least collector-emitter voltage of the two amplifying arrays (headroom) (vce_min)
     - at least 0.85 V
     - 1.125 V
     - 0.938 V
     - slow_hot
     - 0.088 V
     - extracted core
   * - Greatest collector-emitter voltage of any npn13G2 (breakdown) (vce_max)
     - at most 1.5 V
     - 1.152 V
     - 1.340 V
     - fast_hot
     - 0.160 V
     - extracted core
   * - S21, least across 22 to 24 GHz, fixed-seed mismatch samples (s21_mismatch)
     - at least 15 dB
     -
     - 16.00 dB
     - slow_hot sample 3
     - 1.00 dB
     - extracted core
   * - Noise figure, greatest across 22 to 24 GHz, fixed-seed mismatch samples (nf_mismatch)
     - at most 4.5 dB
     -
     - 3.24 dB
     - slow_hot sample 9
     - 1.26 dB
     - extracted core
   * - Verilog-A model S21 at 23 GHz against the transistors, absolute difference (model_s21)
     - at most 0.5 dB
     - 0.06 dB
     - 0.07 dB
     - slow_cold
     - 0.43 dB
     - model against the extracted core
   * - Noise figure from .noise at 23 GHz, typical corner (nf_23_typ, stretch)
     - at most 3.5 dB
     - 2.25 dB
     - 2.25 dB
     - tt
     - 1.25 dB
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
     - 0.003679
     - 0.003812
     - slow_cold
     - 0.006188
     - extracted core
   * - Envelope of the last window over the one before it, greatest of rail, c1, c2 and rfout (kick_growth)
     - at most 1
     - 0.8967
     - 0.915
     - fast_cold
     - 0.08503
     - extracted core

Row model_s21 compares the Verilog-A model's S21 at 23 GHz with that of the
transistors at the same corner, each from the model bench of the run. The
compression row p1db is not part of the run, because its transient takes
42 minutes. ``make p1db`` ran it at tt on the extracted core, on the sources
of commit 7b8fe56:

================================ ============ ============
Figure (make p1db, tt)           Transistors  Model
================================ ============ ============
Small-signal gain                18.91 dB     19.02 dB
Input P1dB (stretch, -20 dBm)    -19.81 dBm   -29.07 dBm
Output P1dB                      -1.90 dBm    -11.05 dBm
================================ ============ ============

The transistors meet the stretch limit by 0.19 dB. Stage 2 compresses first. At that point c2 swings by
0.35 V and dips to 0.77 V, and stage 1's emitter current swings by 0.33
of its bias. The model's compression is pessimistic by 9.3 dB and is given at
tt alone (see Model below).

The supply rejection row is the greatest transfer from vdd to rfout from
1 MHz to 1 GHz with both ports terminated. The kick rows come from a 5 ps
pulse at rfin and a current pulse into the rail, watched for 40 ns on the
rail, c1, c2 and rfout. K and mu are the worse of two runs, one with the
inductor models at Q = 15 at 23 GHz and one at Q = 50, which stands in for a
drawn spiral of lower loss below the band.

C-only extraction carries no wire resistance, so the S21 and noise figure
above are optimistic for the drawn core. Hand estimates of the array straps'
resistance, put into the schematic by ``make straps``, cost 1.0 to 1.1 dB of
S21 and 0.3 dB of noise figure at tt and slow_hot. Taken together, the least
S21 at slow_hot would be near 15.1 dB, at the limit.

Plots
-----

.. image:: klamp_sparameters.png

S21, S11 and S22 from 1 to 60 GHz at tt, slow_hot and fast_cold, with the
band shaded and the S21 and S11 limits drawn across it. At tt S21 peaks at
21 GHz (19.41 dB), and across the band it varies by 0.5 to 1.0 dB at each
corner. S11 is -14.97 dB or lower in the band at every corner. S22 has no
row, and its greatest value in the band is -10.9 dB at tt and -8.9 dB at
fast_hot.

.. image:: klamp_noise.png

Noise figure from a 50 ohm source at 290 K across 22 to 24 GHz at the five
corners, with the 4.5 dB limit. The noise figure is flat within 0.08 dB at
each corner and spans 1.46 dB (fast_cold) to 3.19 dB (slow_hot).

.. image:: klamp_stability.png

Rollett K and mu from 1 to 60 GHz at tt and at slow_cold, the corner with the
least K, each with the inductor models at Q = 15 and Q = 50 at 23 GHz. The
series-resistance model's Q falls in proportion to frequency, so its loss
helps stability below the band, and Q = 50 is the harder case. The least K
is 1.281 at 18.25 GHz and the least mu 1.073 at 12.75 GHz, both at slow_cold
and Q = 50. K falls as Q rises (``make qsweep``), so inductors with less
loss below the band than this model need a stability run of their own.

.. image:: klamp_powersweep.png

S21 at slow_hot and noise figure and power at tt against iref, from
``make powersweep`` (iref scaled by 0.6 to 1.0 with ``signoff sim --at
iref_scale``, extracted core). S21 at slow_hot falls 0.6 to 1 dB for each
tenth of iref, and at 0.8 times iref its least value in the band (14.94 dB)
is below the 15 dB limit, so iref must not be lowered to save power.

.. image:: klamp_compression.png

Output power and gain at 23 GHz against input power at tt, from the
transistors and from the Verilog-A model (``make p1db``), with the -20 dBm
input limit of the p1db stretch row marked.

.. image:: klamp_core_layout.png

The drawn core is 465 x 401 um (186,300 um2, ``signoff run
signoff/klamp_core.toml``), with the RF path running left to right from rfin
to rfout. Each inductor's two pins sit side by side on the edge where its
spiral will go: lb_in, b1, e1 and vss on the left, c1 and rail1 on the top,
c2 and rail on the right.

Model
-----

model/klamp.va is a Verilog-A model of KLAMP for system simulation. It joins
two bilateral two-ports at c1, each fitted exactly at 23 GHz from a run of
that stage at the corner in question, with the drawn core's extracted
capacitance. Each stage carries correlated white noise sources from its own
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
tt           19.00 dB    18.94 dB          2.254 dB    2.255 dB
slow_cold    19.49 dB    19.43 dB          1.939 dB    1.940 dB
slow_hot     16.67 dB    16.62 dB          3.140 dB    3.141 dB
fast_cold    21.41 dB    21.37 dB          1.470 dB    1.470 dB
fast_hot     18.56 dB    18.52 dB          2.486 dB    2.488 dB
============ =========== ================= =========== =============

The figures are at 23 GHz from the model bench of the run above. S11 agrees
within 1.2 dB. Away from 23 GHz each admittance is a conductance and a
capacitance, so the model does not follow the band's shape and must not be
used for stability. Its compression is pessimistic, with an input P1dB of
-29.1 dBm against the transistors' -19.8 dBm at tt. At slow_hot its
compression transient ran away from -26 dBm, and at slow_cold a step at
-22 dBm did not settle, so large-signal runs of the model are supported at
tt alone.

Cascade with a mixer
--------------------

We place KLAMP ahead of a mixer with a 12 dB noise figure and take the
cascade noise figure by Friis, F = F1 + (F2 - 1)/G1, with KLAMP's noise
figure and S21 at 23 GHz from the run above at each corner. S21 stands in for
the available gain, which is conservative: with S22 at most -8.9 dB in the
band, the available gain from a 50 ohm source lies up to 0.6 dB above S21.

================== ================ ================ ================
corner             S21 (dB)         NF (dB)          cascade NF (dB)
================== ================ ================ ================
tt                 18.94            2.25             2.72
slow_cold          19.43            1.94             2.39
slow_hot           16.62            3.14             3.77
fast_cold          21.37            1.47             1.79
fast_hot           18.52            2.49             2.97
at the limits      15.00            4.50             5.17
================== ================ ================ ================

At the limits of the rows (4.5 dB and 15 dB) the cascade is 5.17 dB. At the
run's worst corner, slow_hot, it is 3.77 dB, and at tt 2.72 dB.

S-parameter files
-----------------

``make touchstone`` runs the sparam bench at the five corners (two at a time)
and writes build/klamp_tt.s2p, build/klamp_slow_cold.s2p,
build/klamp_slow_hot.s2p, build/klamp_fast_cold.s2p and
build/klamp_fast_hot.s2p. Each file is a Touchstone two-port in real and
imaginary parts with a 50 ohm reference, port 1 at rfin and port 2 at rfout,
with 237 frequencies from 1 to 60 GHz in steps of 0.25 GHz. Its comment lines
name the corner, the netlist (the extracted core with the four ind_q15
inductors at Q = 15) and the command that made it. The target checks that
each file holds the whole sweep and that its S21 matches the bench's own
curve. The files are made on demand and are not kept in the repository.

The files include the lumped inductor models. A design that uses drawn
spirals should simulate the core with its own inductor models rather than
de-embed these.
