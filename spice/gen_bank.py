#!/usr/bin/env python3
"""Types the regular array of the 6-bit MIM bank, kasel_bank, into spice/kasel_bank.spice.

The sub-circuits are hand-written in spice/kasel_bank_unit.spice and copied verbatim; this script
only repeats them: 2**i unit cells for bit i (63 in all, never a scaled cell), one driver per bit,
the V_MID generator, and the fixed differential MIM as repeated fixed units.

    python3 spice/gen_bank.py            writes spice/kasel_bank.spice
    python3 spice/gen_bank.py --stdout   prints the same text
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
UNIT_FILE = HERE / "kasel_bank_unit.spice"
OUT_FILE = HERE / "kasel_bank.spice"
COMMAND = "python3 spice/gen_bank.py"

NBITS = 6

# Fixed differential MIM between TP and TN, in pF (nominal ca and dw): with the core, coil, buffer
# and wiring it puts code 0 near 2.20 GHz at tt (frequency plan in docs/review.md, R13).
C_FIX_PF = 0.52

# Fixed unit: one MIM straight across TP-TN, w = l = FIX_W um, nominal 2 fF/um2 x (w + 0.15)^2
# = 10.04 fF, so C_FIX_PF is met within 5 fF.
FIX_W = 2.09
MIM_CA_FF_UM2 = 2.0
MIM_DW_UM = 0.15

# Driver of bit i, sized for its 2**i cells (kasel_bank_drv in spice/kasel_bank_unit.spice):
# gate-inverter pfet 0.3 um a cell (turn-on well under 1 ns); gate-inverter nfet (W, L) with
# W/L about 0.09 a cell, so G falls in about 2 ns whatever the bit; rail pass W/L 0.2 a cell.
DRV_WP_PER_UNIT = 0.3
DRV_WN_LONG = {0: (0.42, 4.48), 1: (0.42, 2.24), 2: (0.42, 1.12), 3: (0.42, 0.56),
               4: (0.84, 0.56), 5: (1.68, 0.56)}
DRV_WL_RAIL_PER_UNIT = 0.2
W_MIN = 0.42
L_MIN = 0.15


def fix_unit_ff() -> float:
    return MIM_CA_FF_UM2 * (FIX_W + MIM_DW_UM) ** 2


def fix_count(c_fix_pf: float = C_FIX_PF) -> int:
    n = round(c_fix_pf * 1000.0 / fix_unit_ff())
    if n < 0:
        raise ValueError("C_FIX_PF must not be negative")
    return n


def unit_counts() -> list[int]:
    return [2 ** i for i in range(NBITS)]


def driver_sizes(bit: int) -> dict[str, float]:
    wn, ln = DRV_WN_LONG[bit]
    wp = max(W_MIN, round(DRV_WP_PER_UNIT * 2 ** bit, 2))
    wl = DRV_WL_RAIL_PER_UNIT * 2 ** bit
    wr = max(W_MIN, round(wl * L_MIN, 2))
    lr = max(L_MIN, round(wr / wl, 2))
    return {"wdn": wn, "ldn": ln, "wup": wp, "wrl": wr, "lrl": lr}


def generate(unit_text: str | None = None, c_fix_pf: float = C_FIX_PF) -> str:
    if unit_text is None:
        unit_text = UNIT_FILE.read_text()
    nfix = fix_count(c_fix_pf)
    out: list[str] = []
    w = out.append
    w("* kasel_bank: 6-bit binary-weighted switched MIM bank of the Kasel oscillator, with fixed MIM.")
    w(f"* GENERATED FILE - do not edit by hand. Made by: {COMMAND}")
    w("* The sub-circuits between the two 'hand-written' markers below are spice/kasel_bank_unit.spice,")
    w("* copied verbatim; the array kasel_bank after them is typed by the script.")
    w(f"* Units per bit D0..D5: {', '.join(str(n) for n in unit_counts())} ({sum(unit_counts())} unit cells).")
    w(f"* Fixed MIM: {nfix} units of w = l = {FIX_W} um ({fix_unit_ff():.2f} fF nominal each), "
      f"{nfix * fix_unit_ff() / 1000.0:.4f} pF differential for C_FIX_PF = {c_fix_pf}.")
    w("*")
    w("* ---- hand-written: begin (spice/kasel_bank_unit.spice) ----")
    out.extend(unit_text.rstrip("\n").split("\n"))
    w("* ---- hand-written: end ----")
    w("")
    w("* ---- generated array ----")
    w(".subckt kasel_bank TP TN D0 D1 D2 D3 D4 D5 VDD VSS")
    w("XVMID VDD VSS VMID kasel_bank_vmid")
    for bit in range(NBITS):
        sz = " ".join(f"{k}={v}" for k, v in driver_sizes(bit).items())
        w(f"XDRV{bit} D{bit} G{bit} RAIL{bit} VMID VDD VSS kasel_bank_drv {sz}")
    for bit in range(NBITS):
        for k in range(2 ** bit):
            w(f"XU{bit}_{k:02d} TP TN G{bit} RAIL{bit} VDD VSS kasel_bank_unit")
    # Fixed units alternate their bottom plate (c1, metal 3) between TP and TN, so its substrate
    # parasitic splits evenly between the two tank nodes.
    for k in range(nfix):
        a, b = ("TN", "TP") if k % 2 == 0 else ("TP", "TN")
        w(f"XCF{k:02d} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={FIX_W} l={FIX_W}")
    w(".ends kasel_bank")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    text = generate()
    if "--stdout" in argv:
        sys.stdout.write(text)
    elif "--check" in argv:
        if not OUT_FILE.exists() or OUT_FILE.read_text() != text:
            sys.stderr.write(f"{OUT_FILE.name} differs from what {COMMAND} writes\n")
            return 1
    else:
        OUT_FILE.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
