# kasel_core floorplan review

Tank figures used below: 4.7 nH at 2.0 GHz needs 1.35 pF differential (2.69 pF per side), and Q 8 gives RL = 7.38 ohm and a differential parallel loss of 472 ohm. Kit values come from the SKY130 ngspice r+c corners (metal 5 at 28.5 mohm/sq typical and 33.6 mohm/sq at res_high, poly at 48.2 ohm/sq, MIM at 2.0 fF/um2 and 0.19 fF/um), the MOS models, and the magic tech file's area and perimeter capacitances. All of these are hand calculations. No simulation was run.

| id | finding | failing case | severity | fix |
|---|---|---|---|---|
| F1 | The tank bus resistance is compared with RL per side only. The two buses are in series in the tank loop. | 2 x 0.825 ohm against 7.38 ohm is 22 % more tank loss (27 % at res_high). A 2.0x start-up margin falls to 1.63x (1.57x), and Q falls from 8 to 6.5, costing about 1.8 dB of phase noise. | high | Widen each bus to 20 um (0.21 ohm for about 14 fF more) or strap metal 4 under metal 5. Budget the result against the 2x row before drawing. |
| F2 | Gate poly resistance is not in any view. The models have rgatemod = 0, and device extraction adds no poly R. | The count of about 500 devices implies 10 um fingers. NMOS fingers contacted at one end give 48.2 x 10 / (3 x 0.25) / 16 = 40 ohm per device. With about 346 fF of gate load, the added loss is w^2 Cg^2 Rg = 0.75 mS per side, 18 % of tank loss, and the 2x start-up row never sees it. | high | Contact gates at both ends (4.5 %) or use fingers of 2 to 3 um. Add the computed Rg to the schematic and to the extracted netlist. |
| F3 | TP and TN run down opposite sides of the array, about 90 to 120 um apart, and form a loop that RC extraction does not model. | A 150 um, 5 um wide pair at that spacing is 0.22 nH of loop inductance, 4.7 % of the coil. Weighted over the bank (about half the length) it gives -23 to -47 MHz that no extracted run or fitted model shows. | medium | Run TP and TN as an adjacent or stacked pair (about 0.10 nH side by side, less if broadside) and feed the rows from it. Add the remaining loop L to the coil model. |
| F4 | kasel_core_open cuts the cross-straps and coupling feeds at pins, so the tank loses the gate loads that the closed core carries. | Each tank node loses about 346 fF of NMOS gate and 94 fF through the coupling MIM into the PMOS gate, 16 % of 2.69 pF. The open tank resonates about 187 MHz high, so the .noise factor is taken off resonance. | medium | Keep a replica gate load (dummy pair gates and coupling MIMs) on TP and TN in the open cell, and end only the real gates on NGP, NGN, CFP and CFN. |
| F5 | No substrate taps, guard rings or n-well taps are placed, and VSS enters only at the bottom edge. | Magic's deck requires a tap within 6 um of every diffusion, but the KLayout deck has no such rule, so a clean KLayout DRC proves nothing here. The bank's 189 devices lie 100 to 200 um from VSS. About 48 fF per side of bottom plate over untapped substrate can add up to wC/2 = 0.30 mS per side (7 % of tank loss), and extraction hides it. | medium | Give every bank cell a p-tap row strapped to VSS. Put p-tap rings round the NMOS pair and the switches, and n-tap rings on the VTOP and VDD wells. Run magic DRC for latch-up. |
| F6 | The bank placement cannot be built as written. | A checkerboard bit 5 leaves 8 free cells in the central 4 x 4, but bits 0 to 3 plus the dummy need 16. The two outer rings hold 24 free cells for bit 4's 16. Bit 0 is a single cell, so its centroid is at least 0.7 pitch off the centre. | low | Assign bit 4 to 16 of the 24 ring slots and bits 0 to 3 to the central 8 plus the other 8, with point symmetry. Accept and document the bit 0 offset. |
| F7 | No CPU budget is given for extracted transients. The trim row needs a code search on the extracted netlist at every corner. | Assuming about 15 us per BSIM4 evaluation, one iteration over 500 devices takes 7.5 ms. A 40 ns run at 10 ps steps takes about 90 s. Six search runs plus codes 0 and 63 take about 12 min per corner, so three corners alone take more than 36 min on one core, against a 30 min CI target. | medium | Time one extracted run first. Predict the code from the schematic or the model and simulate the extracted netlist only at that code plus or minus 1. Drop coupling capacitors below a threshold. |
| F8 | The metal-5 route resistor is "added with the kit's resistor model", but no marker is planned in the layout. | A schematic res_generic_m5 with no met5 res marker (72/13) on the bus extracts as a short, so LVS fails. If the extraction also computes wire R, the resistance is counted twice. | low | Draw the 72/13 marker on one bus segment per side so that extraction and LVS both see the device, and keep it out of any wire-R extraction. |
