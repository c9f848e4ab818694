# Design failures

Each failure met while designing Kasel: what was seen (and in which run), its cause, and the fix.
Runs are `signoff sim signoff/kasel.toml BENCH --corner C` unless named otherwise; scratch decks
were plain ngspice runs of the blocks with the kit's `.lib`.

## kasel_gm: the PMOS gates rectified their own swing
- Seen: first whole-circuit transient (scratch deck, tt, ideal coil and a fixed capacitor for the
  bank): PMOS gate mean 0.68 V against V_G = 0.33 V, VTOP 1.47 V in oscillation against 1.0 V at
  the operating point, leaving 0.33 V for the tail at 1.8 V.
- Cause: 1.2 pF coupling MIMs passed ~0.75 of the tank swing to the gates (+/-0.6 V); the gate bias
  device, an NMOS gated by VTOP, turned off at the top of that swing and conducted only at the
  bottom, so it pumped the gates up (the same mechanism as an NMOS pull-up on a bank plate).
- Fix: coupling MIMs cut to 0.15 pF (~0.35 of the swing reaches the gate) and lvt bias devices, so
  the device conducts over the whole gate swing.

## kasel_gm: the envelope settled over ~100 ns
- Seen: tran at tt failed its settled-envelope check (-0.52 % across the last 40 cycles at 300 ns);
  VTOP drifted from 1.54 to 1.24 V over the run.
- Cause: V_G came from a ~200 kOhm divider with a 0.5 pF bypass, and the gates' charge returned
  through it: a time constant of ~100 ns.
- Fix: no bypass on V_G (the two gates' ripple cancels on it), a ~20 kOhm divider (50 uA) and
  gate bias devices of L = 0.5 um; the 40 ns pushing transients then settle within 25 ns.

## kasel_buf: the follower gates rose above VDD
- Seen: scratch deck at tt: follower gate bias VB = 1.64 V and gate peaks at 2.07 V, over VDD.
- Cause: VB was two regular-Vt diodes stacked; with the gate swing on top, the p+ of the PMOS gate
  bias device (n-well at VDD) was forward biased.
- Fix: lvt sink diode at a lower current density and an lvt level-shift device at half the
  followers' density; VB 1.3 V at tt. The tran bench now prints the buffer gates' highest point
  above VDD and fails when it exceeds 0.3 V.

## kasel_tail: a gate filter with no body terminal
- Seen: the first kasel_tail had an NMOS pass device between IREF and VBP (an RC filter on the
  mirror gate); the block's ports (VDD IREF VTOP VBP) give it no VSS for its body.
- Fix: IREF and VBP are one net joined by the drawn met1 strap (the kit's metal resistor model);
  the bypass MIM and the diode's 1/gm filter the reference.

## kasel_bank: loss, turn-off and rail faults (block runs of benches/bank_ac.sp and bank_swing.sp)
- Code-0 loss hidden in the lumped model: a long plate-bias channel looked nearly lossless, but the
  same device cut in 8 series pieces showed 2-4 x the loss (a channel with its gate at AC ground is
  an RC line at 2 GHz). Fix: minimum W, L = 2 um, where the two agree within 16 % at tt; the
  bank's code-0 Q is 17 at tt (Rp 2.8 kOhm differential), listed below as open.
- Plates swung to -0.5 V on turn-off (63 to 0 at fast_hot): the switch opened while the plates were
  still near VSS. Fix: the driver holds the switch gate high for 12-21 ns while the rail rises.
- Switch gate bootstrapped to 2.61 V while undriven during a code change. Fix: the gate is driven
  until after a delay stage (9 mV overshoot left).
- On plates dipped to -13 mV under a 1.98 V gate at code 63 (terminal pair above 1.98 V). Fix: the
  on rail is held at 13-41 mV by a small divider.
- V_MID fell from 0.79 to 0.32 V on a full turn-off. Fix: wider followers and larger bypasses; it
  still sagged 0.25-0.3 V for ~25-30 ns after a code change (not re-measured after the V_MID
  change below; the bank_swing step run now ends with V_MID at 0.807 V).
- The rail pass device barely conducted at slow_cold (nfet at Vgs 0.88 V). Fix: lvt.
- pfet_01v8 w=0.42 l=20 stops ngspice at ss ("Pclm is not positive"). Fix: l = 15 um (since
  cut to 2 um, below).

## kasel_bank: V_MID took microseconds to come up from a supply ramp
- Seen: tran at tt (supply ramp, code 32) failed its swing rule: the off switches' Vgs reached
  0.21 V, because the off plates sat at ~0.19 V and swung to -0.21 V. V_MID was 0.15 V at 150 ns
  against its 0.75 V operating point. The block benches had started from the operating point and
  never saw it.
- Cause: the V_MID string ran at 1-3 uA and charged a 4 pF VREF bypass: a slew of ~0.5 V/us.
- Fix: string at 2.5-8 uA (pfet L 15 to 2 um, level diodes 0.42 to 2 um wide), and the VREF bypass
  moved from VSS to VDD (0.65 pF), so the supply ramp presets VREF near its level. V_MID is within
  0.18 V of its level 30 ns after the ramp starts at every corner (block runs); tran at tt then
  passed every swing rule (plate lowest point -0.014 V).

## kasel_gm: the PMOS gates' mean crept for ~30 ns after a kick
- Seen: trim at slow_hot and fast_hot: the 40 ns transients from a kick failed the settled-envelope
  check (+0.98 % and +0.64 % across the last 20 cycles); the amplitude reached 0.72 V in 2 ns and
  then crept up while VTOP rose 80 mV.
- Cause: the gate bias devices (lvt, W/L 0.42/0.5, ~12 kOhm) against the gate's ~0.45 pF let the
  gate's mean follow the growing swing only slowly, and VTOP followed it.
- Fix: W/L 4/0.5 (~1.3 kOhm, still ~2 % of the tank's loss); the same transients then settled to
  0.15 % and 0.07 % (scratch runs of the trim deck at code 32).

## Benches and measurement
- The time step: the ideal LC ring (tests/cases/lc_ring.cir) showed that a 5 ps step leaves the
  half-step rerun only 0.008 MHz inside its 0.5 MHz limit, so frequency transients use a 4 ps
  maximum step.
- The Leeson noise factor first came out at 78 at tt (trim, first run): the tank's noise was taken
  as the whole circuit's Norton noise less the core's, a difference of two numbers 7 % apart
  read from grids of different density. Fix: the core's Norton noise and the whole circuit's on
  the same linear grid around f0, the tank's by Nyquist on its conductance; the whole-circuit
  figure is kept as a printed cross-check (noise_check).

## Benches on the drawn core's views
- The first trim run on the reworked decks stopped with "unfilled field": a comment in
  trim_tran.sp named the fill marker itself, and the filler takes any marker left in a deck as a
  field it was not given. Fix: the comments say "marked fields".
- The start-up deck's control block stopped with 'RHS "(go - gt)/go" invalid'. Cause: gt (and
  its kin) is a comparison operator in ngspice's control language, so it cannot name a vector.
  Fix: the conductances are named gcl and gop.
- A scratch rerun of a trim noise deck outside signoff failed with "could not find a valid
  modelname". Cause: signoff runs ngspice with its own start-up file (SPICE_USERINIT_DIR, which
  sets ngbehavior=hsa), and the scratch folder had none. Fix: point SPICE_USERINIT_DIR at the
  spice folder of the signoff run whose header and cells the scratch run uses.
- The first start-up and noise decks on kasel_vco_open held the closed, open and forced copies
  as separate instances. Under mismatch each instance draws its own devices, so Y_open and
  Y_total (and the noise and the closed resonator) would have come from different circuits.
  Fix: one instance, its cross-coupling ports, chokes and VTOP force switched between 10 mohm
  and 10 Gohm by alter; the figures at tt agree with the three-copy decks within 1e-4 and a run
  takes 16 s instead of 60 s.
- After that change the noise deck stopped with "no such plot named noise1": ngspice numbers a
  noise analysis's plots after the ac plots before it, so the fixed plot names of the first deck
  pointed at nothing or at the integrated plot. Fix: `setplot previous` after each noise run.
- `signoff sim signoff/kasel.toml startup` (and trim) cannot run on the committed sources:
  "the schematic of kasel_core_open has no .subckt kasel_tail". spice/kasel_core_open.spice uses
  the pairs, tail and unit cell from spice/kasel_core.spice without holding them, and signoff reads
  each listed cell's schematic alone. The bench runs in doc/bench_runs.md used a configuration in
  build/ that is kasel.toml with kasel_core_open's schematic pointed at a file holding both.
  Open: spice/gen_core.py should write the three sub-circuits into kasel_core_open.spice too.

## Open (not met yet, in signoff/pending where a row judges it)
- Bank code-0 Q 17 at tt: the plate bias devices' channel loss. It costs ~10 % of the tank's Rp at
  code 32; start-up and amplitude rows still pass at tt.
- Bank code change: plates settle in 24-31 ns, and during a 63 to 0 step at fast_hot a switch
  terminal pair reaches 2.008 V for a few ns (benches/bank_swing.sp, last run after the V_MID
  change; 2.01-2.07 V in earlier runs). The plates now sit inside the drawn core, so no whole
  circuit bench can see them, and tran no longer prints plate extremes; bank_swing is their check.
- Code steps at fast_hot (codestep, 63 to 0 at 40 ns and 0 to 63 at 100 ns, code pins driven
  through 200 ohm with 100 ps edges): bit 0's gate bus G0 falls to -0.547 V at 100.16 ns, 2.522 V
  from VDD, and each driver's delay node DL rises to 2.33 V at 40.7 ns and falls to -0.37 V at
  100.3 ns, 0.35 V outside the rails. Both rows of the code step fail (pair 2.522 V against
  1.98 V, 547 mV over the rail against 10 mV). The driver's long delay device couples the input
  edge onto DL; its fix belongs to kasel_bank_ctl.
- The plan's design targets missed where no locked row fails (full signoff run, schematic): tank
  amplitude 1.149 V at tt against 1.2 V, phase noise -116.1 dBc/Hz at tt against -121 (the
  stretch row) and -113.1 to -113.7 at the hot corners against -115, start-up ratio 2.23 at
  slow_hot code 63 against 2.3. The core's noise factor is 8-15 against the plan's 3-5, and the
  amplitude at fast_hot (0.818 V) is 2 % above its row's 0.8 V: VTOP (0.89 V there) limits the
  swing.
- During the 20 ns supply ramp at tt (tran with the package model) the on rail R5 rises to
  0.776 V while VDD is 0.572 V (6.3 ns), and R4 and R3 follow: 204 mV over the macro's rail
  against the 10 mV of the ramp_over_rail row. The rail settles to its on level after the ramp.
  No device pair exceeds 1.98 V there, but the row fails at tt until the bank driver holds its
  rails under VDD during the ramp.
- Settled at fast_hot (tran, code 32), the gate bus G5 of the 32 on switches reaches 2.012 V
  against VSS, which is the switches' body: the pair_highest row fails there. The first version
  of the pair figure also stopped tran's run on it, which voided lo_swing and power at fast_hot.
  Fix of the bench: the pair figures are judged by their rows and never stop the run. The bus
  itself is open for kasel_bank_ctl.

## Circuit revision (block runs)

Each note gives what was seen, in which run, its cause and the fix. Runs named by bench and corner
are `signoff sim` runs of that bench; the block benches (bank_ac, bank_swing, core_swing, decap,
tail_bias) were run through a scratch configuration that lists them beside the project's benches.

### 1. The tail lost its margin with the first V_G diode

With XMVD at W = 1 um, startup printed tail_margin_v = 26 mV at slow_cold (66 mV at tt). V_G is
VDD less the diode's Vsg, so a wider diode at the same current sits at a lower overdrive and lifts
VTOP. W = 0.75 um gives 87 mV at slow_cold and 127 mV at tt (startup).

### 2. In oscillation VTOP rises above its operating point

At slow_cold, code 0, the mean VTOP is 1.441 V against 1.377 V at the operating point, and the
tail's Vds falls to 0.147 V (core_swing). The operating point's 87 mV of margin is therefore only
about 10 mV in oscillation at code 0, and the tail limits the amplitude there. This is left as it
is, since the amplitude rows hold with margin, and is listed as open.

### 3. The off bank was lossy at code 0

bank_ac at tt gave a code-0 Q of 25 with the fixed MIM (array alone 6.7, Rp 2.83 kOhm). Gating
the plate-bias devices off removed the loss (Rp 267 kOhm), so it was the bias channels, each an
lvt device gated by VDD and always on. The off plates are now held by clamps gated by the rail,
which conduct only near the plate's lowest point, and on plates by pull-downs gated by G. The
large-signal code-0 Rp of the array is 420 kOhm at fast_hot (bank_swing).

### 4. The switch gate buses rode above VDD

With the tank's 2f common mode in the drive, bank_swing at fast_hot gave G at 2.038 V at code 63
and 2.076 V across a 63-to-0 step: an on switch's channel couples the plates' common mode into its
gate, and the pull-up holds G only at DC. A 45 fF hold MIM a cell and a wider pull-down on the
plates left 1.991 V and 2.015 V. The fix is a bleeder that sets G's high level below VDD against
a weaker pull-up, and a 0.45 pF hold MIM a cell: 1.953 V settled and 1.973 V across the step.

### 5. The trimmed frequency fell with the larger swing

After VTOP was raised, trim transients at tt gave 2.138 GHz at code 0 and 1.757 GHz at code 63
(scratch 40 ns runs of the whole macro), about 4 % under startup's small-signal 2.235 GHz, because
the core's large-signal capacitance grows with the swing. C_FIX_PF was cut from 0.52 to 0.44.

### 6. The off plates settle slowly

At tt, code 0, the frequency rose by 3 MHz between the windows 30-40 ns and 120-150 ns of a 150 ns
run (scratch run of the whole macro), and not at code 63. The clamps pump the off plates up
over many cycles, and their junction capacitance falls as they rise. The 40 ns trim transients
therefore read a code-0 frequency a few MHz under the settled one. Open.

### 7. The buffer's gates rose above VDD at slow_cold

core_swing at slow_cold put the follower gates 0.133 V over VDD at code 0, which forward-biases
the p+ of the gate-bias pfets. VB was lowered by running the level-shift device at 1/15 of the
followers' density (W 12 to 96 um) and the coupling cut to 22 fF. The output common mode fell
with VB, under its 0.6 V target (core_swing), which is listed as open.

### 8. Bench and tool problems

- A plain ngspice run of the kit without `set ngbehavior=hsa` fails on the 2160 um tail ("could
  not find a valid modelname"); signoff runs with that mode, so scratch folders carry a
  .spiceinit with it.
- signoff includes only the listed cells: bank_ac first stopped on an unknown kasel_bank_unit,
  and now includes the unit's own file.
- `signoff sim signoff/kasel.toml trim` stops at once: "the schematic of kasel_core_open has no
  .subckt kasel_tail", because kasel_core_open.spice uses the sub-circuits of kasel_core.spice.
  The trim runs here used a configuration without kasel_core_open in its cells.
- ngspice's max() and min() take no scalar pairs; bank_swing compares in if blocks instead.

### 9. The delay node was pumped past both rails at a code step

codestep at fast_hot gave 2.34 V between VDD and DL, DL having risen to 2.33 V at 40.7 ns and
fallen to -0.37 V at 100.3 ns in every driver (over_rail_mv 368.8). The turn-off delay was a
nfet 14 um long, and its channel charge, formed and removed by each edge of DN, went to DL. DL now
follows DP through a 26 um poly resistor into a 6 um MIM. The delay to the NOR's threshold is
10.6 to 10.8 ns at fast_hot against 10.9 to 11.2 ns before (scratch block deck of the six
drivers and the bank).

### 10. GX rode over VDD during the supply ramp

tran at tt gave ramp_over_rail_mv = 62.8 on GN to GX of bit 5, the bit that is on at code 32.
GX, between the NOR's two pfets, floated at 63 mV over VDD from 10 ns on: the DL pfet sat at VDD
and was the last to open, and its channel charge stayed on GX. The same node gave 66 mV after the
0-to-63 step (codestep, fast_hot). The DP pfet now sits at VDD and the DL pfet at GN.

### 11. Channel charge of the logic devices stepped their outputs past the rails

With the delay fixed, the code pin's 100 ps edge still stepped DN, DP, GN and GX by 20 to 45 mV
past the rails (scratch block deck, fast_hot): a device that turns off leaves half its channel
charge on its output. The NOR now takes DP instead of the pin, and DN, DP and GN carry MIMs. The
worst left is 6.0 mV, DN over VDD at 100.04 ns (codestep, fast_hot), and 5.4, 5.2 and 5.0 mV
over the rail during the ramp at tt, fast_hot and slow_cold (tran). On the extracted core the
same figures are 6.03 mV (codestep, fast_hot) and 5.50 mV (tran, tt).

### 12. A code step lifts the rail over 1.98 V

codestep at fast_hot still gives pair_max_v = 1.9859 V (1.9858 V on the extracted core), open. VDD sits at 1.979 V behind the
package at fast_hot and its 2f ripple reaches 1.9799 V, so the row leaves about 0.1 mV for
anything that lifts a node over the supply. The DN step of note 11 (6.0 mV) is the largest pair
now, and the rail itself reaches 1.9832 V after the 0-to-63 step, as the G pull-ups start all at
once and ring the package's 1 nH against the decap. A linear model of the package and
kasel_decap with ideal parts gives 1.3 mV of overshoot over the rail's level before a 1 mA load step, and about
0.2 mV with the damped MIM at 120 pF. Meeting the row needs the decap raised that far and every
step on DN, DP and GN brought under the rail, and neither is done.

### 13. The slow_cold transient did not settle

tran at slow_cold on the schematic core stopped in its post step: the envelope moved by 0.508 %
across the window, over the 0.5 % limit. Read from the same waveform, the excess over the rail
during the ramp is 5.0 mV and the rail peaks at 1.634 V. The run was not repeated with the
earlier drivers, so it is not known whether they settled. Open.
