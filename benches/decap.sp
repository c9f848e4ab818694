* decap: the macro's supply rail behind a package model, with a current load standing for the core
* ------------------------------------------------------------------------------------------------
* decap.sp    rail overshoot, ringing and 2f ripple of kasel_decap
* ------------------------------------------------------------------------------------------------
* A block bench in signoff's deck form. The supply ramps to {vdd} in 20 ns through 1 nH and
* 0.2 ohm of package. The load draws 4.8 mA, the macro's supply current in tran at code 32,
* switched on with the rail; a 1 mA step at 50 ns tests the ringing, and from 120 ns the load adds
* the core's 2f and 4f current (1.75 mA and 0.35 mA peak, 3.5 mA peak-to-peak) at 1.9 GHz.
.param vsup={vdd}
.param fosc=1.9e9

* Package
VSUP VS 0 pwl(0 0 20n {vsup})
LPKG VS VP 1n
RPKG VP VDDI 0.2

* Core and buffer as a current load
BLOAD VDDI 0 I = 4.8m*min(1, max(0, v(VDDI)/1.2))
+ + (time > 120n ? 1 : 0)*(1.75m*sin(2*pi*2*fosc*time) + 0.35m*sin(2*pi*4*fosc*time))
+ + (time > 50n ? 1m : 0)

XDECAP VDDI 0 kasel_decap

.control
set num_threads=1
save v(vddi) v(vs)
tran 5p 250n 0 5p
meas tran vset avg v(vs) from=100n to=120n
meas tran vmax max v(vddi) from=0 to=50n
meas tran vpre avg v(vddi) from=45n to=50n
meas tran vlo min v(vddi) from=50n to=80n
meas tran vhi max v(vddi) from=51.2n to=100n
meas tran vpost avg v(vddi) from=100n to=120n
meas tran rip pp v(vddi) from=200n to=250n
meas tran vfin avg v(vddi) from=200n to=250n
let over_mv = (vmax - vset)*1e3
let under_mv = (vpost - vlo)*1e3
let ratio = (vhi - vpost)/(vpost - vlo)
if ratio < 1e-4
  let ratio = 1e-4
end
let lr = ln(ratio)
let zeta = -lr/sqrt(pi*pi + lr*lr)
let ripple_mv = rip*1e3
echo "rail_overshoot_mv = $&over_mv"
echo "rail_step_undershoot_mv = $&under_mv"
echo "rail_damping_ratio = $&zeta"
echo "rail_ripple_pp_mv = $&ripple_mv"
echo "rail_settled_v = $&vfin"
.endc
.end
