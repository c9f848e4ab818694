# ------------------------------------------------------------------------------------------------
# test_measure.py       frequency, amplitude, mean and power
# ------------------------------------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kasel.measure import (MeasureError, average_power, fundamental, phasor,  # noqa: E402
                           oscillation, read_wrdata, startup_time, window_mean)

F0 = 1.987654e9   # not a round number: a period error cannot hide in a coincidence
AMP = 0.7


def sine_record(f=F0, amp=AMP, cycles=40, points=60, env=None, seed=1):
    """Sine starting at a rising zero, sampled with a jittered step (as a simulator does)."""
    rng = np.random.default_rng(seed)
    h = 1 / (f * points)
    steps = h * rng.uniform(0.5, 1.5, size=int(cycles * points * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= (cycles + 0.25) / f]     # ends a quarter cycle after the last rising zero
    e = np.ones_like(t) if env is None else env(t)
    return t, amp * e * np.sin(2 * np.pi * f * t)


def write(path, text):
    path.write_text(text)
    return path


# ---- wrdata files ----------------------------------------------------------------------

GOOD = (" time            v(a)            v(b)-v(c)      \n"
        " 0.00000000e+00  1.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-12  2.00000000e+00 -1.00000000e-03 \n"
        " 2.00000000e-12  3.00000000e+00 -2.00000000e-03 \n")


def test_read_good_file(tmp_path):
    d = read_wrdata(write(tmp_path / "w.txt", GOOD))
    assert list(d) == ["time", "v(a)", "v(b)-v(c)"]
    assert d["time"][1] == 1e-12
    assert d["v(a)"].tolist() == [1.0, 2.0, 3.0]
    assert d["v(b)-v(c)"][2] == -2e-3


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a)\n", "fewer than two"),
    (GOOD.replace("2.00000000e+00", "2.0000O000e+00"), "not a number"),
    (GOOD.replace(" -1.00000000e-03", ""), "columns"),
    (GOOD + " 3.0e-12 1.0\n", "columns"),
    (GOOD.replace("3.00000000e+00", "nan"), "NaN"),
    (GOOD.replace("2.00000000e-12", "0.50000000e-12"), "increasing"),
    (GOOD.replace("1.00000000e-12", "0.00000000e+00"), "increasing"),
    ("\n".join(GOOD.splitlines()[1:]) + "\n", "header"),
    (GOOD.replace("v(a)  ", "time  "), "header|repeated"),
])
def test_read_bad_file_raises(tmp_path, text, why):
    with pytest.raises(MeasureError, match=why):
        read_wrdata(write(tmp_path / "w.txt", text))


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# ---- oscillation -------------------------------------------------------------------------

def test_sine_frequency_and_amplitude():
    t, v = sine_record()
    o = oscillation(t, v)
    # both edges counted would give 2 F0, a half cycle lost about 2.5 %: 1e-6 catches each
    assert o.f_hz == pytest.approx(F0, rel=1e-6)
    # peak, not peak-to-peak (2x) nor rms (0.707x)
    assert o.amp_v == pytest.approx(AMP, rel=1e-4)
    assert o.cycles == 20
    # the window is the last 20 whole cycles, bounded by rising crossings (phase 0, not pi)
    assert o.t_stop == pytest.approx(40 / F0, abs=1e-13)   # 0.02 % of a period
    assert o.t_start == pytest.approx(20 / F0, abs=1e-13)   # 0.02 % of a period
    assert abs(o.settle) < 1e-4


def test_falling_start_uses_rising_edges():
    # v = -sin: rising crossings sit at half periods; the window must start on one
    t, v = sine_record()
    o = oscillation(t, -v)
    assert o.f_hz == pytest.approx(F0, rel=1e-6)
    assert (o.t_start * F0) % 1 == pytest.approx(0.5, abs=1e-6)


def test_offset_and_harmonic_amplitude_is_half_peak_to_peak():
    t, v = sine_record()
    w = v + 0.05 + 0.1 * AMP * np.sin(2 * 2 * np.pi * F0 * t)   # offset, second harmonic
    o = oscillation(t, w)
    assert o.f_hz == pytest.approx(F0, rel=1e-5)
    x = np.linspace(0, 2 * np.pi, 100001)
    y = AMP * np.sin(x) + 0.1 * AMP * np.sin(2 * x)
    assert o.amp_v == pytest.approx(0.5 * (y.max() - y.min()), rel=1e-4)


def test_too_few_cycles_raise():
    t, v = sine_record(cycles=15)
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation(t, v)


def test_flat_line_raises():
    t = np.linspace(0, 20e-9, 4001)
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation(t, np.zeros_like(t))
    with pytest.raises(MeasureError, match="no oscillation"):
        oscillation(t, np.full_like(t, 0.3))


def test_tiny_amplitude_raises():
    t, v = sine_record(amp=1e-5)
    with pytest.raises(MeasureError, match="amplitude"):
        oscillation(t, v)


# relative envelope change across the 20-cycle window: 2 % either way raises, 0.2 % passes
@pytest.mark.parametrize("change, ok", [(-0.02, False), (+0.02, False),
                                        (-0.002, True), (+0.002, True)])
def test_envelope_settle_check(change, ok):
    rate = math.log(1 + change) * F0 / 20          # per second
    t, v = sine_record(env=lambda t: np.exp(rate * t))
    if ok:
        o = oscillation(t, v)
        assert o.settle == pytest.approx(change, rel=0.05)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            oscillation(t, v)


# ---- frequency drift across the window

DRIFT_TOL = 0.1e6


def chirp_record(drift_hz, cycles=40, points=60, seed=1):
    """Sine whose frequency rises linearly by drift_hz over 20 cycles, jittered step."""
    rng = np.random.default_rng(seed)
    rate = drift_hz / (20 / F0)
    steps = rng.uniform(0.5, 1.5, size=int(cycles * points * 1.2)) / (F0 * points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= (cycles + 0.25) / F0]
    return t, AMP * np.sin(2 * np.pi * (F0 * t + 0.5 * rate * t * t))


def test_steady_sine_passes_the_drift_test():
    t, v = sine_record()
    o = oscillation(t, v, drift_tol_hz=DRIFT_TOL)
    # the jittered step of 60 points a cycle leaves a few kHz of interpolation scatter
    assert abs(o.drift_hz) < 0.05 * DRIFT_TOL


@pytest.mark.parametrize("drift", [0.04e6, -0.04e6])
def test_small_chirp_passes_and_is_measured(drift):
    t, v = chirp_record(drift, points=200)
    o = oscillation(t, v, drift_tol_hz=DRIFT_TOL)
    assert o.drift_hz == pytest.approx(drift, rel=0.02)


@pytest.mark.parametrize("drift", [0.3e6, -0.15e6])
def test_chirp_fails_the_drift_test(drift):
    t, v = chirp_record(drift)
    oscillation(t, v)                                  # no bound given: measured only
    with pytest.raises(MeasureError, match="frequency not settled"):
        oscillation(t, v, drift_tol_hz=DRIFT_TOL)


def test_garbled_periods_fail_the_drift_test():
    # a random phase step at every cycle scatters the periods by about 2 %: inside the spurious
    # crossing check, but the drift cannot be resolved to a quarter of the bound
    t, v = sine_record()
    rng = np.random.default_rng(7)
    jumps = np.cumsum(rng.normal(0, 0.02, size=41))
    phase = 2 * np.pi * (F0 * t + jumps[np.minimum((t * F0).astype(int), 40)])
    w = AMP * np.sin(phase)
    oscillation(t, w)
    with pytest.raises(MeasureError, match="unresolved"):
        oscillation(t, w, drift_tol_hz=DRIFT_TOL)


def test_nan_raises():
    t, v = sine_record()
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        oscillation(t, v)


def test_spurious_crossing_raises():
    t, v = sine_record()
    k = np.argmin(np.abs(t - 30.25 / F0))     # a glitch through zero at a positive peak
    v[k] = -0.1
    with pytest.raises(MeasureError, match="spurious"):
        oscillation(t, v)


# ---- start-up time and power -------------------------------------------------------------

def test_startup_time():
    tau = 2e-9
    t, v = sine_record(cycles=60, env=lambda t: 1 - np.exp(-t / tau))
    o = oscillation(t, v)
    ts = startup_time(t, v, o.amp_v)
    # the envelope reaches 90 % at tau ln 10; |v| touches that level within the next half cycle
    assert tau * math.log(10) <= ts <= tau * math.log(10) + 0.5 / F0
    # against the analytic waveform on a 10 fs grid: interpolated to well under a sample step
    td = np.arange(0, 10e-9, 1e-14)
    vd = AMP * (1 - np.exp(-td / tau)) * np.sin(2 * np.pi * F0 * td)
    t_ref = td[np.argmax(np.abs(vd) >= 0.9 * o.amp_v)]
    assert ts == pytest.approx(t_ref, abs=2e-12)         # the sample step is 8 ps on average
    # measured from t0
    assert startup_time(t, v, o.amp_v, t0=1e-9) == pytest.approx(ts - 1e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="never reaches"):
        startup_time(t, v, 2 * o.amp_v)


def test_average_power_over_whole_cycles():
    t, v = sine_record()
    o = oscillation(t, v)
    vdd = np.full_like(t, 1.8)
    idd = 5e-3 + 2e-3 * np.sin(2 * np.pi * F0 * t + 0.3)    # ripple averages out over whole cycles
    assert average_power(t, vdd, idd, o.t_start, o.t_stop) == pytest.approx(9e-3, rel=1e-4)
    # a window of 20.5 cycles would not average the ripple out: 1e-4 is tight enough to see it
    p_half = average_power(t, vdd, idd, o.t_start - 0.5 / F0, o.t_stop)
    assert abs(p_half / 9e-3 - 1) > 1e-3
    with pytest.raises(MeasureError, match="outside"):
        average_power(t, vdd, idd, -1e-9, o.t_stop)
    idd[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        average_power(t, vdd, idd, o.t_start, o.t_stop)


# ---- ideal LC ring through ngspice (design review R4) -------------------------------------

L_RING, C_RING = 4.7e-9, 1.35e-12
H_MAX = 5e-12          # the deck's maximum step; the rerun uses half


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the LC ring check cannot run"
    work = tmp_path_factory.mktemp("lc_ring")
    deck = ROOT / "tests" / "cases" / "lc_ring.cir"
    run = subprocess.run([exe, "-b", str(deck)], cwd=work, capture_output=True, text=True,
                         timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log
    out = {}
    for name in ("lc_ring_h.txt", "lc_ring_h2.txt"):
        d = read_wrdata(work / name)
        out[name] = oscillation(d["time"], d["v(tp)-v(tn)"])
    return out


def test_lc_ring_frequency(ring):
    f0 = 1 / (2 * math.pi * math.sqrt(L_RING * C_RING))
    for o in ring.values():
        assert o.f_hz == pytest.approx(f0, rel=1e-3)
        assert o.amp_v == pytest.approx(0.040, rel=1e-3)    # the .ic: +/-20 mV
    # the trapezoidal rule's own error, -(w h)^2 / 12, is what remains: the crossing
    # interpolation adds nothing visible
    w = 2 * math.pi * f0
    for name, h in (("lc_ring_h.txt", H_MAX), ("lc_ring_h2.txt", H_MAX / 2)):
        err = ring[name].f_hz / f0 - 1
        assert err == pytest.approx(-(w * h) ** 2 / 12, rel=0.05)


def test_lc_ring_half_step_agrees(ring):
    assert abs(ring["lc_ring_h.txt"].f_hz - ring["lc_ring_h2.txt"].f_hz) < 0.5e6


# ---- mean point and fundamental ----------------------------------------------------------

def test_window_mean_of_offset_sine_with_harmonic():
    t, v = sine_record()
    w = 0.61 + v + 0.2 * np.sin(2 * 2 * np.pi * F0 * t + 0.4)
    t0, t1 = 10 / F0, 30 / F0
    # the plain sample mean is biased by the jittered step; the time average is not
    assert window_mean(t, w, t0, t1) == pytest.approx(0.61, abs=2e-4)
    # half a cycle more pulls the mean by the sine's half-cycle area, 2 A / pi / 20.5
    assert window_mean(t, w, t0, t1 + 0.5 / F0) > 0.61 + 0.01


def test_window_mean_of_a_ramp_is_its_middle():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(t, 2 * t, 1.0, 4.0) == pytest.approx(5.0, rel=1e-12)
    assert window_mean(t, 2 * t, 0.5, 3.5) == pytest.approx(4.0, rel=1e-12)


def test_fundamental_of_sine_with_third_harmonic():
    t, v = sine_record()
    w = 0.3 + v + 0.25 * AMP * np.sin(3 * 2 * np.pi * F0 * t)
    a = fundamental(t, w, 10 / F0, 30 / F0, F0)
    # the fundamental, not half peak-to-peak (which the third harmonic moves by 14 %)
    assert a == pytest.approx(AMP, rel=2e-4)
    o = oscillation(t, w)
    assert abs(o.amp_v - AMP) > 0.05 * AMP


def test_phasor_keeps_phase_and_harmonic_apart():
    t, v = sine_record()
    w = v + 0.25 * AMP * np.cos(3 * 2 * np.pi * F0 * t + 0.7)
    p1 = phasor(t, w, 10 / F0, 30 / F0, F0)
    p3 = phasor(t, w, 10 / F0, 30 / F0, 3 * F0)
    # A sin(w t) is -jA; a cosine's phase is its angle, and the two harmonics don't mix
    assert p1 == pytest.approx(-1j * AMP, abs=2e-4 * AMP)
    assert abs(p3) == pytest.approx(0.25 * AMP, rel=2e-3)
    assert np.angle(p3) == pytest.approx(0.7, abs=2e-3)
    # the sign of the sine is kept
    assert phasor(t, -v, 10 / F0, 30 / F0, F0) == pytest.approx(1j * AMP, abs=2e-4 * AMP)


def test_fundamental_rejects_a_window_of_broken_cycles():
    t, v = sine_record()
    with pytest.raises(MeasureError, match="whole"):
        fundamental(t, v, 10 / F0, 30.4 / F0, F0)
    with pytest.raises(MeasureError, match="positive"):
        fundamental(t, v, 10 / F0, 30 / F0, math.nan)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 10e-9), (5e-9, 1.0), (8e-9, 6e-9)])
def test_window_outside_the_record_raises(t0, t1):
    t, v = sine_record()
    with pytest.raises(MeasureError, match="outside"):
        window_mean(t, v, t0, t1)
