* kasel_tail: PMOS tail mirror of the Kasel oscillator. Hand-written.
* Ports: VDD, IREF (the bench sinks 150 uA from it), VTOP (the core's top), VBP (the mirror
* gate bus, also biases the buffer).
.subckt kasel_tail VDD IREF VTOP VBP
* Diode: IREF = 150 uA at 1.9 uA/um, L = 0.5 um like the output for a matched ratio.
XMD IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=41.16 ps=61.74
* The IREF pin and the VBP bus are one net, joined by the met1 strap drawn between the diode and
* the output's gate bus (10 squares, about 1.3 ohm; the kit's metal resistor model).
RW IREF VBP sky130_fd_pr__res_generic_m1 w=0.5 l=5
* Output: 1:20 of the diode, 3.0 mA into VTOP; L = 0.5 um for output resistance and matching.
* W = 1600 um keeps Vdsat near 0.2 V at slow-cold so the tail stays saturated at 1.62 V (R1).
XMT VTOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=80 ad=232 as=237.8 pd=823.2 ps=843.8
* Bypass VBP to VDD, ~3 pF in two plates: VBP follows VDD on a supply step, the bypass and the diode's
* 1/gm (~0.7 kOhm) put a pole near 25 MHz on the reference's noise.
XCB1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends kasel_tail
