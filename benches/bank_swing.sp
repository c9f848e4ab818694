* bank_swing: the switched MIM bank under the tank's full swing, settled and across a code step
* ------------------------------------------------------------------------------------------------
* bank_swing.sp    swing rules and large-signal loss of the bank
* ------------------------------------------------------------------------------------------------
* A block bench in signoff's deck form, meant for fast_hot (the 1.98 V corner). Each tank node is
* driven as the oscillator drives it at fast_hot, code 32 (its transient: 0.64 V mean, 0.75 V
* first harmonic, 0.10 V of second harmonic in common mode), 2.2 GHz, through 5 ohm. Runs: code 0
* and code 63 (window 30-40 ns), then a step from 63 to 0 at 5 ns (window 5-40 ns). Every
* terminal pair of one cell of each bit (switch, pull-downs, clamps: gate, plates, rail, body) and
* each gate bus are judged against the supply (1.98 V, plus 1 mV of print resolution).
.include spice/kasel_bank_unit.spice
.param vsup={vdd}
.param codea=0
.param codeb=0
.param tstep=1
.param fd=2.2e9

* ------------------------------------------------------------------------------------------------
* Array, one bit a level
* ------------------------------------------------------------------------------------------------
.subckt bank_bit0 TP TN G R VDD VSS
XU TP TN G R A B VDD VSS kasel_bank_unit
.ends bank_bit0
.subckt bank_bit1 TP TN G R VDD VSS
XA TP TN G R VDD VSS bank_bit0
XB TP TN G R VDD VSS bank_bit0
.ends bank_bit1
.subckt bank_bit2 TP TN G R VDD VSS
XA TP TN G R VDD VSS bank_bit1
XB TP TN G R VDD VSS bank_bit1
.ends bank_bit2
.subckt bank_bit3 TP TN G R VDD VSS
XA TP TN G R VDD VSS bank_bit2
XB TP TN G R VDD VSS bank_bit2
.ends bank_bit3
.subckt bank_bit4 TP TN G R VDD VSS
XA TP TN G R VDD VSS bank_bit3
XB TP TN G R VDD VSS bank_bit3
.ends bank_bit4
.subckt bank_bit5 TP TN G R VDD VSS
XA TP TN G R VDD VSS bank_bit4
XB TP TN G R VDD VSS bank_bit4
.ends bank_bit5

* ------------------------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------------------------
VDD VDD 0 {vsup}

* Reference: a copy of the tail's diode sunk by the radio's 150 uA
XMREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=41.16 ps=61.74
IREF VBP 0 150u
VP TPS 0 dc 0 sin(0.64 0.75 {fd} 0 0 0)
VN TNS 0 dc 0 sin(0.64 -0.75 {fd} 0 0 0)
VP2 TPS2 TPS dc 0 sin(0 0.10 {2*fd} 0 0 -90)
VN2 TNS2 TNS dc 0 sin(0 0.10 {2*fd} 0 0 -90)
RP TPS2 TP 5
RN TNS2 TN 5

* Code pins: codea until tstep, codeb after, 100 ps edges, through 100 ohm
VB0 DS0 0 pwl(0 {vsup*(floor(codea/1)-2*floor(codea/2))} {tstep} {vsup*(floor(codea/1)-2*floor(codea/2))} {tstep+0.1n} {vsup*(floor(codeb/1)-2*floor(codeb/2))})
VB1 DS1 0 pwl(0 {vsup*(floor(codea/2)-2*floor(codea/4))} {tstep} {vsup*(floor(codea/2)-2*floor(codea/4))} {tstep+0.1n} {vsup*(floor(codeb/2)-2*floor(codeb/4))})
VB2 DS2 0 pwl(0 {vsup*(floor(codea/4)-2*floor(codea/8))} {tstep} {vsup*(floor(codea/4)-2*floor(codea/8))} {tstep+0.1n} {vsup*(floor(codeb/4)-2*floor(codeb/8))})
VB3 DS3 0 pwl(0 {vsup*(floor(codea/8)-2*floor(codea/16))} {tstep} {vsup*(floor(codea/8)-2*floor(codea/16))} {tstep+0.1n} {vsup*(floor(codeb/8)-2*floor(codeb/16))})
VB4 DS4 0 pwl(0 {vsup*(floor(codea/16)-2*floor(codea/32))} {tstep} {vsup*(floor(codea/16)-2*floor(codea/32))} {tstep+0.1n} {vsup*(floor(codeb/16)-2*floor(codeb/32))})
VB5 DS5 0 pwl(0 {vsup*(floor(codea/32)-2*floor(codea/64))} {tstep} {vsup*(floor(codea/32)-2*floor(codea/64))} {tstep+0.1n} {vsup*(floor(codeb/32)-2*floor(codeb/64))})
RB0 DS0 D0 100
RB1 DS1 D1 100
RB2 DS2 D2 100
RB3 DS3 D3 100
RB4 DS4 D4 100
RB5 DS5 D5 100

XCTL D0 D1 D2 D3 D4 D5 G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VBP VDD 0 kasel_bank_ctl
XB0 TP TN G0 R0 VDD 0 bank_bit0
XB1 TP TN G1 R1 VDD 0 bank_bit1
XB2 TP TN G2 R2 VDD 0 bank_bit2
XB3 TP TN G3 R3 VDD 0 bank_bit3
XB4 TP TN G4 R4 VDD 0 bank_bit4
XB5 TP TN G5 R5 VDD 0 bank_bit5

.control
set num_threads=1
let nviol = 0
let nrun = 0
save v(tp) v(tn) v(tps2) v(tns2) v(vdd) v(xctl.vmid) v(xb0.xu.a) v(xb0.xu.b) v(xb1.xa.xu.a) v(xb1.xa.xu.b) v(xb2.xa.xa.xu.a) v(xb2.xa.xa.xu.b) v(xb3.xa.xa.xa.xu.a) v(xb3.xa.xa.xa.xu.b) v(xb4.xa.xa.xa.xa.xu.a) v(xb4.xa.xa.xa.xa.xu.b) v(xb5.xa.xa.xa.xa.xa.xu.a) v(xb5.xa.xa.xa.xa.xa.xu.b) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)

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
  tran 4p 40n $t0 4p
  let pmax = -9
  let pmin = 9
  let rmin = 9
  let pair = 0
  let gmax = -9
  let offvgs = -9
  let drift = 0
  let vd = v(vdd)
  foreach b 0 1 2 3 4 5
    if $b = 0
      let va = v(xb0.xu.a)
      let vb = v(xb0.xu.b)
    end
    if $b = 1
      let va = v(xb1.xa.xu.a)
      let vb = v(xb1.xa.xu.b)
    end
    if $b = 2
      let va = v(xb2.xa.xa.xu.a)
      let vb = v(xb2.xa.xa.xu.b)
    end
    if $b = 3
      let va = v(xb3.xa.xa.xa.xu.a)
      let vb = v(xb3.xa.xa.xa.xu.b)
    end
    if $b = 4
      let va = v(xb4.xa.xa.xa.xa.xu.a)
      let vb = v(xb4.xa.xa.xa.xa.xu.b)
    end
    if $b = 5
      let va = v(xb5.xa.xa.xa.xa.xa.xu.a)
      let vb = v(xb5.xa.xa.xa.xa.xa.xu.b)
    end
    let vg = v(g$b)
    let vr = v(r$b)
    let t = vecmax(va)
    if t > pmax
      let pmax = t
    end
    let t = vecmax(vb)
    if t > pmax
      let pmax = t
    end
    let t = vecmin(va)
    if t < pmin
      let pmin = t
    end
    let t = vecmin(vb)
    if t < pmin
      let pmin = t
    end
    let t = vecmin(vr)
    if t < rmin
      let rmin = t
    end
    let t = vecmax(vg)
    if t > gmax
      let gmax = t
    end
    * every pair of the cell's nodes A, B, G, RAIL and the body VSS
    let t = vecmax(abs(va-vb))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(va-vg))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vb-vg))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(va-vr))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vb-vr))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vg-vr))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(va))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vb))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vg))
    if t > pair
      let pair = t
    end
    let t = vecmax(abs(vr))
    if t > pair
      let pair = t
    end
    if $k = 0
      let t = vecmax(vg-va)
      if t > offvgs
        let offvgs = t
      end
      let t = vecmax(vg-vb)
      if t > offvgs
        let offvgs = t
      end
      meas tran mpa avg va from=30n to=35n
      meas tran mpb avg va from=35n to=40n
      let t = abs(mpb-mpa)
      if t > drift
        let drift = t
      end
    end
  end
  let driftmv = drift*1e3
  let nrun = nrun + 1
  echo "plate_max_v_$case = $&pmax"
  echo "plate_min_v_$case = $&pmin"
  echo "rail_min_v_$case = $&rmin"
  echo "gate_bus_max_v_$case = $&gmax"
  echo "pair_max_v_$case = $&pair"
  if $k = 0
    echo "off_switch_vgs_max_v_code0 = $&offvgs"
    echo "plate_drift_mv_code0 = $&driftmv"
    if offvgs > 0
      echo "bank_swing: an off switch turned on at code 0"
      let nviol = nviol + 1
    end
    if driftmv > 5
      echo "bank_swing: plates not settled at code 0"
      let nviol = nviol + 1
    end
  end
  if $k < 2
    * large-signal loss: power from the drive over the differential fundamental
    let ptank = (v(tp)*(v(tps2)-v(tp)) + v(tn)*(v(tns2)-v(tn)))/5
    meas tran pavg avg ptank from=30n to=40n
    meas tran vpp pp v(tp) from=30n to=40n
    let idf = ((v(tps2)-v(tp)) - (v(tns2)-v(tn)))/10
    meas tran ipp pp idf from=30n to=40n
    let rpk = (0.75*2)^2/2/pavg/1e3
    let qls = (ipp/2)*(0.75*2)/(2*pavg)
    echo "rp_ls_kohm_$case = $&rpk"
    echo "q_ls_$case = $&qls"
  end
  if pmin < -0.3
    echo "bank_swing: plate below -0.3 V in $case"
    let nviol = nviol + 1
  end
  if rmin < -0.3
    echo "bank_swing: rail below -0.3 V in $case"
    let nviol = nviol + 1
  end
  let vtop = vecmax(v(vdd)) + 0.001
  if pair > vtop
    echo "bank_swing: terminal pair above the supply in $case"
    let nviol = nviol + 1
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
