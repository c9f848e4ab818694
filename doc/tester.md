# Kasel tester procedure

Each Kasel part is trimmed once at wafer or final test. The tester powers the macro, lets the
trim logic (`rtl/kasel_trim.sv`, in the radio's digital section) search the bank code whose
frequency is nearest 2.000 GHz, and reads and stores the code and the out-of-range flag. The
radio's firmware later writes the stored code to D0..D5.

## 1. Set-up

The part is powered and referenced as listed in the following table.

| item | setting |
|---|---|
| VDD - VSS | the test supply, 1.80 V nominal (1.62 to 1.98 V allowed), through the package |
| IREF | 150 uA sink from the radio's bias block (compliance 0.2 V) |
| clk_ref | 20.000 MHz from the tester, 50 ns period; its accuracy sets the trim's accuracy (1 ppm is 2 kHz at 2 GHz) |
| div16 | OUTP/OUTN through the radio's divide-by-16 into the trim logic |
| D0..D5 | driven by the trim logic's code[5:0] during the search |
| rst_n, start | from the tester, synchronous to clk_ref |

## 2. Sequence

The trim runs as follows.

1. Apply VDD and IREF and wait at least 1 us for the oscillator and the bank's V_MID to settle.
2. Hold rst_n low for at least 4 clk_ref cycles, then release it. After reset, code is 0, and
   done and out_of_range are low.
3. Raise start for at least one clk_ref cycle. A rising edge of start begins a search; start is
   ignored while a search runs.
4. Wait for done. For each code that it tries, the logic waits 64 clk_ref cycles for the bank to
   settle, counts div16's rising edges over a gate of 512 cycles (one count is 0.625 MHz at the
   oscillator, 2.000 GHz is 3200 counts), and reads the count after the gate's acknowledge has
   returned from the div16 domain. It sets the bits MSB first, then compares the two codes that
   bracket 3200 counts and keeps the nearer one, the lower frequency on a tie.
5. Read code[5:0] and out_of_range once done is high, and store both in the part's fuses or
   non-volatile memory.

A search takes six measurements of 579 clk_ref cycles (3477 cycles, 174 us), or seven (4057
cycles, 203 us) when code 0 has to be measured as well, as printed by the logic bench
(`search_cycles_max`). A tester should allow 250 us after start.

## 3. Results

The stored results are interpreted as listed in the following table.

| done | out_of_range | code | meaning |
|---|---|---|---|
| 1 | 0 | 0 to 63 | trimmed: the nearer of the two codes that bracket 2.000 GHz on counts |
| 1 | 1 | 63 | the whole band lies above 2.000 GHz: even code 63 counts more than 3200 |
| 1 | 1 | 0 | the whole band lies below 2.000 GHz: even code 0 counts fewer than 3200 |
| 0 | x | x | no result after 250 us: the search did not finish (no clk_ref, or no reset release) |

A part that reports out_of_range has a tank outside the band that the bank can correct: a coil,
fixed MIM or bank capacitance off by more than the design's 2 % margin at either end (the
model's own rows `model_code0_lowest` and `model_code63_highest`), or an oscillator that does
not run at all (a missing div16 counts 0 and reads as below the band, code 0). Such a part is
rejected, and so is a part whose done stays low.

The trimmed frequency's error is half the bank's step at the chosen code plus the gate's
quantisation of one count (0.625 MHz) either side. The steps are 3.7 to 7.8 MHz across the band
and the four corners (model bench, `step_min_mhz` and `step_max_mhz`, .ci/run at 80fd249). The transistor trim bench,
which runs the same search on counts, meets the specification's 8 MHz at every corner
(doc/datasheet.md, section 4).

The count is taken from 3.2 to 28.8 us after each code change. Each off plate of the bank has a
level of its own, set by its clamp and sink, which it reaches within a few tens of nanoseconds
of the change (doc/failures.md, 4.7), so the count does not depend on how long a bit has been
off. The trim bench's transients start from the operating point.
