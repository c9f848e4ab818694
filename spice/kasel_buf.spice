* kasel_buf: differential source-follower buffer of the Kasel oscillator. Hand-written.
* Ports: TP TN (tank), VBP (tail mirror gate), OUTP OUTN (to the divider, 20 fF a side), VDD, VSS.
* The followers' gates are AC-coupled from the tank and biased at VB = Vgs(MNB2) + VBN, so the
* output common mode sits just under VBN, the Vgs of an lvt diode (~0.6 V), at every supply.
.subckt kasel_buf TP TN VBP OUTP OUTN VDD VSS
* Bias branch: 1/4 of the 150 uA reference (W 20 against the tail diode's 80, same L).
XMPB VB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
* Level shift: a follower's device at half its current density (12/40 of its W at 37.5/250 uA):
* VB - VBN is ~40 mV under Vgs_f, so the output common mode sits just under VBN and VB stays
* low enough (1.25-1.4 V) that the gate's peak stays near VDD at 1.62 V.
XMNB2 VB VB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=52.64 ps=59.22
* Sink diode, lvt, the sinks' L (0.3 um) for matching; VBN (~0.6 V) is the output common mode,
* low enough that VB = VBN + Vgs_f (~1.25 V) plus the gate swing stays below VDD at 1.62 V.
XMNB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Followers: lvt, minimum L, W = 40 um: 0.24 mA at ~6 uA/um, gm ~ 3.5 mS, so the 20 fF load
* (4 kOhm at 2 GHz) costs little swing, and 0.24 mA slews 20 fF at 0.3 V, 2 GHz (75 uA) easily.
XMF1 VDD GB1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9
XMF2 VDD GB2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9
* Sinks: 6.5 x the sink diode, 0.24 mA each; L = 0.3 um keeps their drain capacitance small.
XMS1 OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=52 l=0.3 nf=4 ad=7.54 as=11.31 pd=27.16 ps=40.74
XMS2 OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=52 l=0.3 nf=4 ad=7.54 as=11.31 pd=27.16 ps=40.74
* Coupling MIMs, ~45 fF: against the follower's partly bootstrapped input (~25 fF) they pass
* ~0.65 of the tank swing (the output still reaches 0.4 V peak at fast-hot, where the tank swing
* is smallest), which keeps the gate below VDD at 1.62 V (no p+ junction of the bias
* device forward) and loads the tank by only ~12 fF a side.
XCC1 TP GB1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2 TN GB2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* Gate bias: long PMOS, gate at VSS, so it conducts both ways over the whole gate swing (its source,
* the higher terminal, stays above |Vtp|); an NMOS gated by VDD would be off above VDD - Vt and
* rectify the swing. W/L = 0.42/1: ~150 kOhm, high-pass corner ~ 20 MHz, settles in ~8 ns.
XMG1 GB1 VSS VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2 GB2 VSS VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kasel_buf
