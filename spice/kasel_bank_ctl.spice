* ------------------------------------------------------------------------------------------------
* kasel_bank_ctl.spice    bank bit drivers and V_MID plate bias (hand-written)
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Bit driver
* ------------------------------------------------------------------------------------------------
* Turning a bit on, G rises at once and the rail is pulled down. Turning it off, the rail goes to
* V_MID at once and G is held high until DL has fallen, so the plates rise with the switch still
* on, and only then does the switch open: opened on plates near VSS, the tank's swing would take
* them below the substrate.
.subckt kasel_bank_drv D G RAIL VMID VDD VSS wdn=0.42 ldn=0.5 wup=0.84 wbl=0.42 wrl=0.42 lrl=0.15 wh=4.6 wg=14.85

* Input inverter
* The code pin's 100 ps edge ends here. A switching device's channel charge steps its output past
* the rail, so DN, DP and GN each carry a MIM. DN's MIM goes to VDD, so the rising DN draws
* nothing from the rail at turn-off. At 6 um the DN and DP MIMs let the on rail's ripple, coupled
* through XMPD's gate, lift DP 2.4 mV over VDD (pair 1.98033 V, tran, fast_hot); at 12 um the
* pair stays at 1.9796 V there.
XMN1 DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCN  DN VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Buffered input
XMN3 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 DP DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP  DP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Turn-off delay
* DL follows DP through a poly resistor, about 11 ns to the NOR's threshold at fast_hot. A long
* nfet in its place (w = 0.42, l = 14) pumped DL to 2.33 V and -0.37 V with its channel charge
* at each code step (codestep, fast_hot), and a pass pair with its gates at the rails (w = 0.42,
* l = 20) still took DL to 2.03 V at tt (scratch deck of one driver), so the kit's resistor is
* used here instead of a MOS channel.
XRD  DP DL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26
XCD  DL VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* G = OR(D, DL)
* The NOR takes the buffered DP, not the pin. The DP pfet sits at VDD and the DL pfet at GN: at
* turn-on the DP pfet opens first and GX drains into GN through the DL pfet. In the reverse order
* the DL pfet opened last and its channel charge pumped the floating GX 63 mV over VDD during the
* supply ramp (tran, tt).
XMN5 GN DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 GN DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 GX DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP6 GN DL GX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCGN GN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Gate output
* The bleeder against the pull-up sets G's high level under VDD, and the hold MIM (about 0.45 pF
* a cell against a switch gate's 12 fF) takes the plates' 2f ripple, so no switch pair reaches
* VDD. Pull-up and bleeder scale with the cells: G settles 29 mV under VDD at fast_hot and
* reaches 90 % 25 ns after D at fast_hot and 49 ns at slow_cold (scratch deck of one driver).
* With one 0.84 um pull-up for every bit, G5 took over 300 ns to rise at slow_cold (tran), and
* with four times the present pull-up the 0-to-63 step dipped the rail by 35 mV (codestep).
XMN2 G GN VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l={ldn} nf=1 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
XMP2 G GN VDD VDD sky130_fd_pr__pfet_01v8 w={wup} l=0.15 nf=1 ad={wup*0.29} as={wup*0.29} pd={2*wup+0.58} ps={2*wup+0.58}
XMBL G VDD VSS VSS sky130_fd_pr__nfet_01v8 w={wbl} l=16 nf=1 ad={wbl*0.29} as={wbl*0.29} pd={2*wbl+0.58} ps={2*wbl+0.58}
XCHG G VSS sky130_fd_pr__cap_mim_m3_1 w={wg} l={wg}

* Rail
* lvt pass to V_MID, since VDD - V_MID is its whole gate drive at slow_cold
XMPS RAIL DN VMID VSS sky130_fd_pr__nfet_01v8_lvt w={wrl} l={lrl} nf=1 ad={wrl*0.29} as={wrl*0.29} pd={2*wrl+0.58} ps={2*wrl+0.58}
* On level: a weak pull-down against a long pfet pull-up holds the rail above VSS by more than
* the plates' 2f ripple on it. With L = 0.6 um the rail sat 26 mV up and rippled +/-45 mV, to
* 18 mV under VSS at ff, 1.98 V, -40 C (tran at that crossing).
XMPD RAIL DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU RAIL DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHR RAIL VSS sky130_fd_pr__cap_mim_m3_1 w={wh} l={wh}
.ends kasel_bank_drv

* ------------------------------------------------------------------------------------------------
* V_MID
* ------------------------------------------------------------------------------------------------
* A string VDD - MPT - VREF - MNR - VX - MNB - VSS sets VX at an nfet Vgs; the followers copy MNR
* at the same current density (their sinks mirror MNB), so V_MID follows VX. The string alone
* charges VREF in microseconds, so a MIM from VDD presets VREF during the supply ramp. No node
* here swings with the tank, so the pfet is allowed.
.subckt kasel_bank_vmid VDD VSS VMID

* String
XMPT VREF VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Replica of a follower, in weak inversion at the string's current
XMNR VREF VREF VX VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMNB VX VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Followers and sinks
XMNF1 VDD VREF VMID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMNF2 VDD VREF VMID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMNS1 VMID VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 VMID VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_MID bypass and VREF preset
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
XCC VDD VREF sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends kasel_bank_vmid

* ------------------------------------------------------------------------------------------------
* Six drivers and V_MID
* ------------------------------------------------------------------------------------------------
* Per bit, scaled by its cells: G pull-down W/L about 0.09 a cell, G pull-up 0.21 um and bleeder
* W/L 0.21/16 a cell, rail pass W/L 0.2 a cell, gate hold MIM 0.45 pF a cell, rail hold MIM 45 fF a
* cell. Bits 0 and 1 hold more: the single cell of bit 0 has no mirrored partner in the array,
* and with 0.45 and 3.6 pF its off gate bus rippled +/-18 and +/-2.9 mV at fast_hot, under VSS
* (tran, extracted core). Bit 0 now has bit 5's hold MIM with bit 4's drive, and bit 1 bit 3's.
.subckt kasel_bank_ctl D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS
XVMID VDD VSS VMID kasel_bank_vmid
XDRV0 D0 G0 R0 VMID VDD VSS kasel_bank_drv wdn=0.84  ldn=0.56  wup=3.36  wbl=3.36  wrl=0.42  lrl=2.1   wh=4.6    wg=84.7
XDRV1 D1 G1 R1 VMID VDD VSS kasel_bank_drv wdn=0.42  ldn=0.56  wup=1.68  wbl=1.68  wrl=0.42  lrl=1.05  wh=6.56   wg=42.28
XDRV2 D2 G2 R2 VMID VDD VSS kasel_bank_drv wdn=0.42  ldn=1.12  wup=0.84  wbl=0.84  wrl=0.42  lrl=0.52  wh=9.34   wg=29.85
XDRV3 D3 G3 R3 VMID VDD VSS kasel_bank_drv wdn=0.42  ldn=0.56  wup=1.68  wbl=1.68  wrl=0.42  lrl=0.26  wh=13.27  wg=42.28
XDRV4 D4 G4 R4 VMID VDD VSS kasel_bank_drv wdn=0.84  ldn=0.56  wup=3.36  wbl=3.36  wrl=0.48  lrl=0.15  wh=18.82  wg=59.85
XDRV5 D5 G5 R5 VMID VDD VSS kasel_bank_drv wdn=1.68  ldn=0.56  wup=6.72  wbl=6.72  wrl=0.96  lrl=0.15  wh=26.68  wg=84.7
.ends kasel_bank_ctl
