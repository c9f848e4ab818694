# ------------------------------------------------------------------------------------------------
# model_bench.py    model parameters from block runs, model against transistors
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from kasel import plates
from kasel.measure import MeasureError, phasor, read_text, read_wrdata
from kasel.trim_bench import ROOT, code_fields, fill, run_ngspice, transient

F_REF = 2.0e9               # where the coil's and the bits' values are read
TEMPS = (-40.0, 105.0)      # drift's ends
DVDD = 0.05                 # supply step of the C_FIX_DV runs
CODES = (0, 32, 63)         # compared with the transistors
DRIVEN = (0, 63)            # large-signal runs
DRIFT_CODE = 32             # large-signal runs and transients at both temperature ends
AMPS = (1.25, 1.65)         # first two drive amplitudes, V peak differential
DRIVE_STEP = "4p"
DRIVE_STOP = 20e-9          # the off plates settle within about 15 ns of the drive
DRIVE_RISE = 5e-9
DRIVE_WINDOW = 4e-9         # last whole cycles of the drive read
WORKERS = 2
BANK_CODES = (0, 1, 2, 4, 8, 16, 32)
SETTLED_CODES = (0, 32)     # compared with the transistors at the off plates' settled level
PLATE_TOL = 0.01            # a plate within this of its settled level counts as settled (V)
SETTLE_RUNS = 4             # runs started at the settled level, at most


# ------------------------------------------------------------------------------------------------
# Coil and bank, small signal
# ------------------------------------------------------------------------------------------------
@dataclass
class Coil:
    f: np.ndarray
    z_series: np.ndarray    # RL + jwL
    y_shunt: np.ndarray     # interwinding and oxide paths

    def y(self, f):
        if not self.f[0] <= f <= self.f[-1]:
            raise MeasureError(f"{f:.4g} Hz lies outside the coil's sweep")
        return 1 / self._at(f, self.z_series) + self._at(f, self.y_shunt)

    def _at(self, f, z):
        return np.interp(f, self.f, z.real) + 1j * np.interp(f, self.f, z.imag)

    def at_ref(self):
        k = int(np.argmin(abs(self.f - F_REF)))
        w = 2 * np.pi * self.f[k]
        return {"L_H": self.z_series[k].imag / w, "RL_OHM": self.z_series[k].real,
                "C_COIL_F": self.y_shunt[k].imag / w}


def coil_run(env, run_dir, temp):
    name = f"coil_{temp:+.0f}C"
    fields = dict(HEADER=env["SIGNOFF_HEADER"], ROOT=ROOT, TEMP=f"{temp:g}", OUT=name,
                  POINTS=571, FLO="1.5e9", FHI="7.2e9")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/model_coil.sp", deck, fields)
    run_ngspice(deck, run_dir)
    d = read_wrdata(os.path.join(run_dir, name + ".dat"), scale="frequency")
    return Coil(d["frequency"], d["zsr"] + 1j * d["zsi"], d["yshr"] + 1j * d["yshi"])


def bank_run(env, run_dir, temp, vdd, coil):
    """C of bit i (code 2^i less code 0) and the small-signal C of all else at code 0, at F_REF."""
    name = f"bank_{temp:+.0f}C_{vdd:.3f}V"
    fields = code_fields(0, env)
    fields.update(TEMP=f"{temp:g}", VDD=f"{vdd:.4f}", OUT=name, POINTS=3,
                  FLO=f"{F_REF * 0.99:.6g}", FHI=f"{F_REF * 1.01:.6g}")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/model_ac.sp", deck, fields)
    run_ngspice(deck, run_dir)
    b = []
    for k, code in enumerate(BANK_CODES):
        d = read_wrdata(os.path.join(run_dir, f"{name}_{k}.dat"), scale="frequency")
        if len(d["frequency"]) != 3 or abs(d["frequency"][1] / F_REF - 1) > 1e-9:
            raise MeasureError(f"{name}_{k}.dat: sweep is not centred on {F_REF:.4g} Hz")
        b.append(d["yi"][1] / (2 * np.pi * F_REF))
    bits = [b[k] - b[0] for k in range(1, 7)]
    if not all(c > 0 for c in bits):
        raise MeasureError(f"{name}: a bit adds no capacitance ({bits})")
    c_small = b[0] - coil.y(F_REF).imag / (2 * np.pi * F_REF)
    return bits, c_small


# ------------------------------------------------------------------------------------------------
# Core, bank and buffer driven at the oscillation amplitude
# ------------------------------------------------------------------------------------------------
@dataclass
class Drive:
    amp: float
    f: float
    y: complex              # fundamental admittance of all but the coil
    i3: complex             # third-harmonic current, phasor
    v3: complex             # third-harmonic voltage applied

    def c_rest(self, coil):
        """C of all but the coil at the drive's frequency."""
        return (self.y - coil.y(self.f)).imag / (2 * np.pi * self.f)


def drive_run(env, run_dir, code, amp, f, v3=0j, temp=None):
    name = (f"drive_code{code:02d}_{amp * 1e3:.0f}mV" + ("_h3" if v3 else "")
            + ("" if temp is None else f"_{temp:+.0f}C"))
    fields = code_fields(code, env)
    fields.update(TEMP=env["SIGNOFF_TEMP"] if temp is None else f"{temp:g}",
                  VDD=env["SIGNOFF_VDD"], OUT=name,
                  AMP=f"{amp:.6g}", FREQ=f"{f:.9g}", AMP3=f"{abs(v3):.6g}",
                  PHASE3=f"{np.angle(v3):.6f}", RISE=f"{DRIVE_RISE:.3g}", STEP=DRIVE_STEP,
                  STOP=f"{DRIVE_STOP:.3g}")
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/model_drive.sp", deck, fields)
    run_ngspice(deck, run_dir)
    d = read_wrdata(os.path.join(run_dir, name + ".dat"))
    t = d["time"]
    t1 = t[-1]
    t0 = t1 - int(DRIVE_WINDOW * f) / f
    v1 = phasor(t, d["vd"], t0, t1, f)
    i1 = phasor(t, d["id"], t0, t1, f)
    if abs(abs(v1) / amp - 1) > 0.01:
        raise MeasureError(f"{name}: fundamental {abs(v1):.4g} V, drive {amp:.4g} V")
    return Drive(amp, f, i1 / v1, phasor(t, d["id"], t0, t1, 3 * f), v3)


def third_harmonic(drive, coil, f):
    """Newton step on the tank voltage's third harmonic, toward no third-harmonic current from
    the source (the coil takes what the core gives). The core's own admittance at 3f is taken as
    j 3w C of its fundamental C, so V3' = V3 - I3 / (Y_coil(3f) + j 3w C)."""
    c_rest = drive.c_rest(coil)
    return drive.v3 - drive.i3 / (coil.y(3 * f) + 1j * 3 * 2 * np.pi * f * c_rest)


def frequency(c_total, l_h, rl):
    w2 = 1 / (l_h * c_total) - (rl / l_h) ** 2
    if not w2 > 0:
        raise MeasureError("the tank has no resonance")
    return np.sqrt(w2) / (2 * np.pi)


def resonance(drive, coil):
    """Frequency where the driven admittance's susceptance meets the coil's, from its C."""
    p = coil.at_ref()
    return frequency(drive.c_rest(coil) + p["C_COIL_F"], p["L_H"], p["RL_OHM"])


def large_signal(env, run_dir, code, f_small, coil, pool, temp=None):
    """C of all but the coil at code's amplitude, its third harmonic applied.

    Each amplitude is run twice: with a pure sine, whose third-harmonic current gives a first V3,
    then with that V3, whose residual third-harmonic current gives a second. The amplitude where
    the loss balances (Re Y of the core, bank, buffer and coil is zero) is found by a secant
    through the two, and run once more with the second V3."""
    pure = list(pool.map(lambda a: drive_run(env, run_dir, code, a, f_small, temp=temp), AMPS))
    f_est = [resonance(d, coil) for d in pure]
    v3 = [third_harmonic(d, coil, fe) for d, fe in zip(pure, f_est)]
    full = list(pool.map(lambda k: drive_run(env, run_dir, code, AMPS[k], f_est[k], v3[k],
                                             temp=temp), range(2)))
    v3 = [third_harmonic(d, coil, fe) for d, fe in zip(full, f_est)]
    g = [d.y.real for d in full]
    if g[0] == g[1]:
        raise MeasureError(f"code {code}: loss does not change with amplitude")
    amp = AMPS[0] + (AMPS[1] - AMPS[0]) * (-g[0]) / (g[1] - g[0])
    if not 0.5 * AMPS[0] < amp < 1.5 * AMPS[1]:
        raise MeasureError(f"code {code}: balanced amplitude {amp:.3g} V lies far outside the runs")
    x = (amp - AMPS[0]) / (AMPS[1] - AMPS[0])
    f_amp = f_est[0] + x * (f_est[1] - f_est[0])
    v3_amp = v3[0] + x * (v3[1] - v3[0])
    final = drive_run(env, run_dir, code, amp, f_amp, v3_amp, temp=temp)
    c_pure = pure[0].c_rest(coil) * (1 - x) + pure[1].c_rest(coil) * x
    c = final.c_rest(coil)
    g_final = final.y.real
    return {"amp": amp, "c": c, "c_pure": c_pure, "g_left": g_final, "v3": abs(v3_amp),
            "i3_left": abs(final.i3)}


# ------------------------------------------------------------------------------------------------
# The SystemVerilog model in Icarus
# ------------------------------------------------------------------------------------------------
def write_params(path, p):
    with open(path, "w") as f:
        f.write("// GENERATED by kasel/model_bench.py from this run's block runs, do not edit.\n")
        for k, v in p.items():
            f.write(f"localparam real P_{k:<10} = {v:.9g};\n")
        f.write(f"localparam real P_TEMP_LOW   = {TEMPS[0]:.1f};\n")
        f.write(f"localparam real P_TEMP_HIGH  = {TEMPS[1]:.1f};\n")


def run_model(run_dir, params):
    write_params(os.path.join(run_dir, "kasel_osc_params.svh"), params)
    out = os.path.join(run_dir, "kasel_osc_tb.vvp")
    cmd = ["iverilog", "-g2012", "-I", run_dir, "-o", out,
           os.path.join(ROOT, "benches/kasel_osc_tb.sv"), os.path.join(ROOT, "model/kasel_osc.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasureError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", out], capture_output=True, text=True, cwd=run_dir)
    with open(os.path.join(run_dir, "kasel_osc_tb.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise MeasureError(f"vvp failed: {r.stderr.strip()}")
    f_code, f_temp = {}, {}
    for line in r.stdout.splitlines():
        line = line.strip()
        if m := re.fullmatch(r"model: code (\d+) f_hz (\S+)", line):
            f_code[int(m[1])] = float(m[2])
        elif m := re.fullmatch(r"model: drift temp (\S+) f_hz (\S+)", line):
            f_temp[float(m[1])] = float(m[2])
        elif line.startswith("model:"):
            raise MeasureError(f"the model printed a line that is not read: {line!r}")
    if sorted(f_code) != list(range(64)) or sorted(f_temp) != sorted(TEMPS):
        raise MeasureError("the model's run printed too few frequencies")
    if not all(np.isfinite(v) and v > 0 for v in list(f_code.values()) + list(f_temp.values())):
        raise MeasureError("the model printed a frequency that is not positive")
    return f_code, f_temp


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------
def parameters(env, run_dir, pool):
    temp = float(env["SIGNOFF_TEMP"])
    vdd = float(env["SIGNOFF_VDD"])
    coils = dict(zip((temp,) + TEMPS, pool.map(lambda t: coil_run(env, run_dir, t),
                                                   (temp,) + TEMPS)))
    coil = coils[temp]
    runs = [(temp, vdd), (temp, vdd - DVDD), (temp, vdd + DVDD)] + [(t, vdd) for t in TEMPS]
    banks = dict(zip(runs, pool.map(lambda r: bank_run(env, run_dir, *r, coils[r[0]]), runs)))
    bits, c_small = banks[(temp, vdd)]
    p = {"T_REF_C": temp, "VDD_REF_V": vdd}
    p.update(coil.at_ref())
    rl = {t: c.at_ref()["RL_OHM"] for t, c in coils.items()}
    p["RL_TC"] = (rl[TEMPS[1]] - rl[TEMPS[0]]) / (TEMPS[1] - TEMPS[0]) / rl[temp]

    f_small = {c: frequency(c_small + sum(b for i, b in enumerate(bits) if c >> i & 1)
                            + p["C_COIL_F"], p["L_H"], p["RL_OHM"]) for c in DRIVEN}
    ls = {c: large_signal(env, run_dir, c, f_small[c], coil, pool) for c in DRIVEN}
    p["C_FIX_F"] = ls[0]["c_pure"]
    p["C_HARM_F"] = ls[0]["c"] - ls[0]["c_pure"]
    p["K_BANK"] = (ls[63]["c"] - ls[0]["c"]) / sum(bits) - 1
    p["C_FIX_DV"] = (banks[(temp, vdd + DVDD)][1] - banks[(temp, vdd - DVDD)][1]) / (2 * DVDD)
    for i, b in enumerate(bits):
        p[f"C{i}_F"] = b
    sums = {t: sum(banks[(t, vdd)][0]) for t in TEMPS}
    p["C_BIT_TC"] = (sums[TEMPS[1]] - sums[TEMPS[0]]) / (TEMPS[1] - TEMPS[0]) / sum(bits)

    # The fixed part's temperature slope comes from the large-signal C at DRIFT_CODE at both
    # ends, less the bank's own small-signal slope: the amplitude, and with it the pairs' mean
    # capacitance, moves with temperature.
    f_end = {t: frequency(banks[(t, vdd)][1] + sum(b for i, b in enumerate(banks[(t, vdd)][0])
                                                   if DRIFT_CODE >> i & 1)
                          + coils[t].at_ref()["C_COIL_F"], p["L_H"], coils[t].at_ref()["RL_OHM"])
             for t in TEMPS}
    ls_end = {t: large_signal(env, run_dir, DRIFT_CODE, f_end[t], coils[t], pool, temp=t)
              for t in TEMPS}
    bank_drift = sum(b for i, b in enumerate(bits) if DRIFT_CODE >> i & 1)
    p["C_FIX_DT"] = ((ls_end[TEMPS[1]]["c"] - ls_end[TEMPS[0]]["c"]) / (TEMPS[1] - TEMPS[0])
                     - (1 + p["K_BANK"]) * bank_drift * p["C_BIT_TC"])
    ls.update({(DRIFT_CODE, t): v for t, v in ls_end.items()})
    return p, ls


def header_at(env, run_dir, temp):
    """A copy of the corner's header at another temperature."""
    text = read_text(env["SIGNOFF_HEADER"])
    lines = text.splitlines()
    k = [i for i, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(k) != 1:
        raise MeasureError(f"{env['SIGNOFF_HEADER']}: {len(k)} .temp lines, one expected")
    lines[k[0]] = f".temp {temp:g}"
    path = os.path.join(run_dir, f"header_{temp:+.0f}C.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def end_transient(env, run_dir, temp):
    """DRIFT_CODE's transient at a temperature end other than the corner's."""
    sub = os.path.join(run_dir, f"temp_{temp:+.0f}C")
    os.makedirs(sub, exist_ok=True)
    env_t = dict(env, SIGNOFF_HEADER=header_at(env, run_dir, temp))
    return transient(DRIFT_CODE, env_t, sub).osc


# ------------------------------------------------------------------------------------------------
# Off plates at their settled level
# ------------------------------------------------------------------------------------------------
def balance(meas, code, env, run_dir, name):
    """Shift of each off bit's plates to their settled level, from the record's last cycle."""
    osc = meas.osc
    fields = plates.balance_deck(meas.record, osc.t_stop, 1 / osc.f_hz, code,
                                 env["SIGNOFF_HEADER"], ROOT)
    fields["OUT"] = name + ".dat"
    deck = os.path.join(run_dir, name + ".sp")
    fill("benches/plate_balance.sp", deck, fields)
    run_ngspice(deck, run_dir)
    return plates.read_balance(os.path.join(run_dir, name + ".dat"), code)


def settled(code, meas, env, run_dir, nets, sides):
    """The transient at code with its off plates at their settled level: the run from the
    operating point when every plate there is within PLATE_TOL of it, else runs started at a
    plate level refined by a secant on each plate's remaining shift against its start (the run
    from the operating point starts each plate at its DC level). Returns the run, the largest
    shift found on the run from the operating point, and the number of started runs."""
    shift = balance(meas, code, env, run_dir, f"balance_code{code:02d}")
    first = max(abs(v) for v in shift.values())
    last_cycle = (meas.osc.t_stop - 1 / meas.osc.f_hz, meas.osc.t_stop)
    level = plates.plate_means(meas.record, last_cycle, code)
    before = {k: (meas.record[f"p{k[1]}{k[0]}"][0], shift[k]) for k in shift}
    start = {k: level[k] + shift[k] for k in shift}
    runs = 0
    while max(abs(v) for v in shift.values()) > PLATE_TOL:
        if runs == SETTLE_RUNS:
            raise MeasureError(f"code {code}: off plates still {max(map(abs, shift.values())):.3f}"
                               f" V from their settled level after {runs} started runs")
        runs += 1
        meas = transient(code, env, run_dir, ics=plates.preset(code, nets, sides, start),
                         probe=True, tag=f"settled{runs}")
        shift = balance(meas, code, env, run_dir, f"balance_code{code:02d}_{runs}")
        for k in start:
            (x0, r0), x1, r1 = before[k], start[k], shift[k]
            before[k] = (x1, r1)
            start[k] = x1 + (r1 * (x1 - x0) / (r0 - r1) if r0 != r1 else r1)
    return meas, first, runs


def weights(env, run_dir):
    """Bit weights alone, from the coil's and the bank's ac at the corner."""
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    try:
        bits, _ = bank_run(env, run_dir, temp, vdd, coil_run(env, run_dir, temp))
    except (MeasureError, RuntimeError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for i, b in enumerate(bits):
        print(f"c{i}_ff = {b * 1e15:.6g}")
    for i in range(1, 6):
        print(f"weight_bit{i} = {bits[i] / (2 ** i * bits[0]):.6g}")
    return 0


def main(argv):
    env = os.environ
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not env.get(k):
            print(f"model: ${k} is not set", file=sys.stderr)
            return 2
    run_dir = env["SIGNOFF_DIR"]
    if argv == ["weights"]:
        return weights(env, run_dir)
    if argv:
        print(f"model: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            p, ls = parameters(env, run_dir, pool)
            f_model, f_temp = run_model(run_dir, p)
            runs = dict(zip(CODES, pool.map(
                lambda c: transient(c, env, run_dir, probe=c in SETTLED_CODES), CODES)))
            tran = {c: m.osc for c, m in runs.items()}
            nets = plates.bank_plates(env["SIGNOFF_NETLIST"])
            sides = plates.plate_sides(env["SIGNOFF_NETLIST"], nets)
            rest = dict(zip(SETTLED_CODES, pool.map(
                lambda c: settled(c, runs[c], env, run_dir, nets, sides), SETTLED_CODES)))
            temp = float(env["SIGNOFF_TEMP"])
            others = [t for t in TEMPS if t != temp]
            tran_end = dict(zip(others, pool.map(lambda t: end_transient(env, run_dir, t),
                                                 others)))
            if temp in TEMPS:
                tran_end[temp] = tran[DRIFT_CODE]
    except (MeasureError, RuntimeError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(run_dir, "model_codes.csv"), "w") as f:
        f.write("code,f_hz\n")
        f.writelines(f"{c},{f_model[c]:.9e}\n" for c in range(64))
    for k, v in p.items():
        print(f"model: {k:<10} = {v:.6g}")
    for c in ls:
        print(f"model: driven code {c}: amplitude {ls[c]['amp']:.4f} V,"
              f" V3 {ls[c]['v3'] * 1e3:.1f} mV, C {ls[c]['c'] * 1e15:.2f} fF"
              f" (pure sine {ls[c]['c_pure'] * 1e15:.2f} fF),"
              f" loss left {ls[c]['g_left'] * 1e6:.1f} uS, I3 left {ls[c]['i3_left'] * 1e3:.3f} mA")
    err = {c: (f_model[c] - tran[c].f_hz) / tran[c].f_hz * 100 for c in CODES}
    fig = {"err_pct": max(abs(e) for e in err.values())}
    for c in CODES:
        fig[f"err_pct_code{c}"] = err[c]
        fig[f"f_tran_code{c}_ghz"] = tran[c].f_hz * 1e-9
    err_rest = {c: (f_model[c] - m.osc.f_hz) / m.osc.f_hz * 100 for c, (m, _, _) in rest.items()}
    fig["err_pct_settled"] = max(abs(e) for e in err_rest.values())
    for c, (m, first, started) in rest.items():
        fig[f"err_pct_settled_code{c}"] = err_rest[c]
        fig[f"f_settled_code{c}_ghz"] = m.osc.f_hz * 1e-9
        fig[f"plate_shift_code{c}_mv"] = first * 1e3
        fig[f"settled_runs_code{c}"] = started
    fig["f_code0_ghz"] = f_model[0] * 1e-9
    fig["f_code63_ghz"] = f_model[63] * 1e-9
    fig["drift_pct"] = abs(f_temp[TEMPS[1]] - f_temp[TEMPS[0]]) / f_model[DRIFT_CODE] * 100
    fig["drift_tran_pct"] = (abs(tran_end[TEMPS[1]].f_hz - tran_end[TEMPS[0]].f_hz)
                             / tran[DRIFT_CODE].f_hz * 100)
    for t, name in zip(TEMPS, ("cold", "hot")):
        fig[f"err_pct_{name}"] = (f_temp[t] - tran_end[t].f_hz) / tran_end[t].f_hz * 100
        fig[f"f_tran_{name}_ghz"] = tran_end[t].f_hz * 1e-9
    fig["step_max_mhz"] = max(f_model[c] - f_model[c + 1] for c in range(63)) * 1e-6
    fig["step_min_mhz"] = min(f_model[c] - f_model[c + 1] for c in range(63)) * 1e-6
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
