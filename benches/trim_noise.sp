* trim_noise: small-signal and noise figures of the Kasel oscillator at the trimmed code
* ------------------------------------------------------------------------------------------------
* trim_noise.sp    resonator admittance and Norton noise at the trimmed code
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields, with TPM, TNM and VTM the time averages of TP, TN
* and VTOP over the settled window of the transient at this code (the mean operating point).
* One kasel_vco_open, so every analysis sees the same mismatch draw. Its cross-coupling ports
* reach TN and TP through link resistors, and DC sources through hold resistors; TP, TN and VTOP
* reach DC sources through chokes. Each switching resistor is 10 mohm (on) or 10 Gohm (off).
* A choke is a 1 kH ideal inductor: it sets the node's DC level and is open at every analysed
* frequency, so the tank stays attached to the drains and VTOP keeps the tail. Its resonance
* with the port capacitance lies below the 10 kHz start of the low-frequency sweep.
*   equilibrium  links on, holds off, chokes off: the DC operating point
*   closed       links on, holds off, chokes on at the mean point: Y_closed
*   open         links off, holds and chokes on at the mean point: Y_open and the Norton noise
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply through the package, reference, code pins
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vddm  1n

BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

* Code pins: logic on a noiseless supply of its own through 200 ohm.
VLOGIC vdd 0 {vsup}
RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200

* ------------------------------------------------------------------------------------------------
* Oscillator, cross-coupling and chokes
* ------------------------------------------------------------------------------------------------
XVCO vddm 0 iref d0 d1 d2 d3 d4 d5 outp outn tp tn vtop ngp ngn cfp cfn kasel_vco_open
CLP outp 0 20f
CLN outn 0 20f
IAC tn tp dc 0 ac 1

RLNGP ngp   tn    10m   noisy=0
RLCFP cfp   tn    10m   noisy=0
RLNGN ngn   tp    10m   noisy=0
RLCFN cfn   tp    10m   noisy=0
RHNGP ngp   hngp  10g   noisy=0
RHCFP cfp   hcfp  10g   noisy=0
RHNGN ngn   hngn  10g   noisy=0
RHCFN cfn   hcfn  10g   noisy=0
VHNGP hngp  0     @@TNM@@
VHCFP hcfp  0     @@TNM@@
VHNGN hngn  0     @@TPM@@
VHCFN hcfn  0     @@TPM@@

LCP   tp    ktp   1k
RCP   ktp   htp   10g   noisy=0
VCP   htp   0     @@TPM@@
LCN   tn    ktn   1k
RCN   ktn   htn   10g   noisy=0
VCN   htn   0     @@TNM@@
LCT   vtop  ktt   1k
RCT   ktt   htt   10g   noisy=0
VCT   htt   0     @@VTM@@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---- DC equilibrium levels
op
let tpq = v(tp)
let tnq = v(tn)
let vtq = v(vtop)
echo "dc_tp_v = $&tpq"
echo "dc_tn_v = $&tnq"
echo "dc_vtop_v = $&vtq"
set tpqv = "$&tpq"
set tnqv = "$&tnq"
set vtqv = "$&vtq"

* ---- closed at the mean point, around f0
alter RCP = 10m
alter RCN = 10m
alter RCT = 10m
ac lin 201 @@FLO@@ @@FHI@@
let yc = 1/(v(tp) - v(tn))
let ycr = real(yc)
let yci = imag(yc)
wrdata @@OUT@@_acc.dat ycr yci

* ---- open at the mean point, around f0
alter RLNGP = 10g
alter RLCFP = 10g
alter RLNGN = 10g
alter RLCFN = 10g
alter RHNGP = 10m
alter RHCFP = 10m
alter RHNGN = 10m
alter RHCFN = 10m
ac lin 201 @@FLO@@ @@FHI@@
let yo = 1/(v(tp) - v(tn))
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_ac.dat yor yoi
noise v(tp, tn) IAC lin 201 @@FLO@@ @@FHI@@
setplot previous
let sv = onoise_spectrum^2
wrdata @@OUT@@_noise.dat sv

* ---- open at the mean point, low frequencies (flicker corner)
ac dec 10 10k 100meg
let yo = 1/(v(tp) - v(tn))
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_aclf.dat yor yoi
noise v(tp, tn) IAC dec 10 10k 100meg
setplot previous
let sv = onoise_spectrum^2
wrdata @@OUT@@_noiself.dat sv

* ---- open at the DC equilibrium, around f0
alter VCP dc = $tpqv
alter VCN dc = $tnqv
alter VCT dc = $vtqv
alter VHNGP dc = $tnqv
alter VHCFP dc = $tnqv
alter VHNGN dc = $tpqv
alter VHCFN dc = $tpqv
ac lin 201 @@FLO@@ @@FHI@@
let yo = 1/(v(tp) - v(tn))
let yor = real(yo)
let yoi = imag(yo)
wrdata @@OUT@@_acdc.dat yor yoi
noise v(tp, tn) IAC lin 201 @@FLO@@ @@FHI@@
setplot previous
let sv = onoise_spectrum^2
wrdata @@OUT@@_noisedc.dat sv
.endc
.end
