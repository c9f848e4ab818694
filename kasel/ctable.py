# ------------------------------------------------------------------------------------------------
# ctable.py         tank capacitance by contributor, from a sign-off run
# ------------------------------------------------------------------------------------------------
"""python3 -m kasel.ctable build/signoff/kasel/spec

Reads the model bench's folders of one `signoff run` at slow_cold and fast_hot and prints the
differential tank capacitance at codes 0 and 63 by contributor, with the margin to the band's
own rows."""
import os
import re
import subprocess
import sys

import numpy as np

from kasel.measure import MeasureError, read_text, read_wrdata, require

CORNERS = ("slow_cold", "fast_hot")
F_CODE0_MIN = 2.04e9            # own row model_code0_lowest
F_CODE63_MAX = 1.96e9           # own row model_code63_highest
L_SPREAD = 0.03                 # the coil's current-sheet L
F_AC = 2.0e9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = ("L_H", "RL_OHM", "C_COIL_F", "C_FIX_F", "C_HARM_F", "K_BANK") + tuple(
    f"C{i}_F" for i in range(6))
TANK = ("TP", "TN")
FIXED_MIM_UM = 2.09
TOP_WIRE_F = 8e-15              # spice/kasel_vco.spice: CWTP and CWTN, each side to VSS


def model_parameters(log):
    text = read_text(log)
    p = {}
    for m in re.finditer(r"^model: (\w+)\s+= (\S+)$", text, re.M):
        p[m[1]] = float(m[2])
    require(p, PARAMS, log)
    return p


def core_lines(cells):
    """Element lines of the extracted kasel_core in a run's cells.spice."""
    text = read_text(cells)
    m = re.search(r"^\.subckt kasel_core (.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise MeasureError(f"{cells}: no kasel_core")
    return m[1].splitlines()[1:]


def value(word):
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", word)
    if not m:
        raise MeasureError(f"{word!r} is not a value")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    unit = m[2].lower()[:1]
    if unit not in scale:
        raise MeasureError(f"{word!r}: unit not read")
    return float(m[1]) * scale[unit]


def wiring(lines):
    """Differential equivalent of the extracted parasitic capacitors on TP and TN: TP-TN in full,
    and each other net, taken as AC ground, as its TP and TN capacitors in series."""
    to = {"TP": {}, "TN": {}}
    across = 0.0
    for line in lines:
        if not line.startswith("C"):
            continue
        w = line.split()
        a, b, c = w[1], w[2], value(w[3])
        if {a, b} == set(TANK):
            across += c
        elif a in TANK or b in TANK:
            side, other = (a, b) if a in TANK else (b, a)
            to[side][other] = to[side].get(other, 0.0) + c
    total = across
    for net in set(to["TP"]) | set(to["TN"]):
        cp, cn = to["TP"].get(net, 0.0), to["TN"].get(net, 0.0)
        if cp + cn > 0:
            total += cp * cn / (cp + cn)
    pairs = {n: (to["TP"].get(n, 0.0), to["TN"].get(n, 0.0)) for n in ("VSS",)}
    return total, pairs


def fixed_units(lines):
    n = 0
    for line in lines:
        w = line.split()
        if len(w) > 3 and "cap_mim" in w[3] and set(w[1:3]) == set(TANK):
            size = dict(kv.split("=") for kv in w[4:] if "=" in kv)
            if abs(float(size["w"]) - FIXED_MIM_UM) < 1e-6:
                n += 1
    if n == 0:
        raise MeasureError("no fixed MIM unit across TP and TN in the extraction")
    return n


DECK = """* ctable: a fixed MIM unit and the buffer's input at {corner}
.include {header}
.include {root}/spice/kasel_buf.spice
.param vsup={{vdd}}
VSUP vdd 0 {{vsup}}
IREF vbp 0 150u
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=11.6 as=11.6 pd=82.32 ps=82.32
XBUF tp tn vbp outp outn vdd 0 kasel_buf
CLP outp 0 20f
CLN outn 0 20f
VCM cm 0 0.7
LCP tp cm 1
LCN tn cm 1
IAC tn tp dc 0 ac 1
XU up un sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
VU un 0 0
IU 0 up dc 0 ac 1
RU up 0 1g
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 3 {flo} {fhi}
let cbuf = real(-1/imag(v(tp) - v(tn))/(2*pi*real(frequency)))
let cmim = real(-1/imag(v(up))/(2*pi*real(frequency)))
wrdata {out} cbuf cmim
.endc
.end
"""


def block_runs(folder, corner, out_dir):
    """C of the buffer's input (differential) and of one fixed MIM unit at the corner."""
    header = os.path.join(folder, "header.spice")
    if not os.path.isfile(header):
        raise MeasureError(f"{header} missing")
    out_dir = os.path.abspath(out_dir)
    deck = os.path.join(out_dir, f"ctable_{corner}.sp")
    out = os.path.join(out_dir, f"ctable_{corner}.dat")
    with open(deck, "w") as f:
        f.write(DECK.format(corner=corner, header=header, root=ROOT, mim=FIXED_MIM_UM,
                            flo=F_AC * 0.99, fhi=F_AC * 1.01, out=out))
    log = deck[:-3] + ".log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=out_dir, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0 or re.search(r"^Error", read_text(log), re.M):
        raise MeasureError(f"ngspice failed on {deck} (see {log})")
    d = read_wrdata(out, scale="frequency")
    require(d, ("cbuf", "cmim"), out)
    return float(d["cbuf"][1]), float(d["cmim"][1])


def frequency(c, p):
    w2 = 1 / (p["L_H"] * c) - (p["RL_OHM"] / p["L_H"]) ** 2
    if not w2 > 0:
        raise MeasureError("the tank has no resonance")
    return np.sqrt(w2) / (2 * np.pi)


def table(spec, out_dir):
    rows, cols = None, []
    for corner in CORNERS:
        folder = os.path.join(spec, "model", corner)
        p = model_parameters(os.path.join(folder, "command.log"))
        lines = core_lines(os.path.join(folder, "cells.spice"))
        c_wire, _ = wiring(lines)
        c_wire += TOP_WIRE_F / 2
        c_buf, c_unit = block_runs(folder, corner, out_dir)
        c_fixed = fixed_units(lines) * c_unit
        bank63 = (1 + p["K_BANK"]) * sum(p[f"C{i}_F"] for i in range(6))
        rest = p["C_FIX_F"] - c_fixed - c_buf - c_wire
        parts = [("coil (interwinding and oxide)", p["C_COIL_F"], p["C_COIL_F"]),
                 ("pairs, coupling MIMs and the off bank (remainder)", rest, rest),
                 ("bank, switched units", 0.0, bank63),
                 ("fixed MIM", c_fixed, c_fixed),
                 ("buffer input", c_buf, c_buf),
                 ("wiring (extracted, and the top's route loads)", c_wire, c_wire),
                 ("third harmonic (driven runs)", p["C_HARM_F"], p["C_HARM_F"])]
        t0 = sum(x[1] for x in parts)
        t63 = sum(x[2] for x in parts)
        f0, f63 = frequency(t0, p), frequency(t63, p)
        # capacitance that may still be added at code 0, or lost at code 63, before the band's
        # own rows fail, with the coil's L at its nominal and at the far end of its spread
        add0 = t0 * ((f0 / F_CODE0_MIN) ** 2 - 1)
        add0_l = t0 * ((f0 / F_CODE0_MIN) ** 2 / (1 + L_SPREAD) - 1)
        lose63 = t63 * (1 - (f63 / F_CODE63_MAX) ** 2)
        lose63_l = t63 * (1 - (f63 / F_CODE63_MAX) ** 2 / (1 - L_SPREAD))
        parts += [("total", t0, t63), ("frequency (GHz)", f0, f63),
                  ("margin to the band's rows", add0, lose63),
                  ("margin with the coil's L 3 % off", add0_l, lose63_l)]
        rows = [x[0] for x in parts]
        cols.append((corner, parts))
    return rows, cols


def markdown(rows, cols):
    head = "| contributor (fF, differential) | " + " | ".join(
        f"{c}, code 0 | {c}, code 63" for c, _ in cols) + " |"
    lines = [head, "|---" * (1 + 2 * len(cols)) + "|"]
    for k, name in enumerate(rows):
        cells = []
        for _, parts in cols:
            for v in parts[k][1:]:
                cells.append(f"{v * 1e-9:.4f}" if name.startswith("frequency") else f"{v * 1e15:.1f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    out_dir = os.path.join(ROOT, "build", "ctable")
    os.makedirs(out_dir, exist_ok=True)
    try:
        rows, cols = table(argv[0], out_dir)
    except MeasureError as e:
        print(f"ctable: {e}", file=sys.stderr)
        return 1
    print(markdown(rows, cols))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
