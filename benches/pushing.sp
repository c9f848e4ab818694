* pushing: supply pushing of the Kasel oscillator at code 32 (transistors).
* Two 40 ns transients, at VDD - 0.1 V and VDD + 0.1 V, each from the circuit's DC equilibrium
* with a 40 mV differential kick on the tank (.ic, released at t = 0). The post step
* (python3 -m kasel.pushing_figures) measures each frequency from interpolated zero crossings
* over the last 20 whole cycles, with the settled-envelope check, and prints
* pushing_mhz_per_v = |f(+) - f(-)| / 0.2 V, with f_lo_ghz and f_hi_ghz.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}
VSUP vs 0 {vsup - 0.1}
RSUP vs vdd 0.2
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p
* Code 32: D5 from logic on the same supply through 200 ohm.
RD5 vdd d5 200
RD4 d4 0 200
RD3 d3 0 200
RD2 d2 0 200
RD1 d1 0 200
RD0 d0 0 200
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f
.ic v(xvco.tp)=0.70 v(xvco.tn)=0.66
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tp xvco.tn vs
tran 4p 40n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vsup = v(vs)
wrdata push_lo.dat vd vsup
let vhi = v(vs)[0] + 0.2
set vhiv = "$&vhi"
alter VSUP dc = $vhiv
tran 4p 40n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vsup = v(vs)
wrdata push_hi.dat vd vsup
.endc
.end
