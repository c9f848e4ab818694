# ------------------------------------------------------------------------------------------------
# trim_bench.py     tester's trim search and Leeson estimate
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from kasel.leeson import leeson_corner, leeson_dbc, leeson_white_dbc, noise_factor, psig
from kasel.measure import (MeasureError, Oscillation, fundamental, oscillation, read_wrdata,
                           window_mean)
from kasel.plates import probes
from kasel.tester import search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 2.000e9
DF = 1e6                # offset of the phase-noise figure
STEP = "4p"             # maximum step of the frequency-measuring transients (T0/100 or less)
STOP = "50n"            # length of each transient (doc/failures.md 4.5)
DRIFT_TOL_HZ = 0.1e6    # fitted frequency change allowed across the 20-cycle window
KICK = (0.664, 0.624)   # TP and TN held until t = 0
MODEL_STOP = "40n"      # the model bench's transients
MODEL_KICK = (0.70, 0.66)
WORKERS = 2             # ngspice runs at once, one thread each
FIRST_CODES = (32, 16)  # the search's first trial, and its second when code 32 runs low
CYCLE_INSTANTS = 12     # instants of the settled cycle for the cycle-weighted noise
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


@dataclass
class Measurement:
    osc: Oscillation
    amp_fund_v: float     # fundamental of the differential tank voltage, peak
    tp_mean_v: float      # time averages over the settled window: the mean operating point
    tn_mean_v: float
    vtop_mean_v: float
    record: dict = None   # the transient's vectors


def transient(code, env, run_dir, trim=False, step=STEP, ics=None, probe=False, tag="tran"):
    """One transient at a code. A trim transient has the trim search's kick and length and a
    drift bound. Otherwise the run has the kick and the length that the model bench's block runs
    were matched against, and no drift bound. ics holds .ic lines for the bank's plates, and
    probe adds the off bits' first units (kasel/plates.py) to the record.

    The drift bound is a sixth of a tester count and 1/80 of the trim row. A settling of about
    10 ns after the kick, as at tt, still has about its window's drift to go after the window,
    so the bound also caps the error that the run leaves against the tester's settled count."""
    name = f"{tag}_code{code:02d}" + ("" if step == STEP else "_half")
    fields = code_fields(code, env)
    if trim:
        fields.update(STOP=STOP, KICKP=KICK[0], KICKN=KICK[1])
    else:
        fields.update(STOP=MODEL_STOP, KICKP=MODEL_KICK[0], KICKN=MODEL_KICK[1])
    fields.update(PLATES=ics or "* no plate preset", STEP=step, OUT=name + ".dat")
    fields.update(probes(code) if probe else {"SAVE": "", "LETS": "", "WRITE": ""})
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/trim_tran.sp", deck, fields)
    run_ngspice(deck, run_dir)
    d = read_wrdata(os.path.join(run_dir, name + ".dat"))
    for k in ("vd", "tp", "tn", "vtop") + (tuple(fields["WRITE"].split()) if probe else ()):
        if k not in d:
            raise MeasureError(f"{name}.dat: vector {k} missing")
    t = d["time"]
    osc = oscillation(t, d["vd"], min_cycles=20, drift_tol_hz=DRIFT_TOL_HZ if trim else None)
    window = (osc.t_start, osc.t_stop)
    return Measurement(osc, fundamental(t, d["vd"], *window, osc.f_hz),
                       *(window_mean(t, d[k], *window) for k in ("tp", "tn", "vtop")), d)


def interp(f, x, y):
    if not x[0] <= f <= x[-1]:
        raise MeasureError(f"{f:.4g} Hz lies outside the swept range")
    return float(np.interp(f, x, y))


def loaded_q(f0, f, b, g):
    """QL = (w0 / 2G) dB/dw at f0, from the resonator's susceptance b(f) and its loss G."""
    if not g > 0:
        raise MeasureError(f"tank conductance {g:.4g} S is not positive")
    slope = interp(f0, f, np.gradient(b, 2 * np.pi * f))
    if not slope > 0:
        raise MeasureError(f"susceptance slope {slope:.4g} F is not positive at {f0:.4g} Hz")
    return 2 * np.pi * f0 / (2 * g) * slope


def norton(sv, y):
    """Norton noise current density at a port: its open noise voltage density times |Y|^2."""
    return np.asarray(sv) * np.abs(y) ** 2


def read_grid(run_dir, name, f=None):
    d = read_wrdata(os.path.join(run_dir, name), scale="frequency")
    if f is not None and (len(d["frequency"]) != len(f)
                          or not np.allclose(d["frequency"], f, rtol=1e-9)):
        raise MeasureError(f"{name}: frequency grid differs from the ac run's")
    return d


def noise_deck(code, meas, env, run_dir):
    f0 = meas.osc.f_hz
    name = f"noise_code{code:02d}"
    fields = code_fields(code, env)
    fields.update(OUT=name, FLO=f"{0.9 * f0:.6g}", FHI=f"{1.1 * f0:.6g}",
                  TPM=f"{meas.tp_mean_v:.6f}", TNM=f"{meas.tn_mean_v:.6f}",
                  VTM=f"{meas.vtop_mean_v:.6f}")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/trim_noise.sp", deck, fields)
    return deck


def small_signal(code, meas, env, run_dir, temp_k, simulate=True):
    """QL, Rp, F and the flicker corner at the trimmed code (estimates from .noise)."""
    f0 = meas.osc.f_hz
    name = f"noise_code{code:02d}"
    if simulate:
        run_ngspice(noise_deck(code, meas, env, run_dir), run_dir)
    four_kt = 4 * K * temp_k

    # mean point, around f0
    # Norton densities are taken at f0 although the open copy resonates higher (its held gates
    # take their capacitance off the tank), because they hardly change across the band. The
    # tank's own noise is 4kT Re(Y_open), which counts the pairs' drain conductance with the
    # tank as the start-up figure does; QL uses the closed resonator's susceptance.
    ac = read_grid(run_dir, name + "_ac.dat")
    f = ac["frequency"]
    y_open = ac["yor"] + 1j * ac["yoi"]
    g = interp(f0, f, ac["yor"])
    ql = loaded_q(f0, f, read_grid(run_dir, name + "_acc.dat", f)["yci"], g)
    s_total = interp(f0, f, norton(read_grid(run_dir, name + "_noise.dat", f)["sv"], y_open))
    s_tank = four_kt * g
    F = noise_factor(s_total, s_tank)

    # flicker: the core's low-frequency noise is the port's Norton noise less the tank's own
    # (4kT Re Y, the coil's R_DC below a few MHz), fitted to W (1 + f1 / f); Leeson's corner is
    # where its 1/f part W f1 / f equals the total white noise at f0, because F multiplies the
    # tank's noise as well as the core's
    lf = read_grid(run_dir, name + "_aclf.dat")
    flf = lf["frequency"]
    y_lf = lf["yor"] + 1j * lf["yoi"]
    s_lf = norton(read_grid(run_dir, name + "_noiself.dat", flf)["sv"], y_lf)
    band = (flf >= 1e4) & (flf <= 1e7)
    s_core_lf = s_lf[band] - four_kt * lf["yor"][band]
    if not np.all(s_core_lf > 0):
        raise MeasureError("the port's low-frequency noise does not exceed the tank's own")
    fc = leeson_corner(flf[band], s_core_lf, s_total)

    # DC equilibrium, around f0 (printed beside, an estimate)
    acdc = read_grid(run_dir, name + "_acdc.dat", f)
    g_dc = interp(f0, f, acdc["yor"])
    y_dc = acdc["yor"] + 1j * acdc["yoi"]
    s_dc = interp(f0, f, norton(read_grid(run_dir, name + "_noisedc.dat", f)["sv"], y_dc))
    return {"q_loaded": ql, "rp_ohm": 1 / g, "noise_factor": F, "f_corner_hz": fc,
            "si_tank_a2hz": s_tank, "si_total_a2hz": s_total,
            "noise_factor_dc": noise_factor(s_dc, four_kt * g_dc)}


def cycle_instants(meas, count=CYCLE_INSTANTS):
    """Node levels and impulse sensitivity at equally spaced instants of the window's last cycle.

    The impulse sensitivity of a near-sinusoidal tank is its voltage's slope over w0 A, so the
    weights are Gamma^2 normalised to a sum of 1 (a constant noise keeps its value)."""
    d, osc = meas.record, meas.osc
    if d is None:
        raise MeasureError("no transient record for the cycle's instants")
    t = d["time"]
    period = 1 / osc.f_hz
    times = osc.t_stop - period + period * np.arange(count) / count
    slope = np.gradient(d["vd"], t)
    gamma = -np.interp(times, t, slope) / (2 * np.pi * osc.f_hz * meas.amp_fund_v)
    if not np.sum(gamma ** 2) > 0:
        raise MeasureError("the cycle's slope is zero everywhere")
    return [{"t": float(tk), "tp": float(np.interp(tk, t, d["tp"])),
             "tn": float(np.interp(tk, t, d["tn"])), "vtop": float(np.interp(tk, t, d["vtop"])),
             "weight": float(g ** 2 / np.sum(gamma ** 2))} for tk, g in zip(times, gamma)]


def cycle_block(instants, f0, out):
    """Control lines of benches/trim_cycle.sp: at each instant one ac and one .noise with VTOP
    through its choke, then with VTOP held."""
    sweep = f"lin 3 {0.999 * f0:.6g} {1.001 * f0:.6g}"
    lines = []
    for k, p in enumerate(instants):
        tp, tn, vt = (f"{p[n]:.6f}" for n in ("tp", "tn", "vtop"))
        lines += [f"* ---- instant {k}: t = {p['t']:.6e} s",
                  f"alter VCP dc = {tp}", f"alter VCN dc = {tn}", f"alter VCT dc = {vt}",
                  f"alter VHNGP dc = {tn}", f"alter VHCFP dc = {tn}",
                  f"alter VHNGN dc = {tp}", f"alter VHCFN dc = {tp}"]
        for mode, rdt in (("n", "10g"), ("h", "10m")):
            lines += [f"alter RDT = {rdt}", f"ac {sweep}",
                      "let y = 1/(v(tp) - v(tn))", "let yr = real(y)", "let yi = imag(y)",
                      f"wrdata {out}_{k:02d}_ac{mode}.dat yr yi",
                      f"noise v(tp, tn) IAC {sweep}",
                      "setplot previous", "let sv = onoise_spectrum^2",
                      f"wrdata {out}_{k:02d}_noise{mode}.dat sv"]
        lines.append("")
    return "\n".join(lines)


def port_noise(run_dir, stem, mode, f0):
    """Norton noise density at f0 from one instant's ac and .noise records."""
    ac = read_grid(run_dir, f"{stem}_ac{mode}.dat")
    sv = read_grid(run_dir, f"{stem}_noise{mode}.dat", ac["frequency"])["sv"]
    return interp(f0, ac["frequency"], norton(sv, ac["yr"] + 1j * ac["yi"]))


def cycle_deck(code, meas, env, run_dir):
    name = f"cycle_code{code:02d}"
    fields = code_fields(code, env)
    fields.update(INSTANTS=cycle_block(cycle_instants(meas), meas.osc.f_hz, name))
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/trim_cycle.sp", deck, fields)
    return deck


def cycle_noise(code, meas, s_tank, env, run_dir, simulate=True):
    """Cycle-weighted Norton noise (VTOP through a choke) and the tail's part of it (the drop
    when VTOP is held), in A^2/Hz: estimates beside the mean-point figure."""
    f0 = meas.osc.f_hz
    name = f"cycle_code{code:02d}"
    instants = cycle_instants(meas)
    if simulate:
        run_ngspice(cycle_deck(code, meas, env, run_dir), run_dir)
    total = tail = 0.0
    for k, p in enumerate(instants):
        s_n, s_h = (port_noise(run_dir, f"{name}_{k:02d}", mode, f0) for mode in "nh")
        total += p["weight"] * s_n
        tail += p["weight"] * (s_n - s_h)
    return {"noise_factor_cycle": noise_factor(total, s_tank),
            "noise_factor_cycle_tail": tail / s_tank}


class Unmeasured(Exception):
    def __init__(self, code):
        super().__init__(f"code {code} has no transient")
        self.code = code


def predicted_path(freqs, seed):
    """Codes the tester's search visits, in order, with each code not yet run given the
    frequency of a line fitted through 1/f^2 against code (the bank adds its capacitance
    linearly). The path ends at the first code that cannot be predicted."""
    codes = sorted(c for c, f in freqs.items() if f is not None)
    line = None
    if len(codes) >= 2:
        line = np.polyfit(codes, [freqs[c] ** -2.0 for c in codes], 1)
    path = []

    def lookup(code):
        path.append(code)
        if freqs.get(code) is not None:
            return freqs[code]
        inverse_square = np.polyval(line, code) if line is not None else np.nan
        if code in freqs or not inverse_square > 0:
            raise Unmeasured(code)
        return inverse_square ** -0.5

    try:
        search(lookup, rng=np.random.default_rng(seed))
    except (Unmeasured, MeasureError, RuntimeError):
        pass
    return path


def trim_search(measure, seed, workers=WORKERS):
    """The tester's search on transients run `workers` at a time. Each round runs the next
    codes of the path predicted from the codes already run; the search itself then reads
    only measured codes, so a wrong prediction costs time, never a different result."""
    runs, errors = {}, {}
    todo = list(FIRST_CODES[:workers])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while todo:
            jobs = [(c, pool.submit(measure, c)) for c in todo]
            for code, job in jobs:
                try:
                    runs[code] = job.result()
                except MeasureError as e:
                    errors[code] = e
            freqs = {c: m.osc.f_hz for c, m in runs.items()}
            freqs.update({c: None for c in errors})
            todo = [c for c in predicted_path(freqs, seed) if c not in freqs][:workers]

    def lookup(code):
        if code in errors:
            raise errors[code]
        if code not in runs:
            raise MeasureError(f"code {code} was never simulated")
        return runs[code].osc.f_hz

    return search(lookup, rng=np.random.default_rng(seed)), runs


def design_runs(argv, env, run_dir):
    """Runs recorded outside CI, in a folder that a signoff run of this bench left (its
    header.spice and cells.spice): `--codes 0 63` prints each code's transient frequency;
    `--half-step 32` reruns code 32 at half the maximum step and prints the difference (R4)."""
    if argv[0] not in ("--codes", "--half-step"):
        print(f"trim: unknown option {argv[0]}", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            if argv[0] == "--codes":
                codes = [int(c) for c in argv[1:]]
                for c, m in zip(codes, pool.map(lambda c: transient(c, env, run_dir, True), codes)):
                    print(f"f_code{c} = {m.osc.f_hz:.9g}")
                    print(f"amp_code{c} = {m.osc.amp_v:.6g}")
            else:
                c = int(argv[1])
                full, half = (m.osc for m in pool.map(
                    lambda step: transient(c, env, run_dir, True, step), (STEP, "2p")))
                print(f"f_step4p_code{c} = {full.f_hz:.9g}")
                print(f"f_step2p_code{c} = {half.f_hz:.9g}")
                print(f"half_step_diff_mhz = {abs(full.f_hz - half.f_hz) * 1e-6:.4g}")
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
        res, runs = trim_search(lambda code: transient(code, env, run_dir, True), seed)
        meas = runs[res.code]
        chosen = meas.osc
        decks = (noise_deck(res.code, meas, env, run_dir), cycle_deck(res.code, meas, env, run_dir))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for job in [pool.submit(run_ngspice, deck, run_dir) for deck in decks]:
                job.result()
        ss = small_signal(res.code, meas, env, run_dir, temp_k, simulate=False)
        p = psig(meas.amp_fund_v, ss["rp_ohm"])
        args = (DF, chosen.f_hz, ss["noise_factor"], temp_k, p, ss["q_loaded"])
        pn = leeson_dbc(*args, ss["f_corner_hz"])
        pn_white = leeson_white_dbc(*args)
        cyc = cycle_noise(res.code, meas, ss["si_tank_a2hz"], env, run_dir, simulate=False)
        pn_cycle = leeson_dbc(DF, chosen.f_hz, cyc["noise_factor_cycle"], temp_k, p,
                              ss["q_loaded"], ss["f_corner_hz"])
    except (MeasureError, RuntimeError, ValueError) as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    fig = {"f_err_mhz": abs(chosen.f_hz - F_TARGET) * 1e-6, "amp_vpk": chosen.amp_v,
           "amp_fund_v": meas.amp_fund_v, "tp_mean_v": meas.tp_mean_v,
           "tn_mean_v": meas.tn_mean_v, "vtop_mean_v": meas.vtop_mean_v,
           "pn_1m_dbc": pn, "pn_1m_white_dbc": pn_white, "code": res.code, "counts": res.count,
           "out_of_range": res.out_of_range, "f_ghz": chosen.f_hz * 1e-9,
           "transients": len(res.table), "transients_run": len(runs),
           "drift_mhz": chosen.drift_hz * 1e-6}
    fig.update(ss)
    fig.update(cyc)
    fig["pn_1m_cycle_dbc"] = pn_cycle
    for c, f, n in res.table:
        print(f"trim: code {c:2d}  f = {f * 1e-9:.6f} GHz  count {n}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
