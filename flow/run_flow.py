#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py  Stock ORFS flow on hantrim_logic, route and slack
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT     = FLOW_DIR.parent
WORK     = ROOT / "build" / "flow"
STAGE    = Path("sky130hd") / "hantrim_logic" / "base"
CORES    = 2
CORNERS  = ("slow", "fast")
CHECKS   = ("max_delay", "min_delay", "recovery", "removal")

# the flow's worst slack is rounded to 4 digits in the corner table
TOLERANCE_NS = 0.001


def fail(message):
    print(f"run_flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"cannot parse {path}: {error}")


def metric(metrics, key, path):
    if key not in metrics:
        fail(f"{path} has no {key}")
    try:
        return float(metrics[key])
    except (TypeError, ValueError):
        fail(f"{path}: {key} is not a number ({metrics[key]!r})")


# ------------------------------------------------------------ flow run

def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # Old results must never be read as this run's.
    for area in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / area / STAGE, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # A calling make would hand its job server down, so the flow runs with
    # its own serial make and two threads in OpenROAD.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"NUM_CORES={CORES}", "finish"]

    log = WORK / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stderr.write("".join(log.read_text().splitlines(True)[-30:]))
        fail(f"the flow stopped with status {status} (log: {log})")


# ------------------------------------------------------------ routing

def route_violations(logs, reports):
    route_json = logs / "5_2_route.json"
    metrics = read_metrics(route_json)
    drc = metric(metrics, "detailedroute__route__drc_errors", route_json)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_json)

    drc_report = reports / "5_route_drc.rpt"
    markers = sum(1 for line in read_text(drc_report).splitlines()
                  if line.startswith("violation type"))
    if markers != drc:
        fail(f"{drc_report} lists {markers} violations, the route metrics {drc:g}")
    if antenna < 0:
        fail(f"{route_json}: antenna check did not run")
    return int(drc + antenna)


# ------------------------------------------------------------ timing

def corner_table(reports):
    path = reports / "6_corners.rpt"
    table = {}
    section = None
    for line in read_text(path).splitlines():
        words = line.split()
        if line.startswith("== "):
            if len(words) != 3:
                fail(f"{path}: cannot parse '{line}'")
            section = (words[1], words[2])
            table[section] = []
        elif section and words and not line.startswith(("Group", "---")):
            try:
                table[section].append(float(words[-1]))
            except ValueError:
                fail(f"{path}: cannot parse '{line}'")

    for corner in CORNERS:
        for check in CHECKS:
            if not table.get((corner, check)):
                fail(f"{path} has no {check} slack at the {corner} corner")
    return {key: min(values) for key, values in table.items()}


def timing(logs, reports):
    worst = corner_table(reports)
    by_corner = {}
    for corner in CORNERS:
        by_corner[corner] = {
            "setup":    min(worst[corner, "max_delay"], worst[corner, "recovery"]),
            "hold":     min(worst[corner, "min_delay"], worst[corner, "removal"]),
            **{check: worst[corner, check] for check in CHECKS},
        }

    # The flow's own worst slack must agree with the corner table.
    report_json = logs / "6_report.json"
    metrics = read_metrics(report_json)
    for kind in ("setup", "hold"):
        stock = metric(metrics, f"finish__timing__{kind}__ws", report_json)
        table = min(values[kind] for values in by_corner.values())
        if abs(stock - table) > TOLERANCE_NS:
            fail(f"worst {kind} slack {stock:.4f} ns in {report_json}, "
                 f"{table:.4f} ns in the corner table")

    cells = metric(metrics, "finish__design__instance__count__stdcell", report_json)
    area = metric(metrics, "finish__design__instance__area__stdcell", report_json)
    return by_corner, int(cells), area


# ------------------------------------------------------------ main

def main():
    run_flow()

    logs = WORK / "logs" / STAGE
    reports = WORK / "reports" / STAGE
    violations = route_violations(logs, reports)
    by_corner, cells, area = timing(logs, reports)

    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        for path in (reports / "6_corners.rpt", reports / "6_async_paths.rpt",
                     reports / "5_route_drc.rpt", logs / "6_report.json"):
            shutil.copy(path, run_dir)

    print("corner  max_delay_ns  min_delay_ns  recovery_ns  removal_ns")
    for corner, values in by_corner.items():
        print(f"{corner:<6}  {values['max_delay']:12.4f}  {values['min_delay']:12.4f}  "
              f"{values['recovery']:11.4f}  {values['removal']:10.4f}")
    print(f"cells {cells} (taps and buffers included), area {area:.1f} um2")

    def worst(kind):
        return min(values[kind] for values in by_corner.values())

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst('setup'):.4f}")
    print(f"hold_slack_ns = {worst('hold'):.4f}")
    print(f"recovery_slack_ns = {worst('recovery'):.4f}")
    print(f"removal_slack_ns = {worst('removal'):.4f}")


if __name__ == "__main__":
    main()
