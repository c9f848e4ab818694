* ------------------------------------------------------------------------------------------------
* kasel_gm.spice    complementary cross-coupled pairs (hand-written)
* ------------------------------------------------------------------------------------------------
* The level above wires the cross-coupling (kasel_core: NGP = CFP = TN, NGN = CFN = TP), so that
* kasel_core_open can end it on pins.
.subckt kasel_gm TP TN NGP NGN CFP CFN VTOP VG VSS

* NMOS pair
* lvt; L above minimum against the short-channel Vt rise at cold
XMN1 TP  NGP VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
XMN2 TN  NGN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86

* PMOS pair, n-well at VTOP
XMP1 TP  GP1 VTOP VTOP sky130_fd_pr__pfet_01v8     w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5
XMP2 TN  GP2 VTOP VTOP sky130_fd_pr__pfet_01v8     w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5

* Gate coupling
* 0.15 pF against the gate's own: the gates swing 0.05-0.66 V at slow_cold (core_swing)
XCC1 CFP GP1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCC2 CFN GP2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Gate bias
* Gated by VTOP, one pair Vsg above V_G, so each conducts both ways over the gate's swing and holds
* its mean at V_G instead of pumping it. W/L = 4/0.5 settles the gates fast: the envelope holds
* within 0.06 % between 24-28 ns and 32-40 ns at tt (core_swing).
XMB1 GP1 VTOP VG  VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58
XMB2 GP2 VTOP VG  VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58
.ends kasel_gm
