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

The start-up figures below come from one run at tt (`--out build/bench_startup1`, 16 s of CPU)
and one at slow_hot, slow_cold and fast_hot (`--out build/bench_startup2`), both on the deck
with one kasel_vco_open. The earlier three-copy deck (`build/bench_startup`,
`build/bench_startup_cold_fast`) gave the same figures within 1e-4. Twelve mismatch samples at tt
(`--out build/bench_startup_mm`) gave gm_ratio_code0 from 3.749 to 3.801 and gm_ratio_code63
from 3.208 to 3.255. G_m and the tank's
loss are taken at the frequency where Im(Y_total) = 0, and the pairs' drain conductance is
counted with the tank.

| figure | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| gm_ratio_code0 | 3.767 | 2.731 | 4.573 | 2.730 |
| gm_ratio_code32 | 3.459 | 2.294 | 4.019 | 2.601 |
| gm_ratio_code63 | 3.225 | 2.003 | 3.624 | 2.498 |
| f_ss_code0 (GHz) | 2.2349 | 2.0854 | 2.1322 | 2.3410 |
| f_ss_code32 (GHz) | 1.9812 | 1.8315 | 1.8740 | 2.0958 |
| f_ss_code63 (GHz) | 1.8024 | 1.6552 | 1.6955 | 1.9189 |
| rp_open_code63 (ohm) | 265.8 | 188.2 | 274.3 | 232.6 |
| tail_vdsat_v | 0.173 | 0.190 | 0.159 | 0.188 |
| tail_margin_v | 0.521 | 0.422 | 0.135 | 0.939 |

## 3. Trim and phase noise

The trim figures come from one run at tt and slow_hot on the final decks
(`--out build/bench_trim2`); the earlier decks with three copies (`build/bench_trim`) gave the
same figures within 1e-4. The rows use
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

The trim command at tt alone, on the final decks with the cycle-weighted noise, took 160 s of
CPU (157.5 s user and 2.3 s system, `--out build/bench_trim_tt2`, alone on its core): six
transients of 40 ns, the noise deck and the cycle deck. Its figures equal those above.

## 4. Transient and device stress

The tran figures come from one run at tt (`--out build/bench_tran_tt`, 195 s of CPU), one at
fast_hot (`--out build/bench_tran_fast_hot`, whose post step then stopped on the pair rule and
was rerun by hand on the same waveform once the pair figures no longer stop the run) and the code-step figures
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
| tran | fast_hot | lo_swing_vpk | 0.435 V |
| tran | fast_hot | power_mw | 7.423 mW |
| tran | fast_hot | f_ghz | 2.1056 |
| tran | fast_hot | tank_vpk | 0.833 V |
| tran | fast_hot | startup_ns | 31.8 ns |
| tran | fast_hot | pair_max_v | 2.012 V (VSS to G5) |
| tran | fast_hot | ramp_over_rail_mv | 204.5 mV (VSS to R5) |
| tran | fast_hot | rail_max_v | 1.995 V |
| codestep | fast_hot | pair_max_v | 2.522 V (VDD to G0) |
| codestep | fast_hot | over_rail_mv | 547.3 mV (VDD to G0) |
| codestep | fast_hot | rail_max_v | 1.990 V |

## 5. Pushing

One run at tt (`--out build/bench_pushing_tt`) gave pushing_mhz_per_v = 8.38 (1.9625 GHz at
1.7 V, 1.9608 GHz at 1.9 V) with the package model on VDD.
