* core_startup: start-up ratio of the drawn core alone at code 63, op and ac only
* ------------------------------------------------------------------------------------------------
* core_startup.sp    start-up ratio of kasel_core at code 63
* ------------------------------------------------------------------------------------------------
* One kasel_core_open with the coil and the buffer's input. Its cross-coupling ports reach TN and
* TP through link resistors, and DC sources through hold resistors, each either 10 mohm (on) or
* 10 Gohm (off), set by alter.
*   closed  links on, holds off: Y_total = 1/(v(TP) - v(TN)) for 1 A differential into TP/TN
*   open    links off, holds on at the closed operating point: Y_open
* At the frequency where Im(Y_total) = 0: G_m = Re(Y_open) - Re(Y_total) and
* gm_ratio = G_m / Re(Y_open).
.include spice/kasel_coil.spice
.include spice/kasel_buf.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply, reference, code 63
* ------------------------------------------------------------------------------------------------
VSUP  vdd   0     {vsup}

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREF vbp 0 I = 150u*min(1, max(0, v(vbp)/0.2))
RIREF vbp 0 1meg
CIREF vbp 0 1p

RG0 vdd g0 200
RG1 vdd g1 200
RG2 vdd g2 200
RG3 vdd g3 200
RG4 vdd g4 200
RG5 vdd g5 200
RR0 0 r0 200
RR1 0 r1 200
RR2 0 r2 200
RR3 0 r3 200
RR4 0 r4 200
RR5 0 r5 200

* ------------------------------------------------------------------------------------------------
* Core, coil, buffer input
* ------------------------------------------------------------------------------------------------
XCORE tp tn vtop vbp ngp ngn cfp cfn g0 g1 g2 g3 g4 g5 r0 r1 r2 r3 r4 r5 vdd 0 kasel_core_open
XCOIL tp tn 0 kasel_coil
XBUF  tp tn vbp outp outn vdd 0 kasel_buf
CLP   outp 0 20f
CLN   outn 0 20f
IAC   tn tp dc 0 ac 1

* Cross-coupling: links to the tank, holds to DC sources
RLNGP ngp tn 10m
RLCFP cfp tn 10m
RLNGN ngn tp 10m
RLCFN cfn tp 10m
RHNGP ngp hngp 10g
RHCFP cfp hcfp 10g
RHNGN ngn hngn 10g
RHCFN cfn hcfn 10g
VHNGP hngp 0 dc 0.7
VHCFP hcfp 0 dc 0.7
VHNGN hngn 0 dc 0.7
VHCFN hcfn 0 dc 0.7

.control
set num_threads=1

* closed
op
let vp = v(tp)
let vn = v(tn)
let vcm = 0.5*(vp + vn)
set vpv = "$&vp"
set vnv = "$&vn"
set vcmv = "$&vcm"
ac lin 1401 1.4g 2.8g
let ytot = 1/(v(tp) - v(tn))
let imy = imag(ytot)
let gtot = real(ytot)
meas ac fss when imy=0 cross=1
meas ac gtotal find gtot at=fss
set fssv = "$&fss"
set gtotv = "$&gtotal"

* open, held at the closed operating point
alter VHNGP dc = $vnv
alter VHCFP dc = $vnv
alter VHNGN dc = $vpv
alter VHCFN dc = $vpv
alter RLNGP = 1e10
alter RLCFP = 1e10
alter RLNGN = 1e10
alter RLCFN = 1e10
alter RHNGP = 0.01
alter RHCFP = 0.01
alter RHNGN = 0.01
alter RHCFN = 0.01
op
ac lin 1401 1.4g 2.8g
let yopen = 1/(v(tp) - v(tn))
let gopen = real(yopen)
meas ac gopenf find gopen at=$fssv
let gm = gopenf - $gtotv
let ratio = gm/gopenf
echo "gm_ratio_code63 = $&ratio"
echo "f_ss_code63 = $fssv"
echo "vcm_code63 = $vcmv"
.endc
.end
