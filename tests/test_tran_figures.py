"""Figures and swing rules of the tran bench (kasel.tran_figures) on synthetic wrdata records."""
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
NAMES = ["time", "vd", "vo", "vdd", "idd", "tp", "tn", "vtop", "gb1", "gb2"] + [
    f"{k}{b}" for b in range(6) for k in ("pa", "pb", "g")]


def record():
    """Code 32: bit 5 on (gate at VDD, plates near VSS), bits 0-4 off (gate low, plates at
    0.9 V following the tank by 0.5 V peak). Supply current: 10 mA inrush before 5 ns (outside
    the window), then 3.5 mA with a 30 % ripple at 2f that averages out over whole cycles."""
    t = np.arange(0.0, T_END, STEP)
    env = np.clip((t - T_ON) / T_RAMP, 0.0, 1.0)
    ph = 2 * np.pi * F * (t - T_ON)
    s = env * np.sin(ph)
    d = {"time": t, "vd": A_TANK * s, "vo": A_LO * env * np.sin(ph - 0.7),
         "vdd": np.full_like(t, VDD),
         "idd": np.where(t < 5e-9, -10e-3, IDD * (1 + 0.3 * np.cos(2 * ph))),
         "tp": 0.9 + 0.5 * A_TANK * s, "tn": 0.9 - 0.5 * A_TANK * s, "vtop": np.full_like(t, 1.6),
         "gb1": 1.3 + 0.35 * s, "gb2": 1.3 - 0.35 * s}
    for b in range(5):
        d.update({f"pa{b}": 0.9 + 0.5 * s, f"pb{b}": 0.9 - 0.5 * s, f"g{b}": np.zeros_like(t)})
    d.update(pa5=0.05 * s, pb5=-0.05 * s, g5=np.full_like(t, VDD))
    return d


def write(path, d, drop=()):
    names = [k for k in NAMES if k not in drop]
    rows = np.column_stack([d[k] for k in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{k:<16s}" for k in names) + "\n")
        np.savetxt(f, rows, fmt="% .9e")
    return path


def kinds(bad):
    """Which rules a violation list breaks (an off switch's with its bit: off_vgs3)."""
    keys = {"plate falls": "plate_low", "switch terminal pair": "pair", "off switch": "off_vgs",
            "tank node falls": "tank_low", "above VTOP": "tank_high", "buffer gate": "buf_gate"}
    out = set()
    for msg in bad:
        hit = [v for k, v in keys.items() if k in msg]
        assert len(hit) == 1, msg
        out.add(hit[0] + msg.split()[1] if hit[0] == "off_vgs" else hit[0])   # "bit 3 off ..."
    return out


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return tran_figures.figures(write(tmp_path_factory.mktemp("tran") / "w.dat", record()))


def test_figures_of_a_clean_record(good):
    fig, bad = good
    assert bad == []
    assert fig["f_ghz"] == pytest.approx(2.0, rel=1e-6)
    assert fig["tank_vpk"] == pytest.approx(A_TANK, rel=1e-4)      # peak, not peak-to-peak
    assert fig["lo_swing_vpk"] == pytest.approx(A_LO, rel=1e-4)    # the buffer's, not the tank's
    # 1.8 V x 3.5 mA over the window only (the inrush would add several mW); sign as drawn
    assert fig["power_mw"] == pytest.approx(6.3, rel=1e-4)
    assert fig["startup_ns"] == pytest.approx(STARTUP_NS, abs=1e-3)  # 1 ps


def test_swing_extremes_of_a_clean_record(good):
    fig, _ = good
    assert fig["plate_max_v"] == pytest.approx(1.4, abs=1e-3)         # off plate's top
    assert fig["plate_min_v"] == pytest.approx(-0.05, abs=1e-3)       # on plate's bottom
    assert fig["plate_over_vdd_v"] == pytest.approx(1.4 - VDD, abs=1e-3)
    assert fig["switch_pair_max_v"] == pytest.approx(VDD + 0.05, abs=1e-3)  # on gate to its plate
    assert fig["tank_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert fig["tank_over_vtop_v"] == pytest.approx(1.5 - 1.6, abs=1e-3)


def shift_pb3(d, x):
    d["pb3"] = d["pb3"] + x


def pair_bit1(d, a):
    s = (d["pa1"] - 0.9) / 0.5
    d["pa1"], d["pb1"] = 0.9 + a * s, 0.9 - a * s


def gate0(d, v):
    d["g0"] = np.full_like(d["time"], v)


@pytest.mark.parametrize("change, code, expect", [
    # an off plate 0.32 V below VSS: n+ forward (its switch's Vgs then reaches 0.32 V too)
    (lambda d: shift_pb3(d, -0.72), 32, {"plate_low", "off_vgs3"}),
    (lambda d: shift_pb3(d, -0.68), 32, {"off_vgs3"}),              # -0.28 V: not forward
    # off plates swinging 1.0 V peak each way: 2.0 V across the switch
    (lambda d: pair_bit1(d, 1.00), 32, {"pair"}),
    (lambda d: pair_bit1(d, 0.98), 32, set()),                     # 1.96 V
    # bit 0's gate 0.65 V against its lowest plate at 0.4 V: an off switch at 0.25 V
    (lambda d: gate0(d, 0.65), 32, {"off_vgs0"}),
    (lambda d: gate0(d, 0.55), 32, set()),                         # 0.15 V
    (lambda d: gate0(d, 0.65), 33, set()),                         # code 33: bit 0 is on
    # code 1 (bit 0 on, bit 5 off) on code 32's record: bit 5's gate is high
    (lambda d: None, 1, {"off_vgs5"}),
    (lambda d: d.update(tp=d["tp"] - 0.65), 32, {"tank_low"}),     # tank node at -0.35 V
    (lambda d: d.update(vtop=d["vtop"] - 0.5), 32, {"tank_high"}),  # 0.4 V above VTOP
])
def test_swing_rules(tmp_path, change, code, expect):
    d = record()
    change(d)
    _, bad = tran_figures.figures(write(tmp_path / "w.dat", d), code=code)
    assert kinds(bad) == expect


@pytest.mark.parametrize("drop", [
    "vo", "idd", "vdd", "vtop", "pb4", "g2",
])
def test_missing_vector_raises(tmp_path, drop):
    with pytest.raises(MeasureError, match=drop):
        tran_figures.figures(write(tmp_path / "w.dat", record(), drop=(drop,)))


def test_missing_garbled_or_dead_record_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        tran_figures.figures(tmp_path / "absent.dat")
    path = write(tmp_path / "w.dat", record())
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)                 # one unparsable number
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        tran_figures.figures(path)
    d = record()
    d["vd"] = np.zeros_like(d["time"])                             # the tank never starts
    with pytest.raises(MeasureError, match="no oscillation"):
        tran_figures.figures(write(path, d))


def run_main(monkeypatch, tmp_path, d=None, text=None, drop=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["tran_figures"])      # not pytest's own arguments
    if d is not None:
        write(tmp_path / "tran_wave.dat", d, drop=drop)
    if text is not None:
        (tmp_path / "tran_wave.dat").write_text(text)
    return tran_figures.main()


def test_main_passes_a_clean_record(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, d=record()) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["power_mw"]) == pytest.approx(6.3, rel=1e-4)


def test_main_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path) == 1                                # no file
    assert run_main(monkeypatch, tmp_path, text=" time vd\n 0 1.0\n 1e-12 x\n") == 1  # garbled
    assert run_main(monkeypatch, tmp_path, d=record(), drop=("tp",)) == 1     # a vector missing
    d = record()
    pair_bit1(d, 1.0)
    assert run_main(monkeypatch, tmp_path, d=d) == 1                           # a rule broken
