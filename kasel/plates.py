# ------------------------------------------------------------------------------------------------
# plates.py         bank's off plates: nets, probes and settled level
# ------------------------------------------------------------------------------------------------
# ---- settled level
# An off plate's mean moves only with the net DC current of the devices on it, since its MIMs
# carry none. Over one settled cycle of a transient, each instant's terminal voltages of a bank
# unit cell (TP, TN, G, RAIL and both plates) are held on a copy of the cell, the two plates
# shifted together by s, and the DC currents into each plate are summed over the instants:
# I(s) is that plate's net charge a cycle. The settled level is the plate's mean over the cycle
# plus the root of I(s), the shift where no net current flows. Waveform shape is kept as it is,
# so a large root is refined by a run started at the new level.
import numpy as np

from kasel.measure import MeasureError, read_wrdata, window_mean
from kasel.stress import read_subckts

INSTANTS = 128          # instants of the cycle, each a copy of the unit cell
SHIFT = (-0.5, 0.9)     # swept level shift of the plates (V)
SHIFT_STEP = 0.005
SIDES = ("a", "b")


def bank_plates(netlist):
    """Plate nets of kasel_core's bank by bit: the channel ends of the switches (gates on
    G0..G5) in an extraction, or the A and B nets of the unit cells in the schematic."""
    plates = {b: set() for b in range(6)}
    gates = {f"g{b}": b for b in range(6)}
    subckts = read_subckts([netlist])
    if "kasel_core" not in subckts:
        raise MeasureError(f"{netlist}: no .subckt kasel_core")
    for inst, words in subckts["kasel_core"][1]:
        tok = [w.lower() for w in [inst] + words]
        if not tok[0].startswith("x"):
            continue
        if len(tok) > 5 and tok[5] == "sky130_fd_pr__nfet_01v8" and tok[2] in gates:
            plates[gates[tok[2]]] |= {tok[1], tok[3]}
        elif tok[-1] == "kasel_bank_unit" and len(tok) == 10 and tok[3] in gates:
            plates[gates[tok[3]]] |= {tok[5], tok[6]}
    for b, nets in plates.items():
        if len(nets) != 2 << b:
            raise MeasureError(f"{netlist}: bit {b} has {len(nets)} plate nets, not {2 << b}")
    return plates


def plate_sides(netlist, plates):
    """Side of each plate net: 'a' where its MIM's other plate is TP, 'b' where it is TN."""
    subckts = read_subckts([netlist])
    nets = set().union(*plates.values())
    side = {}
    for inst, words in subckts["kasel_core"][1]:
        tok = [w.lower() for w in [inst] + words]
        if tok[0].startswith("x") and len(tok) > 3 and tok[3] == "sky130_fd_pr__cap_mim_m3_1":
            pair = {tok[1], tok[2]}
            for net, tank in (("a", "tp"), ("b", "tn")):
                if tank in pair and pair - {tank} <= nets:
                    side[(pair - {tank}).pop()] = net
        elif tok[-1] == "kasel_bank_unit" and len(tok) == 10:
            side[tok[5]], side[tok[6]] = "a", "b"
    missing = nets - set(side)
    if missing:
        raise MeasureError(f"{netlist}: plate {sorted(missing)[0]} has no MIM to TP or TN")
    return side


def off_bits(code):
    return [b for b in range(6) if not code >> b & 1]


# ------------------------------------------------------------------------------------------------
# Transient probes: the first unit of each off bit, its gate bus and rail, the tank at the core
# ------------------------------------------------------------------------------------------------
def probes(code):
    """Fields SAVE, LETS and WRITE of benches/trim_tran.sp for the off bits' first units."""
    save, lets, names = ["xvco.tpc", "xvco.tnc"], ["let tpc = v(xvco.tpc)",
                                                   "let tnc = v(xvco.tnc)"], ["tpc", "tnc"]
    for b in off_bits(code):
        for name, node in ((f"pa{b}", f"xvco.xcore.u{b}_00a"), (f"pb{b}", f"xvco.xcore.u{b}_00b"),
                           (f"g{b}", f"xvco.g{b}"), (f"r{b}", f"xvco.r{b}")):
            save.append(node)
            lets.append(f"let {name} = v({node})")
            names.append(name)
    return {"SAVE": " ".join(save), "LETS": "\n".join(lets), "WRITE": " ".join(names)}


def plate_means(record, window, code):
    """Mean of each off bit's probed A and B plate over the window: {(bit, side): volts}."""
    t = record["time"]
    return {(b, s): window_mean(t, record[f"p{s}{b}"], *window)
            for b in off_bits(code) for s in SIDES}


# ------------------------------------------------------------------------------------------------
# Balance of the DC currents over one cycle
# ------------------------------------------------------------------------------------------------
def balance_deck(record, t_stop, period, code, header, root):
    """benches/plate_balance.sp's fields for the cycle that ends at t_stop."""
    t = record["time"]
    if not t[0] <= t_stop - period:
        raise MeasureError("the record does not hold the cycle to balance")
    times = t_stop - period + period * (np.arange(INSTANTS) + 0.5) / INSTANTS
    tp, tn = (np.interp(times, t, record[k]) for k in ("tpc", "tnc"))
    units, sums, names = [], [], []
    for b in off_bits(code):
        wave = {k: np.interp(times, t, record[f"{k}{b}"]) for k in ("pa", "pb", "g", "r")}
        for k in range(INSTANTS):
            n = f"{b}_{k:03d}"
            units += [f"VTP{n} tp{n} 0 {tp[k]:.6f}", f"VTN{n} tn{n} 0 {tn[k]:.6f}",
                      f"VG{n} g{n} 0 {wave['g'][k]:.6f}", f"VR{n} r{n} 0 {wave['r'][k]:.6f}",
                      f"VA{n} a{n} xa{n} {wave['pa'][k]:.6f}", f"EA{n} xa{n} 0 shift 0 1",
                      f"VB{n} b{n} xb{n} {wave['pb'][k]:.6f}", f"EB{n} xb{n} 0 shift 0 1",
                      f"XU{n} tp{n} tn{n} g{n} r{n} a{n} b{n} vddu 0 kasel_bank_unit"]
        for s in SIDES:
            sums.append(f"let i{s}{b} = i(v{s}{b}_000)")
            sums += [f"let i{s}{b} = i{s}{b} + i(v{s}{b}_{k:03d})" for k in range(1, INSTANTS)]
            names.append(f"i{s}{b}")
    return {"HEADER": header, "ROOT": root, "UNITS": "\n".join(units), "SUMS": "\n".join(sums),
            "WRITE": " ".join(names), "FROM": SHIFT[0], "TO": SHIFT[1], "STEP": SHIFT_STEP}


def root(shift, current, label):
    """Shift where the plate's net current falls through zero (it falls as the plate rises)."""
    k = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(k) != 1:
        raise MeasureError(f"{label}: net plate current does not fall through zero once within "
                           f"{shift[0]:+.2f} to {shift[-1]:+.2f} V")
    k = k[0]
    return float(shift[k] + current[k] * (shift[k + 1] - shift[k]) / (current[k] - current[k + 1]))


def read_balance(path, code):
    """Root shift of each off bit's A and B plates: {(bit, side): volts}."""
    d = read_wrdata(path, scale="v-sweep")
    shift = d["v-sweep"]
    out = {}
    for b in off_bits(code):
        for s in SIDES:
            if f"i{s}{b}" not in d:
                raise MeasureError(f"{path}: vector i{s}{b} missing")
            out[(b, s)] = root(shift, d[f"i{s}{b}"], f"{path}, bit {b} plate {s.upper()}")
    return out


def preset(code, plates, sides, levels):
    """.ic lines that start every off plate at the level of the probed plate of its bit that
    faces the same tank node. levels are keyed by bit and probe (u<bit>_00a or b), whose MIM
    may face either node: the drawing mirrors every other column."""
    lines = []
    for b in off_bits(code):
        probe = {sides.get(f"u{b}_00{s}"): s for s in SIDES}
        if sorted(probe, key=str) != list(SIDES):
            raise MeasureError(f"bit {b}: its probed plates face the same tank node")
        lines += [f".ic v(xvco.xcore.{net})={levels[(b, probe[sides[net]])]:.4f}"
                  for net in sorted(plates[b])]
    return "\n".join(lines) if lines else "* every bit on: no off plate"
