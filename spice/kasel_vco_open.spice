* ------------------------------------------------------------------------------------------------
* kasel_vco_open.spice    Kasel top level, core cross-coupling on pins (hand-written)
* ------------------------------------------------------------------------------------------------
* The same top as kasel_vco with kasel_core_open: the bench closes or holds the cross-coupling.
.subckt kasel_vco_open VDD VSS IREF D0 D1 D2 D3 D4 D5 OUTP OUTN TP TN VTOP NGP NGN CFP CFN
XCORE TP TN VTOP IREF NGP NGN CFP CFN G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS kasel_core_open
XCTL D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS kasel_bank_ctl
XCOIL TP TN VSS kasel_coil
XBUF TP TN IREF OUTP OUTN VDD VSS kasel_buf
XDECAP VDD VSS kasel_decap

* ------------------------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------------------------
* C to VSS at about 0.1 fF/um of metal 3-5 over substrate, from the floorplan's route lengths.
* Tank, core to coil and buffer: 150 um of wide metal 5 a side
CWTP TP VSS 15f
CWTN TN VSS 15f
* VTOP, tail to pairs: 100 um of wide metal 4, inside the core until it is extracted
CWTOP VTOP VSS 20f
* IREF and VBP, pin to tail and buffer bias: 250 um
CWIR IREF VSS 25f
* Outputs, buffer to the macro's edge: 80 um a side
CWOP OUTP VSS 8f
CWON OUTN VSS 8f
* Code pins, pin to drivers: 100 um each
CWD0 D0 VSS 10f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWD3 D3 VSS 10f
CWD4 D4 VSS 10f
CWD5 D5 VSS 10f
.ends kasel_vco_open
