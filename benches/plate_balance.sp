* plate_balance: net DC current of the bank's off plates over one cycle against their level
* ------------------------------------------------------------------------------------------------
* plate_balance.sp    off plates' net current against a level shift
* ------------------------------------------------------------------------------------------------
* kasel/plates.py fills the marked fields. Each copy of the unit cell holds one instant of a
* transient's settled cycle: TP and TN at the core, G, RAIL and both plates, the plates shifted
* together by VSHIFT. The sum of a plate source's currents over the copies is that plate's net
* charge a cycle, as the MIMs carry no DC current.
.include @@HEADER@@
.include @@ROOT@@/spice/kasel_bank_unit.spice

VSHIFT shift 0 0
VDDU   vddu  0 {vdd}

@@UNITS@@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc VSHIFT @@FROM@@ @@TO@@ @@STEP@@
@@SUMS@@
wrdata @@OUT@@ @@WRITE@@
.endc
.end
