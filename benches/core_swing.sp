* core_swing: the whole oscillator settled at codes 0, 32 and 63, node extremes and supply current
* ------------------------------------------------------------------------------------------------
* core_swing.sp    core swing, headroom and supply ripple at three codes
* ------------------------------------------------------------------------------------------------
* A block bench in signoff's deck form. Each code starts from the DC equilibrium with a 40 mV
* differential .ic on the tank and runs 40 ns; figures come from the window 32-40 ns. The supply
* is ideal behind 0.2 ohm, so its current shows what the macro draws.
.include spice/kasel_coil.spice
.include spice/kasel_vco.spice
.param vsup={vdd}
.param code=32

VSUP VS 0 {vsup}
RSUP VS VDD 0.2
BIREF IREF 0 I = 150u*min(1, max(0, v(IREF)/0.2))
RIREF IREF 0 1meg
CIREF IREF 0 1p

* Code pins from logic through 200 ohm
VB0 DS0 0 {vsup*(floor(code/1)-2*floor(code/2))}
VB1 DS1 0 {vsup*(floor(code/2)-2*floor(code/4))}
VB2 DS2 0 {vsup*(floor(code/4)-2*floor(code/8))}
VB3 DS3 0 {vsup*(floor(code/8)-2*floor(code/16))}
VB4 DS4 0 {vsup*(floor(code/16)-2*floor(code/32))}
VB5 DS5 0 {vsup*(floor(code/32)-2*floor(code/64))}
RB0 DS0 D0 200
RB1 DS1 D1 200
RB2 DS2 D2 200
RB3 DS3 D3 200
RB4 DS4 D4 200
RB5 DS5 D5 200

XVCO VDD 0 IREF D0 D1 D2 D3 D4 D5 OUTP OUTN kasel_vco
CLP OUTP 0 20f
CLN OUTN 0 20f
.ic v(xvco.tp)=0.70 v(xvco.tn)=0.66

.control
set num_threads=1
save xvco.tp xvco.tn xvco.vtop xvco.xcore.vg xvco.xcore.xgm.gp1 xvco.xcore.xgm.gp2 vdd vsup#branch outp outn xvco.xbuf.gb1 xvco.xbuf.gb2
foreach code 0 32 63
  alterparam code=$code
  reset
  tran 4p 40n 0 4p
  let vd = v(xvco.tp)-v(xvco.tn)
  let tds = v(vdd)-v(xvco.vtop)
  let gpx = v(xvco.xcore.xgm.gp1)
  meas tran amppp pp vd from=32n to=40n
  meas tran ampa pp vd from=24n to=28n
  meas tran vtopavg avg v(xvco.vtop) from=32n to=40n
  meas tran tdsmin min tds from=32n to=40n
  meas tran tpmin min v(xvco.tp) from=32n to=40n
  meas tran tpmax max v(xvco.tp) from=32n to=40n
  meas tran tpavg avg v(xvco.tp) from=32n to=40n
  meas tran gpmin min gpx from=32n to=40n
  meas tran gpmax max gpx from=32n to=40n
  meas tran vgavg avg v(xvco.xcore.vg) from=32n to=40n
  meas tran gbmax max v(xvco.xbuf.gb1) from=32n to=40n
  meas tran opp pp v(outp) from=32n to=40n
  meas tran ocm avg v(outp) from=32n to=40n
  meas tran iavg avg i(vsup) from=32n to=40n
  meas tran ipp pp i(vsup) from=32n to=40n
  meas tran vddavg avg v(vdd) from=32n to=40n
  meas tran ta when vd=0 rise=1 from=30n
  meas tran tb when vd=0 rise=11 from=30n
  let amp = amppp/2
  let growth = amppp/ampa
  let fosc = 10/(tb-ta)/1e9
  let pmw = -iavg*vddavg*1e3
  let ippma = ipp*1e3
  let gbover = gbmax - vddavg
  echo "amp_vpk_code$code = $&amp"
  echo "amp_ratio_code$code = $&growth"
  echo "f_ghz_code$code = $&fosc"
  echo "vtop_mean_v_code$code = $&vtopavg"
  echo "tail_vds_min_v_code$code = $&tdsmin"
  echo "tank_node_min_v_code$code = $&tpmin"
  echo "tank_node_max_v_code$code = $&tpmax"
  echo "tank_node_mean_v_code$code = $&tpavg"
  echo "pmos_gate_min_v_code$code = $&gpmin"
  echo "pmos_gate_max_v_code$code = $&gpmax"
  echo "vg_mean_v_code$code = $&vgavg"
  echo "buffer_gate_over_vdd_v_code$code = $&gbover"
  echo "out_pp_v_code$code = $&opp"
  echo "out_cm_v_code$code = $&ocm"
  echo "supply_mw_code$code = $&pmw"
  echo "supply_ripple_pp_ma_code$code = $&ippma"
  destroy all
end
.endc
.end
