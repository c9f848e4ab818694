* ------------------------------------------------------------------------------------------------
* kasel_decap.spice    damped VDD-VSS decoupling of the macro (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_decap VDD VSS

* Direct MIM
* 20 pF, 2 ohm at 4 GHz: the 2f and 4f supply current closes here
XCD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Damped MIM
* 40 pF through about 5 ohm of channel damps the ring of the package's 1 nH with the direct MIM:
* 13.8 mV of overshoot on a 20 ns ramp at fast_hot (decap)
XCR VDD VX  sky130_fd_pr__cap_mim_m3_1 w=141 l=141
XMR VX  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127
.ends kasel_decap
