* ------------------------------------------------------------------------------------------------
* kasel_bank_ctl.spice    bank bit drivers and V_MID plate bias (hand-written)
* ------------------------------------------------------------------------------------------------

* Driver of one bit: switch gates G of its 2**i cells and the bit's plate rail.
* D high (bit on): G rises at once; the rail is pulled to its on level.
* D low (bit off): the rail goes to V_MID at once, G is held at VDD until DL has fallen (about
* 10 ns), so the plates rise with the switch still on and its swing held off them, and only then
* is the switch opened: opening it on plates still near VSS would swing them below the substrate.
* Without swing, G starts to fall 12 / 15 / 21 ns after D (fast_hot / tt / slow_cold) and takes
* about 2 ns; the rails of bits 0-5 pass 0.5 V after 5.4 / 7.3 / 10.9 ns.
* Sizes passed by kasel_bank_ctl: wdn/ldn (G pull-down), wup (G pull-up), wrl/lrl (rail pass).
.subckt kasel_bank_drv D G RAIL VMID VDD VSS wdn=0.42 ldn=0.5 wup=0.42 wrl=0.42 lrl=0.15 wh=4.6
* Input inverter: the only load on D (about 2 fF).
XMN1 DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Turn-off delay: a long nfet (L = 14 um) discharges a 34 fF MIM; DL follows D, late on its fall.
XMN4 DL DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 DL DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* GN = NOR(D, DL), so G = OR(D, DL): on at once, off after the delay.
XMN5 GN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 GN DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 GN D GX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP6 GX DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Gate inverter for 2**i switch gates (about 12 fF each): pfet 0.3 um a cell for a sub-ns turn-on;
* nfet W/L about 0.09 a cell, so G falls in about 2 ns and the bias devices take up the switch's
* channel charge as it opens.
XMN2 G GN VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l={ldn} nf=1 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
XMP2 G GN VDD VDD sky130_fd_pr__pfet_01v8 w={wup} l=0.15 nf=1 ad={wup*0.29} as={wup*0.29} pd={2*wup+0.58} ps={2*wup+0.58}
* DP = NOT DN drives the rail pull-down.
XMN3 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 DP DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Rail pass to V_MID when off: lvt, since at slow_cold its Vgs is only VDD - V_MID, about 0.85 V;
* W/L = 0.2 a cell, so every rail charges its plates at about the same rate.
XMPS RAIL DN VMID VSS sky130_fd_pr__nfet_01v8_lvt w={wrl} l={lrl} nf=1 ad={wrl*0.29} as={wrl*0.29} pd={2*wrl+0.58} ps={2*wrl+0.58}
* On level: pull-down against a long pfet pull-up from VDD (2-6 uA a bit that is on) sets the
* rail at 41 mV at fast_hot, 25 mV at tt, 13 mV at slow_cold. The on switch's own drop (about
* +/-11 mV at 0.75 V swing) then keeps the plates above VSS, so the gate-to-plate pair of the
* switch and of the bias devices stays below 1.98 V at VDD = 1.98 V (1.950 V, bank_swing).
XMPD RAIL DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU RAIL DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHG G VSS sky130_fd_pr__cap_mim_m3_1 w={wh} l={wh}
XCHR RAIL VSS sky130_fd_pr__cap_mim_m3_1 w={wh} l={wh}
.ends kasel_bank_drv

* V_MID generator: 0.72-0.86 V over the four corners (op), 7.5-25 uA from VDD.
* A string VDD - MPT - VREF - MNR - VX - MNB - VSS sets VX at an nfet Vgs; the followers MNF1/2
* copy MNR at the same current density (their sinks MNS1/2 mirror MNB), so V_MID follows VX
* (0.01-0.07 V above it: the followers see the larger drain voltage).
* Start-up: the string alone charges VREF in microseconds, so a MIM from VDD presets VREF during
* the supply ramp (about 0.65 of VDD against the followers' gates); V_MID is within 0.18 V of its
* level 30 ns after the start of a 20 ns ramp at every corner and overshoots by at most 0.15 V at
* fast_hot (block runs of this sub-circuit with 3 pF on V_MID and an extra 18 fF on VREF).
* Only the swing-side node V_MID reaches the plates (through the rails); no node here swings with
* the tank, so the pfet is allowed.
.subckt kasel_bank_vmid VDD VSS VMID
* String current source: pfet, gate at VSS, W/L = 0.42/2: 2.5-8 uA.
XMPT VREF VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Replica of one follower: wide lvt, in weak inversion at the string's current, so a droop of
* V_MID turns the followers on exponentially.
XMNR VREF VREF VX VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
* Level: nfet diode, W/L = 2/2 at the string's current: VX = 0.70-0.78 V over the four corners.
XMNB VX VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Followers, two copies of the replica, each with a copy of MNB as its sink.
XMNF1 VDD VREF VMID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMNF2 VDD VREF VMID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMNS1 VMID VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 VMID VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* V_MID bypass, 6.0 pF: holds the rails while the plates pump up as the swing starts and when bits
* turn off. VREF: 0.65 pF to VDD, the start-up preset and the followers' gate bypass.
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCC VDD VREF sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends kasel_bank_vmid

* ------------------------------------------------------------------------------------------------
* Six drivers and V_MID
* ------------------------------------------------------------------------------------------------
* Driver sizes per bit: G pull-up pfet 0.3 um a cell (sub-ns turn-on); G pull-down W/L about 0.09 a
* cell, so G falls in about 2 ns whatever the bit; rail pass W/L 0.2 a cell.
.subckt kasel_bank_ctl D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS
XVMID VDD VSS VMID kasel_bank_vmid
XDRV0 D0 G0 R0 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=4.48 wup=0.42 wrl=0.42 lrl=2.1 wh=4.6
XDRV1 D1 G1 R1 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=2.24 wup=0.6  wrl=0.42 lrl=1.05 wh=6.56
XDRV2 D2 G2 R2 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=1.12 wup=1.2  wrl=0.42 lrl=0.52 wh=9.34
XDRV3 D3 G3 R3 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=0.56 wup=2.4  wrl=0.42 lrl=0.26 wh=13.27
XDRV4 D4 G4 R4 VMID VDD VSS kasel_bank_drv wdn=0.84 ldn=0.56 wup=4.8  wrl=0.48 lrl=0.15 wh=18.82
XDRV5 D5 G5 R5 VMID VDD VSS kasel_bank_drv wdn=1.68 ldn=0.56 wup=9.6  wrl=0.96 lrl=0.15 wh=26.68
.ends kasel_bank_ctl
