# ------------------------------------------------------------------------------------------------
# measure.py        frequency, amplitude, mean and power of records
# ------------------------------------------------------------------------------------------------
# ---- definitions
# - frequency: rising zero crossings of the differential waveform, linearly interpolated
#   between samples; f = whole cycles / (last used crossing - first used crossing).
# - window: the last `min_cycles` whole cycles of the record (rising crossing to rising crossing).
# - amplitude: peak amplitude, half the mean per-cycle peak-to-peak over the window; each cycle's
#   maximum and minimum are refined by a parabola through the extreme sample and its neighbours.
# - settled: the least-squares slope of the per-cycle amplitude over the window, times the
#   window's cycles, relative to the mean amplitude, is at most `settle_tol` in magnitude.
# - drift: the least-squares slope of the per-cycle frequency (1 / period) against the cycle's
#   middle time, times the window's length; checked against `drift_tol_hz` when that is given,
#   and only when its standard error is under a quarter of the bound.
# - start-up time: the first time after t0 that |v| reaches 90 % of the settled amplitude,
#   linearly interpolated between samples (it can lead the peak envelope by up to a quarter cycle).
# - power: time average of v * i over the window (trapezoidal integration).
# - mean, phasor and fundamental: the time average of v over the window, the complex amplitude
#   of its component at f (trapezoidal integration of v e^(-j 2 pi f t), time origin t = 0; the
#   window must hold whole cycles of f), and that amplitude's magnitude.

import re

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""


def read_text(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err})") from err


def log_figures(path, text=None):
    """The "name = number" lines of a bench's log."""
    text = read_text(path) if text is None else text
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", text, re.M):
        try:
            out[m[1]] = float(m[2])
        except ValueError as err:
            raise MeasureError(f"{path}: {m[0].strip()!r} is not a number") from err
    return out


def require(d, names, path):
    for k in names:
        if k not in d:
            raise MeasureError(f"{k} missing from {path}")


def read_wrdata(path, scale="time"):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Format (ngspice 45): one header line of whitespace-separated vector names, the first the
    scale ('time', or 'frequency' for ac and noise); then one row per point with one number per
    name. Returns name -> array.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err})") from err
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: header must start with '{scale}' (set wr_vecnames), got {lines[0]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{n}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise MeasureError(f"{path}:{n}: not a number ({err})") from err
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: {scale} is not strictly increasing")
    return {name: data[:, k] for k, name in enumerate(names)}


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("t and v must be 1-D arrays of the same length (>= 3)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite value in the record")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _extreme(t, v, k):
    """Vertex value of the parabola through samples k-1, k, k+1 (v[k] at the record's ends)."""
    if k == 0 or k == len(v) - 1:
        return v[k]
    x0, x2 = t[k - 1] - t[k], t[k + 1] - t[k]
    y0, y2 = v[k - 1] - v[k], v[k + 1] - v[k]
    det = x0 * x0 * x2 - x2 * x2 * x0
    a = (y0 * x2 - y2 * x0) / det
    b = (x0 * x0 * y2 - x2 * x2 * y0) / det
    if a == 0.0:
        return v[k]
    xv = -b / (2 * a)
    if not x0 <= xv <= x2:
        return v[k]
    return v[k] - b * b / (4 * a)


def rising_crossings(t, v):
    """Times where v crosses zero going up, linearly interpolated."""
    t, v = _check_record(t, v)
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return i, t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


@dataclass
class Oscillation:
    f_hz: float       # whole cycles / time between first and last used crossing
    amp_v: float      # peak amplitude: half the mean per-cycle peak-to-peak
    cycles: int       # whole cycles in the window
    t_start: float    # first used rising crossing
    t_stop: float     # last used rising crossing
    settle: float     # fitted relative amplitude change across the window (signed)
    cycle_amp: np.ndarray  # per-cycle amplitude in the window
    drift_hz: float = 0.0  # fitted frequency change across the window (signed)


def frequency_drift(tc):
    """Fitted change of the per-cycle frequency across rising crossings tc, and its standard
    error, both in Hz."""
    tc = np.asarray(tc, dtype=float)
    periods = np.diff(tc)
    if periods.size < 4:
        raise MeasureError("fewer than four cycles for a frequency drift")
    mid = 0.5 * (tc[1:] + tc[:-1])
    x = mid - np.mean(mid)
    f = 1 / periods
    sxx = float(np.sum(x * x))
    slope = float(np.sum(x * (f - np.mean(f))) / sxx)
    resid = f - np.mean(f) - slope * x
    stderr = float(np.sqrt(np.sum(resid ** 2) / (f.size - 2) / sxx))
    span = tc[-1] - tc[0]
    return slope * span, stderr * span


def oscillation(t, v, min_cycles=20, settle_tol=0.005, min_amp=1e-3, drift_tol_hz=None):
    """Measure a settled oscillation over the last `min_cycles` whole cycles of v(t)."""
    t, v = _check_record(t, v)
    if min_cycles < 4:
        raise ValueError("min_cycles must be at least 4")
    idx, tc = rising_crossings(t, v)
    if len(tc) < min_cycles + 1:
        raise MeasureError(f"no oscillation: {len(tc)} rising crossings, need {min_cycles + 1}")
    idx, tc = idx[-(min_cycles + 1):], tc[-(min_cycles + 1):]
    periods = np.diff(tc)
    med = np.median(periods)
    if np.max(np.abs(periods - med)) > 0.1 * med:
        raise MeasureError("cycle periods differ by more than 10 % (spurious crossings)")
    amp = np.empty(min_cycles)
    for n in range(min_cycles):
        lo, hi = idx[n] + 1, idx[n + 1] + 1      # samples inside cycle n
        kmax = lo + int(np.argmax(v[lo:hi]))
        kmin = lo + int(np.argmin(v[lo:hi]))
        amp[n] = 0.5 * (_extreme(t, v, kmax) - _extreme(t, v, kmin))
    mean_amp = float(np.mean(amp))
    if not mean_amp >= min_amp:
        raise MeasureError(f"amplitude {mean_amp:.3g} V below {min_amp:.3g} V: no oscillation")
    k = np.arange(min_cycles)
    slope = np.polyfit(k, amp, 1)[0]
    settle = float(slope * min_cycles / mean_amp)
    if not abs(settle) <= settle_tol:
        raise MeasureError(f"envelope not settled: {100 * settle:+.3f} % across the window "
                           f"(limit {100 * settle_tol:.3f} %)")
    drift, drift_err = frequency_drift(tc)
    if drift_tol_hz is not None:
        if not drift_err < 0.25 * drift_tol_hz:
            raise MeasureError(f"frequency drift unresolved: standard error "
                               f"{drift_err * 1e-6:.4f} MHz against a "
                               f"{drift_tol_hz * 1e-6:.4f} MHz limit (cycle periods scattered)")
        if not abs(drift) <= drift_tol_hz:
            raise MeasureError(f"frequency not settled: {drift * 1e-6:+.4f} MHz across the window "
                               f"(limit {drift_tol_hz * 1e-6:.4f} MHz)")
    f = min_cycles / (tc[-1] - tc[0])
    return Oscillation(float(f), mean_amp, min_cycles, float(tc[0]), float(tc[-1]), settle, amp,
                       drift)


def startup_time(t, v, amp, t0=0.0, frac=0.9):
    """First time after t0 that |v| reaches frac * amp, minus t0."""
    t, v = _check_record(t, v)
    if not (np.isfinite(amp) and amp > 0 and 0 < frac <= 1):
        raise MeasureError("settled amplitude must be > 0 and frac in (0, 1]")
    level = frac * amp
    a = np.abs(v)
    hit = np.nonzero((a >= level) & (t >= t0))[0]
    if hit.size == 0:
        raise MeasureError(f"|v| never reaches {level:.4g} V after t0")
    k = hit[0]
    if k == 0 or t[k - 1] < t0:
        return float(t[k] - t0)
    tk = t[k - 1] + (level - a[k - 1]) * (t[k] - t[k - 1]) / (a[k] - a[k - 1])
    return float(tk - t0)


def _window(t, v, t_start, t_stop):
    """Samples inside [t_start, t_stop] with the ends interpolated."""
    t, v = _check_record(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError("window lies outside the record")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    vw = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return tw, vw


def window_mean(t, v, t_start, t_stop):
    """Time average of v over [t_start, t_stop]."""
    tw, vw = _window(t, v, t_start, t_stop)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t_stop - t_start))


def phasor(t, v, t_start, t_stop, f_hz):
    """Complex amplitude of the component of v at f_hz over a window of whole cycles, with the
    time origin at t = 0: A cos(w t + p) gives A e^(jp), A sin(w t) gives -jA."""
    if not (np.isfinite(f_hz) and f_hz > 0):
        raise MeasureError(f"frequency {f_hz!r} is not a finite positive number")
    cycles = (t_stop - t_start) * f_hz
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"window holds {cycles:.4f} cycles, not a whole number")
    tw, vw = _window(t, v, t_start, t_stop)
    z = vw * np.exp(-2j * np.pi * f_hz * tw)
    return complex(2 * np.sum(0.5 * (z[1:] + z[:-1]) * np.diff(tw)) / (t_stop - t_start))


def fundamental(t, v, t_start, t_stop, f_hz):
    """Peak amplitude of the component of v at f_hz over a window of whole cycles."""
    return abs(phasor(t, v, t_start, t_stop, f_hz))


def average_power(t, v, i, t_start, t_stop):
    """Time average of v * i over [t_start, t_stop] (use the oscillation window).

    ngspice gives a source's current flowing into its + node: pass -i(Vdd) for the power drawn.
    """
    t = np.asarray(t, dtype=float)
    p = np.broadcast_to(np.asarray(v, dtype=float), t.shape) * np.asarray(i, dtype=float)
    t, p = _check_record(t, p)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError("power window lies outside the record")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    pw = np.concatenate(([np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]))
    energy = np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))
    return float(energy / (t_stop - t_start))
