* ------------------------------------------------------------------------------------------------
* kasel_core.spice    drawn core: pairs, tail, switch array
* ------------------------------------------------------------------------------------------------
* GENERATED FILE, do not edit. Made by python3 spice/gen_core.py from spice/kasel_gm.spice,
* spice/kasel_tail.spice and spice/kasel_bank_unit.spice.
* Units per bit G0..G5: 1, 2, 4, 8, 16, 32 (63 cells). Fixed MIM: 10 units of w = l = 2.09 um,
* 0.1004 pF differential nominal (C_FIX_PF = 0.1).

* ---- copied from spice/kasel_gm.spice ----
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

* ---- copied from spice/kasel_tail.spice ----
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

* ---- copied from spice/kasel_bank_unit.spice ----
* ------------------------------------------------------------------------------------------------
* kasel_bank_unit.spice    switched MIM unit cell of the bank (hand-written)
* ------------------------------------------------------------------------------------------------
* Bit on: G high, RAIL near VSS, the switch joins plates A and B. Bit off: G at VSS, RAIL at
* V_MID, the plates swing about their own level. Only n+ diffusions sit on the plates.
.subckt kasel_bank_unit TP TN G RAIL A B VDD VSS

* Unit MIMs, bottom plate on the tank node
* 3.29 um: the code-0 step, the largest, is 6.64 MHz at tt (trim --codes 0 1, tt)
XCA  A TP   sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29
XCB  B TN   sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29

* Switch
* Regular Vt for a low off leakage; W sets the code-63 loss
XMS  A G    B    VSS sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* On-state plate pull-down to the rail
* Gated by G, so it is off with the bit; W = 2 um holds the on plates' 2f common mode
XMBA A G    RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMBB B G    RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Off-state plate clamp and sink
* The clamp is a follower from VDD with its gate on the rail, so an off plate's lowest point sits
* one Vgs under V_MID. The sink, gated by the rail, draws 0.36 uA at slow_hot to 1.37 uA at
* fast_hot (dc at each corner's V_MID), which the clamp returns at the bottom of each cycle. The
* plate then reaches its level within about 20 ns; with the clamp alone it climbed as ln(t)
* against junction leakage. Neither draws from the rail, whose pass devices and V_MID could not
* carry the current (doc/failures.md 4.7).
XMCA VDD  RAIL A    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCB VDD  RAIL B    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKA A    RAIL VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB B    RAIL VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends kasel_bank_unit

* ------------------------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------------------------
.subckt kasel_core TP TN VTOP VBP G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS
XTAIL VDD VBP VTOP VG VSS kasel_tail
XGM TP TN TN TP TN TP VTOP VG VSS kasel_gm
XU0_00 TP TN G0 R0 U0_00A U0_00B VDD VSS kasel_bank_unit
XU1_00 TP TN G1 R1 U1_00A U1_00B VDD VSS kasel_bank_unit
XU1_01 TP TN G1 R1 U1_01A U1_01B VDD VSS kasel_bank_unit
XU2_00 TP TN G2 R2 U2_00A U2_00B VDD VSS kasel_bank_unit
XU2_01 TP TN G2 R2 U2_01A U2_01B VDD VSS kasel_bank_unit
XU2_02 TP TN G2 R2 U2_02A U2_02B VDD VSS kasel_bank_unit
XU2_03 TP TN G2 R2 U2_03A U2_03B VDD VSS kasel_bank_unit
XU3_00 TP TN G3 R3 U3_00A U3_00B VDD VSS kasel_bank_unit
XU3_01 TP TN G3 R3 U3_01A U3_01B VDD VSS kasel_bank_unit
XU3_02 TP TN G3 R3 U3_02A U3_02B VDD VSS kasel_bank_unit
XU3_03 TP TN G3 R3 U3_03A U3_03B VDD VSS kasel_bank_unit
XU3_04 TP TN G3 R3 U3_04A U3_04B VDD VSS kasel_bank_unit
XU3_05 TP TN G3 R3 U3_05A U3_05B VDD VSS kasel_bank_unit
XU3_06 TP TN G3 R3 U3_06A U3_06B VDD VSS kasel_bank_unit
XU3_07 TP TN G3 R3 U3_07A U3_07B VDD VSS kasel_bank_unit
XU4_00 TP TN G4 R4 U4_00A U4_00B VDD VSS kasel_bank_unit
XU4_01 TP TN G4 R4 U4_01A U4_01B VDD VSS kasel_bank_unit
XU4_02 TP TN G4 R4 U4_02A U4_02B VDD VSS kasel_bank_unit
XU4_03 TP TN G4 R4 U4_03A U4_03B VDD VSS kasel_bank_unit
XU4_04 TP TN G4 R4 U4_04A U4_04B VDD VSS kasel_bank_unit
XU4_05 TP TN G4 R4 U4_05A U4_05B VDD VSS kasel_bank_unit
XU4_06 TP TN G4 R4 U4_06A U4_06B VDD VSS kasel_bank_unit
XU4_07 TP TN G4 R4 U4_07A U4_07B VDD VSS kasel_bank_unit
XU4_08 TP TN G4 R4 U4_08A U4_08B VDD VSS kasel_bank_unit
XU4_09 TP TN G4 R4 U4_09A U4_09B VDD VSS kasel_bank_unit
XU4_10 TP TN G4 R4 U4_10A U4_10B VDD VSS kasel_bank_unit
XU4_11 TP TN G4 R4 U4_11A U4_11B VDD VSS kasel_bank_unit
XU4_12 TP TN G4 R4 U4_12A U4_12B VDD VSS kasel_bank_unit
XU4_13 TP TN G4 R4 U4_13A U4_13B VDD VSS kasel_bank_unit
XU4_14 TP TN G4 R4 U4_14A U4_14B VDD VSS kasel_bank_unit
XU4_15 TP TN G4 R4 U4_15A U4_15B VDD VSS kasel_bank_unit
XU5_00 TP TN G5 R5 U5_00A U5_00B VDD VSS kasel_bank_unit
XU5_01 TP TN G5 R5 U5_01A U5_01B VDD VSS kasel_bank_unit
XU5_02 TP TN G5 R5 U5_02A U5_02B VDD VSS kasel_bank_unit
XU5_03 TP TN G5 R5 U5_03A U5_03B VDD VSS kasel_bank_unit
XU5_04 TP TN G5 R5 U5_04A U5_04B VDD VSS kasel_bank_unit
XU5_05 TP TN G5 R5 U5_05A U5_05B VDD VSS kasel_bank_unit
XU5_06 TP TN G5 R5 U5_06A U5_06B VDD VSS kasel_bank_unit
XU5_07 TP TN G5 R5 U5_07A U5_07B VDD VSS kasel_bank_unit
XU5_08 TP TN G5 R5 U5_08A U5_08B VDD VSS kasel_bank_unit
XU5_09 TP TN G5 R5 U5_09A U5_09B VDD VSS kasel_bank_unit
XU5_10 TP TN G5 R5 U5_10A U5_10B VDD VSS kasel_bank_unit
XU5_11 TP TN G5 R5 U5_11A U5_11B VDD VSS kasel_bank_unit
XU5_12 TP TN G5 R5 U5_12A U5_12B VDD VSS kasel_bank_unit
XU5_13 TP TN G5 R5 U5_13A U5_13B VDD VSS kasel_bank_unit
XU5_14 TP TN G5 R5 U5_14A U5_14B VDD VSS kasel_bank_unit
XU5_15 TP TN G5 R5 U5_15A U5_15B VDD VSS kasel_bank_unit
XU5_16 TP TN G5 R5 U5_16A U5_16B VDD VSS kasel_bank_unit
XU5_17 TP TN G5 R5 U5_17A U5_17B VDD VSS kasel_bank_unit
XU5_18 TP TN G5 R5 U5_18A U5_18B VDD VSS kasel_bank_unit
XU5_19 TP TN G5 R5 U5_19A U5_19B VDD VSS kasel_bank_unit
XU5_20 TP TN G5 R5 U5_20A U5_20B VDD VSS kasel_bank_unit
XU5_21 TP TN G5 R5 U5_21A U5_21B VDD VSS kasel_bank_unit
XU5_22 TP TN G5 R5 U5_22A U5_22B VDD VSS kasel_bank_unit
XU5_23 TP TN G5 R5 U5_23A U5_23B VDD VSS kasel_bank_unit
XU5_24 TP TN G5 R5 U5_24A U5_24B VDD VSS kasel_bank_unit
XU5_25 TP TN G5 R5 U5_25A U5_25B VDD VSS kasel_bank_unit
XU5_26 TP TN G5 R5 U5_26A U5_26B VDD VSS kasel_bank_unit
XU5_27 TP TN G5 R5 U5_27A U5_27B VDD VSS kasel_bank_unit
XU5_28 TP TN G5 R5 U5_28A U5_28B VDD VSS kasel_bank_unit
XU5_29 TP TN G5 R5 U5_29A U5_29B VDD VSS kasel_bank_unit
XU5_30 TP TN G5 R5 U5_30A U5_30B VDD VSS kasel_bank_unit
XU5_31 TP TN G5 R5 U5_31A U5_31B VDD VSS kasel_bank_unit
XCF00 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF01 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF02 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF03 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF04 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF05 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF06 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF07 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF08 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF09 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends kasel_core
