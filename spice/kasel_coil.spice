* ------------------------------------------------------------------------------------------------
* kasel_coil.spice    tank coil, pi model of the metal-5 spiral
* ------------------------------------------------------------------------------------------------
* GENERATED FILE - do not edit by hand. Made from kasel/coil_geometry.toml by
*   python3 -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice
* kasel_coil: the tank coil, a pi model of a planar spiral on metal 5 (equations and
* their sources in kasel/coil.py). RL is the kit's metal-5 resistor, so RL follows the
* res corners and temperature; its w and l are in um (the kit sets .option scale=1.0u).
*
* geometry: octagon, d_out 362.70 um, width 18.40 um, spacing 2.00 um, 3 turns
*   d_in 244.30 um, d_avg 303.50 um, fill ratio 0.1951, trace length 3017.1 um
* metal 5: skin depth 2.095 um at 2.000 GHz, t_eff 0.947 um, R_AC/R_DC 1.3307
*
* Figures at 2.000 GHz, 27 C, typical res (rsh 0.0275 ohm/sq), from the values written below:
*   L at f = Im(Z)/w            4.7000 nH   (Z: TP to TN, VSS grounded)
*   Q      = Im(Z)/Re(Z)        8.0107
*   Rp     = 1/Re(1/Z)          480.49 ohm
*   L      (series element)     4.5363 nH
*   RL     (kit, R_AC)          6.0300 ohm   (R_DC 4.5315 ohm)
*   (w L)^2 / RL                538.90 ohm   (series branch alone)
*   C_coil = Im(Y_shunt)/w       53.83 fF   (differential; CL 46.30 fF)
*   self-resonance (Im Z = 0)  10.6396 GHz
*   Rsub' x Csub'             1.053648e-11 s each side (2 Rsub x Csub/2)
*   rho x eps_r x eps_0       1.053648e-11 s
* A frequency model takes the series L and RL with C_coil; L at f already holds C_coil.
*
.subckt kasel_coil TP TN VSS
* series loss: 3017.1 um of trace, length x R_AC/R_DC 1.3307
RL TP NMID sky130_fd_pr__res_generic_m5 w=18.4000 l=4014.9025
* current-sheet inductance of the spiral
L1 NMID TN 4.536325e-09
* underpass (metal 4) under 2 turn(s)
CL TP TN 4.630070e-14
* each side: half the oxide capacitance, then twice the substrate resistance in parallel
* with half its capacitance (the same rho x eps time constant)
COXP TP SP 1.784564e-13
RSUBP SP VSS 1.801308e+03
CSUBP SP VSS 5.849352e-15
COXN TN SN 1.784564e-13
RSUBN SN VSS 1.801308e+03
CSUBN SN VSS 5.849352e-15
.ends kasel_coil
