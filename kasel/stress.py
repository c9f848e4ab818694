# ------------------------------------------------------------------------------------------------
# stress.py    device terminal pairs of the macro, from its netlists
# ------------------------------------------------------------------------------------------------
import os
import sys
from itertools import combinations

import numpy as np

from kasel.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")

# ---- netlists judged
# The leaves outside the drawn core are judged on every net. Inside the core a pair of its
# schematic's devices counts when both nets are ports or nets that the extraction labels: the
# plates of the first unit cell of each bit, V_G, the reference node of the V_G source and the
# PMOS gates. The extraction names a net x1/n as x1_n.
TOP = "kasel_vco"
TOP_FILE = "kasel_vco.spice"
LEAF_FILES = ("kasel_bank_ctl.spice", "kasel_buf.spice", "kasel_decap.spice", "kasel_coil.spice")
CORE = "kasel_core"
CORE_FILE = "kasel_core.spice"
PROBED_CORE_NETS = tuple(f"u{bit}_00{plate}" for bit in range(6) for plate in ("a", "b"))
PROBED_INNER_NETS = ("vg", "xtail.vnr", "xgm.gp1", "xgm.gp2")

# ---- bench nets
# The bench instantiates kasel_vco as XVCO with these nets on its pins; VSS is ground.
BENCH_PINS = {"VDD": "vdd", "VSS": "0", "IREF": "iref", "D0": "d0", "D1": "d1", "D2": "d2",
              "D3": "d3", "D4": "d4", "D5": "d5", "OUTP": "outp", "OUTN": "outn"}
INSTANCE = "xvco"

TERMINALS = {"sky130_fd_pr__nfet": 4, "sky130_fd_pr__pfet": 4, "sky130_fd_pr__cap_mim": 2,
             "sky130_fd_pr__res": 2}


def read_subckts(paths):
    """Sub-circuits of SPICE files: name -> (ports, [(instance, words)])."""
    subckts = {}
    for path in paths:
        try:
            lines = open(path).read().splitlines()
        except OSError as err:
            raise MeasureError(f"{path}: cannot read ({err})") from err
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line)
        current = None
        for line in joined:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                ports = [w for w in words[2:] if "=" not in w]
                subckts[current] = ([p.upper() for p in ports], [])
            elif key == ".ends":
                current = None
            elif current and key[0] in "xrlc":
                subckts[current][1].append((words[0], words[1:]))
    return subckts


def _nets_and_master(words, subckts):
    """Terminal nets and master (sub-circuit or model) of an instance line."""
    plain = [w for w in words if "=" not in w]
    for k in range(len(plain) - 1, 0, -1):
        name = plain[k].lower()
        if name in subckts:
            return plain[:k], name
        for prefix, count in TERMINALS.items():
            if name.startswith(prefix):
                return plain[:count], name
    return plain[:2], None


def flatten(subckts, name, netmap, path):
    """Devices of a sub-circuit as (path, [nets]); netmap gives each port's outer net, and an
    inner net becomes path.net (lower case)."""
    if name not in subckts:
        raise MeasureError(f"sub-circuit {name} not found")
    ports, instances = subckts[name]
    devices = []
    for inst, words in instances:
        nets, master = _nets_and_master(words, subckts)
        outer = [netmap[n.upper()] if n.upper() in netmap else f"{path}.{n.lower()}"
                 for n in nets]
        if master in subckts:
            sub_ports = subckts[master][0]
            if len(sub_ports) != len(outer):
                raise MeasureError(f"{path}.{inst}: {len(outer)} nets for {len(sub_ports)} ports")
            devices += flatten(subckts, master, dict(zip(sub_ports, outer)),
                               f"{path}.{inst.lower()}")
        else:
            devices.append((f"{path}.{inst.lower()}", outer))
    return devices


def _pairs(devices, keep):
    pairs = set()
    for _, nets in devices:
        for a, b in combinations(sorted(set(nets)), 2):
            if keep(a) and keep(b):
                pairs.add((a, b))
    return pairs


def macro_pairs(spice_dir=SPICE):
    """Net pairs judged: every device pair of the leaves, and the core's pairs of ports and
    probed nets."""
    top = read_subckts([os.path.join(spice_dir, TOP_FILE)])
    leaves = read_subckts([os.path.join(spice_dir, f) for f in LEAF_FILES])
    core = read_subckts([os.path.join(spice_dir, CORE_FILE)])
    ports, instances = top[TOP]
    netmap = {p: BENCH_PINS[p] for p in ports}
    pairs = set()
    for inst, words in instances:
        nets, master = _nets_and_master(words, {**leaves, **core})
        outer = [netmap.get(n.upper(), f"{INSTANCE}.{n.lower()}") for n in nets]
        if master == CORE:
            core_ports = core[CORE][0]
            path = f"{INSTANCE}.{inst.lower()}"
            probed = {f"{path}.{n}": f"{path}.{n.replace('.', '_')}"
                      for n in PROBED_CORE_NETS + PROBED_INNER_NETS}
            inside = flatten(core, CORE, {p: f"@{n}" for p, n in zip(core_ports, outer)}, path)
            kept = _pairs(inside, lambda n: n.startswith("@") or n in probed)
            pairs |= {tuple(sorted(probed.get(n, n.lstrip("@")) for n in pair)) for pair in kept}
        elif master in leaves:
            sub_ports = leaves[master][0]
            pairs |= _pairs(flatten(leaves, master, dict(zip(sub_ports, outer)),
                                    f"{INSTANCE}.{inst.lower()}"), lambda n: True)
        else:
            pairs |= _pairs([(inst, outer)], lambda n: True)
    return sorted(tuple(sorted(p)) for p in pairs)


def nets_of(pairs):
    return sorted({n for p in pairs for n in p} - {"0"})


def pair_voltages(record, pairs):
    """|v(a) - v(b)| of every pair, one row a pair."""
    missing = [n for n in nets_of(pairs) if n not in record]
    if missing:
        raise MeasureError(f"nets missing from the record: {' '.join(missing[:5])}"
                           + (" ..." if len(missing) > 5 else ""))
    zero = np.zeros_like(record["time"])
    return np.array([np.abs(record.get(a, zero) - record.get(b, zero)) if a != "0"
                     else np.abs(record[b]) for a, b in pairs])


def worst_pair(record, pairs, window, rail=None):
    """Largest pair voltage over a window (less the instantaneous rail when rail names it):
    (value, pair)."""
    t = record["time"]
    sel = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"window {window} holds fewer than two samples")
    v = pair_voltages({k: x[sel] for k, x in record.items()}, pairs)
    if rail is not None:
        if rail not in record:
            raise MeasureError(f"rail {rail} missing from the record")
        v = v - record[rail][sel]
    k = np.unravel_index(np.argmax(v), v.shape)
    return float(v[k]), pairs[k[0]]


def main():
    for n in nets_of(macro_pairs()):
        print(n)
    return 0


if __name__ == "__main__":
    sys.exit(main())
