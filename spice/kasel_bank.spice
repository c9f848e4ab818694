* kasel_bank: 6-bit binary-weighted switched MIM bank of the Kasel oscillator, with fixed MIM.
* GENERATED FILE - do not edit by hand. Made by: python3 spice/gen_bank.py
* The sub-circuits between the two 'hand-written' markers below are spice/kasel_bank_unit.spice,
* copied verbatim; the array kasel_bank after them is typed by the script.
* Units per bit D0..D5: 1, 2, 4, 8, 16, 32 (63 unit cells).
* Fixed MIM: 52 units of w = l = 2.09 um (10.04 fF nominal each), 0.5218 pF differential for C_FIX_PF = 0.52.
*
* ---- hand-written: begin (spice/kasel_bank_unit.spice) ----
* kasel_bank_unit.spice: hand-written sub-circuits of the 6-bit switched MIM bank, kasel_bank.
* spice/gen_bank.py copies this file verbatim into spice/kasel_bank.spice and types the array
* (2**i unit cells for bit i, one driver per bit, one V_MID generator, the fixed MIM units).
* Figures quoted below come from benches/bank_ac.sp and benches/bank_swing.sp and from the
* corner runs listed in the bank's report; the cap corners are the kit's (ca +11.5/-11 %).
*
* Swing rules held by every plate node (R2): no junction forward, no terminal pair above 1.98 V,
* an off switch stays off at its plate's lowest point. Plates carry n+ diffusions only.

* ---------------------------------------------------------------------------------------------
* Unit cell: TP -- MIM -- A -- switch -- B -- MIM -- TN, plates biased from the bit's rail.
* Bit on: G = VDD, RAIL 13-41 mV above VSS, the switch joins A and B: about 10.9 fF diff.
* Bit off: G = VSS, RAIL = V_MID; the plates swing about V_MID +/- 0.7 x the tank swing.
.subckt kasel_bank_unit TP TN G RAIL VDD VSS
* Unit MIMs, w = l = 3.38 um: 2 fF/um2 x 3.53^2 = 24.9 fF each, 12.5 fF in series; with the off
* residual (about 3.3 fF diff a unit) the code step is about 9.1 fF diff at tt (0.57 pF for 63
* units): code 0 to 63 then spans about 2.20 to 1.80 GHz at tt, with steps under 9 MHz.
* Bottom plate (c1, metal 3) on the tank node, so its substrate parasitic loads the low-impedance
* tank and not the plate (the kit's model has no bottom-plate term).
XCA A TP sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
XCB B TN sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
* Switch: nfet_01v8 (not lvt: less leakage when off at Vgs <= 0), minimum L; W = 8 um puts the
* series loss at Q = 118 (block, code 63, tt) and 68 at slow_hot against the targets 50 and 30,
* while its junctions (one strip each side, 8 x 0.29 um) keep the off residual near 2.9 fF.
XMS A G B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Plate bias: lvt, gate at VDD, so it is on from both ends (VDD - V_MID = 0.85-1.12 V over the
* four corners against its Vt with body effect) and the plate's mean sits 0.1-0.2 V above the
* rail (block runs at fast_hot, tt and slow_cold, with the earlier V_MID of 0.71-0.80 V), instead of pumping up to a clamp. W at its minimum: at 2 GHz a channel with its gate
* grounded is an RC line whose loss grows with W and not with L. L = 2 um: the lumped model and the
* same device cut in 8 pieces agree within 16 % on the bank's code-0 loss at tt and fast_hot
* (40 % at slow_hot; a longer L would look lossless to the lumped model only).
XMBA A VDD RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB B VDD RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kasel_bank_unit

* ---------------------------------------------------------------------------------------------
* Driver of one bit: switch gates G of its 2**i cells and the bit's plate rail.
* D high (bit on): G rises at once; the rail is pulled to its on level.
* D low (bit off): the rail goes to V_MID at once, G is held at VDD until DL has fallen (about
* 10 ns), so the plates rise with the switch still on and its swing held off them, and only then
* is the switch opened: opening it on plates still near VSS would swing them below the substrate.
* Without swing, G starts to fall 12 / 15 / 21 ns after D (fast_hot / tt / slow_cold) and takes
* about 2 ns; the rails of bits 0-5 pass 0.5 V after 5.4 / 7.3 / 10.9 ns.
* Sizes passed by the generator: wdn/ldn (G pull-down), wup (G pull-up), wrl/lrl (rail pass).
.subckt kasel_bank_drv D G RAIL VMID VDD VSS wdn=0.42 ldn=0.5 wup=0.42 wrl=0.42 lrl=0.15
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
.ends kasel_bank_drv

* ---------------------------------------------------------------------------------------------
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
* ---- hand-written: end ----

* ---- generated array ----
.subckt kasel_bank TP TN D0 D1 D2 D3 D4 D5 VDD VSS
XVMID VDD VSS VMID kasel_bank_vmid
XDRV0 D0 G0 RAIL0 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=4.48 wup=0.42 wrl=0.42 lrl=2.1
XDRV1 D1 G1 RAIL1 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=2.24 wup=0.6 wrl=0.42 lrl=1.05
XDRV2 D2 G2 RAIL2 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=1.12 wup=1.2 wrl=0.42 lrl=0.52
XDRV3 D3 G3 RAIL3 VMID VDD VSS kasel_bank_drv wdn=0.42 ldn=0.56 wup=2.4 wrl=0.42 lrl=0.26
XDRV4 D4 G4 RAIL4 VMID VDD VSS kasel_bank_drv wdn=0.84 ldn=0.56 wup=4.8 wrl=0.48 lrl=0.15
XDRV5 D5 G5 RAIL5 VMID VDD VSS kasel_bank_drv wdn=1.68 ldn=0.56 wup=9.6 wrl=0.96 lrl=0.15
XU0_00 TP TN G0 RAIL0 VDD VSS kasel_bank_unit
XU1_00 TP TN G1 RAIL1 VDD VSS kasel_bank_unit
XU1_01 TP TN G1 RAIL1 VDD VSS kasel_bank_unit
XU2_00 TP TN G2 RAIL2 VDD VSS kasel_bank_unit
XU2_01 TP TN G2 RAIL2 VDD VSS kasel_bank_unit
XU2_02 TP TN G2 RAIL2 VDD VSS kasel_bank_unit
XU2_03 TP TN G2 RAIL2 VDD VSS kasel_bank_unit
XU3_00 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_01 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_02 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_03 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_04 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_05 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_06 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU3_07 TP TN G3 RAIL3 VDD VSS kasel_bank_unit
XU4_00 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_01 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_02 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_03 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_04 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_05 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_06 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_07 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_08 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_09 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_10 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_11 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_12 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_13 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_14 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU4_15 TP TN G4 RAIL4 VDD VSS kasel_bank_unit
XU5_00 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_01 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_02 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_03 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_04 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_05 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_06 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_07 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_08 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_09 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_10 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_11 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_12 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_13 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_14 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_15 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_16 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_17 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_18 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_19 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_20 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_21 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_22 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_23 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_24 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_25 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_26 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_27 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_28 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_29 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_30 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XU5_31 TP TN G5 RAIL5 VDD VSS kasel_bank_unit
XCF00 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF01 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF02 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF03 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF04 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF05 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF06 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF07 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF08 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF09 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF10 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF11 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF12 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF13 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF14 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF15 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF16 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF17 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF18 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF19 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF20 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF21 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF22 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF23 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF24 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF25 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF26 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF27 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF28 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF29 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF30 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF31 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF32 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF33 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF34 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF35 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF36 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF37 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF38 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF39 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF40 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF41 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF42 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF43 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF44 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF45 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF46 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF47 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF48 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF49 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF50 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCF51 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends kasel_bank
