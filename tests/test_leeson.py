# ------------------------------------------------------------------------------------------------
# test_leeson.py    Leeson estimate and noise factor
# ------------------------------------------------------------------------------------------------
"""Leeson's formula (Lee and Hajimiri's form), the flicker-corner fit and the noise factor."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel.leeson import (flicker_corner, leeson_corner, leeson_dbc,  # noqa: E402
                          leeson_white_dbc, noise_factor, psig)

# Hand case: df = 1 MHz, f0 = 2 GHz, F = 4, T = 300 K, A = 1 V, Rp = 500 Ohm, QL = 10,
# fc = 250 kHz.
#   Psig      = A^2 / (2 Rp) = 1 / 1000                          = 1.0e-3 W
#   2 F k T   = 2 * 4 * 1.380649e-23 * 300                       = 3.3135576e-20 J
#   white     = 3.3135576e-20 / 1.0e-3                           = 3.3135576e-17  -> -164.7971 dB
#   tank      = 1 + (2e9 / (2 * 10 * 1e6))^2 = 1 + 100^2         = 10001          ->  +40.0004 dB
#   flicker   = 1 + 250e3 / 1e6                                  = 1.25           ->   +0.9691 dB
#   L         = -164.7971 + 40.0004 + 0.9691                                      = -123.8276 dBc/Hz
#   white-only: -164.7971 + 40.0004                                               = -124.7967 dBc/Hz
# A factor of 2 anywhere moves L by >= 0.79 dB (fc: 1.5/1.25), 3.01 dB (F, T, Psig) or
# 6 dB (QL, f0, df in the tank term); 1 - fc/df gives -126.05. Tolerance 0.001 dB.
HAND = dict(df=1e6, f0=2e9, F=4.0, T=300.0, ql=10.0)
L_HAND = -123.8276
L_WHITE_HAND = -124.7967


def test_psig_hand():
    assert psig(1.0, 500.0) == pytest.approx(1.0e-3, rel=1e-12)
    assert psig(1.2, 400.0) == pytest.approx(1.44 / 800, rel=1e-12)


def test_leeson_hand_case():
    p = psig(1.0, 500.0)
    assert leeson_dbc(psig=p, fc=250e3, **HAND) == pytest.approx(L_HAND, abs=1e-3)
    assert leeson_white_dbc(psig=p, **HAND) == pytest.approx(L_WHITE_HAND, abs=1e-3)
    assert leeson_dbc(psig=p, fc=0.0, **HAND) == leeson_white_dbc(psig=p, **HAND)


def test_leeson_slopes():
    # far below fc and f0/(2 QL): -30 dB/decade; between fc and f0/(2 QL): -20 dB/decade
    args = dict(f0=2e9, F=3.0, T=300.0, psig=1e-3, ql=8.0, fc=1e5)
    lo = leeson_dbc(np.array([100.0, 1000.0]), **args)
    mid = leeson_dbc(np.array([2e6, 2e7]), **args)
    assert lo[0] - lo[1] == pytest.approx(30.0, abs=0.05)
    assert mid[0] - mid[1] == pytest.approx(20.0, abs=0.1)
    # the flicker factor only ever adds noise
    assert leeson_dbc(1e5, **args) > leeson_white_dbc(1e5, **{k: v for k, v in args.items()
                                                               if k != "fc"})


@pytest.mark.parametrize("bad", [dict(df=0.0), dict(df=-1e6), dict(F=0.5), dict(F=math.nan),
                                 dict(T=0.0), dict(psig=0.0), dict(ql=-1.0), dict(fc=-1.0),
                                 dict(f0=math.inf)])
def test_leeson_bad_input(bad):
    args = dict(psig=1e-3, fc=1e5, **HAND)
    args.update(bad)
    with pytest.raises(ValueError):
        leeson_dbc(**args)


def test_psig_bad_input():
    with pytest.raises(ValueError):
        psig(0.0, 500.0)
    with pytest.raises(ValueError):
        psig(1.0, math.nan)


# ---- flicker corner ----------------------------------------------------------------------

FREQS = np.logspace(2, 9, 71)      # 100 Hz .. 1 GHz, 10 points a decade


@pytest.mark.parametrize("fc", [0.0, 3.0e4, 2.5e5, 4.0e6])
def test_flicker_corner_recovers_known(fc):
    w = 4.0e-24                                     # A^2/Hz
    assert flicker_corner(FREQS, w * (1 + fc / FREQS)) == pytest.approx(fc, rel=1e-9, abs=1e-6)


def test_flicker_corner_with_ripple():
    # +/-3 % deterministic ripple: the corner still within 5 %
    fc, w = 2.5e5, 4.0e-24
    ripple = 1 + 0.03 * np.sin(np.arange(FREQS.size) * 1.7)
    assert flicker_corner(FREQS, w * (1 + fc / FREQS) * ripple) == pytest.approx(fc, rel=0.05)


@pytest.mark.parametrize("freqs, psd, why", [
    (FREQS[:2], 1e-24 * np.ones(2), "length"),
    (FREQS, 1e-24 * np.ones(FREQS.size - 1), "length"),
    (FREQS, np.where(FREQS > 1e5, 1e-24, 0.0), "> 0"),
    (FREQS, np.where(FREQS > 1e5, 1e-24, np.nan), "> 0"),
    (-FREQS, 1e-24 * np.ones(FREQS.size), "> 0"),
    (np.r_[FREQS, FREQS[-1]], 1e-24 * np.ones(FREQS.size + 1), "repeated"),
    (FREQS, 1e-24 * (1 + 1e12 / FREQS ** 2), "not W|negative"),       # 1/f^2: not the model
    (FREQS, 1e-24 * (1 - 50 / FREQS), "negative"),           # W (1 - fc/f): rising with f
])
def test_flicker_corner_bad_input(freqs, psd, why):
    with pytest.raises(ValueError, match=why):
        flicker_corner(freqs, psd)


# ---- Leeson's corner against the total noise ---------------------------------------------

def test_leeson_corner_against_the_total_noise():
    # tank 1, core white 3, core 1/f 6e5 / f (in units of 1e-23 A^2/Hz): F = 4; the core's own
    # corner is 200 kHz, the total's 150 kHz, where 6e5 / f equals the white 4
    unit = 1e-23
    s_tank, s_core, k = 1.0 * unit, 3.0 * unit, 6e5 * unit
    core = s_core + k / FREQS
    total = s_tank + core
    assert flicker_corner(FREQS, core) == pytest.approx(2e5, rel=1e-9)
    assert flicker_corner(FREQS, total) == pytest.approx(1.5e5, rel=1e-9)
    # the 1/f part over the total white noise, whichever white floor the fitted spectrum has
    for spectrum in (core, total, 2 * s_core + k / FREQS):
        assert leeson_corner(FREQS, spectrum, s_tank + s_core) == pytest.approx(1.5e5, rel=1e-9)
    # Leeson's flicker factor at 1 MHz: 1.15, where the core's corner would give 1.2 (0.19 dB)
    args = dict(df=1e6, f0=2e9, F=4.0, T=300.0, psig=1e-3, ql=5.0)
    new = leeson_dbc(fc=leeson_corner(FREQS, core, s_tank + s_core), **args)
    old = leeson_dbc(fc=flicker_corner(FREQS, core), **args)
    assert old - new == pytest.approx(10 * math.log10(1.2 / 1.15), abs=1e-6)


@pytest.mark.parametrize("s_white", [0.0, -1e-23, math.nan])
def test_leeson_corner_bad_white_level(s_white):
    with pytest.raises(ValueError):
        leeson_corner(FREQS, 1e-23 * (1 + 1e5 / FREQS), s_white)


# ---- noise factor ------------------------------------------------------------------------

def test_noise_factor():
    # tank loss 4kT/Rp at Rp = 500 Ohm, 300 K; core adds 2.5 times as much: F = 3.5
    s_tank = 4 * 1.380649e-23 * 300 / 500
    assert noise_factor(3.5 * s_tank, s_tank) == pytest.approx(3.5, rel=1e-12)
    assert noise_factor(s_tank, s_tank) == 1.0


@pytest.mark.parametrize("s_total, s_tank", [(1e-23, 3.5e-23),   # swapped: F < 1
                                             (0.0, 1e-23), (1e-23, 0.0), (-1e-23, 1e-23),
                                             (math.nan, 1e-23), (1e-23, math.inf)])
def test_noise_factor_bad_input(s_total, s_tank):
    with pytest.raises(ValueError):
        noise_factor(s_total, s_tank)
