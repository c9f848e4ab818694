.. ------------------------------------------------------------------------------------------------
.. design_review.rst    review findings, their fixes and the runs that cover them
.. ------------------------------------------------------------------------------------------------

==============================
Kasel design review
==============================

1. Scope
========

The plan was reviewed seven times: the plan itself (R1 to R13), a second reading of it (C1, C2),
the first circuit (S1 to S12), the revised plan (T1 to T5), the floorplan of the drawn core (F1
to F8), the bank's placement after the model bench (P1 to P4), the drawn core (V1 to V13) and the
release revision of the plan (W3 to W5). Each finding is listed below
with the case that fails, its severity, the fix or the reason for none, and the test or run that
covers it with its result.

Unless a row says otherwise, results come from the extracted core (kasel_core and
kasel_core_open extracted by Magic with parasitics "c", the other blocks as schematics) in
the sign-off run ``signoff run signoff/kasel.toml`` that `.ci/run` made on a clean clone at commit
10fc705 (the full run). Figures from earlier circuits are marked as such. Severity is high when a locked
row or the function fails, medium when a figure or a method is biased, low when only the documents
or the form are affected.

2. Plan review (R1 to R13)
==========================

The findings of the plan's review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The DC-coupled complementary stack does not fit in 1.62 V: at slow_cold the tail is left
       in triode.
     - high
     - PMOS gates AC-coupled and biased at V_G. V_G comes from a pair-replica diode, so VTOP
       tracks the tail's saturation edge.
     - startup prints tail_margin_v. Full run: tail_margin_v 0.066 V (slow_cold) to 0.201 V
       (fast_hot) at the DC point. The margin in oscillation is not measured (V6).
   * - R2
     - The bank's off plates, pulled to VDD through p+, forward-bias on each peak.
     - high
     - n+ devices only on the plates. Off plates are clamped by followers from VDD gated by the
       rail and held by sinks gated by the rail, on plates pulled down by devices gated by G.
     - Rows plate_lowest and switch_pair_highest on the probed plates of each bit's first unit
       (tran, code 32, settled window), pair_highest over every device. Full run: plate_lowest
       0.072 V (slow_cold), switch_pair_highest 1.808 V (fast_hot), pair_highest 1.9796 V
       (fast_hot), all met.
   * - R3
     - Nothing starts a symmetric, noiseless simulation, so a dead run can pass.
     - high
     - Seeded differential kick. The envelope must settle (< 0.5 %) over >= 20 cycles, else the
       bench exits non-zero.
     - tests/test_measure.py (flat, decaying and growing waveforms fail). Every tran and trim
       transient of the full run passed the check.
   * - R4
     - The time step, not interpolation, limits the frequency.
     - medium
     - 4 ps maximum step in frequency transients.
     - Ideal LC ring through the measurement code (tests/cases/lc_ring.cir, pytest). First
       circuit, schematic: 0.373 MHz between 4 ps and 2 ps runs at tt, code 32 (limit 0.5 MHz).
       Not repeated on the extracted core.
   * - R5
     - 1/(2 pi sqrt(LC)) cannot come within 0.5 %.
     - medium
     - Series loss, large-signal C and all fixed C in the model.
     - model bench (kasel/model_bench.py), full run: 0.177 % at worst (slow_cold, code 63), met.
       The third harmonic on the tank adds 19 to 54 fF, which a pure-sine C_fix misses
       (doc/failures.md, 4.2).
   * - R6
     - The trim bench decides on exact frequency, the tester on quantised counts.
     - high
     - Counts of a 2^9-cycle window (0.625 MHz a count), seeded gate phase, saturation at 0 and
       63 with out_of_range.
     - tests/test_tester.py, passed. Full run: trim codes 22, 15, 16 and 36 at
       tt, slow_cold, slow_hot and fast_hot, trim error 2.01 MHz at worst (tt).
   * - R7
     - The count crossing times as a synchronous path.
     - high
     - Asynchronous crossing with a bounded count bus (T5).
     - flow, full run: setup / hold slack 0.427 / 0.368 ns (ss 1.60 V 100 C) and 3.765 / 0.150 ns
       (ff 1.95 V -40 C) with a 5 % derate, no route violation. reset: no unknown output.
   * - R8
     - The start-up ratio is taken above the oscillation frequency.
     - medium
     - Ratio taken where Im(Y_core + Y_tank) = 0.
     - startup prints f_ss. Full run: f_ss 1.740 GHz (slow_hot, code 63) to 2.248 GHz (fast_hot,
       code 0).
   * - R9
     - Start-up targets ignore the coil's corners.
     - high
     - Targets set at slow_hot, code 63.
     - Rows startup_code63 and startup_code63_mismatch at every corner. Full run: startup_code63
       2.35 at slow_hot. Under mismatch 2.33 (slow_hot, sample 7), mean 3.32 over 48 samples.
   * - R10
     - The phase-noise target needs more swing, and the formula dropped the 1/f^3 term.
     - medium
     - Leeson with (1 + f_c/df), white-only figure printed beside.
     - tests/test_leeson.py, passed. Full run: phase noise -117.7 dBc/Hz at
       worst (fast_hot), -119.5 dBc/Hz white only. Flicker corners 0.48 to 0.96 MHz.
   * - R11
     - The tail's bias cannot settle inside a 150 ns transient.
     - medium
     - tran lasts 300 ns and its envelope must settle.
     - tran prints startup_ns. Full run: startup_ns 46 (fast_hot) to 126 (slow_cold). Every envelope
       settled.
   * - R12
     - The CI time budget left out samples and fault reruns.
     - low
     - Trim transients of 50 ns from a kick, circuit faults aimed at startup and at bank ac.
     - .ci/run prints its wall time. Full run: 6745 s of wall time on 8 cores (the aim is 30
       minutes), with a make esr run beside it for its first 15 minutes.
   * - R13
     - The MIM spread was understated.
     - high
     - Frequency plan widened. The fixed MIM is re-centred on the extraction (S3).
     - Trim codes and startup's f_ss at codes 0 and 63 at every corner. Full run: trim codes 15 to
       36. f_ss at code 0 is 2.114 GHz or more and at code 63 1.932 GHz or less at every corner.

3. Second reading (C1, C2)
==========================

The findings of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - The assembled core was never checked or extracted, so the TP/TN wiring and a short
       between leaves go unseen.
     - high
     - kasel_core is one drawn cell with its own schematic, DRC, LVS and extraction. Every
       start-up, trim, amplitude and phase-noise row is judged on its extraction.
     - ``signoff run signoff/kasel_core.toml``: SIGNOFF PASS. DRC clean in KLayout and Magic, LVS
       match (470 devices), core_startup 2.53 at slow_hot.
   * - C2
     - An NMOS pull-up gated by VDD rectifies the plate swing to about 2.1 V.
     - high
     - Off plates biased from V_MID through devices that conduct both ways.
     - Rows plate_lowest and switch_pair_highest (R2).

4. First circuit (S1 to S12)
============================

The findings of the review of the first circuit are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - The core is voltage-limited: amplitude 0.818 V at fast_hot against the row's 0.8 V.
     - high
     - VTOP from a pair-replica diode (XMVD), so the tail sits at its saturation edge plus a
       margin at every corner.
     - trim's amp_vpk and startup's tail_margin_v. Full run: amplitude 1.45 V at tt and 1.17 V at
       worst (slow_hot). tail_margin_v 0.066 V at slow_cold.
   * - S2
     - Start-up margin of 2.23 at slow_hot code 63 on the schematic, before layout.
     - high
     - Tail current 1:27 (about 4 mA), higher VTOP, re-centred fixed MIM.
     - startup_code63 and its mismatch row at every corner. Full run: 2.35 at slow_hot, 2.33 under
       mismatch, with the tank loop's resistance from the rc extraction (V2). The schematic target
       of 2.5 is not held on the extracted core, but the row's limit of 2 is.
   * - S3
     - The frequency plan has 4 % left for layout capacitance.
     - high
     - Fixed MIM re-centred on the extracted core: C_FIX_PF 0.52 to 0.10 pF (10 units).
     - Trim codes at every corner. Full run: codes 22, 15, 16 and 36 at tt, slow_cold, slow_hot and
       fast_hot.
   * - S4
     - The off bank is lossy: code-0 Q 17 at tt.
     - medium
     - Off-plate clamps gated by the rail instead of channels always on.
     - benches/bank_ac.sp, a block bench of the schematic array with the 10 fixed units, run at
       each corner through a scratch configuration that lists it (``signoff sim ... bank_ac
       --corner C --samples 0``): code-0 Q 1199 (slow_hot) to 1641 (fast_hot) before the plate
       sinks. Before the fix the code-0 Rp was 2.83 kOhm at tt. With the sinks (V12) each off
       clamp carries its sink's current at the DC point, so bank_ac reads a code-0 Q of 9.6 at
       fast_hot, a loss that in oscillation only flows near the bottom of each cycle. The array
       inside the extracted core has no block run of its own.
   * - S5
     - The phase-noise estimate is not made at the mean operating point, and QL is biased.
     - medium
     - Mean-point .noise with chokes, QL from the whole resonator, A the fundamental.
     - tests/test_leeson.py and tests/test_trim_bench.py (QL of a synthetic RLC, a factor of 2
       caught). Full run: mean-point estimate -119.5 dBc/Hz at tt and -117.7 dBc/Hz at worst
       (fast_hot). Loaded Q 4.0 to 5.2, F 4.5 to 7.3.
   * - S6
     - The tail holds a metal-resistor strap between IREF and VBP.
     - low
     - One port, VBP.
     - LVS of kasel_core: match.
   * - S7
     - The tail mirror's noise reaches the tank.
     - medium
     - 3.9 pF of MIM on VTOP.
     - trim prints noise_factor_cycle_tail. Full run: the tail's part is -0.024 to 0.000 of a
       cycle-weighted F of 5.2 to 8.0.
   * - S8
     - Device stress over 1.98 V at fast_hot (G5 at 2.012 V, a code step at 2.008 V).
     - high
     - Gate buses held by a bleeder and 0.45 pF of MIM a cell (more on bits 0 and 1), drive
       scaled with the cells. The drivers are current-starved stages with MIM loads, slew-limited
       to about 80 ns (V9). Every terminal pair is judged.
     - Rows pair_highest, ramp_over_rail, rail_highest (tran, every corner), codestep rows
       (fast_hot). Full run: pair_highest 1.9796 V (fast_hot), ramp_over_rail 5.70 mV (tt),
       rail_highest 1.9954 V, codestep_pair_highest 1.9798 V, codestep_over_rail 1.13 mV, all
       met.
   * - S9
     - The supply carries 3.5 mA peak-to-peak at 2f and 4f, unseen behind an ideal source.
     - medium
     - Package model (0.2 ohm, 1 nH) in every bench, damped decoupling in the macro
       (kasel_decap).
     - tran at every corner. Full run: supply ripple 0.29 mV (slow_hot) to 1.97 mV (slow_cold).
       Every envelope settled.
   * - S10
     - Comments disagree with the waveforms (buffer gate, V_G ripple, the PMOS gate mean).
     - low
     - Buffer level-shift device widened, so the follower gates stay under VDD. Comments quote
       the run that showed each figure.
     - tran's buf_gate_over_vdd_v. Full run: -0.027 V (slow_cold) to -0.829 V (fast_hot), so every
       follower gate stays under VDD.
   * - S11
     - The trim and pushing kick is larger than described.
     - low
     - Described as it is: a .ic of 40 mV across the tank released at t = 0, which also drives
       40 mV / R_DC through the coil (0.70 and 0.66 V in the model and pushing runs, centred on
       the tank's mean in the trim runs).
     - The decks' comments.
   * - S12
     - The documents miss the specification's form.
     - low
     - This table, doc/ in place of docs/, ruled banners.
     - Read at this review.

5. Revised plan (T1 to T5)
==========================

The findings of the review of the revised plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T1
     - Benches that copy kasel_gm and kasel_tail or probe devices by name break on the
       extracted core, or print schematic figures as extracted.
     - high
     - kasel_core_open drawn by the same script, with its own LVS and extraction. startup and
       trim take Y_core and the noise from it, and tail_margin_v from node voltages.
     - LVS of kasel_core_open: match. No bench names kasel_gm or kasel_tail.
   * - T2
     - The mean-point F cannot see the tail.
     - medium
     - Cycle-weighted F, its estimate and the tail's share printed beside.
     - trim. Full run: cycle-weighted F 5.2 to 8.0, estimate -117.7 to -120.2 dBc/Hz. The tail's
       part is 0.001 of F or less.
   * - T3
     - A schematic-only fault inside the drawn core only breaks LVS.
     - medium
     - fault_circuit patches both spice/kasel_tail.spice and layout/kasel_core.py
       (build = "make gen layout").
     - faults check of the full run: tail_half_width caught by startup_code63 (1.62 at
       slow_hot), bit5_unit_short (bit 5 one unit short, schematic generator and layout script)
       caught by model_weight_bit5 on the weights bench (0.977 to 0.981, outside the row at three
       corners), tank_bus_on_metal1 caught by LVS of kasel_core.
   * - T4
     - With a package model the supply rings over 1.98 V on the ramp.
     - medium
     - Damped decoupling. Ramp and code steps judged against the instantaneous internal rail,
       rail overshoot as its own row.
     - Rows ramp_over_rail and rail_highest. Full run: ramp_over_rail 5.70 mV at worst (tt),
       rail_highest 1.9954 V (fast_hot), both met.
   * - T5
     - The count bus cannot be bounded as planned in OpenSTA.
     - high
     - set_max_delay -ignore_clock_latency with set_false_path -hold.
     - flow/kasel_trim.sdc: the gate, acknowledge and count-bus crossings (and rst_n into the
       div16 reset synchroniser) bounded, no clock group. The flow script fails on any timer
       warning in the stages' logs; the full run read none.

6. Floorplan (F1 to F8)
=======================

The floorplan of kasel_core was reviewed by hand calculation before drawing. Its findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - The two tank buses are in series in the tank loop: 2 x 0.825 ohm adds 22 % to the tank's
       loss.
     - high
     - Buses of 10 um on metal 5 with metal-4 straps over the pair drains. The drawn squares
       are added at the top with res_generic_m5 and res_generic_m4 (kasel_vco.spice).
     - build/layout/kasel_core_routes.txt (commit e709f9b): 12.7 and 12.3 squares of metal 5
       and 22.4 squares of metal 4 a side, about 0.35 and 1.03 ohm typical. Weighted by the
       current along them, the top adds 0.18 ohm a side, 0.35 ohm in the loop, 5.8 % of the
       coil's RL (about 6.0 ohm), so the resistors are kept. That squares table is no longer
       written: the top now takes the rc extraction's figure (V2), buses of 14 um.
   * - F2
     - Gate poly resistance is in no view: about 40 ohm a device, 18 % of the tank's loss.
     - high
     - Fingers of 5 um contacted at both ends.
     - Drawn (doc/floorplan.md). Not simulated: extraction has no poly resistance.
   * - F3
     - TP and TN down opposite sides of the array form a 0.22 nH loop.
     - medium
     - The buses run side by side, 12 um apart, down the middle.
     - Drawn. The remaining loop inductance is not modelled.
   * - F4
     - kasel_core_open loses the gate loads on the tank that the closed core carries.
     - medium
     - None in the cell. The benches close the cross-coupling ports through link resistors
       (10 mohm) to find the resonance and QL, so the gate loads stay on the tank there, and
       open them (10 Gohm) only for the core's admittance and noise.
     - startup evaluates at Im(Y_total) = 0 of the closed core, trim takes QL from the closed
       resonator.
   * - F5
     - No substrate or well taps, and a clean KLayout DRC proves nothing about latch-up.
     - medium
     - p-tap strips in every bank cell and about the NMOS pair, n-taps on both wells.
     - Magic DRC of kasel_core: clean.
   * - F6
     - The bank placement cannot be built as written.
     - low
     - Bit 5 on the checkerboard, bits 1 to 4 in point symmetry, bit 0 half a pitch off the
       centre.
     - doc/floorplan.md, section 3. LVS: match.
   * - F7
     - No CPU budget for extracted transients.
     - medium
     - One 40 ns transient of the extracted macro per code, with the code search of the trim
       bench, which runs six transients a corner.
     - A trim run on the extracted core took about 5 minutes at each corner, each 40 ns
       transient one to one and a half minutes (single runs of 2026-12-25, four at a time). The
       CI time is under R12.
   * - F8
     - The metal-5 resistor would need a marker in the layout.
     - low
     - None needed: the route resistors stand at the top level, outside the core's schematic.
     - LVS of kasel_core: match.

7. Bank placement (P1 to P4)
============================

The bank's placement was changed after the model bench found bit 1's weight at 0.975
(doc/failures.md, 4.3). The new placement was reviewed on the specification and doc/floorplan.md
alone. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P1
     - Bit 0 was placed 2.55 pitches from the centre on a pair of bit 3, not on the innermost pair
       outside the bus columns as the text said. A column gradient of -0.3 % a pitch then puts
       bits 2 and 3 at 1.020 against bit 0.
     - medium
     - Bit 0 and the spare take bit 1's former pair (row 3 column 2, row 4 column 5), 1.58
       pitches from the centre; bit 1 takes bit 3's pair.
     - The placement table in layout/kasel_core.py and doc/floorplan.md, section 3. Full run:
       bit weights 0.9995 to 1.0125 over the four corners.
   * - P2
     - With bits 2 and 3 at half their units under the buses, the bus excess alone uses 1.25 % of
       the 2 % weight rows, measured at tt only.
     - low
     - The 16 bus slots go to bits 5, 4 and 3 (10, 4 and 2 units), none to bits 0 to 2: 0.8 % at
       most. The weight rows run at every corner.
     - Full run: bit weights 0.9995 to 1.0125 over the four corners (bit 2 0.9995 at slow_hot,
       bit 5 1.0125 at fast_hot).
   * - P3
     - The spare's slot has no MIM, so its neighbours see other surroundings than their mirror
       units.
     - low
     - None. The neighbours' offset is within the weights printed at every corner.
     - Full run: bit weights 0.9995 to 1.0125 over the four corners (bit 2 0.9995 at slow_hot,
       bit 5 1.0125 at fast_hot).
   * - P4
     - Columns 0 and 7 have no dummy neighbours, and bit 4 has half its units there.
     - low
     - None. An edge offset shows in bit 4's printed weight.
     - Full run: bit weights 0.9995 to 1.0125 over the four corners (bit 2 0.9995 at slow_hot,
       bit 5 1.0125 at fast_hot).

8. Drawn core (V1 to V13)
=========================

The landed macro with its drawn core was reviewed as netlists, layout and waveforms, and
re-measured by methods the project does not use. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - The core's supply crossed single via cuts at 8 times the kit's per-cut limit, with 65 mV
       of IR drop on the NMOS sources and 34 mV on the tail's.
     - high
     - A VDD strap (8 um, metal 4) and a VSS strap (8 um, metal 5) up the axis with via arrays,
       and wider VTOP risers. `make layout` prints each supply junction's current, cuts and limit
       (the kit's figures at half) and fails on one over its limit.
     - `make layout`: every junction within its limit, the tightest being five via4 cuts at 5 mA
       against 6 mA. Some junctions have fewer than 16 cuts or straps under 2 um within their
       limits. `make esr` (doc/tank_esr.md): 8.53 mV from VDD to the tail's sources (set by the
       V_G source's mirror device), 4.89 mV from VSS to the NMOS pair's and 6.53 mV from VTOP to
       the PMOS pair's at fast_hot, within 10 mV.
   * - V2
     - The tank loop's resistance was under-counted: 0.18 ohm a side added at the top against
       about 0.4 ohm inside the core, and none on the route to the coil.
     - high
     - `make esr` solves an rc extraction of kasel_core_open at f0 for each side's series
       resistance (doc/tank_esr.md). The top takes each side's code-63 figure as metal 4 of the
       same squares, and adds the route from the core's edge to the coil (40 um of metal 4 and 5
       stacked, 10 um wide). Metal-4 fingers at full width with 40-cut via3 pads, the other net's spines
       narrowed under them, and metal-5 buses 14 um wide.
     - `make esr` (doc/tank_esr.md): 0.191 and 0.219 ohm at code 63, 0.410 ohm differential
       against 0.599 ohm before and the 0.35 ohm target, which is not met (the 127 um bus from
       the top edge to the pairs holds most of it, doc/failures.md 2.5). The route adds 0.071 ohm
       a side. Full run: startup_code63 2.35 at slow_hot, 2.33 under mismatch, against the 2.3
       target.
   * - V3
     - The tank coupled to the bit-control lines, and TP and TN differed (585 against 553 fF).
     - medium
     - Each G and R track is drawn only where its bit has cells. No VSS shields were drawn.
     - Extraction in `signoff run signoff/kasel_core.toml`: 636 fF of wiring on TP and 600 fF on TN,
       6 % apart against the 1 % aim. Open.
   * - V4
     - Magic's antenna check found a metal-3 ratio of 493 against 400, and no fill blockage
       covered the tank.
     - medium
     - Routing, so that no metal-3 run exceeds the ratio. The fill-block layers of metals 3 to 5
       over the pairs, the bank and the buses are a cell of their own, kasel_core_fill, because
       Magic reads them as obstruction and drops the covered metal from the extraction
       (doc/failures.md, 2.6).
     - `make antenna` (in `make test`): no violation on kasel_core or kasel_core_open.
       kasel_core_fill is placed by no cell yet and is not checked.
   * - V5
     - The model's drift was 2.15 % at slow_hot against 0.46 % in the transistors, because its
       temperature terms were small-signal.
     - medium
     - The fixed part's temperature slope comes from large-signal driven runs at code 32 at
       -40 and 105 C. Own rows model_cold_agreement and model_hot_agreement hold the model
       against code-32 transients at both ends.
     - Full run: the model's drift at code 32 is 0.14 % (slow_cold, slow_hot) to 1.72 %
       (fast_hot) against the transistors' 0.32 % to 1.97 %, and it is held within 0.29 % of
       the transistors at both ends at every corner. The stretch drift of 1.5 % is missed at
       fast_hot (1.72 %), where the transistors drift 1.97 %.
   * - V6
     - The tail margin was judged at the DC point; in oscillation it is about 15 mV at the 2f
       peaks of VTOP at slow_cold.
     - medium
     - None yet.
     - Not built. The margin in oscillation is not measured by any bench, and the comment beside
       the tail still quotes the DC figure.
   * - V7
     - The stress rows were blind inside the core.
     - medium
     - The pairs of the core's schematic count on every net that the extraction labels: the
       first unit of each bit, V_G, the V_G source's reference node and the PMOS gates
       (kasel/stress.py). The other 57 units' plates carry no label.
     - tests/test_stress.py. Full run: pair_highest 1.9796 V at fast_hot, the rail itself. Over
       the same settled windows the inner nets' largest pair was 1.33 V (VDD to V_G, slow_cold)
       and 1.28 V at fast_hot (a PMOS gate to its drain), read from the records of the run at
       80fd249; the plates' largest pair is now VDD to an off plate, 1.808 V at fast_hot.
   * - V8
     - The flicker corner was taken against the core's noise, though it scales the whole F.
     - low
     - f_c is the 1/f coefficient over the total white noise at the tank at f0
       (kasel/leeson.py, leeson_corner).
     - tests/test_leeson.py: a spectrum with a core corner of 200 kHz and a total corner of
       150 kHz, which the former method overstates by 0.19 dB. Full run: f_c 618 kHz at tt
       (715 kHz before).
   * - V9
     - kasel_bank_ctl held res_xhigh_po, outside the device set.
     - medium
     - The turn-off delay is a current-starved stage charging a MIM, biased from a copy of VBP
       through a new VBP pin. Every driver stage is slew-limited to ramps of about 80 ns.
     - kasel_bank_ctl holds nfet, pfet and MIM only. Full run: codestep_pair_highest 1.9798 V at
       fast_hot (1.9818 V before), met, and codestep_over_rail 1.13 mV. The crossing pair at
       ff, 1.98 V, -40 C stays in signoff/pending.
   * - V10
     - The datasheet quoted core_startup's 2.53 for the macro, and did not state the ramp rule.
     - low
     - The README and the datasheet quote startup's rows on the whole macro and state that
       device pairs follow the rail within 10 mV during the supply ramp, with the rail's own
       overshoot held by rail_highest.
     - Read at the next review.
   * - V11
     - The phase noise at tt is limited by the PMOS pair's flicker corner and its gate-bias
       devices, and the core is voltage-limited.
     - high
     - None yet.
     - Not built: the stretch figure stays missed (-119.49 dBc/Hz at tt).
   * - V12
     - Off plates settled over a millisecond, and the model was never held against the settled
       circuit (-0.80 %, slow_hot).
     - high
     - VDD clamp and sink in each unit; row model_settled_agreement.
     - Full run: 0.189 % worst; plates within 1.7 mV of their level at 40 ns.
   * - V13
     - The start-up time assumed IREF from the ramp's start, and the schematic core's missing
       wiring was unstated.
     - low
     - The datasheet and README name both beside the figures.
     - Read at the next review.

9. Release revision (W3 to W5)
==============================

The release and fine-bank revision of the plan was reviewed by reading only. The findings that
concern the release are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - W3
     - The tank's fixed capacitance and resistance were counted in separate places, with about
       113 fF left at slow_cold code 0.
     - medium
     - One table of the tank's capacitance by contributor (`make ctable`, README), and the
       honest resistance of V2.
     - `make ctable` on the full run: 90 fF left at slow_cold code 0 before model_code0_lowest
       fails (51 fF with the coil's L 3 % high), and 99 fF at fast_hot code 63 before
       model_code63_highest (55 fF with L 3 % low).
   * - W4
     - Slow slews and a slow gate bias would break the transient budget.
     - medium
     - Trim transients run two at a time, from the operating point since the off plates reach
       their level by themselves (V12), and the bit-5 fault reruns a bench of bank ac only
       (weights).
     - Full run: 6745 s of wall time against the 30-minute aim, which is missed; the faults took
       359 s. The simulated transient per bench is tabled in the README.
   * - W5
     - The phase-noise levers at their targets reach about -121.3 dBc/Hz, not -121.5.
     - medium
     - None yet.
     - Not built.
