* tran: the whole Kasel oscillator started by a supply ramp, code 32, 300 ns
* ------------------------------------------------------------------------------------------------
* tran.sp    supply-ramp start-up, swing, power and device stress
* ------------------------------------------------------------------------------------------------
* python3 -m kasel.tran_figures reads tran_wave.dat. The recorded nets are every net of the
* leaves outside the core and the core's ports; python3 -m kasel.stress lists them, and a test
* holds this deck's save and wrdata lines to that list.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply: 20 ns ramp through the package
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     pwl(0 0 20n {vsup})
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

* ------------------------------------------------------------------------------------------------
* Reference, code 32, load
* ------------------------------------------------------------------------------------------------
* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance (it can pull no
* current from a node at 0 V).
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

* D5 high, from logic on the same supply through 200 ohm; edges are the supply's ramp.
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

* ------------------------------------------------------------------------------------------------
* Seeded differential kick
* ------------------------------------------------------------------------------------------------
* The tank's thermal noise current (about 4kT F / Rp with F ~ 3, Rp ~ 400 ohm: 11 pA/rtHz) as a
* gaussian PWL of 10 ps steps (1.6 uA rms) from the run's seed.
IKICK xvco.tp xvco.tn trrandom(1 10p 0 1.6u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vsup#branch d0 d1 d2 d3 d4 d5 iref outn outp vdd xvco.g0 xvco.g1 xvco.g2 xvco.g3 xvco.g4
+ xvco.g5 xvco.r0 xvco.r1 xvco.r2 xvco.r3 xvco.r4 xvco.r5 xvco.tn xvco.tp xvco.vtop xvco.xbuf.gb1
+ xvco.xbuf.gb2 xvco.xbuf.vb xvco.xbuf.vbn xvco.xcoil.nmid xvco.xcoil.sn xvco.xcoil.sp
+ xvco.xctl.nbias xvco.xctl.pbias xvco.xctl.vmid xvco.xctl.xdrv0.dd xvco.xctl.xdrv0.dl
+ xvco.xctl.xdrv0.dn xvco.xctl.xdrv0.dp xvco.xctl.xdrv0.gd xvco.xctl.xdrv0.gn xvco.xctl.xdrv0.gp
+ xvco.xctl.xdrv0.gs xvco.xctl.xdrv0.gu xvco.xctl.xdrv0.gx xvco.xctl.xdrv0.pd xvco.xctl.xdrv0.pu
+ xvco.xctl.xdrv0.s xvco.xctl.xdrv0.sd xvco.xctl.xdrv0.su xvco.xctl.xdrv1.dd xvco.xctl.xdrv1.dl
+ xvco.xctl.xdrv1.dn xvco.xctl.xdrv1.dp xvco.xctl.xdrv1.gd xvco.xctl.xdrv1.gn xvco.xctl.xdrv1.gp
+ xvco.xctl.xdrv1.gs xvco.xctl.xdrv1.gu xvco.xctl.xdrv1.gx xvco.xctl.xdrv1.pd xvco.xctl.xdrv1.pu
+ xvco.xctl.xdrv1.s xvco.xctl.xdrv1.sd xvco.xctl.xdrv1.su xvco.xctl.xdrv2.dd xvco.xctl.xdrv2.dl
+ xvco.xctl.xdrv2.dn xvco.xctl.xdrv2.dp xvco.xctl.xdrv2.gd xvco.xctl.xdrv2.gn xvco.xctl.xdrv2.gp
+ xvco.xctl.xdrv2.gs xvco.xctl.xdrv2.gu xvco.xctl.xdrv2.gx xvco.xctl.xdrv2.pd xvco.xctl.xdrv2.pu
+ xvco.xctl.xdrv2.s xvco.xctl.xdrv2.sd xvco.xctl.xdrv2.su xvco.xctl.xdrv3.dd xvco.xctl.xdrv3.dl
+ xvco.xctl.xdrv3.dn xvco.xctl.xdrv3.dp xvco.xctl.xdrv3.gd xvco.xctl.xdrv3.gn xvco.xctl.xdrv3.gp
+ xvco.xctl.xdrv3.gs xvco.xctl.xdrv3.gu xvco.xctl.xdrv3.gx xvco.xctl.xdrv3.pd xvco.xctl.xdrv3.pu
+ xvco.xctl.xdrv3.s xvco.xctl.xdrv3.sd xvco.xctl.xdrv3.su xvco.xctl.xdrv4.dd xvco.xctl.xdrv4.dl
+ xvco.xctl.xdrv4.dn xvco.xctl.xdrv4.dp xvco.xctl.xdrv4.gd xvco.xctl.xdrv4.gn xvco.xctl.xdrv4.gp
+ xvco.xctl.xdrv4.gs xvco.xctl.xdrv4.gu xvco.xctl.xdrv4.gx xvco.xctl.xdrv4.pd xvco.xctl.xdrv4.pu
+ xvco.xctl.xdrv4.s xvco.xctl.xdrv4.sd xvco.xctl.xdrv4.su xvco.xctl.xdrv5.dd xvco.xctl.xdrv5.dl
+ xvco.xctl.xdrv5.dn xvco.xctl.xdrv5.dp xvco.xctl.xdrv5.gd xvco.xctl.xdrv5.gn xvco.xctl.xdrv5.gp
+ xvco.xctl.xdrv5.gs xvco.xctl.xdrv5.gu xvco.xctl.xdrv5.gx xvco.xctl.xdrv5.pd xvco.xctl.xdrv5.pu
+ xvco.xctl.xdrv5.s xvco.xctl.xdrv5.sd xvco.xctl.xdrv5.su xvco.xctl.xvmid.vref xvco.xctl.xvmid.vx
+ xvco.xdecap.vx xvco.tpc xvco.tpe xvco.tnc xvco.tne xvco.xcore.u0_00a xvco.xcore.u0_00b
+ xvco.xcore.u1_00a xvco.xcore.u1_00b xvco.xcore.u2_00a xvco.xcore.u2_00b xvco.xcore.u3_00a
+ xvco.xcore.u3_00b xvco.xcore.u4_00a xvco.xcore.u4_00b xvco.xcore.u5_00a xvco.xcore.u5_00b
+ xvco.xcore.vg xvco.xcore.xtail_vnr xvco.xcore.xgm_gp1 xvco.xcore.xgm_gp2
tran 4p 300n 0 4p
let vd = v(xvco.tp) - v(xvco.tn)
let vo = v(outp) - v(outn)
let idd = i(vsup)
wrdata tran_wave.dat vd vo idd d0 d1 d2 d3 d4 d5 iref outn outp vdd xvco.g0 xvco.g1 xvco.g2 xvco.g3
+ xvco.g4 xvco.g5 xvco.r0 xvco.r1 xvco.r2 xvco.r3 xvco.r4 xvco.r5 xvco.tn xvco.tp xvco.vtop
+ xvco.xbuf.gb1 xvco.xbuf.gb2 xvco.xbuf.vb xvco.xbuf.vbn xvco.xcoil.nmid xvco.xcoil.sn
+ xvco.xcoil.sp xvco.xctl.nbias xvco.xctl.pbias xvco.xctl.vmid xvco.xctl.xdrv0.dd
+ xvco.xctl.xdrv0.dl xvco.xctl.xdrv0.dn xvco.xctl.xdrv0.dp xvco.xctl.xdrv0.gd xvco.xctl.xdrv0.gn
+ xvco.xctl.xdrv0.gp xvco.xctl.xdrv0.gs xvco.xctl.xdrv0.gu xvco.xctl.xdrv0.gx xvco.xctl.xdrv0.pd
+ xvco.xctl.xdrv0.pu xvco.xctl.xdrv0.s xvco.xctl.xdrv0.sd xvco.xctl.xdrv0.su xvco.xctl.xdrv1.dd
+ xvco.xctl.xdrv1.dl xvco.xctl.xdrv1.dn xvco.xctl.xdrv1.dp xvco.xctl.xdrv1.gd xvco.xctl.xdrv1.gn
+ xvco.xctl.xdrv1.gp xvco.xctl.xdrv1.gs xvco.xctl.xdrv1.gu xvco.xctl.xdrv1.gx xvco.xctl.xdrv1.pd
+ xvco.xctl.xdrv1.pu xvco.xctl.xdrv1.s xvco.xctl.xdrv1.sd xvco.xctl.xdrv1.su xvco.xctl.xdrv2.dd
+ xvco.xctl.xdrv2.dl xvco.xctl.xdrv2.dn xvco.xctl.xdrv2.dp xvco.xctl.xdrv2.gd xvco.xctl.xdrv2.gn
+ xvco.xctl.xdrv2.gp xvco.xctl.xdrv2.gs xvco.xctl.xdrv2.gu xvco.xctl.xdrv2.gx xvco.xctl.xdrv2.pd
+ xvco.xctl.xdrv2.pu xvco.xctl.xdrv2.s xvco.xctl.xdrv2.sd xvco.xctl.xdrv2.su xvco.xctl.xdrv3.dd
+ xvco.xctl.xdrv3.dl xvco.xctl.xdrv3.dn xvco.xctl.xdrv3.dp xvco.xctl.xdrv3.gd xvco.xctl.xdrv3.gn
+ xvco.xctl.xdrv3.gp xvco.xctl.xdrv3.gs xvco.xctl.xdrv3.gu xvco.xctl.xdrv3.gx xvco.xctl.xdrv3.pd
+ xvco.xctl.xdrv3.pu xvco.xctl.xdrv3.s xvco.xctl.xdrv3.sd xvco.xctl.xdrv3.su xvco.xctl.xdrv4.dd
+ xvco.xctl.xdrv4.dl xvco.xctl.xdrv4.dn xvco.xctl.xdrv4.dp xvco.xctl.xdrv4.gd xvco.xctl.xdrv4.gn
+ xvco.xctl.xdrv4.gp xvco.xctl.xdrv4.gs xvco.xctl.xdrv4.gu xvco.xctl.xdrv4.gx xvco.xctl.xdrv4.pd
+ xvco.xctl.xdrv4.pu xvco.xctl.xdrv4.s xvco.xctl.xdrv4.sd xvco.xctl.xdrv4.su xvco.xctl.xdrv5.dd
+ xvco.xctl.xdrv5.dl xvco.xctl.xdrv5.dn xvco.xctl.xdrv5.dp xvco.xctl.xdrv5.gd xvco.xctl.xdrv5.gn
+ xvco.xctl.xdrv5.gp xvco.xctl.xdrv5.gs xvco.xctl.xdrv5.gu xvco.xctl.xdrv5.gx xvco.xctl.xdrv5.pd
+ xvco.xctl.xdrv5.pu xvco.xctl.xdrv5.s xvco.xctl.xdrv5.sd xvco.xctl.xdrv5.su xvco.xctl.xvmid.vref
+ xvco.xctl.xvmid.vx xvco.xdecap.vx xvco.tpc xvco.tpe xvco.tnc xvco.tne xvco.xcore.u0_00a
+ xvco.xcore.u0_00b xvco.xcore.u1_00a xvco.xcore.u1_00b xvco.xcore.u2_00a xvco.xcore.u2_00b
+ xvco.xcore.u3_00a xvco.xcore.u3_00b xvco.xcore.u4_00a xvco.xcore.u4_00b xvco.xcore.u5_00a
+ xvco.xcore.u5_00b
+ xvco.xcore.vg xvco.xcore.xtail_vnr xvco.xcore.xgm_gp1 xvco.xcore.xgm_gp2
.endc
.end
