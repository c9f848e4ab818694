# Kasel

Kasel is a production-trimmed 2.0 GHz LC oscillator hard macro on SKY130 (sky130A, 1.62 to
1.98 V, -40 to 105 C). A complementary cross-coupled core drives a 4.7 nH spiral coil and a 6-bit
switched MIM bank; a PMOS tail mirror sets the core's current from a 150 uA reference; a
source-follower buffer drives the divider (20 fF a side). A tester trims the bank to 2.000 GHz by
counting the divided output.

This is the first circuit: every analog block is a hand-written transistor schematic, simulated
with junction areas and estimated wire loads. The real-number model, the trim logic, its flow, the
layout and the planted faults are not built yet; they stand in `signoff/pending`.

## Block diagram

```
            VDD
             │
  IREF ──► kasel_tail ── VBP ─────────────────────────────┐
           (1:20 mirror, 3.0 mA)                          │
             │ VTOP                                       ▼
           kasel_gm ────────── TP/TN (tank) ─────────► kasel_buf ──► OUTP/OUTN
           (PMOS pair, gates      │            │        (lvt followers)  (divider, 20 fF a side)
            AC-coupled;       kasel_coil   kasel_bank ◄── D0..D5
            NMOS lvt pair)    4.7 nH, Q 8  6-bit MIM
             │                    │            │
            VSS                  VSS          VSS
```

| block | file | what it is |
|---|---|---|
| kasel_vco | spice/kasel_vco.spice | top: the five blocks and the wire loads between them |
| kasel_gm | spice/kasel_gm.spice | NMOS lvt W 160/L 0.25 and PMOS W 240/L 0.15 pairs; PMOS gates AC-coupled (R1) |
| kasel_tail | spice/kasel_tail.spice | PMOS mirror, 150 uA to 3.0 mA |
| kasel_bank | spice/kasel_bank.spice, made by spice/gen_bank.py from spice/kasel_bank_unit.spice | 63 unit cells in binary groups, drivers, V_MID plate bias, fixed MIM |
| kasel_buf | spice/kasel_buf.spice | differential lvt source followers, AC-coupled |
| kasel_coil | spice/kasel_coil.spice, made by `python3 -m kasel.coil` from kasel/coil_geometry.toml | pi model of a 3-turn metal-5 octagon |

## Results

Schematic (no layout extracted), from `signoff run signoff/kasel.toml` on 2026-12-24 (its
`build/signoff/kasel/spec/table.md`; `.ci/run` on a clean clone of commit a13feee gave the same
table); worst over the four corners tt, slow_cold (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 105 C), fast_hot (ff, 1.98 V, 105 C),
and over 12 (start-up) and 6 (trim) fixed-seed mismatch samples at tt. Phase-noise figures are
estimates from .noise (ngspice has no periodic noise analysis).

| row | limit | worst | where | status |
|---|---|---|---|---|
| startup_code0 (gm ratio) | >= 2 | 3.32 | slow_hot | met |
| startup_code63 | >= 2 | 2.23 | slow_hot | met |
| startup_code0_mismatch | >= 2 | 4.98 | tt sample 5 | met |
| startup_code63_mismatch | >= 2 | 4.00 | tt sample 5 | met |
| trim_error | <= 8 MHz | 2.99 MHz | slow_hot | met |
| trim_error_mismatch | <= 8 MHz | 1.48 MHz | tt sample 1 | met |
| amplitude (tank, diff. peak) | >= 0.8 V | 0.818 V | fast_hot | met, 2 % margin |
| phase_noise at 1 MHz | <= -110 dBc/Hz | -113.1 | fast_hot | met (estimate) |
| phase_noise_stretch | <= -121 dBc/Hz | -116.1 | tt | missed (stretch, gates nothing) |
| pushing | <= 80 MHz/V | 8.4 MHz/V | tt | met |
| power | <= 12 mW | 6.39 mW | tt | met |
| lo_swing_typical | >= 0.4 V | 0.624 V | tt | met |
| lo_swing | >= 0.4 V | 0.435 V | fast_hot | met |
| plate_lowest (own row) | >= -0.3 V | -0.048 V | slow_cold | met |
| switch_pair_highest (own row) | <= 1.98 V | 1.951 V | fast_hot | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | not built yet (pending) |

Per corner (same run; the trim bench's chosen code and the tran bench at code 32):

| corner | trim code | f after trim | tank amplitude | PN 1 MHz (white only) | F | QL | f at code 32 (tran) | lo_swing | power | start-up | gm ratio code 0 / 63 | tail margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26 | 2.0001 GHz | 1.149 V | -116.1 (-117.9) | 12.3 | 6.35 | 1.962 GHz | 0.624 V | 6.39 mW | 46.6 ns | 5.32 / 4.21 | 0.535 V |
| slow_cold | 10 | 2.0021 GHz | 1.381 V | -118.3 (-120.3) | 14.5 | 7.09 | 1.850 GHz | 0.729 V | 5.39 mW | 58.1 ns | 6.43 / 4.59 | 0.156 V |
| slow_hot | 11 | 1.9970 GHz | 0.917 V | -113.7 (-115.2) | 8.3 | 4.63 | 1.851 GHz | 0.478 V | 5.76 mW | 55.0 ns | 3.32 / 2.23 | 0.431 V |
| fast_hot | 50 | 1.9993 GHz | 0.818 V | -113.1 (-114.4) | 11.6 | 6.66 | 2.106 GHz | 0.435 V | 7.42 mW | 31.8 ns | 4.44 / 3.74 | 0.948 V |

Frequency span at tt (trim transients, codes 0 and 63): 2.197 to 1.794 GHz. Pushing, whose row
is at tt only, was also run once at the other corners (`signoff sim signoff/kasel.toml pushing
--corner slow_cold,slow_hot,fast_hot`, same sources): 20.4, 7.2 and 1.8 MHz/V. The design-review
runs and their results are in `docs/review.md`; each design failure met, with cause and fix, in
`docs/failures.md`.

## Commands

    make sim     # the whole oscillator at typical (tran bench): f, amplitude, power
    make test    # pytest, the generated files against their generators, signoff on signoff/*.toml
    make layout  # draws kasel_core and kasel_core_open (layout/kasel_core.py) into build/layout

`.ci/run` installs what CI uses, calls `make test`, prints `signoff/pending` and its wall time.
`make gen` regenerates the coil model and the bank array after a change to their inputs.

## Tools it needs

ngspice 45, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3.11 with NumPy and pytest, GNU make,
and `signoff`, the sign-off command. signoff runs the benches at every corner and mismatch sample
and holds each figure to the locked specification (`signoff/kasel.limits.toml`); its last line is
the verdict, and only SIGNOFF PASS is signed off. While parts stand in `signoff/pending`, the
verdict is SIGNOFF OPEN.

## Not built yet

Each is a key in `signoff/pending`:
- model: `model/kasel_osc.sv`, real-number f(code, vdd, temp) from the tank's equations, its
  parameters from block runs at the same corner (model_agreement, drift_stretch).
- logic: `rtl/kasel_trim.sv`, the tester's search on counts, its self-checking bench around the
  model and its reset test; flow: the stock OpenROAD flow at slow and fast corners.
- layout: the four leaf blocks drawn, DRC and LVS clean, extracted and re-simulated. The assembled
  core, kasel_core, is to be a routed cell with its own schematic (the leaves and the real TP/TN
  wiring between them); DRC, LVS and extraction run on it, and every start-up, trim, amplitude and
  phase-noise row is judged at every corner on its extracted netlist, not on leaves extracted one
  at a time.
- faults: two planted circuit faults (one must move a figure of the model), one layout fault, one
  logic fault.

## Layout of the repository

`spice/` blocks; `benches/` decks (startup, tran, pushing, trim_tran and trim_noise for the trim
command, bank_ac and bank_swing block benches run by hand); `kasel/` Python (coil generator,
measurement, Leeson estimate, tester search, bench figures); `tests/` pytest cases with
`tests/cases/`; `signoff/` configuration, locked limits copy and pending list; `docs/`.
