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
.ends kasel_core_open
