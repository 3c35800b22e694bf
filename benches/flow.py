#!/usr/bin/env python3
# Calibration logic flow bench

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

THREADS = 2
CORNERS = ("slow", "fast")
REPORTED = ("setup_slack_ns", "hold_slack_ns", "cell_count", "register_count", "flipflop_count")


def fail(reason):
    print(f"flow bench failed: {reason}", flush=True)
    sys.exit(1)


def read_metrics(path):
    if not path.is_file():
        fail(f"missing metrics {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        fail(f"unreadable metrics {path}: {error}")


def metric(metrics, key, path):
    if key not in metrics:
        fail(f"{path.name} has no {key}")
    return metrics[key]


def route_violations(reports, logs):
    # Count the violations that the detailed router left, from its own summary line
    log = logs / "5_2_route.log"
    if not log.is_file():
        fail(f"missing {log}")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    logged = int(counts[-1])

    # Cross-check against the router's marker report
    report = reports / "5_route_drc.rpt"
    if report.is_file():
        markers = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
        if markers != logged:
            fail(f"{log.name} counts {logged} violations and {report.name} lists {markers}")
    elif logged:
        fail(f"{logged} violations logged and no {report}")
    return logged


def corner_report(work, corner):
    path = work / f"timing_{corner}.txt"
    if not path.is_file():
        fail(f"missing timing report {path}")
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in REPORTED:
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                fail(f"unparsed line in {path}: {line}")
    for name in REPORTED:
        if name not in values:
            fail(f"{path} has no {name}")
        if name.endswith("_ns") and abs(values[name]) > 1e29:
            fail(f"{path}: {name} is {values[name]}, so nothing was timed")
    return values


def main():
    root = Path.cwd()
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = root / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)

    # Run the flow and both timing corners
    print(f"flow bench: OpenROAD flow in {work}, {THREADS} threads", flush=True)
    environment = dict(os.environ, NUM_CORES=str(THREADS))
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["bash", str(root / "flow" / "run.sh"), str(work)], env=environment)
    except OSError as error:
        fail(f"can't start flow/run.sh: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        fail(f"flow/run.sh exited with {result.returncode}")

    # Read the routed result
    base = ("ihp-sg13g2", "calibration", "base")
    logs = work.joinpath("logs", *base)
    reports = work.joinpath("reports", *base)
    results = work.joinpath("results", *base)
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    violations = route_violations(reports, logs)

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    cell_area = metric(final, "finish__design__instance__area__stdcell", final_path)
    core_area = metric(final, "finish__design__core__area", final_path)
    die_area = metric(final, "finish__design__die__area", final_path)

    # Take the worst slack over the corners
    timing = {corner: corner_report(work, corner) for corner in CORNERS}
    setup = min(timing[corner]["setup_slack_ns"] for corner in CORNERS)
    hold = min(timing[corner]["hold_slack_ns"] for corner in CORNERS)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"cell_count = {timing['slow']['cell_count']:.0f}")
    print(f"register_count = {timing['slow']['register_count']:.0f}")
    print(f"flipflops = {timing['slow']['flipflop_count']:.0f}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
