# Kasel bench runs

## 1. Setup

These runs support the figures of the reworked benches (startup, trim, tran, codestep) on the
schematic views of kasel_core and kasel_core_open, with estimated wire loads and the package model
(0.2 ohm and 1 nH) on VDD. No mismatch sample was run (`--samples 0`). Each run is

    signoff sim build/kasel_dev.toml BENCH --corner CORNER --samples 0 --out build/bench_BENCH... -j N

where build/kasel_dev.toml is signoff/kasel.toml with kasel_core_open's schematic pointed at a
file that holds kasel_core_open and the sub-circuits it uses from spice/kasel_core.spice. The
committed spice/kasel_core_open.spice does not hold them, and signoff reads each cell's
schematic alone (doc/failures.md). Every phase-noise figure is an estimate from .noise.

## 2. Start-up

The start-up figures below come from one run at tt and slow_hot (`--out build/bench_startup`).
G_m and the tank's loss are taken at the frequency where Im(Y_total) = 0, and the pairs' drain
conductance is counted with the tank.

| figure | tt | slow_hot |
|---|---|---|
| gm_ratio_code0 | 3.767 | 2.731 |
| gm_ratio_code32 | 3.459 | 2.294 |
| gm_ratio_code63 | 3.225 | 2.003 |
| f_ss_code0 (GHz) | 2.2349 | 2.0854 |
| f_ss_code32 (GHz) | 1.9812 | 1.8315 |
| f_ss_code63 (GHz) | 1.8024 | 1.6552 |
| rp_open_code63 (ohm) | 265.8 | 188.2 |
| tail_vdsat_v | 0.173 | 0.190 |
| tail_margin_v | 0.521 | 0.422 |

## 3. Trim and phase noise

The trim figures come from one run at tt and slow_hot (`--out build/bench_trim`). The rows use
the mean-point estimate (pn_1m_dbc). The cycle-weighted noise holds the PMOS gates at V_G,
because no port reaches them, so its tail share is a lower bound.

| figure | tt | slow_hot |
|---|---|---|
| code | 26 | 11 |
| f_ghz | 1.99992 | 1.99704 |
| f_err_mhz | 0.085 | 2.958 |
| amp_vpk (half peak-to-peak) | 1.149 | 0.917 |
| amp_fund_v (fundamental) | 1.179 | 0.926 |
| tp_mean_v, tn_mean_v | 0.5486, 0.5486 | 0.5314, 0.5314 |
| vtop_mean_v | 1.146 | 1.042 |
| q_loaded | 4.87 | 4.18 |
| rp_ohm | 283.7 | 248.5 |
| noise_factor (mean point) | 5.17 | 3.66 |
| noise_factor_dc (DC equilibrium, estimate) | 8.24 | 6.31 |
| noise_factor_cycle (estimate) | 5.61 | 4.82 |
| noise_factor_cycle_tail (estimate) | 0.16 | 0.06 |
| f_corner_hz | 745 k | 560 k |
| pn_1m_dbc | -118.90 | -117.05 |
| pn_1m_white_dbc | -121.31 | -118.98 |
| pn_1m_cycle_dbc (estimate) | -118.54 | -115.86 |

The trim command at tt alone took 2 min 47 s of CPU before the cycle-weighted noise was added
(`--out build/bench_trim_tt`); the cycle-weighted deck adds about 8 s (scratch rerun in
build/scratch_cycle).

## 4. Transient and device stress

The tran figures come from one run at tt (`--out build/bench_tran_tt`) and the code-step figures
from one run at fast_hot (`--out build/bench_codestep_fast_hot`).

| bench | corner | figure | value |
|---|---|---|---|
| tran | tt | lo_swing_vpk | 0.624 V |
| tran | tt | power_mw | 6.386 mW |
| tran | tt | f_ghz | 1.9618 |
| tran | tt | tank_vpk | 1.139 V |
| tran | tt | startup_ns | 46.6 ns |
| tran | tt | core_pair_max_v | 1.194 V |
| tran | tt | pair_max_v | 1.821 V (VSS to G5) |
| tran | tt | ramp_over_rail_mv | 204.3 mV (VSS to R5) |
| tran | tt | rail_max_v | 1.815 V |
| codestep | fast_hot | pair_max_v | 2.522 V (VDD to G0) |
| codestep | fast_hot | over_rail_mv | 547.3 mV (VDD to G0) |
| codestep | fast_hot | rail_max_v | 1.990 V |
