# KLAMP

KLAMP is a 23 GHz low-noise amplifier IP on IHP SG13G2 for the receive path of a
line-of-sight microwave link. Two common-emitter stages of npn13G2 arrays give about
21 dB of gain and a 2 dB noise figure from 22 to 24 GHz. The input array is sized so
that its optimum source impedance at the minimum-noise current density lies near
50 ohm, so the noise match and the power match fall on the same point. The
collectors run from an on-chip rail of 0.9 to 1.35 V made by a high-voltage NMOS
follower, so KLAMP shares the 2.5 V baseband supply (2.25 to 2.75 V, -40 to 85 C)
while no HBT sees more than 1.34 V.

The four leaves are transistors on the schematic, and klamp_core is drawn by one
Magic script from the kit's device cells. The Verilog-A model, the compression run
and the datasheet are still to come (see [Open items](#open-items)).

![S-parameters, K and noise figure at tt](doc/klamp_tt.png)

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────────────────┐
       lna_rail: hv NMOS follower, gate RC near 10 kHz, 40 pF      │ iref
       ├─ rail ───────────────────────────────┬──────────┐         │
       └─ RISO 5 ohm ─ rail1 (2 pF) ─┐        L2       RD2         │
                                     L1 ∥ RD1 │          │         │
 rfin ─ CIN ─ lb_in ─ Lb ─ b1 ─ Q1 x22 ─ c1 ─ C12 ─ RS2 ─ b2 ─ Q2 x12 ─ c2 ─ COUT ─ rfout
              │                   │                      │  └ RF2, CF2 ┘
              │                   Le ─ vss               │
              └──── RB1 ─────── lna_bias (two compensated mirrors) ── RB2
```

| Block | Form | Contents |
|---|---|---|
| lna_input | xschem | 22 npn13G2 (Nx=1) in parallel, CIN, de-Q RD1 across L1 |
| lna_second | xschem | C12, RS2, 12 npn13G2 (Nx=1), RF2 and CF2 shunt feedback, de-Q RD2 across L2, COUT |
| lna_bias | xschem | a compensated mirror for each stage, fed from iref, RB1 into lb_in and RB2 into b2 |
| lna_rail | xschem | sg13_hv_nmos follower, divider to a two-diode stack, 1 Mohm and 11 pF gate filter, 40 pF decoupling, RISO and CL1 for the stage-1 branch |
| klamp_core | SPICE | the four leaves wired together, the part to be drawn |
| klamp | SPICE | klamp_core with klamp_inductors: Lb 126 pH, Le 95 pH, L1 245 pH and L2 346 pH (ind_q15, Q = 15 at 23 GHz) |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked on chip |
| rfout | output | RF output, 50 ohm, DC-blocked by COUT |
| vdd | supply | 2.5 V (2.25 to 2.75 V) |
| iref | input | bias reference, 0.657 mA pushed in by the bench, fixed over temperature |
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
| S21 at 23 GHz (gain_typ) | at least 15 dB | 21.17 dB | | |
| S21, 22 to 24 GHz (s21) | at least 15 dB | 20.70 dB | 17.95 dB | slow_hot |
| S21 under mismatch (s21_mismatch) | at least 15 dB | | 17.45 dB | slow_hot sample 3 |
| Noise figure, 22 to 24 GHz (nf) | at most 4.5 dB | 1.99 dB | 2.81 dB | slow_hot |
| Noise figure under mismatch (nf_mismatch) | at most 4.5 dB | | 2.86 dB | slow_hot sample 9 |
| Noise figure at 23 GHz (nf_23_typ, stretch) | at most 3.5 dB | 1.97 dB | | |
| S11, 22 to 24 GHz (s11) | at most -8 dB | -13.48 dB | -12.00 dB | slow_hot |
| Supply to output, 1 MHz to 1 GHz (supply_rejection) | at most -30 dB | -50.3 dB | -49.9 dB | slow_cold |
| Rollett K, 1 to 60 GHz (rollett_k) | above 1 | 1.353 | 1.171 | slow_cold |
| mu, 1 to 60 GHz (mu) | above 1 | 1.0012 | 1.0009 | fast_cold |
| Start-up settling (startup) | at most 200 us | 6.5 us | 16.2 us | fast_cold |
| Power (power, tt only) | at most 35 mW | 26.4 mW | | |
| Least VCE of the arrays (vce_min) | at least 0.85 V | 1.091 V | 0.874 V | slow_hot |
| Greatest VCE of any npn13G2 (vce_max) | at most 1.5 V | 1.115 V | 1.335 V | fast_cold |
| Kick, late envelope over peak (kick) | at most 0.01 | 0.0016 | 0.0019 | slow_cold |
| Kick, envelope growth per window (kick_growth) | at most 1 | 0.82 | 0.85 | fast_cold |
| Model S21 against the transistors (model_s21) | within 0.5 dB | not built | | |
| Input P1dB (p1db, stretch) | at least -20 dBm | not built | | |

K and mu are the worse of two runs, one with ind_q15 as it is and one with the
inductors' Q held at 15 at 10 GHz. The kick rows come from a 5 ps pulse at rfin and
one into the rail, watched for 40 ns on rail, c1, c2 and rfout. The design notes
give the stage currents, rail voltages and the review runs.

## Layout

![Drawn core](doc/klamp_core_layout.png)

layout/pcells.py reads the leaf netlists and writes one flattened KLayout PCell of
every device variant to build/layout/devices.gds, with a table of their sizes and
pins. layout/klamp_core.tcl places them with Magic and writes build/klamp_core.gds,
so a leaf resized on the schematic needs no layout edit unless a device is added.

- The RF path runs left to right: rfin, CIN, the 22 input devices, C12 and CF2, the
  12 output devices, COUT and rfout. Each array is one row at a pitch of 7.1 um
  with a base strap below it and a collector strap above it on TopMetal1 and an
  emitter strap over it on TopMetal2, and every device has the same stubs.
- QR1 and QR2 sit at the ends of their rows.
- The rail strap is the top edge and the vss strap runs under both rows. The
  follower, the gate filter, the divider, the bias and the rail decoupling sit
  below the vss strap, and a TopMetal1 riser on the right edge brings the rail up.
- The inductor pins are on the edge where each spiral will sit: lb_in, b1, e1 and
  vss on the left, c1 and rail1 on the top beside C12, c2 and rail on the right.

| Check | Result |
|---|---|
| DRC (kit deck) | no errors |
| LVS | match |
| S21, 22 to 24 GHz, extracted core | 18.45 dB at tt, 15.82 dB at slow_hot, 21.31 dB at fast_cold |
| Area | 157,300 um2 (465 x 339 um) |

The figures are from `signoff run signoff/klamp_core.toml` (bench sparam, C-only
extraction). Wire resistance is not extracted. Estimated from sheet resistance and
squares, the base and emitter feeds add about 1.3 and 0.45 ohm to the input array
and 1.4 and 0.23 ohm to the output array. With those and the collector feeds added
to the schematic as lumped resistors, S21 drops by 0.9 dB and the noise figure
rises by 0.25 to 0.3 dB (sparam and noise benches at tt and slow_hot, a scratch run
not kept in the project), so the extracted S21 overstates the drawn core by about
that much.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the leaves and prints S21, S11 and NF at 22, 23 and 24 GHz, the least K and mu, and the power, from `signoff sim` runs at tt |
| `make check` | the test command, run by CI: netlists, `make test`, `make layout`, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make test` | the tcltest suite, ending in a line `N passed, N failed`, non-zero on a failure |
| `make fit` | reruns the noise-match fit and rewrites fit/array.csv |
| `make review` | comparison runs of the design review (noise with RB1 noiseless, stage 1's Zin with and without its load, S-parameters at slow_hot) |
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
| layout/ | the device-cell script, the Magic script of the core and the plot script |
| benches/ | ngspice decks (sparam, noise, supply, startup, kick, zin), their measurement scripts (ring.tcl and settle.tcl, which share wrdata.tcl), and table, plot and review scripts |
| fit/ | the noise-match fit and fit/array.csv, which it writes |
| signoff/ | the sign-off configuration, the copy of the locked rows, and signoff/pending |
| tests/ | tcltest files, the runner all.tcl, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, plot |

## Open items

signoff/pending lists every row not met and every part not built: the Verilog-A
model and row model_s21, the compression run (stretch row p1db), the crossing
runs, two of the three planted faults and the datasheet.
