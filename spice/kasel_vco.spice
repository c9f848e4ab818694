* ------------------------------------------------------------------------------------------------
* kasel_vco.spice    Kasel oscillator top level (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_vco VDD VSS IREF D0 D1 D2 D3 D4 D5 OUTP OUTN
XCORE TPC TNC VTOP IREF G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS kasel_core
XCTL D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 IREF VDD VSS kasel_bank_ctl
XCOIL TP TN VSS kasel_coil
XBUF TP TN IREF OUTP OUTN VDD VSS kasel_buf
XDECAP VDD VSS kasel_decap

* ------------------------------------------------------------------------------------------------
* Tank routes inside the core
* ------------------------------------------------------------------------------------------------
* The core's extraction holds capacitance only, so the series resistance of its tank routes is
* added here with the kit's metal resistor models (layout/kasel_core.py reports the squares). The
* circulating current leaves the metal-5 bus along the bank and reaches the pairs at its far end
* (about a quarter of the tank's capacitance), so each length is weighted by the mean square of
* the current it carries: 0.44 of the metal-5 bus (126.9 and 123.3 um from the coil port to the
* farthest device, build/layout/kasel_core_routes.txt), and 1/16 of a third of the metal-4 strap.
RTP5 TP  TPM sky130_fd_pr__res_generic_m5 w=10   l=55.8
RTP4 TPM TPC sky130_fd_pr__res_generic_m4 w=1.47 l=0.7
RTN5 TN  TNM sky130_fd_pr__res_generic_m5 w=10   l=54.3
RTN4 TNM TNC sky130_fd_pr__res_generic_m4 w=1.47 l=0.7

* ------------------------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------------------------
* C to VSS at about 0.1 fF/um of metal 3-5 over substrate, from the floorplan's route lengths.
* Tank, core to coil and buffer: 150 um of wide metal 5 a side
CWTP TP VSS 15f
CWTN TN VSS 15f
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
.ends kasel_vco
