"""The switched MIM bank netlist: the committed spice/kasel_bank.spice is the generator's output,
the bits hold 1, 2, 4, 8, 16, 32 unit cells, no own sub-circuit is called with m=, and every MOS
carries ad, as, pd and ps. The checks themselves are tried on small bad netlists first."""
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GEN = ROOT / "spice" / "gen_bank.py"
UNIT = ROOT / "spice" / "kasel_bank_unit.spice"
BANK = ROOT / "spice" / "kasel_bank.spice"

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def load_gen():
    spec = importlib.util.spec_from_file_location("gen_bank", GEN)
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


def units_per_bit(text):
    body = instances(text).get("kasel_bank")
    if body is None:
        raise ValueError("no kasel_bank sub-circuit")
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
    text = gen.generate()
    one_less = text.replace("XU5_31 TP TN G5 RAIL5 VDD VSS kasel_bank_unit\n", "")
    assert one_less != text
    assert units_per_bit(one_less) == [1, 2, 4, 8, 16, 31]


# ---- the committed bank ----

def test_committed_netlist_is_generator_output():
    gen = load_gen()
    assert BANK.read_text() == gen.generate(), "run: python3 spice/gen_bank.py"


def test_generated_header_and_hand_written_part():
    text = BANK.read_text()
    head = text.split("\n")[:3]
    assert "GENERATED" in head[1] and "python3 spice/gen_bank.py" in head[1]
    unit = UNIT.read_text().rstrip("\n")
    assert unit in text


def test_unit_counts_per_bit():
    assert units_per_bit(BANK.read_text()) == [1, 2, 4, 8, 16, 32]


def test_unit_cells_are_identical():
    body = instances(BANK.read_text())["kasel_bank"]
    units = [(n, p) for _name, n, m, p in body if m == "kasel_bank_unit"]
    assert len(units) == 63
    assert all(p == {} for _n, p in units)


def test_no_m_on_own_subcircuits():
    text = BANK.read_text()
    assert m_on_own(text) == []
    assert not re.search(r"\bm\s*=", "\n".join(logical_lines(text)), flags=re.I)


def test_every_mos_has_junction_areas():
    text = BANK.read_text()
    n_mos = sum(1 for body in instances(text).values() for i in body if i[2] in MOS_MODELS)
    assert n_mos > 0
    assert mos_missing_junctions(text) == []


def test_fixed_mim_is_one_constant():
    gen = load_gen()
    assert gen.fix_count(0.30) == 30
    assert gen.fix_count(0.0) == 0
    text = gen.generate(c_fix_pf=0.15)
    body = instances(text)["kasel_bank"]
    fixed = [i for i in body if i[2] == MIM_MODEL]
    assert len(fixed) == gen.fix_count(0.15) == 15
    # bottom plates alternate between the tank nodes
    assert sum(1 for i in fixed if i[1][1] == "TP") in (7, 8)
    with pytest.raises(ValueError):
        gen.fix_count(-0.1)
