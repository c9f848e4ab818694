"""Figures of the tran bench: the whole oscillator from a supply ramp (run as signoff's post step).

Reads tran_wave.dat that benches/tran.sp writes in $SIGNOFF_DIR and prints `name = number` lines:
lo_swing_vpk (differential buffer output, peak), power_mw (supply power over the same whole
cycles), f_ghz, startup_ns (from the start of the supply ramp to 90 % of the settled tank
amplitude), and the swing rules' extremes (R2): the bank plates' highest and lowest points, the
highest point of a plate above VDD, and the largest voltage across any switch terminal pair.
Exits non-zero when the run did not start, did not settle, or breaks a swing rule.
"""
import os
import sys

import numpy as np

from kasel.measure import MeasureError, average_power, oscillation, read_wrdata, startup_time

WINDOW_CYCLES = 40      # whole cycles at the end of the record (>= 20, about 20 ns)
V_MAX_PAIR = 1.98       # no device terminal pair above the highest supply
V_FWD = 0.3             # a junction forward by more than this is taken as conducting (at 0.3 V a
                        # diode passes ~1e-6 of its 0.65 V current)
V_OFF_GS = 0.2          # an off switch's gate-source voltage stays below this (Vt ~0.4-0.7 V)
BITS = range(6)


def swing_rules(d, window, code):
    """Extremes over the window of the nodes that swing, and the rule violations found."""
    sel = (d["time"] >= window[0]) & (d["time"] <= window[1])
    w = {k: v[sel] for k, v in d.items()}
    vdd = w["vdd"]
    out, bad = {}, []
    plates = [f"p{s}{b}" for b in BITS for s in "ab"]
    for k in plates + [f"g{b}" for b in BITS]:
        if k not in w:
            raise MeasureError(f"vector {k} missing from the record")
    pmax = max(float(np.max(w[k])) for k in plates)
    pmin = min(float(np.min(w[k])) for k in plates)
    over = max(float(np.max(w[k] - vdd)) for k in plates)
    pair = 0.0
    for b in BITS:
        pa, pb, g = w[f"pa{b}"], w[f"pb{b}"], w[f"g{b}"]
        pair = max(pair, float(np.max(np.abs(pa - g))), float(np.max(np.abs(pb - g))),
                   float(np.max(np.abs(pa - pb))), float(np.max(pa)), float(np.max(pb)))
        if not code >> b & 1:
            # off: the gate is low; the switch's source is its lower plate
            vgs = float(np.max(g - np.minimum(pa, pb)))
            if vgs > V_OFF_GS:
                bad.append(f"bit {b} off switch reaches Vgs {vgs:.3f} V (> {V_OFF_GS} V)")
    out.update(plate_max_v=pmax, plate_min_v=pmin, plate_over_vdd_v=over, switch_pair_max_v=pair)
    if pmin < -V_FWD:
        bad.append(f"a plate falls to {pmin:.3f} V: n+ to substrate forward by more than {V_FWD} V")
    if pair > V_MAX_PAIR:
        bad.append(f"a switch terminal pair reaches {pair:.3f} V (> {V_MAX_PAIR} V)")
    # tank nodes: NMOS n+ drains to substrate, PMOS p+ drains to their n-well at VTOP
    tmin = min(float(np.min(w["tp"])), float(np.min(w["tn"])))
    tover = max(float(np.max(w["tp"] - w["vtop"])), float(np.max(w["tn"] - w["vtop"])))
    # core devices: NMOS drain-gate is TP-TN; PMOS source-drain is VTOP-TP or VTOP-TN
    tpair = max(float(np.max(np.abs(w["tp"] - w["tn"]))),
                float(np.max(w["vtop"] - np.minimum(w["tp"], w["tn"]))))
    out.update(tank_min_v=tmin, tank_over_vtop_v=tover, core_pair_max_v=tpair)
    if tpair > V_MAX_PAIR:
        bad.append(f"a core terminal pair reaches {tpair:.3f} V (> {V_MAX_PAIR} V)")
    if tmin < -V_FWD:
        bad.append(f"a tank node falls to {tmin:.3f} V: n+ drain forward by more than {V_FWD} V")
    if tover > V_FWD:
        bad.append(f"a tank node rises {tover:.3f} V above VTOP: p+ drain forward")
    # buffer gates: the p+ of their bias devices sits in an n-well at VDD
    gover = max(float(np.max(w["gb1"] - vdd)), float(np.max(w["gb2"] - vdd)))
    out.update(buf_gate_over_vdd_v=gover)
    if gover > V_FWD:
        bad.append(f"a buffer gate rises {gover:.3f} V above VDD: p+ forward")
    return out, bad


def figures(path, code=32):
    d = read_wrdata(path)
    for k in ("vd", "vo", "vdd", "idd", "tp", "tn", "vtop", "gb1", "gb2"):
        if k not in d:
            raise MeasureError(f"vector {k} missing from {path}")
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
    rules, bad = swing_rules(d, (tank.t_start, tank.t_stop), code)
    fig.update(rules)
    return fig, bad


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run, "tran_wave.dat")
    try:
        fig, bad = figures(path)
    except MeasureError as e:
        print(f"tran: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for b in bad:
        print(f"tran: swing rule broken: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
