# ------------------------------------------------------------------------------------------------
# test_ctable.py    tank capacitance by contributor
# ------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel import ctable  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

CORE = """* cells
.subckt kasel_core TP TN VTOP VSS
X1 TP TN sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X2 TN TP sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X3 u0_00a TP sky130_fd_pr__cap_mim_m3_1 l=3.29 w=3.29
C0 TP TN 10f
C1 TP VSS 30f
C2 VSS TN 60f
C3 TP VTOP 4f
C4 TN VTOP 4f
C5 TP G0 2f
C6 u0_00a VSS 9f
.ends
.subckt other A B
C0 A B 1p
.ends
"""


def test_wiring_and_fixed_units(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(CORE)
    lines = ctable.core_lines(str(p))
    total, _ = ctable.wiring(lines)
    # 10 across, 30 and 60 in series (20), 4 and 4 in series (2), G0 on one side only (0)
    assert total == pytest.approx(32e-15, rel=1e-9)
    assert ctable.fixed_units(lines) == 2


def test_no_core_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(CORE.replace("kasel_core ", "kasel_gm "))
    with pytest.raises(MeasureError):
        ctable.core_lines(str(p))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        ctable.wiring(["C0 TP TN 10x"])


def test_missing_parameter_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: L_H        = 4.5e-09\nmodel: RL_OHM     = 6\n")
    with pytest.raises(MeasureError):
        ctable.model_parameters(str(log))


def test_frequency_of_a_known_tank():
    # 4.5 nH and 1.2 pF with 6 ohm in series: w^2 = 1/(L C) - (R/L)^2
    p = {"L_H": 4.5e-9, "RL_OHM": 6.0}
    f = ctable.frequency(1.2e-12, p)
    assert f == pytest.approx(2.1554e9, rel=1e-4)
    with pytest.raises(MeasureError):
        ctable.frequency(1.2e-12, {"L_H": 4.5e-9, "RL_OHM": 1e3})
