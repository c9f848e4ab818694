* trim_tran: one tester measurement of the Kasel oscillator at one code
* ------------------------------------------------------------------------------------------------
* trim_tran.sp    one transient at one code
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields. Trapezoidal, maximum step 4 ps (under T0/100).
* The kick is a .ic of 40 mV across TP and TN: the operating point is solved with them held and
* released at t = 0, so the coil also carries 40 mV / R_DC (about 9 mA) at t = 0 and the first
* cycles ring at hundreds of mV. The search reads only the last 20 whole cycles of an envelope and
* a frequency that have settled, so the size of the kick does not reach a figure. The trim search
* centres the kick on the tank's mean in oscillation at tt (0.644 V). The model bench's
* transients keep 0.70 and 0.66 V and 40 ns, the conditions its block runs were matched against.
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

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

* The tester's logic on the same supply through 200 ohm (D5 the MSB).
RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200

XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f

.ic v(xvco.tp)=@@KICKP@@ v(xvco.tn)=@@KICKN@@

* ------------------------------------------------------------------------------------------------
* Off plates
* ------------------------------------------------------------------------------------------------
* Empty but for the model bench's runs started at the plates' settled level (kasel/plates.py)
@@PLATES@@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tp xvco.tn xvco.vtop @@SAVE@@
tran @@STEP@@ @@STOP@@ 0 @@STEP@@
let vd = v(xvco.tp) - v(xvco.tn)
let tp = v(xvco.tp)
let tn = v(xvco.tn)
let vtop = v(xvco.vtop)
@@LETS@@
wrdata @@OUT@@ vd tp tn vtop @@WRITE@@
.endc
.end
