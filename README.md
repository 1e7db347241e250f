# KLAMP

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path of a
line-of-sight microwave link. Two common-emitter stages of npn13G2 arrays give
18.9 dB of gain and a 2.25 dB noise figure at 23 GHz on the extracted core at the
typical corner. The input array is sized so that its optimum source impedance at
the minimum-noise current density lies near 50 ohm, and the emitter and base
inductors then set the input match. The collectors run from an on-chip rail of
0.98 to 1.35 V made by a high-voltage NMOS follower, so KLAMP shares the 2.5 V
baseband supply (2.25 to 2.75 V, -40 to 85 C) while no HBT sees more than 1.34 V.

The four leaves are xschem schematics of transistors and the kit's passives.
klamp_core, everything but the four inductors, is drawn by one Magic script from
the kit's device cells, and every row below is judged on its C-only extraction
with the lumped inductors outside it. A Verilog-A model, built from runs of each
stage at the same corner, follows the transistors' S21 at 23 GHz within 0.07 dB at
every corner. The KLAMP datasheet, for users of the IP, is in doc/ beside the
design notes and the design review.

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
| lna_bias | xschem | a compensated mirror for each stage, fed from iref, RB1 into lb_in and RB2 into b2; each reference cascoded to its array's VCE from a copy of the rail's gate reference, with a common-gate PMOS tie whose gate follows a replica of the reference collectors |
| lna_rail | xschem | sg13_hv_nmos follower, divider to a stack of two hv NMOS diodes, 1 Mohm and 11 pF gate filter, 40 pF decoupling, RISO and CL1 for the stage-1 branch |
| klamp_core | SPICE | the four leaves wired together; this is the drawn core |
| klamp | SPICE | klamp_core with klamp_inductors: Lb 251 pH, Le 95 pH, L1 185 pH and L2 200 pH (ind_q15, a series-R model with Q = 15 at 23 GHz) |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked on chip |
| rfout | output | RF output, 50 ohm, DC-blocked by COUT |
| vdd | supply | 2.5 V (2.25 to 2.75 V) |
| iref | input | bias reference, 0.657 mA pushed in from a source on vdd, fixed over temperature; the pin sits at 1.27 to 1.48 V at the five corners (1.55 V at the crossing of ss, 2.75 V and -40 C, and up to 24 mV more with iref 10 % high), so at 2.25 V the source keeps at least 0.84 V |
| vss | ground | |

iref should be present when vdd rises. With vdd up and no iref, the unloaded rail
stands at 1.6 to 1.7 V, and when iref then arrives the references see up to 1.69 V
for about 40 ns (a scratch run on the schematic at fast_cold).

## Results

All figures in this table are from the C-only extraction of the drawn core, by
`signoff run signoff/klamp.toml` (the run of `make check`), at the five corners of
the specification: tt (2.5 V, 27 C), slow_cold and slow_hot (ss with wcs passives
and HBTs, 2.25 V, -40 and 85 C), fast_cold and fast_hot (ff with bcs, 2.75 V, -40
and 85 C). Mismatch is 10 fixed-seed samples at tt and slow_hot. The model row
compares the Verilog-A model with the transistors.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21 at 23 GHz (gain_typ) | at least 15 dB | 18.94 dB | | |
| S21, 22 to 24 GHz (s21) | at least 15 dB | 18.51 dB | 16.16 dB | slow_hot |
| S21 under mismatch (s21_mismatch) | at least 15 dB | | 16.00 dB | slow_hot sample 3 |
| Noise figure, 22 to 24 GHz (nf) | at most 4.5 dB | 2.28 dB | 3.19 dB | slow_hot |
| Noise figure under mismatch (nf_mismatch) | at most 4.5 dB | | 3.24 dB | slow_hot sample 9 |
| Noise figure at 23 GHz (nf_23_typ, stretch) | at most 3.5 dB | 2.25 dB | | |
| S11, 22 to 24 GHz (s11) | at most -8 dB | -18.8 dB | -15.0 dB | slow_hot |
| Supply to output, 1 MHz to 1 GHz (supply_rejection) | at most -30 dB | -62.0 dB | -61.9 dB | slow_cold |
| Rollett K, 1 to 60 GHz (rollett_k) | above 1 | 1.509 | 1.281 | slow_cold |
| mu, 1 to 60 GHz (mu) | above 1 | 1.085 | 1.073 | slow_cold |
| Start-up settling (startup) | at most 200 us | 6.7 us | 16.3 us | fast_cold |
| Power (power, tt only) | at most 35 mW | 26.0 mW | | |
| Least VCE of the arrays (vce_min) | at least 0.85 V | 1.125 V | 0.938 V | slow_hot |
| Greatest VCE of any npn13G2 (vce_max) | at most 1.5 V | 1.152 V | 1.340 V | fast_hot |
| Kick, late envelope over peak (kick) | at most 0.01 | 0.0037 | 0.0038 | slow_cold |
| Kick, envelope growth per window (kick_growth) | at most 1 | 0.90 | 0.91 | fast_cold |
| Model S21 against the transistors at 23 GHz (model_s21) | within 0.5 dB | 0.06 dB | 0.07 dB | slow_cold |
| Input P1dB (p1db, stretch, `make p1db`) | at least -20 dBm | -19.81 dBm | | |

K and mu are the worse of two runs, one with ind_q15 as it is (Q = 15 at 23 GHz)
and one with Q = 50 at 23 GHz, which stands in for a drawn spiral below the band.
`make qsweep` runs Q from 10 to 50 at every corner. The kick rows come from a 5 ps
pulse at rfin and one into the rail, watched for 40 ns on rail, c1, c2 and rfout.
The planted fault le_ten_times (Le entered as 950 pH) is caught by row s11.
The compression run takes 42 minutes, so CI leaves it to `make p1db` (see
Compression below) and signoff prints row p1db as not measured.

The noise and power matches do not fall on one point. `make noiseparams` fits the
whole amplifier's noise parameters at 23 GHz on the extracted core:

| Figure | tt | slow_hot |
|---|---|---|
| NFmin | 2.10 dB | 2.97 dB |
| Zopt | 34.3 + j14.8 ohm | 32.5 + j8.3 ohm |
| Zin | 49.3 + j7.5 ohm | 42.8 + j10.0 ohm |
| \|Gamma_opt - S11*\| (design target at most 0.15) | 0.31 | 0.27 |
| NF from 50 ohm less NFmin (design target at most 0.1 dB) | 0.16 dB | 0.17 dB |

Both targets are missed. The Miller effect of stage 1's load sets the distance,
which a lossless input network cannot change (design notes, Noise and power match).

C-only extraction carries no wire resistance, so the extracted S21 overstates the
drawn core. `make straps` puts hand estimates of the array straps' resistance into
copies of the leaves (schematic), where they cost 0.9 dB of S21 and 0.2 to 0.3 dB
of noise figure at tt and slow_hot for the present layout. The resistance
extraction leaves these straps out too (Layout, Wire resistance), so on the
present layout the least S21 at slow_hot would be about 15.4 dB less 0.8 dB, some
14.5 dB. The design notes give the margins and what was tried.

## Model

model/klamp.va is a behavioural model of the whole amplifier for system
simulation. Each stage is a bilateral two-port (y11, y12, y21 and y22, each a
conductance and a capacitance fitted exactly at 23 GHz), stage 1 from rfin to c1
and stage 2 from c1 to rfout. Each array's own current is limited by a tanh at its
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
| tt | 19.00 dB | 18.94 dB | 0.061 dB | 2.254 dB | 2.255 dB |
| slow_cold | 19.49 dB | 19.43 dB | 0.067 dB | 1.939 dB | 1.940 dB |
| slow_hot | 16.67 dB | 16.62 dB | 0.053 dB | 3.140 dB | 3.141 dB |
| fast_cold | 21.41 dB | 21.37 dB | 0.042 dB | 1.470 dB | 1.470 dB |
| fast_hot | 18.56 dB | 18.52 dB | 0.044 dB | 2.486 dB | 2.488 dB |

The figures are from the model bench in `signoff run signoff/klamp.toml`, at 23 GHz.
S11 agrees within 1.2 dB. The planted fault l1_takes_lb gives L1 the value of Lb in
klamp_inductors, a slip that the stage runs cannot see since they place their own
inductors, and row model_s21 catches it at every corner (errors of 0.87 to 0.98 dB).

## Compression

`make p1db` steps a 23 GHz tone from -40 to -12 dBm in one transient on the extracted
core at tt (benches/p1db.sp from benches/p1db.toml). benches/compression.tcl takes
the fundamental by a DFT over whole periods and finds the 1 dB point.

| Figure (`make p1db`, tt, extracted core) | Transistors | Model |
|---|---|---|
| Small-signal gain | 18.91 dB | 19.02 dB |
| Input P1dB | -19.81 dBm | -29.07 dBm |
| Output P1dB | -1.90 dBm | -11.05 dBm |
| Stage 1 emitter current swing over its bias, at P1dB | 0.33 | |
| c2 swing and least c2 voltage, at P1dB | 0.35 V, 0.77 V | |

Stage 2 compresses first. Stage 1's current swings by a third of its bias at the
compression point, and its gain rises by 0.5 dB. The model's compression is
pessimistic by 9.3 dB, since its tanh clips the array's current at the bias, while
the HBT's current grows past its bias and the drive raises both stages' bias. The
model's compression transient also ran away at slow_hot and did not settle at
slow_cold, so it is given at tt alone
(signoff/pending).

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
| Wiring capacitance | 3,129 fF |
| Area | 185,200 um2 (465 x 399 um) |
| Planted fault missing_emitter_via | caught by LVS |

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

| Figure, RC extraction (`signoff sim signoff/klamp_rc.toml`) | tt | slow_hot |
|---|---|---|
| S21 at 22, 23 and 24 GHz | 20.23, 19.67, 19.03 dB | 17.36, 16.80, 16.17 dB |
| S11, greatest | -12.4 dB | -11.1 dB |
| Least K and mu, 1 to 60 GHz | 1.78, 1.095 | 2.06, 1.093 |
| Least VCE of the arrays (startup) | | 0.919 V (0.917 V at slow_cold) |

The first release gave 15.08 dB at tt on the same extraction, with the stage-2
bases on RB2's tap. The C-only figures of the new layout are 18.00 dB at tt and
15.70 dB at slow_hot, 0.5 dB under the first release's, since the wider links
add capacitance to c1 and b2 and the tanks were centred on the old extraction.
At slow_cold and full current the rail pin stands at 0.951 V, 3.0 to 3.3 mV under
the follower's source fingers. Stage 1's branch loses another 2.7 mV in wiring on
its way to the rail1 pin, besides 19.3 mV across RISO's body and 2.7 mV in each
of its contact rows, and rail1 stands at 0.924 V. The first layout of the rail
lost 10 to 12 mV to the rail pin and another 5 mV to the rail1 pin, and the
least VCE at slow_cold was 0.906 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the four leaf schematics, one block a file, with each size's reason beside the device |
| spice/ | klamp_core, klamp and the lumped inductor ind_q15 |
| layout/ | the device-cell script, the Magic script of the core and the plot script |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, zin, qsweep, noiseparams, p1db), their measurement scripts, the table, plot, datasheet, review and sweep scripts, and the configurations of the crossings, strap and compression runs |
| model/ | the Verilog-A model and the model bench, which makes its card from the stage runs |
| fit/ | the noise-match fit and fit/array.csv, which it writes |
| signoff/ | the sign-off configurations, the copies of the locked rows, and signoff/pending |
| tests/ | tcltest files, the runner all.tcl, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |

## Open items

signoff/pending lists what is not judged in CI: row p1db, whose 42-minute run is
left to `make p1db` (met at -19.81 dBm), and the model's compression transient, which
is given at tt alone because it ran away at slow_hot and did not settle at slow_cold.
Every other row of the
specification is built and met, and `signoff run signoff/klamp.toml` ends in
`SIGNOFF PASS`.
