#!/usr/bin/env python3
"""Gain-estimate error of the model over many capacitor mismatch draws."""

import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter_model as bench  # noqa: E402
import model_stage1 as blocks  # noqa: E402
import ngspice_run  # noqa: E402
from model import calibration, converter, stage1  # noqa: E402

LIMIT_PCT = 0.3


def printed(folder):
    text = (folder / "command.log").read_text()
    return ngspice_run.printed(text)


def one_seed(folder, out, seed, figures):
    """Estimate error against the units' gain with the arrays drawn from one seed, everything else as in the run."""
    work = out / f"seed_{seed}"
    work.mkdir(parents=True, exist_ok=True)
    env = {"netlist": str(folder / "cells.spice")}
    header = blocks.mismatch_header(folder / "header.spice", work, seed)
    code, log, _ = ngspice_run.simulate("model_seeds", blocks.cdac_deck(env, header), "cdac_mismatch", work)
    values = ngspice_run.parse("model_seeds", "cdac_mismatch", code, log)

    # stages as the bench builds them, with this seed's arrays
    lines = blocks.core_subcircuit(folder / "cells.spice")
    couplings = blocks.wiring(lines)
    gate = figures["input_gate_ff"] * 1e-15
    drawn = [stage1.side(*blocks.capacitances(values, s), blocks.summing_wiring(couplings, s), gate) for s in "pn"]
    units, dither, loading = stage1.weights(drawn)
    transfer = stage1.Transfer(*blocks.transfer(folder, "hold"), loading)
    rng = np.random.default_rng(bench.COMPARATOR_SEED)
    sigma = figures["offset_sigma_mv"] / 1000
    outer, inner = figures["threshold_outer_mv"] / 1000, figures["threshold_inner_mv"] / 1000
    skew = figures["skew_ns"] * 1e-9
    stages = converter.Stages(
        unit_weights=tuple(units), dither_weight=dither, transfer=transfer,
        thresholds1=tuple(bench.thresholds(converter.SUBRANGE_THRESHOLDS, outer, inner, sigma, rng)),
        thresholds2=tuple(bench.thresholds(converter.SUBRANGE_THRESHOLDS, outer, inner, sigma, rng)),
        thresholds3=tuple(bench.thresholds(converter.FLASH_THRESHOLDS, outer, inner, sigma, rng)),
        offset1=figures["ota_offset_mv"] * 8 / 1000, input_noise=figures["noise_uvrms"] * 1e-6,
        reference_scale=figures["reference_scale"])
    units_gain = transfer.slope() * float(np.sum(units)) / 8 * figures["reference_scale"]
    window, _, _ = bench.sine_estimate(stages, skew)
    if not window["accepted"]:
        sys.exit(f"model_seeds: seed {seed}: the busy test rejected the sine's window")
    return 100 * (window["estimate"] / calibration.UNITY / units_gain - 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="a model run folder, for example build/signoff/adc/spec/model/slow_hot")
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "model_seeds")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    figures = printed(folder)
    missing = [name for name in ("input_gate_ff", "offset_sigma_mv", "threshold_outer_mv", "threshold_inner_mv",
                                 "skew_ns", "ota_offset_mv", "noise_uvrms", "reference_scale") if name not in figures]
    if missing:
        sys.exit(f"model_seeds: {folder / 'command.log'} has no {', '.join(missing)}")
    os.environ.setdefault("SPICE_USERINIT_DIR", str(folder.parents[2] / "spice"))

    # run the seeds
    out = arguments.out.resolve() / folder.name
    errors = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(one_seed, folder, out, seed, figures): seed for seed in range(1, arguments.seeds + 1)}
        for future in concurrent.futures.as_completed(futures):
            errors[futures[future]] = future.result()
            print(f"model_seeds: seed {futures[future]}: {errors[futures[future]]:+.4f} %", flush=True)

    # report
    values = np.array([errors[seed] for seed in sorted(errors)])
    over = int(np.sum(np.abs(values) > LIMIT_PCT))
    print(f"model_seeds: {folder.name}, {len(values)} seeds: mean {values.mean():+.4f} %, sigma {values.std(ddof=1):.4f} %, "
          f"largest {np.abs(values).max():.4f} %, {over} over {LIMIT_PCT} %")
    (out / "summary.txt").write_text(f"seeds {len(values)}\nmean_pct {values.mean():.5f}\nsigma_pct {values.std(ddof=1):.5f}\n"
                                     f"largest_pct {np.abs(values).max():.5f}\nover_limit {over}\n")


if __name__ == "__main__":
    main()
