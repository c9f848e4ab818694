* model_ac: differential admittance of the Kasel oscillator at the single-bit codes
* ------------------------------------------------------------------------------------------------
* model_ac.sp    tank admittance at the single-bit codes
* ------------------------------------------------------------------------------------------------
* kasel/model_bench.py fills the marked fields. Small-signal ac about the DC equilibrium of the
* closed oscillator, one code after another on one kasel_vco. A bit's capacitance is its code's
* susceptance less code 0's, so the core's and the coil's share cancels.
.include @@HEADER@@
.include @@NETLIST@@
.include @@ROOT@@/spice/kasel_coil.spice
.include @@ROOT@@/spice/kasel_vco.spice
.param vsup=@@VDD@@

* ------------------------------------------------------------------------------------------------
* Supply, reference, code pins, load
* ------------------------------------------------------------------------------------------------
VSUP  vs    0     {vsup}
RPKG  vs    vp    0.2
LPKG  vp    vdd   1n

BIREF iref 0 I = 150u*min(1, max(0, v(iref)/0.2))
RIREF iref 0 1meg
CIREF iref 0 1p

VD0 h0 0 0
VD1 h1 0 0
VD2 h2 0 0
VD3 h3 0 0
VD4 h4 0 0
VD5 h5 0 0
RD0 h0 d0 200
RD1 h1 d1 200
RD2 h2 d2 200
RD3 h3 d3 200
RD4 h4 d4 200
RD5 h5 d5 200

XVCO vdd 0 iref d0 d1 d2 d3 d4 d5 outp outn kasel_vco
CLP outp 0 20f
CLN outn 0 20f
IAC xvco.tn xvco.tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option temp=@@TEMP@@
let bit = 0
while bit < 7
  alter VD0 dc = 0
  alter VD1 dc = 0
  alter VD2 dc = 0
  alter VD3 dc = 0
  alter VD4 dc = 0
  alter VD5 dc = 0
  if bit = 1
    alter VD0 dc = @@VDD@@
  end
  if bit = 2
    alter VD1 dc = @@VDD@@
  end
  if bit = 3
    alter VD2 dc = @@VDD@@
  end
  if bit = 4
    alter VD3 dc = @@VDD@@
  end
  if bit = 5
    alter VD4 dc = @@VDD@@
  end
  if bit = 6
    alter VD5 dc = @@VDD@@
  end
  ac lin @@POINTS@@ @@FLO@@ @@FHI@@
  let y = 1/(v(xvco.tp) - v(xvco.tn))
  let yr = real(y)
  let yi = imag(y)

  wrdata @@OUT@@_{$&bit}.dat yr yi
  let bit = bit + 1
end
.endc
.end
