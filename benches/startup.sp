* startup: Kasel start-up margin at the DC equilibrium, op and ac only
* ------------------------------------------------------------------------------------------------
* startup.sp    start-up ratio and tail margin of Kasel
* ------------------------------------------------------------------------------------------------
* Three copies of kasel_vco_open share the code pins. XC closes the cross-coupling (the wiring of
* kasel_core) and gives Y_total. XO holds NGP, NGN, CFP and CFN at XC's operating point, so its
* port admittance Y_open is the tank, the bank array and the pairs' own drain admittance. At the
* frequency where Im(Y_total) = 0: G_m = Re(Y_open) - Re(Y_total), gm_ratio = G_m / Re(Y_open).
* Counting the pairs' drain conductance with the tank makes the ratio slightly conservative.
* XT has VTOP forced by VF for the tail margin (dc sweep, below).
.include spice/kasel_coil.spice
.include spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supplies through the package, and the reference sinks
* ------------------------------------------------------------------------------------------------
* Each copy has its own supply, so no copy's current moves another's DC level.
VSUPC vsc   0     {vsup}
RPKGC vsc   vpc   0.2
LPKGC vpc   vddc  1n
VSUPO vso   0     {vsup}
RPKGO vso   vpo   0.2
LPKGO vpo   vddo  1n
VSUPT vst   0     {vsup}
RPKGT vst   vpt   0.2
LPKGT vpt   vddt  1n

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREFC irefc 0 I = 150u*min(1, max(0, v(irefc)/0.2))
RIREFC irefc 0 1meg
CIREFC irefc 0 1p
BIREFO irefo 0 I = 150u*min(1, max(0, v(irefo)/0.2))
RIREFO irefo 0 1meg
CIREFO irefo 0 1p
BIREFT ireft 0 I = 150u*min(1, max(0, v(ireft)/0.2))
RIREFT ireft 0 1meg
CIREFT ireft 0 1p

* ------------------------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------------------------
* Logic on the same supply through 200 ohm; the pins draw no DC current, so the copies share them.
VD0 dl0 0 0
VD1 dl1 0 0
VD2 dl2 0 0
VD3 dl3 0 0
VD4 dl4 0 0
VD5 dl5 0 0
RD0 dl0 d0 200
RD1 dl1 d1 200
RD2 dl2 d2 200
RD3 dl3 d3 200
RD4 dl4 d4 200
RD5 dl5 d5 200

* ------------------------------------------------------------------------------------------------
* Closed copy: Y_total
* ------------------------------------------------------------------------------------------------
XC vddc 0 irefc d0 d1 d2 d3 d4 d5 outpc outnc tpc tnc vtopc tnc tpc tnc tpc kasel_vco_open
CLPC outpc 0 20f
CLNC outnc 0 20f
IACC tnc tpc dc 0 ac 1

* ------------------------------------------------------------------------------------------------
* Open copy: Y_open, cross-coupling held at XC's operating point
* ------------------------------------------------------------------------------------------------
XO vddo 0 irefo d0 d1 d2 d3 d4 d5 outpo outno tpo tno vtopo ngpo ngno cfpo cfno kasel_vco_open
CLPO outpo 0 20f
CLNO outno 0 20f
IACO tno tpo dc 0 ac 1
VNGP ngpo 0 0.7
VNGN ngno 0 0.7
VCFP cfpo 0 0.7
VCFN cfno 0 0.7

* ------------------------------------------------------------------------------------------------
* Tail copy: VTOP forced
* ------------------------------------------------------------------------------------------------
XT vddt 0 ireft d0 d1 d2 d3 d4 d5 outpt outnt tpt tnt vtopt tnt tpt tnt tpt kasel_vco_open
CLPT outpt 0 20f
CLNT outnt 0 20f
VF vtopt 0 1.0

.control
set num_threads=1
option numdgt=9

* ---- tail margin
* The tail's Vdsat is read without a device probe. VTOP is swept by VF, and the tail current is
* the supply current less its value at Vds = 0 (interpolated), since nothing else on VDD depends
* on VTOP. A line through the tail current at Vds = 0.5 and 0.8 V stands for saturation, and
* Vdsat is the Vds at which the current falls 5 % below that line.
* tail_margin_v = VDD - VTOP of XC at the macro's pin, less that Vdsat.
op
let vdspin = v(vddc) - v(vtopc)
set vdsop = "$&vdspin"
let vpin = v(vddt)
set vpinv = "$&vpin"
let vfmax = vpin + 0.02
dc VF 0 $&vfmax 5m
let isup = -i(vsupt)
let vds = v(vddt) - v(vtopt)
meas dc ioff find isup when vds=0 cross=last
let itail = isup - ioff
meas dc ia find itail when vds=0.8 cross=last
meas dc ib find itail when vds=0.5 cross=last
let slope = (ia - ib)/0.3
let iline = ib + slope*(vds - 0.5)
let deficit = 1 - itail/iline
meas dc vdsat find vds when deficit=0.05 cross=last
let margin = $vdsop - vdsat
echo "tail_margin_v = $&margin"
echo "tail_vdsat_v = $&vdsat"
echo "tail_current_a = $&ib"

* ---- codes 0, 32 and 63
foreach code 0 32 63
  if $code = 32
    alter VD5 dc = $vpinv
  end
  if $code = 63
    alter VD0 dc = $vpinv
    alter VD1 dc = $vpinv
    alter VD2 dc = $vpinv
    alter VD3 dc = $vpinv
    alter VD4 dc = $vpinv
    alter VD5 dc = $vpinv
  end
  op
  let vtp = v(tpc)
  let vtn = v(tnc)
  set vtpv = "$&vtp"
  set vtnv = "$&vtn"
  let vcm = 0.5*(vtp + vtn)
  set vcmv = "$&vcm"
  alter VNGP dc = $vtnv
  alter VCFP dc = $vtnv
  alter VNGN dc = $vtpv
  alter VCFN dc = $vtpv
  ac lin 1301 1.5g 2.8g
  let ytot = 1/(v(tpc) - v(tnc))
  let yopen = 1/(v(tpo) - v(tno))
  let imy = imag(ytot)
  let gtotal = real(ytot)
  let gopen = real(yopen)
  meas ac fss when imy=0 cross=1
  meas ac gcl find gtotal at=fss
  meas ac gop find gopen at=fss
  let ratio = (gop - gcl)/gop
  echo "gm_ratio_code$code = $&ratio"
  echo "f_ss_code$code = $&fss"
  echo "vcm_code$code = $vcmv"
  let rp = 1/gop
  echo "rp_open_code$code = $&rp"
end
.endc
.end
