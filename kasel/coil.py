# ------------------------------------------------------------------------------------------------
# coil.py           tank coil pi model generator
# ------------------------------------------------------------------------------------------------
"""Kasel tank coil: a pi model of a planar spiral on metal 5, written from its geometry.

    python3 -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice [--check]

Model (each side holds half of the shunt totals):

    TP --RL--+--L-- TN      RL: kit resistor sky130_fd_pr__res_generic_m5, w = trace width,
    TP ---CL--------TN          l = trace length x R_AC/R_DC (skin effect at the design frequency)
    TP --Cox/2-- SP --(2 Rsub || Csub/2)-- VSS,   the same from TN through SN

L    Mohan, del Mar Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral
     inductances", IEEE JSSC 34(10), 1999, section "Expression based on current sheet
     approximation" (coefficients in its table of c1..c4):
         L = mu0 n^2 d_avg c1 / 2 * (ln(c2 / fill) + c3 fill + c4 fill^2)
         d_in = d_out - 2 n w - 2 (n - 1) s,  d_avg = (d_out + d_in) / 2,
         fill = (d_out - d_in) / (d_out + d_in)
RL   Yue and Wong, "Physical modeling of spiral inductors on silicon", IEEE T-ED 47(3), 2000,
     section on the physical model, series resistance:
         R = rho_m len / (w t_eff),  t_eff = delta (1 - exp(-t / delta)),
         delta = sqrt(rho_m / (pi f mu0)),  so R_AC / R_DC = t / t_eff.
Cox, Csub, Rsub (totals; same section of Yue and Wong, with the per-area substrate terms taken
     as a plate of the substrate's thickness):
         Cox = eps0 eps_ox len w / h_ox,  Csub = eps0 eps_si len w / t_sub,
         Rsub = rho_sub t_sub / (len w),  hence Rsub Csub = rho_sub eps_si eps0
     and on each side 2 Rsub x Csub/2 keeps the same time constant.
CL   same section of Yue and Wong: the underpass (metal 4, width w) crossing the turns,
         CL = n_x w^2 eps0 eps_ox / t_gap,  n_x = ceil(n) - 1 turns crossed.
len  trace length, n times the perimeter of the mean turn: 4 d_avg (square),
     8 tan(pi/8) d_avg (octagon). Leads and the underpass's own length are left out.
Background: Zhao, "Characterization, design and modeling of on-chip interleaved transformers"
(master's thesis, Nanyang Technological University, 2008), sections 2.3.2-2.3.3, restates the
t_eff form and the area forms of Cox, Csub and Rsub with their split between the two ends.
"""
import argparse
import math
import os
import sys
import tempfile
import tomllib

MU0 = 4e-7 * math.pi        # H/m
EPS0 = 8.8541878128e-12     # F/m
T_FIG = 27.0                # C: the header's figures; ngspice's tnom, see r_kit()

# Current-sheet coefficients c1, c2, c3, c4 (Mohan et al., table of coefficients).
SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.00, 0.19)}
# Mean-turn perimeter per unit of d_avg.
PERIMETER = {"square": 4.0, "octagon": 8.0 * math.tan(math.pi / 8.0)}
# Metal 5 drawing rules m5.1 / m5.2 (klayout/drc/sky130A_mr.drc): minimum width and space, um.
M5_MIN_UM = 1.6

FIELDS = {
    "geometry": ("shape", "d_out_um", "width_um", "spacing_um", "turns"),
    "metal": ("thickness_um", "sheet_ohm", "width_offset_um"),
    "oxide": ("height_um", "underpass_gap_um", "eps_r"),
    "substrate": ("rho_ohm_cm", "eps_r", "thickness_um"),
    "model": ("frequency_hz",),
}

COMMAND = "python3 -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice"


class GeometryError(ValueError):
    """A geometry file that can't describe a coil."""


def read_geometry(text):
    """Parse and check the TOML text; every field present, known, a finite number, > 0."""
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise GeometryError(f"not valid TOML: {e}") from None
    unknown = sorted(set(doc) - set(FIELDS))
    if unknown:
        raise GeometryError(f"unknown section(s): {', '.join(unknown)}")
    g = {}
    for sec, names in FIELDS.items():
        if not isinstance(doc.get(sec), dict):
            raise GeometryError(f"missing section [{sec}]")
        extra = sorted(set(doc[sec]) - set(names))
        if extra:
            raise GeometryError(f"unknown field(s) in [{sec}]: {', '.join(extra)}")
        for name in names:
            if name not in doc[sec]:
                raise GeometryError(f"missing field {sec}.{name}")
            v = doc[sec][name]
            key = f"{sec}.{name}"
            if name == "shape":
                if v not in SHEET:
                    raise GeometryError(f"{key} must be one of {sorted(SHEET)}, got {v!r}")
            elif isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise GeometryError(f"{key} must be a number, got {v!r}")
            elif v <= 0 and name != "width_offset_um":
                raise GeometryError(f"{key} must be > 0, got {v!r}")
            g[key] = v if name == "shape" else float(v)
    n, w, s = g["geometry.turns"], g["geometry.width_um"], g["geometry.spacing_um"]
    if n < 1:
        raise GeometryError(f"geometry.turns must be >= 1, got {n:g}")
    if w < M5_MIN_UM or s < M5_MIN_UM:
        raise GeometryError(f"metal 5 width and spacing must be >= {M5_MIN_UM} um (m5.1, m5.2),"
                            f" got width {w:g}, spacing {s:g}")
    d_in = g["geometry.d_out_um"] - 2 * n * w - 2 * (n - 1) * s
    if d_in <= 0:
        raise GeometryError(f"{n:g} turns of width {w:g} um and spacing {s:g} um don't fit in "
                            f"d_out = {g['geometry.d_out_um']:g} um (inner diameter {d_in:g} um)")
    if w + g["metal.width_offset_um"] <= 0:
        raise GeometryError("metal.width_offset_um leaves no electrical width")
    return g


def num(x):
    """The one number format of the netlist; figures are computed from these rounded values."""
    return f"{x:.6e}"


def elements(g):
    """Element values (SI) of the model from the checked geometry g."""
    um = 1e-6
    shape, n = g["geometry.shape"], g["geometry.turns"]
    d_out, w = g["geometry.d_out_um"] * um, g["geometry.width_um"] * um
    s = g["geometry.spacing_um"] * um
    t, f = g["metal.thickness_um"] * um, g["model.frequency_hz"]

    d_in = d_out - 2 * n * w - 2 * (n - 1) * s
    d_avg = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    c1, c2, c3, c4 = SHEET[shape]
    L = MU0 * n**2 * d_avg * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)
    length = n * PERIMETER[shape] * d_avg

    rho_m = g["metal.sheet_ohm"] * t                   # ohm m, from the kit's sheet resistance
    delta = math.sqrt(rho_m / (math.pi * f * MU0))
    t_eff = delta * (1 - math.exp(-t / delta))
    k_ac = t / t_eff                                   # R_AC / R_DC

    area = length * w
    eps_ox = EPS0 * g["oxide.eps_r"]
    eps_si = EPS0 * g["substrate.eps_r"]
    rho_sub = g["substrate.rho_ohm_cm"] * 1e-2         # ohm m
    t_sub = g["substrate.thickness_um"] * um
    cox = eps_ox * area / (g["oxide.height_um"] * um)
    csub = eps_si * area / t_sub
    rsub = rho_sub * t_sub / area
    n_cross = math.ceil(n) - 1
    cl = n_cross * w**2 * eps_ox / (g["oxide.underpass_gap_um"] * um)

    return dict(d_in=d_in, d_avg=d_avg, fill=fill, length=length, n_cross=n_cross,
                L=L, delta=delta, t_eff=t_eff, k_ac=k_ac,
                rl_w_um=w / um, rl_l_um=length * k_ac / um,
                CL=cl, Cox_side=cox / 2, Rsub_side=2 * rsub, Csub_side=csub / 2,
                tau_kit=rho_sub * eps_si)


def r_kit(g, w_um, l_um):
    """RL as the kit's model gives it at T_FIG with g's sheet resistance: rsh l / (w + dw_e).
    The kit writes tref = 30 C, which ngspice 45 drops ("unrecognized parameter (tref)"), so the
    reference is ngspice's tnom, 27 C: at T_FIG the temperature factor is 1."""
    return g["metal.sheet_ohm"] * l_um / (w_um + g["metal.width_offset_um"])


def z_diff(v, f):
    """Impedance TP-TN, VSS grounded, of the written values v (dict of floats) at f."""
    jw = 2j * math.pi * f
    z_series = v["RL"] + jw * v["L"]
    z_side = 1 / (jw * v["Cox_side"]) + 1 / (1 / v["Rsub_side"] + jw * v["Csub_side"])
    y_shunt = jw * v["CL"] + 1 / (2 * z_side)          # the two sides in series through VSS
    return 1 / (1 / z_series + y_shunt), y_shunt


def self_resonance(v, f0):
    """First f above f0 where Im(Z) = 0 (bisection on the sign; None below 100 f0)."""
    lo, hi = f0, f0
    while z_diff(v, hi)[0].imag > 0:
        lo, hi = hi, hi * 1.25
        if hi > 100 * f0:
            return None
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if z_diff(v, mid)[0].imag > 0 else (lo, mid)
    return (lo + hi) / 2


def figures(g):
    """Element values as written (read back from their text) and the figures computed from them."""
    e = elements(g)
    f = g["model.frequency_hz"]
    v = {k: float(num(e[k])) for k in ("L", "CL", "Cox_side", "Rsub_side", "Csub_side")}
    v["w_um"], v["l_um"] = float(f"{e['rl_w_um']:.4f}"), float(f"{e['rl_l_um']:.4f}")
    v["RL"] = r_kit(g, v["w_um"], v["l_um"])
    z, y_shunt = z_diff(v, f)
    w0 = 2 * math.pi * f
    fig = dict(L_f=z.imag / w0, Q=z.imag / z.real, Rp=1 / (1 / z).real,
               Rp_series=(w0 * v["L"]) ** 2 / v["RL"], C_coil=y_shunt.imag / w0,
               R_dc=r_kit(g, v["w_um"], e["length"] * 1e6), srf=self_resonance(v, f),
               tau_side=v["Rsub_side"] * v["Csub_side"], tau_kit=e["tau_kit"])
    return e, v, fig


def render(g):
    """The whole netlist text for geometry g (deterministic)."""
    e, v, x = figures(g)
    f = g["model.frequency_hz"]
    fig = [
        f"geometry: {g['geometry.shape']}, d_out {g['geometry.d_out_um']:.2f} um, "
        f"width {g['geometry.width_um']:.2f} um, spacing {g['geometry.spacing_um']:.2f} um, "
        f"{g['geometry.turns']:g} turns",
        f"  d_in {e['d_in'] * 1e6:.2f} um, d_avg {e['d_avg'] * 1e6:.2f} um, fill ratio "
        f"{e['fill']:.4f}, trace length {e['length'] * 1e6:.1f} um",
        f"metal 5: skin depth {e['delta'] * 1e6:.3f} um at {f / 1e9:.3f} GHz, t_eff "
        f"{e['t_eff'] * 1e6:.3f} um, R_AC/R_DC {e['k_ac']:.4f}",
        "",
        f"Figures at {f / 1e9:.3f} GHz, {T_FIG:.0f} C, typical res (rsh {g['metal.sheet_ohm']} "
        "ohm/sq), from the values written below:",
        f"  L at f = Im(Z)/w          {x['L_f'] * 1e9:8.4f} nH   (Z: TP to TN, VSS grounded)",
        f"  Q      = Im(Z)/Re(Z)      {x['Q']:8.4f}",
        f"  Rp     = 1/Re(1/Z)        {x['Rp']:8.2f} ohm",
        f"  L      (series element)   {v['L'] * 1e9:8.4f} nH",
        f"  RL     (kit, R_AC)        {v['RL']:8.4f} ohm   (R_DC {x['R_dc']:.4f} ohm)",
        f"  (w L)^2 / RL              {x['Rp_series']:8.2f} ohm   (series branch alone)",
        f"  C_coil = Im(Y_shunt)/w    {x['C_coil'] * 1e15:8.2f} fF   (differential; CL "
        f"{v['CL'] * 1e15:.2f} fF)",
        "  self-resonance (Im Z = 0) "
        + (f"{x['srf'] / 1e9:8.4f} GHz" if x["srf"] else "none below 100 f"),
        f"  Rsub' x Csub'             {x['tau_side']:.6e} s each side (2 Rsub x Csub/2)",
        f"  rho x eps_r x eps_0       {x['tau_kit']:.6e} s",
        "A frequency model takes the series L and RL with C_coil; L at f already holds C_coil.",
    ]
    head = [
        "* " + "-" * 96,
        "* kasel_coil.spice    tank coil, pi model of the metal-5 spiral",
        "* " + "-" * 96,
        "* GENERATED FILE - do not edit by hand. Made from kasel/coil_geometry.toml by",
        f"*   {COMMAND}",
        "* kasel_coil: the tank coil, a pi model of a planar spiral on metal 5 (equations and",
        "* their sources in kasel/coil.py). RL is the kit's metal-5 resistor, so RL follows the",
        "* res corners and temperature; its w and l are in um (the kit sets .option scale=1.0u).",
        "*",
    ]
    body = [
        ".subckt kasel_coil TP TN VSS",
        f"* series loss: {e['length'] * 1e6:.1f} um of trace, length x R_AC/R_DC {e['k_ac']:.4f}",
        f"RL TP NMID sky130_fd_pr__res_generic_m5 w={v['w_um']:.4f} l={v['l_um']:.4f}",
        "* current-sheet inductance of the spiral",
        f"L1 NMID TN {num(v['L'])}",
        f"* underpass (metal 4) under {e['n_cross']} turn(s)",
        f"CL TP TN {num(v['CL'])}",
        "* each side: half the oxide capacitance, then twice the substrate resistance in parallel",
        "* with half its capacitance (the same rho x eps time constant)",
        f"COXP TP SP {num(v['Cox_side'])}",
        f"RSUBP SP VSS {num(v['Rsub_side'])}",
        f"CSUBP SP VSS {num(v['Csub_side'])}",
        f"COXN TN SN {num(v['Cox_side'])}",
        f"RSUBN SN VSS {num(v['Rsub_side'])}",
        f"CSUBN SN VSS {num(v['Csub_side'])}",
        ".ends kasel_coil",
    ]
    return "\n".join(head + [("* " + x).rstrip() for x in fig] + ["*"] + body) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m kasel.coil", description=__doc__.split("\n")[0])
    ap.add_argument("geometry", help="TOML geometry file")
    ap.add_argument("-o", "--output", required=True, help="netlist to write (or check)")
    ap.add_argument("--check", action="store_true",
                    help="regenerate in memory; exit 1 if the output file differs")
    a = ap.parse_args(argv)
    try:
        with open(a.geometry, encoding="utf-8") as fh:
            text = render(read_geometry(fh.read()))
    except (OSError, GeometryError) as e:
        print(f"kasel.coil: error: {e}", file=sys.stderr)
        return 2
    if a.check:
        try:
            with open(a.output, encoding="utf-8") as fh:
                same = fh.read() == text
        except OSError as e:
            print(f"kasel.coil: error: {e}", file=sys.stderr)
            return 2
        if not same:
            print(f"kasel.coil: {a.output} differs from its regeneration: run {COMMAND}",
                  file=sys.stderr)
            return 1
        print(f"kasel.coil: {a.output} is up to date")
        return 0
    tmp = None
    try:
        fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(a.output)),
                                   prefix=".kasel_coil.", suffix=".tmp")
        with os.fdopen(fd, "w", encoding="utf-8") as fh:
            fh.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, a.output)           # the whole file or nothing
    except OSError as e:
        if tmp and os.path.exists(tmp):
            os.unlink(tmp)
        print(f"kasel.coil: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
