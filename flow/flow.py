"""Run the stock OpenROAD flow on sar_ctrl and print its worst slack and routing violations."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
STAGE = "ihp-sg13g2/sar_ctrl/base"


class FlowError(Exception):
    pass


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # a fresh run: make would keep stale stages that the configuration changed
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    cores = os.environ.get("NUM_CORES", "2")
    report_log = WORK / "logs" / STAGE / "6_report.log"
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}", f"NUM_CORES={cores}", str(report_log),
    ]
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"make exited with {done.returncode}, see {WORK / 'make.log'}")


def corner_slacks(path):
    """{corner: (setup, hold)} from the final report's own lines."""
    if not path.exists():
        raise FlowError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) setup (\S+) hold (\S+)", line.strip())
        try:
            found[match[1]] = (float(match[2]), float(match[3]))
        except (TypeError, ValueError):
            raise FlowError(f"unparsed line in {path}: {line!r}") from None
        # the timer's infinity: no constrained path
        if not all(abs(value) < 1e6 for value in found[match[1]]):
            raise FlowError(f"no timed path in {path}: {line!r}")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"{path} has no slack for {', '.join(missing)}")
    return found


def route_violations(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    metrics = json.loads(path.read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"{path} has no detailed-routing violation count")
    return count


def main():
    try:
        run_flow()
        slacks = corner_slacks(WORK / "reports" / STAGE / "reecap_corners.rpt")
        violations = route_violations(WORK / "logs" / STAGE / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"setup_slack_ns = {min(s for s, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(h for _, h in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
