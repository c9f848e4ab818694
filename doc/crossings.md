# Kasel at the crossings

## 1. Conditions

Beside the four locked corners, the specification's ranges allow a process corner to meet either
end of the supply and temperature ranges and either end of the passive spreads. Five such
crossings are defined in `signoff/crossings/kasel_crossings.toml`, as listed in the following
table.

| crossing | process | VDD (V) | T (C) | resistors and MIM |
|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 | -40 | typical |
| ff_hot_lowvdd | ff | 1.62 | 105 | low |
| ff_cold_highvdd | ff | 1.98 | -40 | low |
| ss_cold_lowrc | ss | 1.62 | -40 | low |
| ff_hot_highrc | ff | 1.98 | 105 | high |

`make crossings -j4` runs the start-up, trim and tran benches once at each crossing, with no
mismatch samples, on the same configuration as the sign-off (kasel_core and kasel_core_open from
their Magic extraction, the other blocks as schematics). The results are held to the locked
limits, but no row of a crossing is part of `.ci/run`.

## 2. Results

The figures below come from `make -k crossings -j4` on the circuit of commit 80fd249 on
2026-12-25, all 15 runs completed (29 minutes of wall time). After the bank's plate sinks and VDD
clamps (commit 10fc705) only the tran run at ff_cold_highvdd was repeated, and the table gives
its figures in that column (marked *); the other runs describe the circuit before them. signoff marks each row "on the
schematic" for the same reason as in the README: the bit drivers, the buffer and the decoupling
have no layout.

| figure | ss_cold_typrc | ff_hot_lowvdd | ff_cold_highvdd | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| start-up margin, code 0 / 63 | 5.89 / 4.70 | 3.90 / 3.16 | 5.48 / 4.79 | 6.48 / 5.45 | 3.19 / 2.30 |
| f_ss at code 0 / 63 (GHz) | 2.252 / 1.871 | 2.287 / 1.935 | 2.317 / 1.958 | 2.297 / 1.961 | 2.191 / 1.741 |
| tail margin (V) | 0.066 | 0.133 | 0.123 | 0.066 | 0.201 |
| trim code | 25 | 40 | 29 | 37 | 19 |
| trim error (MHz) | 1.33 | 1.61 | 0.22 | 1.14 | 1.37 |
| tank amplitude (V peak) | 1.47 | 1.21 | 1.71 | 1.50 | 1.13 |
| loaded Q | 5.67 | 4.41 | 4.62 | 6.22 | 3.51 |
| phase noise at 1 MHz, mean point (dBc/Hz) | -120.3 | -117.9 | -119.2 | -120.3 | -117.0 |
| phase noise at 1 MHz, cycle-weighted F (dBc/Hz) | -120.2 | -118.1 | -121.6 | -120.4 | -116.7 |
| frequency at code 32 (GHz, tran) | 1.960 | 2.038 | 1.977 * | 2.019 | 1.913 |
| buffer output swing (V peak) | 0.593 | 0.441 | 0.607 * | 0.561 | 0.456 |
| supply power (mW) | 7.12 | 7.43 | 9.10 * | 7.10 | 9.34 |
| start-up time (ns) | 107 | 70 | 79 * | 99 | 48 |
| device terminal pair, settled (V) | 1.6207 | 1.6196 | 1.98132 * | 1.6212 | 1.9791 |
| excess over the rail on the ramp (mV) | 5.28 | 3.32 | 6.56 * | 5.45 | 3.80 |
| highest internal VDD - VSS (V) | 1.634 | 1.632 | 1.997 * | 1.633 | 1.997 |
| supply ripple (mV) | 2.94 | 1.06 | 2.17 * | 4.12 | 0.19 |
| bank plate lowest point (V) | 0.101 | 0.178 | 0.080 * | 0.092 | 0.399 |
| switch terminal pair on the plates (V) | 1.481 | 1.419 | 1.898 * | 1.490 | 1.536 |

Every row is met at every crossing with two exceptions. The stretch phase-noise row (-121 dBc/Hz)
is missed at all five, as it is at tt. The settled device pair at ff_cold_highvdd is 1.98132 V
against 1.98 V, and it stands in signoff/pending as kasel_crossings:spec:pair_highest.

The trim search stays inside the code range at every crossing (codes 19 to 40, out_of_range 0).
The narrowest end is code 63 at ss_cold_lowrc, where f_ss is 1.961 GHz, 1.9 % under 2.0 GHz.

## 3. The device pair at ff, 1.98 V, -40 C

The pair left is GU to G in the driver of bit 2 (tran names xvco.xctl.xdrv2.gu to xvco.g2): GU,
the gate source's node, sits at the macro's VDD, and each off gate bus ripples at 2f under VSS
(bit 2 by 2.8 mV). VDD itself peaks at 1.98009 V in the same settled window. The attempts at it,
and the remedy left (about four times the gate hold MIM on bits 2 to 4, with more direct
decoupling), are in doc/failures.md, 3.16.
