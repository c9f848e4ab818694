* pushing: supply pushing of the Kasel oscillator at code 32
* ------------------------------------------------------------------------------------------------
* pushing.sp    frequency at VDD - 0.1 V and VDD + 0.1 V, code 32
* ------------------------------------------------------------------------------------------------
* Two 40 ns transients, each from the circuit's DC equilibrium. The kick is a .ic of 0.70 and
* 0.66 V on TP and TN, released at t = 0, so the coil also carries 40 mV / R_DC (about 9 mA) at
* t = 0 and the first cycles ring at hundreds of mV. python3 -m kasel.pushing_figures measures
* each frequency over the last 20 whole cycles of a settled envelope.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply through the package, reference, code pins, load
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup - 0.1}
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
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

* ---- VDD - 0.1 V
tran 4p 40n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vsup = v(vs)
wrdata push_lo.dat vd vsup

* ---- VDD + 0.1 V
let vhi = v(vs)[0] + 0.2
set vhiv = "$&vhi"
alter VSUP dc = $vhiv
tran 4p 40n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vsup = v(vs)
wrdata push_hi.dat vd vsup
.endc
.end
