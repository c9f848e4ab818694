# ------------------------------------------------------------------------------------------------
# logic_bench.py    Icarus runs of the trim logic's testbenches
# ------------------------------------------------------------------------------------------------
"""Compiles one testbench of rtl/kasel_trim.sv with iverilog -g2012 into $SIGNOFF_DIR (build/NAME
when unset), runs it in vvp and passes its output through. The exit status is non-zero when the
compile or the simulation fails, or when the bench's figure line is missing.

    python3 -m kasel.logic_bench logic
    python3 -m kasel.logic_bench reset
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCHES = {
    "logic": ("benches/kasel_trim_tb.sv", "kasel_trim_tb", "failures"),
    "reset": ("benches/kasel_trim_reset_tb.sv", "kasel_trim_reset_tb", "unknown_outputs"),
}
SOURCES = ["rtl/kasel_trim.sv", "model/kasel_osc.sv"]


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"logic_bench: name one bench of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[0]
    bench, top, figure = BENCHES[name]
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", name)
    os.makedirs(run_dir, exist_ok=True)
    image = os.path.join(run_dir, top + ".vvp")

    compile_cmd = ["iverilog", "-g2012", "-s", top, "-o", image,
                   *(os.path.join(ROOT, f) for f in [bench, *SOURCES])]
    try:
        r = subprocess.run(compile_cmd, capture_output=True, text=True)
    except OSError as e:
        print(f"logic_bench: iverilog: {e}", file=sys.stderr)
        return 1
    sys.stderr.write(r.stdout + r.stderr)
    if r.returncode != 0:
        print(f"logic_bench: iverilog failed on {bench}", file=sys.stderr)
        return 1

    # -n: $stop ends the run rather than waiting at a prompt
    try:
        r = subprocess.run(["vvp", "-n", image], cwd=run_dir, capture_output=True, text=True)
    except OSError as e:
        print(f"logic_bench: vvp: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(run_dir, top + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    if r.returncode != 0:
        print(f"logic_bench: vvp exited with {r.returncode}", file=sys.stderr)
        return 1
    figures = re.findall(rf"^{figure} = (\d+)$", r.stdout, re.MULTILINE)
    if len(figures) != 1:
        print(f"logic_bench: {len(figures)} lines '{figure} = N' in the output, not one",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
