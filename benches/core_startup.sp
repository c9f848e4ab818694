* core_startup: start-up ratio of the drawn core alone at code 63 (op and ac only)
* ------------------------------------------------------------------------------------------------
* Two copies of kasel_core_open, each with the coil, the buffer's input and the bias sink. Copy A
* closes the cross-coupling in the bench and gives Y_total; copy B holds NGP, NGN, CFP and CFN
* at copy A's operating point (AC ground) and gives Y_open. At the frequency where Im(Y_total)
* = 0, G_m = Re(Y_open) - Re(Y_total) and the ratio is G_m / Re(Y_open).
* ------------------------------------------------------------------------------------------------
.include spice/kasel_coil.spice
.include spice/kasel_buf.spice
.param vsup={vdd}
VSUP vdd 0 {vsup}

* copy A: cross-coupling closed
BIREFA vbpa 0 I = 150u*min(1, max(0, v(vbpa)/0.2))
RIREFA vbpa 0 1meg
CIREFA vbpa 0 1p
RGA0 vdd ga0 200
RGA1 vdd ga1 200
RGA2 vdd ga2 200
RGA3 vdd ga3 200
RGA4 vdd ga4 200
RGA5 vdd ga5 200
RRA0 0 ra0 200
RRA1 0 ra1 200
RRA2 0 ra2 200
RRA3 0 ra3 200
RRA4 0 ra4 200
RRA5 0 ra5 200
XCOREA tpa tna vtopa vbpa tna tpa tna tpa ga0 ga1 ga2 ga3 ga4 ga5 ra0 ra1 ra2 ra3 ra4 ra5 vdd 0
+ kasel_core_open
XCOILA tpa tna 0 kasel_coil
XBUFA tpa tna vbpa outpa outna vdd 0 kasel_buf
CLPA outpa 0 20f
CLNA outna 0 20f
IACA tna tpa dc 0 ac 1

* copy B: cross-coupling held at copy A's operating point
BIREFB vbpb 0 I = 150u*min(1, max(0, v(vbpb)/0.2))
RIREFB vbpb 0 1meg
CIREFB vbpb 0 1p
RGB0 vdd gb0 200
RGB1 vdd gb1 200
RGB2 vdd gb2 200
RGB3 vdd gb3 200
RGB4 vdd gb4 200
RGB5 vdd gb5 200
RRB0 0 rb0 200
RRB1 0 rb1 200
RRB2 0 rb2 200
RRB3 0 rb3 200
RRB4 0 rb4 200
RRB5 0 rb5 200
XCOREB tpb tnb vtopb vbpb ngpb ngnb cfpb cfnb gb0 gb1 gb2 gb3 gb4 gb5 rb0 rb1 rb2 rb3 rb4 rb5
+ vdd 0 kasel_core_open
XCOILB tpb tnb 0 kasel_coil
XBUFB tpb tnb vbpb outpb outnb vdd 0 kasel_buf
CLPB outpb 0 20f
CLNB outnb 0 20f
IACB tnb tpb dc 0 ac 1
VNGP ngpb 0 dc 0.7
VNGN ngnb 0 dc 0.7
VCFP cfpb 0 dc 0.7
VCFN cfnb 0 dc 0.7

.control
set num_threads=1
op
let vp = v(tpa)
let vn = v(tna)
let vcm = 0.5*(vp + vn)
set vpv = "$&vp"
set vnv = "$&vn"
set vcmv = "$&vcm"
alter VNGP dc = $vnv
alter VCFP dc = $vnv
alter VNGN dc = $vpv
alter VCFN dc = $vpv
ac lin 1401 1.4g 2.8g
let ytot = 1/(v(tpa) - v(tna))
let yopen = 1/(v(tpb) - v(tnb))
let imy = imag(ytot)
let gtot = real(ytot)
let gopen = real(yopen)
meas ac fss when imy=0 cross=1
meas ac gtotal find gtot at=fss
meas ac gopenf find gopen at=fss
let gm = gopenf - gtotal
let ratio = gm/gopenf
echo "gm_ratio_code63 = $&ratio"
echo "f_ss_code63 = $&fss"
echo "vcm_code63 = $vcmv"
.endc
.end
