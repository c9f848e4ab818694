* esr: tank series resistance and supply drops of the drawn core, op and ac only
* ------------------------------------------------------------------------------------------------
* esr.sp    tank impedance of kasel_core_open at f0, each side, and its DC operating point
* ------------------------------------------------------------------------------------------------
* Run twice by kasel/esr.py, on the capacitance-only and on the resistance-and-capacitance
* extraction; the difference of the two real parts is the wiring's series resistance.
*   closed  cross-coupling on, coil on: f0 where Im(Y_total) = 0; the DC solve is written out
*   open    cross-coupling held at the closed point, coil off: Z of each side for 1 A
*           differential into TP/TN, swept about f0 (kasel/esr.py reads it at the
*           capacitance-only run's f0)
.include spice/kasel_coil.spice
.include spice/kasel_bank_ctl.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply, reference, code pins
* ------------------------------------------------------------------------------------------------
VSUP  vdd   0     {vsup}

* The radio's 150 uA sink: 1 Mohm, 1 pF source impedance, 0.2 V compliance.
BIREF vbp 0 I = 150u*min(1, max(0, v(vbp)/0.2))
RIREF vbp 0 1meg
CIREF vbp 0 1p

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
XCTL  d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 r0 r1 r2 r3 r4 r5 vbp vdd 0 kasel_bank_ctl

* ------------------------------------------------------------------------------------------------
* Core, coil through links
* ------------------------------------------------------------------------------------------------
XCORE tp tn vtop vbp ngp ngn cfp cfn g0 g1 g2 g3 g4 g5 r0 r1 r2 r3 r4 r5 vdd 0 kasel_core_open
RLKP  tp    cp    10m
RLKN  tn    cn    10m
XCOIL cp cn 0 kasel_coil
IAC   tn    tp    dc 0 ac 1

RLNGP ngp   tn    10m
RLCFP cfp   tn    10m
RLNGN ngn   tp    10m
RLCFN cfn   tp    10m
RHNGP ngp   hngp  10g
RHCFP cfp   hcfp  10g
RHNGN ngn   hngn  10g
RHCFN cfn   hcfn  10g
VHNGP hngp  0     0.7
VHCFP hcfp  0     0.7
VHNGN hngn  0     0.7
VHCFN hcfn  0     0.7

.control
set num_threads=1
option numdgt=9
set filetype=ascii
op
let vpin = v(vdd)
set vpinv = "$&vpin"

foreach code 0 63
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
  alter RLKP = 10m
  alter RLKN = 10m
  op
  write op_code$code
  let isup = -i(vsup)
  echo "supply_current_code$code = $&isup"
  let vtp = v(tp)
  let vtn = v(tn)
  set vtpv = "$&vtp"
  set vtnv = "$&vtn"
  ac lin 141 1.4g 2.8g
  let ytot = 1/(v(tp) - v(tn))
  let imy = imag(ytot)
  meas ac fss when imy=0 cross=1
  set fssv = "$&fss"

  * open, held at the closed operating point, coil off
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
  alter RLKP = 10g
  alter RLKN = 10g
  ac lin 81 1.6g 2.4g
  let re_ztp = real(v(tp))
  let re_ztn = real(-v(tn))
  let im_zd = imag(v(tp) - v(tn))
  set wr_singlescale
  set wr_vecnames
  wrdata zopen_code$code re_ztp re_ztn im_zd
  echo "f0_code$code = $fssv"
end
.endc
.end
