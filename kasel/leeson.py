# ------------------------------------------------------------------------------------------------
# leeson.py         Leeson phase-noise estimate and noise factor
# ------------------------------------------------------------------------------------------------
"""Phase-noise estimate by Leeson's model, in the form of Lee and Hajimiri,
"Oscillator phase noise: a tutorial", IEEE JSSC 35(3), 2000, section on Leeson's model:

    L(df) = 10 log10[ (2 F k T / Psig) (1 + (f0 / (2 QL df))^2) (1 + fc / df) ]   dBc/Hz

F: noise factor; Psig = A^2 / (2 Rp) with A the peak differential tank amplitude and Rp the
tank's differential parallel loss resistance; QL: loaded Q; fc: 1/f corner of the total noise
at the tank, where its 1/f part equals its white part. F scales the tank's own noise with the
core's, so a corner taken against the core's white noise alone would overstate the flicker term
by F / (F - 1). Every figure from here is an estimate.
"""
import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K


def _positive(name, x):
    x = np.asarray(x, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(x > 0)):
        raise ValueError(f"{name} must be finite and > 0, got {x}")
    return x


def psig(amp_v, rp_ohm):
    """Signal power in the tank loss: A^2 / (2 Rp), A the peak amplitude."""
    return float(_positive("amp_v", amp_v) ** 2 / (2 * _positive("rp_ohm", rp_ohm)))


def leeson_dbc(df, f0, F, T, psig, ql, fc):
    """Single-sideband phase noise at offset df, dBc/Hz (fc = 0: white noise only)."""
    df = _positive("df", df)
    f0, T, psig, ql = (_positive(n, x) for n, x in
                       (("f0", f0), ("T", T), ("psig", psig), ("ql", ql)))
    F = np.asarray(F, dtype=float)
    if not (np.all(np.isfinite(F)) and np.all(F >= 1)):
        raise ValueError(f"noise factor F must be >= 1, got {F}")
    fc = np.asarray(fc, dtype=float)
    if not (np.all(np.isfinite(fc)) and np.all(fc >= 0)):
        raise ValueError(f"flicker corner fc must be >= 0, got {fc}")
    white = 2 * F * K_BOLTZMANN * T / psig
    tank = 1 + (f0 / (2 * ql * df)) ** 2
    flicker = 1 + fc / df
    out = 10 * np.log10(white * tank * flicker)
    return float(out) if out.ndim == 0 else out


def leeson_white_dbc(df, f0, F, T, psig, ql):
    """Leeson's form without the 1/f^3 region (fc = 0)."""
    return leeson_dbc(df, f0, F, T, psig, ql, 0.0)


def _flicker_fit(freqs, psd, max_resid):
    """White level W and 1/f coefficient W fc of S(f) = W (1 + fc / f), fc clipped at 0."""
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise ValueError("freqs and psd must be 1-D arrays of the same length (>= 3)")
    _positive("freqs", f)
    _positive("psd", s)
    if np.unique(f).size != f.size:
        raise ValueError("repeated frequency")
    a = np.column_stack((1 / s, 1 / (f * s)))
    (w, wfc), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    if not w > 0:
        raise ValueError(f"fit gives white level W = {w:.3g} <= 0")
    fc = wfc / w
    if fc < 0:
        if fc > -1e-6 * f.min():   # rounding on a flat spectrum
            fc = 0.0
        else:
            raise ValueError(f"fit gives a negative corner fc = {fc:.3g} Hz")
    resid = np.max(np.abs(w * (1 + fc / f) / s - 1))
    if resid > max_resid:
        raise ValueError(f"spectrum is not W (1 + fc/f): worst relative miss {resid:.3f}")
    return float(w), float(w * fc)


def flicker_corner(freqs, psd, max_resid=0.25):
    """Fit S(f) = W (1 + fc / f) to a noise spectrum and return fc in Hz.

    Linear least squares on the unknowns W and W fc (S = W + (W fc) / f), each row weighted
    by 1 / S so that every frequency counts by its relative error. Fails when the input is
    short, non-finite or non-positive, when W <= 0 or fc < 0, or when a point misses the fit
    by more than max_resid (relative).
    """
    w, k = _flicker_fit(freqs, psd, max_resid)
    return k / w


def leeson_corner(freqs, psd, s_white, max_resid=0.25):
    """Leeson's fc: the 1/f coefficient fitted to a low-frequency spectrum (as flicker_corner
    fits it) over s_white, the total white noise density at the tank at f0 (tank and core)."""
    s_white = float(_positive("s_white", s_white))
    _, k = _flicker_fit(freqs, psd, max_resid)
    return k / s_white


def noise_factor(s_total, s_tank):
    """F = total noise current density at the tank / that of the tank loss alone (A^2/Hz)."""
    s_total = float(_positive("s_total", s_total))
    s_tank = float(_positive("s_tank", s_tank))
    F = s_total / s_tank
    if F < 1:
        raise ValueError(f"F = {F:.4g} < 1: total noise below the tank's own (arguments swapped?)")
    return F
