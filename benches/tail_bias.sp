* tail_bias: start-up of the tail mirror and the pair gate level V_G on a supply ramp
* ------------------------------------------------------------------------------------------------
* tail_bias.sp    VBP, V_G and VTOP settling after a 20 ns supply ramp
* ------------------------------------------------------------------------------------------------
* A block bench in signoff's deck form: the whole macro at code 32, the supply ramped from 0 in
* 20 ns through 1 nH and 0.2 ohm of package, the reference sunk through the radio's 1 Mohm and
* 1 pF with 0.2 V of compliance, no kick. Settling is the last time a node leaves 1 % of its mean
* over 180-200 ns. V_G is made without feedback (a mirror and a diode), so it has no loop whose
* stability needs showing, and the bias starts with the reference.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}

VSUP VS 0 pwl(0 0 20n {vsup})
LPKG VS VP 1n
RPKG VP VDD 0.2
BIREF IREF 0 I = 150u*min(1, max(0, v(IREF)/0.2))
RIREF IREF 0 1meg
CIREF IREF 0 1p

* Code 32 from logic on the same supply through 200 ohm
RD5 VDD D5 200
RD4 D4 0 200
RD3 D3 0 200
RD2 D2 0 200
RD1 D1 0 200
RD0 D0 0 200

XVCO VDD 0 IREF D0 D1 D2 D3 D4 D5 OUTP OUTN kasel_vco
CLP OUTP 0 20f
CLN OUTN 0 20f

.control
set num_threads=1
save vdd iref xvco.xcore.vg xvco.vtop
tran 20p 200n 0 20p
meas tran vbp_fin avg v(iref) from=180n to=200n
let err_vbp = abs(v(iref) - vbp_fin) - 0.01*abs(vbp_fin)
meas tran vbp_t when err_vbp=0 fall=last
let vbp_ns = vbp_t*1e9
echo "vbp_v = $&vbp_fin"
echo "settle_ns_vbp = $&vbp_ns"
meas tran vg_fin avg v(xvco.xcore.vg) from=180n to=200n
let err_vg = abs(v(xvco.xcore.vg) - vg_fin) - 0.01*abs(vg_fin)
meas tran vg_t when err_vg=0 fall=last
let vg_ns = vg_t*1e9
echo "vg_v = $&vg_fin"
echo "settle_ns_vg = $&vg_ns"
meas tran vtop_fin avg v(xvco.vtop) from=180n to=200n
let err_vtop = abs(v(xvco.vtop) - vtop_fin) - 0.01*abs(vtop_fin)
meas tran vtop_t when err_vtop=0 fall=last
let vtop_ns = vtop_t*1e9
echo "vtop_v = $&vtop_fin"
echo "settle_ns_vtop = $&vtop_ns"
.endc
.end
