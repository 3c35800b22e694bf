#!/usr/bin/env python3
"""CPU time of each bench from a signoff run's logs."""

import json
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)", re.M)


OWN = re.compile(r"^(?:flow_)?cpu_s = ([0-9]+(?:\.[0-9]*)?)", re.M)


def bench_seconds(bench):
    """ngspice analysis time over every log of a bench, including each deck of a command bench.

    A command bench that runs no ngspice (the logic in Icarus, the flow in OpenROAD) is counted by
    the CPU seconds that it prints itself.
    """
    logs = sorted(bench.rglob("*.log"))
    if not logs:
        sys.exit(f"cpu_report: {bench} holds no log")
    values = [float(value) for log in logs for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    if not values:
        values = [float(value) for log in bench.rglob("command.log") for value in OWN.findall(log.read_text())]
    if not values:
        sys.exit(f"cpu_report: no log under {bench} reports an ngspice analysis time or its own CPU seconds")
    return sum(values), len(logs)


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/adc")
    report = out / "report.json"
    if not report.exists():
        sys.exit(f"cpu_report: {report} is missing")
    checks = json.loads(report.read_text())["checks"]
    benches = sorted(path for path in (out / "spec").iterdir() if path.is_dir()) if (out / "spec").is_dir() else []
    if not benches:
        sys.exit(f"cpu_report: {out / 'spec'} holds no bench folder")

    # sum ngspice's analysis time over every log of each bench
    print("bench CPU time, ngspice analysis time summed over every corner, sample and deck:")
    total = 0.0
    for bench in benches:
        seconds, logs = bench_seconds(bench)
        runs = len([path for path in bench.iterdir() if path.is_dir()])
        total += seconds
        print(f"  {bench.name:<22} {seconds:9.1f} s over {runs} runs and {logs} logs")

        # show each corner of the benches that run once a corner
        if runs <= 8:
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                print(f"    {run.name:<20} {bench_seconds(run)[0]:9.1f} s")
    print(f"  {'total':<22} {total:9.1f} s")

    print("check times from report.json (wall clock, all cores):")
    for name, check in sorted(checks.items()):
        print(f"  {name:<22} {check.get('seconds', 0):9.1f} s  {check.get('status', '?')}")


if __name__ == "__main__":
    main()
