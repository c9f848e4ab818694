# ------------------------------------------------------------------------------------------------
# pushing_figures.py    supply pushing from the pushing bench
# ------------------------------------------------------------------------------------------------
"""Figures of the pushing bench (signoff's post step): frequency at VDD -/+ 0.1 V, code 32.

Reads push_lo.dat and push_hi.dat that benches/pushing.sp writes in $SIGNOFF_DIR; each frequency
comes from interpolated zero crossings over the last 20 whole cycles of a settled envelope.
Prints pushing_mhz_per_v = |f_hi - f_lo| / (v_hi - v_lo), f_lo_ghz, f_hi_ghz. Exits non-zero when
either run did not start or did not settle.
"""
import os
import sys

from kasel.measure import MeasureError, oscillation, read_wrdata


def supply_and_f(path):
    d = read_wrdata(path)
    for k in ("vd", "vsup"):
        if k not in d:
            raise MeasureError(f"vector {k} missing from {path}")
    osc = oscillation(d["time"], d["vd"], min_cycles=20)
    return float(d["vsup"][-1]), osc.f_hz


def pushing(lo_path, hi_path):
    v_lo, f_lo = supply_and_f(lo_path)
    v_hi, f_hi = supply_and_f(hi_path)
    if not abs(v_hi - v_lo - 0.2) <= 0.01:
        raise MeasureError(f"supply steps {v_lo:.3f} V and {v_hi:.3f} V are not 0.2 V apart")
    return {"pushing_mhz_per_v": abs(f_hi - f_lo) / (v_hi - v_lo) * 1e-6,
            "f_lo_ghz": f_lo * 1e-9, "f_hi_ghz": f_hi * 1e-9}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = pushing(os.path.join(run, "push_lo.dat"), os.path.join(run, "push_hi.dat"))
    except MeasureError as e:
        print(f"pushing: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
