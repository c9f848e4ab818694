* model_coil: the Kasel tank coil alone, series branch and shunt admittance
* ------------------------------------------------------------------------------------------------
* model_coil.sp    coil impedance and series branch
* ------------------------------------------------------------------------------------------------
* kasel/model_bench.py fills the marked fields. A differential 1 A drive across the coil; the
* current of its series inductor gives the series branch, the rest is its shunt admittance. RDC
* gives the floating coil its DC level.
.include @@HEADER@@
.include @@ROOT@@/spice/kasel_coil.spice

XCOIL tp tn 0 kasel_coil
IAC tn tp dc 0 ac 1
RDC tp 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option temp=@@TEMP@@
ac lin @@POINTS@@ @@FLO@@ @@FHI@@
let vd = v(tp) - v(tn)
let il = i(l.xcoil.l1)
let zsr = real(vd / il)
let zsi = imag(vd / il)
let ysh = (1 - il) / vd
let yshr = real(ysh)
let yshi = imag(ysh)
wrdata @@OUT@@.dat zsr zsi yshr yshi
.endc
.end
