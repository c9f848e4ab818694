* trim_tran: one tester measurement of the Kasel oscillator at one code (run by kasel/trim_bench.py,
* which fills the marked fields). 40 ns from the circuit's DC equilibrium with a 40 mV
* differential kick on the tank (.ic, released at t = 0); trapezoidal, maximum step 4 ps
* (under T0/100, R4); the tank's differential voltage is written for kasel.measure.
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco.spice
.param vsup={vdd}
VSUP vs 0 {vsup}
RSUP vs vdd 0.2
* The radio's 150 uA reference sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p
* Code pins: the tester's logic on the same supply through 200 ohm (D5 the MSB).
RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f
.ic v(xvco.tp)=0.70 v(xvco.tn)=0.66
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tp xvco.tn
tran @@STEP@@ 40n 0 @@STEP@@
let vd = v(xvco.tp) - v(xvco.tn)
wrdata @@OUT@@ vd
.endc
.end
