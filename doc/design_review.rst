Design review
=============

The plan was reviewed before design work, and later sets of cases were
worked through the first cut and through the rework of its rail and bias.
Each finding below gives the failing case, its severity, what was done and the
test or run that covers it. A failing case quotes the design as it was found,
mostly the first cut's schematic. The fixes and the rows and runs named are on
the extracted core at the five corners of the specification unless they say
otherwise, and the design notes give their figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The textbook Le and Lb ignore the Miller effect of Cmu against a
       stage gain near 14, so Zin lands near 25 + j70 ohm and S11 near -3 dB.
     - high
     - N1 comes from the fit alone. Le, Lb, L1, C12 and stage 2 were sized
       together on the whole amplifier (first cut Le 95 pH and Lb 126 pH,
       now 95 and 251 pH).
     - row s11 at every corner; bench zin (stage 1 Zin with and without its
       load) and ``make review``
   * - R2
     - A diode reference with the ballast on the array side only leaves
       Ic = n iref exp(-Ib Rb / VT), so stage gm moves by about 4 dB over
       beta.
     - high
     - Each reference has an rppd of N times Rb, plus N(N+1)VT/Istage, in its
       collector-to-base tie, and runs at its array's current density and,
       through a cascode, near its array's VCE.
     - ic1_ma and ic2_ma from the startup bench at all five corners
   * - R3
     - Rb1 at b1 sees 50 + j70 ohm behind Lb and cannot meet both its noise
       and its drop bound.
     - medium
     - Rb1 (2.2 kohm) feeds lb_in, ahead of Lb.
     - row nf; ``make review`` runs noise at tt with RB1 made noiseless
   * - R4
     - A plain divider puts the rail at 1.5 to 1.6 V at the fast corners,
       above vce_max and BVceo.
     - high
     - The follower's gate reference is a divider to two diode-connected
       sg13_hv_nmos, which track M1's VGS over process and temperature (two
       npn13G2 in the first cut).
     - rows vce_min and vce_max, with rail_v, at every corner
   * - R5
     - The gain budget does not close at slow_hot (11 to 14.6 dB).
     - high
     - Stage 2 runs 12 devices at 5 mA, the tanks were tuned with both
       stages in place, and the sparam bench runs at slow_hot.
     - rows s21 and s21_mismatch at slow_hot; the slow_hot run in
       ``make review``
   * - R6
     - A 1 Mohm divider string has a Thevenin resistance of 50 to 90 kohm, so
       16 pF gives 110 to 200 kHz, not 10 kHz.
     - medium
     - A divider (100 kohm in the first cut, 64 kohm now) feeds a separate
       1 Mohm rppd into 11 pF of cap_cmim, which with the follower's gate
       makes about 16 pF.
     - gate_corner_khz from the supply bench; row supply_rejection
   * - R7
     - The noise fit solves singular impedance sets and accepts negative Rn
       or Gopt squared, and a domain error escapes as the message.
     - medium
     - A fixed set with no four points on one circle, admittances normalised
       to 20 mS, a condition-number bound and the physical checks.
     - tcltest cases of four real impedances, one circle and a non-physical
       set (tests/fit.test)
   * - R8
     - Both planned known answers have Bopt = 0, so a sign slip in Bs or Bopt
       passes and writes the conjugate of Zopt.
     - medium
     - The attenuator behind +jX0 and behind -jX0, with all four noise
       parameters checked.
     - tests/fit.test
   * - R9
     - A unilateral model built from separate stage runs misses model_s21,
       since stage 1's Zin moves 4 dB of mismatch with its load.
     - medium
     - Bilateral two-ports from each stage's own run, cut at c1 and
       cascaded there, so the model sees stage 1's load as it is. The model follows the
       transistors' S21 at 23 GHz within 0.07 dB at every corner.
     - row model_s21 at every corner (the model bench)
   * - R10
     - ind_q15 has a Q of 6.5 at 10 GHz, which alone can hold K above 1, and
       K and mu cannot see internal loops.
     - medium
     - The sparam bench reruns K and mu with low-loss inductors and prints
       the worse (Q = 50 at 23 GHz since case T1); the kick bench pulses rfin
       and the rail.
     - rows rollett_k, mu, kick and kick_growth at every corner
   * - R11
     - The start-up ramp begins at zero current, where HBT self-heating can
       stall ngspice and void the bias rows.
     - medium
     - The ramp was run at all five corners first. It converged everywhere,
       so no self-heating switch was needed.
     - the startup bench at all five corners
   * - R12
     - At 3 mA a stage, -20 dBm in asks for more swing at c2 than the rail
       allows.
     - medium (stretch)
     - Stage 2 runs 5 mA. The transistors' input P1dB is -19.81 dBm at tt,
       with stage 2 compressing first and stage 1's emitter current
       swinging by 0.33 of its bias at that point. c2 swings by 0.35 V
       and dips to 0.77 V, inside the rail.
     - row p1db by ``make p1db`` (42 minutes, outside CI), which also
       prints stage 1's swing

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A pulse at rfin excites a weakly coupled internal loop weakly. A mode
       that starts at 0.1 % of the peak and grows with a 2 ns time constant
       is still under 0.01 at 3 ns, so a 3 ns kick passes an oscillator.
     - high
     - The kick bench also injects a current pulse into the rail, watches
       rail, c1, c2 and rfout, runs 40 ns, and a second row requires the
       envelope of the last window to be smaller than the one before it.
     - rows kick and kick_growth at every corner; the growing-signal cases
       in tests/measure.test
   * - S2
     - Once the core is extracted, the model's stage runs still come from the
       leaf schematics without their wire loads, so the model's c1 tank sits
       about 6 % high and model_s21 misses by some 1.2 dB.
     - high
     - Not built yet. The rule is in the description of the model on the
       pending list: the stage runs add the extracted core's node and
       coupling capacitances at each corner, c1 once, outside the LVS
       netlist.
     - row model_s21, pending with the model

Third review
------------

The first cut's schematic, benches and sign-off results were read again, and
runs outside the project checked them. The noise bench's NF agreed with an
independent computation at all five corners. These cases needed work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With the same series-R inductors at q = 50, K falls to 0.61 at 3.8 GHz
       at fast_cold. The q = 15 model has a Q of 2.6 at 4 GHz, which any drawn
       spiral beats, so the first cut was stable only through the model's
       loss below the band. The rerun of R10 at 10 GHz did not show it.
     - high
     - ROUT (1 kohm) from rfout to vss gives the output loss below the band,
       where COUT's reactance leaves c2 otherwise almost unloaded. The sparam
       bench reruns with q = 50 at 23 GHz and prints the worse of both runs.
     - rows rollett_k and mu at every corner; ``make qsweep`` (q from 10 to
       50 at every corner)
   * - T2
     - S21 peaks near 18 GHz and S11 is deepest near 27 GHz, so the band sits
       on the falling slope of the gain, and the layout's capacitance will
       pull both lower.
     - medium
     - Retuned with staggered tanks on the schematic, then Lb, L1, L2 and RD1
       again for the drawn core. On the extracted core S21 at tt peaks at
       21 GHz, with 22 and 24 GHz within 0.9 dB of the peak. S11's broad
       minimum lies at 24.25 GHz, 1 % above the band.
     - sparam bench at tt; design targets in the design notes
   * - T3
     - The whole amplifier's Zopt is 40 + j28 ohm while Zin is 36 + j1 ohm,
       so a 50 ohm source costs 0.23 dB over NFmin.
     - medium
     - Lb and CIN retuned with the rest of the amplifier. On the extracted
       core a 50 ohm source costs 0.16 dB over NFmin and \|Gamma_opt -
       S11*\| is 0.31, so neither target is met. A lossless input network
       cannot change the distance, and the Miller shift that sets it costs
       more noise to reduce than it gives back (design notes, Noise and
       power match).
     - ``make noiseparams`` at tt and slow_hot
   * - T4
     - vce_min is 0.874 V at slow_hot, 24 mV above its limit before any
       wiring drop, while vce_max keeps 165 mV to its own.
     - medium
     - The follower's gate divider now ends on two diode-connected hv NMOS,
       which track the follower's VGS over process and temperature, so the
       rail spans 0.98 to 1.35 V. The arrays hold 0.938 to 1.340 V.
     - rows vce_min and vce_max at every corner; the crossing runs
   * - T5
     - Stage 2 runs +6.0 % at fast_cold against the 5 % target, because the
       references sit at VCE = VBE and the arrays near 1.3 V.
     - low
     - Each reference is cascoded by an hv NMOS whose gate copies the rail's
       gate reference, so it sits within 0.06 V of its array's VCE. Both
       stage currents hold within -2.0 to +2.0 % of tt.
     - ic1_ma and ic2_ma from the startup bench at every corner
   * - T6
     - lna_input and lna_second are rows of devices joined by labels only.
     - low
     - Both redrawn with wires, the signal left to right, the rail above and
       vss below. The redraw left both netlists unchanged.
     - ``make netlist`` and a diff of build/ against the previous netlists

Review of the rail and bias rework
----------------------------------

The cascoded references and the new rail stack change the bias
architecture, so they were reviewed against the specification before the
layout took them. Each case was worked on the schematic at the corners and
crossings, with scratch decks outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - An lv NMOS diode between each cascode drain and the compensation tie
       put the iref pin at 1.947 V at slow_hot (2.011 V with iref +10 %), so
       a 100/1 um hv PMOS mirror from a 2.25 V vdd lost 11.9 % of iref and
       both stage currents fell 12 %.
     - high
     - The diodes gave way to a common-gate lv PMOS tie whose gate follows a
       replica of the reference collectors, so each cascode drain sits just
       above its reference. The pin now sits at 1.27 to 1.48 V, and the same
       mirror loses 0.9 % at slow_hot.
     - iref pin voltage in the design notes; a scratch run with a PMOS mirror
       at every corner
   * - B2
     - The startup bench drove the full iref from t = 0 while vdd ramped, so
       the pin rose to 4.3 to 5.5 V, a sequence that a real source on vdd
       cannot make.
     - low
     - iref ramps with vdd in the startup bench.
     - row startup at every corner
   * - B3
     - Six of ten mismatch seeds stopped the startup transient at fast_cold
       with "Timestep too small" in QR2.
     - low
     - With the PMOS tie all ten finish. No row runs the startup bench under
       mismatch.
     - a scratch mismatch run at fast_cold
   * - B4
     - With vdd up before iref, the unloaded rail drives the references far
       above 1.5 V of VCE and the cascode gates above vdd.
     - medium
     - The datasheet requires iref whenever vdd is up.
     - Operating conditions of the datasheet
   * - B5
     - Figures in the notes were off: the references sit 0.073 to 0.118 V
       below their arrays at the fast corners, and the rail divider draws
       5.5 to 16.5 uA.
     - low
     - The notes give the figures of the PMOS-tie design on the extracted
       core: the references sit 24 to 52 mV under their arrays at the fast
       corners and up to 42 mV over them at slow_hot, and the divider draws
       5.5 to 16.5 uA.
     - design notes

Review of the second release
----------------------------

The plan for the second release (wire resistance in the sign-off, physical
inductors, the gain reserve and an on-chip temperature-compensated
reference) was reviewed by hand from the kit's model cards and resistor
data. W1 and W2 are the cases that started that work, found by runs of the
first release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The first release's layout extracted with wire resistance gives S21
       of 15.1 dB at tt and 12.5 dB at slow_hot (12.4 dB under mismatch)
       and NF 4.35 dB at slow_hot. Magic attached the 12 stage-2 bases at
       RB2's tap, so RB2's via stack (about 14 ohm) sat in the RF path, and
       the link from C12 to RS2 was 3.75 ohm.
     - high
     - signoff/klamp_rc.toml judges the RF rows on the RC extraction. The RF
       path was redrawn on the top metals with via arrays, RB2 joins b2 at
       the RF node through its own resistor, and a label at RS2's output
       makes that node the one the devices land on. The gain lost to the
       remaining wiring and the straps was bought back with the inductors,
       RF2 and the tanks' centring.
     - rows s21, nf, s11, vce_min, s21_mismatch and nf_mismatch of
       klamp_rc.toml at every corner
   * - W2
     - Stage 1's current rests on Le's DC resistance, which sits in the
       array's emitter but not in QR1's: the first release's 0.92 ohm cut
       stage 1 by 6 % at tt and 11 % at fast_cold against a spiral near
       0.2 ohm.
     - medium
     - QR1's emitter returns through e1 with the array's, so Le's drop
       appears in both and leaves the ratio. Stage 1 moves 0.02 % at tt and
       0.17 % at fast_cold for Le from 0 to 1 ohm on the schematic.
     - project row le_bias (at most 3 %) in klamp.toml and klamp_rc.toml at
       every corner
   * - D1
     - A delta-VBE reference's current is VT ln N / R, and every resistor of
       the kit is high at wcs, the resistor corner of slow_hot. Against tt,
       slow_hot runs 1.07 (rppd), 0.89 (rsil) or 1.09 (rhigh) times the
       current instead of an ideal PTAT source's 1.19, and fast_hot 1.31 to
       1.82 times. Scaled to 17.5 mW at tt, slow_hot falls to about 14.7 dB.
     - high
     - Not built yet. The reference will be sized at slow_hot with wcs
       resistors, resistor types compared with the reference itself in
       place, 17.5 mW held as an aim that the gain reserve decides, and
       power given at every corner.
     - rows s21 and s21_mismatch of klamp.toml and klamp_rc.toml at
       slow_hot, once the reference exists
   * - D2
     - The external mode was to be judged on S21 and NF alone, yet its fixed
       current runs 1.40 and 1.15 times the internal one at slow_cold and
       fast_cold, about 1.5 and 0.6 dB more gain where K was once 0.61.
     - high
     - Not built yet. Project rows in the external mode will hold s21, nf,
       s11, supply_rejection, rollett_k, mu, kick, vce_min and vce_max at
       every corner.
     - those project rows, once the reference exists
   * - D3
     - The rail sits near 0.95 to 0.98 V at slow_cold and the first release's
       rail and rail1 wiring drops about 50 mV on the RC extraction, so the
       arrays' VCE target of 0.90 V had no room. Raising the divider moves
       the fast corners two to three times as far toward 1.5 V.
     - medium
     - The follower's fingers, the rail strap and the risers are drawn on
       the top metals. The wiring drops 3.3 mV to the rail pin and about 6 mV
       to the rail1 pin besides RISO and its contacts, and L1's and Le's DC
       resistance fell with the spirals. The least VCE on the RC extraction
       is 0.917 V at slow_cold.
     - row vce_min of klamp_rc.toml at every corner
   * - D4
     - signoff removes pending rows under which nothing fails, so a 'tool:'
       row could not carry the straps' margin, and the NF target left the
       straps' noise out.
     - medium
     - The straps that end at core pins (b1, e1, c1, c2) are series
       resistors in klamp_inductors, switched on by klamp_rc alone, so the
       locked rows judge S21 and NF with them. Stage 2's base and emitter
       straps stay hand estimates in a 'tool:' row with their cost.
     - rows s21, nf and their mismatch rows of klamp_rc.toml; the 'tool:'
       row of signoff/pending
   * - D5
     - A start-up branch that injects current while the loop is off would run
       for as long as ref_ext holds the loop off, at full gate drive. No run
       switched ref_ext while powered and reference_startup read one ramp of
       two.
     - medium
     - Not built yet. The branch will be disabled by ref_ext, lna_ref's
       supply printed in the external mode, a run will switch ref_ext both
       ways while powered, and reference_startup will be the lesser over both
       ramps.
     - row reference_startup (pending) and the planted fault without the
       start-up branch, once the reference exists
   * - D6
     - The 0.657 mA copy made PTAT with rppd is 0.86 mA at fast_hot, so the
       bias reaches 1.07 mA with the reference's 0.2 mA, and the stage
       currents can no longer hold within 5 % over corners. The gate filter
       was given as 16 pF in one place and 11 pF in another.
     - low
     - The bias budget will be stated per corner (1 mA at tt, 1.3 mA at
       fast_hot) with a table of stage currents against the law. The gate
       capacitance reads 11 pF of cap_cmim plus the follower's gate
       throughout.
     - the design notes' bias table, once the reference exists
