# KLAMP

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path of a
line-of-sight microwave link. Two common-emitter stages of npn13G2 arrays give
19.7 dB of gain and a 2.60 dB noise figure at 23 GHz at the typical corner on the
extracted core with wire resistance, and 20.2 dB and 2.35 dB on its
capacitance-only extraction. The input array is sized so that its optimum source
impedance at the minimum-noise current density lies near 50 ohm, and the emitter
and base inductors then set the input match. The collectors run from an on-chip rail of
0.97 to 1.35 V made by a high-voltage NMOS follower, so KLAMP shares the 2.5 V
baseband supply (2.25 to 2.75 V, -40 to 85 C) while no HBT sees more than 1.35 V
at its operating point.

The four leaves are xschem schematics of transistors and the kit's passives.
klamp_core, everything but the four inductors, is drawn by one Magic script from
the kit's device cells. Every row below is judged on its C-only extraction, and
the rows that wire resistance moves are judged again on its RC extraction, both
with lumped models of four planned TopMetal2 spirals outside the core. A
Verilog-A model, built from runs of each stage at the same corner, follows the
transistors' S21 at 23 GHz within 0.11 dB at every corner. The KLAMP datasheet,
for users of the IP, is in doc/ beside the design notes and the design review.

![S-parameters, K and noise figure at tt](doc/klamp_tt.png)

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────────────────┐
       lna_rail: hv NMOS follower, gate RC near 10 kHz, 40 pF      │ iref
       ├─ rail ───────────────────────────────┬──────────┐         │
       └─ RISO 5 ohm ─ rail1 (2 pF) ─┐        L2       RD2         │
                                     L1 ∥ RD1 │          │         │
 rfin ─ CIN ─ lb_in ─ Lb ─ b1 ─ Q1 x22 ─ c1 ─ C12 ─ RS2 ─ b2 ─ Q2 x12 ─ c2 ─ COUT ─ rfout
              │                   │                      │  └ RF2, CF2 ┘         │
              │                   Le ─ vss               │              ROUT ─ vss
              └──── RB1 ─── lna_bias (two cascoded, compensated mirrors) ─── RB2
```

| Block | Form | Contents |
|---|---|---|
| lna_input | xschem | CIN, 22 npn13G2 (Nx=1) in parallel, de-Q RD1 across L1 |
| lna_second | xschem | C12, RS2, 12 npn13G2 (Nx=1), RF2 and CF2 shunt feedback, de-Q RD2 across L2, COUT, ROUT (1 kohm from rfout to vss, output loss below the band) |
| lna_bias | xschem | a compensated mirror for each stage, fed from iref, RB1 into lb_in and RB2 into b2; each reference cascoded to its array's VCE from a copy of the rail's gate reference, with a common-gate PMOS tie whose gate follows a replica of the reference collectors; QR1's emitter returns through e1 and Le with the array's |
| lna_rail | xschem | sg13_hv_nmos follower, divider to a stack of two hv NMOS diodes, 1 Mohm and 11 pF gate filter, 40 pF decoupling, RISO and CL1 for the stage-1 branch |
| klamp_core | SPICE | the four leaves wired together; this is the drawn core |
| klamp | SPICE | klamp_core with klamp_inductors: Lb 221 pH, Le 68 pH, L1 152 pH and L2 241 pH (ind_spiral, planned TopMetal2 spirals with Q = 15 at 23 GHz), and the strap estimates at the core pins that klamp_rc switches on |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked on chip |
| rfout | output | RF output, 50 ohm, DC-blocked by COUT |
| vdd | supply | 2.5 V (2.25 to 2.75 V) |
| iref | input | bias reference, 0.657 mA pushed in from a source on vdd, fixed over temperature; the pin sits at 1.27 to 1.48 V at the five corners (1.55 V at the crossing of ss, 2.75 V and -40 C, and up to 24 mV more with iref 10 % high), so at 2.25 V the source keeps at least 0.84 V |
| vss | ground | |

iref must be present whenever vdd is up. With vdd up and no iref, the unloaded
rail stands at 1.6 to 1.7 V, and an iref that arrives later drives the mirror
references far above 1.5 V of VCE and the cascode gates above vdd.

## Results

Each row is judged twice on the drawn core. The C-only figures are from
`signoff run signoff/klamp.toml`, which holds every row of the specification, and
the RC figures from `signoff run signoff/klamp_rc.toml`, which holds the rows that
wire resistance moves, with the estimated straps at the core pins (both in
`make check`). The corners are those of the specification: tt (2.5 V, 27 C),
slow_cold and slow_hot (ss with wcs passives and HBTs, 2.25 V, -40 and 85 C),
fast_cold and fast_hot (ff with bcs, 2.75 V, -40 and 85 C). Mismatch is 10
fixed-seed samples at tt and slow_hot. The model row compares the Verilog-A model
with the transistors.

| Row | Limit | C-only, tt | C-only, worst | RC, tt | RC, worst |
|---|---|---|---|---|---|
| S21 at 23 GHz (gain_typ) | at least 15 dB | 20.22 dB | | | |
| S21, 22 to 24 GHz (s21) | at least 15 dB | 19.58 dB | 17.05 dB, slow_hot | 19.03 dB | 16.17 dB, slow_hot |
| S21 under mismatch (s21_mismatch) | at least 15 dB | | 16.97 dB, slow_hot sample 3 | | 16.06 dB, slow_hot sample 3 |
| Noise figure, 22 to 24 GHz (nf) | at most 4.5 dB | 2.38 dB | 3.30 dB, slow_hot | 2.63 dB | 3.67 dB, slow_hot |
| Noise figure under mismatch (nf_mismatch) | at most 4.5 dB | | 3.35 dB, slow_hot sample 9 | | 3.72 dB, slow_hot sample 9 |
| Noise figure at 23 GHz (nf_23_typ, stretch) | at most 3.5 dB | 2.35 dB | | | |
| S11, 22 to 24 GHz (s11) | at most -8 dB | -12.6 dB | -10.4 dB, slow_hot | -12.4 dB | -11.0 dB, fast_hot |
| Supply to output, 1 MHz to 1 GHz (supply_rejection) | at most -30 dB | -58.9 dB | -58.8 dB, slow_cold | | |
| Rollett K, 1 to 60 GHz (rollett_k) | above 1 | 1.291 | 1.081, slow_cold | | |
| mu, 1 to 60 GHz (mu) | above 1 | 1.083 | 1.059, slow_cold | | |
| Start-up settling (startup) | at most 200 us | 6.9 us | 18.7 us, fast_cold | | |
| Power (power, tt only) | at most 35 mW | 27.0 mW | | | |
| Least VCE of the arrays (vce_min) | at least 0.85 V | 1.130 V | 0.946 V, slow_hot | 1.101 V | 0.917 V, slow_cold |
| Greatest VCE of any npn13G2 (vce_max) | at most 1.5 V | 1.156 V | 1.343 V, fast_hot | | |
| Kick, late envelope over peak (kick) | at most 0.01 | 0.0036 | 0.0040, fast_cold | | |
| Kick, envelope growth per window (kick_growth) | at most 1 | 0.89 | 0.91, fast_cold | | |
| Stage 1 current for Le from 0 to 1 ohm (le_bias) | at most 3 % | 0.02 % | 0.23 %, fast_hot | 0.02 % | 0.17 %, fast_hot |
| Model S21 against the transistors at 23 GHz (model_s21) | within 0.5 dB | 0.09 dB | 0.10 dB, fast_cold | | |
| Reference start-up (reference_startup) | at least 1 mA | | not built | | |
| Input P1dB (p1db, stretch, `make p1db`) | at least -20 dBm | -18.47 dBm | | | |

K and mu are the worse of two runs, one with the spirals at Q = 15 at 23 GHz and
one with their loss scaled to Q = 50, which stands in for a lower-loss spiral
below the band. `make qsweep` runs Q from 10 to 50 at every corner (least K 1.081
and mu 1.059, both at slow_cold and Q = 50). The kick rows come from a 5 ps pulse
at rfin and one into the rail, watched for 40 ns on rail, c1, c2 and rfout. le_bias
is a project row: stage 1's bias no longer rests on Le's DC resistance, since
QR1's emitter returns through Le too. Row reference_startup belongs to the on-chip
reference, which is not built yet, so `signoff run signoff/klamp.toml` ends in
SIGNOFF OPEN with that row alone open (signoff/pending), while klamp_rc.toml and
klamp_core.toml end in SIGNOFF PASS. The planted fault le_ten_times (Le's outer
size entered as 560 um for 56 um) is caught by row s11. The compression run takes
42 minutes, so CI leaves it to `make p1db` (see Compression below) and signoff
prints row p1db as not measured.

The RC extraction hangs each array on one node and leaves the straps and
per-device stacks inside the rows out. The straps that end at core pins (b1, e1,
c1 and c2, 0.42 to 1.01 ohm) are therefore series resistors in klamp_rc's runs.
Stage 2's base and emitter straps end inside the core and stay hand estimates
(signoff/pending, a 'tool:' row). Added to the slow_hot RC netlist by hand they
cost 0.31 dB of S21 and 0.06 dB of noise figure, which leaves the worst mismatch
sample at 15.75 dB and the noise figure under mismatch at 3.78 dB, inside the
design's aims of 15.5 and 4.0 dB (design notes, Gain reserve).

The noise and power matches do not fall on one point. `make noiseparams` fits the
whole amplifier's noise parameters at 23 GHz on the C-only extraction:

| Figure | tt | slow_hot |
|---|---|---|
| NFmin | 2.07 dB | 2.93 dB |
| Zopt | 29.6 + j16.5 ohm | 27.6 + j11.2 ohm |
| Zin | 34.1 - j0.3 ohm | 29.4 + j2.7 ohm |
| \|Gamma_opt - S11*\| (design target at most 0.15) | 0.25 | 0.23 |
| NF from 50 ohm less NFmin (design target at most 0.1 dB) | 0.28 dB | 0.34 dB |

Both targets are missed. The Miller effect of stage 1's load sets the distance,
which a lossless input network cannot change (design notes, Noise and power match).

## Model

model/klamp.va is a behavioural model of the whole amplifier for system
simulation. Each stage is a bilateral two-port (y11, y12, y21 and y22, each a
conductance and a capacitance fitted exactly at 23 GHz), stage 1 from rfin to c1
and stage 2 from c1 to rfout. Where y11 or y22 is inductive (L1 at c1, L2 through
COUT at rfout) it is a shunt inductance instead, drawn as a gyrator, since a
negative capacitance there would put a pole of the cascade in the right
half-plane. Each array's own current is limited by a tanh at its
bias, and the excess is taken off the stage's output through the passives' current
gain, since y21 itself holds the L-match's gain and would clip far too early. Each
stage carries a correlated pair of white noise sources from its own noise
parameters at 23 GHz (NFmin, Rn and Yopt).
The model is continuous-time, so it compiles with OpenVAF and runs in ngspice
through OSDI.

The model bench (model/model.tcl, a command bench of signoff/klamp.toml) makes
the model at each corner in one run:

- It reads every capacitor of the extracted core and places it on the leaf
  schematics' nets. A capacitor at c1 goes to stage 2's run if its other net
  belongs to stage 2, and to stage 1's run otherwise, so none is counted twice.
  More than 1 fF between the two stages away from c1 fails the bench, since the
  cascade cannot hold it.
- Each stage's run holds the whole core from the leaves, cut at c1, with its own
  inductors placed from the parameters in spice/klamp.spice. The other stage keeps
  its bias and load but gets no signal. An `sp` analysis with `donoise` at 23 GHz
  gives the stage's y-parameters and noise parameters. A 0 V probe in the array's
  emitter return gives its bias current, and two ac runs, one port driven at a
  time, give the array's current against the input voltage.
- The parameters go into a model card (klamp_card.spice in the run folder), the
  model is compiled, and the bench refuses a card whose cascade between 50 ohm
  ports has a pole in the right half-plane.
- The model and the whole amplifier (subckt klamp with the extracted core) are
  then simulated at 23 GHz, and the bench prints both S21s, S11s and noise
  figures. The parameters never come from the whole amplifier's run.

| Corner | Model S21 | Transistor S21 | Error | Model NF | Transistor NF |
|---|---|---|---|---|---|
| tt | 20.31 dB | 20.22 dB | 0.093 dB | 2.353 dB | 2.354 dB |
| slow_cold | 20.61 dB | 20.52 dB | 0.091 dB | 2.041 dB | 2.042 dB |
| slow_hot | 17.78 dB | 17.71 dB | 0.070 dB | 3.270 dB | 3.271 dB |
| fast_cold | 22.95 dB | 22.84 dB | 0.101 dB | 1.539 dB | 1.540 dB |
| fast_hot | 20.10 dB | 20.01 dB | 0.088 dB | 2.579 dB | 2.581 dB |

The figures are from the model bench in `signoff run signoff/klamp.toml`, at 23 GHz,
against the whole amplifier on the C-only extraction. S11 agrees within 0.8 dB. The
planted fault l1_takes_lb gives L1 the geometry of Lb in klamp_inductors, a slip
that the stage runs cannot see since they place their own inductors, and row
model_s21 catches it at every corner (errors of 0.88 to 1.01 dB).

## Compression

`make p1db` steps a 23 GHz tone from -40 to -12 dBm in one transient on the extracted
core at tt (benches/p1db.sp from benches/p1db.toml). benches/compression.tcl takes
the fundamental by a DFT over whole periods and finds the 1 dB point.

| Figure (`make p1db`, tt, extracted core) | Transistors | Model |
|---|---|---|
| Small-signal gain | 20.17 dB | no figure |
| Input P1dB | -18.47 dBm | no figure |
| Output P1dB | 0.70 dBm | no figure |
| Stage 1 emitter current swing over its bias, at P1dB | 0.41 | |
| c2 swing and least c2 voltage, at P1dB | 0.48 V, 0.64 V | |

The figures are from `make p1db` on commit 2d05dcd (this design, the steps from
-24 dBm held 4000 periods). Stage 2 compresses first (1.59 dB) while stage 1
expands by 0.59 dB, since its bias grows with the drive. The model's compression
transient runs away at tt from -16 dBm, so the run gives no model figure
(signoff/pending); the first release's model was 9.3 dB pessimistic.

## Layout

![Drawn core](doc/klamp_core_layout.png)

layout/pcells.py reads the leaf netlists and writes one flattened KLayout PCell of
every device variant to build/layout/devices.gds, with a table of their sizes and
pins. layout/klamp_core.tcl places them with Magic and writes build/klamp_core.gds,
so a leaf resized on the schematic needs no layout edit unless a device is added.

- The RF path runs left to right: rfin, CIN, the 22 input devices, C12, RS2 and
  CF2, the 12 output devices, COUT and rfout, with ROUT under the rfout tab. Each
  array is one row at a pitch of 7.1 um with a base strap below it and a
  collector strap above it on TopMetal1 and an emitter strap over it on
  TopMetal2, and every device has the same stubs. Each collector reaches its
  strap through a stack 1.48 um long along the row and 1.02 um deep, with 12
  cuts on every via level and two TopVia1 (about 4.3 ohm a device). Each base
  keeps a single 0.62 um stack (about 11.5 ohm), since a wider one cost more
  S21 and noise figure in capacitance on b1 than it saved in resistance. QR1
  and QR2 sit at the ends of their rows, and QR1's emitter reaches the e1
  strap through a wide stack of its own (about 0.4 ohm by hand, at 0.24 mA).
- Every RF link runs on TopMetal1 or TopMetal2, with a via array wherever it
  changes layer. RS2 is contacted across its full 10 um width on both ends. C12's
  bottom plate reaches it on a Metal5 bridge, and its far end joins a TopMetal1
  bus that carries b2 from RS2 past RB2 and under CF2 to the stage-2 base strap.
  RB2 joins that bus beside RS2, and CF2's bottom plate drops onto it through a
  row of TopVia1.
- The rail leaves the follower on both top metals. Each follower cell takes its
  source strips onto Metal3 along their whole length and stacks them to a
  TopMetal1 plate of its own, because the kit asks for a slit in any metal over
  30 um wide. Three TopMetal2 bands join the cells, and the last cell's plate runs
  on into the first decoupling cap. Three more bands of TopMetal2 lie over the
  decoupling caps, with TopVia2 onto every top plate, as far as the riser.
- The rail riser down the right edge is 26 um of TopMetal2 over TopMetal1. It
  crosses the vss strap on TopMetal1 alone and narrows to 10 um of TopMetal1
  under the rfout and c2 lines, so that those keep their capacitance. The c1
  riser from the collector strap to its pin and the rail1 riser carry TopMetal2
  over TopMetal1.
- RISO is contacted across its width at both ends. Its top stacks into the rail
  strap over the strap's full height, and its foot stacks down to CL1, whose top
  plate joins it, under a TopMetal2 plate that runs on to the rail1 pin.
- The rail strap is the top edge and the vss strap runs under both rows. Below the
  vss strap come ten bias tracks on Metal3, then a row with the cascodes, the PMOS
  ties and their caps, then a row with CT1 and the rail decoupling caps. The bottom
  row holds the follower, the gate filter, the divider and its diode stack, the
  cascode gate reference, the mirror ties and CT2.
- Every PMOS cell carries its own NWell with an ntap tied to its source, and every
  NMOS has a substrate tie within 20 um.
- The extraction simulates every finger as a device, so the large NMOS have wide
  fingers: M1 60 of 80 um, MC1 8 of 14 um and MC2 16 of 12 um.
- The inductor pins are on the edge where each spiral will sit: lb_in, b1, e1 and
  vss on the left, c1 and rail1 on the top beside C12, c2, rfout and rail on the
  right.

| Check (`signoff run signoff/klamp_core.toml`) | Result |
|---|---|
| DRC (kit deck) | no errors |
| LVS | match |
| S21, 22 to 24 GHz, extracted core | 19.58 dB at tt, 17.05 dB at slow_hot, 22.19 dB at fast_cold |
| Wiring capacitance | 3,131 fF |
| Area | 185,200 um2 (465 x 399 um) |
| Planted fault missing_emitter_via | caught by LVS |

`make spacing` finds no gap under the space that M1.e or TM2.bR asks beside
a wide line, each gap measured over its whole run, in the same GDS.

### Wire resistance

Magic's resistance extraction finds no npn13G2 terminal and hangs every HBT on
the start node of its net. On a net with a pin that node is the pin, and on b2,
which has none, a label beside RS2 makes it. So every array lands where its RF
enters, and the bias resistors hang off the RF path. Each via region is one node
in that extraction, so the long straps and risers get their vias in pieces.

| Device terminals (RC extraction) | Node | From that node |
|---|---|---|
| Q1 base, collector, emitter | b1, c1, e1 pins | C12 0.18 ohm from c1, RD1 4.1 ohm |
| Q2 base | b2 label at RS2 | RS2 0.76 ohm, CF2 0.13 ohm, RB2 13.3 ohm |
| Q2 collector, emitter | c2, vss pins | COUT 0.30 ohm, RF2 4.4 ohm, RD2 6.0 ohm |
| QR1 collector, base, emitter | cr1, br1, e1 pin | |
| QR2 collector, base, emitter | cr2, br2, vss pin | |

The other RF links, as extracted, are rfin to CIN 0.06 ohm, CIN to the lb_in pin
0.08 ohm, C12 to RS2 0.91 ohm and COUT to the rfout pin 0.35 ohm. About two thirds
of each RS2 figure is the resistor's own contact row in its PCell, as are 0.52 ohm
of the 0.8 ohm at each end of RISO. The links that the extraction skips are in the
strap table of `make straps`: b1 pin to the base strap, e1 pin to the emitter
strap, and stage 2's bus from RS2 to its base strap.

| Figure, RC extraction (`signoff run signoff/klamp_rc.toml`) | tt | slow_hot |
|---|---|---|
| S21 at 22, 23 and 24 GHz | 20.23, 19.67, 19.03 dB | 17.36, 16.80, 16.17 dB |
| S11, greatest | -12.4 dB | -11.1 dB |
| Least K and mu, 1 to 60 GHz | 1.78, 1.095 | 2.06, 1.093 |
| Least VCE of the arrays (startup) | 1.101 V | 0.919 V (0.917 V at slow_cold) |

The first release gave 15.08 dB at tt on the same extraction, with the stage-2
bases on RB2's tap. The design notes give the extracted links, the strap
estimates and the retune that took the wiring's loss back.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the core and prints S21, S11 and NF at 22, 23 and 24 GHz, the least K and mu, and the power, from `signoff sim` runs at tt |
| `make check` | the test command, run by CI: netlists, `make test`, `make layout`, `make spacing`, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make test` | the tcltest suite, ending in a line `N passed, N failed`, non-zero on a failure |
| `make layout` | builds the device cells and build/klamp_core.gds (needs Magic and KLayout's Python as `$PYTHON_EXE`) |
| `make spacing` | rules M1.e and TM2.bR of the kit (more space beside a wide line over a long run) on build/klamp_core.gds, each gap measured over its whole run, which the kit's DRC deck reads one pair of edges at a time; fails on a violation or on a layout it can't read |
| `make layout-plot` | rewrites doc/klamp_core_layout.png from the GDS |
| `make fit` | reruns the noise-match fit and rewrites fit/array.csv |
| `make review` | comparison runs of the design review (noise with RB1 noiseless and stage 1's Zin with and without its load on the schematic, S-parameters at slow_hot) |
| `make qsweep` | least K and mu from 1 to 60 GHz at every corner for inductor Q of 10, 15, 20, 30, 40 and 50 at 23 GHz |
| `make inductors` | L and Q of each spiral model alone at 2, 10, 23 and 40 GHz and its DC resistance, also written to build/inductors/inductors.txt |
| `make noiseparams` | the whole amplifier's NFmin, Rn, Zopt and Gamma_opt at 23 GHz beside Zin and S11, at tt and slow_hot, fitted by the solver of the noise fit |
| `make crossings` | sparam, noise and startup at the crossings of the specification's ranges, from benches/crossings.toml; prints every figure and signoff's verdicts |
| `make powersweep` | S21 at slow_hot, noise figure and power at tt with iref from 0.6 to 1.0 times its value (`iref_scale` in spice/klamp.spice), also written to build/powersweep/powersweep.dat |
| `make straps` | S21, S11 and NF at tt and slow_hot with and without every estimated strap resistor, from benches/straps.toml (schematic) |
| `make plots` | rewrites doc/klamp_tt.png (needs gnuplot) |
| `make model` | compiles model/klamp.va with OpenVAF into build/klamp.osdi |
| `make p1db` | the compression run at tt (about 42 minutes) and the model's beside it; curves in build/p1db/transistors.dat and build/p1db/model.dat |
| `make touchstone` | build/klamp_CORNER.s2p at the five corners: the whole amplifier with the extracted core, 1 to 60 GHz, 50 ohm |
| `make datasheet-plots` | rewrites the datasheet's PNGs in doc/ from build/signoff/klamp, build/powersweep and build/p1db (needs gnuplot) |
| `make datasheet-tables` | prints the datasheet's table of rows and its cascade table from the sign-off run in build/signoff/klamp |

The sweeps run outside CI. A sweep passes a row that signoff prints as not
measured only when signoff/pending keeps that row open (reference_startup). Only
a last line of `SIGNOFF PASS` from `signoff run` is signed off. `make check` also
accepts `SIGNOFF OPEN`, in which every failure is listed in signoff/pending, and
prints the list at the end. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails it. It prints
the time of each configuration's run.

## Tools

- ngspice 45 (the benches use its `.sp` analysis and the kit's OSDI models)
- xschem, with the kit's xschemrc, to netlist the leaves
- the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2)
- Magic 8.3 with the kit's magicrc, and KLayout's Python module, for the layout
- Tcl 8.6 with tcltest and tcllib (math::linearalgebra for the fit)
- `signoff`, the sign-off command of this machine; its last line decides
- OpenVAF, to compile the Verilog-A model
- gnuplot, for `make plots` and `make datasheet-plots` only


## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the four leaf schematics, one block a file, with each size's reason beside the device |
| spice/ | klamp_core, klamp and the lumped spiral model ind_spiral |
| layout/ | the device-cell script, the Magic script of the core and the plot script |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, le_bias, zin, qsweep, noiseparams, p1db), their measurement scripts, the inductor table, the table, plot, datasheet, review and sweep scripts, and the configurations of the crossings, strap and compression runs |
| model/ | the Verilog-A model and the model bench, which makes its card from the stage runs |
| fit/ | the noise-match fit and fit/array.csv, which it writes |
| signoff/ | the sign-off configurations, the copies of the locked rows, and signoff/pending |
| tests/ | tcltest files, the runner all.tcl, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |

## Open items

signoff/pending lists what is open, and `make check` prints it:

- Row reference_startup belongs to the on-chip temperature-compensated
  reference, which is not built yet, so `signoff run signoff/klamp.toml` ends in
  `SIGNOFF OPEN` with that row alone open. signoff/klamp_rc.toml and
  signoff/klamp_core.toml end in `SIGNOFF PASS`.
- Stage 2's base and emitter straps end inside the core, where no extraction
  carries them. They stay hand estimates under a 'tool:' reason, with their
  cost of 0.31 dB of S21 and 0.06 dB of noise figure at slow_hot.
- Row p1db (stretch) is left to `make p1db`, whose transient takes about
  hour (met at -18.47 dBm on this design).
- The model's compression transient runs away at tt from -16 dBm, so
  `make p1db` gives no model figure, and at slow_hot and slow_cold it did not
  settle in the first release.

Every other row of the specification is built and met on the C-only extraction,
and the rows that wire resistance moves are met on the RC extraction as well.
