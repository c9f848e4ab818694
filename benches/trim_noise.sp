* trim_noise: small-signal figures of the Kasel oscillator at the trimmed code, for the Leeson
* estimate (run by kasel/trim_bench.py, which fills the marked fields). All at the circuit's DC
* equilibrium (the mean operating point):
*  - ac: Y_total of the whole circuit at the tank port (differential test current), and Y_core of
*    a copy of the core (kasel_gm with its own kasel_tail) held at the same DC tank level;
*    Y_tank = Y_total - Y_core gives the loaded tank's G and phase slope (QL).
*  - the core copy with its port held by noiseless resistors (a 50 ohm differential load and
*    1 kohm to the DC level): ac for its port impedance, and .noise 1 (around f0) and .noise 2
*    (1 kHz to 100 MHz, for the flicker corner) for its Norton noise current, i.e. the core's
*    noise with the port at AC ground, so the cross-coupling is broken.
*  - a cross-check (not a figure of the estimate): the whole circuit's noise across TP-TN, whose
*    Norton current should equal the core's plus the tank's.
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco.spice
.param vsup={vdd}
VSUP vdd 0 {vsup}
BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p
RD0 @@D0@@ d0 200
RD1 @@D1@@ d1 200
RD2 @@D2@@ d2 200
RD3 @@D3@@ d3 200
RD4 @@D4@@ d4 200
RD5 @@D5@@ d5 200
XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f
IAC xvco.tn xvco.tp dc 0 ac 1
* Core copy for Y_core: port driven by the DC tank level (set below) and a differential ac voltage.
BIREF2 iref2 0 I = 150u*min(1, max(0, v(iref2)/0.2))
RIREF2 iref2 0 1meg
CIREF2 iref2 0 1p
XTAIL2 vdd iref2 vtop2 vg2 0 kasel_tail
XGM2 tpc tnc tnc tpc tnc tpc vtop2 vg2 0 kasel_gm
CWTOP2 vtop2 0 20f
VCP tpc 0 dc 0.7 ac 0.5
VCN tnc 0 dc 0.7 ac 0.5 180
* Core copy for its noise: port held by noiseless resistors.
BIREF3 iref3 0 I = 150u*min(1, max(0, v(iref3)/0.2))
RIREF3 iref3 0 1meg
CIREF3 iref3 0 1p
XTAIL3 vdd iref3 vtop3 vg3 0 kasel_tail
XGM3 tp3 tn3 tn3 tp3 tn3 tp3 vtop3 vg3 0 kasel_gm
CWTOP3 vtop3 0 20f
VCM3 cm3 0 dc 0.7
RB3P tp3 cm3 1k noisy=0
RB3N tn3 cm3 1k noisy=0
RL3 tp3 tn3 50 noisy=0
IAC3 tn3 tp3 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vcm = 0.5*(v(xvco.tp) + v(xvco.tn))
set vcmv = "$&vcm"
alter VCP dc = $vcmv
alter VCN dc = $vcmv
alter VCM3 dc = $vcmv
ac lin 401 @@FLO@@ @@FHI@@
let ytot = 1/(v(xvco.tp) - v(xvco.tn))
let ycore = 0.5*(i(vcn) - i(vcp))
let ytr = real(ytot)
let yti = imag(ytot)
let ycr = real(ycore)
let yci = imag(ycore)
wrdata @@OUT@@_ac.dat ytr yti ycr yci
noise v(xvco.tp, xvco.tn) IAC lin 401 @@FLO@@ @@FHI@@
setplot noise1
let svfull = onoise_spectrum^2
wrdata @@OUT@@_nfull.dat svfull
alter IAC ac = 0
alter IAC3 ac = 1
ac lin 401 @@FLO@@ @@FHI@@
let z3 = v(tp3) - v(tn3)
let z3r = real(z3)
let z3i = imag(z3)
wrdata @@OUT@@_z3.dat z3r z3i
noise v(tp3, tn3) IAC3 lin 401 @@FLO@@ @@FHI@@
setplot noise3
let svcore = onoise_spectrum^2
wrdata @@OUT@@_ncore.dat svcore
ac dec 10 1k 100meg
let z3 = v(tp3) - v(tn3)
let z3r = real(z3)
let z3i = imag(z3)
wrdata @@OUT@@_z3lf.dat z3r z3i
noise v(tp3, tn3) IAC3 dec 10 1k 100meg
setplot noise5
let svcore = onoise_spectrum^2
wrdata @@OUT@@_ncorelf.dat svcore
.endc
.end
