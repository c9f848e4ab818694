* trim_op: operating point of the Kasel oscillator's bank rails at code 0
* ------------------------------------------------------------------------------------------------
* trim_op.sp    off rail levels for the trim transients' plate preset
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields. Every bit is off, so each rail R0..R5 sits at its
* off level (V_MID through the rail's pass device).
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply through the package, reference, code pins, load
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

RD0 0 d0 200
RD1 0 d1 200
RD2 0 d2 200
RD3 0 d3 200
RD4 0 d4 200
RD5 0 d5 200

XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f

.control
set num_threads=1
op
let r0 = v(xvco.r0)
let r1 = v(xvco.r1)
let r2 = v(xvco.r2)
let r3 = v(xvco.r3)
let r4 = v(xvco.r4)
let r5 = v(xvco.r5)
echo "rail0 = $&r0"
echo "rail1 = $&r1"
echo "rail2 = $&r2"
echo "rail3 = $&r3"
echo "rail4 = $&r4"
echo "rail5 = $&r5"
.endc
.end
