# ------------------------------------------------------------------------------------------------
# test_pushing_figures.py    supply pushing figures
# ------------------------------------------------------------------------------------------------
"""Supply pushing (kasel.pushing_figures) from two synthetic wrdata records."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel import pushing_figures  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

STEP = 2.3e-12     # not a divisor of either period


def write(path, f, vsup, tau=None, names=("time", "vd", "vsup")):
    """A 40 ns record from a kick, as benches/pushing.sp writes it: vd = 1.0 V peak at f,
    vsup constant; with tau, an envelope decaying with that time constant."""
    t = np.arange(0.0, 40e-9, STEP)
    env = 1.0 if tau is None else np.exp(-t / tau)
    d = {"time": t, "vd": env * np.sin(2 * np.pi * f * t), "vsup": np.full_like(t, vsup)}
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{k:<16s}" for k in names) + "\n")
        np.savetxt(fh, np.column_stack([d[k] for k in names]), fmt="% .9e")
    return path


def pair(tmp_path, f_lo, v_lo, f_hi, v_hi, **kw):
    return (write(tmp_path / "push_lo.dat", f_lo, v_lo, **kw),
            write(tmp_path / "push_hi.dat", f_hi, v_hi))


@pytest.mark.parametrize("f_lo, f_hi", [(2.000e9, 2.004e9), (2.004e9, 2.000e9)])
def test_pushing_is_df_over_dv_either_sign(tmp_path, f_lo, f_hi):
    fig = pushing_figures.pushing(*pair(tmp_path, f_lo, 1.7, f_hi, 1.9))
    # 4 MHz over 0.2 V: 1e-3 of it is 20 kHz/V, so a factor of 2 or a 0.1 V step is far outside
    assert fig["pushing_mhz_per_v"] == pytest.approx(20.0, rel=1e-3)
    assert fig["f_lo_ghz"] == pytest.approx(f_lo * 1e-9, abs=1e-6)
    assert fig["f_hi_ghz"] == pytest.approx(f_hi * 1e-9, abs=1e-6)


def test_supplies_in_the_wrong_order_or_equal_raise(tmp_path):
    with pytest.raises(MeasureError, match="apart"):
        pushing_figures.pushing(*pair(tmp_path, 2.000e9, 1.9, 2.004e9, 1.7))
    with pytest.raises(MeasureError, match="apart"):
        pushing_figures.pushing(*pair(tmp_path, 2.000e9, 1.8, 2.004e9, 1.8))


def test_supplies_0v1_apart_raise(tmp_path):
    with pytest.raises(MeasureError, match="apart"):
        pushing_figures.pushing(*pair(tmp_path, 2.000e9, 1.75, 2.004e9, 1.85))


def test_decaying_missing_or_incomplete_record_raises(tmp_path):
    # 20 ns decay: the last 20 cycles (10 ns) lose about 40 %
    with pytest.raises(MeasureError, match="not settled"):
        pushing_figures.pushing(*pair(tmp_path, 2.000e9, 1.7, 2.004e9, 1.9, tau=20e-9))
    lo, hi = pair(tmp_path, 2.000e9, 1.7, 2.004e9, 1.9)
    with pytest.raises(MeasureError, match="cannot read"):
        pushing_figures.pushing(lo, tmp_path / "absent.dat")
    write(lo, 2.000e9, 1.7, names=("time", "vd"))
    with pytest.raises(MeasureError, match="vsup"):
        pushing_figures.pushing(lo, hi)


def test_main(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pushing_figures.main() == 1                      # no records yet
    pair(tmp_path, 2.000e9, 1.7, 2.004e9, 1.9)
    assert pushing_figures.main() == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pushing_mhz_per_v"]) == pytest.approx(20.0, rel=1e-3)
