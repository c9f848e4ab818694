* ------------------------------------------------------------------------------------------------
* kasel_bank_unit.spice    switched MIM unit cell of the bank (hand-written)
* ------------------------------------------------------------------------------------------------
* spice/gen_core.py copies this cell into kasel_core (2**i cells for bit i) and kasel_core_open.
* Swing rules held by every plate node (R2): no junction forward, no terminal pair above 1.98 V,
* an off switch stays off at its plate's lowest point. Plates carry n+ diffusions only.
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
