# ------------------------------------------------------------------------------------------------
# test_trim_bench.py    trim bench decks, resonator Q and noise
# ------------------------------------------------------------------------------------------------
import os
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kasel import trim_bench  # noqa: E402
from kasel.measure import MeasureError  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/kasel_vco.spice"}


def test_fill_writes_every_field(tmp_path):
    tpl = tmp_path / "t.sp"
    tpl.write_text(".include @@HEADER@@\nRD0 @@D0@@ d0 200\ntran @@STEP@@ 40n 0 @@STEP@@\n")
    out = tmp_path / "out.sp"
    trim_bench.fill(str(tpl), str(out), {"HEADER": "/h.spice", "D0": "vdd", "STEP": "4p"})
    assert out.read_text() == ".include /h.spice\nRD0 vdd d0 200\ntran 4p 40n 0 4p\n"


def test_fill_raises_on_an_unfilled_field_and_writes_nothing(tmp_path):
    tpl = tmp_path / "t.sp"
    tpl.write_text("RD0 @@D0@@ d0 200\nRD1 @@D1@@ d1 200\n")
    out = tmp_path / "out.sp"
    with pytest.raises(MeasureError, match="unfilled"):
        trim_bench.fill(str(tpl), str(out), {"D0": "0"})
    assert not out.exists()


@pytest.mark.parametrize("code, high", [(0, []), (1, [0]), (32, [5]), (33, [0, 5]),
                                        (63, [0, 1, 2, 3, 4, 5])])
def test_code_fields_maps_bit_b_to_Db(code, high):
    f = trim_bench.code_fields(code, ENV)
    # code 1 on D5 or 32 on D0 (bits reversed) fails here
    assert {b: f[f"D{b}"] for b in range(6)} == {b: "vdd" if b in high else "0" for b in range(6)}
    assert f["HEADER"] == ENV["SIGNOFF_HEADER"] and f["NETLIST"] == ENV["SIGNOFF_NETLIST"]


@pytest.mark.parametrize("template, extra", [
    ("benches/trim_tran.sp", {"STEP": "4p", "STOP": trim_bench.STOP, "OUT": "tran_code32.dat",
                              "PLATES": ".ic v(xvco.xcore.u0_00a)=0.9", "KICKP": "0.664",
                              "KICKN": "0.624", "SAVE": "", "LETS": "", "WRITE": ""}),
    ("benches/trim_noise.sp", {"OUT": "noise_code32", "FLO": "1.8e+09", "FHI": "2.2e+09",
                               "TPM": "0.55", "TNM": "0.56", "VTM": "1.2"}),
    ("benches/trim_cycle.sp", {"INSTANTS": "op"}),
])
def test_bench_decks_fill_completely(tmp_path, template, extra):
    fields = trim_bench.code_fields(32, ENV)
    fields.update(extra)
    out = tmp_path / "deck.sp"
    trim_bench.fill(template, str(out), fields)
    text = out.read_text()
    drives = re.findall(r"^RD[QMN]?(\d) (\S+) d\1[qmn]? ", text, flags=re.M)
    assert drives and len(drives) % 6 == 0
    assert set(drives) == {("0", "0"), ("1", "0"), ("2", "0"), ("3", "0"), ("4", "0"),
                           ("5", "vdd")}
    assert f".include {ENV['SIGNOFF_NETLIST']}" in text


def test_interp_inside_and_outside_the_range():
    x = np.array([1.9e9, 2.0e9, 2.1e9])
    y = np.array([10.0, 20.0, 40.0])
    assert trim_bench.interp(2.05e9, x, y) == pytest.approx(30.0)
    assert trim_bench.interp(1.9e9, x, y) == 10.0                  # the ends are inside
    assert trim_bench.interp(2.1e9, x, y) == 40.0
    for f in (1.899e9, 2.101e9):
        with pytest.raises(MeasureError, match="outside"):
            trim_bench.interp(f, x, y)


# ---- resonator Q and noise from the ac and noise records

K = 1.380649e-23
R_P, L_T, C_T = 400.0, 4.7e-9, 1.3e-12          # parallel RLC: Q = R sqrt(C / L)
F_RES = 1 / (2 * np.pi * np.sqrt(L_T * C_T))
Q_RLC = R_P * np.sqrt(C_T / L_T)                 # 6.65


def rlc(f):
    w = 2 * np.pi * f
    return 1 / R_P + 1j * (w * C_T - 1 / (w * L_T))


def test_loaded_q_of_a_parallel_rlc():
    f = np.linspace(0.9, 1.1, 201) * F_RES
    y = rlc(f)
    q = trim_bench.loaded_q(F_RES, f, y.imag, 1 / R_P)
    assert q == pytest.approx(Q_RLC, rel=1e-3)      # 2 Q (or Q / 2) is far outside
    with pytest.raises(MeasureError, match="not positive"):
        trim_bench.loaded_q(F_RES, f, -y.imag, 1 / R_P)      # susceptance of the wrong sign
    with pytest.raises(MeasureError, match="not positive"):
        trim_bench.loaded_q(F_RES, f, y.imag, 0.0)
    with pytest.raises(MeasureError, match="outside"):
        trim_bench.loaded_q(1.2 * F_RES, f, y.imag, 1 / R_P)


def test_norton_of_a_resistor():
    # a resistor's open noise voltage 4kTR times |1/R|^2 is its Norton current 4kT/R
    t = 300.0
    assert trim_bench.norton(4 * K * t * R_P, 1 / R_P + 0j) == pytest.approx(4 * K * t / R_P)


def write_grid(path, f, columns):
    names = ["frequency"] + list(columns)
    rows = np.column_stack([f] + [columns[k] for k in columns])
    with open(path, "w") as out:
        out.write(" " + " ".join(names) + "\n")
        np.savetxt(out, rows, fmt="% .12e")


@pytest.fixture
def noise_run(tmp_path, monkeypatch):
    """The files of a trim_noise run on a synthetic tank: F = 3.5 at the mean point, 6 at the
    DC equilibrium, a core flicker corner f1 = 200 kHz at a low-frequency white level of twice
    the core's white noise at f0."""
    t = 300.0
    s_tank = 4 * K * t / R_P
    core = 2.5 * s_tank
    f = np.linspace(0.9, 1.1, 201) * F_RES
    y = rlc(f)
    yc = y - 2.2 / R_P                               # the closed resonator: same susceptance
    write_grid(tmp_path / "noise_code32_acc.dat", f, {"ycr": yc.real, "yci": yc.imag})
    write_grid(tmp_path / "noise_code32_ac.dat", f, {"yor": y.real, "yoi": y.imag})
    write_grid(tmp_path / "noise_code32_noise.dat", f, {"sv": (s_tank + core) / abs(y) ** 2})
    write_grid(tmp_path / "noise_code32_acdc.dat", f, {"yor": y.real, "yoi": y.imag})
    write_grid(tmp_path / "noise_code32_noisedc.dat", f, {"sv": 6 * s_tank / abs(y) ** 2})
    flf = np.logspace(4, 8, 41)
    r_dc = 4.5
    ylf = 1 / r_dc + 1j * 2 * np.pi * flf * 1e-13
    s_lf = 4 * K * t / r_dc + 2 * core * (1 + 2e5 / flf)
    write_grid(tmp_path / "noise_code32_aclf.dat", flf, {"yor": ylf.real, "yoi": ylf.imag})
    write_grid(tmp_path / "noise_code32_noiself.dat", flf, {"sv": s_lf / abs(ylf) ** 2})
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda deck, run_dir: None)
    return tmp_path, t


def measurement():
    osc = trim_bench.Oscillation(F_RES, 1.0, 20, 0.0, 20 / F_RES, 0.0, np.ones(20))
    return trim_bench.Measurement(osc, 1.02, 0.55, 0.56, 1.2)


def test_small_signal_known_answers(noise_run):
    run_dir, t = noise_run
    ss = trim_bench.small_signal(32, measurement(), ENV, str(run_dir), t)
    assert ss["noise_factor"] == pytest.approx(3.5, rel=1e-3)
    assert ss["noise_factor_dc"] == pytest.approx(6.0, rel=1e-3)
    assert ss["rp_ohm"] == pytest.approx(R_P, rel=1e-6)
    assert ss["q_loaded"] == pytest.approx(Q_RLC, rel=1e-3)
    # Leeson's corner against the total white noise: W f1 / S_total(f0) = 2 x 2.5 / 3.5 x 200 kHz
    # (against the core's white noise alone it would read 400 kHz)
    assert ss["f_corner_hz"] == pytest.approx(2e5 * 5 / 3.5, rel=1e-2)
    deck = (run_dir / "noise_code32.sp").read_text()
    assert "VCP   htp   0     0.550000" in deck and "VHNGP hngp  0     0.560000" in deck


@pytest.mark.parametrize("name", ["noise_code32_noise.dat", "noise_code32_aclf.dat",
                                  "noise_code32_acc.dat"])
def test_small_signal_missing_or_garbled_files_fail(noise_run, name):
    run_dir, t = noise_run
    target = run_dir / name
    lines = target.read_text().splitlines()
    target.write_text("\n".join(lines[:1] + [lines[3], lines[2]] + lines[4:]) + "\n")
    with pytest.raises(MeasureError):
        trim_bench.small_signal(32, measurement(), ENV, str(run_dir), t)
    target.unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        trim_bench.small_signal(32, measurement(), ENV, str(run_dir), t)


def test_small_signal_fails_when_the_port_noise_is_below_the_tank(noise_run):
    run_dir, t = noise_run
    f = np.linspace(0.9, 1.1, 201) * F_RES
    write_grid(run_dir / "noise_code32_noise.dat", f, {"sv": 0.5 * 4 * K * t / R_P / abs(rlc(f)) ** 2})
    with pytest.raises(ValueError, match="F = "):
        trim_bench.small_signal(32, measurement(), ENV, str(run_dir), t)


# ---- cycle-weighted noise

def sine_measurement(n_cycles=22, points=200):
    t = np.arange(n_cycles * points + 1) / (points * F_RES)
    ph = 2 * np.pi * F_RES * t
    vd = 1.1 * np.cos(ph)
    d = {"time": t, "vd": vd, "tp": 0.55 + vd / 2, "tn": 0.55 - vd / 2,
         "vtop": 1.15 + 0.05 * np.cos(2 * ph)}
    osc = trim_bench.Oscillation(F_RES, 1.1, 20, 1 / F_RES, 21 / F_RES, 0.0, np.ones(20))
    return trim_bench.Measurement(osc, 1.1, 0.55, 0.55, 1.15, d)


def test_cycle_instants_follow_the_impulse_sensitivity():
    inst = trim_bench.cycle_instants(sine_measurement(), count=12)
    assert len(inst) == 12
    w = np.array([p["weight"] for p in inst])
    phase = 2 * np.pi * np.arange(12) / 12          # the window starts on a peak of cos
    assert w.sum() == pytest.approx(1.0, rel=1e-12)
    # Gamma = sin: zero at the peaks, largest at the zero crossings
    assert w == pytest.approx(np.sin(phase) ** 2 / 6, abs=1e-4)
    assert inst[0]["tp"] == pytest.approx(0.55 + 0.55, abs=1e-4)    # TP high at the peak
    assert inst[6]["tn"] == pytest.approx(0.55 + 0.55, abs=1e-4)


def test_cycle_instants_need_the_record():
    m = sine_measurement()
    with pytest.raises(MeasureError, match="record"):
        trim_bench.cycle_instants(trim_bench.Measurement(m.osc, 1.1, 0.55, 0.55, 1.15))


@pytest.fixture
def cycle_run(tmp_path, monkeypatch):
    """Noise at each instant: S_n = s_tank (3 + 2 sin^2), the held-VTOP copy 0.5 s_tank below."""
    s_tank = 4 * K * 300.0 / R_P
    f = np.array([0.999, 1.0, 1.001]) * F_RES
    y = rlc(f)
    for k in range(12):
        s_n = s_tank * (3 + 2 * np.sin(2 * np.pi * k / 12) ** 2)
        for mode in "nh":
            write_grid(tmp_path / f"cycle_code32_{k:02d}_ac{mode}.dat", f,
                       {"yr": y.real, "yi": y.imag})
        write_grid(tmp_path / f"cycle_code32_{k:02d}_noisen.dat", f,
                   {"sv": s_n * np.ones(3) / abs(y) ** 2})
        write_grid(tmp_path / f"cycle_code32_{k:02d}_noiseh.dat", f,
                   {"sv": (s_n - 0.5 * s_tank) * np.ones(3) / abs(y) ** 2})
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda deck, run_dir: None)
    return tmp_path, s_tank


def test_cycle_noise_known_answers(cycle_run):
    run_dir, s_tank = cycle_run
    out = trim_bench.cycle_noise(32, sine_measurement(), s_tank, ENV, str(run_dir))
    # weighted by sin^2: <(3 + 2 sin^2) sin^2> / <sin^2> = 3 + 2 x 3/4 = 4.5 (unweighted: 4)
    assert out["noise_factor_cycle"] == pytest.approx(4.5, rel=1e-3)
    assert out["noise_factor_cycle_tail"] == pytest.approx(0.5, rel=1e-3)
    deck = (run_dir / "cycle_code32.sp").read_text()
    assert deck.count("noise v(tp, tn)") == 24
    assert deck.count("alter RDT = 10g") == 12 and deck.count("alter RDT = 10m") == 12


def test_cycle_noise_missing_file_fails(cycle_run):
    run_dir, s_tank = cycle_run
    (run_dir / "cycle_code32_07_noiseh.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        trim_bench.cycle_noise(32, sine_measurement(), s_tank, ENV, str(run_dir))


# ---- search on transients run in parallel

def tank_f(code, f0=2.161e9, ratio=1.407):
    """Frequency against code of a bank that adds capacitance linearly (tt-like band)."""
    return f0 / np.sqrt(1 + (ratio - 1) * code / 63)


class FakeRuns:
    """Transient stand-in: records the order of the runs and fails on chosen codes."""

    def __init__(self, f=tank_f, fail=()):
        self.f, self.fail, self.calls = f, set(fail), []

    def __call__(self, code):
        self.calls.append(code)
        if code in self.fail:
            raise MeasureError(f"code {code}: envelope not settled")
        osc = trim_bench.Oscillation(self.f(code), 1.4, 20, 0.0, 1e-8, 0.0, np.ones(20))
        return trim_bench.Measurement(osc, 1.5, 0.64, 0.64, 1.54)


@pytest.mark.parametrize("seed", [0, 1, 5])
@pytest.mark.parametrize("scale", [1.0, 0.98, 1.03, 0.90, 1.12])
def test_parallel_search_gives_the_sequential_result(seed, scale):
    fake = FakeRuns(f=lambda c: scale * tank_f(c))
    res, runs = trim_bench.trim_search(fake, seed)
    reference = trim_bench.search(lambda c: scale * tank_f(c), rng=np.random.default_rng(seed))
    assert (res.code, res.count, res.out_of_range) == (reference.code, reference.count,
                                                        reference.out_of_range)
    assert res.table == reference.table
    assert set(c for c, _, _ in res.table) <= set(runs)
    assert len(fake.calls) == len(set(fake.calls))          # no code run twice


def test_parallel_search_runs_fewer_rounds():
    fake = FakeRuns()
    res, runs = trim_bench.trim_search(fake, 0)
    assert fake.calls[:2] == list(trim_bench.FIRST_CODES)
    # at most two rounds more than half the search's own measurements, and few wasted runs
    assert len(runs) <= len(res.table) + 2


def test_parallel_search_with_one_worker_is_the_search_itself():
    fake = FakeRuns()
    res, _ = trim_bench.trim_search(fake, 3, workers=1)
    assert fake.calls == [c for c, _, _ in res.table]


def test_a_failed_run_on_the_path_fails_the_search():
    with pytest.raises(MeasureError, match="not settled"):
        trim_bench.trim_search(FakeRuns(fail={32}), 0)


def test_a_failed_run_off_the_path_is_ignored():
    # at 1.12 times the band code 32 runs high, so the speculative code 16 is never needed
    scaled = lambda c: 1.12 * tank_f(c)                        # noqa: E731
    res, runs = trim_bench.trim_search(FakeRuns(f=scaled, fail={16}), 0)
    reference = trim_bench.search(scaled, rng=np.random.default_rng(0))
    assert res.code == reference.code and 16 not in runs


# ---- transients

@pytest.fixture
def fake_transient(tmp_path, monkeypatch):
    """run_ngspice stand-in that writes a 45 ns record, steady or chirped by `drift` Hz across
    the last 20 cycles, with every vector that the deck writes."""
    state = {"drift": 0.0}

    def run(deck, run_dir):
        text = open(deck).read()
        words = re.search(r"^wrdata (.+)$", text, flags=re.M).group(1).split()
        t = np.arange(0, 45e-9, 4e-12)
        rate = state["drift"] / (20 / 2e9)
        vd = 1.4 * np.sin(2 * np.pi * (2e9 * t + 0.5 * rate * t * t))
        columns = {"vd": vd, "tp": 0.644 + vd / 2, "tn": 0.644 - vd / 2,
                   "vtop": np.full_like(t, 1.54)}
        columns.update({k: np.full_like(t, 0.5) for k in words[5:]})
        with open(os.path.join(run_dir, words[0]), "w") as f:
            f.write(" time " + " ".join(columns) + "\n")
            np.savetxt(f, np.column_stack([t] + list(columns.values())), fmt="% .12e")

    monkeypatch.setattr(trim_bench, "run_ngspice", run)
    return tmp_path, state


def test_trim_and_model_transients(fake_transient):
    run_dir, state = fake_transient
    m = trim_bench.transient(26, ENV, str(run_dir), trim=True)
    assert m.osc.f_hz == pytest.approx(2e9, rel=1e-5)
    deck = (run_dir / "tran_code26.sp").read_text()
    assert ".ic v(xvco.tp)=0.664 v(xvco.tn)=0.624" in deck
    assert f"tran 4p {trim_bench.STOP} 0 4p" in deck
    assert ".ic v(xvco.xcore." not in deck
    trim_bench.transient(26, ENV, str(run_dir))
    deck = (run_dir / "tran_code26.sp").read_text()
    assert ".ic v(xvco.tp)=0.7 v(xvco.tn)=0.66" in deck and "tran 4p 40n 0 4p" in deck


def test_probed_transient_records_the_off_bits_and_takes_the_plate_lines(fake_transient):
    run_dir, state = fake_transient
    m = trim_bench.transient(26, ENV, str(run_dir), ics=".ic v(xvco.xcore.u0_00a)=0.8",
                             probe=True, tag="settled1")
    deck = (run_dir / "settled1_code26.sp").read_text()
    assert ".ic v(xvco.xcore.u0_00a)=0.8" in deck
    # code 26 has bits 1, 3 and 4 on
    assert {"pa0", "pb0", "g2", "r5", "tpc", "tnc"} <= set(m.record)
    assert not {"pa1", "pa3", "pa4"} & set(m.record)
    assert "save xvco.tp xvco.tn xvco.vtop xvco.tpc" in deck


def test_trim_transient_fails_on_drift_and_model_transient_does_not(fake_transient):
    run_dir, state = fake_transient
    state["drift"] = 0.3e6
    with pytest.raises(MeasureError, match="frequency not settled"):
        trim_bench.transient(26, ENV, str(run_dir), trim=True)
    assert trim_bench.transient(26, ENV, str(run_dir)).osc.drift_hz == pytest.approx(0.3e6,
                                                                                       rel=0.05)
