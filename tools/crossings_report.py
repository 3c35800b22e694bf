#!/usr/bin/env python3
"""Writes doc/crossings.md from the logs of make crossings (build/crossings/BENCH-CORNER.log)."""

import pathlib
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed) on the (schematic|extraction): (.+?) at (\S+)(.*)$")
UNMEASURED = re.compile(r"^row (\S+), not measured: (.*)$")


def source_of(log):
    """Cells that the run simulated from an extraction, read from its netlists folder."""
    netlists = log.with_suffix("") / "netlists"
    if not netlists.is_dir():
        return "unknown"
    extracted = sorted(path.name.split(".")[0] for path in netlists.glob("*.spice") if ".schematic." not in path.name)
    return f"extraction of {', '.join(extracted)}" if extracted else "schematic"


def rows_of(log, bench, corner):
    """Row lines, the bench's figure line and any failure line of one run's log."""
    lines = log.read_text(errors="replace").splitlines()
    source = source_of(log)
    rows = [(m[1], m[2], m[4] + m[6], source) for m in (ROW.match(line) for line in lines) if m]
    rows += [(m[1], "not measured", m[2], source) for m in (UNMEASURED.match(line) for line in lines) if m]
    figures = [line.split(": ", 1)[1] for line in lines
               if line.startswith(f"{bench} {corner}:") or line.startswith(f"{bench} {corner} ") and ": " in line]
    failed = [line for line in lines if line.startswith("crossing run failed")]
    return rows, figures, failed


def main():
    """crossings_report.py OUT.md RUN LOG... : a row for each expected log, run or not; RUN names the runs."""
    if len(sys.argv) < 4:
        sys.exit("usage: crossings_report.py OUT.md RUN BENCH-CORNER.log ...")
    out, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    logs = sorted(pathlib.Path(arg) for arg in sys.argv[3:])
    lines = ["# Crossings", "",
             "Written by `tools/crossings_report.py` from the logs of `make crossings` "
             "(`benches/crossings.toml`); edit that script or rerun, not this file.", "",
             f"Runs: {run}. Benches that hold the stage-1 core simulate its extraction, and every other cell "
             "its schematic on transistors. The source column names the extracted cells of each run.", "",
             "| Bench | Crossing | Row | Figure | Source | Verdict |", "|---|---|---|---|---|---|"]
    for log in logs:
        bench, corner = log.stem.split("-", 1)
        if not log.exists():
            lines.append(f"| {bench} | {corner} | | not run | | not run |")
            continue
        rows, figures, failed = rows_of(log, bench, corner)
        if failed or not figures:
            reason = failed[0] if failed else "no figure line in the log"
            lines.append(f"| {bench} | {corner} | | {reason} | | failed |")
        elif not rows:
            lines.append(f"| {bench} | {corner} | (no row) | {figures[0]} | | printed |")
        for name, verdict, figure, source in rows:
            lines.append(f"| {bench} | {corner} | {name} | {figure} | {source} | {verdict} |")
    out.write_text("\n".join(lines) + "\n")
    print(f"crossings_report: {len(logs)} runs written to {out}")


if __name__ == "__main__":
    main()
