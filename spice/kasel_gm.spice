* ------------------------------------------------------------------------------------------------
* kasel_gm.spice    complementary cross-coupled pairs (hand-written)
* ------------------------------------------------------------------------------------------------
* The cross-coupling is wired by the level above (kasel_core: NGP = CFP = TN, NGN = CFN = TP), so
* that kasel_core_open can end it on pins for the start-up and noise benches.
* NMOS pair DC cross-coupled: the tank's common mode is the NMOS Vgs and does not follow VDD.
* PMOS pair AC-coupled by MIM from the opposite tank node, gates biased at V_G of their own, so
* VTOP = V_G + |Vgs_p| does not stack on Vgs_n and the tail keeps headroom at 1.62 V (R1).
.subckt kasel_gm TP TN NGP NGN CFP CFN VTOP VG VSS
* NMOS pair: lvt for Vgs ~0.7 V at 1.5 mA; L = 0.25 um, above minimum, to avoid the short-channel
* Vt rise at cold (L = 0.15 passes 2.2 uA/um at 0.7 V ss -40 C against 4.1 at 0.25); W = 160 um puts
* 1.5 mA at about 10 uA/um (moderate inversion, gm/Id ~ 12); 32 fingers of 5 um.
XMN1 TP NGP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
XMN2 TN NGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
* PMOS pair: minimum L for the most gm per gate capacitance; pfet_01v8 is weak (|Vgs| ~ 0.95 V at
* 6 uA/um, tt), so W = 240 um keeps |Vgs| near 1.1 V at slow-cold and VTOP below 1.4 V there.
XMP1 TP GP1 VTOP VTOP sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5
XMP2 TN GP2 VTOP VTOP sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=133.9 ps=139.5
* Coupling MIMs, ~0.15 pF each against the PMOS gate's ~0.3 pF: ~0.35 of the opposite node's swing
* reaches the gate, so the gate stays inside the range where its bias device conducts both ways
* (below VTOP - Vt_lvt) and above about -0.1 V (no n+ junction forward).
XCC1 CFP GP1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCC2 CFN GP2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* Gate bias devices: lvt, gated by VTOP (~0.9 V above V_G): on over the whole gate swing, so they
* conduct both ways and the gate's mean, not its peak, sits at V_G (a device off at the top of the
* swing rectifies it and pumps the gate up). W/L = 4/0.5: ~1.3 kOhm, seen from the tank through
* the coupling about 10 kOhm a side (~2 % of the tank's loss); with the gate's ~0.45 pF it settles
* in under 1 ns, so the gate's mean follows the amplitude inside a 40 ns trim transient (at
* W = 0.42 it crept for ~30 ns and left the envelope 1 % unsettled at slow_hot).
XMB1 GP1 VTOP VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 GP2 VTOP VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kasel_gm
