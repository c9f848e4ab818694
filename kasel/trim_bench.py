"""trim: the tester's trim search on the Kasel oscillator, then the Leeson estimate at its code.

signoff's command bench (runs once per corner and sample, in $SIGNOFF_DIR, with $SIGNOFF_HEADER
and $SIGNOFF_NETLIST). Each tester measurement is one transistor transient of 40 ns from a kick
(benches/trim_tran.sp); its frequency comes from interpolated zero crossings over the last 20
whole cycles of a settled envelope (kasel.measure), and becomes the integer count that
rtl/kasel_trim.sv would see (kasel.tester: 2^9 cycles of 20 MHz, a seeded gate phase). The search
sets bits MSB first, compares the bracketing codes on counts and saturates at 0 and 63 (R6).
At the chosen code: the tank amplitude from its transient; one ac and two .noise
(benches/trim_noise.sp) for QL, Rp, F and the flicker corner; then Leeson's formula in Lee and
Hajimiri's form. Every phase-noise figure is an estimate from .noise at the mean operating point.
Exits non-zero when any simulation or measure fails.
"""
import os
import subprocess
import sys

import numpy as np

from kasel.leeson import flicker_corner, leeson_dbc, leeson_white_dbc, noise_factor, psig
from kasel.measure import MeasureError, oscillation, read_wrdata
from kasel.tester import search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 2.000e9
DF = 1e6                # offset of the phase-noise figure
STEP = "4p"             # maximum step of the frequency-measuring transients (T0/100 or less)
K = 1.380649e-23


def fill(template, out_deck, fields):
    text = open(os.path.join(ROOT, template)).read()
    for k, v in fields.items():
        text = text.replace(f"@@{k}@@", str(v))
    if "@@" in text:
        raise MeasureError(f"{template}: unfilled field")
    with open(out_deck, "w") as f:
        f.write(text)


def run_ngspice(deck, run_dir):
    log = deck[:-3] + ".log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or "rror" in text.replace("reltol", ""):
        raise MeasureError(f"ngspice failed on {deck} (see {log})")


def code_fields(code, env):
    f = {f"D{b}": ("vdd" if code >> b & 1 else "0") for b in range(6)}
    f.update(HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT)
    return f


def transient(code, env, run_dir, step=STEP):
    name = f"tran_code{code:02d}" + ("" if step == STEP else "_half")
    fields = code_fields(code, env)
    fields.update(STEP=step, OUT=name + ".dat")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/trim_tran.sp", deck, fields)
    run_ngspice(deck, run_dir)
    d = read_wrdata(os.path.join(run_dir, name + ".dat"))
    return oscillation(d["time"], d["vd"], min_cycles=20)


def interp(f, x, y):
    if not x[0] <= f <= x[-1]:
        raise MeasureError(f"{f:.4g} Hz lies outside the swept range")
    return float(np.interp(f, x, y))


def small_signal(code, f0, env, run_dir, temp_k):
    """QL, Rp, F and the flicker corner at the trimmed code (estimates from .noise)."""
    name = f"noise_code{code:02d}"
    fields = code_fields(code, env)
    fields.update(OUT=name, FLO=f"{0.9 * f0:.6g}", FHI=f"{1.1 * f0:.6g}")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/trim_noise.sp", deck, fields)
    run_ngspice(deck, run_dir)
    ac = read_wrdata(os.path.join(run_dir, name + "_ac.dat"), scale="frequency")
    f = ac["frequency"]
    ytank = (ac["ytr"] - ac["ycr"]) + 1j * (ac["yti"] - ac["yci"])
    g = interp(f0, f, ytank.real)
    if not g > 0:
        raise MeasureError(f"loaded tank conductance {g:.4g} S is not positive")
    dbdw = np.gradient(ytank.imag, 2 * np.pi * f)
    ql = 2 * np.pi * f0 / (2 * g) * interp(f0, f, dbdw)      # Q = (w0 / 2G) dB/dw
    ytot = ac["ytr"] + 1j * ac["yti"]
    # the core's Norton noise current around f0 (port at AC ground: cross-coupling broken)
    si_core = norton(run_dir, name + "_z3.dat", name + "_ncore.dat", f)
    si_core_f0 = interp(f0, f, si_core)
    # the tank's: Nyquist on its conductance (coil, bank, wiring; the buffer's own noise is left out)
    si_tank = 4 * K * temp_k * g
    F = noise_factor(si_core_f0 + si_tank, si_tank)
    # cross-check: the whole circuit's Norton noise against the sum (1 when consistent)
    nf = read_wrdata(os.path.join(run_dir, name + "_nfull.dat"), scale="frequency")
    if len(nf["frequency"]) != len(f):
        raise MeasureError("ac and noise grids differ")
    si_full = interp(f0, f, nf["svfull"] * np.abs(ytot) ** 2)
    # flicker: the core's low-frequency noise S = W (1 + f1/f); Leeson's corner is where its 1/f
    # part, W f1 / f, equals the core's white noise at f0 (conservative: the low-frequency
    # plateau W also holds the gate-bias devices' noise, higher than the core's noise at f0)
    flf = read_wrdata(os.path.join(run_dir, name + "_z3lf.dat"), scale="frequency")["frequency"]
    si_lf = norton(run_dir, name + "_z3lf.dat", name + "_ncorelf.dat", flf)
    band = (flf >= 1e3) & (flf <= 1e7)
    f1 = flicker_corner(flf[band], si_lf[band])
    w_lf = float(np.median(si_lf[band] / (1 + f1 / flf[band])))
    fc = w_lf * f1 / si_core_f0
    return {"q_loaded": ql, "rp_ohm": 1 / g, "noise_factor": F, "f_corner_hz": fc,
            "si_tank_a2hz": si_tank, "si_core_a2hz": si_core_f0,
            "noise_check": si_full / (si_core_f0 + si_tank)}


def norton(run_dir, z_file, n_file, f):
    """Norton noise current density of the core copy: its noise voltage over |Z_port|^2."""
    z = read_wrdata(os.path.join(run_dir, z_file), scale="frequency")
    n = read_wrdata(os.path.join(run_dir, n_file), scale="frequency")
    if len(z["frequency"]) != len(f) or len(n["frequency"]) != len(f):
        raise MeasureError(f"{z_file} and {n_file}: grids differ")
    return n["svcore"] / (z["z3r"] ** 2 + z["z3i"] ** 2)


def design_runs(argv, env, run_dir):
    """Runs recorded outside CI, in a folder that a signoff run of this bench left (its
    header.spice and cells.spice): `--codes 0 63` prints each code's transient frequency;
    `--half-step 32` reruns code 32 at half the maximum step and prints the difference (R4)."""
    try:
        if argv[0] == "--codes":
            for c in map(int, argv[1:]):
                o = transient(c, env, run_dir)
                print(f"f_code{c} = {o.f_hz:.9g}")
                print(f"amp_code{c} = {o.amp_v:.6g}")
        elif argv[0] == "--half-step":
            c = int(argv[1])
            full, half = transient(c, env, run_dir), transient(c, env, run_dir, step="2p")
            print(f"f_step4p_code{c} = {full.f_hz:.9g}")
            print(f"f_step2p_code{c} = {half.f_hz:.9g}")
            print(f"half_step_diff_mhz = {abs(full.f_hz - half.f_hz) * 1e-6:.4g}")
        else:
            print(f"trim: unknown option {argv[0]}", file=sys.stderr)
            return 2
    except MeasureError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    return 0


def main():
    env = os.environ
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(k):
            print(f"trim: ${k} is not set", file=sys.stderr)
            return 2
    run_dir = env["SIGNOFF_DIR"]
    if len(sys.argv) > 1:
        return design_runs(sys.argv[1:], env, run_dir)
    seed = int(env.get("SIGNOFF_SEED") or 0)
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    try:
        osc = {}

        def measure_f(code):
            osc[code] = transient(code, env, run_dir)
            return osc[code].f_hz

        res = search(measure_f, rng=np.random.default_rng(seed))
        chosen = osc[res.code]
        ss = small_signal(res.code, chosen.f_hz, env, run_dir, temp_k)
        p = psig(chosen.amp_v, ss["rp_ohm"])
        args = (DF, chosen.f_hz, ss["noise_factor"], temp_k, p, ss["q_loaded"])
        pn = leeson_dbc(*args, ss["f_corner_hz"])
        pn_white = leeson_white_dbc(*args)
    except (MeasureError, RuntimeError, ValueError) as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    fig = {"f_err_mhz": abs(chosen.f_hz - F_TARGET) * 1e-6, "amp_vpk": chosen.amp_v,
           "pn_1m_dbc": pn, "pn_1m_white_dbc": pn_white, "code": res.code, "counts": res.count,
           "out_of_range": res.out_of_range, "f_ghz": chosen.f_hz * 1e-9,
           "transients": len(res.table)}
    fig.update(ss)
    for c, f, n in res.table:
        print(f"trim: code {c:2d}  f = {f * 1e-9:.6f} GHz  count {n}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
