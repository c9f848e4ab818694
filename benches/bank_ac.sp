* bank_ac: kasel_bank small-signal differential admittance at 2.0 GHz, codes 0 1 31 32 63.
* TP and TN sit at the tank's common mode (0.65 V, the NMOS pair's Vgs) and are driven by
* +/- 0.5 V ac, so Y = -i(VP) is the differential admittance for 1 V differential.
* C_diff = Im(Y)/w and Q = Im(Y)/Re(Y), the fixed MIM included (kasel_bank as the tank sees it).
* Run: ngspice -b benches/bank_ac.sp   (prints name = number lines)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/kasel_bank.spice
.param vdd=1.8 code=0 f0=2e9
.option temp=27

VDD VDD 0 {vdd}
VP TP 0 dc 0.65 ac 0.5
VN TN 0 dc 0.65 ac 0.5 180
* Code bits: logic levels (0 or VDD) through a 100 ohm source resistance.
VB0 DS0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VB1 DS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 DS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 DS3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VB4 DS4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VB5 DS5 0 {vdd*(floor(code/32)-2*floor(code/64))}
RB0 DS0 D0 100
RB1 DS1 D1 100
RB2 DS2 D2 100
RB3 DS3 D3 100
RB4 DS4 D4 100
RB5 DS5 D5 100
XDUT TP TN D0 D1 D2 D3 D4 D5 VDD 0 kasel_bank

.control
set num_threads=1
let w0 = 2*pi*2e9
let cv = vector(64)*0 - 1
foreach code 0 1 31 32 63
  alterparam code=$code
  reset
  ac lin 1 2e9 2e9
  let y = -i(vp)
  let cff = imag(y)/w0*1e15
  let q = imag(y)/real(y)
  let rpk = 1/real(y)/1e3
  echo "cdiff_ff_code$code = $&cff"
  echo "q_code$code = $&q"
  echo "rp_kohm_code$code = $&rpk"
  let const.cv[$code] = cff
  destroy ac1
end
let lsb = (cv[63]-cv[0])/63
let msb = cv[32]-cv[31]
let rng = cv[63]-cv[0]
echo "range_ff = $&rng"
echo "lsb_ff = $&lsb"
echo "msb_step_ff = $&msb"
* A code that did not run, a bank that does not tune, or a step that is not positive fails the run.
foreach code 0 1 31 32 63
  if cv[$code] <= 0
    echo "bank_ac: no capacitance for code $code"
    quit 1
  end
end
if rng < 100
  echo "bank_ac: range below 100 fF"
  quit 1
end
if msb <= 0
  echo "bank_ac: MSB step not positive"
  quit 1
end
quit 0
.endc
.end
