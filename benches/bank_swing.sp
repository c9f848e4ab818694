* bank_swing: kasel_bank under the largest tank swing, fast_hot (ff, 1.98 V, 105 C).
* TP/TN: 0.65 V +/- 0.75 V per side (1.5 V peak differential), 2.2 GHz, through 5 ohm each.
* Runs: code 0 for 40 ns, code 63 for 40 ns (window 30-40 ns), then a code step 63 -> 0 at 5 ns
* (window 5-40 ns). Checks the swing rules, at codes 0 and 63, on one unit cell of every bit (all
* cells of a bit are the same circuit), its switch, its two bias devices and its rail:
*  (a) no junction forward: no plate or rail below -0.3 V;
*  (b) no terminal pair above 1.98 V (switch: A B G VSS; bias devices: plate, gate VDD, rail, VSS;
*      the pair VDD-VSS is the supply itself and is left out of the figure). An on switch's gate is
*      held at VDD = 1.98 V by its driver and carries tens of uV of coupled ripple, so the figures
*      are compared with 1.98 V at the bench's 1 mV resolution (limit + 0.001);
*  (c) an off switch stays off: Vgs = G - (lower plate) <= 0 at code 0.
* A drift of the plates' mean above 5 mV between 30-35 and 35-40 ns counts as not settled.
* The step run (every bit switched off at once, the largest charge move) checks rule (a) during the
* change and prints its other figures and the plates' settling time (90 % of the final mean).
* Prints name = number lines and exits 1 if a rule is broken or a run is missing.
* Run: ngspice -b benches/bank_swing.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../spice/kasel_bank.spice
.param vdd=1.98 codea=0 codeb=0 tstep=1
.option temp=105

VDD VDD 0 {vdd}
VP TPS 0 sin(0.65 0.75 2.2e9 0.1n)
VN TNS 0 sin(0.65 -0.75 2.2e9 0.1n)
RP TPS TP 5
RN TNS TN 5
* Code bits: codea until tstep, codeb after, 100 ps edges, 100 ohm source resistance.
VB0 DS0 0 pwl(0 {vdd*(floor(codea/1)-2*floor(codea/2))} {tstep} {vdd*(floor(codea/1)-2*floor(codea/2))} {tstep+0.1n} {vdd*(floor(codeb/1)-2*floor(codeb/2))})
VB1 DS1 0 pwl(0 {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep} {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep+0.1n} {vdd*(floor(codeb/2)-2*floor(codeb/4))})
VB2 DS2 0 pwl(0 {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep} {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep+0.1n} {vdd*(floor(codeb/4)-2*floor(codeb/8))})
VB3 DS3 0 pwl(0 {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep} {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep+0.1n} {vdd*(floor(codeb/8)-2*floor(codeb/16))})
VB4 DS4 0 pwl(0 {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep} {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep+0.1n} {vdd*(floor(codeb/16)-2*floor(codeb/32))})
VB5 DS5 0 pwl(0 {vdd*(floor(codea/32)-2*floor(codea/64))} {tstep} {vdd*(floor(codea/32)-2*floor(codea/64))} {tstep+0.1n} {vdd*(floor(codeb/32)-2*floor(codeb/64))})
RB0 DS0 D0 100
RB1 DS1 D1 100
RB2 DS2 D2 100
RB3 DS3 D3 100
RB4 DS4 D4 100
RB5 DS5 D5 100
XDUT TP TN D0 D1 D2 D3 D4 D5 VDD 0 kasel_bank

.control
set num_threads=1
let nviol = 0
let nrun = 0
save v(tp) v(tn) v(vdd) v(xdut.vmid)
foreach b 0 1 2 3 4 5
  save v(xdut.xu{$b}_00.a) v(xdut.xu{$b}_00.b) v(xdut.g{$b}) v(xdut.rail{$b})
end

* run k: 0 = code 0, 1 = code 63, 2 = step 63 -> 0 at 5 ns
foreach k 0 1 2
  if $k = 0
    set case = code0
    alterparam codea=0
    alterparam codeb=0
    alterparam tstep=1
    set t0 = 30n
  end
  if $k = 1
    set case = code63
    alterparam codea=63
    alterparam codeb=63
    alterparam tstep=1
    set t0 = 30n
  end
  if $k = 2
    set case = step
    alterparam codea=63
    alterparam codeb=0
    alterparam tstep=5n
    set t0 = 5n
  end
  reset
  tran 4p 40n $t0 10p
  let pmax = -9
  let pmin = 9
  let rmin = 9
  let swv = 0
  let bsv = 0
  let offvgs = -9
  let drift = 0
  foreach b 0 1 2 3 4 5
    let va = v(xdut.xu{$b}_00.a)
    let vb = v(xdut.xu{$b}_00.b)
    let vg = v(xdut.g{$b})
    let vr = v(xdut.rail{$b})
    let vd = v(vdd)
    if vecmax(va) > pmax
      let pmax = vecmax(va)
    end
    if vecmax(vb) > pmax
      let pmax = vecmax(vb)
    end
    if vecmin(va) < pmin
      let pmin = vecmin(va)
    end
    if vecmin(vb) < pmin
      let pmin = vecmin(vb)
    end
    if vecmin(vr) < rmin
      let rmin = vecmin(vr)
    end
    * switch XMS: terminals A, B, G and body VSS
    let sw = vecmax(abs(va-vb))
    if vecmax(abs(va-vg)) > sw
      let sw = vecmax(abs(va-vg))
    end
    if vecmax(abs(vb-vg)) > sw
      let sw = vecmax(abs(vb-vg))
    end
    if vecmax(abs(va)) > sw
      let sw = vecmax(abs(va))
    end
    if vecmax(abs(vb)) > sw
      let sw = vecmax(abs(vb))
    end
    if vecmax(abs(vg)) > sw
      let sw = vecmax(abs(vg))
    end
    if sw > swv
      let swv = sw
    end
    * bias devices XMBA/XMBB: plate, gate VDD, rail, body VSS
    let bs = vecmax(abs(va-vd))
    if vecmax(abs(vb-vd)) > bs
      let bs = vecmax(abs(vb-vd))
    end
    if vecmax(abs(va-vr)) > bs
      let bs = vecmax(abs(va-vr))
    end
    if vecmax(abs(vb-vr)) > bs
      let bs = vecmax(abs(vb-vr))
    end
    if vecmax(abs(vd-vr)) > bs
      let bs = vecmax(abs(vd-vr))
    end
    if vecmax(abs(vr)) > bs
      let bs = vecmax(abs(vr))
    end
    if bs > bsv
      let bsv = bs
    end
    * off switch: gate minus the lower plate
    if $k = 0
      if vecmax(vg-va) > offvgs
        let offvgs = vecmax(vg-va)
      end
      if vecmax(vg-vb) > offvgs
        let offvgs = vecmax(vg-vb)
      end
    end
    * settling: mean of the plates over 30-35 ns against 35-40 ns
    meas tran mpa avg v(xdut.xu{$b}_00.a) from=30n to=35n
    meas tran mpb avg v(xdut.xu{$b}_00.a) from=35n to=40n
    if abs(mpb-mpa) > drift
      let drift = abs(mpb-mpa)
    end
  end
  let driftmv = drift*1e3
  let nrun = nrun + 1
  echo "plate_max_v_$case = $&pmax"
  echo "plate_min_v_$case = $&pmin"
  echo "rail_min_v_$case = $&rmin"
  echo "switch_pair_max_v_$case = $&swv"
  echo "bias_pair_max_v_$case = $&bsv"
  echo "plate_drift_mv_$case = $&driftmv"
  if $k = 0
    echo "off_switch_vgs_max_v_code0 = $&offvgs"
    if offvgs > 0
      echo "bank_swing: rule (c) broken, off switch Vgs above 0 at code 0"
      let nviol = nviol + 1
    end
  end
  if $k = 2
    * plate mean of bit 5 (A and B are in antiphase, so their average is the mean):
    * time after the step at which it last crosses 90 % of its final rise
    let cm = (v(xdut.xu5_00.a)+v(xdut.xu5_00.b))/2
    meas tran cmfin avg cm from=38n to=40n
    let thr = 0.9*cmfin
    meas tran tset when cm=$&thr rise=last
    let settle_ns = (tset-5n)*1e9
    echo "plate_settle_ns_step = $&settle_ns"
    let vm = v(xdut.vmid)
    let vmend = vm[length(vm)-1]
    echo "vmid_end_v_step = $&vmend"
  end
  if pmin < -0.3
    echo "bank_swing: rule (a) broken, plate below -0.3 V in $case"
    let nviol = nviol + 1
  end
  if rmin < -0.3
    echo "bank_swing: rule (a) broken, rail below -0.3 V in $case"
    let nviol = nviol + 1
  end
  if $k < 2
    if pmax > 1.981
      echo "bank_swing: rule (b) broken, plate above 1.98 V in $case"
      let nviol = nviol + 1
    end
    if swv > 1.981
      echo "bank_swing: rule (b) broken, switch terminal pair above 1.98 V in $case"
      let nviol = nviol + 1
    end
    if bsv > 1.981
      echo "bank_swing: rule (b) broken, bias device terminal pair above 1.98 V in $case"
      let nviol = nviol + 1
    end
    if driftmv > 5
      echo "bank_swing: plates not settled in $case"
      let nviol = nviol + 1
    end
  end
  destroy all
end
echo "rule_violations = $&nviol"
if nrun < 3
  echo "bank_swing: a run is missing"
  quit 1
end
if nviol > 0
  quit 1
end
quit 0
.endc
.end
