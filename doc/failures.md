# Kasel design failures

Each design failure met while building Kasel is noted here with what was seen, its cause and
the fix. Runs named by bench and corner are `signoff sim` runs of that bench on the sources of
their time. Scratch decks were plain ngspice runs of a block with the kit's `.lib`.

## 1. First circuit (schematic)

### 1.1 The PMOS gates rectified their own swing
The first whole-circuit transient at tt (scratch deck) put the PMOS gate mean at 0.68 V against
V_G = 0.33 V, and VTOP rose to 1.47 V. The 1.2 pF coupling MIMs passed about 0.75 of the tank's
swing, and the gate bias device, gated by VTOP, turned off at the top of that swing, so it
pumped the gates up. The coupling was cut to 0.15 pF and the bias devices made lvt, so they
conduct over the whole gate swing.

### 1.2 The envelope settled over 100 ns
tran at tt failed its settled-envelope check (-0.52 % over the last 40 cycles), with VTOP
drifting from 1.54 to 1.24 V. V_G came from a 200 kOhm divider with a 0.5 pF bypass, a time
constant of about 100 ns for the gates' charge. The divider was cut to 20 kOhm without a bypass,
and the gate bias devices to L = 0.5 um.

### 1.3 The follower gates rose above VDD
In a scratch deck at tt the buffer's follower gates peaked at 2.07 V, forward-biasing the p+ of
their bias pfets, because VB was two stacked regular-Vt diodes. An lvt sink diode and an lvt
level-shift device lowered VB to 1.3 V, and tran prints the gates' highest point above VDD.

### 1.4 A tail filter with no body terminal
The first kasel_tail held an NMOS pass device between IREF and VBP, but the block had no VSS
port for its body. IREF and VBP became one net (later one port, VBP).

### 1.5 The off bank's plate bias
A long plate-bias channel looked nearly lossless as one device but showed 2 to 4 times the loss
when cut into 8 series pieces (a channel with its gate at AC ground is an RC line at 2 GHz). In
a 63-to-0 step at fast_hot the plates swung to -0.5 V, because the switch opened while they
were still near VSS, so the driver now holds G high until a delay stage has fallen. The rail
pass device barely conducted at slow_cold and was made lvt. `pfet_01v8 w=0.42 l=20` stopped
ngspice at ss ("Pclm is not positive").

### 1.6 V_MID took microseconds to come up
tran at tt (supply ramp, code 32) found off plates at 0.19 V swinging to -0.21 V, with V_MID
at 0.15 V 150 ns into the run against its 0.75 V level. The block benches had started from the
operating point. The V_MID string ran at 1 to 3 uA into a 4 pF bypass. The string now runs at
2.5 to 8 uA and the VREF bypass goes to VDD, so the ramp presets VREF.

### 1.7 The PMOS gates' mean crept after a kick
trim at slow_hot and fast_hot failed the settled-envelope check (+0.98 % and +0.64 %): the gate
bias devices (W/L 0.42/0.5) let the gate mean follow the growing swing only slowly. At W/L 4/0.5
the transients settled to 0.15 % and 0.07 %.

### 1.8 Benches and measurement
- A 5 ps step left the ideal LC ring's half-step rerun only 0.008 MHz inside its 0.5 MHz limit,
  so frequency transients use 4 ps.
- The first Leeson noise factor came out at 78 at tt, because the tank's noise was taken as a
  difference of two close numbers read from different grids. The core's and the whole
  circuit's Norton noise are now read on one grid, and the tank's comes from its conductance.
- A comment in trim_tran.sp that named the fill marker made the filler stop with "unfilled
  field". The comments say "marked fields".
- `gt` is an operator in ngspice's control language and cannot name a vector. The conductances
  are named gcl and gop.
- Scratch reruns of signoff decks need SPICE_USERINIT_DIR pointed at the run's spice folder
  (it sets ngbehavior=hsa), else "could not find a valid modelname".
- The first start-up and noise decks held closed, open and forced copies of the core. Under
  mismatch each copy draws its own devices, so the figures would have come from different
  circuits. One instance is now switched by alter between 10 mohm and 10 Gohm links.
- ngspice numbers a noise analysis's plots after the ac plots before it, so the fixed plot
  names pointed at nothing. The decks use `setplot previous` after each noise run.
- The pair figures first stopped tran's run, which voided lo_swing and power at fast_hot.
  They are now judged by their rows and never stop the run.

## 2. Drawn core

### 2.1 The extraction lowered the frequency by 16 %
The first extracted startup run at tt (fixed MIM 0.52 pF) gave f_ss 1.884 GHz at code 0 and
1.618 GHz at code 63, and slow_hot's code-63 ratio fell to 1.945. The bank's metal-3 spines and
plates, the metal-4 fingers and about 1 fF of fringe on each small fixed unit add about 0.4 pF
across the tank. With no fixed MIM, startup gave 2.337 to 2.440 GHz at code 0 and 1.832 to
2.024 GHz at code 63 over the four corners. The fixed MIM was set to 0.10 pF (10 units), which
puts the trimmed codes at 20 (slow_hot), 26 (tt) and 40 (fast_hot), and the layout now takes
the unit count from spice/gen_core.py.

### 2.2 Tank routes
The extraction holds no series resistance, so the route resistance of the drawn squares is
added at the top with the kit's metal resistor models. The met5 path lengths from the coil port
to the farthest device differ by 3.5 um between TP and TN (126.9 and 123.3 um), because the
farthest bank finger of each net lies at a different height. The buses themselves are mirror
images.

### 2.3 Probing inside the core
The plates left the whole-circuit benches once the core was drawn, and the plate rows were
dropped. The benches now probe the plates of each bit's first unit cell by their schematic
names, which signoff maps onto the extraction, and the rows are back.

### 2.4 The tank fingers necked under the other net's bus
An AC run of kasel_core_open at tt, code 63, on its rc and c extractions put the core's series
resistance at 0.81 ohm differential at 2 GHz (commit 82f5de6). Each metal-4 finger narrowed to
0.6 um for 10.6 um under the other net's bus, about 18 squares in the path to half the bank,
and met each spine through 8 via3 cuts. The fingers were drawn at full width with 40-cut pads,
and the other net's spines neck under them. At 3.2 um the fingers gave 0.54 ohm but
added 48 fF of differential capacitance, and TP to TN rose from 104 to 135 fF, so they were
kept at 2 um (0.56 ohm, 15 fF). Row 0's finger first lay 0.375 um from the fixed units' met4
plates (met4.5b) and its pads 0.6 um from a fixed unit's capm (capm.11), so it grows upwards.

### 2.5 The tank buses hold most of the remaining resistance
Widening the metal-5 buses from 10 to 16 um cut the series resistance from 0.56 to 0.45 ohm and
added 22 fF (same method as 2.4). A metal-4 strap 1.6 um wider over each pair's drain straps
changed nothing (0.456 ohm) and broke met4.5b between the pair rows, so it was dropped. The
buses were set to 14 um (0.46 ohm, 29 fF more than at 82f5de6 in all). `make esr` puts the
core at 0.42 ohm differential at f0 against 0.60 ohm at 82f5de6. The bus carries the bank's
and the pairs' current from the top edge down about 127 um, so 0.35 ohm needs the coil's ports
nearer the pairs or the bank fed from both ends, not a wider bus.

### 2.6 Fill blocks inside the core falsified its extraction
With the fill-block layers of metals 3 to 5 drawn in kasel_core, `signoff run
signoff/kasel_core.toml` passed DRC and LVS, but the wiring capacitance fell from 4095 to
3184 fF (TP from 628 to 345 fF) and core_startup rose from 2.51 to 2.68. Magic reads the
layers as obstruction tiles on the metal planes, and those hide the metal from the substrate
in extraction. The diffusion and poly blocks (22/24, 33/24) cost LVS nearly every device, and
those of metals 1 and 2 gave 5064 via1 enclosure errors in Magic. The blocks of metals 3 to 5
are now written as a cell of their own, kasel_core_fill, for the top level.

## 3. Circuit revision (block runs)

Each note gives what was seen, in which run, its cause and the fix. Runs named by bench and corner
are `signoff sim` runs of that bench; the block benches (bank_ac, bank_swing, core_swing, decap,
tail_bias) were run through a scratch configuration that lists them beside the project's benches.

### 3.1 The tail lost its margin with the first V_G diode

With XMVD at W = 1 um, startup printed tail_margin_v = 26 mV at slow_cold (66 mV at tt). V_G is
VDD less the diode's Vsg, so a wider diode at the same current sits at a lower overdrive and lifts
VTOP. W = 0.75 um gives 87 mV at slow_cold and 127 mV at tt (startup).

### 3.2 In oscillation VTOP rises above its operating point

At slow_cold, code 0, the mean VTOP is 1.441 V against 1.377 V at the operating point, and the
tail's Vds falls to 0.147 V (core_swing). The operating point's 87 mV of margin is therefore only
about 10 mV in oscillation at code 0, and the tail limits the amplitude there. This is left as it
is, since the amplitude rows hold with margin, and is listed as open.

### 3.3 The off bank was lossy at code 0

bank_ac at tt gave a code-0 Q of 25 with the fixed MIM (array alone 6.7, Rp 2.83 kOhm). Gating
the plate-bias devices off removed the loss (Rp 267 kOhm), so it was the bias channels, each an
lvt device gated by VDD and always on. The off plates are now held by clamps gated by the rail,
which conduct only near the plate's lowest point, and on plates by pull-downs gated by G. The
large-signal code-0 Rp of the array is 420 kOhm at fast_hot (bank_swing).

### 3.4 The switch gate buses rode above VDD

With the tank's 2f common mode in the drive, bank_swing at fast_hot gave G at 2.038 V at code 63
and 2.076 V across a 63-to-0 step: an on switch's channel couples the plates' common mode into its
gate, and the pull-up holds G only at DC. A 45 fF hold MIM a cell and a wider pull-down on the
plates left 1.991 V and 2.015 V. The fix is a bleeder that sets G's high level below VDD against
a weaker pull-up, and a 0.45 pF hold MIM a cell: 1.953 V settled and 1.973 V across the step.

### 3.5 The trimmed frequency fell with the larger swing

After VTOP was raised, trim transients at tt gave 2.138 GHz at code 0 and 1.757 GHz at code 63
(scratch 40 ns runs of the whole macro), about 4 % under startup's small-signal 2.235 GHz, because
the core's large-signal capacitance grows with the swing. C_FIX_PF was cut from 0.52 to 0.44.

### 3.6 The off plates settle slowly

At tt, code 0, the frequency rose by 3 MHz between the windows 30-40 ns and 120-150 ns of a 150 ns
run (scratch run of the whole macro), and not at code 63. The clamps pump the off plates up
over many cycles, and their junction capacitance falls as they rise. The 40 ns trim transients
therefore read a code-0 frequency a few MHz under the settled one. Fixed by the plate sinks of
4.7.

### 3.7 The buffer's gates rose above VDD at slow_cold

core_swing at slow_cold put the follower gates 0.133 V over VDD at code 0, which forward-biases
the p+ of the gate-bias pfets. VB was lowered by running the level-shift device at 1/15 of the
followers' density (W 12 to 96 um) and the coupling cut to 22 fF. The output common mode fell
with VB, under its 0.6 V target (core_swing), which is listed as open.

### 3.8 Bench and tool problems

- A plain ngspice run of the kit without `set ngbehavior=hsa` fails on the 2160 um tail ("could
  not find a valid modelname"); signoff runs with that mode, so scratch folders carry a
  .spiceinit with it.
- signoff includes only the listed cells: bank_ac first stopped on an unknown kasel_bank_unit,
  and now includes the unit's own file.
- `signoff sim signoff/kasel.toml trim` stops at once: "the schematic of kasel_core_open has no
  .subckt kasel_tail", because kasel_core_open.spice uses the sub-circuits of kasel_core.spice.
  The trim runs here used a configuration without kasel_core_open in its cells. The cell entry
  of kasel_core_open in signoff/kasel.toml now lists both files as its schematic.
- The kit's combined models stop on an nfet_01v8 of L = 30 um ("could not find a valid
  modelname"), so 20 um is the longest single device.
- ngspice's max() and min() take no scalar pairs; bank_swing compares in if blocks instead.

### 3.9 The delay node was pumped past both rails at a code step

codestep at fast_hot gave 2.34 V between VDD and DL, DL having risen to 2.33 V at 40.7 ns and
fallen to -0.37 V at 100.3 ns in every driver (over_rail_mv 368.8). The turn-off delay was a
nfet 14 um long, and its channel charge, formed and removed by each edge of DN, went to DL. DL now
follows DP through a 26 um poly resistor into a 6 um MIM. The delay to the NOR's threshold is
10.6 to 10.8 ns at fast_hot against 10.9 to 11.2 ns before (scratch block deck of the six
drivers and the bank). The poly resistor is outside the device set, and notes 3.17 to 3.22
replace the delay by a current-starved stage.

### 3.10 GX rode over VDD during the supply ramp

tran at tt gave ramp_over_rail_mv = 62.8 on GN to GX of bit 5, the bit that is on at code 32.
GX, between the NOR's two pfets, floated at 63 mV over VDD from 10 ns on: the DL pfet sat at VDD
and was the last to open, and its channel charge stayed on GX. The same node gave 66 mV after the
0-to-63 step (codestep, fast_hot). The DP pfet now sits at VDD and the DL pfet at GN.

### 3.11 Channel charge of the logic devices stepped their outputs past the rails

With the delay fixed, the code pin's 100 ps edge still stepped DN, DP, GN and GX by 20 to 45 mV
past the rails (scratch block deck, fast_hot): a device that turns off leaves half its channel
charge on its output. The NOR now takes DP instead of the pin, and DN, DP and GN carry MIMs. The
worst left is 6.0 mV, DN over VDD at 100.04 ns (codestep, fast_hot), and 5.4, 5.2 and 5.0 mV
over the rail during the ramp at tt, fast_hot and slow_cold (tran). On the extracted core the
same figures are 6.03 mV (codestep, fast_hot) and 5.50 mV (tran, tt).

### 3.12 A code step lifts the rail over 1.98 V

codestep at fast_hot still gives pair_max_v = 1.9859 V (1.9858 V on the extracted core), open. VDD
sits at 1.979 V behind the package at fast_hot and its 2f ripple reaches 1.9799 V, so the row
leaves about 0.1 mV for anything that lifts a node over the supply. The DN step of note 11 (6.0 mV)
is the largest pair now, and the rail itself reaches 1.9832 V after the 0-to-63 step, as the G
pull-ups start all at once and ring the package's 1 nH against the decap. A linear model of the
package and kasel_decap with ideal parts gives 1.3 mV of overshoot over the rail's level before a
1 mA load step, and about 0.2 mV with the damped MIM at 120 pF. Meeting the row needs the decap
raised that far and every step on DN, DP and GN brought under the rail, and neither is done.

### 3.12a Two more attempts at the code-step pair

Both were codestep runs at fast_hot on the schematic core (`signoff sim` with a scratch
configuration that lists kasel_core without its layout). A 12 um MIM on DN (four times the area)
and the damped decoupling raised from 40 to 120 pF (MIM 245 um, channel W 300 um) gave pair_max_v =
1.9814 V with the rail at 1.9803 V. The DN MIM then returned to VSS instead of VDD, so DN's fall no
longer kicks the rail, which gave 1.9808 V with the rail at 1.9802 V, and GN and GX of every driver
2 mV over the rail at 101.6 ns. The rail itself rings over the source's 1.98 V after the 0-to-63
step, so the row can be met only by a supply that never overshoots the source. Both changes were
taken out again: 80 pF more MIM for 5 mV gains no row. The row stays in signoff/pending. With the
drivers of notes 3.14 to 3.16 it reads 1.9819 V (codestep, fast_hot, .ci/run at f11aabd), and the
largest pair is VDD to VSS itself: the rail's overshoot alone sets the row, and no driver node
rises more than 4.6 mV over the rail. With the slew-limited drivers of notes 3.17 to 3.22 the row
is met: 1.97978 V, VDD itself, with 0.95 mV of excess over the rail (codestep, fast_hot, steps at
40 and 160 ns of a 300 ns run).

### 3.13 The slow_cold transient did not settle

tran at slow_cold on the schematic core stopped in its post step: the envelope moved by 0.508 %
across the window, over the 0.5 % limit. Read from the same waveform, the excess over the rail
during the ramp is 5.0 mV and the rail peaks at 1.634 V. The run was not repeated with the
earlier drivers, so it is not known whether they settled. With the drivers of 3.14 the run
settles (tran, slow_cold, extracted core, at 7c277cb): lo_swing 0.621 V, start-up 114.6 ns.

### 3.14 The gate bus of bit 5 took 300 ns to rise

tran at slow_cold on the extracted core stopped in its post step (envelope +0.688 % across the
window): G5, the gate bus of the 32 cells that are on at code 32, rose from 0.43 V at 100 ns to
1.09 V at 280 ns. Every bit had the same 0.84 um pull-up, but bit 5 holds 32 times bit 0's
gate MIM. The pull-up and the bleeder now scale with the cells. At four times the present size
(G at 90 % in 7.6 ns at fast_hot) the 0-to-63 step drew enough from the rail to dip it 35 mV,
and the damped decoupling's inner node fell 21 mV under VSS (codestep, fast_hot), so they were
cut to a quarter (90 % in 25 ns at fast_hot, 49 ns at slow_cold, scratch deck of one driver).

### 3.15 Bit 0's gate bus rippled below VSS

tran at fast_hot on the extracted core gave pair_max_v = 1.9925 V, VDD to G0: the off gate bus of
bit 0 rippled +/-18 mV about 2 mV, against +/-2 mV on bits 1 to 4. Bit 0 is one cell with no
mirrored partner, so the drawn cell's small asymmetry between its plates couples into its gate
uncancelled. With bit 3's hold MIM (3.6 pF) and drive on bit 0, G0 still rippled +/-2.9 mV
about 1 mV and G1 +/-1.3 mV, and pair_max_v was 1.9806 V, GN0 to G0. Bit 0 now has bit 5's hold
MIM (14.3 pF) with bit 4's drive, and bit 1 has bit 3's.

### 3.16 The on rail rippled under VSS at ff, 1.98 V, -40 C

tran at that crossing (signoff/crossings/kasel_crossings.toml, ff_cold_highvdd) gave pair_max_v =
1.9963 V: the on rail of each bit sat 26 mV over VSS and its plates' 2f ripple took it +/-45 mV, to
18 mV under VSS. The rail's pull-down (XMPD) went from L = 0.6 to 2.4 um, which lifts the on level
above the ripple, and the pair fell to 1.9817 V. The longer gate then coupled the rail's ripple
onto DP, 2.4 mV over VDD (pair 1.98033 V, tran, fast_hot); the DN and DP MIMs went from 6 to 12 um,
which gives 1.9796 V at fast_hot and 1.9812 V at the crossing (tran at fast_hot in .ci/run at
f11aabd, and `make crossings` at the same commit).

The pair left at the crossing is GN to G of bits 2, 3 and 4 (1.98117, 1.98103 and 1.98081 V). GN
sits at VDD, 1.9793 V at most behind the package, and the off gate buses ripple at 2f by -2.1 to
+2.7 mV about VSS. A third attempt raised the direct MIM of kasel_decap from 20 to 40 and 80 pF
(tran at the crossing, scratch copies of f11aabd): the supply ripple fell from 2.47 to 1.47 and
0.80 mV, the pair stayed at 1.98118 V, and ramp_over_rail rose to 11.4 and 16.5 mV with the damped
branch left as it was. The change was taken out. Bit 1, with 1.8 pF of hold MIM a cell, ripples
-0.7 to +0.8 mV, so bits 2 to 4 would need four times their 0.45 pF a cell, about 38 pF more MIM.
The row stays in signoff/pending. With the slew-limited drivers of notes 3.17 to 3.22 the pair
reads 1.98124 V, GU of bit 2 (the G source's node, at VDD behind the off switch) against G2 (tran
at the crossing). VDD itself peaks at 1.98014 V in the settled window there (mean 1.97910 V, 2f
ripple 2.31 mV), so the drivers alone cannot meet the row. With the tank loop's resistance from
the rc extraction at the top as well (80fd249, `make -k crossings`), it reads 1.98149 V, the same
pair, with G2 2.8 mV under VSS and VDD peaking at 1.98009 V.

### 3.17 Slew-limited drivers: the bias

The drivers were rebuilt so that every stage is current-starved and charges a MIM (V9, and the
code-step pair of 3.12). Two scratch decks served: a block deck (the six drivers and the 63 bank
cells under the tank's 2.2 GHz drive, kasel_decap behind the package's 1 nH and 0.2 ohm, 4.5 mA
of load) and a quick deck (the drivers alone, the gate and rail buses as capacitors). A first
bias current from a pfet with its gate at VSS, as in the V_MID string, gave 1.5 uA at slow_cold
and 4.4 uA at fast_hot (op at each corner), so a G ramp of 80 ns at fast_hot would have taken
over 200 ns at slow_cold. The bias is now copied from VBP, the 150 uA reference, which gives
kasel_bank_ctl a VBP port.

### 3.18 Switched current sources still rang the package

With a source and a sink in series with the old output stage, the G current still started
within a nanosecond: the 0-to-63 step drew a 1.9 mA step and VDD reached 1.98192 V, against
1.98158 V with the old drivers (block deck, fast_hot). The NOR was starved and given a MIM, so
GN ramps over 10-20 ns and the G current rises over several nanoseconds. The largest step then
came from the logic: the pin's edge drew 1.4 mA for 2 ns into the MIMs of DN and DP, and VDD
reached 1.98133 V (block deck, fast_hot). The DN and DP stages were starved too, and DP's MIM
moved to VDD, so its rise draws nothing.

### 3.19 The rail fell before the switch closed

With the rail's pull-up gated by DN and its pull-down by DP, turning a bit off released the
rail while DP was still high, and bit 0's rail and plate fell to -6 and -17 mV. Turning it on,
the rail came down within 20 ns while G was still low, and the plate reached -17 mV again (block
deck, fast_hot). The pull-up and the pass to V_MID now take S, which falls at 4 uA, so the rail
follows S down after G has risen. Across the 0-to-63 step bit 0's plate now stays above 46 mV at
fast_hot and above -28 mV at slow_cold (block deck).

### 3.20 The code pin's edge reached VDD and DN

Four input stages were tried in the quick deck at fast_hot. With DN's MIM returned to VSS, the
starved pull-up drew its current at once and stepped VDD 0.69 mV. With 2.6 and 5 pF of MIM on
the pin and a 5 uA stage, D's rise coupled through the pfet that was still on and lifted DN 8.5
and 13.6 mV over VDD. With the pin on a pfet gate, the gate's charge stepped VDD by 0.2 to 0.3
mV. With a 20 uA source against a 60 uA sink, the sink's source node fell at the edge and took
DN 14.7 mV over VDD, and with 6 instead of 8 um of MIM 2.4 mV over. The pin now drives only XMN1
at VSS, DN rises on a constant 10 uA and falls at the 20 uA sink's surplus, and a leak holds DN
11 mV under VDD; VDD moves by 0.07 mV at each edge (quick deck, fast_hot).

### 3.21 Channel charge and Miller steps on the starved nodes

Switches that turn off next to an output left S, GN, GX and GP 0.6 to 1.0 mV over VDD and GN 1 mV
under VSS (quick deck, fast_hot), while the code-step row leaves about 0.1 mV over the rail's
ripple. Each held output (DN, DP, DL, S, GN) now has mirrored leaks of 0.4 to 3.4 uA to the rails,
which keep it 2 to 17 mV inside them. Across both code steps the largest pair is VDD itself, and
the only nets over it are the DP stages' source nodes, 0.35 mV over while DP is high (codestep,
fast_hot).

### 3.22 The bias came up late on the supply ramp

tran at fast_hot stopped in its post step (envelope +22.3 % across the window): the bias MIMs,
from NBIAS to VSS and from PBIAS to VDD, held both mirrors off until the 40 uA had charged them,
and G5 began to rise 190 ns into the run. Each MIM now goes to the far rail, so the ramp starts
the mirrors fully on. NBIAS, rising with VDD, then lifted DL 59 mV over VDD during the ramp
through the gate of DL's 4 um leak (ramp_over_rail_mv = 59.2, tran, fast_hot); the leak is now
1 um long.

## 4. Model and trim logic

### 4.1 The small-signal capacitance put the model 4 % high
With C_FIX from the ac run at the DC equilibrium, the model gave 2.244 GHz at code 0 against
2.161 GHz in the 40 ns transient (tt, scratch copy of the model bench on the extraction of
463dee8). The core's capacitance grows with the swing: a core, bank and buffer driven by a
1.30 V sine across the tank gave 1057 fF at code 0 against 1024 fF small-signal, and 1100 fF at
1.60 V. C_FIX now comes from the driven runs, at the amplitude where their conductance balances
the coil's.

### 4.2 A pure sine still left the model 1.6 % high
Driven at the transient's own frequency and amplitude (2.161 GHz, 1.55 V), the core and bank
needed 1130 fF to resonate with the coil and gave 1094 fF. The core's third-harmonic current
(5.2 mA against 2.8 mA of loss current) sets about 8 % of third harmonic on the tank, which the
pure sine held at zero. Groszkowski's formula accounts for only half of the shift, because the
core's nonlinear capacitance carries most of that current. The same run with the tank's third
harmonic added (V3 from the current and the coil's impedance at 3f) gave 1131 fF. One Newton
step from the pure sine overestimated V3 by 18 % (141 against 120 mV at code 0), and the model
read 0.59 % low at code 0; a second step from the residual current brought the error to
0.01 % at code 0 and 0.16 % at code 32 (model bench at tt).

### 4.3 Bit 0's unit was 2.5 % heavy
The bank's ac gave bit 1 a weight C_1 / (2 C_0) of 0.975 at tt and 0.970 at fast_hot, under the
2 % own rows. Bit 0's one unit sat in a centre column under the metal-5 TN bus, which adds 1.5 fF
from its B plate to TN (extraction: 2.9 fF against 1.4 fF on bit 1's unit), and bit 1 had no unit
under a bus. The placement is now typed in the layout script: the 16 slots under the buses go to
bits 5, 4 and 3 (10, 4 and 2 units) and none to bits 0 to 2, and bit 0 sits on the innermost
pair outside the bus columns (doc/floorplan.md, section 3). A first move, bit 0 off the bus with
bit 3 on the centre pair, gave weights of 1.000 to 1.013 at tt and 1.015 at fast_hot (model
bench at all four corners), too near the rows' 1.02, and a review found bit 0 farther from the
centre than it needed to be.

### 4.4 The trim transients ended before the off plates had risen

A trim transient at tt, code 26, continued to 500 ns (scratch run of benches/trim_tran.sp's
circuit on the extraction, with signoff's header and netlist) settled VTOP, V_G, the PMOS gates,
IREF, the buffer's bias, the gate buses and the on rails within 60 ns. The off plates did not
settle. Their means rose from 0.644 V at 50 ns to 0.753 V at 490 ns as 42.4 mV ln(t - 22 ns)
(0.13 mV rms over 100-500 ns), and the frequency with them as 0.675 MHz ln(t - 22 ns), from
1.99813 GHz at 50 ns to 1.99987 GHz at 490 ns, with no time constant. An off plate's level is
set only by its clamp, which conducts in weak inversion at the bottom of each cycle against
nothing but junction leakage, so the plate climbs until its lowest point is one clamp Vgs at
picoamps under the rail. V_MID and the off rails followed the clamps' charge by 13 mV over the
same run. The envelope test could not see it, because the amplitude stayed within 0.1 %.

The tester counts from 3.2 to 28.8 us after each code change, where the fit gives 2.00226 GHz at
13.9 us, where ln(t) takes its mean over the count, 4.3 MHz over the 40 ns bench's 1.99793 GHz. The trim transients now
start each off plate at its off rail plus 0.101 V, the fit's level at 13.9 us (the mean of the A
and B plates, which differ by 8 mV), and a frequency drift test over the window fails a run that
is still moving. The preset is a bench initial condition, taken at tt. The plate's swing, and with
it its level, falls with the tank amplitude, so at slow_hot (1.19 V against 1.47 V) the preset is
high by an estimated 0.1 V. The level also depends on how long a bit has been off, about 30 mV a
doubling of time, so the tester's count itself depends on the search's history. This is open.
The bank needs an off-plate bias whose conductance settles the plate within nanoseconds, for
example a weak sink of about 0.3 uA a plate that the clamp balances (6.7 uS in weak inversion,
about 4 ns on a 25 fF plate, about 20 uW over the 126 plates at code 0, estimates). Its noise and
the plates' new lowest point need runs before it is drawn. Fixed in 4.7, and the preset is gone.

### 4.5 With the plates preset, 30 ns was too short

With the plates started at their preset and 30 ns runs (trim at tt), the frequency fell by
0.264 MHz across the last 20 cycles at code 32 and by 0.235 MHz at code 16, about 1/e every 10 ns,
as VTOP, V_G and the PMOS gates' means recover from the kick (VTOP 1.5424 V at 12 ns and 1.5473 V
at 29 ns, code 16). In the 40 ns runs from the operating point the plates' rise had hidden this
fall. Presetting VTOP and the PMOS gates as well, at their means in oscillation (1.5434 and
0.6709 V), made it worse: VTOP overshot to 1.553 V, and the drift was +0.18 MHz at 30 ns (scratch
run at code 32). A 150 ns run from the plate preset at code 26 held 2.001478 to 2.001484 GHz from
50 ns on, with the A plates at 0.866 V, 35 mV under their preset, because the kick's common mode
of 0.68 V sat 36 mV over the tank's mean and the plates followed TP and TN down when it was
released. With the kick centred on 0.644 V the plates kept 0.892 and 0.918 V, the frequency read
2.001777 GHz, and the drift across the window ending at 45 ns was -0.030 MHz (scratch runs at
code 26). In 45 ns runs with the centred kick the largest drift of a search was +0.032 MHz at
slow_cold, -0.066 MHz at slow_hot and -0.086 MHz at fast_hot (trim at each corner), too near the
0.1 MHz bound, so the runs now last 50 ns.

### 4.6 The model was held only against runs from the operating point

The model's parameters came from block runs at the operating point, and model_agreement held it
against 40 ns transients from the same state, so the two agreed (-0.145 % at slow_hot, code 0)
while the off plates were still about 0.29 V under their settled level (4.4). The own row
model_settled_agreement holds the model against transients with every off plate at the level
where its net DC current over the cycle is zero (kasel/plates.py), at codes 0 and 32. On the
circuit of 30a9fa0 it failed at slow_hot: the plates sat 0.296 V under their level at 40 ns,
and with them settled the model read -0.80 % at code 0 (2.1209 against 2.1380 GHz) and -0.36 %
at code 32 (model at slow_hot, commit 17b9565, three started runs a code).

### 4.7 The off plates' own level: three designs

Each design was first tried in scratch runs of the whole macro on the extraction of 30a9fa0 at
slow_hot, code 0, with devices added to its netlist, 60 to 80 ns from the operating point.

1. A sink from each plate to VSS gated by the rail (W 0.42 L 2 or 4), with the clamps on the
   rail as before. The clamps drew the sinks' current through each bit's rail pass device and
   V_MID's followers, which run in weak inversion. V_MID fell 85 mV, and the rails, and with
   them the plates, still rose at 75 ns. Stronger followers held V_MID, but the rails sagged 60
   to 140 mV under it through their pass devices.
2. Each plate's clamp gated by the other plate, which restores the bottom of the cycle to the
   rail both ways and draws no DC current. At the operating point nothing held the plates up, so
   they started at 0 V and climbed 6 mV/ns. With the rail clamp kept beside them they started at
   0.44 V and still climbed 0.5 V over 70 ns through the rails, and the two gates between the
   plates lowered code 0 by 14 MHz (2.1125 against 2.1264 GHz at 74 ns).
3. The clamp as a follower from VDD with its gate on the rail, and the sink of 1, so that neither
   device loads the rail. The rails held, the plates came within 3 mV of their level by 17 ns at
   tt and within 26 mV at slow_hot, and the frequency stayed within 0.15 MHz of its 50 ns figure
   from 35 ns on at every corner. This is the drawn cell:
   clamp W 0.42 L 0.5 (lvt), sink W 0.42 L 4, about 0.35 uA a plate at slow_hot and 1.3 uA at
   fast_hot, where V_MID and the string current are highest (dc of one sink at each corner's
   V_MID). The level's own noise, the sink's and the clamp's shot noise on the plate's DC
   conductance I/nUt, moves the frequency as FM that the differential .noise does not see: about
   60 nV/rtHz a plate and 0.38 MHz/V a plate (14 MHz over 0.296 V at code 0, 4.6) give about
   -135 dBc/Hz at 1 MHz at code 0 (hand estimate, 126 plates uncorrelated, not simulated).

The model bench's driven runs had to grow from 12 to 20 ns, because the plates now reach their
level in oscillation about 15 ns after the drive starts: with 12 ns the model read code 0 at
slow_hot 0.35 % under the transistors, with 20 ns 0.12 % (model at slow_hot).

### 4.8 The bank's VDD track carried the tank into VDD

Drawn as the outer track of each bundle, beside a column's TP strip, the new VDD track gave the
extraction 30.2 fF from VDD to TP against 12.5 fF to TN. The tank's fundamental then reached
VDD at 0.46 to 0.53 mV (scratch codestep at fast_hot, 0.03 to 0.05 mV before), and
codestep_pair_highest read 1.98021 V. VDD now runs in the middle of the bundle, between G5 and
R0, and VSS stays outside: 15.3 and 12.2 fF, and 1.97982 V (codestep at fast_hot).
