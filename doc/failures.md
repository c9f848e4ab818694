# Design failures of the circuit revision

Each note gives what was seen, in which run, its cause and the fix. Runs named by bench and corner
are `signoff sim` runs of that bench; the block benches (bank_ac, bank_swing, core_swing, decap,
tail_bias) were run through a scratch configuration that lists them beside the project's benches.
Earlier failures are in `docs/failures.md`.

## 1. The tail lost its margin with the first V_G diode

With XMVD at W = 1 um, startup printed tail_margin_v = 26 mV at slow_cold (66 mV at tt). V_G is
VDD less the diode's Vsg, so a wider diode at the same current sits at a lower overdrive and lifts
VTOP. W = 0.75 um gives 87 mV at slow_cold and 127 mV at tt (startup).

## 2. In oscillation VTOP rises above its operating point

At slow_cold, code 0, the mean VTOP is 1.441 V against 1.377 V at the operating point, and the
tail's Vds falls to 0.147 V (core_swing). The operating point's 87 mV of margin is therefore only
about 10 mV in oscillation at code 0, and the tail limits the amplitude there. This is left as it
is, since the amplitude rows hold with margin, and is listed as open.

## 3. The off bank was lossy at code 0

bank_ac at tt gave a code-0 Q of 25 with the fixed MIM (array alone 6.7, Rp 2.83 kOhm). Gating
the plate-bias devices off removed the loss (Rp 267 kOhm), so it was the bias channels, each an
lvt device gated by VDD and always on. The off plates are now held by clamps gated by the rail,
which conduct only near the plate's lowest point, and on plates by pull-downs gated by G. The
large-signal code-0 Rp of the array is 420 kOhm at fast_hot (bank_swing).

## 4. The switch gate buses rode above VDD

With the tank's 2f common mode in the drive, bank_swing at fast_hot gave G at 2.038 V at code 63
and 2.076 V across a 63-to-0 step: an on switch's channel couples the plates' common mode into its
gate, and the pull-up holds G only at DC. A 45 fF hold MIM a cell and a wider pull-down on the
plates left 1.991 V and 2.015 V. The fix is a bleeder that sets G's high level below VDD against
a weaker pull-up, and a 0.45 pF hold MIM a cell: 1.953 V settled and 1.973 V across the step.

## 5. The trimmed frequency fell with the larger swing

After VTOP was raised, trim transients at tt gave 2.138 GHz at code 0 and 1.757 GHz at code 63
(scratch 40 ns runs of the whole macro), about 4 % under startup's small-signal 2.235 GHz, because
the core's large-signal capacitance grows with the swing. C_FIX_PF was cut from 0.52 to 0.44.

## 6. The off plates settle slowly

At tt, code 0, the frequency rose by 3 MHz between the windows 30-40 ns and 120-150 ns of a 150 ns
run (scratch run of the whole macro), and not at code 63. The clamps pump the off plates up
over many cycles, and their junction capacitance falls as they rise. The 40 ns trim transients
therefore read a code-0 frequency a few MHz under the settled one. Open.

## 7. The buffer's gates rose above VDD at slow_cold

core_swing at slow_cold put the follower gates 0.133 V over VDD at code 0, which forward-biases
the p+ of the gate-bias pfets. VB was lowered by running the level-shift device at 1/15 of the
followers' density (W 12 to 96 um) and the coupling cut to 22 fF. The output common mode fell
with VB, under its 0.6 V target (core_swing), which is listed as open.

## 8. Bench and tool problems

- A plain ngspice run of the kit without `set ngbehavior=hsa` fails on the 2160 um tail ("could
  not find a valid modelname"); signoff runs with that mode, so scratch folders carry a
  .spiceinit with it.
- signoff includes only the listed cells: bank_ac first stopped on an unknown kasel_bank_unit,
  and now includes the unit's own file.
- `signoff sim signoff/kasel.toml trim` stops at once: "the schematic of kasel_core_open has no
  .subckt kasel_tail", because kasel_core_open.spice uses the sub-circuits of kasel_core.spice.
  The trim runs here used a configuration without kasel_core_open in its cells.
- ngspice's max() and min() take no scalar pairs; bank_swing compares in if blocks instead.
