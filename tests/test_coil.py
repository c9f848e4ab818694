# ------------------------------------------------------------------------------------------------
# test_coil.py      coil generator
# ------------------------------------------------------------------------------------------------
"""The coil generator: shunt split and RC relation, L by hand, the committed netlist, bad
geometry, and ngspice on the generated subcircuit with the kit's metal-5 resistor."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kasel import coil  # noqa: E402

GEOMETRY = ROOT / "kasel" / "coil_geometry.toml"
NETLIST = ROOT / "spice" / "kasel_coil.spice"
EPS0 = 8.8541878128e-12

# Hand case: square, d_out 100 um, w 10 um, s 2 um, 2 turns; oxide 5 um (eps_r 3.9), underpass
# gap 0.5 um; substrate 10 ohm cm = 0.1 ohm m, eps_r 11.9, 100 um thick; metal 1.26 um thick,
# 27.5 mOhm/sq.
#   d_in  = 100 - 2*2*10 - 2*1*2 = 56 um,  d_avg = 78 um,  fill = 44/156 = 0.282051
#   L     = mu0 n^2 d_avg c1/2 (ln(c2/fill) + c3 fill + c4 fill^2),
#           square: c1..c4 = 1.27, 2.07, 0.18, 0.13
#         = 1.256637e-6 * 4 * 78e-6 * 0.635 * (1.993215 + 0.050769 + 0.010342)
#         = 2.489649e-10 * 2.054326                                      = 5.114552e-10 H
#   len   = n * 4 * d_avg = 624 um;  area = len * w = 6240 um2 = 6.24e-9 m2
#   Cox   = 3.9 eps0 area / 5 um    = 3.453133e-11 * 6.24e-9 / 5e-6     = 4.309510e-14 F
#   Csub  = 11.9 eps0 area / 100 um = 1.053648e-10 * 6.24e-9 / 1e-4     = 6.574766e-15 F
#   Rsub  = 0.1 * 100e-6 / 6.24e-9                                      = 1602.564 ohm
#   each side: Cox/2 = 2.154755e-14 F, Csub/2 = 3.287383e-15 F, 2 Rsub = 3205.128 ohm,
#   2 Rsub * Csub/2 = rho eps_r eps0 = 0.1 * 1.053648e-10 = 1.053648e-11 s
#   CL    = (ceil(2) - 1) * (10 um)^2 * 3.9 eps0 / 0.5 um                = 6.906266e-15 F
#   skin: rho_m = 0.0275 * 1.26e-6 = 3.465e-8 ohm m; delta = sqrt(rho_m / (pi 2e9 mu0))
#         = 2.094868 um; t/delta = 0.601470; t_eff = delta (1 - exp(-0.601470)) = 0.946869 um;
#         R_AC/R_DC = 1.26 / 0.946869 = 1.330702, so the resistor's l = 624 * 1.330702 = 830.3579 um
# A factor of 2 on Cox/2, Csub/2 or 2 Rsub is a 50 % or 100 % error on that element; the RC
# check alone would miss the pair (Rsub, Csub) written unsplit, the absolute values do not.
HAND = """
[geometry]
shape = "square"
d_out_um = 100.0
width_um = 10.0
spacing_um = 2.0
turns = 2
[metal]
thickness_um = 1.26
sheet_ohm = 0.0275
width_offset_um = -0.09
[oxide]
height_um = 5.0
underpass_gap_um = 0.5
eps_r = 3.9
[substrate]
rho_ohm_cm = 10.0
eps_r = 11.9
thickness_um = 100.0
[model]
frequency_hz = 2.0e9
"""
HAND_VALUES = {"L1": 5.114552e-10, "CL": 6.906266e-15,
               "COXP": 2.154755e-14, "COXN": 2.154755e-14,
               "CSUBP": 3.287383e-15, "CSUBN": 3.287383e-15,
               "RSUBP": 3205.128, "RSUBN": 3205.128}
HAND_TAU = 1.053648e-11
HAND_RL = {"w": 10.0, "l": 830.3579}


def elements_of(text):
    """Element name -> value (RL -> its w and l) from a kasel_coil netlist; every line is read."""
    out = {}
    body = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert body[0] == ".subckt kasel_coil TP TN VSS" and body[-1].startswith(".ends")
    for ln in body[1:-1]:
        f = ln.split()
        if f[0] == "RL":
            assert f[1:4] == ["TP", "NMID", "sky130_fd_pr__res_generic_m5"], ln
            out["RL"] = dict(kv.split("=") for kv in f[4:])
            out["RL"] = {k: float(x) for k, x in out["RL"].items()}
        else:
            assert len(f) == 4, ln
            out[f[0]] = float(f[3])
    return out


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "kasel.coil", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_rc_relation_each_side():
    """Committed netlist: Rsub' x Csub' = rho eps_r eps0 on each side, and the sides equal."""
    sub = tomllib.loads(GEOMETRY.read_text())["substrate"]
    tau = sub["rho_ohm_cm"] * 1e-2 * sub["eps_r"] * EPS0
    e = elements_of(NETLIST.read_text())
    for side in "PN":
        assert e[f"RSUB{side}"] * e[f"CSUB{side}"] == pytest.approx(tau, rel=1e-5)
    assert (e["COXP"], e["RSUBP"], e["CSUBP"]) == (e["COXN"], e["RSUBN"], e["CSUBN"])


def test_split_and_inductance_by_hand():
    e = elements_of(coil.render(coil.read_geometry(HAND)))
    for name, value in HAND_VALUES.items():
        assert e[name] == pytest.approx(value, rel=2e-6), name
    for side in "PN":
        assert e[f"RSUB{side}"] * e[f"CSUB{side}"] == pytest.approx(HAND_TAU, rel=2e-6)
    assert e["RL"]["w"] == HAND_RL["w"]
    assert e["RL"]["l"] == pytest.approx(HAND_RL["l"], abs=2e-4)


def test_header_figures_agree_with_rc():
    text = NETLIST.read_text()
    side = re.search(r"Rsub' x Csub'\s+(\S+) s", text).group(1)
    kit = re.search(r"rho x eps_r x eps_0\s+(\S+) s", text).group(1)
    assert float(side) == pytest.approx(float(kit), rel=1e-5)


def test_committed_equals_regenerated(tmp_path):
    r = run_cli(GEOMETRY, "-o", NETLIST, "--check")
    assert r.returncode == 0, r.stderr
    assert NETLIST.read_text() == coil.render(coil.read_geometry(GEOMETRY.read_text()))
    edited = tmp_path / "kasel_coil.spice"
    edited.write_text(NETLIST.read_text().replace("CL TP TN", "CL TP  TN"))
    r = run_cli(GEOMETRY, "-o", edited, "--check")
    assert r.returncode == 1 and "differs" in r.stderr
    r = run_cli(GEOMETRY, "-o", tmp_path / "absent.spice", "--check")
    assert r.returncode != 0 and "error" in r.stderr


def test_generation_is_deterministic(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    assert run_cli(GEOMETRY, "-o", a).returncode == 0
    assert run_cli(GEOMETRY, "-o", b).returncode == 0
    assert a.read_bytes() == b.read_bytes() == NETLIST.read_bytes()


BAD = {
    "negative_d_out": ("d_out_um = 100.0", "d_out_um = -100.0"),
    "zero_width": ("width_um = 10.0", "width_um = 0.0"),
    "negative_spacing": ("spacing_um = 2.0", "spacing_um = -2.0"),
    "below_m5_rule": ("width_um = 10.0", "width_um = 1.0"),
    "turns_do_not_fit": ("turns = 2", "turns = 5"),
    "zero_turns": ("turns = 2", "turns = 0"),
    "missing_field": ("turns = 2\n", ""),
    "missing_section": ("[model]\nfrequency_hz = 2.0e9\n", ""),
    "unknown_field": ("turns = 2", "turns = 2\ncolor = 1"),
    "unknown_section": ("[model]", "[extra]\nx = 1\n[model]"),
    "non_number": ("width_um = 10.0", 'width_um = "ten"'),
    "boolean": ("width_um = 10.0", "width_um = true"),
    "infinite": ("d_out_um = 100.0", "d_out_um = inf"),
    "nan": ("d_out_um = 100.0", "d_out_um = nan"),
    "unknown_shape": ('shape = "square"', 'shape = "circle"'),
    "negative_rho": ("rho_ohm_cm = 10.0", "rho_ohm_cm = -10.0"),
    "not_toml": ("turns = 2", "turns = = 2"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_geometry_writes_nothing(tmp_path, case):
    old, new = BAD[case]
    assert old in HAND
    geo = tmp_path / "bad.toml"
    geo.write_text(HAND.replace(old, new))
    out = tmp_path / "out.spice"
    r = run_cli(geo, "-o", out)
    assert r.returncode != 0
    assert "error" in r.stderr
    assert not out.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bad.toml"]   # no partial file either
    kept = tmp_path / "kept.spice"
    kept.write_text("previous\n")
    assert run_cli(geo, "-o", kept).returncode != 0
    assert kept.read_text() == "previous\n"
    with pytest.raises(coil.GeometryError):
        coil.read_geometry(HAND.replace(old, new))


def test_ngspice_tt_27c_l_and_q(tmp_path):
    """ngspice, kit models at tt, 27 C: L = Im(Z)/w and Q = Im(Z)/Re(Z) at 2.0 GHz, TP-TN with
    VSS grounded, against the targets (4.70 nH within 1 %, 8.0 within 0.2) and against the
    generator's own figures (which take RL from the kit's rsh and electrical width)."""
    pdk = os.environ.get("PDK_ROOT")
    ngspice = shutil.which("ngspice")
    if not pdk or not ngspice:
        pytest.fail(f"needs ngspice on PATH and $PDK_ROOT (ngspice {ngspice}, PDK_ROOT {pdk})")
    lib = pathlib.Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"kit model library missing: {lib}")
    deck = tmp_path / "coil_z.spice"
    deck.write_text(f"""* kasel_coil differential impedance at 2.0 GHz
.lib {lib} tt
.include {NETLIST}
.temp 27
X1 TP TN 0 kasel_coil
* balanced drive, 1 V differential: by symmetry the same Z as a floating source with VSS grounded
VP TP 0 dc 0 ac 0.5
VN TN 0 dc 0 ac 0.5 180
.control
set num_threads=1
ac lin 1 2e9 2e9
let z = (v(tp) - v(tn)) / (-i(vp))
let zre = real(z)
let zim = imag(z)
print zre zim
.endc
.end
""")
    r = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"\berror\b", log, re.IGNORECASE), log
    got = {k: float(x) for k, x in re.findall(r"^(zre|zim)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert set(got) == {"zre", "zim"}, log
    assert all(math.isfinite(x) for x in got.values()), log
    w = 2 * math.pi * 2.0e9
    l_nh, q = got["zim"] / w * 1e9, got["zim"] / got["zre"]
    assert l_nh == pytest.approx(4.70, rel=0.01), log
    assert q == pytest.approx(8.0, abs=0.2), log
    _, _, fig = coil.figures(coil.read_geometry(GEOMETRY.read_text()))
    assert l_nh == pytest.approx(fig["L_f"] * 1e9, rel=1e-3)
    assert q == pytest.approx(fig["Q"], rel=2e-3)
