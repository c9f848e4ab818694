# Design review: findings and the runs that cover them

One row per finding R1-R13 of the plan's design review: the test or run that covers it, and its
result on the first circuit (schematic, no layout extracted). "Full run" is `signoff run
signoff/kasel.toml` of 2026-12-24 at the commit that carries this table; single runs are
`signoff sim signoff/kasel.toml BENCH --corner C --samples 0`, or the trim command's design
modes (`python3 -m kasel.trim_bench --codes ...` / `--half-step ...`) in a copy of the folder
that a tt trim run left (its header.spice and cells.spice), all on the same sources.

| id | finding | covered by | result |
|---|---|---|---|
| R1 | DC-coupled stack does not fit in 1.62 V | PMOS gates AC-coupled by MIM, biased at V_G (kasel_gm); startup prints tail_margin_v (Vds - Vdsat of the tail); single run at slow_cold, and every corner in the full run | slow_cold: tail_margin_v = 0.156 V, the tail saturated; 0.431 V slow_hot, 0.535 V tt, 0.948 V fast_hot |
| R2 | off plates forward-biased by p+ pull-ups | plate nodes carry n+ only; tran's post exits non-zero on any broken swing rule and prints the plate extremes; own rows plate_lowest and switch_pair_highest at every corner (code 32); the fast_hot code-0 case as a block run, `ngspice -b benches/bank_swing.sp` (ff, 1.98 V, 105 C, 1.5 V peak differential) | full run: plate lowest -0.048 V (slow_cold), highest 1.66 V (slow_cold, 0.04 V above VDD, which an n+ plate allows), switch pair at most 1.951 V (fast_hot). bank_swing: code 0 plates 0.41-1.59 V, no rule broken at codes 0 and 63. Open: during a 63-to-0 step two switch pairs reach 2.008 V for a few ns (docs/failures.md, Open); no row judges code steps yet |
| R3 | a dead or noiseless run can pass | seeded differential kick in tran (trrandom, the run's seed), a 40 mV differential .ic kick in trim and pushing; settled envelope (< 0.5 % over the last 20-40 whole cycles) and >= 20 cycles, else non-zero exit (kasel/measure.py); pytest: tests/test_measure.py (flat, tiny, decaying and growing waveforms fail) | pytest passes. The check did its job: trim at slow_hot and fast_hot exited non-zero on unsettled envelopes (+0.98 %, +0.64 %) before the gate-bias fix (docs/failures.md) |
| R4 | time step limits the frequency | frequency transients at a 4 ps maximum step (T0/100 or less); an ideal LC ring through the same code (tests/cases/lc_ring.cir, pytest); single run `--half-step 32` at tt | tt, code 32: 1.96168969 GHz at 4 ps, 1.96206271 GHz at 2 ps: 0.373 MHz apart (limit 0.5 MHz). LC ring: pytest passes |
| R5 | 1/(2 pi sqrt(LC)) cannot reach 0.5 % | comes with the model (pending: model, kasel:spec:model_agreement) | not built yet |
| R6 | trim decides on exact f, the tester on counts | kasel/tester.py: integer counts of a 2^9-cycle window of 20 MHz (0.625 MHz a count), seeded gate phase, MSB-first search comparing the bracketing codes on counts, saturation at 0 and 63 with out_of_range; tests/test_tester.py (unequal counts in both orders, ties, both ends). The logic bench's replay comes with the logic | full run: trim_error worst 2.99 MHz (slow_hot), 1.48 MHz over 6 mismatch samples; no corner out of range (codes 10-50) |
| R7 | count crossing timed as synchronous | comes with the logic and its flow (pending: logic, flow, kasel:spec:flow_*) | not built yet |
| R8 | start-up ratio evaluated above the oscillation frequency | startup evaluates the ratio where Im(Y_core + Y_tank) = 0 and prints that frequency; compared with tran's at tt (full run) | tt, code 32: 1.9812 GHz (startup) against 1.9620 GHz (tran): the small-signal frequency is 0.98 % high, within 2 % |
| R9 | start-up targets ignore the coil's corners | startup at slow_hot, code 63 (single run and full run) | ratio 2.23: the locked row (>= 2) is met; the plan's design target of 2.3 is missed by 0.07 |
| R10 | PN needs more swing; formula dropped 1/f^3 | kasel/leeson.py with (1 + f_c/df); tests/test_leeson.py (hand-computed case, a factor of 2 and a sign caught); trim prints pn_1m_white_dbc beside; per-corner F, A, Rp, QL in README | tt: -116.1 dBc/Hz (white only -117.9), amplitude 1.149 V: the plan's targets (A >= 1.2 V, -121 at tt, -115 at every corner) are missed; the locked row (-110) is met at every corner (worst -113.1 at fast_hot). The noise factor is 8-15, against the plan's 3-5 |
| R11 | tail bias cannot settle in 150 ns | tran lasts 300 ns and its envelope must settle; startup_ns printed; single run and full run at slow_cold | slow_cold: startup_ns = 58.1 ns (full run; 58.7 ns in the single run before the gate-bias change); settled at every corner |
| R12 | CI time budget | seconds per simulated ns of tran at tt; simulated transient of a whole run; CI's wall time printed by .ci/run | tran at tt alone: 102.6 s for 300 ns, 0.34 s per simulated ns (8-core machine, one thread). A whole run simulates about 3.7 us of transient (tran 4 x 300 ns, pushing 2 x 40 ns, trim 10 runs x 6 x 40 ns), under the 6 us budget; the full run took 4 min 8 s wall (27.8 CPU-minutes); `.ci/run` on a clean clone of commit a13feee (the same sources) took 279 s |
| R13 | MIM spread understated | trim's design mode `--codes 0 63` at tt; startup's f at codes 0 and 63 at every corner (full run); trim at the slow and fast corners | tt: 2.197 GHz at code 0, 1.794 GHz at code 63 (transients). Small-signal: code 0 at cap high 2.132 (slow_cold) and 2.085 GHz (slow_hot), above 2.05; code 63 at cap low 1.919 GHz (fast_hot), below 1.95. Trim codes: 10, 11, 26, 50 (slow_cold, slow_hot, tt, fast_hot): none saturated |

## Second review of the plan

Cases from a second reading of the plan and the specification, checked against this circuit.

1. **The assembled core is never checked or extracted.** The plan drew the leaf cells separately
   and placed them in kasel_core for the picture only, so the extracted-view rows could pass
   without the deliverable and without the TP/TN wiring between leaves (which lowers the start-up
   ratio further at slow_hot, code 63). Not built yet: the layout's description (README, Not built
   yet) now makes kasel_core a routed cell with its own schematic, checked by DRC, LVS and
   extraction, with every start-up, trim, amplitude and phase-noise row judged at every corner on
   its extracted netlist; pending key `layout_kasel_core`.
2. **An NMOS pull-up to VDD rectifies the swing and pumps off plates above 1.98 V.** Held for the
   plan: a pull-up whose gate and drain sit at VDD conducts only while the plate is below
   VDD - Vt, so that becomes the plate's minimum and the peak goes above 1.98 V. Fixed in this
   circuit: off plates are biased from a mid-level rail, V_MID (0.72-0.86 V over the corners),
   through lvt NMOS devices gated by VDD (Vgs 0.85-1.12 V, above Vt with body effect), so they
   conduct both ways and the plate's mean sits 0.1-0.2 V above the rail. tran's post exits
   non-zero when the settled plate extremes break a rule, and the rows plate_lowest and
   switch_pair_highest of signoff/kasel.toml judge them at every corner (results under R2). The
   first whole-circuit run with this bias found V_MID itself too slow to come up from the supply
   ramp (docs/failures.md); after the fix it is within 0.18 V of its level 30 ns after the ramp
   starts, long before the tran window (the last 40 cycles of 300 ns).
