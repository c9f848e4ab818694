# ------------------------------------------------------------------------------------------------
# flow.py           trim logic through the stock flow, routed figures
# ------------------------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "kasel_trim.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
RTL = os.path.join(ROOT, "rtl", "kasel_trim.sv")
WORK = os.path.join(ROOT, "build", "flow")
CORES = 2
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    pass


def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={CORES}", *targets]


def flow_variable(name):
    r = subprocess.run(make_command(f"print-{name}") + ["-s"], cwd=WORK, capture_output=True,
                       text=True)
    for line in r.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].strip()
            if value:
                return value
    raise FlowError(f"the flow does not define {name}\n{r.stderr}")


def run_flow():
    log = os.path.join(WORK, "flow.log")
    with open(log, "w") as f:
        r = subprocess.run(make_command("finish"), cwd=WORK, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise FlowError(f"the stock flow failed (exit {r.returncode}, see {log})")


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as f:
        return f.read()


# The flow reads the SDC at every stage, so a timer warning in any stage's log fails the run.
def timer_warnings(log_dir):
    found = []
    for name in sorted(os.listdir(log_dir)):
        if name.endswith(".log"):
            for line in read_text(os.path.join(log_dir, name)).splitlines():
                if re.match(r"\[(WARNING STA|ERROR)", line):
                    found.append(f"{name}: {line}")
    return found


# ------------------------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------------------------
# The router's last DRT-0199 line is the count left after its final iteration, and the stage's
# metrics must agree with it.
def route_violations(log_dir):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        read_text(os.path.join(log_dir, "5_2_route.log")))
    if not counts:
        raise FlowError("5_2_route.log holds no violation count")
    metrics = json.loads(read_text(os.path.join(log_dir, "5_2_route.json")))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("5_2_route.json holds no drc_errors metric")
    if int(metrics["detailedroute__route__drc_errors"]) != int(counts[-1]):
        raise FlowError("route log and metrics disagree on the violations left")
    return int(counts[-1])


# ------------------------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------------------------
def section(text, name):
    match = re.search(rf"^== {name} begin\n(.*?)^== {name} end$", text, re.S | re.M)
    if match is None:
        raise FlowError(f"timing log has no {name} section")
    return match.group(1).strip()


def figure(text, name):
    match = re.search(rf"^{name} = {NUMBER}$", text, re.M)
    if match is None:
        raise FlowError(f"timing log has no {name}")
    return float(match.group(1))


def corner_timing(corner, libs, results, openroad):
    reports = os.path.join(WORK, "timing")
    os.makedirs(reports, exist_ok=True)
    env = dict(os.environ, KASEL_CORNER=corner, KASEL_LIB=libs, KASEL_SDC=SDC,
               KASEL_ODB=os.path.join(results, "6_final.odb"),
               KASEL_SPEF=os.path.join(results, "6_final.spef"), KASEL_REPORTS=reports)
    for key in ("KASEL_ODB", "KASEL_SPEF"):
        if not os.path.isfile(env[key]):
            raise FlowError(f"{env[key]} is missing")

    log = os.path.join(reports, f"{corner}.log")
    with open(log, "w") as f:
        r = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "-threads", "1", TIMING],
                           cwd=reports, env=env, stdout=f, stderr=subprocess.STDOUT)
    text = read_text(log)
    if r.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"timing at {corner} failed (see {log})")

    if section(text, "sdc"):
        raise FlowError(f"the SDC reads with messages at {corner} (see {log})")
    if section(text, "check_setup"):
        raise FlowError(f"check_setup is not clean at {corner} (see {log})")
    if figure(text, "unannotated") != 0:
        raise FlowError(f"nets without parasitics at {corner} (see {log})")

    slacks = {}
    for check in ("setup", "hold"):
        value = figure(text, f"{check}_slack")
        if abs(value) > 1e6:
            raise FlowError(f"no constrained {check} path at {corner}")
        slacks[check] = value
    return slacks


# ------------------------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------------------------
def cell_summary(log_dir):
    metrics = json.loads(read_text(os.path.join(log_dir, "6_report.json")))
    taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
    return (f"cells {metrics['finish__design__instance__count__stdcell'] - taps} "
            f"(and {taps} taps), cell area {metrics['finish__design__instance__area__stdcell']:.0f} um2, "
            f"core {metrics['finish__design__core__area']:.0f} um2, "
            f"die {metrics['finish__design__die__area']:.0f} um2")


def main():
    if not os.path.isfile(RTL):
        raise FlowError(f"{RTL} is missing")
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    results = flow_variable("RESULTS_DIR")
    log_dir = flow_variable("LOG_DIR")
    openroad = flow_variable("OPENROAD_EXE")
    libs = {corner: flow_variable(f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
    if flow_variable("CORNERS").split() != list(CORNERS):
        raise FlowError("the flow's CORNERS differ from slow fast")

    run_flow()
    warnings = timer_warnings(log_dir)
    if warnings:
        raise FlowError("timer messages in the flow's logs:\n" + "\n".join(warnings[:20]))

    violations = route_violations(log_dir)
    timing = {corner: corner_timing(corner, libs[corner], results, openroad) for corner in CORNERS}
    summary = cell_summary(log_dir)

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(summary, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
