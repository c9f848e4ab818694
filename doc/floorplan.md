# Kasel core floorplan (kasel_core, as drawn)

## 1. Contents

kasel_core holds the two cross-coupled pairs, the tail mirror with its bypass, the V_G source
and its bypass, the VTOP filter, the pair gate bias devices, and the bank's switch array (63
unit cells and 10 fixed MIM units). The bit drivers and the V_MID generator stay outside as a
schematic leaf (kasel_bank_ctl). kasel_core_open is the same drawing with the NMOS
cross-coupling and the PMOS coupling feeds ended on labelled pins (NGP, NGN, CFP, CFN). Both
are drawn by `layout/kasel_core.py` (`make layout`) into build/layout, and every device size
comes from one table at the top of that script.

The devices are drawn as listed in the following table (sizes as in spice/kasel_core.spice).

| group | devices as drawn |
|---|---|
| NMOS pair | nfet_01v8_lvt W 160 L 0.25 each, 32 fingers of 5 um, ABBA by groups of two fingers, one dummy at each end |
| PMOS pair | pfet_01v8 W 240 L 0.15 each, 48 fingers of 5 um, ABBA as above, in its own n-well at VTOP |
| coupling | two MIMs of 8.5 x 8.5 um, each beside the PMOS pair on the side of the node that feeds it |
| tail | pfet_01v8 output W 2160 and diode W 80, L 0.5, 112 fingers of 20 um in one row; the diode's two finger groups sit at a quarter and three quarters of the row; a dummy at each end; two 27 x 27 um bypass MIMs either side |
| V_G source | XMPM (pfet W 20) on an island at the tail row's right end, with a shorted dummy island at the left end; XMNR and XMNS (nfet W 2 L 1) on the axis and XMVD (pfet W 0.75) beside it; XCG (22 x 22 um) at the bottom |
| VTOP filter | XCT1 and XCT2 (31 x 31 um) either side of the axis at the bottom |
| gate bias | XMB1 and XMB2 (nfet_01v8_lvt W 4 L 0.5) on the axis under the PMOS pair |
| bank | 8 x 8 unit cells (63 and one spare), each two 3.29 um MIMs, a W 8 switch, two lvt plate pull-downs (W 2), two lvt plate clamps from VDD (W 0.42 L 0.5) and two plate sinks (nfet W 0.42 L 4); 10 fixed 2.09 um MIM units, their count taken from spice/gen_core.py |

## 2. Placement

![kasel_core as drawn](kasel_core_layout.png)

The plot above is written by `layout/kasel_core.py` with the drawing (`make layout`).

The cell is mirror-symmetric about a vertical axis, with TP to its left and TN to its right;
only the V_G source (XMPM, XMVD and XCG) stands on one side.
From the bottom edge up it holds a band with the VTOP filter MIMs and XCG, the tail row with
its bypass MIMs, the V_G sink pair and the gate bias devices, the PMOS pair, the NMOS pair,
the control collectors and the bank array. The coil's ports TP and TN are on metal 5 at the
top edge, with 12 um between them.

The sixteen control and supply lines (G0 to G5, R0 to R5, VSS, VDD, VBP, VG) run up the axis
on metal 3 as one channel, and all but VDD and VSS have their ports on it at the bottom edge.
VDD and VSS have their ports on their own straps at the bottom edge (section 5). Two metal-3
risers, 1.2 um wide, either side of the channel carry VTOP from the filter MIMs and the tail's
drain strap to the PMOS sources, n-well taps and gate bias devices; the VTOP port is on the
right-hand riser. VNR leaves XMPM's island on a metal-3 riser of its own and reaches XMNR on
metal 2. The pairs and the tail have tap strips above and below their rows (p-taps to VSS for
the NMOS pair, n-taps to VTOP for the PMOS well and to VDD for the tail well), XMVD has its own
n-well and tap, and the sink pair and every bank cell have a p-tap strip of their own.

Each pair's gates are contacted at both ends of every finger. The A device's gates meet a
near bus above the row and a far bus below it, the B device's the other way round, and a
metal-3 spine at each end of the row joins a device's two buses. In kasel_core the NMOS
spines are tied to the opposite drain straps, which is the cross-coupling.

## 3. Bank array

The unit cells stand in four column pairs. Each column has a TP strip on its left and a TN
strip on its right (metal 3, a 1 um spine widened to a plate under each MIM), so every column
sees both tank nodes alike. In a cell the plate clamps sit in one row at the bottom, centred
under the switch, with VDD between them. The switch stands above them with a plate pull-down on
either side at its top and a plate sink on either side below, each sink's gate joined on poly
to the clamps' gate bar. The two columns of a pair share a bundle of up to fourteen metal-3
control tracks (G0 to G5, VDD, R0 to R5, VSS) between them, and each cell reaches its tracks by
metal-2 stubs. VDD runs in the middle of the bundle, because as its outer track beside a TP
strip it coupled the tank into VDD (doc/failures.md, 4.8). A G or R track is drawn only in
the bundles of pairs that hold a cell of its bit, and only up to the highest such cell, which
keeps bit 0's gates within the antenna rules (section 6). The right column of a pair meets the
bundle at other heights than the left one, so that the two never share a stub height inside
it. At the bottom of the array fourteen metal-2 collectors join the four bundles to the
channel.

The bit of each slot is given in the following table (row 7 at the top, column 0 at the left;
S is the spare).

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| 7 | 4 | 5 | 4 | 5 | 4 | 5 | 4 | 5 |
| 6 | 5 | 3 | 5 | 4 | 5 | 3 | 5 | 4 |
| 5 | 4 | 5 | 2 | 5 | 5 | 2 | 3 | 5 |
| 4 | 5 | 1 | 5 | 3 | 5 | S | 5 | 4 |
| 3 | 4 | 5 | 0 | 5 | 3 | 5 | 1 | 5 |
| 2 | 5 | 3 | 2 | 5 | 5 | 2 | 5 | 4 |
| 1 | 4 | 5 | 3 | 5 | 4 | 5 | 3 | 5 |
| 0 | 5 | 4 | 5 | 4 | 5 | 4 | 5 | 4 |

Every bit above 0 is point-symmetric about the array's centre, so its centroid lies on the
centre, and bit 0's mirror slot is the spare. Columns 3 and 4 lie under the metal-5 tank buses,
whose coupling to a unit's plates adds about 2.5 % to its capacitance (model bench, bank ac at
tt). Those 16 slots go to bits 5, 4 and 3 in about their share of the array (10, 4 and 2
units), and bits 0 to 2 have none, so no bit's weight should move by more than 0.8 % from
them. Bit 0 sits at row 3, column 2, on the innermost pair outside the bus columns. With bit 0
at the centre, under a bus, its unit was 2.5 % heavier than bit 1's and bit 1's weight fell to
0.975 (doc/failures.md, 4.3). The spare cell keeps its switch, pull-downs, clamps and sinks with
every terminal on VSS and has no MIM, so LVS drops it.

The fixed MIM units stand in rows above and below the unit cells, one unit per column and
row. In each row the units of one half have their bottom plate on TP and those of the other
half on TN, mirrored about the axis and swapped from row to row, so that the plates' parasitic
is shared evenly. Each unit's top plate crosses its column on metal 4 to the other strip.

## 4. Tank routing

TP and TN each run from the top edge down to the PMOS pair on a 14 um metal-5 bus, as mirror
images of equal length. The buses feed the bank through eight metal-4 fingers across the array
(TP and TN in turn). Each finger keeps its full height of 2 um over the whole width of the
array, under the other net's bus as well. The fingers of rows 0 and 7 are 3.05 and 3.1 um
tall, grown into the array, because row 0's pads must stay 1.34 um from the capm of the fixed
units below it. A finger meets each strip of its own net through a metal-3 pad as wide as the
strip, with 40 or more via3 cuts, and its bus through one or two rows of via4 cuts across the
bus. Where a finger crosses a spine of the other net, that spine necks to 0.4 um. Only the
fixed units beyond the array draw current through such a neck, because every unit cell takes
its current from a finger at its own edge. In each pair row the TP and TN drain straps are
metal 2 with a metal-4 strap stitched over them.

Extraction for sign-off is capacitance only, so the tank loop's series resistance is added at
the top level with the kit's metal resistor models. spice/kasel_vco.spice takes each side's
figure from `make esr` (doc/tank_esr.md), which solves a resistance-and-capacitance extraction at
f0, in place of the squares of the drawn routes that it took before.

The tank's series resistance inside the core and the wiring capacitance, before and after the
present routing, are given in the following table. The resistance comes from `make esr`
(kasel/esr.py, at tt and f0) on the drawings of commit 82f5de6 (before) and 315b0b4 (after).
The capacitance figures come from `signoff run signoff/kasel_core.toml` on the same drawings.

| figure | before | after |
|---|---|---|
| series resistance at code 63, TP / TN (ohm) | 0.296 / 0.302 | 0.201 / 0.223 |
| series resistance at code 63, differential (ohm) | 0.599 | 0.424 |
| series resistance at code 0, differential (ohm) | 0.216 | 0.083 |
| open core's differential capacitance at f0, code 63 (pF) | 1.234 | 1.263 |
| open core's differential capacitance at f0, code 0 (pF) | 0.722 | 0.751 |
| kasel_core wiring capacitance, pex (fF) | 4246 | 4100 |
| TP / TN wiring capacitance (fF) | 585 / 553 | 628 / 592 |
| TP to TN wiring capacitance (fF) | 104 | 121 |
| core_startup, gm_ratio_code63 at slow_hot | 2.53 | 2.51 |
| startup of the macro, f_ss_code0 at slow_cold (GHz) | 2.233 | 2.206 |
| startup of the macro, f_ss_code63 at slow_cold (GHz) | 1.796 | 1.782 |
| startup of the macro, gm_ratio_code63 at slow_hot | 2.423 | 2.397 |

The macro's rows come from `signoff sim signoff/kasel.toml startup --corner C --samples 0` with
each drawing, and the top level's route resistors unchanged. The added capacitance takes 1.2 %
off the code-0 frequency at slow_cold. The target of 0.35 ohm differential is not met. Most of what is left is the metal-5 bus, which
carries the bank's and the pairs' current from the top edge down the whole length of the array
(doc/failures.md, 2.5).

## 5. Supply

The core's DC current (4.1 mA at tt and 4.3 mA at fast_hot by `make esr`, taken as 5 mA)
enters at the bottom edge on two straps up the axis. VDD runs on an 8 um metal-4 strap to the tail's source strap and drops
to its metal 2 through metal-3 pads beside the VTOP risers. VSS runs on an 8 um metal-5
strap, between the tank buses, up to the NMOS pair. There it drops through via4 onto a metal-4
band over the pair's source strap, and through metal-3 pads either side of the channel onto
the strap itself. VTOP leaves the tail's drain strap on the two metal-3 risers and reaches the
PMOS sources through metal-3 pads that widen each riser over the PMOS source strap. The
channel's VDD and VSS tracks still feed the bias devices and the bank cells, and carry no port.

The script writes the current, the cuts or width and the limit of every junction and strap
that carries the core's DC current to build/layout/kasel_core_supply.txt, and `make layout`
fails if one is over its limit. The limits are the kit's DC electromigration figures at 90 C,
taken at half for 105 C. The table from `make layout` at commit 315b0b4 is given below.

| net | where | current (mA) | cuts or width | limit (mA) |
|---|---|---|---|---|
| VDD | metal-4 strap up the axis | 5.00 | 8.00 um | 27.2 |
| VDD | tail source strap, via3 (each side) | 2.50 | 221 | 53.0 |
| VDD | tail source strap, via2 (each side) | 2.50 | 221 | 53.0 |
| VDD | tail source strap, metal 2 | 1.86 | 6.86 um | 9.6 |
| VTOP | tail drain strap to a riser, via2 | 2.50 | 48 | 11.5 |
| VTOP | riser, metal 3 | 2.50 | 1.20 um | 4.08 |
| VTOP | riser to the PMOS source strap, via2 | 2.50 | 72 | 17.3 |
| VTOP | PMOS source strap, metal 2 | 0.77 | 1.47 um | 2.05 |
| VSS | metal-5 strap up the axis | 5.00 | 8.00 um | 40.8 |
| VSS | metal-5 strap to the NMOS source band, via4 | 5.00 | 5 | 6.0 |
| VSS | NMOS source band, metal 4 | 2.50 | 1.47 um | 4.98 |
| VSS | NMOS source band, via3 (each side) | 2.50 | 69 | 16.6 |
| VSS | NMOS source band, via2 (each side) | 2.50 | 69 | 16.6 |
| VSS | NMOS source strap, metal 2 | 0.27 | 1.47 um | 2.05 |

The via4 junction holds five cuts, which carry 6 mA within the limit, because via4's cut is
0.8 um. The metal-2 rows carry only the current of the fingers beyond the pads.

The IR drop from the ports to the devices' sources comes from the DC solve of the same rc
extraction in `make esr`, at code 63, as listed in the following table (before at commit
82f5de6, after at 315b0b4).

| drop | before, tt | before, fast_hot | after, tt | after, fast_hot |
|---|---|---|---|---|
| core supply current (mA) | 4.091 | 4.246 | 4.113 | 4.263 |
| VDD port to tail sources (mV) | 38.53 | 39.88 | 8.23 | 8.53 |
| VSS port to NMOS pair sources (mV) | 59.82 | 61.96 | 4.73 | 4.89 |
| VTOP to PMOS pair sources (mV) | 8.43 | 8.73 | 6.31 | 6.53 |

The tail's largest drop is at XMPM, the V_G source's mirror device, which takes tail fingers at
the row's right end. A scratch DC operating point of the same extraction put the output
device's sources within 2.4 mV of the VDD port at tt (commit d73250e).

## 6. Antennas and fill

`make antenna` runs Magic's antenna check (`extract do local`, `extract all`, `antennacheck`
with the kit's magicrc) on kasel_core and kasel_core_open from build/layout. It fails on any
violation and on a run that did not finish, and `make test` runs it. On the drawing at commit
82f5de6 it found bit 0's plate pull-downs at a metal-3 ratio of 493 against 400, through the
G0 tracks of all four bundles. With each G and R track drawn only where its bit has cells,
both cells pass (`make antenna` at commit 315b0b4).

The kit's fill-block layers for metals 3 to 5 (cmm3 107/24, cmm4 112/4, cmm5 117/4) cover the
pairs, the bank and the tank buses, from the PMOS pair's lower edge to the top edge over the
cell's full width. They are written as a cell of their own, kasel_core_fill, in
build/layout/kasel_core_fill.gds with kasel_core's origin, to be placed over the core at the
top level. Drawn inside kasel_core they passed KLayout's and Magic's DRC and LVS, but Magic
then extracted 911 fF less wiring capacitance (doc/failures.md, 2.6). The fill-block layers of
diffusion, poly, metal 1 and metal 2 are not drawn.

## 7. Extracted figures

The figures below come from `signoff run signoff/kasel_core.toml` on commit 10fc705, which
ended in SIGNOFF PASS. The cell measures 176.8 x 199.9 um (35,348 um2). Magic extracts 733 MOS
fingers (215 pfet_01v8, 324 nfet_01v8_lvt, 194 nfet_01v8, the shorted dummies included) and
143 MIMs from each cell, with 1,294 wiring capacitors.

The wiring adds capacitance to the tank, mostly the bank's spines and fingers. At code 63 the
core_startup bench finds the oscillation 12.5 % lower than on the schematic at tt, which the
fixed MIM was re-centred against (doc/failures.md, 2.1). The bench's figures are given in the
following table. The schematic columns come from `signoff sim signoff/kasel_core.toml
core_startup --schematic --samples 0` on the same commit.

| corner | gm_ratio_code63, extracted | f_ss_code63, extracted (GHz) | gm_ratio_code63, schematic | f_ss_code63, schematic (GHz) |
|---|---|---|---|---|
| tt | 3.75 | 1.855 | 4.37 | 2.120 |
| slow_cold | 4.32 | 1.784 | 4.96 | 2.016 |
| slow_hot | 2.50 | 1.747 | 2.98 | 1.972 |
| fast_hot | 3.42 | 1.937 | 4.01 | 2.244 |

The loss of G_m is small. The lower frequency lowers the coil's parallel resistance, which
scales about as the square of the frequency, and that costs most of the start-up ratio.

## 8. Review findings

The floorplan review (doc/design_review.rst, section 6) was answered as listed in the following table.

| id | finding | as drawn |
|---|---|---|
| F1 | tank bus resistance | buses widened to 14 um of metal 5, metal-4 straps over the pair drain straps; the route squares are printed for the top level |
| F2 | gate poly resistance | every pair finger contacted at both ends through near and far gate buses; fingers are 5 um |
| F3 | TP-TN loop inductance | the buses run side by side 12 um apart down the middle, not down opposite sides of the array |
| F4 | open cell loses the gate loads | not in the layout: a replica load needs devices in spice/kasel_core_open.spice, which gen_core.py writes |
| F5 | taps | p-tap strips in every bank cell, above and below the NMOS pair and under the sink pair, n-taps on the VTOP and VDD wells, all tied on metal; Magic's full rules, latch-up included, are clean |
| F6 | bank placement | the assignment of section 3, bit 0 and the spare on the innermost pair outside the columns under the tank buses |
| F7 | CPU time of extracted runs | measured above, about one minute for each 40 ns transient; the code search is the trim bench's |
| F8 | met5 resistor marker | not needed: the route resistance is added at the top level outside the core, so the core's schematic holds no resistor |
