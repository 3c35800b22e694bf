#!/usr/bin/env python3
"""Datasheet curves from a signoff run and the model."""

import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
    return {name: float(number) for name, number in
            re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", path.read_text())}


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


if __name__ == "__main__":
    main()
