* ------------------------------------------------------------------------------------------------
* kasel_tail.spice    PMOS tail mirror and pair gate bias (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_tail VDD VBP VTOP VG VSS
* Diode: IREF = 150 uA at 1.9 uA/um, L = 0.5 um like the output for a matched ratio.
XMD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=41.16 ps=61.74
* Output: 1:20 of the diode, 3.0 mA into VTOP; L = 0.5 um for output resistance and matching.
* W = 1600 um keeps Vdsat near 0.2 V at slow-cold so the tail stays saturated at 1.62 V (R1).
XMT VTOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=80 ad=232 as=237.8 pd=823.2 ps=843.8
* Bypass VBP to VDD, ~3 pF in two plates: VBP follows VDD on a supply step, the bypass and the diode's
* 1/gm (~0.7 kOhm) put a pole near 25 MHz on the reference's noise.
XCB1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* V_G, the PMOS pair's gate level: about 0.17 x VTOP from a divider of long-channel NMOS gated by
* VTOP, ~50 uA taken from the tail (a ~20 kOhm source). No bypass: the two gates' ripple reaches
* it in antiphase and cancels.
XMR1 VTOP VTOP VG VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 VG VTOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kasel_tail
