# Kasel 2.0 GHz trimmed LC oscillator

## 1. Description

Kasel is a 2.0 GHz LC oscillator hard macro for SKY130 (sky130A), trimmed once at test. A
complementary cross-coupled core (an lvt NMOS pair and a PMOS pair with AC-coupled gates) drives
a 4.7 nH metal-5 spiral coil with a Q of 8 at 2 GHz. A 6-bit binary-weighted bank of switched MIM
capacitors tunes the tank from 2.11-2.18 GHz at code 0 to 1.74-1.89 GHz at code 63. A PMOS tail
mirror runs the core at 27 times a 150 uA reference, and a differential source-follower buffer
drives the radio's divider. A counter-based search (`rtl/kasel_trim.sv`, in the radio's digital
section) counts the oscillator divided by 16 against a 20 MHz tester clock and latches the code
nearest 2.000 GHz.

The macro consists of the blocks shown in the following diagram.

```
            VDD
             |
  IREF --> kasel_tail -- VBP ---------------------------------------+
           (1:27 PMOS mirror, V_G source)                           |
             | VTOP                                                 v
           kasel_gm ------------ TP/TN (tank) ---------------> kasel_buf --> OUTP/OUTN
           (PMOS pair, AC-coupled      |             |           (lvt source followers)
            gates; lvt NMOS pair)  kasel_coil   switched bank <-- kasel_bank_ctl <-- D0..D5
                                   4.7 nH, Q 8  63 units + fixed MIM  (drivers, V_MID)
  +--------------- kasel_core (drawn) ---------------+     kasel_decap across VDD - VSS
```

The drawn core (pairs, tail mirror and the bank's 63 unit cells with the fixed MIM) measures
176.8 x 199.9 um. Its layout is shown below.

![kasel_core layout](kasel_core_layout.png)

## 2. Pins

The macro's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 150 uA sink to VSS from the radio's bias block |
| D0..D5 | input | bank code, D5 the MSB; frequency falls as the code rises; CMOS levels on VDD |
| OUTP, OUTN | output | differential buffered tank voltage, for a divider of 20 fF a side |

The trim logic's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| clk_ref | input | tester reference, 20 MHz |
| rst_n | input | reset, active low, asserted asynchronously and released on clk_ref |
| start | input | a rising edge starts a search when idle |
| div16 | input | the oscillator divided by 16 by the radio's divider |
| code[5:0] | output | bank code, to D0..D5 |
| done | output | high once the code is latched, until the next start or reset |
| out_of_range | output | high when the band misses 2.000 GHz at code 0 or code 63 |

## 3. Operating conditions

The macro is specified over the conditions listed in the following table.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD - VSS | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| IREF | | 150 | | uA |
| load on OUTP, OUTN | | 20 | | fF a side |
| package (simulated) | | 1 nH, 0.2 ohm | | |

Each figure below holds at the four corners of the specification: tt (1.80 V, 27 C), slow_cold
(ss, 1.62 V, -40 C, resistors and MIM high), slow_hot (ss, 1.62 V, 105 C, high) and fast_hot
(ff, 1.98 V, 105 C, low). Five crossings outside these corners are in doc/crossings.md.

## 4. Electrical characteristics

The figures below come from `.ci/run` on a clean clone at commit 10fc705, `signoff run
signoff/kasel.toml`. "Extracted" figures simulate kasel_core from its Magic extraction (parasitic
capacitance) with the tank loop's series resistance at the top level (doc/tank_esr.md), and with
the bit drivers, the buffer, the decoupling and the coil model as schematics. "Model" figures
come from the real-number model with its parameters from block runs on the same extracted
netlists. kasel_core's schematic holds none of the core's own wiring, so a run on it reads the
band high and misses the specification's supply-pushing row. Every transistor figure, supply
pushing included, is taken with the extracted core. Min and max are over the four corners, typ
is tt.

The oscillator's characteristics are listed in the following table.

| parameter | view | min | typ | max | unit |
|---|---|---|---|---|---|
| frequency at code 0 | extracted, 40 ns transient | 2.106 | 2.131 | 2.176 | GHz |
| frequency at code 63 | extracted, 40 ns transient | 1.743 | 1.809 | 1.893 | GHz |
| step between adjacent codes | model | 3.65 | | 7.63 | MHz |
| trimmed frequency error, \|f - 2.000 GHz\| | extracted, trim search on counts | 0.38 | 2.01 | 2.01 | MHz |
| trimmed frequency error, 6 mismatch samples at tt | extracted | 1.30 | | 2.22 | MHz |
| trim code | extracted | 15 | 22 | 36 | |
| differential tank amplitude at the trimmed code | extracted | 1.17 | 1.45 | 1.45 | V peak |
| phase noise at 1 MHz offset, trimmed | estimate, extracted | | -119.49 | -117.7 | dBc/Hz |
| start-up margin, code 0 (core gm over tank loss) | extracted | 3.15 | 4.25 | 5.17 | |
| start-up margin, code 63 | extracted | 2.35 | 3.56 | 4.11 | |
| start-up margin, code 63, 12 mismatch samples a corner | extracted | 2.33 | | | |
| start-up time from the supply ramp, code 32, IREF at 150 uA from the ramp's start | extracted | 46 | 87 | 126 | ns |
| supply pushing at code 32 | extracted | | 60.5 | | MHz/V |
| supply power, buffer included | extracted | 7.17 | 8.28 | 9.46 | mW |
| buffer output swing into 20 fF a side | extracted | 0.472 | 0.571 | 0.619 | V peak |

The start-up margin is the whole macro's: the core's negative conductance over the tank's loss
(coil, bank, buffer, wiring and the tank loop's series resistance) at the frequency where the
closed circuit's susceptance is zero. The start-up time is to 90 % of the settled amplitude after
a 20 ns supply ramp, with IREF at 150 uA from the start of the ramp. Most of it is IREF pulling
the tail mirror's gate node (VBP, with its bypass MIMs and the 1:27 output device) down from
VDD, so the start-up time grows by the time that the radio's bias takes to deliver IREF.

Each off plate of the bank has a level of its own, set by a clamp from VDD and a sink in its
unit cell. It reaches that level within about 20 ns of start-up, and after a code change long
before the tester's count starts 3.2 us later, so the 40 ns transients read the frequency that
the tester counts.

During the supply ramp and a code step every device terminal pair stays within 10 mV of the
macro's own VDD - VSS, and that rail stays under 2.01 V. Over the settled window every pair
stays within 1.98 V (1.9796 V at fast_hot, VDD - VSS itself).

The model's characteristics are listed in the following table.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| model against transistors at codes 0, 32 and 63, largest \|error\| | 0.033 | 0.178 | 0.189 | % |
| model against transistors at codes 0 and 32, off plates at their settled level | 0.033 | 0.178 | 0.189 | % |
| model against transistors at code 32, at -40 and 105 C, largest \|error\| | 0.109 | 0.225 | 0.286 | % |
| frequency drift at code 32, -40 to 105 C (stretch 1.5 %) | 0.14 | 1.18 | 1.72 | % |
| frequency drift at code 32, -40 to 105 C, transistors | 0.32 | 1.28 | 1.97 | % |
| bit weights C_i / (2^i C_0), bits 1 to 5 | 0.9995 | | 1.0125 | |
| code 0 frequency | 2.108 | 2.132 | 2.177 | GHz |
| code 63 frequency | 1.744 | 1.810 | 1.893 | GHz |

## 5. Frequency model

`model/kasel_osc.sv` gives the frequency where the tank's susceptance is zero with the coil's
series loss,

    w^2 = 1 / (L C) - (RL / L)^2
    C   = C_coil + C_fix + C_harm + C_fix_dv (VDD - VDD_ref) + C_fix_dt (T - T_ref)
          + (1 + K_bank) (1 + tc_bit (T - T_ref)) sum b_i C_i
    RL  = RL_ref (1 + tc_RL (T - T_ref))

and drives div16 from it. The model bench (`python3 -m kasel.model_bench`) takes every
parameter from block runs on the extracted core at the same corner, never from the
whole-circuit frequency that it is compared with:
- L, RL and C_coil from an ac run of the coil alone, at 2.0 GHz;
- C_i, bit i's on less off capacitance, from ac runs of the oscillator at codes 0 and 2^i;
- C_fix from the core, bank and buffer driven for 20 ns by a floating differential sine across
  the coil at code 0, at the amplitude where their conductance balances the coil's (found by a
  secant through 1.25 and 1.65 V); the bank's off plates reach their level within the drive;
- C_harm from the same runs with the tank's third harmonic added, its voltage set by two Newton
  steps toward no third-harmonic current from the source;
- K_bank from the same large-signal runs at code 63 (the core's capacitance falls with the
  amplitude as the bank's loss grows);
- the supply term and the bits' temperature term from ac runs at VDD +/- 50 mV and at -40 and
  105 C;
- the fixed part's temperature term from the same driven runs at code 32 at -40 and 105 C, less
  the bits' own small-signal term, so the amplitude's fall with temperature is counted. Own
  rows hold the model against code-32 transients at both ends, and against transients at codes
  0 and 32 with every off plate at the level where its net DC current over the cycle is zero
  (kasel/plates.py; on the present circuit the 40 ns runs from the operating point are already
  within 2 mV of it).

The third harmonic matters. At tt it sets 119 mV on the tank at code 0 and adds 31 fF (2.7 % of
the tank's capacitance, 1.3 % of the frequency), which a pure-sine describing function misses.
The model's parameters at each corner are listed in the following table (the same run).

| parameter | tt | slow_cold | slow_hot | fast_hot | unit |
|---|---|---|---|---|---|
| L | 4.536 | 4.536 | 4.536 | 4.536 | nH |
| RL | 6.03 | 5.40 | 8.98 | 6.06 | ohm |
| C_coil | 53.8 | 53.8 | 53.8 | 53.8 | fF |
| C_fix | 1131.6 | 1138.0 | 1151.5 | 1095.4 | fF |
| C_harm | 30.8 | 54.2 | 19.8 | 18.1 | fF |
| C_fix_dt | -0.340 | -0.184 | -0.184 | -0.393 | fF/K |
| K_bank | -0.015 | -0.020 | -0.031 | -0.034 | |
| C_0 | 7.44 | 9.10 | 8.99 | 6.05 | fF |
| C_5 | 240.5 | 293.8 | 290.0 | 195.9 | fF |
| balanced amplitude, code 0 / 63 | 1.57 / 1.34 | 1.52 / 1.36 | 1.26 / 1.02 | 1.51 / 1.24 | V peak |
| balanced amplitude, code 32, -40 / 105 C | 1.63 / 1.26 | 1.44 / 1.13 | 1.44 / 1.13 | 1.78 / 1.36 | V peak |

The model's error at each code is listed in the following table (model less transistors over
transistors).

| code | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 0 | +0.070 % | +0.094 % | -0.117 % | +0.012 % |
| 32 | +0.178 % | +0.189 % | -0.080 % | +0.033 % |
| 63 | +0.061 % | +0.154 % | -0.019 % | +0.010 % |
| 32 at -40 C | +0.225 % | +0.189 % | +0.109 % | +0.286 % |
| 32 at 105 C | +0.116 % | +0.003 % | -0.080 % | +0.033 % |

The frequency against code at the four corners, model and transistors, is shown below.

![frequency against code](datasheet_frequency.png)

## 6. Phase noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the phase
noise is an estimate by Leeson's formula. After the trim search, the core is analysed with its
cross-coupling opened and every node held at its mean over the settled cycle of the transient at
the trimmed code. The noise factor F is the port's Norton noise current from `.noise` over the
tank's own 4kT Re(Y). The loaded Q comes from the closed resonator's susceptance slope, the
signal power from the fundamental of the tank voltage and Rp. The flicker corner is the 1/f
coefficient of the port's noise, fitted from 10 kHz to 10 MHz, over the total white noise at the
tank at f0 (the tank's own and the core's), since the (1 + f_c/df) factor scales the whole F.

The estimate at each corner is listed in the following table.

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| phase noise at 1 MHz, mean point (dBc/Hz) | -119.49 | -120.5 | -118.3 | -117.7 |
| phase noise at 1 MHz, white noise only (dBc/Hz) | -121.6 | -123.4 | -120.0 | -119.5 |
| phase noise at 1 MHz, cycle-weighted F (dBc/Hz) | -120.1 | -120.1 | -117.7 | -118.3 |
| noise factor F, mean point | 7.24 | 7.33 | 4.46 | 6.80 |
| loaded Q | 4.57 | 5.22 | 3.96 | 4.27 |
| tank amplitude (V peak) | 1.45 | 1.45 | 1.17 | 1.30 |
| flicker corner (kHz) | 618 | 952 | 474 | 506 |

The estimate against offset at tt is shown below. The specification's stretch figure of -121
dBc/Hz at tt is missed by 1.51 dB, of which the flicker term takes 2.1 dB. The noise budget by
device is not yet given.

![phase noise at tt, estimate](datasheet_phase_noise.png)

The figure of merit, FoM = -L(1 MHz) + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW), is 176.3 dB at tt
(-119.49 dBc/Hz, 1.998 GHz, 8.28 mW, buffer included), an estimate.

## 7. Start-up

The whole circuit started from a 20 ns supply ramp at code 32, at tt, is shown below (tran
bench, same run).

![start-up at tt](datasheet_startup.png)

## 8. Trim logic

`rtl/kasel_trim.sv` waits 64 clk_ref cycles after each code change, counts div16's rising edges
over a gate of 512 cycles (0.625 MHz of oscillator a count, 3200 counts at 2.000 GHz), sets the
bits MSB first, and keeps the nearer of the two codes that bracket the target on counts. The
counter runs on div16. The gate crosses into div16 through two flops, and the count is read
after a gate-closed acknowledge has returned through two flops. A search takes 3477 clk_ref
cycles, or 4057 when code 0 is measured as well (174 or 203 us).

The logic's figures are listed in the following table (same run).

| figure | value |
|---|---|
| logic bench: searches / failed checks | 192 / 0 |
| reset test: outputs unknown after reset | 0 |
| stock OpenROAD flow (sky130hd): route violations | 0 |
| setup / hold slack, ss 1.60 V 100 C, 5 % derate | 0.427 / 0.368 ns |
| setup / hold slack, ff 1.95 V -40 C, 5 % derate | 3.765 / 0.150 ns |
| cells, cell area | 440 (and 140 taps), 4756 um2 |

The flow times clk_ref at 50 ns and div16 at 6.5 ns (2.46 GHz over 16). The crossings are
bounded by `set_max_delay -ignore_clock_latency` with `set_false_path -hold`, outside any clock
group.

## 9. Test

doc/tester.md gives the tester procedure. The tester applies VDD, IREF and a 20 MHz clk_ref,
resets the trim logic, raises start and waits at most 250 us for done. It then stores code and
out_of_range. A part that reports out_of_range, or whose done stays low, is rejected.

## 10. Open items

The following item is unmet and stands in `signoff/pending`.
- At the crossing ff, 1.98 V, -40 C a settled pair reaches 1.98132 V against 1.98 V: a gate
  driver's node at VDD against its off gate bus, which ripples about 3 mV under VSS, while VDD
  itself peaks at 1.98009 V there (doc/crossings.md, tran at that crossing on the circuit of
  10fc705).

The stretch rows are missed: phase noise -119.49 against -121 dBc/Hz at tt, and the model's
drift 1.72 against 1.5 % at fast_hot, where the transistors drift 1.97 %.
