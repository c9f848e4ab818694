* ------------------------------------------------------------------------------------------------
* kasel_core.spice    drawn core: pairs, tail, switch array
* ------------------------------------------------------------------------------------------------
* GENERATED FILE, do not edit. Made by python3 spice/gen_core.py from spice/kasel_gm.spice,
* spice/kasel_tail.spice and spice/kasel_bank_unit.spice.
* Units per bit G0..G5: 1, 2, 4, 8, 16, 32 (63 cells). Fixed MIM: 52 units of w = l = 2.09 um,
* 0.5218 pF differential nominal (C_FIX_PF = 0.52).

* ---- copied from spice/kasel_gm.spice ----
* ------------------------------------------------------------------------------------------------
* kasel_gm.spice    complementary cross-coupled pairs (hand-written)
* ------------------------------------------------------------------------------------------------
* The cross-coupling is wired by the level above (kasel_core: NGP = CFP = TN, NGN = CFN = TP), so
* that kasel_core_open can end it on pins for the start-up and noise benches.
* NMOS pair DC cross-coupled: the tank's common mode is the NMOS Vgs and does not follow VDD.
* PMOS pair AC-coupled by MIM from the opposite tank node, gates biased at V_G of their own, so
* VTOP = V_G + |Vgs_p| does not stack on Vgs_n and the tail keeps headroom at 1.62 V (R1).
.subckt kasel_gm TP TN NGP NGN CFP CFN VTOP VG VSS
* NMOS pair: lvt for Vgs ~0.7 V at 1.5 mA; L = 0.25 um, above minimum, to avoid the short-channel
* Vt rise at cold (L = 0.15 passes 2.2 uA/um at 0.7 V ss -40 C against 4.1 at 0.25); W = 160 um puts
* 1.5 mA at about 10 uA/um (moderate inversion, gm/Id ~ 12); 32 fingers of 5 um.
XMN1 TP NGP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
XMN2 TN NGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
* PMOS pair: minimum L for the most gm per gate capacitance; pfet_01v8 is weak (|Vgs| ~ 0.95 V at
* 6 uA/um, tt), so W = 240 um keeps |Vgs| near 1.1 V at slow-cold and VTOP below 1.4 V there.
XMP1 TP GP1 VTOP VTOP sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5
XMP2 TN GP2 VTOP VTOP sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5
* Coupling MIMs, ~0.15 pF each against the PMOS gate's ~0.3 pF: ~0.35 of the opposite node's swing
* reaches the gate, so the gate stays inside the range where its bias device conducts both ways
* (below VTOP - Vt_lvt) and above about -0.1 V (no n+ junction forward).
XCC1 CFP GP1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCC2 CFN GP2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* Gate bias devices: lvt, gated by VTOP (~0.9 V above V_G): on over the whole gate swing, so they
* conduct both ways and the gate's mean, not its peak, sits at V_G (a device off at the top of the
* swing rectifies it and pumps the gate up). W/L = 4/0.5: ~1.3 kOhm, seen from the tank through
* the coupling about 10 kOhm a side (~2 % of the tank's loss); with the gate's ~0.45 pF it settles
* in under 1 ns, so the gate's mean follows the amplitude inside a 40 ns trim transient (at
* W = 0.42 it crept for ~30 ns and left the envelope 1 % unsettled at slow_hot).
XMB1 GP1 VTOP VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 GP2 VTOP VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kasel_gm

* ---- copied from spice/kasel_tail.spice ----
* ------------------------------------------------------------------------------------------------
* kasel_tail.spice    PMOS tail mirror and pair gate level (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_tail VDD VBP VTOP VG VSS

* Mirror
XMD  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80   l=0.5 nf=4   ad=11.6 as=17.4 pd=41.16 ps=61.74
XMT  VTOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2160 l=0.5 nf=108 ad=313.2 as=319 pd=1111.3 ps=1131.9

* Reference bypass
XCB1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Pair gate level V_G
* V_G = VDD - Vsg(XMVD): XMVD is a pair device at a higher current density, so VTOP = V_G +
* Vsg(pair) sits below VDD by the difference of the two overdrives, which holds the tail at the
* edge of saturation plus a margin at every corner and supply.
XMPM VNR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5 nf=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMNR VNR  VNR VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1   nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMNS VG   VNR VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=1   nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMVD VG   VG  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XCG  VG   VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VTOP filter
XCT1 VTOP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCT2 VTOP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends kasel_tail

* ---- copied from spice/kasel_bank_unit.spice ----
* ------------------------------------------------------------------------------------------------
* kasel_bank_unit.spice    switched MIM unit cell of the bank (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_bank_unit TP TN G RAIL VDD VSS

* Unit MIMs, bottom plate on the tank node
XCA  A TP sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
XCB  B TN sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38

* Switch
XMS  A G B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* On-state plate pull-down to the rail
XMBA A G RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBB B G RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Off-state plate clamp
* Gate on the rail, so each conducts only while its plate is below V_MID - Vt: an off plate is held
* above VSS by a clamp that is idle over most of the cycle, instead of a channel always on.
XMCA A RAIL RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCB B RAIL RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kasel_bank_unit

* ------------------------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------------------------
.subckt kasel_core TP TN VTOP VBP G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS
XTAIL VDD VBP VTOP VG VSS kasel_tail
XGM TP TN TN TP TN TP VTOP VG VSS kasel_gm
XU0_00 TP TN G0 R0 VDD VSS kasel_bank_unit
XU1_00 TP TN G1 R1 VDD VSS kasel_bank_unit
XU1_01 TP TN G1 R1 VDD VSS kasel_bank_unit
XU2_00 TP TN G2 R2 VDD VSS kasel_bank_unit
XU2_01 TP TN G2 R2 VDD VSS kasel_bank_unit
XU2_02 TP TN G2 R2 VDD VSS kasel_bank_unit
XU2_03 TP TN G2 R2 VDD VSS kasel_bank_unit
XU3_00 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_01 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_02 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_03 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_04 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_05 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_06 TP TN G3 R3 VDD VSS kasel_bank_unit
XU3_07 TP TN G3 R3 VDD VSS kasel_bank_unit
XU4_00 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_01 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_02 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_03 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_04 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_05 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_06 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_07 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_08 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_09 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_10 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_11 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_12 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_13 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_14 TP TN G4 R4 VDD VSS kasel_bank_unit
XU4_15 TP TN G4 R4 VDD VSS kasel_bank_unit
XU5_00 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_01 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_02 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_03 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_04 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_05 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_06 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_07 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_08 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_09 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_10 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_11 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_12 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_13 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_14 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_15 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_16 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_17 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_18 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_19 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_20 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_21 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_22 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_23 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_24 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_25 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_26 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_27 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_28 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_29 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_30 TP TN G5 R5 VDD VSS kasel_bank_unit
XU5_31 TP TN G5 R5 VDD VSS kasel_bank_unit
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
XCF10 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF11 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF12 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF13 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF14 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF15 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF16 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF17 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF18 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF19 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF20 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF21 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF22 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF23 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF24 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF25 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF26 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF27 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF28 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF29 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF30 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF31 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF32 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF33 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF34 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF35 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF36 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF37 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF38 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF39 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF40 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF41 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF42 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF43 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF44 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF45 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF46 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF47 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF48 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF49 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF50 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF51 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends kasel_core
