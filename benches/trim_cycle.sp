* trim_cycle: Norton noise of the open Kasel core at instants of the settled cycle
* ------------------------------------------------------------------------------------------------
* trim_cycle.sp    Norton noise at instants of one settled cycle
* ------------------------------------------------------------------------------------------------
* kasel/trim_bench.py fills the marked fields. At each instant the drains, the NMOS gates, the
* PMOS coupling feeds and VTOP are held at their values in the transient at the trimmed code,
* with the cross-coupling open. The PMOS gates stay at V_G, because a DC source on a coupling
* feed cannot reach them through the coupling MIM, so the PMOS pair's share of each instant is
* that of its mean gate. Each instant is analysed twice on the one kasel_vco_open (the same
* mismatch draw), once with VTOP held through its 1 kH choke (the tail's noise reaches the
* pairs) and once with VTOP held by the source itself through RDT (the tail's noise goes to AC
* ground).
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco_open.spice
.param vsup={vdd}

* ------------------------------------------------------------------------------------------------
* Supply through the package, reference, code pins
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vddm  1n

BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

* Code pins: logic on a noiseless supply of its own through 200 ohm.
VLOGIC vdd 0 {vsup}
RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200

* ------------------------------------------------------------------------------------------------
* Open oscillator and its holds
* ------------------------------------------------------------------------------------------------
XVCO vddm 0 iref d0 d1 d2 d3 d4 d5 outp outn tp tn vtop ngp ngn cfp cfn kasel_vco_open
CLP outp 0 20f
CLN outn 0 20f
IAC tn tp dc 0 ac 1

VHNGP ngp   0     0.6
VHCFP cfp   0     0.6
VHNGN ngn   0     0.6
VHCFN cfn   0     0.6

LCP   tp    htp   1k
VCP   htp   0     0.6
LCN   tn    htn   1k
VCN   htn   0     0.6
LCT   vtop  htt   1k
VCT   htt   0     1.2
RDT   vtop  htt   10g   noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@@INSTANTS@@
.endc
.end
