# ------------------------------------------------------------------------------------------------
# esr.py            tank series resistance and supply drops of the drawn core
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from kasel.measure import MeasureError, log_figures, read_text, read_wrdata, require

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "esr")
DOC = os.path.join("doc", "tank_esr.md")
CODES = (0, 63)
ESR_CORNER = "tt"               # Magic extracts at nominal sheet resistance, so tt alone
DROP_CORNERS = ("tt", "fast_hot")
DROP_LIMIT_MV = 10.0
FIGURES = ("supply_current", "f0")

CONFIG = """\
# Scratch configuration written by kasel/esr.py: kasel_core_open with parasitics "{p}"
include = "signoff/kasel_core.limits.toml"
name = "kasel_core_esr_{p}"

[library]
cells = ["kasel_core_open"]
layout = "build/layout/{{cell}}.gds"
schematic = ["spice/kasel_core_open.spice", "spice/kasel_core.spice"]
parasitics = "{p}"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "esr"
deck = "benches/esr.sp"
"""


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def write_configs():
    for p in ("c", "rc"):
        with open(os.path.join(ROOT, OUT, f"kasel_core_{p}.toml"), "w") as f:
            f.write(CONFIG.format(p=p))


def run_bench(parasitics, corner):
    """One esr run through signoff sim; returns its folder and printed figures."""
    config = os.path.join(OUT, f"kasel_core_{parasitics}.toml")
    out = os.path.join(OUT, f"{parasitics}_{corner}")
    cmd = ["signoff", "sim", config, "esr", "--corner", corner, "--samples", "0", "--out", out]
    with open(os.path.join(ROOT, out + ".log"), "w") as log:
        r = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    run_dir = os.path.join(ROOT, out, "spec", "esr", corner)
    if r.returncode != 0:
        raise MeasureError(f"{' '.join(cmd)} exited {r.returncode} (see {out}.log)")
    return run_dir, read_figures(os.path.join(run_dir, "run.log"))


def read_figures(path):
    text = read_text(path)
    if re.search(r"^Error", text, re.M):
        raise MeasureError(f"{path}: ngspice reported an error")
    fig = log_figures(path, text)
    missing = [f"{k}_code{c}" for c in CODES for k in FIGURES if f"{k}_code{c}" not in fig]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return fig


# ------------------------------------------------------------------------------------------------
# Tank series resistance
# ------------------------------------------------------------------------------------------------
def esr(dir_c, fig_c, dir_rc):
    """Each side's series resistance at f0: the real part of its impedance on the resistance
    extraction less that on the capacitance-only extraction, both read at the latter's f0."""
    out = {}
    for c in CODES:
        f0 = fig_c[f"f0_code{c}"]
        z = {}
        for kind, run_dir in (("c", dir_c), ("rc", dir_rc)):
            path = os.path.join(run_dir, f"zopen_code{c}")
            d = read_wrdata(path, scale="frequency")
            require(d, ("re_ztp", "re_ztn", "im_zd"), path)
            f = d["frequency"]
            if not f[0] <= f0 <= f[-1]:
                raise MeasureError(f"{path}: f0 {f0:.4g} Hz lies outside the sweep")
            z[kind] = {k: float(np.interp(f0, f, d[k])) for k in ("re_ztp", "re_ztn", "im_zd")}
        tp = z["rc"]["re_ztp"] - z["c"]["re_ztp"]
        tn = z["rc"]["re_ztn"] - z["c"]["re_ztn"]
        if tp <= 0 or tn <= 0:
            raise MeasureError(f"code {c}: a series resistance is not positive ({tp:.4g}, {tn:.4g})")
        c_diff = {k: -1 / (2 * np.pi * f0 * z[k]["im_zd"]) for k in z}
        out[c] = {"f0": f0, "f0_rc": fig_rc_f0(dir_rc, c), "tp": tp, "tn": tn,
                  "c_diff": c_diff["c"], "c_diff_rc": c_diff["rc"]}
    return out


def fig_rc_f0(run_dir, code):
    return read_figures(os.path.join(run_dir, "run.log"))[f"f0_code{code}"]


# ------------------------------------------------------------------------------------------------
# Supply drops
# ------------------------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    nodes: tuple        # drain, gate, source, bulk as extracted
    model: str
    w: float
    l: float


GROUPS = {
    # name: (model, w, l, net of the sources, pin)
    "tail": ("sky130_fd_pr__pfet_01v8", 20.0, 0.5, "VDD", "vdd"),
    "nmos_pair": ("sky130_fd_pr__nfet_01v8_lvt", 5.0, 0.25, "VSS", "0"),
    "pmos_pair": ("sky130_fd_pr__pfet_01v8", 5.0, 0.15, "VTOP", "vtop"),
}


def read_devices(cells_path):
    """MOS devices of the extracted kasel_core_open in a run's cells.spice."""
    devices, inside = [], False
    for line in open(cells_path):
        if line.lower().startswith(".subckt kasel_core_open"):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside and line.startswith("X"):
            f = line.split()
            if len(f) < 6 or "fet" not in f[5]:
                continue
            p = dict(kv.split("=") for kv in f[6:] if "=" in kv)
            devices.append(Device(f[0], tuple(f[1:5]), f[5], float(p["w"]), float(p["l"])))
    if not devices:
        raise MeasureError(f"{cells_path}: no MOS device in kasel_core_open")
    return devices


def read_op(raw_path):
    """Node voltages of an ngspice ASCII raw file of one operating point."""
    lines = read_text(raw_path).splitlines()
    try:
        nvars = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        k_var = lines.index("Variables:")
        k_val = lines.index("Values:")
    except (StopIteration, ValueError) as err:
        raise MeasureError(f"{raw_path}: not an ASCII raw file") from err
    names = [lines[k_var + 1 + i].split()[1] for i in range(nvars)]
    values = []
    for line in lines[k_val + 1:k_val + 1 + nvars]:
        values.append(float(line.split()[-1]))
    if len(values) != nvars:
        raise MeasureError(f"{raw_path}: {len(values)} values for {nvars} variables")
    return dict(zip((n.lower() for n in names), values))


def node_voltage(op, node):
    key = node.lower()
    for name in (f"v({key})", key):
        if name in op:
            return op[name]
    raise MeasureError(f"node {node} is not in the operating point")


def drops(run_dir, code):
    """Largest drop from a pin to the sources of each group at the closed operating point."""
    devices = read_devices(os.path.join(run_dir, "cells.spice"))
    op = read_op(os.path.join(run_dir, f"op_code{code}"))
    out = {}
    for group, (model, w, l, net, pin) in GROUPS.items():
        v_pin = 0.0 if pin == "0" else node_voltage(op, pin)
        worst, count = 0.0, 0
        for d in devices:
            if d.model != model or abs(d.w - w) > 1e-6 or abs(d.l - l) > 1e-6:
                continue
            if d.nodes[1].split("__")[0] == net:
                continue        # a dummy: gate on its own rail, no current
            for s in (d.nodes[0], d.nodes[2]):
                if s.split("__")[0] != net:
                    continue
                v = node_voltage(op, f"xcore.{s}") if s != net else v_pin
                worst = max(worst, abs(v_pin - v))
                count += 1
        if count == 0:
            raise MeasureError(f"{group}: no source terminal on {net} found")
        out[group] = (worst, count)
    return out


# ------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------
def commit():
    r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                       capture_output=True, text=True)
    return r.stdout.strip() or "unknown"


def report(series, drop, supply):
    rev = commit()
    lines = [
        "<!-- Generated by `make esr` (kasel/esr.py); do not edit. -->",
        "",
        "# Kasel core: tank series resistance and supply drops",
        "",
        "## 1. Tank series resistance",
        "",
        f"The figures below come from `make esr` at commit {rev}. kasel_core_open is extracted "
        "twice by Magic, with capacitance only and with resistance and capacitance, and "
        "benches/esr.sp solves each at the tt corner. f0 is the frequency where the closed core "
        "with the coil has Im(Y) = 0. With the cross-coupling held at its operating point and "
        "the coil off, 1 A differential drives TP and TN, and each side's series resistance is "
        "the real part of its impedance on the resistance extraction less that on the "
        "capacitance-only one. Magic extracts at nominal sheet resistance.",
        "",
        "The series resistance of each side at f0 is listed in the following table, with the "
        "open core's differential capacitance at f0 on both extractions and the f0 that the "
        "resistance extraction gives on its own. spice/kasel_vco.spice and "
        "spice/kasel_vco_open.spice take each side's code-63 figure.",
        "",
        "| code | f0 (GHz) | TP (ohm) | TN (ohm) | differential (ohm) | core C, c (pF) "
        "| core C, rc (pF) | f0, rc (GHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for c, s in series.items():
        lines.append(f"| {c} | {s['f0'] / 1e9:.4f} | {s['tp']:.4f} | {s['tn']:.4f} | "
                     f"{s['tp'] + s['tn']:.4f} | {s['c_diff'] * 1e12:.4f} | "
                     f"{s['c_diff_rc'] * 1e12:.4f} | {s['f0_rc'] / 1e9:.4f} |")
    lines += [
        "",
        "The resistance extraction also holds the pairs' gate poly and contact resistance, which "
        "the capacitance-only view leaves out. The open core's capacitance differs little "
        "between the two, so most of the lower closed-loop f0 comes through the cross-coupled "
        "pairs, whose small-signal gm the gate's RC delays. In oscillation the core's "
        "conductance is about the start-up ratio smaller than at the DC point, so the "
        "large-signal shift should be that much smaller. No transient was run on the resistance "
        "extraction to measure it.",
        "",
        "## 2. Supply drops",
        "",
        "The drops below are the largest differences between a pin of the core and the "
        "sources of a device group, from the DC solve of the same resistance extraction at the "
        "closed operating point (code 63), against the 10 mV budget. Dummies are left out.",
        "",
        "| corner | core supply (mA) | VDD to tail sources (mV) | VSS to NMOS pair sources (mV) "
        "| VTOP to PMOS pair sources (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner, d in drop.items():
        lines.append(f"| {corner} | {supply[corner] * 1e3:.3f} | {d['tail'][0] * 1e3:.2f} | "
                     f"{d['nmos_pair'][0] * 1e3:.2f} | {d['pmos_pair'][0] * 1e3:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    write_configs()
    runs = [("c", ESR_CORNER)] + [("rc", c) for c in DROP_CORNERS]
    try:
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            done = dict(zip(runs, pool.map(lambda r: run_bench(*r), runs)))
        drop = {c: drops(done["rc", c][0], 63) for c in DROP_CORNERS}
        supply = {c: done["rc", c][1]["supply_current_code63"] for c in DROP_CORNERS}
        series = esr(done["c", ESR_CORNER][0], done["c", ESR_CORNER][1],
                     done["rc", ESR_CORNER][0])
    except MeasureError as err:
        print(f"esr: {err}", file=sys.stderr)
        return 1

    text = report(series, drop, supply)
    with open(os.path.join(ROOT, DOC), "w") as f:
        f.write(text)
    print(text)
    over = [(c, g, v) for c, d in drop.items() for g, (v, _) in d.items() if v * 1e3 > DROP_LIMIT_MV]
    for c, g, v in over:
        print(f"esr: {g} drop {v * 1e3:.2f} mV at {c} is over {DROP_LIMIT_MV} mV", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
