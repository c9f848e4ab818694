* trim_noise: small-signal and noise figures of the Kasel oscillator at the trimmed code
* ------------------------------------------------------------------------------------------------
* trim_noise.sp    resonator admittance and Norton noise at the trimmed code
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields, with TPM, TNM and VTM the time averages of TP, TN and
* VTOP over the settled window of the transient at this code (the mean operating point).
* Three copies of kasel_vco_open:
*   XQ  cross-coupling closed, free: the DC equilibrium
*   XM  cross-coupling closed, TP, TN and VTOP held at the mean point through chokes: Y_closed
*   XN  cross-coupling broken (NGP, NGN, CFP, CFN held by DC sources at the means of TN and TP),
*       TP, TN and VTOP held through chokes: Y_open and the Norton noise at the tank port
* A choke is a 1 kH ideal inductor to a DC source. It sets the node's DC level and is open at
* every analysed frequency, so the tank stays attached to the drains and VTOP keeps the tail.
* Its value puts the choke's resonance with the port capacitance below the 10 kHz start of the
* low-frequency sweep.
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supplies through the package, reference sinks, code pins
* ------------------------------------------------------------------------------------------------
VSUPQ vsq   0     {vsup}
RPKGQ vsq   vpq   0.2
LPKGQ vpq   vddq  1n
VSUPM vsm   0     {vsup}
RPKGM vsm   vpm   0.2
LPKGM vpm   vddm  1n
VSUPN vsn   0     {vsup}
RPKGN vsn   vpn   0.2
LPKGN vpn   vddn  1n

BIREFQ irefq 0 I = 150u*min(1, max(0, v(irefq)/0.2))
RIREFQ irefq 0 1meg
CIREFQ irefq 0 1p
BIREFM irefm 0 I = 150u*min(1, max(0, v(irefm)/0.2))
RIREFM irefm 0 1meg
CIREFM irefm 0 1p
BIREFN irefn 0 I = 150u*min(1, max(0, v(irefn)/0.2))
RIREFN irefn 0 1meg
CIREFN irefn 0 1p

* Code pins: logic on a supply of its own, so no copy's noise reaches another through them.
VLOGIC vdd 0 {vsup}
RDQ0 @@D0@@ d0q 200
RDQ1 @@D1@@ d1q 200
RDQ2 @@D2@@ d2q 200
RDQ3 @@D3@@ d3q 200
RDQ4 @@D4@@ d4q 200
RDQ5 @@D5@@ d5q 200
RDM0 @@D0@@ d0m 200
RDM1 @@D1@@ d1m 200
RDM2 @@D2@@ d2m 200
RDM3 @@D3@@ d3m 200
RDM4 @@D4@@ d4m 200
RDM5 @@D5@@ d5m 200
RDN0 @@D0@@ d0n 200
RDN1 @@D1@@ d1n 200
RDN2 @@D2@@ d2n 200
RDN3 @@D3@@ d3n 200
RDN4 @@D4@@ d4n 200
RDN5 @@D5@@ d5n 200

* ------------------------------------------------------------------------------------------------
* XQ: DC equilibrium
* ------------------------------------------------------------------------------------------------
XQ vddq 0 irefq d0q d1q d2q d3q d4q d5q outpq outnq tpq tnq vtopq tnq tpq tnq tpq kasel_vco_open
CLPQ outpq 0 20f
CLNQ outnq 0 20f

* ------------------------------------------------------------------------------------------------
* XM: closed resonator at the mean point
* ------------------------------------------------------------------------------------------------
XM vddm 0 irefm d0m d1m d2m d3m d4m d5m outpm outnm tpm tnm vtopm tnm tpm tnm tpm kasel_vco_open
CLPM outpm 0 20f
CLNM outnm 0 20f
LHPM  tpm   hpm   1k
VHPM  hpm   0     @@TPM@@
LHNM  tnm   hnm   1k
VHNM  hnm   0     @@TNM@@
LHTM  vtopm htm   1k
VHTM  htm   0     @@VTM@@
IACM  tnm   tpm   dc 0 ac 1

* ------------------------------------------------------------------------------------------------
* XN: open core at the mean point
* ------------------------------------------------------------------------------------------------
XN vddn 0 irefn d0n d1n d2n d3n d4n d5n outpn outnn tpn tnn vtopn ngpn ngnn cfpn cfnn kasel_vco_open
CLPN outpn 0 20f
CLNN outnn 0 20f
LHPN  tpn   hpn   1k
VHPN  hpn   0     @@TPM@@
LHNN  tnn   hnn   1k
VHNN  hnn   0     @@TNM@@
LHTN  vtopn htn   1k
VHTN  htn   0     @@VTM@@
VNGP  ngpn  0     @@TNM@@
VCFP  cfpn  0     @@TNM@@
VNGN  ngnn  0     @@TPM@@
VCFN  cfnn  0     @@TPM@@
IACN  tnn   tpn   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---- DC equilibrium levels
op
let tpq = v(tpq)
let tnq = v(tnq)
let vtq = v(vtopq)
let cmm = 0.5*(v(tpm) + v(tnm))
let cmn = 0.5*(v(tpn) + v(tnn))
echo "dc_tp_v = $&tpq"
echo "dc_tn_v = $&tnq"
echo "dc_vtop_v = $&vtq"
echo "mean_point_cm_closed_v = $&cmm"
echo "mean_point_cm_open_v = $&cmn"
set tpqv = "$&tpq"
set tnqv = "$&tnq"
set vtqv = "$&vtq"

* ---- mean point, around f0
ac lin 201 @@FLO@@ @@FHI@@
let yc = 1/(v(tpm) - v(tnm))
let yo = 1/(v(tpn) - v(tnn))
let ycr = real(yc)
let yci = imag(yc)
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_ac.dat ycr yci yor yoi
noise v(tpn, tnn) IACN lin 201 @@FLO@@ @@FHI@@
setplot noise1
let sv = onoise_spectrum^2
wrdata @@OUT@@_noise.dat sv

* ---- mean point, low frequencies (flicker corner)
ac dec 10 10k 100meg
let yo = 1/(v(tpn) - v(tnn))
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_aclf.dat yor yoi
noise v(tpn, tnn) IACN dec 10 10k 100meg
setplot noise3
let sv = onoise_spectrum^2
wrdata @@OUT@@_noiself.dat sv

* ---- DC equilibrium, around f0
alter VHPN dc = $tpqv
alter VHNN dc = $tnqv
alter VHTN dc = $vtqv
alter VNGP dc = $tnqv
alter VCFP dc = $tnqv
alter VNGN dc = $tpqv
alter VCFN dc = $tpqv
ac lin 201 @@FLO@@ @@FHI@@
let yo = 1/(v(tpn) - v(tnn))
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_acdc.dat yor yoi
noise v(tpn, tnn) IACN lin 201 @@FLO@@ @@FHI@@
setplot noise5
let sv = onoise_spectrum^2
wrdata @@OUT@@_noisedc.dat sv
.endc
.end
