"""Calibration RTL against the bit-exact model, in Icarus."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, cases  # noqa: E402

TESTBENCH = ROOT / "tb" / "calibration_tb.sv"
SUMMARY = ("rows", "mismatches", "unknown_outputs", "accepted")
FOLLOWING = 1000


def fail(reason):
    sys.exit(f"logic: {reason}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def build(folder, window_bits):
    binary = folder / f"calibration_tb_{window_bits}.vvp"
    command = ["iverilog", "-g2012", f"-Pcalibration_tb.WINDOW_BITS={window_bits}", "-o", str(binary),
               str(TESTBENCH), *map(str, calibration.RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        fail(f"iverilog failed for {window_bits}-bit windows: {result.stderr.strip().splitlines()[:1]}")
    return binary


def simulate(binary, vectors, log, name):
    """Runs one case and returns the testbench's summary and the rows of the windows it accepted."""
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary), f"+vectors={vectors}"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith("row "):
                print(f"logic: {name}: {line.strip()}", flush=True)
    log.write_text("".join(lines))
    if process.returncode or any("$fatal" in line or "FATAL" in line for line in lines):
        fail(f"vvp failed on {vectors.name}, see {log}")

    summary, accepted = {}, []
    for line in lines:
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in SUMMARY:
            summary[match.group(1)] = int(match.group(2))
        match = re.fullmatch(r"accepted row (\d+) gain [0-9a-f]{4}", line.strip())
        if match:
            accepted.append(int(match.group(1)))
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        fail(f"the testbench printed no {', '.join(missing)} for {vectors.name}, see {log}")
    if summary["accepted"] != len(accepted):
        fail(f"the testbench's accepted windows do not add up for {vectors.name}")
    return summary, accepted


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")

    # build one testbench for each window length
    selected = cases.cases()
    binaries = {bits: build(folder, bits) for bits in sorted({case.window_bits for case in selected})}
    print(f"logic: built testbenches for windows of 2^{', 2^'.join(map(str, binaries))}", flush=True)

    mismatches = unknown = estimates = 0
    for case in selected:
        started = cpu_seconds()

        # write the model's vectors
        try:
            counts, bubbles, dither_out, result = cases.run(case)
        except RuntimeError as error:
            fail(str(error))
        vectors = folder / f"{case.name}.vectors"
        calibration.write_vectors(vectors, counts, bubbles, result, dither_out)

        # run the RTL against them
        summary, accepted = simulate(binaries[case.window_bits], vectors, folder / f"{case.name}.log", case.name)
        rows = len(counts)
        if summary["rows"] != rows:
            fail(f"case {case.name}: the testbench read {summary['rows']} of {rows} rows")
        expected = [window["last"] for window in result.windows if window["accepted"]]
        if accepted != expected:
            print(f"logic: {case.name}: windows accepted at rows {accepted}, model {expected}", flush=True)
        mismatches += summary["mismatches"]
        unknown += summary["unknown_outputs"]

        # count whole 2^22 windows that the RTL accepted with the model, in a case without a
        # slip, followed by enough codes corrected with the new reciprocal
        if case.window_bits == calibration.WINDOW_BITS and summary["mismatches"] == 0:
            for last in set(accepted) & set(expected):
                if rows - (last + calibration.INVERSE_DELAY) >= FOLLOWING:
                    estimates += 1
        estimate_text = ", ".join(f"{window['estimate'] / calibration.UNITY:.5f}"
                                  + ("" if window["accepted"] else " kept out") for window in result.windows)
        print(f"logic: {case.name}: {rows} rows, {summary['mismatches']} mismatches, "
              f"{summary['unknown_outputs']} unknown bits, estimates [{estimate_text}], "
              f"{cpu_seconds() - started:.1f} s of CPU", flush=True)

    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"mismatches = {mismatches}")
    print(f"estimates = {estimates}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
