# ------------------------------------------------------------------------------------------------
# tester.py         tester's count and trim search
# ------------------------------------------------------------------------------------------------
"""The tester's trim search on integer counts, the procedure the architecture sets for rtl/kasel_trim.sv.

Gate: 2^9 cycles of the 20 MHz reference, 25.6 us. Counted: rising edges of div16, the
oscillator divided by 16. count = floor(f / 16 * 25.6 us + phase), phase the gate's position
against div16, uniform in [0, 1) and drawn anew for each measurement. One count is
16 / 25.6 us = 0.625 MHz at the oscillator; 2.000 GHz is 3200 counts.

Search: frequency falls as the code rises. Start at code 0; for bit 5..0 try code | bit and
keep the bit if its count is >= target. The result c brackets the target with c + 1; the code
whose count is nearer the target wins, a tie takes c + 1 (the lower frequency). Saturation:
c = 63 with count > target, or c = 0 with count(0) < target, gives out_of_range = 1 at that code.
Each code is measured at most once in a search: 6 trials, then code 0 or c + 1 when not yet
measured, at most 7 measurements (the budget, checked, is 9).
"""
from dataclasses import dataclass, field
import math

from kasel.measure import MeasureError

F_REF_HZ = 20e6
GATE_CYCLES = 2 ** 9
DIVIDE = 16
HZ_PER_COUNT = DIVIDE * F_REF_HZ / GATE_CYCLES   # 625 kHz
TARGET_COUNT = 3200                              # 2.000 GHz
BITS = 6
MAX_MEASUREMENTS = 9


def count(f_hz, phase):
    """div16 rising edges in one gate: floor(f / 625 kHz + phase)."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise MeasureError(f"frequency {f_hz!r} is not a finite positive number")
    if not 0 <= phase < 1:
        raise ValueError(f"gate phase {phase!r} outside [0, 1)")
    return math.floor(f_hz / HZ_PER_COUNT + phase)


@dataclass
class TrimResult:
    code: int
    count: int
    out_of_range: int
    table: list = field(default_factory=list)   # (code, f_hz, count) in measurement order


def search(measure_f, target_count=TARGET_COUNT, *, rng):
    """Binary search MSB first on counts; rng is a seeded numpy Generator (gate phase)."""
    seen = {}
    table = []

    def measure(code):
        if code not in seen:
            if len(seen) >= MAX_MEASUREMENTS:
                raise RuntimeError("trim search exceeded its measurement budget")
            f = float(measure_f(code))
            n = count(f, float(rng.random()))
            seen[code] = n
            table.append((code, f, n))
        return seen[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if measure(trial) >= target_count:
            code = trial
    top = (1 << BITS) - 1
    if code == top:
        n = measure(code)
        return TrimResult(code, n, int(n > target_count), table)
    n0 = measure(code)
    if code == 0 and n0 < target_count:
        return TrimResult(0, n0, 1, table)
    n1 = measure(code + 1)
    if abs(n0 - target_count) < abs(n1 - target_count):
        return TrimResult(code, n0, 0, table)
    return TrimResult(code + 1, n1, 0, table)
