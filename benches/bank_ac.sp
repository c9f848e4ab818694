* bank_ac: differential admittance of the switched MIM bank at 2.0 GHz, codes 0 1 31 32 63
* ------------------------------------------------------------------------------------------------
* bank_ac.sp    bank capacitance and Q at five codes
* ------------------------------------------------------------------------------------------------
* A block bench in signoff's deck form (models, temperature, {vdd} and the cells come from signoff
* sim). The array is built here from kasel_bank_unit (included), 2**i cells for bit i as in kasel_core, and
* driven by kasel_bank_ctl. The fixed MIM of kasel_core (10 units of 2.09 um) is added for the
* figures named _fix; the others are the switched array alone.
.include spice/kasel_bank_unit.spice
.param vsup={vdd}
.param code=0
.param f0=2e9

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

* Fixed MIM: pairs of units with opposite bottom plates, 5 pairs
.subckt bank_fix2 TP TN
XC1 TN TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC2 TP TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends bank_fix2
.subckt bank_fix10 TP TN
XA TP TN bank_fix2
XB TP TN bank_fix2
XC TP TN bank_fix2
XD TP TN bank_fix2
XE TP TN bank_fix2
.ends bank_fix10

* ------------------------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------------------------
VDD VDD 0 {vsup}

* Reference: a copy of the tail's diode sunk by the radio's 150 uA
XMREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=41.16 ps=61.74
IREF VBP 0 150u
* Tank port at the oscillation's mean common mode, 1 V differential ac
VP TP 0 dc 0.60 ac 0.5
VN TN 0 dc 0.60 ac 0.5 180
VPF TPF 0 dc 0.60 ac 0.5
VNF TNF 0 dc 0.60 ac 0.5 180

* Code pins from logic through 100 ohm
VB0 DS0 0 {vsup*(floor(code/1)-2*floor(code/2))}
VB1 DS1 0 {vsup*(floor(code/2)-2*floor(code/4))}
VB2 DS2 0 {vsup*(floor(code/4)-2*floor(code/8))}
VB3 DS3 0 {vsup*(floor(code/8)-2*floor(code/16))}
VB4 DS4 0 {vsup*(floor(code/16)-2*floor(code/32))}
VB5 DS5 0 {vsup*(floor(code/32)-2*floor(code/64))}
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
XFIX TPF TNF bank_fix10

.control
set num_threads=1
let w0 = 2*pi*2e9
let cv = vector(64)*0 - 1
foreach code 0 1 31 32 63
  alterparam code=$code
  reset
  op
  ac lin 1 2e9 2e9
  let y = -i(vp)
  let yfix = -i(vpf)
  let cff = imag(y)/w0*1e15
  let q = imag(y)/real(y)
  let qfix = imag(y + yfix)/real(y + yfix)
  let rpk = 1/real(y)/1e3
  echo "cdiff_ff_code$code = $&cff"
  echo "q_code$code = $&q"
  echo "q_fix_code$code = $&qfix"
  echo "rp_kohm_code$code = $&rpk"
  let const.cv[$code] = cff
  if $code = 0
    let cfix = imag(yfix)/w0*1e15
    echo "cfix_ff = $&cfix"
  end
  destroy all
end
let lsb = (cv[63]-cv[0])/63
let msb = cv[32]-cv[31]
let rng = cv[63]-cv[0]
echo "range_ff = $&rng"
echo "lsb_ff = $&lsb"
echo "msb_step_ff = $&msb"

* a code that did not run, a bank that does not tune, or a step that is not positive fails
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
