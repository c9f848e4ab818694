# ------------------------------------------------------------------------------------------------
# test_model_bench.py   tank equation, third-harmonic step, model in Icarus
# ------------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kasel import model_bench as mb  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

L, C, RL = 4.5e-9, 1.3e-12, 6.0


def coil(l_h=L, rl=RL, c_sh=50e-15):
    f = np.linspace(1.5e9, 7.2e9, 571)
    w = 2 * np.pi * f
    return mb.Coil(f, rl + 1j * w * l_h, 1e-4 + 1j * w * c_sh)


# ---- tank equation ---------------------------------------------------------------------------

def test_lossless_tank_is_the_lc_resonance():
    assert mb.frequency(C, L, 0.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C)), rel=1e-12)


def test_series_loss_lowers_the_resonance_by_its_own_term():
    f0 = mb.frequency(C, L, 0.0)
    f = mb.frequency(C, L, RL)
    # w^2 = 1/LC - (RL/L)^2, about 1 / (2 Q^2) low
    assert (2 * math.pi * f) ** 2 == pytest.approx((2 * math.pi * f0) ** 2 - (RL / L) ** 2, rel=1e-12)
    assert f < f0
    # a factor of 2 in RL moves f by four times as much
    assert (f0 - mb.frequency(C, L, 2 * RL)) / (f0 - f) == pytest.approx(4, rel=0.01)


def test_a_tank_with_no_resonance_fails():
    with pytest.raises(MeasureError, match="resonance"):
        mb.frequency(C, L, 200.0)


# ---- coil ------------------------------------------------------------------------------------

def test_coil_values_at_the_reference_frequency():
    p = coil().at_ref()
    assert p["L_H"] == pytest.approx(L, rel=1e-9)
    assert p["RL_OHM"] == pytest.approx(RL, rel=1e-9)
    assert p["C_COIL_F"] == pytest.approx(50e-15, rel=1e-9)


def test_coil_outside_its_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        coil().y(8e9)


# ---- third harmonic ----------------------------------------------------------------------------

def linear_core(i_nl, c_core, f):
    """A core whose third-harmonic current is i_nl plus j 3w C V3, driven at f."""
    co = coil()
    w = 2 * np.pi * f
    y1 = 1j * w * c_core + co.y(f)

    def run(v3):
        i3 = i_nl + 1j * 3 * w * c_core * v3 + co.y(3 * f) * v3
        return mb.Drive(1.5, f, y1, i3, v3)
    return co, run


def test_newton_step_cancels_a_linear_cores_third_harmonic():
    f = 2.1e9
    co, run = linear_core(2e-3 - 4e-3j, 1.1e-12, f)
    v3 = mb.third_harmonic(run(0j), co, f)
    # the source then gives no current at 3f: the coil takes all that the core gives
    assert abs(run(v3).i3) < 1e-12
    assert mb.third_harmonic(run(v3), co, f) == pytest.approx(v3, abs=1e-12)
    # V3 is about I3 over the tank's capacitive 3f admittance: tens of mV for mA
    assert 0.01 < abs(v3) < 0.2


def test_newton_step_scales_with_the_current():
    f = 2.1e9
    co, run1 = linear_core(2e-3, 1.1e-12, f)
    co, run2 = linear_core(4e-3, 1.1e-12, f)
    v1 = mb.third_harmonic(run1(0j), co, f)
    v2 = mb.third_harmonic(run2(0j), co, f)
    assert v2 == pytest.approx(2 * v1, rel=1e-9)


# ---- the model in Icarus -----------------------------------------------------------------------

PARAMS = {"T_REF_C": 27.0, "VDD_REF_V": 1.8, "L_H": L, "RL_OHM": RL, "RL_TC": 3.5e-3,
          "C_COIL_F": 50e-15, "C_FIX_F": 1.0e-12, "C_HARM_F": 30e-15, "C_FIX_DV": -2e-15,
          "C_FIX_DT": 0.2e-15, "C0_F": 8e-15, "C1_F": 16e-15, "C2_F": 32e-15, "C3_F": 64e-15,
          "C4_F": 128e-15, "C5_F": 256e-15, "C_BIT_TC": 0.0, "K_BANK": -0.1}


def test_model_in_icarus_follows_the_tank_equation(tmp_path):
    f_code, f_temp = mb.run_model(str(tmp_path), PARAMS)
    for code in (0, 1, 32, 63):
        bank = sum(PARAMS[f"C{i}_F"] for i in range(6) if code >> i & 1) * (1 + PARAMS["K_BANK"])
        c = PARAMS["C_COIL_F"] + PARAMS["C_FIX_F"] + PARAMS["C_HARM_F"] + bank
        assert f_code[code] == pytest.approx(mb.frequency(c, L, RL), rel=1e-9)
    # frequency falls as the code rises, and the hot end runs lower
    assert all(f_code[c] > f_code[c + 1] for c in range(63))
    assert f_temp[105.0] < f_temp[-40.0]


def test_model_run_with_a_missing_parameter_fails(tmp_path):
    p = dict(PARAMS)
    del p["K_BANK"]
    with pytest.raises(MeasureError, match="iverilog"):
        mb.run_model(str(tmp_path), p)
