* ------------------------------------------------------------------------------------------------
* kasel_core_open.spice    drawn core with its cross-coupling on pins
* ------------------------------------------------------------------------------------------------
* GENERATED FILE, do not edit. Made by python3 spice/gen_core.py from spice/kasel_gm.spice,
* spice/kasel_tail.spice and spice/kasel_bank_unit.spice.
* NGP, NGN: gates of the NMOS at TP and TN (TN and TP in kasel_core).
* CFP, CFN: coupling feeds of the PMOS at TP and TN (TN and TP in kasel_core).
* Sub-circuits come from spice/kasel_core.spice.
.subckt kasel_core_open TP TN VTOP VBP NGP NGN CFP CFN G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS
XTAIL VDD VBP VTOP VG VSS kasel_tail
XGM TP TN NGP NGN CFP CFN VTOP VG VSS kasel_gm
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
.ends kasel_core_open
