* ------------------------------------------------------------------------------------------------
* kasel_buf.spice    differential source-follower buffer (hand-written)
* ------------------------------------------------------------------------------------------------
.subckt kasel_buf TP TN VBP OUTP OUTN VDD VSS

* Bias
* 1/4 of the reference
XMPB  VB   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=20   l=0.5  nf=2  ad=2.9   as=5.8   pd=10.58 ps=21.16
* Level shift at 1/15 of a follower's current density, so VB sits low enough that the gate's peak
* stays 13 mV under VDD at slow_cold, code 0 (core_swing). The output's common mode then sits
* under VBN, at 0.32-0.47 V over the four corners (core_swing).
XMNB2 VB   VB   VBN  VSS sky130_fd_pr__nfet_01v8_lvt w=96   l=0.15 nf=16 ad=13.92 as=15.66 pd=52.64 ps=59.22
* Sink diode, the sinks' L for matching
XMNB1 VBN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.3  nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58

* Followers
* 0.24 mA each, so the 20 fF load costs little swing
XMF1  VDD  GB1  OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=8  ad=5.8   as=7.25  pd=22.32 ps=27.9
XMF2  VDD  GB2  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=8  ad=5.8   as=7.25  pd=22.32 ps=27.9
* 6.5 x the sink diode
XMS1  OUTP VBN  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=52   l=0.3  nf=4  ad=7.54  as=11.31 pd=27.16 ps=40.74
XMS2  OUTN VBN  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=52   l=0.3  nf=4  ad=7.54  as=11.31 pd=27.16 ps=40.74

* Coupling
* 22 fF: 0.47-0.66 V of output swing, peak differential, over the four corners (core_swing)
XCC1  TP   GB1  sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2  TN   GB2  sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* Gate bias
* Long pfet with its gate at VSS, so it conducts both ways over the whole gate swing; an nfet gated
* by VDD would be off above VDD - Vt and rectify the swing
XMG1  GB1  VSS  VB   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2  GB2  VSS  VB   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kasel_buf
