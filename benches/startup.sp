* startup: Kasel start-up margin at the DC equilibrium, op and ac only
* ------------------------------------------------------------------------------------------------
* startup.sp    start-up ratio and tail margin of Kasel
* ------------------------------------------------------------------------------------------------
* One kasel_vco_open, so every analysis sees the same mismatch draw. Its cross-coupling ports
* reach TN and TP through link resistors, and DC sources through hold resistors, each either
* 10 mohm (on) or 10 Gohm (off), set by alter.
*   closed  links on, holds off: Y_total = 1/(v(TP) - v(TN)) for 1 A differential into TP/TN
*   open    links off, holds on at the closed operating point: Y_open, the tank, the bank array
*           and the pairs' own drain admittance
* At the frequency where Im(Y_total) = 0: G_m = Re(Y_open) - Re(Y_total) and
* gm_ratio = G_m / Re(Y_open). Counting the pairs' drain conductance with the tank makes the
* ratio slightly conservative.
.include spice/kasel_coil.spice
.include spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply through the package, reference
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

* ------------------------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------------------------
* Logic on the same supply through 200 ohm; code 0 first.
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
* Oscillator and its cross-coupling
* ------------------------------------------------------------------------------------------------
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn tp tn vtop ngp ngn cfp cfn kasel_vco_open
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
VHNGP hngp  0     0.7
VHCFP hcfp  0     0.7
VHNGN hngn  0     0.7
VHCFN hcfn  0     0.7

* VTOP forced for the tail margin, through RF (off outside the sweep).
RF    vtop  hf    10g   noisy=0
VF    hf    0     1.0

.control
set num_threads=1
option numdgt=9

* ---- tail margin
* The tail's Vdsat is read without a device probe. VTOP is swept by VF with the cross-coupling
* held open (no latch), and the tail current is the supply current less its value at Vds = 0
* (interpolated), since nothing else on VDD depends on VTOP. A line through the tail current at
* Vds = 0.5 and 0.8 V stands for saturation, and Vdsat is the Vds at which the current falls
* 5 % below that line. tail_margin_v = VDD - VTOP at the macro's pin at the DC equilibrium,
* less that Vdsat.
op
let vdspin = v(vdd) - v(vtop)
set vdsop = "$&vdspin"
let vpin = v(vdd)
set vpinv = "$&vpin"
let vtp = v(tp)
let vtn = v(tn)
set vtpv = "$&vtp"
set vtnv = "$&vtn"
let vfmax = vpin + 0.02
set vfmaxv = "$&vfmax"
alter VHNGP dc = $vtnv
alter VHCFP dc = $vtnv
alter VHNGN dc = $vtpv
alter VHCFN dc = $vtpv
alter RLNGP = 10g
alter RLCFP = 10g
alter RLNGN = 10g
alter RLCFN = 10g
alter RHNGP = 10m
alter RHCFP = 10m
alter RHNGN = 10m
alter RHCFN = 10m
alter RF = 10m
dc VF 0 $vfmaxv 5m
let isup = -i(vsup)
let vds = v(vdd) - v(vtop)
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
alter RF = 10g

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

  * closed
  alter RLNGP = 10m
  alter RLCFP = 10m
  alter RLNGN = 10m
  alter RLCFN = 10m
  alter RHNGP = 10g
  alter RHCFP = 10g
  alter RHNGN = 10g
  alter RHCFN = 10g
  op
  let vtp = v(tp)
  let vtn = v(tn)
  set vtpv = "$&vtp"
  set vtnv = "$&vtn"
  let vcm = 0.5*(vtp + vtn)
  set vcmv = "$&vcm"
  ac lin 1301 1.5g 2.8g
  let ytot = 1/(v(tp) - v(tn))
  let imy = imag(ytot)
  let gtotal = real(ytot)
  meas ac fss when imy=0 cross=1
  meas ac gcl find gtotal at=fss
  set fssv = "$&fss"
  set gclv = "$&gcl"

  * open, held at the closed operating point
  alter VHNGP dc = $vtnv
  alter VHCFP dc = $vtnv
  alter VHNGN dc = $vtpv
  alter VHCFN dc = $vtpv
  alter RLNGP = 10g
  alter RLCFP = 10g
  alter RLNGN = 10g
  alter RLCFN = 10g
  alter RHNGP = 10m
  alter RHCFP = 10m
  alter RHNGN = 10m
  alter RHCFN = 10m
  ac lin 1301 1.5g 2.8g
  let yopen = 1/(v(tp) - v(tn))
  let gopen = real(yopen)
  meas ac gop find gopen at=$fssv
  let ratio = (gop - $gclv)/gop
  let rp = 1/gop
  echo "gm_ratio_code$code = $&ratio"
  echo "f_ss_code$code = $fssv"
  echo "vcm_code$code = $vcmv"
  echo "rp_open_code$code = $&rp"
end
.endc
.end
