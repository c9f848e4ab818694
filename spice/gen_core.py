#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# gen_core.py    types the drawn core's netlists, kasel_core and kasel_core_open
# ------------------------------------------------------------------------------------------------
"""Writes spice/kasel_core.spice and spice/kasel_core_open.spice.

kasel_core.spice holds verbatim copies of the hand-written kasel_gm, kasel_tail and
kasel_bank_unit, then the typed array: 2**i unit cells for bit i (63, never a scaled cell) and
the fixed differential MIM as repeated fixed units. kasel_core_open is the same core with the
NMOS cross-straps and the PMOS coupling feeds ended on the pins NGP, NGN, CFP and CFN; it uses
the sub-circuits of kasel_core.spice.

    python3 spice/gen_core.py            writes both files
    python3 spice/gen_core.py --check    fails when a committed file differs
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
COMMAND = "python3 spice/gen_core.py"
SOURCES = ("kasel_gm.spice", "kasel_tail.spice", "kasel_bank_unit.spice")
CORE_FILE = HERE / "kasel_core.spice"
OPEN_FILE = HERE / "kasel_core_open.spice"

NBITS = 6

# Fixed differential MIM between TP and TN, in pF (nominal ca and dw).
C_FIX_PF = 0.10

# Fixed unit: one MIM straight across TP-TN, nominal 2 fF/um2 x (w + 0.15)^2 = 10.04 fF.
FIX_W = 2.09
MIM_CA_FF_UM2 = 2.0
MIM_DW_UM = 0.15

RULE = "* " + "-" * 96
CONTROL_PORTS = " ".join([f"G{b}" for b in range(NBITS)] + [f"R{b}" for b in range(NBITS)])


def fix_unit_ff() -> float:
    return MIM_CA_FF_UM2 * (FIX_W + MIM_DW_UM) ** 2


def fix_count(c_fix_pf: float = C_FIX_PF) -> int:
    n = round(c_fix_pf * 1000.0 / fix_unit_ff())
    if n < 0:
        raise ValueError("C_FIX_PF must not be negative")
    return n


def unit_counts() -> list[int]:
    return [2 ** i for i in range(NBITS)]


def body(name: str, ports: str, gm_line: str, c_fix_pf: float) -> list[str]:
    out = [f".subckt {name} TP TN {ports}"]
    out.append("XTAIL VDD VBP VTOP VG VSS kasel_tail")
    out.append(gm_line)
    for bit in range(NBITS):
        for k in range(2 ** bit):
            unit = f"U{bit}_{k:02d}"
            out.append(f"X{unit} TP TN G{bit} R{bit} {unit}A {unit}B VDD VSS kasel_bank_unit")
    # Fixed units alternate their bottom plate (metal 3) between TP and TN, so its substrate
    # parasitic splits evenly between the tank nodes.
    for k in range(fix_count(c_fix_pf)):
        a, b = ("TN", "TP") if k % 2 == 0 else ("TP", "TN")
        out.append(f"XCF{k:02d} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={FIX_W} l={FIX_W}")
    out.append(f".ends {name}")
    return out


def banner(name: str, what: str) -> list[str]:
    return [RULE, f"* {name}    {what}", RULE,
            f"* GENERATED FILE, do not edit. Made by {COMMAND} from spice/kasel_gm.spice,",
            "* spice/kasel_tail.spice and spice/kasel_bank_unit.spice."]


def generate_core(sources: dict[str, str] | None = None, c_fix_pf: float = C_FIX_PF) -> str:
    if sources is None:
        sources = {s: (HERE / s).read_text() for s in SOURCES}
    nfix = fix_count(c_fix_pf)
    out = banner("kasel_core.spice", "drawn core: pairs, tail, switch array")
    out.append(f"* Units per bit G0..G5: {', '.join(str(n) for n in unit_counts())} "
               f"({sum(unit_counts())} cells). Fixed MIM: {nfix} units of w = l = {FIX_W} um,")
    out.append(f"* {nfix * fix_unit_ff() / 1000.0:.4f} pF differential nominal "
               f"(C_FIX_PF = {c_fix_pf}).")
    for s in SOURCES:
        out += ["", f"* ---- copied from spice/{s} ----"]
        out += sources[s].rstrip("\n").split("\n")
    out += ["", RULE, "* Core", RULE]
    out += body("kasel_core", f"VTOP VBP {CONTROL_PORTS} VDD VSS",
                "XGM TP TN TN TP TN TP VTOP VG VSS kasel_gm", c_fix_pf)
    return "\n".join(out) + "\n"


def generate_open(c_fix_pf: float = C_FIX_PF) -> str:
    out = banner("kasel_core_open.spice", "drawn core with its cross-coupling on pins")
    out.append("* NGP, NGN: gates of the NMOS at TP and TN (TN and TP in kasel_core).")
    out.append("* CFP, CFN: coupling feeds of the PMOS at TP and TN (TN and TP in kasel_core).")
    out.append("* Sub-circuits come from spice/kasel_core.spice.")
    out += body("kasel_core_open", f"VTOP VBP NGP NGN CFP CFN {CONTROL_PORTS} VDD VSS",
                "XGM TP TN NGP NGN CFP CFN VTOP VG VSS kasel_gm", c_fix_pf)
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    texts = {CORE_FILE: generate_core(), OPEN_FILE: generate_open()}
    if "--check" in argv:
        bad = [p.name for p, t in texts.items() if not p.exists() or p.read_text() != t]
        for name in bad:
            sys.stderr.write(f"{name} differs from what {COMMAND} writes\n")
        return 1 if bad else 0
    for p, t in texts.items():
        p.write_text(t)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
