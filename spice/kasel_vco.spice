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
* Tank loop resistance
* ------------------------------------------------------------------------------------------------
* The core's extraction holds capacitance only, so the tank loop's series resistance is added here
* with the kit's metal resistor models, which follow its sheet-resistance corners and temperature.
* Inside the core: each side's resistance at code 63 from the coil port to the distributed tank
* capacitance, from an rc extraction solved at f0 (make esr, doc/tank_esr.md), typed as metal 4
* of the same squares at 27 C. Code 63 draws the most current through the bank's fingers.
RTPC TPE TPC  sky130_fd_pr__res_generic_m4 w=10 l=41.95
RTNC TNE TNC  sky130_fd_pr__res_generic_m4 w=10 l=48.02
* Route from the core's edge to the coil's ports: 40 um of metal 4 and 5 stacked, 10 um wide.
RTP5 TP   TPE  sky130_fd_pr__res_generic_m5 w=10 l=40
RTP4 TP   TPE  sky130_fd_pr__res_generic_m4 w=10 l=40
RTN5 TN   TNE  sky130_fd_pr__res_generic_m5 w=10 l=40
RTN4 TN   TNE  sky130_fd_pr__res_generic_m4 w=10 l=40

* ------------------------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------------------------
* C to VSS at about 0.1 fF/um of metal 3-5 over substrate, from the floorplan's route lengths.
* Tank, core's edge to coil and buffer: 40 um of metal 4 and 5 stacked, 10 um wide, about
* 0.2 fF/um a side
CWTP TP VSS 8f
CWTN TN VSS 8f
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
