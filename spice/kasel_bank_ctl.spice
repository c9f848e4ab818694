* ------------------------------------------------------------------------------------------------
* kasel_bank_ctl.spice    bank bit drivers and V_MID plate bias (hand-written)
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Bit driver
* ------------------------------------------------------------------------------------------------
* Every stage is current-starved from the bias below and charges a MIM, so a code step moves the
* hold charge as ramps of constant current. Turning a bit on, G ramps up while the rail is held at
* V_MID by the pass device, whose gate S falls slowly, and the rail follows S down only after the
* switch has closed. Turning it off, S rises first and takes the rail and the plates to V_MID with
* the switch still on, and G ramps down only when S has crossed the skewed DL inverter: opened on
* plates near VSS, the tank's swing would take them below the substrate.
.subckt kasel_bank_drv D G RAIL VMID PBIAS NBIAS VDD VSS wdn=0.67 wup=1.68 wbl=0.63 wrl=0.42
+ lrl=0.15 wh=4.6 wg=14.85 wsrc=17 wsnk=8

* Input stage
* The pin drives only the gate of XMN1, which sits at VSS. With the pin on the gate of a
* switching pair, the pin's 100 ps edge put 0.2-0.3 mV steps on VDD and lifted DN 2.8 mV over it
* (quick deck, fast_hot). DN rises on the constant source and falls at the sink's surplus, and the
* leak holds its high level 11 mV under VDD, so the pin's coupled step stays under the rail.
XMDP DN   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=5    l=0.5  nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMDN DN   NBIAS DD   VSS sky130_fd_pr__nfet_01v8     w=2.5  l=1    nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMN1 DD   D     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDL DN   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCN  DN   VSS   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Buffered input
* The MIM goes to VDD, so DP's rise at turn-on draws nothing from the supply. The leaks keep DP
* 4-6 mV inside the rails against the Miller steps of the ramping DN.
XMPP PU   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=30   l=0.5  nf=1 ad=8.7    as=8.7    pd=60.58 ps=60.58
XMP3 DP   DN    PU   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN3 DP   DN    PD   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPN PD   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=7.5  l=1    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XMPL DP   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPH DP   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCP  DP   VDD   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Turn-off delay
* S is a slow DN: it rises at 10 uA and falls at about 4 uA into its MIM, and the inverter with a
* long pull-down turns it into DL near 70 % of the supply. This replaces the poly resistor of the
* earlier delay, and no long channel sits in the path of a fast edge. DL's leak to VSS is short:
* at L = 4 um its gate, rising with NBIAS during the supply ramp, lifted DL 59 mV over VDD (tran,
* fast_hot).
XMSP SU   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=5    l=0.5  nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMS1 S    DP    SU   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMS2 S    DP    SD   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN SD   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSL S    NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCS  S    VDD   sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
XMN7 DL   S     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMP7 DL   S     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLL DL   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLH DL   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* GN = NOR(DP, DL)
* A 10 uA ramp of GN turns the output stage on over several nanoseconds. Switched at once, the G
* current stepped by 2 mA and rang VDD 3 mV over its level (block deck, fast_hot).
XMGPS GP  PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=5    l=0.5  nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMP5 GX   DP    GP   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP6 GN   DL    GX   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMN5 GN   DP    GS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN6 GN   DL    GS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMGNS GS  NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=1.25 l=1    nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XMGH GN   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMGL GN   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCGN GN   VSS   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* Gate output
* The source (68 uA a 3.6 pF of hold MIM) ramps G over about 80 ns, so the 0-to-63 step draws
* about 1 mA from the supply (1.06 mA at most over 5 ns, block deck, fast_hot). The bleeder
* against source and switch sets G's high level under VDD, and the hold MIM (about 0.45 pF a cell
* against a switch gate's 12 fF) takes the plates' 2f ripple, so no switch pair reaches VDD.
XMGP GU   PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w={wsrc} l=0.5 nf=1 ad={wsrc*0.29} as={wsrc*0.29} pd={2*wsrc+0.58} ps={2*wsrc+0.58}
XMP2 G    GN    GU   VDD sky130_fd_pr__pfet_01v8     w={wup}  l=0.15 nf=1 ad={wup*0.29} as={wup*0.29} pd={2*wup+0.58} ps={2*wup+0.58}
XMN2 G    GN    GD   VSS sky130_fd_pr__nfet_01v8     w={wdn}  l=0.15 nf=1 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
XMGN GD   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w={wsnk} l=1    nf=1 ad={wsnk*0.29} as={wsnk*0.29} pd={2*wsnk+0.58} ps={2*wsnk+0.58}
XMBL G    VDD   VSS  VSS sky130_fd_pr__nfet_01v8     w={wbl}  l=16   nf=1 ad={wbl*0.29} as={wbl*0.29} pd={2*wbl+0.58} ps={2*wbl+0.58}
XCHG G    VSS   sky130_fd_pr__cap_mim_m3_1 w={wg} l={wg}

* Rail
* lvt pass to V_MID, since VDD - V_MID is its whole gate drive at slow_cold. Gated by the ramp S,
* it lets the rail follow S - Vt, so the rail is slewed both ways.
XMPS RAIL S     VMID VSS sky130_fd_pr__nfet_01v8_lvt w={wrl} l={lrl} nf=1 ad={wrl*0.29} as={wrl*0.29} pd={2*wrl+0.58} ps={2*wrl+0.58}
* On level: a weak pull-down against a long pfet pull-up holds the rail above VSS by more than
* the plates' 2f ripple on it. With L = 0.6 um the rail sat 26 mV up and rippled +/-45 mV, to
* 18 mV under VSS at ff, 1.98 V, -40 C (tran at that crossing).
XMPD RAIL DP    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2.4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPU RAIL S     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCHR RAIL VSS   sky130_fd_pr__cap_mim_m3_1 w={wh} l={wh}
.ends kasel_bank_drv

* ------------------------------------------------------------------------------------------------
* Driver bias
* ------------------------------------------------------------------------------------------------
* 40 uA copied from the reference (VBP, the tail's diode) into an nfet and a pfet diode. The slew
* rates then follow IREF and the MIM corner only. A bias made from a pfet with its gate at VSS
* spread 2.8 times between slow_cold and fast_hot (op at each corner).
.subckt kasel_bank_bias VDD VBP PBIAS NBIAS VSS
XMRM NBIAS VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=21.4 l=0.5 nf=1 ad=6.2   as=6.2   pd=43.4  ps=43.4
XMRN NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMRQ PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=1   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMRP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58

* Bypass
* The sources' drains swing at each step and pull the bias through their overlap capacitance.
* Each MIM goes to the far rail, so the supply ramp starts both mirrors fully on. Returned to
* their own rails, they held PBIAS at VDD and NBIAS at VSS until the 40 uA had charged them,
* and G5 began to rise only 190 ns into the run (tran, fast_hot).
XCBN NBIAS VDD   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCBP PBIAS VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends kasel_bank_bias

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
* Six drivers, bias and V_MID
* ------------------------------------------------------------------------------------------------
* Per bit, scaled by its hold MIM: G source W 34 um and sink W 16 um a 3.6 pF, G pull-up switch
* 0.42 um and bleeder W/L 0.16/16 a cell, rail pass W/L 0.2 a cell, gate hold MIM 0.45 pF a
* cell, rail hold MIM 45 fF a cell. Bits 0 and 1 hold more: the single cell of bit 0 has no
* mirrored partner in the array, and with 0.45 and 3.6 pF its off gate bus rippled +/-18 and
* +/-2.9 mV at fast_hot, under VSS (tran, extracted core). Bit 0 has bit 5's hold MIM and G
* source with bit 4's switch and bleeder, and bit 1 has bit 3's.
.subckt kasel_bank_ctl D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VBP VDD VSS
XVMID VDD VSS VMID kasel_bank_vmid
XBIAS VDD VBP PBIAS NBIAS VSS kasel_bank_bias
XDRV0 D0 G0 R0 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=5.38 wup=6.72  wbl=2.52 wrl=0.42 lrl=2.1  wh=4.6   wg=84.7  wsrc=136 wsnk=64
XDRV1 D1 G1 R1 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=1.34 wup=3.36  wbl=1.26 wrl=0.42 lrl=1.05 wh=6.56  wg=42.28 wsrc=34  wsnk=16
XDRV2 D2 G2 R2 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=0.67 wup=1.68  wbl=0.63 wrl=0.42 lrl=0.52 wh=9.34  wg=29.85 wsrc=17  wsnk=8
XDRV3 D3 G3 R3 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=1.34 wup=3.36  wbl=1.26 wrl=0.42 lrl=0.26 wh=13.27 wg=42.28 wsrc=34  wsnk=16
XDRV4 D4 G4 R4 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=2.69 wup=6.72  wbl=2.52 wrl=0.48 lrl=0.15 wh=18.82 wg=59.85 wsrc=68  wsnk=32
XDRV5 D5 G5 R5 VMID PBIAS NBIAS VDD VSS kasel_bank_drv wdn=5.38 wup=13.44 wbl=5.04 wrl=0.96 lrl=0.15 wh=26.68 wg=84.7  wsrc=136 wsnk=64
.ends kasel_bank_ctl
