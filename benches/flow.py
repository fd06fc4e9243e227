import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "delay_line"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")          # CORNERS in flow/config.mk
DERATE = {"early": 0.95, "late": 1.05}
FLOW_S = 1800

PATH_TYPE = re.compile(r"^Path Type: (\S+)$", re.M)
PATH_CORNER = re.compile(r"^Corner: (\S+)$", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\d+\.\d+)\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DRC_MARKER = re.compile(r"^violation type: ", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


# TIMING
def path_slacks(report):
    """Corner, path type and slack of every path in an OpenSTA report_checks report."""
    head, *blocks = re.split(r"^(?=Startpoint: )", report, flags=re.M)
    if head.strip():
        raise ValueError(f"timing report: unexpected text before the first path: {head.strip()[:80]}")
    if not blocks:
        raise ValueError("timing report: no path found")

    paths = []
    for block in blocks:
        title = block.splitlines()[0]
        kinds = PATH_TYPE.findall(block)
        corners = PATH_CORNER.findall(block)
        slacks = SLACK.findall(block)
        if len(kinds) != 1 or len(corners) != 1 or len(slacks) != 1:
            raise ValueError(f"timing report: path '{title}' has no single type, corner and slack")
        if kinds[0] not in ("max", "min"):
            raise ValueError(f"timing report: path '{title}' has type {kinds[0]}")
        value, state = float(slacks[0][0]), slacks[0][1]
        if (state == "MET") != (value >= 0):
            raise ValueError(f"timing report: path '{title}' has slack {value} marked {state}")
        paths.append((corners[0], kinds[0], value))
    return paths


def worst_slacks(report, corners=CORNERS, kinds=("max", "min")):
    """Worst setup (max) and hold (min) slack at each corner, in ns."""
    worst = {}
    for corner, kind, value in path_slacks(report):
        if corner not in corners:
            raise ValueError(f"timing report: corner {corner} is not one of {', '.join(corners)}")
        if kind not in kinds:
            raise ValueError(f"timing report: a {kind} path where only {', '.join(kinds)} belong")
        key = (corner, kind)
        worst[key] = min(worst.get(key, value), value)

    missing = [f"{corner} {kind}" for corner in corners for kind in kinds if (corner, kind) not in worst]
    if missing:
        raise ValueError(f"timing report: no path for {', '.join(missing)}")
    return worst


def unconstrained(check_setup):
    if check_setup.strip():
        raise ValueError(f"check_setup: {check_setup.strip().splitlines()[0]}")


def check_derate(sdc):
    found = {}
    for side, value in DERATE_LINE.findall(sdc):
        if side in found:
            raise ValueError(f"routed SDC: two {side} derates")
        found[side] = float(value)
    for side in DERATE:
        if side not in found:
            raise ValueError(f"routed SDC: no {side} derate")
    if found["early"] > DERATE["early"] or found["late"] < DERATE["late"]:
        raise ValueError(f"routed SDC: derates {found['early']} and {found['late']} are under 5%")


# ROUTING
def route_violations(route_log, drc_report):
    """Violations left by detailed routing, its DRC markers and antenna nets together."""
    if ROUTE_DONE not in route_log:
        raise ValueError("route log: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ValueError("route log: no violation count")
    drc = int(counts[-1])

    markers = len(DRC_MARKER.findall(drc_report))
    if markers != drc:
        raise ValueError(f"DRC report holds {markers} markers where the route log counts {drc}")

    antenna = ANTENNA_COUNT.findall(route_log[route_log.rindex(ROUTE_DONE):])
    if not antenna:
        raise ValueError("route log: no antenna check after detailed routing")
    return drc + int(antenna[-1])


# FLOW RUN
def measure(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    unconstrained((reports / "6_check_setup.rpt").read_text())
    check_derate((results / "6_final.sdc").read_text())
    worst = worst_slacks((reports / "6_corner_slack.rpt").read_text())
    outputs = worst_slacks((reports / "6_output_hold.rpt").read_text(), kinds=("min",))
    violations = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())

    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst[(corner, "max")]
        figures[f"hold_slack_{corner}_ns"] = worst[(corner, "min")]
    figures["setup_slack_ns"] = min(worst[(corner, "max")] for corner in CORNERS)
    figures["hold_slack_ns"] = min(worst[(corner, "min")] for corner in CORNERS)
    # margin of q beyond the 0.1 ns that the tap latches ask
    figures["q_hold_slack_ns"] = min(outputs.values())
    figures["violations"] = violations
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        with open(folder / "flow.log", "w") as log:
            result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                                    stderr=subprocess.STDOUT, timeout=FLOW_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: the flow did not run: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.1f} s of CPU, {time.monotonic() - start:.1f} s of wall time",
          file=sys.stderr)
    if result.returncode != 0:
        tail = "\n".join((folder / "flow.log").read_text().splitlines()[-20:])
        print(f"flow: the flow exited with {result.returncode}:\n{tail}", file=sys.stderr)
        return 1

    try:
        figures = measure(work)
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name != "violations" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
