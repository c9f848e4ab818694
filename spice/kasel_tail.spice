* ------------------------------------------------------------------------------------------------
* kasel_tail.spice    PMOS tail mirror and pair gate level (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_tail VDD VBP VTOP VG VSS

* Mirror
* 150 uA at 1.9 uA/um, the output's L for a matched ratio
XMD  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80   l=0.5  nf=4   ad=11.6  as=17.4 pd=41.16  ps=61.74
* 1:27: the macro takes 7.8-8.0 mW at tt (core_swing)
XMT  VTOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2160 l=0.5  nf=108 ad=313.2 as=319  pd=1111.3 ps=1131.9

* Reference bypass
XCB1 VBP  VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB2 VBP  VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Pair gate level V_G
* V_G = VDD - Vsg(XMVD), and VTOP = V_G + Vsg(pair). XMVD is a pair device (L = 0.15 um) run at
* a higher current density, so the tail's Vds is the difference of the two overdrives and VTOP
* follows VDD, process and temperature at the tail's edge of saturation plus a margin.
* 1/4 of the reference
XMPM VNR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=1   ad=5.8   as=5.8  pd=40.58  ps=40.58
XMNR VNR  VNR VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1   ad=0.58  as=0.58 pd=4.58   ps=4.58
XMNS VG   VNR VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1   ad=0.58  as=0.58 pd=4.58   ps=4.58
* W sets the tail margin: 0.75 / 1.0 um gave 87 / 26 mV at slow_cold (startup)
XMVD VG   VG  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1   ad=0.22  as=0.22 pd=2.08   ps=2.08
* Bypass to VDD, so V_G moves with VDD on a supply step
XCG  VG   VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VTOP filter
* 3.9 pF takes the pairs' 2f current: the supply carries 0.6-1.6 mA p-p at tt (core_swing)
XCT1 VTOP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCT2 VTOP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends kasel_tail
