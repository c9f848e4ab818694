* model_drive: the Kasel oscillator at one code driven by a differential sine
* ------------------------------------------------------------------------------------------------
* model_drive.sp    large-signal tank admittance at one amplitude
* ------------------------------------------------------------------------------------------------
* kasel/model_bench.py fills the marked fields. A floating sine source across the coil's port
* sets the tank voltage and leaves its common mode to the core, as in oscillation. The source's
* current, less the coil's (linear, from model_coil), is the core's, the bank's and the buffer's:
* its fundamental gives their large-signal admittance, and its third harmonic the tank voltage's
* third harmonic of the next run.
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco.spice
.param vsup=@@VDD@@

* ------------------------------------------------------------------------------------------------
* Supply, reference, code pins, load
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200

XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f

* Drive, its fundamental a sine and its third harmonic a cosine, rising over RISE so that the
* biases follow as in start-up
BDRV xvco.tp xvco.tn v = min(1, time / @@RISE@@) * (@@AMP@@ * sin(6.283185307179586 * @@FREQ@@ * time)
+ + @@AMP3@@ * cos(18.84955592153876 * @@FREQ@@ * time + @@PHASE3@@))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option temp=@@TEMP@@
save xvco.tp xvco.tn BDRV#branch
tran @@STEP@@ @@STOP@@ 0 @@STEP@@
let vd = v(xvco.tp) - v(xvco.tn)
let id = -i(BDRV)
wrdata @@OUT@@.dat vd id
.endc
.end
