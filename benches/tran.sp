* tran: the whole Kasel oscillator started by a supply ramp, code 32, 300 ns (transistors).
* Prints lo_swing_vpk and power_mw (locked), and f_ghz, startup_ns, the bank plate extremes.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}
* Supply: 20 ns ramp through 0.2 ohm of package and grid.
VSUP vs 0 pwl(0 0 20n {vsup})
RSUP vs vdd 0.2
* Reference: the radio's 150 uA sink, with its 1 Mohm, 1 pF source impedance and a 0.2 V
* compliance (it can pull no current from a node at 0 V).
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p
* Code 32: D5 high, from logic on the same supply through 200 ohm; edges are the supply's ramp.
RD5 vdd d5 200
RD4 d4 0 200
RD3 d3 0 200
RD2 d2 0 200
RD1 d1 0 200
RD0 d0 0 200
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
* The divider's input: 20 fF a side.
CLP outp 0 20f
CLN outn 0 20f
* Seeded differential kick: the tank's thermal noise current (about 4kT F / Rp, F ~ 3, Rp ~ 400 ohm:
* 11 pA/rtHz) as a gaussian PWL of 10 ps steps (1.6 uA rms), from the run's seed.
IKICK xvco.tp xvco.tn trrandom(1 10p 0 1.6u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xvco.tp xvco.tn outp outn vdd xvco.vtop vsup#branch xvco.xbuf.gb1 xvco.xbuf.gb2 xvco.xcore.xu0_00.a xvco.xcore.xu0_00.b xvco.g0 xvco.xcore.xu1_00.a xvco.xcore.xu1_00.b xvco.g1 xvco.xcore.xu2_00.a xvco.xcore.xu2_00.b xvco.g2 xvco.xcore.xu3_00.a xvco.xcore.xu3_00.b xvco.g3 xvco.xcore.xu4_00.a xvco.xcore.xu4_00.b xvco.g4 xvco.xcore.xu5_00.a xvco.xcore.xu5_00.b xvco.g5
tran 4p 300n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vo = v(outp) - v(outn)
let idd = i(vsup)
let tp = v(xvco.tp)
let tn = v(xvco.tn)
let vtop = v(xvco.vtop)
let vdd = v(vdd)
let gb1 = v(xvco.xbuf.gb1)
let gb2 = v(xvco.xbuf.gb2)
let pa0 = v(xvco.xcore.xu0_00.a)
let pb0 = v(xvco.xcore.xu0_00.b)
let g0 = v(xvco.g0)
let pa1 = v(xvco.xcore.xu1_00.a)
let pb1 = v(xvco.xcore.xu1_00.b)
let g1 = v(xvco.g1)
let pa2 = v(xvco.xcore.xu2_00.a)
let pb2 = v(xvco.xcore.xu2_00.b)
let g2 = v(xvco.g2)
let pa3 = v(xvco.xcore.xu3_00.a)
let pb3 = v(xvco.xcore.xu3_00.b)
let g3 = v(xvco.g3)
let pa4 = v(xvco.xcore.xu4_00.a)
let pb4 = v(xvco.xcore.xu4_00.b)
let g4 = v(xvco.g4)
let pa5 = v(xvco.xcore.xu5_00.a)
let pb5 = v(xvco.xcore.xu5_00.b)
let g5 = v(xvco.g5)
wrdata tran_wave.dat vd vo vdd idd tp tn vtop gb1 gb2 pa0 pb0 g0 pa1 pb1 g1 pa2 pb2 g2 pa3 pb3 g3 pa4 pb4 g4 pa5 pb5 g5
.endc
.end
