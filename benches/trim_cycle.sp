* trim_cycle: Norton noise of the open Kasel core at instants of the settled cycle
* ------------------------------------------------------------------------------------------------
* trim_cycle.sp    Norton noise at instants of one settled cycle
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields. At each instant the drains, the NMOS gates, the
* PMOS coupling feeds and VTOP are held at their values in the transient at the trimmed code.
* The PMOS gates stay at V_G, because a DC source on a coupling feed cannot reach them through
* the coupling MIM, so the PMOS pair's share of each instant is that of its mean gate.
*   XN  VTOP held through a 1 kH choke (the tail's noise reaches the pairs)
*   XH  VTOP held by the source itself (the tail's noise goes to AC ground)
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supplies through the package, reference sinks, code pins
* ------------------------------------------------------------------------------------------------
VSUPN vsn   0     {vsup}
RPKGN vsn   vpn   0.2
LPKGN vpn   vddn  1n
VSUPH vsh   0     {vsup}
RPKGH vsh   vph   0.2
LPKGH vph   vddh  1n

BIREFN irefn 0 I = 150u*min(1, max(0, v(irefn)/0.2))
RIREFN irefn 0 1meg
CIREFN irefn 0 1p
BIREFH irefh 0 I = 150u*min(1, max(0, v(irefh)/0.2))
RIREFH irefh 0 1meg
CIREFH irefh 0 1p

VLOGIC vdd 0 {vsup}
RDN0 @@D0@@ d0n 200
RDN1 @@D1@@ d1n 200
RDN2 @@D2@@ d2n 200
RDN3 @@D3@@ d3n 200
RDN4 @@D4@@ d4n 200
RDN5 @@D5@@ d5n 200
RDH0 @@D0@@ d0h 200
RDH1 @@D1@@ d1h 200
RDH2 @@D2@@ d2h 200
RDH3 @@D3@@ d3h 200
RDH4 @@D4@@ d4h 200
RDH5 @@D5@@ d5h 200

* ------------------------------------------------------------------------------------------------
* XN: VTOP through a choke
* ------------------------------------------------------------------------------------------------
XN vddn 0 irefn d0n d1n d2n d3n d4n d5n outpn outnn tpn tnn vtopn ngpn ngnn cfpn cfnn kasel_vco_open
CLPN outpn 0 20f
CLNN outnn 0 20f
LHPN  tpn   hpn   1k
VHPN  hpn   0     0.6
LHNN  tnn   hnn   1k
VHNN  hnn   0     0.6
LHTN  vtopn htn   1k
VHTN  htn   0     1.2
VNGP  ngpn  0     0.6
VCFP  cfpn  0     0.6
VNGN  ngnn  0     0.6
VCFN  cfnn  0     0.6
IACN  tnn   tpn   dc 0 ac 1

* ------------------------------------------------------------------------------------------------
* XH: VTOP held
* ------------------------------------------------------------------------------------------------
XH vddh 0 irefh d0h d1h d2h d3h d4h d5h outph outnh tph tnh vtoph ngph ngnh cfph cfnh kasel_vco_open
CLPH outph 0 20f
CLNH outnh 0 20f
LHPH  tph   hph   1k
VHPH  hph   0     0.6
LHNH  tnh   hnh   1k
VHNH  hnh   0     0.6
VHTH  vtoph 0     1.2
VNGPH ngph  0     0.6
VCFPH cfph  0     0.6
VNGNH ngnh  0     0.6
VCFNH cfnh  0     0.6
IACH  tnh   tph   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@@INSTANTS@@
.endc
.end
