* kasel_vco: top level of the Kasel 2.0 GHz LC oscillator. Hand-written.
* Ports: VDD VSS IREF D0..D5 (trim code, D5 the MSB; high switches capacitance in) OUTP OUTN.
* The five blocks, and an estimated wire load on every net between blocks (C to VSS, from the
* floorplan's route lengths at ~0.1 fF/um of metal 3-5 to substrate; extraction replaces them).
.subckt kasel_vco VDD VSS IREF D0 D1 D2 D3 D4 D5 OUTP OUTN
XTAIL VDD IREF VTOP VBP kasel_tail
XGM TP TN VTOP VSS kasel_gm
XCOIL TP TN VSS kasel_coil
XBANK TP TN D0 D1 D2 D3 D4 D5 VDD VSS kasel_bank
XBUF TP TN VBP OUTP OUTN VDD VSS kasel_buf
* Tank nets: core to bank to coil to buffer, ~150 um of wide metal 5 each side.
CWTP TP VSS 15f
CWTN TN VSS 15f
* VTOP: tail to core, ~100 um of wide metal 4.
CWTOP VTOP VSS 20f
* VBP: tail gate bus to the buffer's bias branch, ~150 um.
CWBP VBP VSS 15f
* Outputs: buffer to the macro's edge, ~80 um a side.
CWOP OUTP VSS 8f
CWON OUTN VSS 8f
* IREF and the code pins: pin to block, ~100 um each.
CWIR IREF VSS 10f
CWD0 D0 VSS 10f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWD3 D3 VSS 10f
CWD4 D4 VSS 10f
CWD5 D5 VSS 10f
.ends kasel_vco
