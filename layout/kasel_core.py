#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# kasel_core.py    draws the Kasel core and its open twin
# ------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import gen_core  # noqa: E402  fixed MIM count, one place for it

# ------------------------------------------------------------------------------------------------
# Device sizes (um), as in spice/kasel_gm.spice, kasel_tail.spice, kasel_bank_unit.spice, gen_core.py
# ------------------------------------------------------------------------------------------------
SIZES = {
    "nmos_pair":      {"w": 160.0,  "l": 0.25, "nf": 32},   # XMN1, XMN2 each, nfet_01v8_lvt
    "pmos_pair":      {"w": 240.0,  "l": 0.15, "nf": 48},   # XMP1, XMP2 each, pfet_01v8
    "coupling_mim":   {"w": 8.5,    "l": 8.5},              # XCC1, XCC2
    "gate_bias":      {"w": 4.0,    "l": 0.5},              # XMB1, XMB2, nfet_01v8_lvt
    "tail_diode":     {"w": 80.0,   "l": 0.5,  "nf": 4},    # XMD, pfet_01v8
    "tail_out":       {"w": 2160.0, "l": 0.5},              # XMT, pfet_01v8, fingers of the diode's width
    "bypass_mim":     {"w": 27.0,   "l": 27.0, "count": 2}, # XCB1, XCB2
    "vtop_mim":       {"w": 31.0,   "l": 31.0, "count": 2}, # XCT1, XCT2
    "vg_mirror":      {"w": 20.0,   "l": 0.5,  "nf": 4},    # XMPM, pfet_01v8
    "vg_diode":       {"w": 2.0,    "l": 1.0},              # XMNR, nfet_01v8
    "vg_sink":        {"w": 2.0,    "l": 1.0},              # XMNS, nfet_01v8
    "vg_drop":        {"w": 0.75,   "l": 0.15},             # XMVD, pfet_01v8
    "vg_mim":         {"w": 22.0,   "l": 22.0},             # XCG
    "unit_mim":       {"w": 3.29,   "l": 3.29},             # XCA, XCB
    "switch":         {"w": 8.0,    "l": 0.15},             # XMS, nfet_01v8
    "plate_pulldown": {"w": 2.0,    "l": 0.15},             # XMBA, XMBB, nfet_01v8_lvt
    "plate_clamp":    {"w": 0.42,   "l": 0.5},              # XMCA, XMCB, nfet_01v8_lvt
    "plate_sink":     {"w": 0.42,   "l": 4.0},              # XMKA, XMKB, nfet_01v8
    "fixed_mim":      {"w": gen_core.FIX_W, "l": gen_core.FIX_W, "count": gen_core.fix_count()},  # XCF00..
    "bits":           {"count": 6},                         # unit cells 2**bit for bit 0..5
}

# ------------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
# The kit's fill-block (waffle drop) layers of metals 3 to 5: chip fill stays out of what they cover
FILL_BLOCK = {"cmm3": (107, 24), "cmm4": (112, 4), "cmm5": (117, 4)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Cuts: size, space, enclosure by the metal below and above (the larger one-way value on all sides).
CUTS = {
    "mcon": (170, 190, "li", 0, "met1", 60),
    "via1": (150, 170, "met1", 85, "met2", 85),
    "via2": (200, 200, "met2", 85, "met3", 65),
    "via3": (200, 200, "met3", 90, "met4", 65),
    "via4": (800, 800, "met4", 190, "met5", 310),
}
METALS = ["met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# Electromigration: the kit's average DC limits at 90 C taken at half for 105 C, and the core's
# DC current at fast_hot (about 4 mA) rounded up
CORE_MA = 5.0
EM_CUT_MA = {"via1": 0.145, "via2": 0.24, "via3": 0.24, "via4": 1.2}
EM_WIDTH_MA = {"met1": 1.4, "met2": 1.4, "met3": 3.4, "met4": 3.4, "met5": 5.1}

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LAYER_PROPS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

SD = 290           # source/drain diffusion width
BAR_GAP = 250      # diffusion to gate contact bar
BAR_H = 330        # gate contact bar height
GRID = 5


def nm(value_um):
    return int(round(value_um * 1000.0 / GRID)) * GRID


def snap(value):
    return int(value // GRID) * GRID


# ------------------------------------------------------------------------------------------------
# Pen: boxes in nm, optionally mirrored about a vertical line
# ------------------------------------------------------------------------------------------------
class Pen:
    def __init__(self, cell, layout, mirror_x=None):
        self.cell, self.layout, self.mirror_x = cell, layout, mirror_x
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def mirrored(self, axis):
        return Pen(self.cell, self.layout, axis)

    def box(self, layer, x1, y1, x2, y2):
        """Draws a box given in this pen's own frame and returns it in that frame."""
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        ax1, ax2 = x1, x2
        if self.mirror_x is not None:
            ax1, ax2 = 2 * self.mirror_x - x2, 2 * self.mirror_x - x1
        if x2 > x1 and y2 > y1:
            self.cell.shapes(self.index[layer]).insert(db.Box(ax1, y1, ax2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, name, x, y):
        """A net name without a pin, at a point of this pen's frame."""
        if self.mirror_x is not None:
            x = 2 * self.mirror_x - x
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(name, db.Trans(db.Point(int(x), int(y)))))

    def pin(self, metal, name, x1, y1, x2, y2):
        if self.mirror_x is not None:
            x1, x2 = 2 * self.mirror_x - x1, 2 * self.mirror_x - x2
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        pin = self.layout.layer(*PIN[metal])
        text = self.layout.layer(*TEXT[metal])
        self.cell.shapes(pin).insert(db.Box(x1, y1, x2, y2))
        at = db.Trans(db.Point((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(pin).insert(db.Text(name, at))
        self.cell.shapes(text).insert(db.Text(name, at))


def fit(a, b, size, space):
    """Start coordinates of as many cuts as fit in [a, b], centred."""
    count = max(1, (b - a + space) // (size + space))
    used = count * size + (count - 1) * space
    start = a + snap((b - a - used) // 2)
    return [start + i * (size + space) for i in range(count)]


def cuts(pen, layer, x1, y1, x2, y2, size, space):
    assert x2 - x1 >= size and y2 - y1 >= size, (layer, x1, y1, x2, y2)
    xs, ys = fit(x1, x2, size, space), fit(y1, y2, size, space)
    for x in xs:
        for y in ys:
            pen.box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via(pen, cut, x1, y1, x2, y2, metals=True):
    """Cut array filling a box that both metals cover."""
    size, space, lower, enc_lo, upper, enc_hi = CUTS[cut]
    inset = max(enc_lo, enc_hi)
    if metals:
        pen.box(lower, x1, y1, x2, y2)
        pen.box(upper, x1, y1, x2, y2)
    return cuts(pen, cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def stack(pen, x1, y1, x2, y2, low, high):
    """Metal pads from low to high over one box, with their cuts."""
    i, j = METALS.index(low), METALS.index(high)
    for k in range(i, j + 1):
        pen.box(METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        via(pen, CUT_ABOVE[METALS[k]], x1, y1, x2, y2, metals=False)


# ------------------------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------------------------
def sd_contact(pen, cx, y1, y2, strap_min=400):
    """licon, li, mcon and met1 strap up a source/drain column at cx over diffusion y1..y2."""
    licons = fit(y1 + 60, y2 - 60, 170, 170)
    for y in licons:
        pen.box("licon", cx - 85, y, cx + 85, y + 170)
    ly1, ly2 = licons[0] - 80, licons[-1] + 170 + 80
    pen.box("li", cx - 85, ly1, cx + 85, ly2)
    mcons = fit(ly1, ly2, 170, 190)
    for y in mcons:
        pen.box("mcon", cx - 85, y, cx + 85, y + 170)
    my1, my2 = mcons[0] - 60, mcons[-1] + 170 + 60
    if my2 - my1 < strap_min:
        grow = snap((strap_min - (my2 - my1)) // 2 + GRID)
        my1, my2 = my1 - grow, my2 + grow
    return pen.box("met1", cx - 130, my1, cx + 130, my2)


def poly_contact(pen, x1, x2, y1):
    """Gate contact bar of poly from x1 to x2, bottom at y1; returns its met1 box."""
    if x2 - x1 < 270:
        grow = snap((270 - (x2 - x1)) // 2 + GRID)
        x1, x2 = x1 - grow, x2 + grow
    y2 = y1 + BAR_H
    pen.box("poly", x1, y1, x2, y2)
    licons = fit(x1 + 50, x2 - 50, 170, 170)
    for x in licons:
        pen.box("licon", x, y1 + 80, x + 170, y1 + 250)
    pen.box("npc", licons[0] - 100, y1 - 20, licons[-1] + 270, y2 + 20)
    lx1, lx2 = licons[0] - 80, licons[-1] + 250
    pen.box("li", lx1, y1 + 80, lx2, y1 + 250)
    mcons = fit(lx1, lx2, 170, 190)
    for x in mcons:
        pen.box("mcon", x, y1 + 80, x + 170, y1 + 250)
    cy = y1 + 165
    mx1, mx2 = mcons[0] - 60, mcons[-1] + 230
    if mx2 - mx1 < 400:
        grow = snap((400 - (mx2 - mx1)) // 2 + GRID)
        mx1, mx2 = mx1 - grow, mx2 + grow
    return pen.box("met1", mx1, cy - 130, mx2, cy + 130)


def mos_row(pen, x0, y0, kind, lengths, wf, gates, sds, sides):
    """A row of fingers: gates[i] and sides[i] ("T", "B" or "TB") per finger, sds[i] per column.

    Returns the met1 straps {index: (net, box)} and gate bars [(net, side, box, (first, last))].
    """
    nf = len(gates)
    if isinstance(lengths, int):
        lengths = [lengths] * nf
    xs = [x0]
    for l in lengths:
        xs.append(xs[-1] + SD + l)
    xr = xs[-1] + SD
    pen.box("diff", x0, y0, xr, y0 + wf)
    implant = "psdm" if kind == "p" else "nsdm"
    pen.box(implant, x0 - 125, y0 - 125, xr + 125, y0 + wf + 125)
    if kind == "nlvt":
        pen.box("lvtn", x0 - 180, y0 - 180, xr + 180, y0 + wf + 180)
    straps = {}
    for i, net in enumerate(sds):
        straps[i] = (net, sd_contact(pen, xs[i] + SD // 2, y0, y0 + wf))
    top_bar = y0 + wf + BAR_GAP
    bottom_bar = y0 - BAR_GAP - BAR_H
    for i in range(nf):
        gx = xs[i] + SD
        low = bottom_bar if "B" in sides[i] else y0 - 130
        high = top_bar + BAR_H if "T" in sides[i] else y0 + wf + 130
        pen.box("poly", gx, low, gx + lengths[i], high)
    bars = []
    for side, by in (("T", top_bar), ("B", bottom_bar)):
        i = 0
        while i < nf:
            if side not in sides[i]:
                i += 1
                continue
            j = i
            while j + 1 < nf and gates[j + 1] == gates[i] and side in sides[j + 1]:
                j += 1
            bx1, bx2 = xs[i] + SD, xs[j] + SD + lengths[j]
            bars.append((gates[i], side, poly_contact(pen, bx1, bx2, by), (i, j)))
            i = j + 1
    return {"straps": straps, "bars": bars, "x": (x0, xr), "y": (y0, y0 + wf), "xs": xs}


def strap_vias(pen, row, net, y1, y2):
    """via1 from every met1 strap of net into a met2 strap spanning y1..y2."""
    for _, (name, (sx1, sy1, sx2, sy2)) in row["straps"].items():
        if name != net:
            continue
        a, b = max(y1, sy1) + 85, min(y2, sy2) - 85
        if b - a >= 150:
            cuts(pen, "via1", sx1 + 55, a, sx2 - 55, b, 150, 170)


def bar_vias(pen, row, net, side):
    for name, s, (x1, y1, x2, y2), _ in row["bars"]:
        if name == net and s == side:
            cuts(pen, "via1", x1 + 85, y1 + 55, x2 - 85, y2 - 55, 150, 170)


def tap_strip(pen, x1, x2, yc, kind):
    """Substrate (kind 'p') or n-well (kind 'n') tap strip, 0.41 um tall; returns its met1 box."""
    pen.box("tap", x1, yc - 205, x2, yc + 205)
    pen.box("psdm" if kind == "p" else "nsdm", x1 - 125, yc - 330, x2 + 125, yc + 330)
    licons = fit(x1 + 120, x2 - 120, 170, 170)
    for x in licons:
        pen.box("licon", x, yc - 85, x + 170, yc + 85)
    lx1, lx2 = licons[0] - 80, licons[-1] + 250
    pen.box("li", lx1, yc - 85, lx2, yc + 85)
    mcons = fit(lx1, lx2, 170, 190)
    for x in mcons:
        pen.box("mcon", x, yc - 85, x + 170, yc + 85)
    return pen.box("met1", mcons[0] - 60, yc - 145, mcons[-1] + 230, yc + 145)


def mim(pen, x, y, w, l):
    """capm with its via3 array and met4 top plate; the met3 bottom plate is the caller's.

    The met4 stays 75 nm inside the capm, so that its edges do not face the bottom plate:
    extraction would add that fringe on top of the model's own edge term.
    """
    pen.box("capm", x, y, x + w, y + l)
    pen.box("met4", x + 75, y + 75, x + w - 75, y + l - 75)
    cuts(pen, "via3", x + 140, y + 140, x + w - 140, y + l - 140, 200, 200)


def dummy_gate_ties(pen, row, rail):
    """Ties each dummy finger's gate bar to the rail strap beside it."""
    last = len(row["straps"]) - 1
    for net, _, (bx1, by1, bx2, by2), (i, j) in row["bars"]:
        if net != rail:
            continue
        k = 0 if i == 0 else last
        _, (sx1, sy1, sx2, sy2) = row["straps"][k]
        pen.box("met1", sx1, min(sy1, by1), sx2, max(sy2, by2))
        pen.box("met1", min(sx1, bx1), by1, max(sx2, bx2), by2)


def pair_row(pen, yb, kind, size, rail, nets, tap_kind, links=None):
    """Common-centroid pair (ABBA by groups of two fingers) with a dummy at each end.

    nets: {"A": (drain, gate), "B": (drain, gate)}. Every gate is contacted at both ends, so its
    poly carries current from each end: A on the near bus above and the far bus below, B the
    other way round. A met3 spine joins A's two buses at the right end and B's at the left.
    links: {"A": strap net, "B": strap net} ties a spine to a drain strap (the cross-coupling).
    Returns the geometry of the row's straps and buses in a dict.
    """
    l, nf = nm(size["l"]), size["nf"]
    assert nf % 2 == 0, "a pair device needs an even finger count"
    wf = nm(size["w"] / nf)
    groups = nf // 2
    order = ["ABBA"[i % 4] for i in range(2 * groups)]
    gates, sides, sds = [rail], ["T"], [rail, rail]
    for g in order:
        gates += [nets[g][1]] * 2
        sides += ["TB"] * 2
        sds += [nets[g][0], rail]
    gates.append(rail)
    sides.append("T")
    sds.append(rail)
    width = len(gates) * (l + SD) + SD
    x0 = -snap(width // 2)
    y0 = yb + 1555
    row = mos_row(pen, x0, y0, kind, l, wf, gates, sds, sides)
    dummy_gate_ties(pen, row, rail)
    xr = row["x"][1]
    tb, bb = y0 + wf + BAR_GAP, y0 - BAR_GAP - BAR_H
    for by in (tb, bb):
        pen.box("npc", x0, by - 20, xr, by + BAR_H + 20)
    bottom_tap = tap_strip(pen, x0, xr, yb + 205, tap_kind)
    top_tap = tap_strip(pen, x0, xr, tb + 1100, tap_kind)
    geo = {"x": (x0, xr), "y0": y0, "wf": wf, "top": tb + 1305, "row": row}
    # tap lines on met2
    for name, (tx1, ty1, tx2, ty2) in (("tap_bottom", bottom_tap), ("tap_top", top_tap)):
        cy = (ty1 + ty2) // 2
        geo[name] = pen.box("met2", x0, cy - 165, xr, cy + 165)
        cuts(pen, "via1", tx1 + 85, cy - 75, tx2 - 85, cy + 75, 150, 170)
    # straps: A drain, rail, B drain from the bottom up
    h = snap((wf - 600) // 3)
    spans = [(nets["A"][0], y0, y0 + h), (rail, y0 + h + 300, y0 + 2 * h + 300),
             (nets["B"][0], y0 + 2 * h + 600, y0 + wf)]
    for net, s1, s2 in spans:
        geo["strap_" + net] = pen.box("met2", x0, s1, xr, s2)
        strap_vias(pen, row, net, s1, s2)
    # gate buses: near ones over the bars, far ones beyond them through met1 risers
    a, b = nets["A"][1], nets["B"][1]
    spine = {"A": (xr + 1800, xr + 2400), "B": (x0 - 2400, x0 - 1800)}
    near = {"A": (tb + 20, tb + BAR_H - 20), "B": (bb + 20, bb + BAR_H - 20)}
    far = {"B": (tb + BAR_H + 140, tb + BAR_H + 430), "A": (bb - 430, bb - 140)}
    for g, net, side in (("A", a, "T"), ("B", b, "B")):
        ext = spine[g]
        geo["bus_" + g] = pen.box("met2", min(x0, ext[0]), near[g][0], max(xr, ext[1]), near[g][1])
        bar_vias(pen, row, net, side)
        geo["bus_" + g + "_far"] = pen.box("met2", min(x0, ext[0]), far[g][0], max(xr, ext[1]), far[g][1])
        other = "B" if side == "T" else "T"
        for name, s, (mx1, my1, mx2, my2), _ in row["bars"]:
            if name != net or s != other:
                continue
            cx = snap((mx1 + mx2) // 2)
            f1, f2 = far[g]
            if other == "T":
                pen.box("met1", cx - 130, my1, cx + 130, f2 + 15)
            else:
                pen.box("met1", cx - 130, f1 - 15, cx + 130, my2)
            pen.box("via1", cx - 75, (f1 + f2) // 2 - 75, cx + 75, (f1 + f2) // 2 + 75)
        # spine: met3 from the far bus to the near bus
        ys = sorted(near[g] + far[g])
        pen.box("met3", ext[0], ys[0] - 100, ext[1], ys[-1] + 100)
        for y1, y2 in (near[g], far[g]):
            pen.box("met2", ext[0], y1 - 100, ext[1], y2 + 100)
            via(pen, "via2", ext[0], y1 - 100, ext[1], y2 + 100, metals=False)
        if links and g in links:
            strap = geo["strap_" + links[g]]
            pen.box("met2", min(strap[0], ext[0]), strap[1], max(strap[2], ext[1]), strap[3])
            via(pen, "via2", ext[0], strap[1], ext[1], strap[3], metals=False)
    return geo


# ------------------------------------------------------------------------------------------------
# Floorplan constants (nm); the vertical axis is x = 0
# ------------------------------------------------------------------------------------------------
# VDD runs in the middle of each bank bundle: as its outer track, beside a TP strip, it carried
# the tank's fundamental into VDD (doc/failures.md 4.8).
CONTROL = [f"G{b}" for b in range(6)] + ["VDD"] + [f"R{b}" for b in range(6)] + ["VSS"]
CHANNEL = [f"G{b}" for b in range(6)] + [f"R{b}" for b in range(6)] + ["VSS", "VDD", "VBP", "VG"]
TRACK_W, TRACK_P = 330, 630
CHANNEL_X0 = -snap((len(CHANNEL) * TRACK_P - (TRACK_P - TRACK_W)) // 2)
VTOP_X = (5200, 6400)          # met3 risers either side of the channel
BUS_X = (6000, 20000)          # met5 tank buses, TN at +x, TP mirrored
BUS_STACK = (6800, 15500)
SUPPLY_X = 4000                # half width of the VDD (met4) and VSS (met5) straps up the axis
SUPPLY_PAD = (6800, 16000)     # met3 pads where the supply straps drop to a row's met2
TAIL_PAD = 12000               # outer end of those pads on the tail's source strap
VTOP_PAD = 15000               # outer end of the VTOP riser's pad on the PMOS source strap
STITCH_CLEAR = 6800            # met3 stitches stay this far from the axis (channel, VTOP risers)

# Bank unit cell, from the unit MIM and switch sizes. Across a column:
# TP strip | island | plate sinks, clamps, pull-downs and switch | island | TN strip.
UNIT_CW = nm(SIZES["unit_mim"]["w"])
STRIP_W = UNIT_CW + 280
BIAS_W = 4870                  # device column: the switch, a pull-down and a sink either side
SINK_X = 600                   # a sink's centre from the device column's edge
SINK_Y = 2700                  # bottom of a sink's source
SWITCH_Y = 2500
DEVICE_X = STRIP_W + 2040
CELL_W = DEVICE_X + BIAS_W + 270 + 600 + 1200 + STRIP_W
CELL_H = SWITCH_Y + nm(SIZES["switch"]["w"]) + 1000
CAP_Y = snap((CELL_H - UNIT_CW) // 2)
assert STRIP_W >= 2900 and CELL_H >= UNIT_CW + 2600 and UNIT_CW >= 2100
STRIP_CLEAR = 1200
SPINE = 1000                   # met3 spine of a strip between its plates
FINGER_H = 1000                # half height of a met4 tank finger
NECK = 400                     # a spine under the other net's finger
BUNDLE_W = len(CONTROL) * TRACK_P - (TRACK_P - TRACK_W)
PAIR_W = 2 * CELL_W + 2 * STRIP_CLEAR + BUNDLE_W
PAIR_GAP = 1400
ROWS, COLUMNS = 8, 8
FIX_PITCH = 2930
FINGERS = [(0, "TP"), (1, "TN"), (2, "TP"), (3, "TN"), (4, "TP"), (5, "TN"), (6, "TP"), (7, "TN")]


def channel_x(net):
    i = CHANNEL.index(net)
    return CHANNEL_X0 + i * TRACK_P, CHANNEL_X0 + i * TRACK_P + TRACK_W


def channel_via(pen, net, y1, y2):
    """via2 from a met2 shape spanning y1..y2 at the channel to the channel line of net."""
    x1, x2 = channel_x(net)
    cy = snap((y1 + y2) // 2)
    pen.box("met2", x1 - 20, cy - 180, x2 + 20, cy + 180)
    pen.box("via2", (x1 + x2) // 2 - 100, cy - 100, (x1 + x2) // 2 + 100, cy + 100)


def vtop_via(pen, y1, y2, sides=(1, -1)):
    """met2 at y1..y2 up to both VTOP risers; returns the cut count of one side."""
    if y2 - y1 < 400:
        y1, y2 = snap((y1 + y2) // 2) - 200, snap((y1 + y2) // 2) + 200
    for s in sides:
        p = pen if s == 1 else pen.mirrored(0)
        p.box("met2", VTOP_X[0], y1, VTOP_X[1], y2)
        count = via(p, "via2", VTOP_X[0], y1, VTOP_X[1], y2, metals=False)
    return count


# ------------------------------------------------------------------------------------------------
# Tail mirror, its bypass and the V_G mirror device
# ------------------------------------------------------------------------------------------------
def tail(pen, yb):
    out, diode = SIZES["tail_out"], SIZES["tail_diode"]
    l = nm(out["l"])
    assert nm(diode["l"]) == l and diode["nf"] % 2 == 0
    # One row height for both devices: the output's fingers take the diode's width.
    wf = nm(diode["w"] / diode["nf"])
    nf_out = 2 * round(out["w"] * 1000 / wf / 2)
    assert abs(nf_out * wf - out["w"] * 1000) <= 0.005 * out["w"] * 1000, "tail output W is no whole number of fingers"
    n_out, n_diode = nf_out // 2, diode["nf"] // 2
    total = n_out + n_diode
    spots = {round((k + 0.5) * total / n_diode - 0.5) for k in range(n_diode)}
    gates, sides, sds = ["VDD"], ["T"], ["VDD", "VDD"]
    for g in range(total):
        gates += ["VBP"] * 2
        sides += ["T"] * 2
        sds += ["VBP" if g in spots else "VTOP", "VDD"]
    gates.append("VDD")
    sides.append("T")
    sds.append("VDD")
    width = len(gates) * (l + SD) + SD
    x0 = -snap(width // 2)
    y0 = yb + 900
    row = mos_row(pen, x0, y0, "p", l, wf, gates, sds, sides)
    dummy_gate_ties(pen, row, "VDD")
    xr = row["x"][1]
    # XMPM, the V_G source's mirror device, on an island at the right end; a dummy island mirrors it
    vgm = SIZES["vg_mirror"]
    nf_m = round(vgm["w"] * 1000 / wf)
    assert nm(vgm["l"]) == l and nf_m * wf == nm(vgm["w"]), "XMPM takes whole tail fingers"
    island = nf_m * (l + SD) + SD
    ext = island + 600
    xm = xr + 600
    msds = [("VDD", "VNR")[k % 2] for k in range(nf_m + 1)]
    mirror_row = mos_row(pen, xm, y0, "p", l, wf, ["VBP"] * nf_m, msds, ["T"] * nf_m)
    left = pen.mirrored(0)
    dummy_row = mos_row(left, xm, y0, "p", l, wf, ["VDD"] * nf_m, ["VDD"] * (nf_m + 1), ["T"] * nf_m)
    dummy_gate_ties(left, dummy_row, "VDD")
    pen.box("psdm", x0 - ext - 125, y0 - 125, xr + ext + 125, y0 + wf + 125)
    tap = tap_strip(pen, x0 - ext, xr + ext, yb + 205, "n")
    top_tap = tap_strip(pen, x0 - ext, xr + ext, y0 + wf + 1100, "n")
    pen.box("nwell", x0 - ext - 500, yb - 300, xr + ext + 500, y0 + wf + 1605)
    top = y0 + wf + BAR_GAP + BAR_H
    tline = pen.box("met2", x0 - ext, y0 + wf + 935, xr + ext, y0 + wf + 1265)
    cuts(pen, "via1", top_tap[0] + 85, y0 + wf + 1025, top_tap[2] - 85, y0 + wf + 1175, 150, 170)
    channel_via(pen, "VDD", tline[1], tline[3])
    vdd = pen.box("met2", x0 - ext, yb + 40, xr + ext, y0 + 6000)
    cuts(pen, "via1", tap[0] + 85, yb + 130, tap[2] - 85, yb + 280, 150, 170)
    vtop = pen.box("met2", x0, y0 + 6300, xr, y0 + 13000)
    vnr = pen.box("met2", xm, y0 + 6300, xm + island, y0 + 13000)
    vbp = pen.box("met2", x0 - ext, y0 + 13300, xr + ext, top - 20)
    for r, p in ((row, pen), (mirror_row, pen), (dummy_row, left)):
        strap_vias(p, r, "VDD", y0, y0 + 6000)
        strap_vias(p, r, "VBP", y0 + 13300, y0 + wf)
        bar_vias(p, r, "VBP", "T")
    strap_vias(pen, row, "VTOP", y0 + 6300, y0 + 13000)
    strap_vias(pen, mirror_row, "VNR", y0 + 6300, y0 + 13000)
    channel_via(pen, "VDD", vdd[1], vdd[3])
    channel_via(pen, "VBP", vbp[1], vbp[3])
    vtop_cuts = vtop_via(pen, vtop[1], vtop[3])
    # VNR leaves upwards on a met3 riser over the island
    riser = (xm + snap(island // 2) - 400, xm + snap(island // 2) + 400)
    pen.box("met3", riser[0], vnr[1], riser[1], vnr[3])
    via(pen, "via2", riser[0], vnr[1], riser[1], vnr[3], metals=False)
    xr += ext
    # bypass MIMs, one each side
    cap = SIZES["bypass_mim"]
    cw, cl = nm(cap["w"]), nm(cap["l"])
    assert cap["count"] == 2
    for p in (pen, pen.mirrored(0)):
        cx = xr + 3500
        cy = yb - 500
        p.box("met3", cx - 140, cy - 140, cx + cw + 140, cy + cl + 140)
        mim(p, cx, cy, cw, cl)
        # bottom plate (VDD) tongue down to the VDD strap
        p.box("met3", xr - 2000, y0 + 1000, cx, y0 + 5000)
        p.box("met2", xr, y0 + 1000, cx - 500, y0 + 5000)
        cuts(p, "via2", xr - 1900, y0 + 1100, cx - 600, y0 + 4900, 200, 200)
        # top plate (VBP) through its own met3 island to the VBP strap
        ix = cx - 1340 - 800
        p.box("met4", ix, y0 + 15000, cx + 1000, y0 + 17000)
        p.box("met3", ix, y0 + 15000, cx - 1340, y0 + 17000)
        cuts(p, "via3", ix + 90, y0 + 16000, cx - 1340 - 90, y0 + 16900, 200, 200)
        p.box("met2", xr, y0 + 14000, cx - 1340, y0 + 16000)
        cuts(p, "via2", ix + 85, y0 + 15100, cx - 1340 - 85, y0 + 15900, 200, 200)
    return {"top": y0 + wf + 1605, "x": (x0, xr), "vtop": vtop, "vbp_top": vbp[3], "vnr": riser, "vnr_y": vnr[1],
            "vdd": vdd, "vtop_cuts": vtop_cuts}


# ------------------------------------------------------------------------------------------------
# V_G sink pair, drop device and pair gate bias, on the axis under the PMOS pair
# ------------------------------------------------------------------------------------------------
def bias_block(pen, yb, pmos_x, vnr_riser):
    """V_G's sink pair, its drop device and the pair gate bias devices, on the axis.

    XMNR and XMNS (VNR | gate | VSS | gate | VG, gates on VNR) and above them XMB2 and XMB1
    (GP2 | gate | VG | gate | GP1, gates on VTOP); XMVD (VDD | gate | VG, gate on VG) in its own
    n-well right of the right VTOP riser. VNR arrives on met2 from the tail's riser.
    """
    tap = tap_strip(pen, -2500, 2500, yb + 205, "p")
    tline = pen.box("met2", -2500, yb + 40, 2500, yb + 370)
    cuts(pen, "via1", tap[0] + 85, yb + 130, tap[2] - 85, yb + 280, 150, 170)
    channel_via(pen, "VSS", tline[1], tline[3])
    # XMNR and XMNS
    diode, sink = SIZES["vg_diode"], SIZES["vg_sink"]
    assert diode["w"] == sink["w"]
    lens = [nm(diode["l"]), nm(sink["l"])]
    wn = nm(diode["w"])
    assert wn >= 1800
    x0 = -snap((3 * SD + sum(lens)) // 2)
    y0 = yb + 1250
    nr = mos_row(pen, x0, y0, "n", lens, wn, ["VNR", "VNR"], ["VNR", "VSS", "VG"], ["B", "B"])
    dummy_gate_ties(pen, nr, "VNR")
    level = {"VNR": y0 + 300, "VG": y0 + 1000, "VSS": y0 + 1700, "VDD": y0 + 1800}
    for net, k in (("VNR", 0), ("VSS", 1), ("VG", 2)):
        _, st = nr["straps"][k]
        cuts(pen, "via1", st[0] + 55, level[net] - 75, st[2] - 55, level[net] + 75, 150, 170)
    # XMVD
    drop = SIZES["vg_drop"]
    wd, ld = nm(drop["w"]), nm(drop["l"])
    xd = VTOP_X[1] + 1500
    yd = y0 + 700
    vd = mos_row(pen, xd, yd, "p", ld, wd, ["VG"], ["VDD", "VG"], ["B"])
    _, dv = vd["straps"][0]
    _, dg = vd["straps"][1]
    dbar = vd["bars"][0][2]
    pen.box("met1", dg[0], dbar[1], dg[2], dg[3])
    pen.box("met1", dbar[0], dbar[1], dg[2], dbar[3])
    pen.box("met1", dv[0], dv[1], dv[2], level["VDD"] + 200)
    cuts(pen, "via1", dg[0] + 55, level["VG"] - 75, dg[2] - 55, level["VG"] + 75, 150, 170)
    cuts(pen, "via1", dv[0] + 55, level["VDD"] - 75, dv[2] - 55, level["VDD"] + 75, 150, 170)
    nt = tap_strip(pen, xd - 200, vd["x"][1] + 200, level["VDD"] + 800, "n")
    pen.box("nwell", xd - 600, dbar[1] - 400, vd["x"][1] + 600, level["VDD"] + 1300)
    ty = level["VDD"] + 800
    cuts(pen, "via1", dv[0] + 55, ty - 75, dv[2] - 55, ty + 75, 150, 170)
    pen.box("met2", dv[0] - 40, level["VDD"] - 200, dv[2] + 40, ty + 200)
    # met2 lines: VSS and VDD to their channel lines, VG from XMNS through its channel line to
    # XMVD, VNR from the tail's riser
    _, s1 = nr["straps"][1]
    _, s2 = nr["straps"][2]
    _, s0 = nr["straps"][0]
    spans = {"VSS": (s1[0] - 40, channel_x("VSS")[1] + 20), "VDD": (channel_x("VDD")[0] - 20, dv[2] + 40),
             "VG": (s2[0] - 40, dg[2] + 40), "VNR": (s0[0] - 40, vnr_riser[1])}
    for net, (a, b) in spans.items():
        y = level[net]
        pen.box("met2", a, y - 200, b, y + 200)
        if net != "VNR":
            vx = channel_x(net)
            pen.box("via2", (vx[0] + vx[1]) // 2 - 100, y - 100, (vx[0] + vx[1]) // 2 + 100, y + 100)
    via(pen, "via2", vnr_riser[0], level["VNR"] - 200, vnr_riser[1], level["VNR"] + 200, metals=False)
    # XMB2 and XMB1
    gb = SIZES["gate_bias"]
    lb, wb = nm(gb["l"]), nm(gb["w"])
    xb = -snap((3 * SD + 2 * lb) // 2)
    yb0 = max(y0 + wn, ty + 205) + 1150
    gbias = mos_row(pen, xb, yb0, "nlvt", lb, wb, ["VTOP", "VTOP"], ["GP2", "VG", "GP1"], ["B", "B"])
    bar = gbias["bars"][0][2]
    pen.box("met1", -VTOP_X[1], bar[1], VTOP_X[1], bar[3])
    for side in (1, -1):
        p = pen if side == 1 else pen.mirrored(0)
        via(p, "via1", VTOP_X[0], bar[1] - 100, VTOP_X[1], bar[3] + 100)
        via(p, "via2", VTOP_X[0], bar[1] - 100, VTOP_X[1], bar[3] + 100, metals=False)
    _, g1 = gbias["straps"][1]
    vy = snap(yb0 + wb // 2 - 300)
    cuts(pen, "via1", g1[0] + 55, vy - 120, g1[2] - 55, vy + 120, 150, 170)
    vx = channel_x("VG")
    pen.box("met2", min(g1[0], vx[0]) - 40, vy - 200, max(g1[2], vx[1]) + 40, vy + 200)
    pen.box("via2", (vx[0] + vx[1]) // 2 - 100, vy - 100, (vx[0] + vx[1]) // 2 + 100, vy + 100)
    # GP1 right and GP2 left, each up to its PMOS gate bus
    gy = yb0 + wb - 700
    ends = {}
    for index, side in ((0, -1), (2, 1)):
        _, st = gbias["straps"][index]
        cuts(pen, "via1", st[0] + 55, gy - 120, st[2] - 55, gy + 120, 150, 170)
        far = pmos_x[1] + 1200 if side == 1 else pmos_x[0] - 1200
        pen.box("met2", st[0] if side == 1 else st[2], gy - 200, far, gy + 200)
        ends[index] = far
    return {"top": yb0 + wb + 200, "gp_y": gy, "ends": ends, "vnr_y": level["VNR"]}


# ------------------------------------------------------------------------------------------------
# Bottom band: VTOP filter and V_G bypass
# ------------------------------------------------------------------------------------------------
def bottom_band(pen):
    """VTOP filter MIMs XCT2 and XCT1 either side of the axis, XCG (VG to VDD) right of XCT1.

    Three met2 lines (VDD, VG, VSS) run out from the channel along the bottom; each plate reaches
    its line with a met3 tongue. Returns the band's top and the lowest point of the VTOP risers.
    """
    vt, vg = SIZES["vtop_mim"], SIZES["vg_mim"]
    assert vt["count"] == 2
    tw, tl = nm(vt["w"]), nm(vt["l"])
    gw, gl = nm(vg["w"]), nm(vg["l"])
    cap_y = 3600
    line_y = {"VDD": 1000, "VG": 1800, "VSS": 2600}
    tx = 10500
    gx = tx + tw + 140 + 1200 + 600 + 1340
    island = (gx - 1340 - 600, gx - 1340)
    ends = {"VSS": (-(tx + tw // 2 + 600), tx + tw // 2 + 600), "VG": (None, island[1]), "VDD": (None, gx + gw // 2 + 600)}
    for net, y in line_y.items():
        vx = channel_x(net)
        lo, hi = ends[net]
        pen.box("met2", lo if lo is not None else vx[0] - 20, y - 200, hi, y + 200)
        pen.box("via2", (vx[0] + vx[1]) // 2 - 100, y - 100, (vx[0] + vx[1]) // 2 + 100, y + 100)
    # XCT1 and XCT2: top plate (VTOP) to the riser, bottom plate (VSS) to the VSS line
    for p in (pen, pen.mirrored(0)):
        p.box("met3", tx - 140, cap_y - 140, tx + tw + 140, cap_y + tl + 140)
        mim(p, tx, cap_y, tw, tl)
        ty = cap_y + tl // 2
        p.box("met4", VTOP_X[0], ty - 600, tx + 200, ty + 600)
        cuts(p, "via3", VTOP_X[0] + 90, ty - 510, VTOP_X[1] - 90, ty + 510, 200, 200)
        cx = tx + tw // 2
        p.box("met3", cx - 500, line_y["VSS"] - 200, cx + 500, cap_y)
        cuts(p, "via2", cx - 400, line_y["VSS"] - 100, cx + 400, line_y["VSS"] + 100, 200, 200)
    # XCG: bottom plate (VDD) by a tongue, top plate (VG) by its own island
    pen.box("met3", gx - 140, cap_y - 140, gx + gw + 140, cap_y + gl + 140)
    mim(pen, gx, cap_y, gw, gl)
    cx = gx + gw // 2
    pen.box("met3", cx - 500, line_y["VDD"] - 200, cx + 500, cap_y)
    cuts(pen, "via2", cx - 400, line_y["VDD"] - 100, cx + 400, line_y["VDD"] + 100, 200, 200)
    iy = cap_y + gl // 2
    pen.box("met3", island[0], line_y["VG"] - 200, island[1], iy + 600)
    pen.box("met4", island[0], iy - 600, gx + 200, iy + 600)
    cuts(pen, "via3", island[0] + 90, iy - 510, island[1] - 90, iy + 510, 200, 200)
    cuts(pen, "via2", island[0] + 65, line_y["VG"] - 100, island[1] - 65, line_y["VG"] + 100, 200, 200)
    return cap_y + max(tl, gl) + 140, cap_y + tl // 2 - 700


# ------------------------------------------------------------------------------------------------
# Bank: unit cells in column pairs around a met3 bundle of the control lines
# ------------------------------------------------------------------------------------------------
def unit_cell(pen, ox, oy, bit, tracks, to_local, jog, probe=None):
    """One unit cell with its TP strip at ox (local left) and TN strip at ox + CELL_W.

    bit: 0..5, or None for the spare slot (no capacitor, every device tied to VSS).
    tracks: absolute x of each control track's left edge; to_local maps them into this pen.
    probe: the schematic's name of the unit (U<bit>_00), whose plates are labelled with it.
    """
    sw, clamp, pull = SIZES["switch"], SIZES["plate_clamp"], SIZES["plate_pulldown"]
    cw = UNIT_CW
    wsw, wc, wp, lp = nm(sw["w"]), nm(clamp["w"]), nm(pull["w"]), nm(pull["l"])
    top = SWITCH_Y + wsw
    g, rail, vdd = (f"G{bit}", f"R{bit}", "VDD") if bit is not None else ("VSS", "VSS", "VSS")
    a, b = ("A", "B") if bit is not None else ("VSS", "VSS")
    X = lambda x: ox + x
    Y = lambda y: oy + y
    # substrate tap
    xb = DEVICE_X
    tap = tap_strip(pen, X(xb), X(xb + BIAS_W), Y(505), "p")
    stubs = [("VSS", Y(340), Y(670), tap[0])]
    cuts(pen, "via1", tap[0] + 85, Y(430), tap[2] - 85, Y(580), 150, 170)
    # plate clamps: A | gate | VDD | gate | B, gates on the rail, centred under the switch
    lc = nm(clamp["l"])
    xc = xb + snap((BIAS_W - 3 * SD - 2 * lc) // 2)
    clamps = mos_row(pen, X(xc), Y(1500), "nlvt", lc, wc, [rail, rail], [a, vdd, b], ["B", "B"])
    bar = clamps["bars"][0][2]
    cb_y = (bar[1] + bar[3]) // 2
    stubs.append((rail, cb_y - 160, cb_y + 160, X(xb)))
    cuts(pen, "via1", bar[0] + 85, bar[1] + 55, bar[2] - 85, bar[3] - 55, 150, 170)
    rc = 1500 + snap(wc // 2)
    stubs.append((vdd, Y(rc - 160), Y(rc + 160), X(xb)))
    for k in ((1,) if bit is not None else (0, 1, 2)):
        _, st = clamps["straps"][k]
        cuts(pen, "via1", st[0] + 55, Y(rc - 75), st[2] - 55, Y(rc + 75), 150, 170)
    # switch: A | gate | B, contacted on top, a plate pull-down either side
    ls = nm(sw["l"])
    xs = xb + snap((BIAS_W - 2 * SD - ls) // 2)
    pen.box("nsdm", X(xb) - 125, Y(1375), X(xb + BIAS_W) + 125, Y(SWITCH_Y + 125))
    swr = mos_row(pen, X(xs), Y(SWITCH_Y), "n", ls, wsw, [g], [a, b], ["T"])
    pa = mos_row(pen, X(xs - 270 - 2 * SD - lp), Y(top - wp), "nlvt", lp, wp, [g], [rail, a], ["T"])
    pb = mos_row(pen, X(xs + 2 * SD + ls + 270), Y(top - wp), "nlvt", lp, wp, [g], [b, rail], ["T"])
    pen.box("nsdm", X(xs - 270 - 2 * SD - lp) - 125, Y(top - wp) - 125, pb["x"][1] + 125, Y(top) + 125)
    sbar = swr["bars"][0][2]
    _, sa = swr["straps"][0]
    _, sb = swr["straps"][1]
    _, ca = clamps["straps"][0]
    _, cb = clamps["straps"][2]
    # clamp straps up to the switch straps, pull-downs beside them, one gate bar over all three
    pen.box("met1", ca[0], ca[1], ca[2], Y(2460))
    pen.box("met1", ca[0], Y(2200), sa[2], Y(2460))
    pen.box("met1", sa[0], Y(2200), sa[2], sa[3])
    pen.box("met1", sb[0], Y(2200), sb[2], sb[3])
    pen.box("met1", cb[0], cb[1], cb[2], Y(2460))
    pen.box("met1", sb[0], Y(2200), cb[2], Y(2460))
    _, pa_a = pa["straps"][1]
    _, pb_b = pb["straps"][0]
    pen.box("met1", pa_a[0], Y(top - 1100), sa[2], Y(top - 840))
    pen.box("met1", sb[0], Y(top - 1100), pb_b[2], Y(top - 840))
    if probe:
        pen.label("met1", probe + "A", (sa[0] + sa[2]) // 2, Y(top - 970))
        pen.label("met1", probe + "B", (sb[0] + sb[2]) // 2, Y(top - 970))
    pen.box("met1", pa["bars"][0][2][0], sbar[1], pb["bars"][0][2][2], sbar[3])
    stubs.append((rail, Y(top - 600), Y(top - 280), pa["straps"][0][1][0]))
    for row, k in ((pa, 0), (pb, 1)):
        _, st = row["straps"][k]
        cuts(pen, "via1", st[0] + 55, Y(top - 515), st[2] - 55, Y(top - 365), 150, 170)
    if bit is not None:
        stubs.append((g, Y(top + 270), Y(top + 560), pa["straps"][0][1][0]))
        cuts(pen, "via1", sbar[0] + 85, Y(top + 340), sbar[2] - 85, Y(top + 490), 150, 170)
    else:
        # spare: gates tied to the switch's source-side strap
        pen.box("met1", sa[0], sa[1], sa[2], sbar[3])
    # plate sinks beside the switch, gates joined to the clamps' bar on poly
    bar_poly = (xc + SD, xc + 2 * SD + 2 * lc)
    xm = xb + BIAS_W // 2
    for xk, strap in ((xb + SINK_X, sa), (xb + BIAS_W - SINK_X, sb)):
        plate_sink(pen, X, Y, xk, 1 if xk < xm else -1, strap, tap, bar_poly)
    # capacitors and their islands
    if bit is not None:
        cy = Y(CAP_Y)
        for side in (0, 1):
            if side == 0:
                isl = (X(STRIP_W + 1200), X(STRIP_W + 1800))
                capx, strap, jumper = X(140), sa, (isl[0], sa[2])
            else:
                isl = (X(CELL_W - STRIP_W - 1800), X(CELL_W - STRIP_W - 1200))
                capx, strap, jumper = X(CELL_W - 140 - cw), sb, (sb[0], isl[1])
            mim(pen, capx, cy, cw, cw)
            pen.box("met3", capx - 140, cy - 140, capx + cw + 140, cy + cw + 140)
            pen.box("met3", isl[0], cy + 600, isl[1], cy + 2000)
            via(pen, "via2", isl[0], cy + 600, isl[1], cy + 1200)
            via(pen, "via3", isl[0], cy + 1400, isl[1], cy + 2000)
            if side == 0:
                pen.box("met4", capx + cw - 75, cy + 1400, isl[1], cy + 2000)
            else:
                pen.box("met4", isl[0], cy + 1400, capx + 75, cy + 2000)
            pen.box("met2", jumper[0], cy + 740, jumper[1], cy + 1060)
            cuts(pen, "via1", strap[0] + 55, cy + 825, strap[2] - 55, cy + 975, 150, 170)
    # stubs on met2 to the control tracks
    # The right column of a pair reaches the shared bundle at other heights than the left one,
    # so that the two columns' stubs never meet inside the bundle.
    for k, (net, y1, y2, lo) in enumerate(stubs):
        x_track = to_local(tracks[net])
        hi = max(x_track) + 100
        if jog:
            turn = X(CELL_W - (1200, 1800, 2400, 3000, 600)[k])
            level = Y((2500, 3100, 3700, 4300, 4900)[k])
            assert y2 < level if k < 3 else y1 > level
            pen.box("met2", lo, y1, turn + 160, y2)
            pen.box("met2", turn - 160, min(y1, level - 160), turn + 160, max(y2, level + 160))
            y1, y2, lo = level - 160, level + 160, turn - 160
        pen.box("met2", lo, y1, hi, y2)
        cx = (x_track[0] + x_track[1]) // 2
        cyy = (y1 + y2) // 2
        pen.box("via2", cx - 100, cyy - 100, cx + 100, cyy + 100)


def plate_sink(pen, X, Y, xk, toward, strap, tap, bar_poly):
    """A plate sink at local x xk: source at the bottom to the tap, drain at the top to the
    switch's plate strap, and a poly leg on the side toward the switch down to the clamps' bar."""
    sink = SIZES["plate_sink"]
    w, l = nm(sink["w"]), nm(sink["l"])
    y0, y1, y2 = SINK_Y, SINK_Y + SD, SINK_Y + SD + l
    pen.box("diff", X(xk - w // 2), Y(y0), X(xk + w // 2), Y(y2 + SD))
    pen.box("nsdm", X(xk - w // 2 - 125), Y(y0 - 125), X(xk + w // 2 + 125), Y(y2 + SD + 125))
    pen.box("poly", X(xk - w // 2 - 130), Y(y1), X(xk + w // 2 + 130), Y(y2))
    leg = (xk + toward * (w // 2 + 130), xk + toward * (w // 2 + 400))
    bar_y = 1500 - BAR_GAP - BAR_H
    pen.box("poly", X(leg[0]), Y(bar_y), X(leg[1]), Y(y1 + 300))
    end = bar_poly[0] if toward > 0 else bar_poly[1]
    pen.box("poly", X(leg[0]), Y(bar_y), X(end), Y(bar_y + BAR_H))
    source = sd_contact(pen, X(xk), Y(y0), Y(y1))
    drain = sd_contact(pen, X(xk), Y(y2), Y(y2 + SD))
    pen.box("met1", X(xk - 130), tap[1], X(xk + 130), source[3])
    pen.box("met1", X(xk - 130), drain[1], strap[2] if toward > 0 else strap[0], drain[3])


# Bit of each slot, row 0 at the bottom, column 0 at the left; S is the spare
PLACEMENT = [
    "54545454",
    "45354535",
    "53255254",
    "45053515",
    "51535S54",
    "45255235",
    "53545354",
    "45454545",
]
BUS_COLUMNS = (3, 4)


def assign_bits():
    """Bit of each (row, column) slot, None for the spare.

    Every bit above 0 is point-symmetric about the array's centre, and bit 0's mirror slot is the
    spare. Columns 3 and 4 lie under the metal-5 tank buses, which add about 2.5 % to a unit
    there (model bench, bank ac at tt), so those slots go to bits 5, 4 and 3 in about their share
    of the array (10, 4 and 2 units) and bits 0 to 2 have none.
    """
    grid = [[None if ch == "S" else int(ch) for ch in row] for row in PLACEMENT]
    assert len(grid) == ROWS and all(len(row) == COLUMNS for row in grid)
    counts = {b: sum(row.count(b) for row in grid) for b in range(6)}
    assert counts == {b: 2 ** b for b in range(6)}, counts
    for r in range(ROWS):
        for c in range(COLUMNS):
            mirror = grid[ROWS - 1 - r][COLUMNS - 1 - c]
            assert grid[r][c] == mirror or {grid[r][c], mirror} == {0, None}, (r, c)
    under = {b: sum(grid[r][c] == b for r in range(ROWS) for c in BUS_COLUMNS) for b in range(6)}
    assert all(under[b] <= 2 ** b // 3 for b in range(6)), under
    return grid


def bank(pen, ya):
    """The unit cells, column pairs from left to right; returns the pairs' control tracks and, for each
    pair, the highest row that uses each control net."""
    assert SIZES["bits"]["count"] == 6 and ROWS * COLUMNS == 64
    x_start = -snap((4 * PAIR_W + 3 * PAIR_GAP) // 2)
    grid = assign_bits()
    probed = set()
    tracks_all, reach_all = [], []
    for p in range(COLUMNS // 2):
        px = x_start + p * (PAIR_W + PAIR_GAP)
        axis = px + PAIR_W // 2
        bx = px + CELL_W + STRIP_CLEAR
        tracks = {net: (bx + i * TRACK_P, bx + i * TRACK_P + TRACK_W) for i, net in enumerate(CONTROL)}
        tracks_all.append(tracks)
        reach = {"VSS": ROWS - 1, "VDD": ROWS - 1}
        for c in (2 * p, 2 * p + 1):
            for r in range(ROWS):
                if grid[r][c] is not None:
                    for net in (f"G{grid[r][c]}", f"R{grid[r][c]}"):
                        reach[net] = max(reach.get(net, 0), r)
        reach_all.append(reach)
        for half, c in ((0, 2 * p), (1, 2 * p + 1)):
            pn = pen if half == 0 else pen.mirrored(axis)
            to_local = (lambda t: t) if half == 0 else (lambda t, a=axis: (2 * a - t[1], 2 * a - t[0]))
            for r in range(ROWS):
                bit = grid[r][c]
                probe = f"U{bit}_00" if bit is not None and bit not in probed else None
                probed.add(bit)
                unit_cell(pn, px, ya + r * CELL_H, bit, tracks, to_local, half == 1, probe)
    return {"x0": x_start, "tracks": tracks_all, "reach": reach_all}


def bank_frame(pen, ya, x0, tracks_all, reach_all, collector_y):
    """Strips, tank fingers, fixed units and the control collectors around the unit cells."""
    fixed = SIZES["fixed_mim"]
    fw = nm(fixed["w"])
    count = fixed["count"]
    levels = -(-count // COLUMNS)
    unit_top = ya + (ROWS - 1) * CELL_H + CAP_Y + nm(SIZES["unit_mim"]["l"])
    level_y = []
    for k in range(levels):
        if k % 2 == 0:
            level_y.append(unit_top + 1500 + (k // 2) * FIX_PITCH)
        else:
            level_y.append(ya - 1300 - (k // 2) * FIX_PITCH - fw)
    y_low = min(level_y + [ya - 1300]) - 140 - 200
    y_high = max(level_y + [ya + ROWS * CELL_H - fw]) + fw + 140 + 200
    x_end = x0 + 4 * PAIR_W + 3 * PAIR_GAP
    # Row 0's finger keeps 0.95 um below the row, clear of the fixed units' met4 plates under the
    # array, and its pads keep 1.34 um from their capm, so it grows upwards and row 7 downwards.
    fingers = []
    for r, net in FINGERS:
        y = ya + r * CELL_H
        grow = 1100 if r in (0, ROWS - 1) else 0
        f1 = y - 950 if r == 0 else y - FINGER_H - (grow if r == ROWS - 1 else 0)
        f2 = y + FINGER_H + (grow if r == 0 else 0)
        fingers.append((net, f1, f2))
    columns = []
    for p in range(COLUMNS // 2):
        px = x0 + p * (PAIR_W + PAIR_GAP)
        for left in (px, px + PAIR_W - CELL_W):
            tp = (left, left + STRIP_W)
            tn = (left + CELL_W - STRIP_W, left + CELL_W)
            columns.append((tp, tn))
            for strip, net in ((tp, "TP"), (tn, "TN")):
                mid = (strip[0] + strip[1]) // 2
                y = y_low
                for other, f1, f2 in fingers:
                    if other == net:
                        continue
                    n1, n2 = f1 - 300, f2 + 300
                    pen.box("met3", mid - SPINE // 2, y, mid + SPINE // 2, n1)
                    pen.box("met3", mid - NECK // 2, n1, mid + NECK // 2, n2)
                    y = n2
                pen.box("met3", mid - SPINE // 2, y, mid + SPINE // 2, y_high)
    # Tank fingers on met4 at full width, TP and TN in turn, each tied to its own spines through a
    # met3 pad as wide as the strip; the other net's spines neck under them.
    for r, (net, f1, f2) in enumerate(fingers):
        y = ya + r * CELL_H
        pen.box("met4", x0, f1, x_end, f2)
        for tp, tn in columns:
            s = tp if net == "TP" else tn
            pad = (y + 100 if r == 0 else f1, f2)
            pen.box("met3", s[0], pad[0], s[1], pad[1])
            cuts(pen, "via3", s[0] + 90, pad[0] + 90, s[1] - 90, pad[1] - 90, 200, 200)
    # fixed units: mirror pairs (c, 7 - c) from the middle out, bottom plates alternating
    placed = {"TP": 0, "TN": 0}
    plates = {}
    slots = []
    for k in range(levels):
        for c in (3, 2, 1, 0):
            first = "TP" if k % 2 == 0 else "TN"
            second = "TN" if first == "TP" else "TP"
            slots.append([(k, c, first), (k, COLUMNS - 1 - c, second)])
    left = count
    for pair in slots:
        if left == 0:
            break
        chosen = pair if left >= 2 else [s for s in pair if s[2] == "TP"]
        for k, c, bottom in chosen:
            tp, tn = columns[c]
            y = level_y[k]
            plate, other = (tp, tn) if bottom == "TP" else (tn, tp)
            cx = plate[0] + (STRIP_W - fw) // 2
            plates.setdefault(plate, []).append((y - 140, y + fw + 140))
            assert cx == (plate[0] + plate[1]) // 2 - fw // 2
            mim(pen, cx, y, fw, fw)
            mid = (other[0] + other[1]) // 2
            pen.box("met4", min(cx + 75, mid - SPINE // 2), y + 75, max(cx + fw - 75, mid + SPINE // 2), y + fw - 75)
            cuts(pen, "via3", mid - SPINE // 2 + 90, y + 90, mid + SPINE // 2 - 90, y + fw - 90, 200, 200)
            placed[bottom] += 1
            left -= 1
    assert placed["TP"] == (count + 1) // 2 and placed["TN"] == count // 2, placed
    # Plates closer than the bottom-plate spacing are joined into one, since met3 that is not a
    # capacitor's own plate must keep 1.34 um from its capm.
    for strip, spans in plates.items():
        spans.sort()
        start, end = spans[0]
        for y1, y2 in spans[1:] + [(None, None)]:
            if y1 is not None and y1 - end < 1500:
                end = y2
                continue
            mid = (strip[0] + strip[1]) // 2
            pen.box("met3", mid - fw // 2 - 140, start, mid + fw // 2 + 140, end)
            if y1 is not None:
                start, end = y1, y2
    # Control tracks down to their collectors. A G or R track runs only as far up as its bit's
    # highest cell in the pair and is left out where the pair has none: bit 0's gates failed
    # Magic's antenna check (metal 3 at 493 against 400) with all four tracks at full height.
    for tracks, reach in zip(tracks_all, reach_all):
        for net, (t1, t2) in tracks.items():
            if net not in reach:
                continue
            cy = collector_y[net]
            top = y_high if net in ("VSS", "VDD") else ya + (reach[net] + 1) * CELL_H
            pen.box("met3", t1, cy - 200, t2, top)
            pen.box("via2", (t1 + t2) // 2 - 100, cy - 100, (t1 + t2) // 2 + 100, cy + 100)
    xs = [t for tracks in tracks_all for pair in tracks.values() for t in pair]
    for net, cy in collector_y.items():
        pen.box("met2", min(xs + [CHANNEL_X0]) - 100, cy - 200, max(xs) + 100, cy + 200)
    return {"fingers": fingers, "y": (y_low, y_high), "x": (x0, x_end)}


# ------------------------------------------------------------------------------------------------
# Pairs, coupling capacitors and the assembly
# ------------------------------------------------------------------------------------------------
def coupling(pen, capx, capy, bus_y, tab_y, closed):
    """Coupling MIM: bottom plate (met3) to a PMOS gate bus at bus_y, top plate tab at tab_y."""
    cap = SIZES["coupling_mim"]
    cw, cl = nm(cap["w"]), nm(cap["l"])
    pen.box("met3", capx - 140, capy - 140, capx + cw + 140, capy + cl + 140)
    mim(pen, capx, capy, cw, cl)
    pen.box("met3", capx - 2400, bus_y[0] - 250, capx, bus_y[1] + 250)
    pen.box("met2", capx - 3000, bus_y[0] - 250, capx - 300, bus_y[1] + 250)
    cuts(pen, "via2", capx - 1250, bus_y[0] - 165, capx - 400, bus_y[1] + 165, 200, 200)
    if closed:
        tab = pen.box("met4", BUS_X[0], tab_y[0], capx + 1000, tab_y[1])
        cuts(pen, "via4", BUS_X[0] + 310, tab_y[0] + 310, BUS_X[1] - 310, tab_y[1] - 310, 800, 800)
        return tab
    return pen.box("met4", BUS_X[1] + 1000, tab_y[0], capx + 1000, tab_y[1])


def bus_stack(pen, y1, y2):
    stack(pen, BUS_STACK[0], y1, BUS_STACK[1], y2, "met2", "met5")


def tank_strap(pen, x0, x1, y1, y2):
    """met4 over a met2 tank strap, stitched through met3 pads clear of the axis."""
    pen.box("met4", x0, y1, x1, y2)
    for x in range(x0 + 300, x1 - 1100, 2500):
        if abs(x) < STITCH_CLEAR or abs(x + 800) < STITCH_CLEAR or x < 0 < x + 800:
            continue
        if any(a - 400 < x + 800 and x < b + 400 for a, b in (BUS_STACK, (-BUS_STACK[1], -BUS_STACK[0]))):
            continue
        pen.box("met3", x, y1, x + 800, y2)
        via(pen, "via2", x, y1, x + 800, y2, metals=False)
        via(pen, "via3", x, y1, x + 800, y2, metals=False)


def draw(layout, name, closed):
    cell = layout.create_cell(name)
    pen = Pen(cell, layout)
    left = pen.mirrored(0)
    # VTOP filter and XCG along the bottom, then the tail and the bias devices
    band_top, riser_low = bottom_band(pen)
    t = tail(pen, band_top + 1300)
    pm_size = SIZES["pmos_pair"]
    pm_width = (2 * pm_size["nf"] + 2) * (nm(pm_size["l"]) + SD) + SD
    pm_x = (-snap(pm_width // 2), -snap(pm_width // 2) + pm_width)
    b = bias_block(pen, t["top"] + 1000, pm_x, t["vnr"])
    # VDD strap on met4 up the axis, dropping to the tail's source strap beside the VTOP risers
    em = SupplyTable()
    vdd = t["vdd"]
    pen.box("met4", -SUPPLY_X, 0, SUPPLY_X, vdd[3])
    pen.box("met4", -SUPPLY_PAD[0] - 500, vdd[1], SUPPLY_PAD[0] + 500, vdd[3])
    for p in (pen, left):
        p.box("met4", SUPPLY_PAD[0], vdd[1], TAIL_PAD, vdd[3])
        via2_cuts = via(p, "via2", SUPPLY_PAD[0], vdd[1], TAIL_PAD, vdd[3])
        via3_cuts = via(p, "via3", SUPPLY_PAD[0], vdd[1], TAIL_PAD, vdd[3], metals=False)
    em.width("VDD", "met4 strap up the axis", CORE_MA, "met4", 2 * SUPPLY_X)
    em.cut("VDD", "tail source strap, met4 to met3", CORE_MA / 2, "via3", via3_cuts)
    em.cut("VDD", "tail source strap, met3 to met2", CORE_MA / 2, "via2", via2_cuts)
    em.width("VDD", "tail source strap, met2", CORE_MA / 2 * (t["x"][1] - TAIL_PAD) / t["x"][1], "met2", vdd[3] - vdd[1])
    pen.box("met3", t["vnr"][0], t["vnr_y"], t["vnr"][1], b["vnr_y"] + 200)
    # PMOS pair in its n-well at VTOP
    yp = b["top"] + 1000
    pm = pair_row(pen, yp, "p", pm_size, "VTOP", {"A": ("TP", "GP1"), "B": ("TN", "GP2")}, "n")
    pen.box("nwell", pm["x"][0] - 500, yp - 200, pm["x"][1] + 500, pm["top"] + 200)
    for key in ("tap_bottom", "tap_top"):
        vtop_via(pen, pm[key][1], pm[key][3])
    # VTOP risers widened into pads over the PMOS source strap
    band = pm["strap_VTOP"]
    for p in (pen, left):
        vtop_cuts = via(p, "via2", VTOP_X[0], band[1], VTOP_PAD, band[3])
    em.cut("VTOP", "tail strap to a riser", CORE_MA / 2, "via2", t["vtop_cuts"])
    em.width("VTOP", "riser", CORE_MA / 2, "met3", VTOP_X[1] - VTOP_X[0])
    em.cut("VTOP", "riser to the PMOS source strap", CORE_MA / 2, "via2", vtop_cuts)
    em.width("VTOP", "PMOS source strap", CORE_MA / 2 * (pm["x"][1] - VTOP_PAD) / pm["x"][1], "met2", band[3] - band[1])
    # gate bias lines up to the PMOS gate buses
    far = b["ends"][2]
    gy = b["gp_y"]
    pen.box("met2", far - 400, gy - 200, far, pm["bus_A"][3])
    pen.box("met2", pm["x"][1], pm["bus_A"][1], far + 1000, pm["bus_A"][3])
    left.box("met2", far - 400, gy - 200, far, pm["bus_B"][3])
    left.box("met2", pm["x"][1], pm["bus_B"][1], far + 1000, pm["bus_B"][3])
    # coupling MIMs: CC1 (GP1, fed from TN) on the TN side, CC2 (GP2, fed from TP) mirrored
    capx = pm["x"][1] + 3800
    capy = pm["y0"] + pm["wf"] // 2 - nm(SIZES["coupling_mim"]["l"]) // 2
    bus_a = (pm["bus_A"][1], pm["bus_A"][3])
    bus_b = (pm["bus_B"][1], pm["bus_B"][3])
    pen.box("met2", far, bus_a[0] - 250, capx - 300, bus_a[1] + 250)
    left.box("met2", far, bus_b[0] - 250, capx - 300, bus_b[1] + 250)
    strap_tn = (pm["strap_TN"][1], pm["strap_TN"][3])
    strap_tp = (pm["strap_TP"][1], pm["strap_TP"][3])
    band = (pm["strap_VTOP"][1], pm["strap_VTOP"][3])
    cfp = coupling(pen, capx, capy, bus_a, band, closed)
    cfn = coupling(left, capx, capy, bus_b, band, closed)
    bus_stack(pen, *strap_tn)
    bus_stack(left, *strap_tp)
    tank_strap(pen, pm["x"][0], pm["x"][1], *strap_tn)
    tank_strap(pen, pm["x"][0], pm["x"][1], *strap_tp)
    # NMOS pair on the substrate
    yn = pm["top"] + 945
    nm_pair = pair_row(pen, yn, "nlvt", SIZES["nmos_pair"], "VSS", {"A": ("TP", "NGP"), "B": ("TN", "NGN")}, "p",
                       {"A": "TN", "B": "TP"} if closed else None)
    for key in ("tap_bottom", "tap_top", "strap_VSS"):
        channel_via(pen, "VSS", nm_pair[key][1], nm_pair[key][3])
    nx0, nxr = nm_pair["x"]
    # VSS strap on met5 up the axis, onto a met4 band over the NMOS source strap
    band = nm_pair["strap_VSS"]
    pen.box("met5", -SUPPLY_X, 0, SUPPLY_X, band[3])
    pen.box("met4", nx0, band[1], nxr, band[3])
    via4_cuts = via(pen, "via4", -SUPPLY_X, band[1], SUPPLY_X, band[3], metals=False)
    for p in (pen, left):
        via2_cuts = via(p, "via2", SUPPLY_PAD[0], band[1], SUPPLY_PAD[1], band[3])
        via3_cuts = via(p, "via3", SUPPLY_PAD[0], band[1], SUPPLY_PAD[1], band[3], metals=False)
    em.width("VSS", "met5 strap up the axis", CORE_MA, "met5", 2 * SUPPLY_X)
    em.cut("VSS", "met5 strap to the NMOS source band", CORE_MA, "via4", via4_cuts)
    em.width("VSS", "NMOS source band, met4", CORE_MA / 2, "met4", band[3] - band[1])
    em.cut("VSS", "NMOS source band, met4 to met3", CORE_MA / 2, "via3", via3_cuts)
    em.cut("VSS", "NMOS source band, met3 to met2", CORE_MA / 2, "via2", via2_cuts)
    em.width("VSS", "NMOS source strap, met2", CORE_MA / 2 * (nxr - SUPPLY_PAD[1]) / nxr, "met2", band[3] - band[1])
    bus_stack(pen, nm_pair["strap_TN"][1], nm_pair["strap_TN"][3])
    bus_stack(left, nm_pair["strap_TP"][1], nm_pair["strap_TP"][3])
    for key in ("strap_TN", "strap_TP"):
        tank_strap(pen, nx0, nxr, nm_pair[key][1], nm_pair[key][3])
    # bank
    collector0 = nm_pair["top"] + 1200
    collector_y = {net: collector0 + 200 + i * 800 for i, net in enumerate(CONTROL)}
    fixed_bottom_levels = (-(-SIZES["fixed_mim"]["count"] // COLUMNS)) // 2
    ya = collector0 + len(CONTROL) * 800 + 1500 + 1300 + fixed_bottom_levels * FIX_PITCH + 300
    bk = bank(pen, ya)
    frame = bank_frame(pen, ya, bk["x0"], bk["tracks"], bk["reach"], collector_y)
    y_top = frame["y"][1] + 2000
    # met5 tank buses, mirror images from the top edge; via4 onto their own fingers
    pen.box("met5", BUS_X[0], strap_tp[0], BUS_X[1], y_top)
    left.box("met5", BUS_X[0], strap_tp[0], BUS_X[1], y_top)
    for net, f1, f2 in frame["fingers"]:
        p = pen if net == "TN" else left
        cuts(p, "via4", BUS_X[0] + 310, f1 + 310, BUS_X[1] - 310, f2 - 310, 800, 800)
    # control channel up the axis
    for net in CHANNEL:
        x1, x2 = channel_x(net)
        high = collector_y[net] + 200 if net in collector_y else t["vbp_top"] if net == "VBP" else b["top"]
        pen.box("met3", x1, 0, x2, high)
        if net not in ("VDD", "VSS"):
            pen.pin("met3", net, x1, 0, x2, 1000)
    pen.pin("met4", "VDD", -SUPPLY_X, 0, SUPPLY_X, 1000)
    pen.pin("met5", "VSS", -SUPPLY_X, 0, SUPPLY_X, 1000)
    for key, cy in collector_y.items():
        x1, x2 = channel_x(key)
        pen.box("via2", (x1 + x2) // 2 - 100, cy - 100, (x1 + x2) // 2 + 100, cy + 100)
    # VTOP risers
    for p in (pen, left):
        p.box("met3", VTOP_X[0], riser_low, VTOP_X[1], pm["tap_top"][3])
    pen.pin("met3", "VTOP", VTOP_X[0], t["vtop"][1], VTOP_X[1], t["vtop"][1] + 1000)
    # Fill block over the pairs, the bank and the buses, for the cell of its own (write_fill_block)
    edge = cell.bbox()
    fill = (edge.left, yp, edge.right, y_top)
    # ports
    pen.pin("met5", "TN", BUS_X[0], y_top - 2000, BUS_X[1], y_top)
    left.pin("met5", "TP", BUS_X[0], y_top - 2000, BUS_X[1], y_top)
    if not closed:
        pen.pin("met2", "NGP", nxr - 2000, nm_pair["bus_A"][1], nxr, nm_pair["bus_A"][3])
        pen.pin("met2", "NGN", nx0, nm_pair["bus_B"][1], nx0 + 2000, nm_pair["bus_B"][3])
        pen.pin("met4", "CFP", cfp[2] - 2000, cfp[1], cfp[2], cfp[3])
        left.pin("met4", "CFN", cfn[2] - 2000, cfn[1], cfn[2], cfn[3])
    return cell, em, fill


class SupplyTable:
    """Current, cuts or width, and limit of every supply junction and strap as drawn."""

    def __init__(self):
        self.rows = []

    def cut(self, net, where, ma, layer, count):
        self.rows.append((net, where, ma, f"{count} {layer}", count * EM_CUT_MA[layer]))

    def width(self, net, where, ma, layer, width):
        self.rows.append((net, where, ma, f"{width / 1000:.2f} um {layer}", width / 1000 * EM_WIDTH_MA[layer]))

    def report(self, path):
        lines = [f"# Supply junctions and straps at {CORE_MA} mA of core current; limits at half the kit's 90 C figures",
                 f"# {'net':<5} {'where':<40} {'mA':>5} {'cuts or width':>16} {'limit_mA':>9}  status"]
        over = 0
        for net, where, ma, size, limit in self.rows:
            status = "ok" if ma <= limit else "OVER"
            over += status != "ok"
            lines.append(f"  {net:<5} {where:<40} {ma:>5.2f} {size:>16} {limit:>9.2f}  {status}")
        text = "\n".join(lines) + "\n"
        path.write_text(text)
        print(text, end="")
        return over


def write_fill_block(box, path):
    """The fill-block layers in a cell of their own, kasel_core_fill, placed over kasel_core at the top.

    Chip fill over the pairs, the bank and the buses would add tank capacitance that the core's
    extraction never sees, and not equally on TP and TN. The blocks stay out of kasel_core itself
    because Magic reads them as obstruction tiles on the metal planes, and those hide the metal
    from the substrate in extraction: kasel_core's wiring fell from 4095 to 3184 fF with them in.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("kasel_core_fill")
    for spec in FILL_BLOCK.values():
        cell.shapes(layout.layer(*spec)).insert(db.Box(*box))
    layout.write(str(path))


def picture(gds, png, size=640):
    """A small plan view of the drawn core, with the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for name, closed in (("kasel_core", True), ("kasel_core_open", False)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, em, fill = draw(layout, name, closed)
        layout.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
    write_fill_block(fill, out / "kasel_core_fill.gds")
    over = em.report(out / "kasel_core_supply.txt")
    picture(out / "kasel_core.gds", DOC / "kasel_core_layout.png")
    if over:
        print(f"{over} supply junctions or straps over their electromigration limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
