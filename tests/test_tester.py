# ------------------------------------------------------------------------------------------------
# test_tester.py    tester's count and trim search
# ------------------------------------------------------------------------------------------------
"""The tester's count and its 6-bit trim search on synthetic monotonic f(code) tables."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel.measure import MeasureError  # noqa: E402
from kasel.tester import HZ_PER_COUNT, count, search  # noqa: E402

TARGET = 3200


def table_from_counts(counts):
    """f(code) that lands exactly on whole counts: the gate phase cannot change the count."""
    assert len(counts) == 64 and all(a > b for a, b in zip(counts, counts[1:]))
    return [n * HZ_PER_COUNT for n in counts]


def bracket(c, above, below):
    """Counts falling 10 a code, with count(c) = TARGET + above, count(c+1) = TARGET - below."""
    return [TARGET + above + 10 * (c - k) if k <= c else TARGET - below - 10 * (k - c - 1)
            for k in range(64)]


class Meter:
    """measure_f stand-in that records its calls."""

    def __init__(self, f):
        self.f, self.calls = f, []

    def __call__(self, code):
        assert 0 <= code <= 63
        self.calls.append(code)
        return self.f[code]


def run(f, target=TARGET, seed=7):
    m = Meter(f)
    r = search(m, target, rng=np.random.default_rng(seed))
    assert len(m.calls) <= 9
    assert len(set(m.calls)) == len(m.calls), "a code was measured twice"
    assert [row[0] for row in r.table] == m.calls
    return r, m


# ---- count -----------------------------------------------------------------------------

def test_count_scale():
    assert HZ_PER_COUNT == 625e3
    assert count(2.000e9, 0.0) == 3200
    assert count(2.000e9 - 1.0, 0.0) == 3199          # just below a whole count
    assert count(2.000e9, 0.999) == 3200
    assert count(2.0003e9, 0.5) == 3200               # 3200.48 + 0.5
    assert count(2.0004e9, 0.5) == 3201               # 3200.64 + 0.5
    assert count(2.0 * 2.000e9, 0.0) == 6400          # a factor of 16 or 2 would show


@pytest.mark.parametrize("f, phase, err", [(math.nan, 0.2, MeasureError),
                                           (-1e9, 0.2, MeasureError),
                                           (math.inf, 0.2, MeasureError),
                                           (2e9, 1.0, ValueError), (2e9, -0.1, ValueError)])
def test_count_bad_input(f, phase, err):
    with pytest.raises(err):
        count(f, phase)


def test_count_phase_dither():
    # 3200.4 counts: the gate phase gives 3200 or 3201, about 60 % / 40 %
    rng = np.random.default_rng(3)
    got = [count(3200.4 * HZ_PER_COUNT, rng.random()) for _ in range(2000)]
    assert set(got) == {3200, 3201}
    assert np.mean(np.array(got) == 3201) == pytest.approx(0.4, abs=0.05)


# ---- search ------------------------------------------------------------------------------

@pytest.mark.parametrize("c", range(63))
def test_finds_nearest_both_orders(c):
    # c nearer (2 above, 5 below), then c + 1 nearer (5 above, 2 below), then a tie (4, 4)
    r, _ = run(table_from_counts(bracket(c, 2, 5)))
    assert (r.code, r.count, r.out_of_range) == (c, TARGET + 2, 0)
    r, _ = run(table_from_counts(bracket(c, 5, 2)))
    assert (r.code, r.count, r.out_of_range) == (c + 1, TARGET - 2, 0)
    r, m = run(table_from_counts(bracket(c, 4, 4)))
    assert (r.code, r.count, r.out_of_range) == (c + 1, TARGET - 4, 0)   # tie: lower frequency
    assert len(m.calls) <= 7            # 6 trials and at most one of code 0 or c + 1


@pytest.mark.parametrize("c", range(63))
def test_exact_hit(c):
    r, _ = run(table_from_counts(bracket(c, 0, 7)))
    assert (r.code, r.count, r.out_of_range) == (c, TARGET, 0)


def test_bit_kept_at_equal_count():
    # count(32) = target: bit 5 is kept (>=), so the search goes on above 32
    r, m = run(table_from_counts(bracket(32, 0, 7)))
    assert m.calls == [32, 48, 40, 36, 34, 33]
    assert (r.code, r.count, r.out_of_range) == (32, TARGET, 0)


def test_saturates_at_63():
    counts = [TARGET + 700 - 10 * k for k in range(64)]      # all codes above target
    r, m = run(table_from_counts(counts))
    assert (r.code, r.count, r.out_of_range) == (63, TARGET + 70, 1)
    assert m.calls == [32, 48, 56, 60, 62, 63]
    # code 63 exactly on target is in range
    r, _ = run(table_from_counts([c - 70 for c in counts]))
    assert (r.code, r.count, r.out_of_range) == (63, TARGET, 0)


def test_saturates_at_0():
    counts = [TARGET - 1 - 10 * k for k in range(64)]        # all codes below target
    r, m = run(table_from_counts(counts))
    assert (r.code, r.count, r.out_of_range) == (0, TARGET - 1, 1)
    assert m.calls == [32, 16, 8, 4, 2, 1, 0]               # code 0 measured last
    # code 0 exactly on target is in range
    r, _ = run(table_from_counts([c + 1 for c in counts]))
    assert (r.code, r.count, r.out_of_range) == (0, TARGET, 0)


def test_counts_with_gate_phase_stay_within_one_count():
    # frequencies off the count grid: the result is the nearest code within +/-1 count of dither
    f = [2.23e9 - 7.1e6 * k for k in range(64)]
    for seed in range(20):
        r, _ = run(f, seed=seed)
        exact = [abs(x / HZ_PER_COUNT - TARGET) for x in f]
        best = int(np.argmin(exact))
        assert r.code in (best, best + 1, best - 1)
        assert abs(r.count - f[r.code] / HZ_PER_COUNT) < 1
        assert abs(f[r.code] - 2e9) <= 7.1e6 / 2 + 2 * HZ_PER_COUNT


def test_one_phase_draw_per_measurement():
    f = table_from_counts(bracket(21, 3, 6))
    rng = np.random.default_rng(11)
    m = Meter(f)
    search(m, TARGET, rng=rng)
    again = np.random.default_rng(11)
    again.random(len(m.calls))
    assert rng.random() == again.random()


def test_nan_propagates():
    f = table_from_counts(bracket(40, 3, 6))
    f[48] = math.nan
    with pytest.raises(MeasureError):
        run(f)


def test_exception_propagates():
    def broken(code):
        if code == 16:
            raise RuntimeError("simulation failed")
        return 2.1e9 - 5e6 * code

    with pytest.raises(RuntimeError, match="simulation failed"):
        search(broken, TARGET, rng=np.random.default_rng(1))


def test_rng_required():
    with pytest.raises(TypeError):
        search(lambda code: 2e9, TARGET)
