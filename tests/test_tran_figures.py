# ------------------------------------------------------------------------------------------------
# test_tran_figures.py  tran and code-step figures
# ------------------------------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kasel import tran_figures  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

F = 2.0e9          # tank frequency
A_TANK = 1.2       # differential tank amplitude, peak
A_LO = 0.6         # differential buffer output, peak
T_ON = 2.0e-9      # the tank starts here ...
T_RAMP = 1.0e-9    # ... and its envelope ramps linearly to full over two cycles
T_END = 26.1e-9    # last rising crossing at 26.0 ns: the 40-cycle window is 6.0 to 26.0 ns
STEP = 2.3e-12     # not a divisor of the period: no sample sits on a crossing by design
VDD = 1.8
IDD = -3.5e-3      # ngspice's i(vsup): current into the source's + node, negative when it supplies
# Start-up: on the ramp |vd| peaks at 1.055 V (< 0.9 * 1.2 V, near 1.76 cycles), so the 90 % level
# is first met on the first full-amplitude cycle, a quarter-wave fraction asin(0.9) past T_ON + T_RAMP.
STARTUP_NS = (T_ON + T_RAMP + math.asin(0.9) / (2 * math.pi * F)) * 1e9    # 3.0891 ns
PLATES = list(tran_figures.PLATES)
PAIRS = [("0", "vdd"), ("0", "xvco.tp"), ("xvco.tn", "xvco.tp"), ("vdd", "xvco.xbuf.gb1"),
         ("0", "xvco.g5"), ("xvco.g5", "xvco.xcore.u5_00a"),
         ("xvco.xcore.u5_00a", "xvco.xcore.u5_00b")]
NAMES = ["time", "vd", "vo", "vdd", "idd", "xvco.tp", "xvco.tn", "xvco.vtop", "xvco.xbuf.gb1",
         "xvco.xbuf.gb2", "xvco.g5"] + PLATES


def record():
    """Supply current: 10 mA inrush before 5 ns (outside the window), then 3.5 mA with a 30 %
    ripple at 2f that averages out over whole cycles. VDD overshoots to 1.83 V at 1 ns."""
    t = np.arange(0.0, T_END, STEP)
    env = np.clip((t - T_ON) / T_RAMP, 0.0, 1.0)
    ph = 2 * np.pi * F * (t - T_ON)
    s = env * np.sin(ph)
    vdd = VDD + 0.03 * np.exp(-((t - 1e-9) / 0.2e-9) ** 2)
    return {"time": t, "vd": A_TANK * s, "vo": A_LO * env * np.sin(ph - 0.7), "vdd": vdd,
            "idd": np.where(t < 5e-9, -10e-3, IDD * (1 + 0.3 * np.cos(2 * ph))),
            "xvco.tp": 0.9 + 0.5 * A_TANK * s, "xvco.tn": 0.9 - 0.5 * A_TANK * s,
            "xvco.vtop": np.full_like(t, 1.6), "xvco.xbuf.gb1": 1.3 + 0.35 * s,
            "xvco.xbuf.gb2": 1.3 - 0.35 * s, "xvco.g5": np.full_like(t, VDD),
            # plates: A 0.3-0.9 V, B in antiphase
            **{n: 0.6 + (0.3 if n.endswith(".a") else -0.3) * s for n in PLATES}}


def write(path, d, drop=()):
    names = [k for k in NAMES if k not in drop]
    rows = np.column_stack([d[k] for k in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{k:<16s}" for k in names) + "\n")
        np.savetxt(f, rows, fmt="% .9e")
    return path


def kinds(bad):
    """Which rules a violation list breaks."""
    keys = {"core terminal pair": "core_pair", "tank node falls": "tank_low",
            "above VTOP": "tank_high", "buffer gate": "buf_gate"}
    out = set()
    for msg in bad:
        hit = [v for k, v in keys.items() if k in msg]
        out.add(hit[0])
    return out


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return tran_figures.figures(write(tmp_path_factory.mktemp("tran") / "w.dat", record()), PAIRS)


def test_figures_of_a_clean_record(good):
    fig, bad, _ = good
    assert bad == []
    assert fig["f_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["tank_vpk"] == pytest.approx(A_TANK, rel=1e-4)      # peak, not peak-to-peak
    assert fig["lo_swing_vpk"] == pytest.approx(A_LO, rel=1e-4)    # the buffer's, not the tank's
    # 1.8 V x 3.5 mA over the window only (the inrush would add several mW); sign as drawn
    assert fig["power_mw"] == pytest.approx(6.3, rel=1e-4)
    assert fig["startup_ns"] == pytest.approx(STARTUP_NS, abs=1e-3)  # 1 ps


def test_swing_and_stress_of_a_clean_record(good):
    fig, _, notes = good
    assert fig["tank_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert fig["tank_over_vtop_v"] == pytest.approx(1.5 - 1.6, abs=1e-3)
    # settled: the buffer gate's 1.65 V peak against VSS is below VDD - GB1 at its trough (0.85)
    assert fig["pair_max_v"] == pytest.approx(VDD, abs=1e-3)
    assert fig["rail_max_v"] == pytest.approx(VDD + 0.03, abs=1e-4)
    # during the ramp window, G5 stays at 1.8 V while the rail peaks: G5 to VSS lies under it
    assert fig["ramp_over_rail_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("change, expect", [
    (lambda d: d.update({"xvco.tp": d["xvco.tp"] - 0.65}), {"tank_low"}),    # -0.35 V
    (lambda d: d.update({"xvco.vtop": d["xvco.vtop"] - 0.5}), {"tank_high"}),  # 0.4 V above
    # 2.0 V gate-to-body: judged by its row, so the run goes on
    (lambda d: d.update({"xvco.g5": d["xvco.g5"] + 0.2}), set()),
    # TP and TN 2.0 V apart: a core pair
    (lambda d: d.update({"xvco.tp": 0.9 + 1.0 * d["vd"] / A_TANK,
                         "xvco.tn": 0.9 - 1.0 * d["vd"] / A_TANK,
                         "xvco.vtop": np.full_like(d["time"], 2.0)}), {"core_pair"}),
    (lambda d: d.update({"xvco.xbuf.gb1": d["xvco.xbuf.gb1"] + 0.5}), {"buf_gate"}),
])
def test_swing_rules(tmp_path, change, expect):
    d = record()
    change(d)
    _, bad, _ = tran_figures.figures(write(tmp_path / "w.dat", d), PAIRS)
    assert kinds(bad) == expect


def test_rail_ripple_over_the_window(good):
    # the 30 mV bump at 1 ns lies before the window: the settled rail is flat
    assert good[0]["rail_ripple_mv"] == pytest.approx(0.0, abs=1e-6)


def test_plate_figures_of_a_clean_record(good):
    fig, _, notes = good
    assert fig["plate_min_v"] == pytest.approx(0.3, abs=1e-3)
    # G5 at 1.8 V over plate A at its 0.3 V trough; A to B reaches only 0.6 V
    assert fig["switch_pair_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert any("u5_00a" in n for n in notes)


def test_a_low_plate_is_a_figure_not_an_exit(tmp_path):
    d = record()
    d["xvco.xcore.u2_00b"] = d["xvco.xcore.u2_00b"] - 0.7
    fig, bad, _ = tran_figures.figures(write(tmp_path / "w.dat", d), PAIRS)
    assert fig["plate_min_v"] == pytest.approx(-0.4, abs=1e-3)
    assert bad == []


def test_a_missing_plate_fails(tmp_path):
    with pytest.raises(MeasureError, match="u3_00a"):
        tran_figures.figures(write(tmp_path / "w.dat", record(), drop=("xvco.xcore.u3_00a",)),
                             PAIRS)


def test_ramp_excess_over_the_instantaneous_rail(tmp_path):
    # G5 held at 1.8 V while the rail dips to 1.7 V at 20 ns: 100 mV over the rail
    d = record()
    d["vdd"] = d["vdd"] - 0.1 * np.exp(-((d["time"] - 20e-9) / 0.3e-9) ** 2)
    d["vd"] = np.where(d["time"] < 25e-9, 0.0, d["vd"])
    fig = tran_figures.stress(d, PAIRS, (25e-9, 26e-9), (0.0, 40e-9))[0]
    assert fig["ramp_over_rail_mv"] == pytest.approx(100.0, abs=0.5)
    assert fig["rail_max_v"] == pytest.approx(VDD + 0.03, abs=1e-4)


@pytest.mark.parametrize("drop", ["vo", "idd", "vdd", "xvco.vtop", "xvco.g5"])
def test_missing_vector_raises(tmp_path, drop):
    with pytest.raises(MeasureError, match=drop):
        tran_figures.figures(write(tmp_path / "w.dat", record(), drop=(drop,)), PAIRS)


def test_missing_garbled_or_dead_record_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        tran_figures.figures(tmp_path / "absent.dat", PAIRS)
    path = write(tmp_path / "w.dat", record())
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)                 # one unparsable number
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        tran_figures.figures(path, PAIRS)
    d = record()
    d["vd"] = np.zeros_like(d["time"])                             # the tank never starts
    with pytest.raises(MeasureError, match="no oscillation"):
        tran_figures.figures(write(path, d), PAIRS)


def run_main(monkeypatch, tmp_path, d=None, text=None, drop=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["tran_figures"])      # not pytest's own arguments
    monkeypatch.setattr(tran_figures, "macro_pairs", lambda: PAIRS)
    if d is not None:
        write(tmp_path / "tran_wave.dat", d, drop=drop)
    if text is not None:
        (tmp_path / "tran_wave.dat").write_text(text)
    return tran_figures.main()


def test_main_passes_a_clean_record(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, d=record()) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
               if " = " in line)
    assert float(out["power_mw"]) == pytest.approx(6.3, rel=1e-4)


def test_main_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path) == 1                                # no file
    assert run_main(monkeypatch, tmp_path, text=" time vd\n 0 1.0\n 1e-12 x\n") == 1  # garbled
    assert run_main(monkeypatch, tmp_path, d=record(), drop=("xvco.tp",)) == 1  # a vector missing
    d = record()
    d["xvco.tp"] = d["xvco.tp"] - 0.65
    assert run_main(monkeypatch, tmp_path, d=d) == 1                           # a rule broken


def test_a_pair_over_the_limit_is_printed_not_an_exit(monkeypatch, tmp_path, capsys):
    d = record()
    d["xvco.g5"] = d["xvco.g5"] + 0.2
    assert run_main(monkeypatch, tmp_path, d=d) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
               if " = " in line)
    assert float(out["pair_max_v"]) == pytest.approx(2.0, abs=1e-3)
