# ------------------------------------------------------------------------------------------------
# test_esr.py       tank series resistance and supply drops
# ------------------------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel import esr  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

F0 = {0: 2.25e9, 63: 1.85e9}
C_DIFF = 1.2e-12


def write_sweep(path, r_tp, r_tn, slope=0.0):
    """A capacitive side impedance with a real part linear in frequency."""
    f = np.linspace(1.6e9, 2.4e9, 81)
    x = -1 / (2 * np.pi * f * C_DIFF)
    rows = ["frequency re_ztp re_ztn im_zd"]
    for fk, xk in zip(f, x):
        rows.append(f"{fk:.9e} {r_tp + slope * (fk - 2e9) / 1e9:.9e} "
                    f"{r_tn + slope * (fk - 2e9) / 1e9:.9e} {xk:.9e}")
    path.write_text("\n".join(rows) + "\n")


def run_dir(tmp_path, name, r_tp, r_tn, f0_shift=0.0, slope=0.0):
    d = tmp_path / name
    d.mkdir()
    log = []
    for c in esr.CODES:
        write_sweep(d / f"zopen_code{c}", r_tp[c], r_tn[c], slope)
        log += [f"supply_current_code{c} = 4.0e-3", f"f0_code{c} = {F0[c] + f0_shift:.6e}"]
    (d / "run.log").write_text("\n".join(log) + "\n")
    return d


def test_difference_at_the_capacitance_runs_f0(tmp_path):
    # Unequal sides, unequal codes, a real part that falls with frequency, and an rc run whose
    # own f0 is 40 MHz lower: the figure is read at the c run's f0 on both sweeps.
    c = run_dir(tmp_path, "c", {0: 5.0, 63: 3.0}, {0: 6.0, 63: 3.2}, slope=-2.0)
    rc = run_dir(tmp_path, "rc", {0: 5.1, 63: 3.3}, {0: 6.25, 63: 3.6}, f0_shift=-40e6,
                 slope=-2.0)
    out = esr.esr(str(c), esr.read_figures(str(c / "run.log")), str(rc))
    assert out[0]["tp"] == pytest.approx(0.1, abs=1e-9)
    assert out[0]["tn"] == pytest.approx(0.25, abs=1e-9)
    assert out[63]["tp"] == pytest.approx(0.3, abs=1e-9)
    assert out[63]["tn"] == pytest.approx(0.4, abs=1e-9)
    assert out[63]["c_diff"] == pytest.approx(C_DIFF, rel=1e-3)
    assert out[63]["c_diff_rc"] == pytest.approx(C_DIFF, rel=1e-3)
    assert out[63]["f0_rc"] == pytest.approx(F0[63] - 40e6)


def test_swapped_runs_fail(tmp_path):
    c = run_dir(tmp_path, "c", {0: 5.0, 63: 3.0}, {0: 6.0, 63: 3.2})
    rc = run_dir(tmp_path, "rc", {0: 5.1, 63: 3.3}, {0: 6.25, 63: 3.6})
    with pytest.raises(MeasureError):
        esr.esr(str(rc), esr.read_figures(str(rc / "run.log")), str(c))


def test_missing_figure_fails(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("supply_current_code0 = 4e-3\nf0_code0 = 2.2e9\nsupply_current_code63 = 4e-3\n")
    with pytest.raises(MeasureError):
        esr.read_figures(str(p))


def test_ngspice_error_fails(tmp_path):
    p = tmp_path / "run.log"
    text = "".join(f"supply_current_code{c} = 4e-3\nf0_code{c} = 2e9\n" for c in esr.CODES)
    p.write_text("Error: no assignment found.\n" + text)
    with pytest.raises(MeasureError):
        esr.read_figures(str(p))


RAW = """Title: * run
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(vtop)\tvoltage
\t2\tv(xcore.vdd__label25xt1)\tvoltage
\t3\tv(xcore.vdd__label25xt2)\tvoltage
\t4\tv(xcore.vss__label24xt1)\tvoltage
\t5\tv(xcore.vtop__label28xt1)\tvoltage
Values:
 0\t1.800000e+00
\t1.200000e+00
\t1.790000e+00
\t1.770000e+00
\t4.000000e-03
\t1.195000e+00
"""

CELLS = """* cells
.subckt kasel_core_open TP TN VTOP VBP VDD VSS
X1 VTOP__label28xt9 VBP__label26xt1 VDD__label25xt1 VDD__label25xt9 sky130_fd_pr__pfet_01v8 w=20 l=0.5
X2 VDD__label25xt2 VBP__label26xt2 VTOP__label28xt8 VDD__label25xt9 sky130_fd_pr__pfet_01v8 w=20 l=0.5
X3 VDD__label25xt3 VDD__label25xt4 VDD__label25xt3 VDD__label25xt9 sky130_fd_pr__pfet_01v8 w=20 l=0.5
X4 TP__label1xt1 NGP__label2xt1 VSS__label24xt1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25
X5 VTOP__label28xt1 GP__label3xt1 TP__label1xt2 VTOP sky130_fd_pr__pfet_01v8 w=5 l=0.15
X6 TP TN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
"""


def test_drops(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "op_code63").write_text(RAW)
    out = esr.drops(str(tmp_path), 63)
    # the tail's worst source is at 1.77 V (30 mV), the dummy X3 is left out
    assert out["tail"] == (pytest.approx(0.030, abs=1e-9), 2)
    assert out["nmos_pair"] == (pytest.approx(0.004, abs=1e-9), 1)
    assert out["pmos_pair"] == (pytest.approx(0.005, abs=1e-9), 1)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "op_code63").write_text(RAW.replace("Values:", "Numbers:"))
    with pytest.raises(MeasureError):
        esr.drops(str(tmp_path), 63)


def test_missing_node_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "op_code63").write_text(RAW.replace("xcore.vss__label24xt1", "xcore.other"))
    with pytest.raises(MeasureError):
        esr.drops(str(tmp_path), 63)
