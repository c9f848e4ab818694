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

The figures below come from `make crossings` on the circuit of commit c4fafd5 on 2026-12-25, all
15 runs completed. They took three invocations of make, since make stops starting runs at the
first row missed; later commits did not change the circuit. signoff marks each row "on the
schematic" for the same reason as in the README: the bit drivers, the buffer and the decoupling
have no layout.

| figure | ss_cold_typrc | ff_hot_lowvdd | ff_cold_highvdd | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| start-up margin, code 0 / 63 | 6.03 / 4.81 | 4.01 / 3.25 | 5.58 / 4.88 | 6.62 / 5.58 | 3.29 / 2.37 |
| f_ss at code 0 / 63 (GHz) | 2.278 / 1.886 | 2.316 / 1.952 | 2.345 / 1.975 | 2.324 / 1.978 | 2.218 / 1.756 |
| tail margin (V) | 0.066 | 0.133 | 0.123 | 0.066 | 0.201 |
| trim code | 27 | 44 | 32 | 40 | 20 |
| trim error (MHz) | 1.56 | 2.16 | 1.94 | 1.41 | 2.59 |
| tank amplitude (V peak) | 1.48 | 1.22 | 1.72 | 1.51 | 1.15 |
| loaded Q | 5.71 | 4.47 | 4.63 | 6.27 | 3.56 |
| phase noise at 1 MHz, mean point (dBc/Hz) | -120.0 | -117.7 | -118.9 | -120.0 | -116.7 |
| phase noise at 1 MHz, cycle-weighted F (dBc/Hz) | -119.9 | -117.9 | -121.4 | -120.2 | -116.5 |
| frequency at code 32 (GHz, tran) | 1.976 | 2.055 | 1.999 | 2.036 | 1.927 |
| buffer output swing (V peak) | 0.594 | 0.446 | 0.610 | 0.562 | 0.468 |
| supply power (mW) | 6.96 | 7.24 | 8.72 | 6.94 | 9.10 |
| start-up time (ns) | 108 | 68 | 80 | 100 | 67 |
| device terminal pair, settled (V) | 1.6211 | 1.6197 | 1.9811 | 1.6217 | 1.9792 |
| excess over the rail on the ramp (mV) | 5.27 | 4.04 | 8.52 | 5.40 | 5.29 |
| highest internal VDD - VSS (V) | 1.634 | 1.633 | 1.998 | 1.634 | 1.997 |
| supply ripple (mV) | 3.31 | 1.25 | 2.47 | 4.57 | 0.25 |
| bank plate lowest point (V) | 0.071 | 0.137 | 0.047 | 0.062 | 0.196 |
| switch terminal pair on the plates (V) | 1.503 | 1.460 | 1.879 | 1.513 | 1.754 |

Every row is met at every crossing with two exceptions. The stretch phase-noise row (-121 dBc/Hz)
is missed at all five, as it is at tt. The settled device pair at ff_cold_highvdd is 1.9811 V
against 1.98 V, and it stands in signoff/pending as kasel_crossings:spec:pair_highest.

The trim search stays inside the code range at every crossing (codes 20 to 44, out_of_range 0).
The narrowest end is code 63 at ss_cold_lowrc, where f_ss is 1.978 GHz, 1.1 % under 2.0 GHz.

## 3. The device pair at ff, 1.98 V, -40 C

The pair left is GN to G in the driver of bit 2 (tran names xvco.g2 to xvco.xctl.xdrv2.gn; at
f11aabd bits 2, 3 and 4 gave 1.98117, 1.98103 and 1.98081 V): GN sits at the macro's VDD, and
each off gate bus ripples at 2f by about 2 mV under VSS. The three attempts at it, and the remedy
left (about four times the gate hold MIM on bits 2 to 4), are in doc/failures.md, 3.16.
