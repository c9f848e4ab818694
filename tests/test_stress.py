# ------------------------------------------------------------------------------------------------
# test_stress.py    device terminal pairs and their worst voltages
# ------------------------------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kasel.measure import MeasureError  # noqa: E402
from kasel.stress import flatten, macro_pairs, nets_of, read_subckts, worst_pair  # noqa: E402


@pytest.fixture(scope="module")
def pairs():
    return macro_pairs()


# ---- pairs from the netlists

def test_known_pairs_of_the_macro(pairs):
    # switch gate to body, bias device gate to rail, NMOS drain to gate, tail source to drain
    for p in [("0", "xvco.g5"), ("vdd", "xvco.r0"), ("xvco.tn", "xvco.tp"), ("vdd", "xvco.vtop"),
              ("iref", "vdd"), ("vdd", "xvco.xbuf.gb1"), ("xvco.g5", "xvco.xctl.xdrv5.gn"),
              ("vdd", "xvco.xdecap.vx"), ("xvco.tp", "xvco.xcoil.nmid")]:
        assert p in pairs, p


def test_only_labelled_nets_inside_the_core(pairs):
    inside = {n for n in nets_of(pairs) if "xcore" in n}
    assert inside == ({f"xvco.xcore.u{b}_00{p}" for b in range(6) for p in "ab"}
                      | {"xvco.xcore.vg", "xvco.xcore.xtail_vnr", "xvco.xcore.xgm_gp1",
                         "xvco.xcore.xgm_gp2"})
    # switch across the plates, its gate bus, the clamp's rail, the plate's bottom on the tank
    for p in [("xvco.xcore.u5_00a", "xvco.xcore.u5_00b"), ("xvco.g5", "xvco.xcore.u5_00a"),
              ("xvco.r0", "xvco.xcore.u0_00b"), ("xvco.tpc", "xvco.xcore.u3_00a")]:
        assert p in pairs, p
    # a bit's on-state plate pull-down joins its G and R buses
    assert ("xvco.g0", "xvco.r0") in pairs


def test_inner_nets_under_their_extracted_names(pairs):
    # PMOS gate to its body and drain, gate bias device from gate to V_G, the V_G sink's gate
    for p in [("xvco.vtop", "xvco.xcore.xgm_gp1"), ("xvco.tnc", "xvco.xcore.xgm_gp2"),
              ("xvco.xcore.vg", "xvco.xcore.xgm_gp1"), ("0", "xvco.xcore.xtail_vnr")]:
        assert p in pairs, p
    assert not any("xgm.gp" in n or "xtail.vnr" in n for n in nets_of(pairs))


def test_nested_instances_are_flattened(tmp_path):
    (tmp_path / "a.spice").write_text(
        ".subckt inner A B VSS\n"
        "XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "XC1 G B sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
        ".ends\n"
        ".subckt outer P Q VSS\n"
        "XI P N VSS inner\n"
        "XJ N Q VSS inner\n"
        ".ends\n")
    sub = read_subckts([tmp_path / "a.spice"])
    devices = flatten(sub, "outer", {"P": "p", "Q": "q", "VSS": "0"}, "x1")
    assert devices == [("x1.xi.xm1", ["p", "x1.xi.g", "0", "0"]),
                       ("x1.xi.xc1", ["x1.xi.g", "x1.n"]),
                       ("x1.xj.xm1", ["x1.n", "x1.xj.g", "0", "0"]),
                       ("x1.xj.xc1", ["x1.xj.g", "q"])]


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        macro_pairs(str(tmp_path))


@pytest.mark.parametrize("deck", ["benches/tran.sp", "benches/codestep.sp"])
def test_decks_record_every_judged_net(deck, pairs):
    text = (ROOT / deck).read_text().replace("\n+", " ")
    saved = re.search(r"^save (.*)$", text, flags=re.M).group(1).split()
    written = re.search(r"^wrdata \S+ (.*)$", text, flags=re.M).group(1).split()
    assert set(nets_of(pairs)) <= set(saved)
    assert set(nets_of(pairs)) <= set(written)


# ---- worst pair

PAIRS = [("0", "a"), ("a", "b")]


def rec(a, b, rail):
    t = np.arange(5) * 1e-9
    return {"time": t, "a": np.asarray(a, float), "b": np.asarray(b, float),
            "vdd": np.asarray(rail, float)}


def test_worst_pair_in_both_orders():
    one = rec([0, 1.0, 1.2, 1.0, 0], [0, -0.5, -0.5, 0, 0], [1.8] * 5)
    assert worst_pair(one, PAIRS, (0, 4e-9)) == (pytest.approx(1.7), ("a", "b"))
    two = rec([0, 1.0, 1.9, 1.0, 0], [0, 0.5, 0.5, 0, 0], [1.8] * 5)
    assert worst_pair(two, PAIRS, (0, 4e-9)) == (pytest.approx(1.9), ("0", "a"))


def test_worst_pair_keeps_to_its_window():
    r = rec([0, 1.0, 1.2, 2.5, 0], [0] * 5, [1.8] * 5)
    assert worst_pair(r, PAIRS, (0, 2.5e-9))[0] == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="fewer than two"):
        worst_pair(r, PAIRS, (1.5e-9, 1.8e-9))


def test_excess_over_the_instantaneous_rail_and_its_sign():
    # a at 1.0 V while the rail ramps through 0.9 V: 0.1 V over it; a below the rail: negative
    r = rec([0, 1.0, 1.2, 1.3, 1.3], [0, 0.9, 1.0, 1.3, 1.3], [0, 0.9, 1.6, 1.8, 1.8])
    value, pair = worst_pair(r, PAIRS, (0, 4e-9), rail="vdd")
    assert (value, pair) == (pytest.approx(0.1), ("0", "a"))
    low = rec([0, 0.5, 0.5, 0.5, 0.5], [0] * 5, [1.8] * 5)
    assert worst_pair(low, PAIRS, (1e-9, 4e-9), rail="vdd")[0] == pytest.approx(-1.3)


def test_missing_net_or_rail_raises():
    r = rec([0] * 5, [0] * 5, [1.8] * 5)
    with pytest.raises(MeasureError, match="missing"):
        worst_pair(r, [("a", "c")], (0, 4e-9))
    del r["vdd"]
    with pytest.raises(MeasureError, match="rail"):
        worst_pair(r, PAIRS, (0, 4e-9), rail="vdd")
