# ------------------------------------------------------------------------------------------------
# tran_figures.py    figures of the tran and codestep benches
# ------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

from kasel.measure import (MeasureError, average_power, oscillation, read_wrdata, require,
                           startup_time)
from kasel.stress import PROBED_CORE_NETS, macro_pairs, worst_pair

# ---- limits and windows
WINDOW_CYCLES = 40      # whole cycles at the end of the record (>= 20, about 20 ns)
RAMP_END = 40e-9        # the supply ramp (20 ns) and 20 ns of its ringing
V_MAX_PAIR = 1.98       # no device terminal pair above the highest supply
V_FWD = 0.3             # a junction forward by more than this is taken as conducting (at 0.3 V a
                        # diode passes ~1e-6 of its 0.65 V current)

TP, TN, VTOP = "xvco.tp", "xvco.tn", "xvco.vtop"
GB1, GB2 = "xvco.xbuf.gb1", "xvco.xbuf.gb2"
PLATES = tuple(f"xvco.xcore.{n}" for n in PROBED_CORE_NETS)


def swing_rules(w):
    """Extremes of the tank and buffer nodes over a window, and the rule violations found."""
    out, bad = {}, []

    # tank nodes: NMOS n+ drains to substrate, PMOS p+ drains to their n-well at VTOP
    tmin = min(float(np.min(w[TP])), float(np.min(w[TN])))
    tover = max(float(np.max(w[TP] - w[VTOP])), float(np.max(w[TN] - w[VTOP])))
    # core devices: NMOS drain-gate is TP-TN; PMOS source-drain is VTOP-TP or VTOP-TN
    tpair = max(float(np.max(np.abs(w[TP] - w[TN]))),
                float(np.max(w[VTOP] - np.minimum(w[TP], w[TN]))))
    out.update(tank_min_v=tmin, tank_over_vtop_v=tover, core_pair_max_v=tpair)
    if tpair > V_MAX_PAIR:
        bad.append(f"a core terminal pair reaches {tpair:.3f} V (> {V_MAX_PAIR} V)")
    if tmin < -V_FWD:
        bad.append(f"a tank node falls to {tmin:.3f} V: n+ drain forward by more than {V_FWD} V")
    if tover > V_FWD:
        bad.append(f"a tank node rises {tover:.3f} V above VTOP: p+ drain forward")

    # buffer gates: the p+ of their bias devices sits in an n-well at VDD
    gover = max(float(np.max(w[GB1] - w["vdd"])), float(np.max(w[GB2] - w["vdd"])))
    out.update(buf_gate_over_vdd_v=gover)
    if gover > V_FWD:
        bad.append(f"a buffer gate rises {gover:.3f} V above VDD: p+ forward")
    return out, bad


def stress(d, pairs, window, ramp):
    """Largest pair over the window, largest excess over the rail during the ramp window, and
    the rail's highest point.

    These are judged by their own rows and never stop the run: an exit would void the locked
    figures of the same run and hide the value that broke the rule."""
    pair, worst = worst_pair(d, pairs, window)
    over, over_pair = worst_pair(d, pairs, ramp, rail="vdd")
    fig = {"pair_max_v": pair, "ramp_over_rail_mv": over * 1e3,
           "rail_max_v": float(np.max(d["vdd"]))}
    notes = [f"largest pair {worst[0]} - {worst[1]}",
             f"largest excess over the rail {over_pair[0]} - {over_pair[1]}"]
    return fig, notes


def figures(path, pairs=None):
    d = read_wrdata(path)
    require(d, ("vd", "vo", "idd", "vdd", TP, TN, VTOP, GB1, GB2), path)
    pairs = macro_pairs() if pairs is None else pairs
    t = d["time"]
    tank = oscillation(t, d["vd"], min_cycles=WINDOW_CYCLES)
    lo = oscillation(t, d["vo"], min_cycles=WINDOW_CYCLES)
    p = average_power(t, d["vdd"], -d["idd"], tank.t_start, tank.t_stop)
    fig = {
        "lo_swing_vpk": lo.amp_v,
        "power_mw": p * 1e3,
        "f_ghz": tank.f_hz * 1e-9,
        "tank_vpk": tank.amp_v,
        "startup_ns": startup_time(t, d["vd"], tank.amp_v) * 1e9,
    }
    window = (tank.t_start, tank.t_stop)
    sel = (t >= window[0]) & (t <= window[1])
    rules, bad = swing_rules({k: v[sel] for k, v in d.items()})
    fig.update(rules)
    fig["rail_ripple_mv"] = float(np.ptp(d["vdd"][sel])) * 1e3
    more, notes = stress(d, pairs, window, (0.0, RAMP_END))
    fig.update(more)
    plates, plate_notes = plate_figures(d, pairs, window)
    fig.update(plates)
    return fig, bad, notes + plate_notes


def plate_figures(d, pairs, window):
    """The probed bank plates' lowest point, and the largest pair of a device on them, over the
    settled window."""
    require(d, PLATES, "the record")
    t = d["time"]
    sel = (t >= window[0]) & (t <= window[1])
    lowest = min(float(np.min(d[n][sel])) for n in PLATES)
    on_plates = [p for p in pairs if p[0] in PLATES or p[1] in PLATES]
    pair, worst = worst_pair(d, on_plates, window)
    return ({"plate_min_v": lowest, "switch_pair_max_v": pair},
            [f"largest pair on a plate {worst[0]} - {worst[1]}"])


def codestep_figures(path, t_first_step, pairs=None):
    """Pair figures of the code-step bench from its first step to the end."""
    d = read_wrdata(path)
    require(d, ("vd", "vdd"), path)
    pairs = macro_pairs() if pairs is None else pairs
    t = d["time"]
    if not t[0] < t_first_step < t[-1]:
        raise MeasureError(f"first step at {t_first_step:.3g} s lies outside the record")
    window = (t_first_step, float(t[-1]))
    pair, worst = worst_pair(d, pairs, window)
    over, over_pair = worst_pair(d, pairs, window, rail="vdd")
    fig = {"pair_max_v": pair, "over_rail_mv": over * 1e3, "rail_max_v": float(np.max(d["vdd"]))}
    notes = [f"largest pair {worst[0]} - {worst[1]}",
             f"largest excess over the rail {over_pair[0]} - {over_pair[1]}"]
    return fig, notes


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    args = sys.argv[1:]
    try:
        if args and args[0] == "--codestep":
            fig, notes = codestep_figures(os.path.join(run, "codestep_wave.dat"), float(args[1]))
            bad = []
        else:
            fig, bad, notes = figures(os.path.join(run, "tran_wave.dat"))
    except (MeasureError, IndexError, ValueError) as e:
        print(f"tran: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for n in notes:
        print(f"tran: {n}")
    for b in bad:
        print(f"tran: swing rule broken: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
