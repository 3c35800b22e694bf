#!/usr/bin/env python3
"""Datasheet curves from a signoff run and the model."""

import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402
from measure import rampfit, spectrum  # noqa: E402
from model import calibration  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
FIGURE = (6.0, 3.4)
DPI = 100


def values(run):
    """Rows of spec/values.csv as {(row, corner): value}."""
    path = run / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"plots: no {path}; run signoff first")
    with open(path) as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def printed(run, bench, corner):
    """Figures that a command bench printed at one corner."""
    path = run / "spec" / bench / corner / "command.log"
    if not path.exists():
        sys.exit(f"plots: no {path}")
    return ngspice_run.printed(path.read_text())


# where each bench's figures come from
SOURCES = {
    "adc_ramp": "transistors, extracted core", "mdac1_settling": "transistors, extracted core",
    "ota_loop": "transistors, extracted core", "noise": "estimate, extracted core",
    "comparator_array_hold": "transistors, extracted core", "sampling_skew": "transistors, extracted core",
    "comparator_offset": "transistors, schematic", "comparator_array": "transistors, schematic",
    "clockgen_phases": "transistors, schematic", "bias_startup": "transistors, schematic",
    "model": "model, parameters simulated on the extracted core", "logic": "RTL against the bit-exact model (Icarus)",
    "flow": "routed calibration logic (OpenROAD)",
}
ROW_SOURCES = {"calibration_replay": "RTL (Icarus) on the codes of the transistor converter, extracted core"}
FIRST = "<!-- rows: written by doc/plots.py from the run's spec/values.csv; edit the script, not this table -->"
LAST = "<!-- end of rows -->"


def rows(run):
    """Every row of the specification and the project, in the order of the configuration files."""
    specs = []
    for name, kind in (("signoff/adc.limits.toml", "specification"), ("signoff/adc.toml", "project")):
        with open(ROOT / name, "rb") as handle:
            specs += [(spec, "stretch" if spec.get("stretch") else kind) for spec in tomllib.load(handle).get("spec", [])]
    return specs


def number(value, unit):
    text = f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"
    return f"{text} {unit}".strip()


def rows_table(run, label, datasheet):
    """Limit, worst figure, margin, corner and source of every row, written between the datasheet's markers."""
    path = run / "spec" / "values.csv"
    with open(path) as handle:
        found = list(csv.DictReader(handle))
    lines = [f"Figures from the {label}. The figure is the worst over the corners (and samples or targets) that "
             "the row names, and the margin is its distance from the limit, negative where the row is missed.", "",
             "| Row | Limit | Figure | Margin | Where | Source | Kind |", "|---|---|---|---|---|---|---|"]
    for spec, kind in rows(run):
        entries = [(row["where"], float(row["value"])) for row in found if row["row"] == spec["name"]]
        unit = spec.get("unit", "")
        limit = (f"at least {number(spec['min'], unit)}" if "min" in spec else f"at most {number(spec['max'], unit)}")
        source = ROW_SOURCES.get(spec["name"], SOURCES.get(spec["figure"].split(".")[0], ""))
        if not entries:
            lines.append(f"| `{spec['name']}` | {limit} | not measured | | | {source} | {kind} |")
            continue
        where, value = (min if "min" in spec else max)(entries, key=lambda entry: entry[1])
        margin = value - spec["min"] if "min" in spec else spec["max"] - value
        lines.append(f"| `{spec['name']}` | {limit} | {number(value, unit)} | {number(margin, unit)} | {where} "
                     f"| {source} | {kind} |")
    replace_between(datasheet, FIRST, LAST, lines)


MODEL_FIRST = "<!-- model: written by doc/plots.py from the run's model and bench logs; edit the script, not this table -->"
MODEL_LAST = "<!-- end of model -->"


def replace_between(path, first, last, lines):
    text = path.read_text()
    if first not in text or last not in text:
        sys.exit(f"plots: {path} has no markers {first!r}")
    head, rest = text.split(first, 1)
    _, tail = rest.split(last, 1)
    path.write_text(head + first + "\n" + "\n".join(lines) + "\n" + last + tail)


def model_table(run, label, datasheet):
    """What the correction buys at each corner, and the model's parameters beside the full benches' figures."""
    table = values(run)
    figures = {corner: printed(run, "model", corner) for corner in CORNERS}
    lines = [f"Model figures at each corner from the {label}.", "",
             "| Corner | SNDR fs/8, corrected | without correction | SNDR 0.45 fs, corrected | without correction "
             "| SFDR, corrected | Gain estimate error | Model gain against the gain deck |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {found['sndr_fs8']:.2f} dB | {found['sndr_fs8_uncorrected']:.2f} dB "
                     f"| {found['sndr_045fs']:.2f} dB | {found['sndr_045fs_uncorrected']:.2f} dB "
                     f"| {found['sfdr_db']:.1f} dB | {found['gain_estimate_signed_pct']:+.3f}% "
                     f"| {found['gain_model']:.5f} against {found['gain_measured']:.5f} "
                     f"({found['gain_error_signed_pct']:+.3f}%) |")

    def full(row, corner):
        chosen = [value for (name, where), value in table.items() if name == row and where.startswith(corner)]
        return ", ".join(f"{value:.2f}" for value in chosen) or "not measured"

    lines += ["", "The model's own block simulations beside the full benches of the same run. The full benches print "
              "the size of the threshold error of the outer and the inner comparator (targets 0 and 1), the model "
              "its sign too.", "",
              "| Corner | Offset sigma (model) | `comparator_offset`, 30 samples | Threshold error outer, inner (model) "
              "| `comparator_array` | Skew (model) | `sampling_skew` | Open-loop gain | Settling tau | Noise estimate |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {found['offset_sigma_mv']:.2f} mV | {full('comparator_offset', corner)} mV "
                     f"| {found['threshold_outer_mv']:+.2f}, {found['threshold_inner_mv']:+.2f} mV "
                     f"| {full('comparator_array_threshold', corner)} mV | {found['skew_ns']:+.2f} ns "
                     f"| {full('sampling_skew', corner)} ns | {found['open_loop_gain_min_db']:.1f} dB "
                     f"| {found['tau_ns']:.1f} ns | {found['noise_uvrms']:.0f} uVrms |")
    replace_between(datasheet, MODEL_FIRST, MODEL_LAST, lines)


def spectrum_plot(run, corner, title, out):
    """Spectrum of the fs/8 sine at one corner, corrected and uncorrected."""
    path = run / "spec" / "model" / corner / "spectrum_fs8.csv"
    header = path.read_text().splitlines()[0]
    cycles = int(re.search(r"cycles=(\d+)", header).group(1))
    records = np.loadtxt(path, delimiter=",", skiprows=1)
    figure, axis = plt.subplots(figsize=FIGURE)
    for column, label, colour in ((1, "without correction", "0.6"), (0, "corrected", "C0")):
        record = records[:, column] / 4
        power = spectrum.power_spectrum(record)
        sndr, sfdr = spectrum.sndr_sfdr(record, cycles)
        frequency = np.arange(len(power)) / len(record) * 2.0
        level = 10 * np.log10(np.maximum(power / power[cycles], 1e-14))
        axis.plot(frequency[1:], level[1:], color=colour, linewidth=0.6,
                  label=f"{label}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-130, 5)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def estimate_plot(run, out, title):
    figure, axis = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "estimate_track.csv"
        track = np.loadtxt(path, delimiter=",", skiprows=1)
        figures = printed(run, "model", corner)
        error = 100 * (track[:, 1] / figures["gain_units"] - 1)
        axis.semilogx(track[:, 0], error, marker=".", label=corner)
    axis.axhline(0.3, color="k", linewidth=0.6, linestyle="--")
    axis.axhline(-0.3, color="k", linewidth=0.6, linestyle="--")
    axis.set_ylim(-2, 2)
    axis.set_xlabel("conversions")
    axis.set_ylabel("estimate against the units' gain (%)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def ramp_plot(run, out, title):
    """Each adc_ramp conversion's distance from the best-fit line, with and without correction."""
    figure, axes = plt.subplots(1, 2, figsize=FIGURE, sharey=True)
    for corner in CORNERS:
        path = run / "spec" / "adc_ramp" / corner / "conversions.csv"
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        inputs = [float(row["input_lsb"]) for row in rows]
        gain = float(rows[0]["gain"])
        register = calibration.quantise_gain(gain)
        for axis, chosen in ((axes[0], calibration.UNITY), (axes[1], register)):
            codes = []
            for row in rows:
                counts = [sum(bit == "1" for bit in row[name]) for name in ("d1", "d2", "d3")]
                _, twice_b = calibration.decode(counts[0], counts[1], counts[2])
                bit = (int(row["r"]) + 1) // 2
                corrected, _ = calibration.correct(counts[0], twice_b, bit, calibration.reciprocal(chosen))
                codes.append(float(corrected) / 4 - 512)
            order = np.argsort(inputs)
            errors = np.asarray(rampfit.line_errors(inputs, codes))
            axis.plot(np.asarray(inputs)[order], errors[order], marker="o", markersize=3, linewidth=0.6, label=corner)
    axes[0].set_title("without correction", fontsize=9)
    axes[1].set_title("corrected with the measured gain", fontsize=9)
    for axis in axes:
        axis.axhline(1.5, color="k", linewidth=0.6, linestyle="--")
        axis.axhline(-1.5, color="k", linewidth=0.6, linestyle="--")
        axis.set_xlabel("input (LSB)")
    axes[0].set_ylabel("error from best-fit line (LSB)")
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def core_picture(out):
    """Picture of the drawn stage-1 core, through the layout script."""
    environment = dict(os.environ, MDAC1_CORE_PNG=str(out),
                       KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "mdac1_core.py")], env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        sys.exit(f"plots: the layout script drew no picture: {done.stderr.strip()[-300:]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder, for example build/signoff/adc")
    parser.add_argument("label", help="the run's name for the titles, for example 'CI run of <date> on <commit>'")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    table = values(arguments.run)

    # pick the worst corner of the SNDR row
    sndr = {corner: table[("sndr", corner)] for corner in CORNERS if ("sndr", corner) in table}
    if len(sndr) != len(CORNERS):
        sys.exit(f"plots: the sndr row has {len(sndr)} of {len(CORNERS)} corners in {arguments.run}")
    worst = min(sndr, key=sndr.get)

    print(f"plots: spectrum at {worst}", flush=True)
    spectrum_plot(arguments.run, worst, f"Model at {worst}, -1 dBFS near fs/8, {arguments.label}",
                  arguments.out / "datasheet_spectrum.png")
    print("plots: gain estimate", flush=True)
    estimate_plot(arguments.run, arguments.out / "datasheet_estimate.png",
                  f"Model, gain estimate over one window, {arguments.label}")
    print("plots: ramp errors", flush=True)
    ramp_plot(arguments.run, arguments.out / "datasheet_ramp.png",
              f"Transistors (extracted core), 12 conversions, {arguments.label}")
    print("plots: drawn core", flush=True)
    core_picture(arguments.out / "mdac1_core.png")
    print("plots: rows of the datasheet", flush=True)
    rows_table(arguments.run, arguments.label, ROOT / "doc" / "datasheet.md")
    model_table(arguments.run, arguments.label, ROOT / "doc" / "datasheet.md")


if __name__ == "__main__":
    main()
