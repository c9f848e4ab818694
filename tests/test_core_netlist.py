# ------------------------------------------------------------------------------------------------
# test_core_netlist.py    the generated core netlists and every block's devices
# ------------------------------------------------------------------------------------------------
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GEN = ROOT / "spice" / "gen_core.py"
UNIT = ROOT / "spice" / "kasel_bank_unit.spice"
BANK = ROOT / "spice" / "kasel_core.spice"
OPEN = ROOT / "spice" / "kasel_core_open.spice"
BLOCKS = sorted((ROOT / "spice").glob("kasel_*.spice"))

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def load_gen():
    spec = importlib.util.spec_from_file_location("gen_core", GEN)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments and blanks dropped."""
    out = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def instances(text):
    """(name, nodes, model, params) for every X line; an X line with no model is an error."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
            subckts[current] = []
        elif low.startswith(".ends"):
            current = None
        elif line[0] in "xX":
            toks = line.split()
            pos = [t for t in toks[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
            if len(pos) < 2:
                raise ValueError(f"unparsed instance line: {line}")
            subckts.setdefault(current, []).append((toks[0], pos[:-1], pos[-1], params))
        elif line[0] in "mM":
            raise ValueError(f"bare MOS line (kit devices are sub-circuits): {line}")
    return subckts


def own_subckt_names(text):
    return {line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt")}


def m_on_own(text):
    own = own_subckt_names(text)
    bad = []
    for body in instances(text).values():
        for name, _nodes, model, params in body:
            if model in own and any(k.lower() in ("m", "mult") for k in params):
                bad.append(name)
    return bad


def mos_missing_junctions(text):
    bad = []
    for body in instances(text).values():
        for name, _nodes, model, params in body:
            if model in MOS_MODELS:
                missing = [k for k in ("ad", "as", "pd", "ps") if k not in params]
                if missing:
                    bad.append((name, missing))
    return bad


def units_per_bit(text, top="kasel_core"):
    body = instances(text).get(top)
    if body is None:
        raise ValueError(f"no {top} sub-circuit")
    counts = {}
    for _name, nodes, model, _params in body:
        if model == "kasel_bank_unit":
            gate = nodes[2]
            m = re.fullmatch(r"G(\d)", gate)
            if not m:
                raise ValueError(f"unit cell on an unknown gate net {gate}")
            counts[int(m.group(1))] = counts.get(int(m.group(1)), 0) + 1
    return [counts.get(b, 0) for b in range(6)]


# ---- the checks on small netlists with a known answer ----

BAD = """.subckt cellx a b
XM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58
.ends cellx
.subckt top a b
X1 a b cellx m=2
X2 a b cellx
.ends top
"""


def test_checks_catch_m_and_missing_junctions():
    assert m_on_own(BAD) == ["X1"]
    assert mos_missing_junctions(BAD) == [("XM1", ["ps"])]


def test_checks_catch_continued_lines():
    text = BAD.replace("pd=2.58", "pd=2.58\n+ ps=2.58")
    assert mos_missing_junctions(text) == []


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        instances(".subckt t a\nX1\n.ends t\n")
    with pytest.raises(ValueError):
        units_per_bit(".subckt other a\n.ends other\n")
    with pytest.raises(ValueError):
        logical_lines("+ w=1\n")


def test_unit_count_check_sees_a_wrong_weight():
    gen = load_gen()
    text = gen.generate_core()
    one_less = text.replace("XU5_31 TP TN G5 R5 U5_31A U5_31B VDD VSS kasel_bank_unit\n", "")
    assert one_less != text
    assert units_per_bit(one_less) == [1, 2, 4, 8, 16, 31]


# ---- the committed bank ----

def test_committed_netlists_are_generator_output():
    gen = load_gen()
    assert BANK.read_text() == gen.generate_core(), "run: python3 spice/gen_core.py"
    assert OPEN.read_text() == gen.generate_open(), "run: python3 spice/gen_core.py"


def test_generated_header_and_hand_written_part():
    for f in (BANK, OPEN):
        head = f.read_text().split("\n")[:5]
        assert "GENERATED" in head[3] and "python3 spice/gen_core.py" in head[3]
    for name in ("kasel_gm.spice", "kasel_tail.spice", "kasel_bank_unit.spice"):
        assert (ROOT / "spice" / name).read_text().rstrip("\n") in BANK.read_text()


def test_unit_counts_per_bit():
    assert units_per_bit(BANK.read_text()) == [1, 2, 4, 8, 16, 32]
    assert units_per_bit(OPEN.read_text(), "kasel_core_open") == [1, 2, 4, 8, 16, 32]


def test_open_core_differs_only_in_the_cross_coupling():
    closed = instances(BANK.read_text())["kasel_core"]
    opened = instances(OPEN.read_text())["kasel_core_open"]
    assert len(closed) == len(opened)
    diff = [(a, b) for a, b in zip(closed, opened) if a != b]
    assert [a[0] for a, _b in diff] == ["XGM"]
    assert diff[0][0][1][2:6] == ["TN", "TP", "TN", "TP"]
    assert diff[0][1][1][2:6] == ["NGP", "NGN", "CFP", "CFN"]


def test_unit_cells_are_identical():
    body = instances(BANK.read_text())["kasel_core"]
    units = [(n, p) for _name, n, m, p in body if m == "kasel_bank_unit"]
    assert len(units) == 63
    assert all(p == {} for _n, p in units)


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_no_m_on_own_subcircuits(path):
    text = path.read_text()
    assert m_on_own(text) == []
    assert not re.search(r"\bm\s*=", "\n".join(logical_lines(text)), flags=re.I)


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_every_mos_has_junction_areas(path):
    text = path.read_text()
    assert mos_missing_junctions(text) == []


def test_blocks_hold_transistors():
    n_mos = sum(1 for p in BLOCKS for body in instances(p.read_text()).values()
                for i in body if i[2] in MOS_MODELS)
    assert n_mos > 50


def test_fixed_mim_is_one_constant():
    gen = load_gen()
    assert gen.fix_count(0.30) == 30
    assert gen.fix_count(0.0) == 0
    text = gen.generate_core(c_fix_pf=0.15)
    body = instances(text)["kasel_core"]
    fixed = [i for i in body if i[2] == MIM_MODEL]
    assert len(fixed) == gen.fix_count(0.15) == 15
    # bottom plates alternate between the tank nodes
    assert sum(1 for i in fixed if i[1][1] == "TP") in (7, 8)
    with pytest.raises(ValueError):
        gen.fix_count(-0.1)
