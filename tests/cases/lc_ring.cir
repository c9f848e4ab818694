* Ideal LC ring: the frequency measurement against 1/(2 pi sqrt(L C)) (design review R4).
* ------------------------------------------------------------------------------------------------
* lc_ring.cir       ideal LC ring for the frequency measurement
* ------------------------------------------------------------------------------------------------
* L = 4.7 nH, C = 1.35 pF: f0 = 1.99804 GHz, T0 = 500.5 ps. Started by a 40 mV differential
* .ic, no loss in the tank itself. Trapezoidal method; maximum step T0/100 = 5 ps, and a rerun
* at half of it. Writes lc_ring_h.txt and lc_ring_h2.txt (wrdata) in the working directory.
L1 tp tn 4.7n
C1 tp tn 1.35p
* DC path to ground for the common mode; 2 GOhm differential, a Q above 1e7 at f0
Rg1 tp 0 1G
Rg2 tn 0 1G
.ic v(tp)=20m v(tn)=-20m
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 40n 0 5p uic
wrdata lc_ring_h.txt v(tp)-v(tn)
reset
tran 0.5p 40n 0 2.5p uic
wrdata lc_ring_h2.txt v(tp)-v(tn)
.endc
.end
