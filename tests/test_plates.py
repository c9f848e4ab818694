# ------------------------------------------------------------------------------------------------
# test_plates.py        bank plate nets, probes and the settled-level balance
# ------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kasel import model_bench as mb  # noqa: E402
from kasel import plates  # noqa: E402
from kasel.measure import MeasureError, oscillation  # noqa: E402
from kasel.trim_bench import Measurement, fill  # noqa: E402


def extracted_core(short_bit=None, swap_mim=False):
    """Each bit's first unit carries the probe labels u<bit>_00a/b. In the drawing every other
    column is mirrored, so bit 1's probe A faces TN here."""
    lines = [".subckt kasel_core TP TN VTOP VBP G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS"]
    k = 0
    for b in range(6):
        for u in range(1 << b):
            if b == short_bit and u == 0:
                continue
            pa, pb = (f"u{b}_00a", f"u{b}_00b") if u == 0 else (f"net_a{b}_{u}", f"net_b{b}_{u}")
            lines.append(f"X{k} {pa} G{b} {pb} VSS sky130_fd_pr__nfet_01v8 "
                         f"ad=2.32 pd=16.58\n+ as=2.32 ps=16.58 w=8 l=0.15")
            a, t = ("TN", "TP") if (swap_mim and b == 2) or (b, u) == (1, 0) else ("TP", "TN")
            lines.append(f"X{k}a {pa} {a} sky130_fd_pr__cap_mim_m3_1 l=3.29 w=3.29")
            lines.append(f"X{k}b {pb} {t} sky130_fd_pr__cap_mim_m3_1 l=3.29 w=3.29")
            k += 1
    lines += ["X997 TP TN sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09",
              "X999 xtail_vnr xtail_vnr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1",
              "X998 VDD R0 net_a0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5",
              ".ends kasel_core", ".subckt kasel_buf TP TN VBP OUTP OUTN VDD VSS",
              "X0 a G0 b VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15", ".ends kasel_buf"]
    return "\n".join(lines) + "\n"


def schematic_core():
    lines = [".subckt kasel_core TP TN VTOP VBP G0 G1 G2 G3 G4 G5 R0 R1 R2 R3 R4 R5 VDD VSS"]
    for b in range(6):
        for u in range(1 << b):
            lines.append(f"XU{b}_{u:02d} TP TN G{b} R{b} U{b}_{u:02d}A U{b}_{u:02d}B VDD VSS "
                         "kasel_bank_unit")
    return "\n".join(lines + [".ends kasel_core"]) + "\n"


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


# ---- nets ------------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [extracted_core(), schematic_core()])
def test_bank_plates_and_sides(tmp_path, text):
    path = netlist(tmp_path, text)
    nets = plates.bank_plates(path)
    assert [len(nets[b]) for b in range(6)] == [2, 4, 8, 16, 32, 64]
    assert all(n.startswith(("net_a5", "net_b5", "u5_")) for n in nets[5])
    sides = plates.plate_sides(path, nets)
    assert sides.get("net_a3_5", sides.get("u3_05a")) == "a"
    assert sides.get("net_b3_5", sides.get("u3_05b")) == "b"
    assert sides["u1_00a"] == ("b" if "net_a3_5" in sides else "a")
    assert sorted(sides.values()).count("a") == 63


def test_plate_sides_follow_the_mim_not_the_name(tmp_path):
    path = netlist(tmp_path, extracted_core(swap_mim=True))
    sides = plates.plate_sides(path, plates.bank_plates(path))
    assert sides["u2_00a"] == "b" and sides["u2_00b"] == "a" and sides["net_a2_1"] == "b"
    assert sides["net_a1_1"] == "a"


def test_bank_plates_fail_on_a_missing_unit_or_core(tmp_path):
    path = netlist(tmp_path, extracted_core(short_bit=3))
    with pytest.raises(MeasureError, match="bit 3 has 14 plate nets"):
        plates.bank_plates(path)
    path = netlist(tmp_path, ".subckt kasel_buf A B\n.ends kasel_buf\n")
    with pytest.raises(MeasureError, match="no .subckt kasel_core"):
        plates.bank_plates(path)


def test_a_plate_with_no_mim_fails(tmp_path):
    text = extracted_core().replace("X9a net_a3_2 TP", "X9a net_a3_2 VSS")
    assert text != extracted_core()
    path = netlist(tmp_path, text)
    with pytest.raises(MeasureError, match="net_a3_2 has no MIM"):
        plates.plate_sides(path, plates.bank_plates(path))


def test_preset_starts_each_off_plate_at_its_probe_on_the_same_tank_node(tmp_path):
    path = netlist(tmp_path, extracted_core())
    nets = plates.bank_plates(path)
    sides = plates.plate_sides(path, nets)
    levels = {(b, s): 0.5 + 0.01 * b + (0.1 if s == "b" else 0) for b in range(6) for s in "ab"}
    lines = plates.preset(26, nets, sides, levels).splitlines()    # bits 1, 3 and 4 on
    assert len(lines) == 2 * (1 + 4 + 32)
    assert ".ic v(xvco.xcore.net_a5_7)=0.5500" in lines
    assert ".ic v(xvco.xcore.u0_00b)=0.6000" in lines
    assert not any("net_a1_" in x or "net_b3_" in x or "net_a4_" in x for x in lines)
    assert plates.preset(63, nets, sides, levels).startswith("*")
    # bit 1's probe A faces TN, so the plates on TP start at probe B's level
    lines = plates.preset(0, nets, sides, levels).splitlines()
    assert ".ic v(xvco.xcore.net_a1_1)=0.6100" in lines
    assert ".ic v(xvco.xcore.u1_00a)=0.5100" in lines


def test_preset_fails_when_both_probes_face_one_node(tmp_path):
    path = netlist(tmp_path, extracted_core())
    nets = plates.bank_plates(path)
    sides = dict(plates.plate_sides(path, nets), u4_00b="a")
    with pytest.raises(MeasureError, match="bit 4: its probed plates face the same tank node"):
        plates.preset(0, nets, sides, {(b, s): 0.5 for b in range(6) for s in "ab"})


def test_probes_cover_the_off_bits():
    f = plates.probes(26)
    names = f["WRITE"].split()
    assert names[:2] == ["tpc", "tnc"]
    assert {"pa0", "pb2", "g5", "r0"} <= set(names) and not {"pa1", "g3", "r4"} & set(names)
    assert "xvco.xcore.u5_00b" in f["SAVE"].split()
    assert "let pb5 = v(xvco.xcore.u5_00b)" in f["LETS"].splitlines()


# ---- balance ---------------------------------------------------------------------------------

def test_root_of_a_falling_current():
    s = np.linspace(-0.5, 0.9, 281)
    assert plates.root(s, 2e-6 * (0.237 - s), "x") == pytest.approx(0.237, abs=1e-9)
    assert plates.root(s, 5e-9 * np.expm1(-(s + 0.1) / 0.04), "x") == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("current", [lambda s: 2e-6 * (s - 0.2),      # rising: wrong sign
                                     lambda s: 1e-6 + 0 * s,           # no crossing
                                     lambda s: 1e-6 * np.cos(20 * s)])  # several
def test_root_fails_unless_the_current_falls_through_zero_once(current):
    s = np.linspace(-0.5, 0.9, 281)
    with pytest.raises(MeasureError, match="does not fall through zero once"):
        plates.root(s, current(s), "x")


def balance_file(tmp_path, code, roots, drop=None):
    s = np.arange(plates.SHIFT[0], plates.SHIFT[1] + 1e-9, plates.SHIFT_STEP)
    cols = {f"i{side}{b}": 1e-6 * (roots[(b, side)] - s) for b in plates.off_bits(code)
            for side in plates.SIDES}
    cols.pop(drop, None)
    path = tmp_path / "balance.dat"
    with open(path, "w") as f:
        f.write(" v-sweep " + " ".join(cols) + "\n")
        np.savetxt(f, np.column_stack([s] + list(cols.values())), fmt="% .9e")
    return str(path)


def test_read_balance_gives_each_plates_root(tmp_path):
    roots = {(b, s): 0.01 * b + (0.3 if s == "a" else -0.2) for b in range(6) for s in "ab"}
    got = plates.read_balance(balance_file(tmp_path, 32, roots), 32)
    assert sorted(got) == [(b, s) for b in range(5) for s in "ab"]
    assert all(got[k] == pytest.approx(roots[k], abs=1e-6) for k in got)


def test_read_balance_fails_on_a_missing_plate_or_garbled_file(tmp_path):
    roots = {(b, s): 0.1 for b in range(6) for s in "ab"}
    with pytest.raises(MeasureError, match="ib3 missing"):
        plates.read_balance(balance_file(tmp_path, 0, roots, drop="ib3"), 0)
    path = tmp_path / "garbled.dat"
    path.write_text(" v-sweep ia0\n 0.0 1e-6 2\n")
    with pytest.raises(MeasureError):
        plates.read_balance(str(path), 62)


def cycle_record(code, f=2e9, t_end=40e-9):
    t = np.arange(0, t_end, 4e-12)
    w = 2 * np.pi * f * t
    rec = {"time": t, "vd": 1.4 * np.sin(w), "tpc": 0.65 + 0.7 * np.sin(w),
           "tnc": 0.65 - 0.7 * np.sin(w)}
    for b in plates.off_bits(code):
        rec.update({f"pa{b}": 0.5 + 0.01 * b + 0.45 * np.sin(w),
                    f"pb{b}": 0.52 + 0.01 * b - 0.45 * np.sin(w),
                    f"g{b}": np.zeros_like(t), f"r{b}": np.full_like(t, 0.8)})
    return rec


def test_balance_deck_holds_one_cycle(tmp_path):
    rec = cycle_record(60)                                   # bits 0 and 1 off
    f = plates.balance_deck(rec, 39.5e-9, 0.5e-9, 60, "/h.spice", "/root")
    units = f["UNITS"].splitlines()
    assert len(units) == 2 * plates.INSTANTS * 9
    va = [float(x.split()[3]) for x in units if x.startswith("VA1_")]
    assert len(va) == plates.INSTANTS
    assert np.mean(va) == pytest.approx(0.51, abs=1e-3)       # bit 1's A plate, whole cycle
    assert max(va) - min(va) == pytest.approx(0.9, abs=1e-3)
    assert "XU0_000 tp0_000 tn0_000 g0_000 r0_000 a0_000 b0_000 vddu 0 kasel_bank_unit" in units
    assert f["WRITE"].split() == ["ia0", "ib0", "ia1", "ib1"]
    out = tmp_path / "balance.sp"
    fill("benches/plate_balance.sp", str(out), dict(f, OUT="balance.dat"))
    assert "dc VSHIFT -0.5 0.9 0.005" in out.read_text()


def test_balance_deck_needs_the_whole_cycle():
    with pytest.raises(MeasureError, match="does not hold the cycle"):
        plates.balance_deck(cycle_record(0), 0.3e-9, 0.5e-9, 0, "/h", "/r")


# ---- the settled transient (model bench) -------------------------------------------------------

@pytest.fixture
def settle(monkeypatch, tmp_path):
    """A plant whose plates keep `kept` of a start and settle `offset` V above where they start
    from the operating point; model_bench.settled is run against it."""
    state = {"kept": 0.6, "offset": 0.29, "runs": 0, "start": None}

    def measure(level):
        rec = cycle_record(0)
        for b in range(6):
            for s in "ab":
                rec[f"p{s}{b}"] = rec[f"p{s}{b}"] - np.mean(rec[f"p{s}{b}"]) + level
        return Measurement(oscillation(rec["time"], rec["vd"]), 1.4, 0.65, 0.65, 1.5, rec)

    def transient(code, env, run_dir, ics=None, probe=False, tag="tran"):
        state["runs"] += 1
        state["start"] = float(ics.splitlines()[0].split("=")[-1])
        return measure(0.4 + state["kept"] * (state["start"] - 0.4))

    def balance(meas, code, env, run_dir, name):
        level = float(np.mean(meas.record["pa0"]))
        return {(b, s): 0.4 + state["offset"] - level for b in range(6) for s in "ab"}

    monkeypatch.setattr(mb, "transient", transient)
    monkeypatch.setattr(mb, "balance", balance)
    path = netlist(tmp_path, extracted_core())
    nets = plates.bank_plates(path)
    sides = plates.plate_sides(path, nets)
    run = lambda: mb.settled(0, measure(0.4), {}, str(tmp_path), nets, sides)  # noqa: E731
    return state, run


def test_settled_refines_a_start_that_the_plates_only_partly_keep(settle):
    state, run = settle
    meas, first, runs = run()
    assert first == pytest.approx(0.29, abs=1e-3)
    assert runs == 2 and state["runs"] == 2
    assert np.mean(meas.record["pa3"]) == pytest.approx(0.69, abs=mb.PLATE_TOL)


def test_settled_makes_no_run_when_the_plates_are_settled(settle):
    state, run = settle
    state["offset"] = 0.004
    meas, first, runs = run()
    assert runs == 0 and state["runs"] == 0 and first == pytest.approx(0.004, abs=1e-4)


def test_settled_fails_when_the_plates_do_not_follow(settle):
    state, run = settle
    state["kept"] = 0.0
    with pytest.raises(MeasureError, match="still 0.290 V from their settled level"):
        run()
