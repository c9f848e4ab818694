* startup: start-up margin of the Kasel oscillator at its DC equilibrium (op and ac only; R8).
* The whole circuit, at codes 0, 32 and 63, is driven by a differential ac current at the tank port
* TP-TN, giving Y_total = Y_core + Y_tank. A copy of the core (kasel_gm with its own kasel_tail),
* held at the same DC tank level and driven by a differential ac voltage, gives Y_core (gm and
* tail); Y_tank (coil, bank, buffer, wiring) = Y_total - Y_core. At the frequency where
* Im(Y_total) = 0 the bench prints gm_ratio = -Re(Y_core) / Re(Y_tank), that frequency
* (f_ss_code0/32/63; code 32's is compared with the transient's in R8) and tail_margin_v = Vds - Vdsat of the
* tail's output device (R1).
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}
VSUP vdd 0 {vsup}
* The radio's 150 uA reference sink, its 1 Mohm and 1 pF source impedance, 0.2 V compliance.
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p
* Code pins from logic on the same supply through 200 ohm; code 0 first.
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
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f
* Differential ac test current: 1 A into TP, out of TN (small-signal only).
IAC xvco.tn xvco.tp dc 0 ac 1
* Core copy: tail and core as in kasel_vco, tank port held at the DC tank level by the
* drive sources (their dc is set from the whole circuit's op below).
BIREF2 iref2 0 I = 150u*min(1, max(0, v(iref2)/0.2))
RIREF2 iref2 0 1meg
CIREF2 iref2 0 1p
XTAIL2 vdd iref2 vtop2 vg2 0 kasel_tail
XGM2 tpc tnc tnc tpc tnc tpc vtop2 vg2 0 kasel_gm
CWTOP2 vtop2 0 20f
VCP tpc 0 dc 0.7 ac 0.5
VCN tnc 0 dc 0.7 ac 0.5 180
.control
set num_threads=1
foreach code 0 32 63
  if $code = 32
    op
    let vs = v(vdd)
    set vsv = "$&vs"
    alter VD5 dc = $vsv
  end
  if $code = 63
    op
    let vs = v(vdd)
    set vsv = "$&vs"
    alter VD0 dc = $vsv
    alter VD1 dc = $vsv
    alter VD2 dc = $vsv
    alter VD3 dc = $vsv
    alter VD4 dc = $vsv
    alter VD5 dc = $vsv
  end
  op
  let vcm = 0.5*(v(xvco.tp) + v(xvco.tn))
  let vdstail = v(vdd) - v(xvco.vtop)
  let vdsat = @m.xvco.xcore.xtail.xmt.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = vdstail - abs(vdsat)
  set vcmv = "$&vcm"
  set marginv = "$&margin"
  alter VCP dc = $vcmv
  alter VCN dc = $vcmv
  ac lin 1301 1.5g 2.8g
  let ytot = 1/(v(xvco.tp) - v(xvco.tn))
  let ycore = 0.5*(i(vcn) - i(vcp))
  let ytank = ytot - ycore
  let imy = imag(ytot)
  let rcore = real(ycore)
  let rtank = real(ytank)
  meas ac fss when imy=0 cross=1
  meas ac gcore find rcore at=fss
  meas ac gtank find rtank at=fss
  let ratio = -gcore/gtank
  echo "gm_ratio_code$code = $&ratio"
  echo "f_ss_code$code = $&fss"
  echo "vcm_code$code = $vcmv"
  if $code = 0
    echo "tail_margin_v = $marginv"
  end
end
.endc
.end
