# ------------------------------------------------------------------------------------------------
# datasheet_plots.py   datasheet figures from a sign-off run's folders
# ------------------------------------------------------------------------------------------------
"""python3 -m kasel.datasheet_plots build/signoff/kasel/spec doc

Reads the model, trim and tran benches' run folders of one `signoff run` and writes
doc/datasheet_frequency.png, doc/datasheet_phase_noise.png and doc/datasheet_startup.png."""
import os
import sys

import matplotlib
import numpy as np

from kasel.leeson import leeson_dbc, psig
from kasel.measure import MeasureError, log_figures, read_wrdata, require

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
FIGURE = {"figsize": (6.0, 3.6), "dpi": 110}


def frequency_plot(spec, out):
    fig, ax = plt.subplots(**FIGURE)
    for corner in CORNERS:
        folder = os.path.join(spec, "model", corner)
        codes = np.genfromtxt(os.path.join(folder, "model_codes.csv"), delimiter=",", names=True)
        if len(codes) != 64:
            raise MeasureError(f"{folder}/model_codes.csv: {len(codes)} codes, not 64")
        line, = ax.plot(codes["code"], codes["f_hz"] * 1e-9, label=f"{corner}, model")
        log = os.path.join(folder, "command.log")
        f = log_figures(log)
        names = [f"f_tran_code{c}_ghz" for c in (0, 32, 63)]
        require(f, names, log)
        ax.plot((0, 32, 63), [f[n] for n in names], "o", color=line.get_color(),
                label=f"{corner}, transistors")
    ax.axhline(2.0, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xlim(0, 63)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_frequency.png"))
    plt.close(fig)


def phase_noise_plot(spec, out):
    log = os.path.join(spec, "trim", "tt", "command.log")
    f = log_figures(log)
    require(f, ("f_ghz", "noise_factor", "q_loaded", "rp_ohm", "amp_fund_v", "f_corner_hz",
               "pn_1m_dbc"), log)
    offsets = np.logspace(4, 7, 61)
    temp_k = 27 + 273.15
    pn = [leeson_dbc(df, f["f_ghz"] * 1e9, f["noise_factor"], temp_k,
                     psig(f["amp_fund_v"], f["rp_ohm"]), f["q_loaded"], f["f_corner_hz"])
          for df in offsets]
    fig, ax = plt.subplots(**FIGURE)
    ax.semilogx(offsets, pn)
    ax.plot(1e6, f["pn_1m_dbc"], "o")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz), estimate")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_phase_noise.png"))
    plt.close(fig)


def startup_plot(spec, out):
    d = read_wrdata(os.path.join(spec, "tran", "tt", "tran_wave.dat"))
    t = d["time"]
    keep = t <= 150e-9
    fig, ax = plt.subplots(**FIGURE)
    ax.plot(t[keep] * 1e9, d["vd"][keep], lw=0.5, label="TP - TN")
    ax.plot(t[keep] * 1e9, d["vdd"][keep], lw=0.8, label="VDD")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_startup.png"))
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = argv
    try:
        frequency_plot(spec, out)
        phase_noise_plot(spec, out)
        startup_plot(spec, out)
    except (MeasureError, OSError, ValueError) as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
