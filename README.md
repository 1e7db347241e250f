# KLAMP

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path of a
line-of-sight microwave link. Two common-emitter stages of npn13G2 arrays give about
20.4 dB of gain and a 2 dB noise figure from 22 to 24 GHz. The input array is sized so
that its optimum source impedance at the minimum-noise current density lies near
50 ohm, so the noise match and the power match fall on the same point. The
collectors run from an on-chip rail of 0.99 to 1.36 V made by a high-voltage NMOS
50 ohm, and the input network holds the noise figure from a 50 ohm source within
0.1 dB of NFmin. The
collectors run from an on-chip rail of 0.9 to 1.35 V made by a high-voltage NMOS
follower, so KLAMP shares the 2.5 V baseband supply (2.25 to 2.75 V, -40 to 85 C)
while no HBT sees more than 1.35 V.

Every block is transistors on the schematic, and the core is not drawn yet. The
Verilog-A model, the compression run and the datasheet are also still to come (see
[Open items](#open-items)).
The four leaves are transistors on the schematic, and klamp_core is drawn by one
Magic script from the kit's device cells. The Verilog-A model, the compression run
and the datasheet are still to come (see [Open items](#open-items)).

![S-parameters, K and noise figure at tt](doc/klamp_tt.png)

The plot is from the first cut and was not redrawn after the rail and bias
rework (gnuplot was not at hand). S21 at tt has moved by less than 0.06 dB since.
The plot still shows the first cut (S21 peaking near 18 GHz) and is to be
redrawn with `make plots` on a machine with gnuplot.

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
              └──── RB1 ─────── lna_bias (two compensated mirrors) ── RB2
```

| Block | Form | Contents |
|---|---|---|
| lna_input | xschem | 22 npn13G2 (Nx=1) in parallel, CIN, de-Q RD1 across L1, wire loads |
| lna_second | xschem | C12, RS2, 12 npn13G2 (Nx=1), RF2 and CF2 shunt feedback, de-Q RD2 across L2, COUT, wire loads |
| lna_bias | xschem | a compensated mirror for each stage, fed from iref, RB1 into lb_in and RB2 into b2; each reference cascoded to its array's VCE from a copy of the rail's gate reference, with a common-gate PMOS tie whose gate follows a replica of the reference collectors |
| lna_rail | xschem | sg13_hv_nmos follower, divider to a stack of two hv NMOS diodes, 1 Mohm and 11 pF gate filter, 40 pF decoupling, RISO and CL1 for the stage-1 branch |
| lna_second | xschem | C12, RS2, 12 npn13G2 (Nx=1), RF2 and CF2 shunt feedback, de-Q RD2 across L2, COUT, ROUT (1 kohm from rfout to vss, output loss below the band), wire loads |
| lna_input | xschem | 22 npn13G2 (Nx=1) in parallel, CIN, de-Q RD1 across L1 |
| lna_second | xschem | C12, RS2, 12 npn13G2 (Nx=1), RF2 and CF2 shunt feedback, de-Q RD2 across L2, COUT |
| lna_bias | xschem | a compensated mirror for each stage, fed from iref, RB1 into lb_in and RB2 into b2 |
| lna_rail | xschem | sg13_hv_nmos follower, divider to a two-diode stack, 1 Mohm and 11 pF gate filter, 40 pF decoupling, RISO and CL1 for the stage-1 branch |
| klamp_core | SPICE | the four leaves wired together, the part to be drawn |
| klamp | SPICE | klamp_core with klamp_inductors: Lb 251 pH, Le 95 pH, L1 199 pH and L2 200 pH (ind_q15, a series-R model with q = 15 at 23 GHz) |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked on chip |
| rfout | output | RF output, 50 ohm, DC-blocked by COUT |
| vdd | supply | 2.5 V (2.25 to 2.75 V) |
| iref | input | bias reference, 0.657 mA pushed in by the bench, fixed over temperature; the pin sits at 1.27 to 1.48 V (at most 1.49 V with iref 10 % high) |
| vss | ground | |

## Results

All figures in this table are from the schematic, by `signoff run signoff/klamp.toml`
(the run of `make check`) before the core was drawn, at the five corners of the
specification: tt (2.5 V, 27 C),
slow_cold and slow_hot (ss with wcs passives and HBTs, 2.25 V, -40 and 85 C),
fast_cold and fast_hot (ff with bcs, 2.75 V, -40 and 85 C). Mismatch is 10
fixed-seed samples at tt and slow_hot. signoff/klamp.toml now judges its rows on
the extracted core, which has not yet had a whole run; the drawn core's own figures
are under [Layout](#layout). No figure is from a model yet.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21 at 23 GHz (gain_typ) | at least 15 dB | 21.12 dB | | |
| S21, 22 to 24 GHz (s21) | at least 15 dB | 20.65 dB | 18.03 dB | slow_hot |
| S21 under mismatch (s21_mismatch) | at least 15 dB | | 17.79 dB | slow_hot sample 1 |
| Noise figure, 22 to 24 GHz (nf) | at most 4.5 dB | 1.99 dB | 2.81 dB | slow_hot |
| Noise figure under mismatch (nf_mismatch) | at most 4.5 dB | | 2.85 dB | slow_hot sample 2 |
| Noise figure at 23 GHz (nf_23_typ, stretch) | at most 3.5 dB | 1.97 dB | | |
| S11, 22 to 24 GHz (s11) | at most -8 dB | -13.28 dB | -11.79 dB | fast_hot |
| Supply to output, 1 MHz to 1 GHz (supply_rejection) | at most -30 dB | -50.2 dB | -49.9 dB | slow_cold |
| Rollett K, 1 to 60 GHz (rollett_k) | above 1 | 1.355 | 1.170 | slow_cold |
| mu, 1 to 60 GHz (mu) | above 1 | 1.0012 | 1.0009 | fast_cold |
| Start-up settling (startup) | at most 200 us | 6.4 us | 16.5 us | fast_cold |
| Power (power, tt only) | at most 35 mW | 26.0 mW | | |
| Least VCE of the arrays (vce_min) | at least 0.85 V | 1.134 V | 0.946 V | slow_hot |
| Greatest VCE of any npn13G2 (vce_max) | at most 1.5 V | 1.157 V | 1.343 V | fast_hot |
| Kick, late envelope over peak (kick) | at most 0.01 | 0.0017 | 0.0020 | slow_cold |
| Kick, envelope growth per window (kick_growth) | at most 1 | 0.83 | 0.86 | fast_cold |
| Model S21 against the transistors (model_s21) | within 0.5 dB | not built | | |
| Input P1dB (p1db, stretch) | at least -20 dBm | not built | | |

K and mu are the worse of two runs, one with ind_q15 as it is and one with the
inductors' Q held at 15 at 10 GHz. The kick rows come from a 5 ps pulse at rfin and
one into the rail, watched for 40 ns on rail, c1, c2 and rfout. The design notes
give the stage currents, rail voltages, the crossing runs, the power sweep and the
review runs. The planted fault le_ten_times (Le entered as 950 pH) is caught by row
s11 at all five corners (S11 of -4.20 to -3.31 dB).
| S21 at 23 GHz (gain_typ) | at least 15 dB | 20.43 dB | | |
| S21, 22 to 24 GHz (s21) | at least 15 dB | 20.05 dB | 17.47 dB | slow_hot |
| S21 under mismatch (s21_mismatch) | at least 15 dB | | 17.22 dB | slow_hot sample 1 |
| Noise figure, 22 to 24 GHz (nf) | at most 4.5 dB | 2.03 dB | 2.89 dB | slow_hot |
| Noise figure under mismatch (nf_mismatch) | at most 4.5 dB | | 2.92 dB | slow_hot sample 1 |
| Noise figure at 23 GHz (nf_23_typ, stretch) | at most 3.5 dB | 2.01 dB | | |
| S11, 22 to 24 GHz (s11) | at most -8 dB | -13.58 dB | -11.94 dB | slow_hot |
| Supply to output, 1 MHz to 1 GHz (supply_rejection) | at most -30 dB | -57.9 dB | -57.4 dB | slow_cold |
| Rollett K, 1 to 60 GHz (rollett_k) | above 1 | 1.329 | 1.155 | slow_cold |
| mu, 1 to 60 GHz (mu) | above 1 | 1.0860 | 1.0699 | slow_cold |
| Start-up settling (startup) | at most 200 us | 6.4 us | 15.8 us | fast_cold |
| Power (power, tt only) | at most 35 mW | 26.4 mW | | |
| Least VCE of the arrays (vce_min) | at least 0.85 V | 1.092 V | 0.875 V | slow_hot |
| Greatest VCE of any npn13G2 (vce_max) | at most 1.5 V | 1.121 V | 1.341 V | fast_cold |
| Kick, late envelope over peak (kick) | at most 0.01 | 0.0030 | 0.0031 | slow_cold |
| Kick, envelope growth per window (kick_growth) | at most 1 | 0.88 | 0.90 | fast_cold |
| Model S21 against the transistors (model_s21) | within 0.5 dB | not built | | |
| Input P1dB (p1db, stretch) | at least -20 dBm | not built | | |

K and mu are the worse of two runs, one with ind_q15 as it is (q = 15 at 23 GHz)
and one with q = 50 at 23 GHz, which stands in for a drawn spiral below the band.
`make qsweep` runs q from 10 to 50 at every corner, and its least K is 1.155 and
least mu 1.070, both at slow_cold with q = 50. At tt S21 peaks at 20.75 GHz
(20.84 dB) and S11 is deepest at 23.75 GHz, about 3 % above the band centre to
leave room for the layout's capacitance. The kick rows come from a 5 ps pulse at
rfin and one into the rail, watched for 40 ns on rail, c1, c2 and rfout. The
design notes give the stage currents, rail voltages, noise parameters and the
review runs.

## Layout

![Drawn core](doc/klamp_core_layout.png)

layout/pcells.py reads the leaf netlists and writes one flattened KLayout PCell of
every device variant to build/layout/devices.gds, with a table of their sizes and
pins. layout/klamp_core.tcl places them with Magic and writes build/klamp_core.gds,
so a leaf resized on the schematic needs no layout edit unless a device is added.

- The RF path runs left to right: rfin, CIN, the 22 input devices, C12 and CF2, the
  12 output devices, COUT and rfout, with ROUT under the rfout tab. Each array is
  one row at a pitch of 7.1 um with a base strap below it and a collector strap
  above it on TopMetal1 and an emitter strap over it on TopMetal2, and every device
  has the same stubs.
- QR1 and QR2 sit at the ends of their rows.
- The rail strap is the top edge and the vss strap runs under both rows. Below the
  vss strap come ten bias tracks on Metal3 (t, br, cr and top of each reference,
  gt and vcas), then row D with the cascodes MC1 and MC2, the PMOS ties MT1 and MT2
  and their caps CF1 and CF2, then row A with CT1 and the rail decoupling caps.
  Row B on the bottom edge holds the follower, the gate filter, the divider and its
  diode stack, the cascode gate reference beside it, MPR, MCR and RSR above them,
  the mirror ties and CT2. A TopMetal1 riser on the right edge brings the rail up.
- Every PMOS cell carries its own NWell with an ntap tied to its source, because
  MT1, MT2 and MPR each have the body on their own source. Every NMOS has a
  substrate tie along it, since the deck wants a tie within 20 um (LU.b).
- The extraction simulates every finger as a PSP instance, so the large NMOS have
  wide fingers: M1 60 of 80 um, MC1 8 of 14 um and MC2 16 of 12 um. The extracted
  core holds 101 MOS instances, and the kick bench takes about 80 s at tt.
- M1 is three cells of 20 fingers side by side, with substrate ties between them,
  above and below, so no part of a finger is more than 20 um from a tie. Its rail
  bus runs along the top, stacked up to TopMetal1, and one tab joins it to the
  first decoupling cap.
- The inductor pins are on the edge where each spiral will sit: lb_in, b1, e1 and
  vss on the left, c1 and rail1 on the top beside C12, c2 and rail on the right.

| Check | Result |
|---|---|
| DRC (kit deck) | no errors |
| LVS | match, 81 devices |
| S21, 22 to 24 GHz, extracted core | 18.00 dB at tt, 15.65 dB at slow_hot, 20.36 dB at fast_cold |
| Wiring capacitance | 2,715 fF |
| Area | 186,300 um2 (465 x 401 um) |

The figures are from `signoff run signoff/klamp_core.toml` (bench sparam, C-only
extraction). Wire resistance is not extracted. Estimated from sheet resistance and
squares, the base and emitter feeds add about 1.3 and 0.45 ohm to the input array
and 1.4 and 0.23 ohm to the output array. With those and the collector feeds added
to the schematic as lumped resistors, S21 drops by 0.9 dB and the noise figure
rises by 0.25 to 0.3 dB (sparam and noise benches at tt and slow_hot on the
previous leaf netlists, a scratch run not kept in the project), so the extracted
S21 overstates the drawn core by about that much. The array straps have not
changed since; the c1 riser is 14 um longer because C12 grew, which adds about
0.04 ohm.
extraction) on the core before the retune for the drawn core. Wire resistance is
not extracted. `make straps` writes copies of the leaf netlists with the hand
estimates of the strap resistance inserted (benches/straps.tcl keeps them in one
table with their sheet resistance and squares) and runs the sparam and noise
benches on them at tt and slow_hot. On the retuned schematic they cost 1.0 dB of
S21 and 0.27 to 0.33 dB of noise figure:

| Figure (schematic, `make straps`) | tt | tt with straps | slow_hot | slow_hot with straps |
|---|---|---|---|---|
| least S21, 22 to 24 GHz | 20.30 dB | 19.31 dB | 17.79 dB | 16.83 dB |
| greatest S11 | -9.27 dB | -10.77 dB | -8.29 dB | -9.64 dB |
| greatest NF | 2.02 dB | 2.29 dB | 2.87 dB | 3.20 dB |

The inductors and RD1 were retuned for the drawn core on the schematic with the
first extraction's wire capacitance added. The bare schematic therefore peaks
near 22.5 GHz and its S11 is at worst -8.29 dB (slow_hot). The design notes give
the figures with the capacitance and the straps.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the leaves and prints S21, S11 and NF at 22, 23 and 24 GHz, the least K and mu, and the power, from `signoff sim` runs at tt |
| `make check` | the test command, run by CI: netlists, `make test`, `make layout`, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make test` | the tcltest suite, ending in a line `N passed, N failed`, non-zero on a failure |
| `make fit` | reruns the noise-match fit and rewrites fit/array.csv |
| `make review` | comparison runs of the design review (noise with RB1 noiseless, stage 1's Zin with and without its load, S-parameters at slow_hot) |
| `make powersweep` | S21 at slow_hot, noise figure and power at tt with iref from 0.6 to 1.0 times its value (`iref_scale` in spice/klamp.spice), one line a scale |
| `make straps` | S21, S11 and NF at tt and slow_hot with and without the estimated strap resistors, from benches/straps.toml, outside CI |
| `make crossings` | sparam, noise and startup at the crossings of the specification's ranges, from benches/crossings.toml, outside CI; prints every figure and signoff's verdicts |
| `make qsweep` | least K and mu from 1 to 60 GHz at every corner for inductor q of 10, 15, 20, 30, 40 and 50 at 23 GHz |
| `make noiseparams` | the whole amplifier's NFmin, Rn, Zopt and Gamma_opt at 23 GHz beside Zin and S11, at tt and slow_hot, fitted by the solver of the noise fit |
| `make plots` | rewrites doc/klamp_tt.png (needs gnuplot) |
| `make layout` | builds the device cells and build/klamp_core.gds (needs Magic and KLayout's Python as `$PYTHON_EXE`) |
| `make layout-plot` | rewrites doc/klamp_core_layout.png from the GDS |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows or
parts are still listed in signoff/pending, the run ends in `SIGNOFF OPEN`, which
`make check` accepts and prints along with the list; `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails it.

## Tools

- ngspice 45 (the benches use its `.sp` analysis and the kit's OSDI models)
- xschem, with the kit's xschemrc, to netlist the leaves
- the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2)
- Tcl 8.6 with tcltest and tcllib (math::linearalgebra for the fit)
- `signoff`, the sign-off command of this machine; its last line decides
- Magic 8.3 with the kit's magicrc, and KLayout's Python module, for the layout
- gnuplot, for `make plots` only

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the four leaf schematics, one block a file, with each size's reason beside the device |
| spice/ | klamp_core, klamp and the lumped inductor ind_q15 |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, zin), their measurement scripts (ring.tcl and settle.tcl, which share wrdata.tcl), table, plot, review, power sweep and crossing scripts, and the crossings configuration |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, zin, qsweep, noiseparams), their measurement scripts (ring.tcl and settle.tcl, which share wrdata.tcl, qsweep.tcl and noiseparams.tcl), and table, plot and review scripts |
| layout/ | the device-cell script, the Magic script of the core and the plot script |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, zin), their measurement scripts (ring.tcl and settle.tcl, which share wrdata.tcl), and table, plot and review scripts |
| fit/ | the noise-match fit and fit/array.csv, which it writes |
| signoff/ | the sign-off configuration, the copy of the locked rows, and signoff/pending |
| tests/ | tcltest files, the runner all.tcl, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, plot |

## Open items

signoff/pending lists every row not met and every part not built: the Verilog-A
model and row model_s21, the compression run (stretch row p1db), the drawn and
extracted core, the planted faults of the model and the layout, and the datasheet.
model and row model_s21, the compression run (stretch row p1db), the crossing
runs, two of the three planted faults and the datasheet.
