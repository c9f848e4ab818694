#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# antenna.py    Magic's antenna check on the drawn core cells
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

CELLS = ["kasel_core", "kasel_core_open"]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
DONE = "KASEL ANTENNA CHECK DONE"

SCRIPT = """crashbackups stop
drc off
if {{[catch {{
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract all
set before [feedback count]
antennacheck debug
antennacheck
puts "FEEDBACK [expr {{[feedback count] - $before}}]"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "{done}" }}
quit -noprompt
"""

VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)\s*\n\s*Effective antenna ratio ([0-9.]+) > limit ([0-9.]+)"
                       r"\s*\n\s*Gate rect \((-?\d+) (-?\d+)\)")


def check(cell, gds_dir, work):
    """Runs the check on one cell; returns (finished, violations)."""
    folder = (work / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = (gds_dir / f"{cell}.gds").resolve()
    if not gds.is_file():
        print(f"{cell}: no layout at {gds}")
        return False, []
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell, done=DONE))
    with open(folder / "antenna.log", "w") as log:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                             cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "antenna.log").read_text(errors="replace")
    finished = run.returncode == 0 and DONE in text and "antennacheck finished" in text
    found = [(plane, float(ratio), float(limit), int(x), int(y)) for plane, ratio, limit, x, y in VIOLATION.findall(text)]
    feedback = re.search(r"^FEEDBACK (\d+)", text, re.M)
    if text.count("Antenna violation detected") != len(found) or not feedback:
        finished = False
    elif int(feedback.group(1)) and not found:
        finished = False
    return finished, found


def main(argv):
    gds_dir = Path(argv[1] if len(argv) > 1 else "build/layout")
    work = Path(argv[2] if len(argv) > 2 else "build/antenna")
    failed = 0
    print(f"{'cell':<16} {'plane':<8} {'ratio':>8} {'limit':>6}  gate (um)")
    for cell in CELLS:
        finished, found = check(cell, gds_dir, work)
        if not finished:
            print(f"{cell:<16} the check did not finish (log in {work / cell / 'antenna.log'})")
            failed += 1
            continue
        for plane, ratio, limit, x, y in found:
            print(f"{cell:<16} {plane:<8} {ratio:>8.1f} {limit:>6.0f}  ({x * 0.005:.2f}, {y * 0.005:.2f})")
        if not found:
            print(f"{cell:<16} no violation")
        failed += len(found)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
