* ------------------------------------------------------------------------------------------------
* kasel_bank_unit.spice    switched MIM unit cell of the bank (hand-written)
* ------------------------------------------------------------------------------------------------
* Bit on: G high, RAIL near VSS, the switch joins plates A and B. Bit off: G at VSS, RAIL at
* V_MID, the plates swing about their own level. Only n+ diffusions sit on the plates.
.subckt kasel_bank_unit TP TN G RAIL A B VDD VSS

* Unit MIMs, bottom plate on the tank node
* 3.29 um: the code-0 step, the largest, is 6.64 MHz at tt (trim --codes 0 1, tt)
XCA  A TP   sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29
XCB  B TN   sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29

* Switch
* Regular Vt for a low off leakage; W sets the code-63 loss
XMS  A G    B    VSS sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* On-state plate pull-down to the rail
* Gated by G, so it is off with the bit; W = 2 um holds the on plates' 2f common mode
XMBA A G    RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMBB B G    RAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Off-state plate clamp and sink
* The clamp is a follower from VDD with its gate on the rail, so an off plate's lowest point sits
* one Vgs under V_MID. The sink, gated by the rail, draws 0.36 uA at slow_hot to 1.37 uA at
* fast_hot (dc at each corner's V_MID), which the clamp returns at the bottom of each cycle. The
* plate then reaches its level within about 20 ns; with the clamp alone it climbed as ln(t)
* against junction leakage. Neither draws from the rail, whose pass devices and V_MID could not
* carry the current (doc/failures.md 4.7).
XMCA VDD  RAIL A    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCB VDD  RAIL B    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKA A    RAIL VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB B    RAIL VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends kasel_bank_unit
