#!/usr/bin/env python3
"""Converter model at one corner, from its own block simulations."""

import concurrent.futures
import math
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adc_ramp  # noqa: E402
import model_comparator  # noqa: E402
import model_stage1 as blocks  # noqa: E402
import ngspice_run  # noqa: E402
from measure import spectrum  # noqa: E402
from model import calibration, converter, stage1  # noqa: E402

BENCH = "model"
COMPARATOR_SEED = 11
NOISE_SEED = 5
SINE_LEVEL_DBFS = -1.0
SINE_RECORD = 8192
SINE_FRACTIONS = {"fs8": 1 / 8, "045fs": 0.45}
ESTIMATE_LOG2 = 22
SINE_AMPLITUDE = converter.VREF * 10 ** (SINE_LEVEL_DBFS / 20)
# The stage-1 thresholds may move this far before a residue leaves the back end's range:
# 8 (31.25 mV + e) + Vref / 4 = Vref.
REDUNDANCY1 = (converter.VREF - converter.VREF / 4) / 8 - converter.VREF / 16
# Stage 2 has no dither, and its residue may reach the flash's outer thresholds and a half step.
REDUNDANCY2 = (7.5 * converter.VREF / 8) / 8 - converter.VREF / 16


def run_decks(env, folder):
    """Runs the stage-1 decks, the gain deck first because it is the long one."""
    header = env["header"]
    mismatch = blocks.mismatch_header(header, folder)
    lines = blocks.core_subcircuit(env["netlist"])
    devices = [(name, "sg13_lv_pmos") for name in blocks.input_devices(lines, "sump")]
    decks = {
        "stage1_gain": adc_ramp.gain_deck(env, blocks.GAIN_BITS, [blocks.PLATE]),
        "bandwidth": blocks.hold_deck(env, header, devices, True, "bandwidth"),
        "hold": blocks.hold_deck(env, header, devices, False, "hold"),
        "hold_mismatch": blocks.hold_deck(env, mismatch, devices, False, "hold_mismatch"),
        "cdac": blocks.cdac_deck(env, header),
        "cdac_mismatch": blocks.cdac_deck(env, mismatch),
    }
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(ngspice_run.simulate, BENCH, text, name, folder) for name, text in decks.items()}
        comparator = pool.submit(model_comparator.measure, env, folder)
        for name, future in futures.items():
            results[name] = future.result()
        comparator_figures = comparator.result()
    return results, comparator_figures, lines, devices


def measured_gain(text):
    """Dither-path gain of the gain deck, and the dither plates' differential step between r = -1 and +1."""
    cycles = len(blocks.GAIN_BITS) - 1
    needed = [f"{name}_{cycle}" for cycle in range(cycles) for name in ("res", blocks.PLATE[0])]
    values = ngspice_run.parse(BENCH, "stage1_gain", 0, text, needed)
    sides = {}
    for name in ("res", blocks.PLATE[0]):
        plus = [values[f"{name}_{c}"] for c in range(cycles) if blocks.GAIN_BITS[c]]
        minus = [values[f"{name}_{c}"] for c in range(cycles) if not blocks.GAIN_BITS[c]]
        if not plus or not minus:
            sys.exit(f"{BENCH}: the gain deck needs a conversion of each r")
        sides[name] = np.mean(minus) - np.mean(plus)
    return sides["res"] / (converter.VREF / 2), -sides[blocks.PLATE[0]]


def thresholds(ideal, outer, inner, sigma, rng):
    """Thresholds with a drawn offset and the systematic error.

    The systematic errors are measured on the comparators of the positive thresholds, and a
    comparator of a negative threshold is taken as their mirror image. Between the inner and the
    outer pair the error is interpolated by the threshold's distance from zero.
    """
    ideal = np.asarray(ideal, float)
    position = np.abs(ideal) / np.abs(ideal).max()
    inner_position = position[position > 0].min()
    share = np.clip((position - inner_position) / (1 - inner_position), 0, 1)
    systematic = np.sign(ideal) * (inner + (outer - inner) * share)
    return ideal + systematic + sigma * rng.standard_normal(ideal.size)


def sine(count, cycles, amplitude, delay=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * cycles * (n - delay * converter.SAMPLE_RATE) / count)


def dither_bits(count, skip=0):
    return calibration.prbs(calibration.SEED, count + skip)[skip:]


def corrected_codes(counts, bits, gain):
    """Output codes of the calibration logic in quarter LSBs, with its estimate register holding gain (14 fraction bits)."""
    _, twice_b = calibration.decode(counts[:, 0], counts[:, 1], counts[:, 2])
    inverse = np.full(len(counts), calibration.reciprocal(gain), np.int64)
    corrected, _ = calibration.correct(counts[:, 0], twice_b, bits, inverse)
    return np.clip(corrected, 0, calibration.CODE_MAX)


def spectra(stages, gain, skew, rng_seed, folder):
    """SNDR and SFDR with and without correction for each test sine; the codes go to spectrum_NAME.csv."""
    figures = {}
    for name, fraction in SINE_FRACTIONS.items():
        cycles = spectrum.coherent_cycles(SINE_RECORD, fraction)
        inputs = sine(SINE_RECORD, cycles, SINE_AMPLITUDE)
        comparator_inputs = sine(SINE_RECORD, cycles, SINE_AMPLITUDE, delay=skew)
        bits = dither_bits(SINE_RECORD, skip=1 << ESTIMATE_LOG2)
        counts = converter.convert(inputs, 2 * bits - 1, stages, np.random.default_rng(rng_seed), comparator_inputs)
        figures[f"residues_outside_{name}"] = clipped(counts)
        records = {}
        for label, register in (("", gain), ("_uncorrected", calibration.UNITY)):
            records[label] = corrected_codes(counts, bits, register)
            sndr, sfdr = spectrum.sndr_sfdr(records[label], cycles)
            figures[f"sndr_{name}{label}"], figures[f"sfdr_{name}{label}"] = sndr, sfdr
        np.savetxt(folder / f"spectrum_{name}.csv", np.column_stack([records[""], records["_uncorrected"]]),
                   fmt="%d", delimiter=",", header=f"corrected,uncorrected,cycles={cycles}", comments="")
    return figures


def estimate_track(counts, bits, folder):
    """Running gain estimate -(1/16) mean(B r) after 2^10 to 2^22 conversions, written to estimate_track.csv."""
    _, twice_b = calibration.decode(counts[:, 0], counts[:, 1], counts[:, 2])
    running = np.cumsum(twice_b * (2 * bits - 1))
    lengths = [1 << power for power in range(10, ESTIMATE_LOG2 + 1)]
    track = [-running[length - 1] / (32 * length) for length in lengths]
    np.savetxt(folder / "estimate_track.csv", np.column_stack([lengths, track]), fmt=["%d", "%.7f"],
               delimiter=",", header="conversions,estimate", comments="")


def clipped(counts):
    """Conversions whose stage-1 residue left the back end's range, |B| above 64 LSB."""
    _, twice_b = calibration.decode(counts[:, 0], counts[:, 1], counts[:, 2])
    return int(np.count_nonzero(np.abs(twice_b) > 128))


def sine_estimate(stages, skew):
    """Estimate register after one 2^22-conversion window of the -1 dBFS sine near fs/8, with its record."""
    count = 1 << ESTIMATE_LOG2
    cycles = spectrum.coherent_cycles(count, 1 / 8)
    bits = dither_bits(count)
    counts = converter.convert(sine(count, cycles, SINE_AMPLITUDE), 2 * bits - 1, stages,
                               np.random.default_rng(NOISE_SEED), sine(count, cycles, SINE_AMPLITUDE, delay=skew))
    windows = calibration.calibrate(counts, bits).windows
    if len(windows) != 1:
        sys.exit(f"{BENCH}: the sine's record closed {len(windows)} windows instead of one: {windows}")
    return windows[0], counts, bits


def main():
    env = ngspice_run.environment(BENCH)
    folder = pathlib.Path(env["dir"])
    results, comparator, lines, devices = run_decks(env, folder)
    cpu = sum(result[2] for result in results.values()) + comparator["cpu_s"]

    # OTA transfer, operating point and bandwidth
    bandwidth = ngspice_run.parse(BENCH, "bandwidth", *results["bandwidth"][:2], ["h0", "f3db"])
    hold = ngspice_run.parse(BENCH, "hold", *results["hold"][:2])
    outputs, summing = blocks.transfer(folder, "hold")
    mismatch_outputs, mismatch_summing = blocks.transfer(folder, "hold_mismatch")
    gate = sum(hold[f"@n.xs1.{name}.n{kind}[cgg]"] for name, kind in devices)
    transconductance = sum(hold[f"@n.xs1.{name}.n{kind}[gm]"] for name, kind in devices)

    # capacitances with the extracted wiring
    couplings = blocks.wiring(lines)
    cdac = ngspice_run.parse(BENCH, "cdac", *results["cdac"][:2])
    cdac_mismatch = ngspice_run.parse(BENCH, "cdac_mismatch", *results["cdac_mismatch"][:2])
    nominal = [stage1.side(*blocks.capacitances(cdac, s), blocks.summing_wiring(couplings, s), gate) for s in "pn"]
    drawn = [stage1.side(*blocks.capacitances(cdac_mismatch, s), blocks.summing_wiring(couplings, s), gate)
             for s in "pn"]
    unit_weights, dither_weight, loading = stage1.weights(nominal)
    transfer = stage1.Transfer(outputs, summing, loading)

    # model gain against the gain deck
    measured, plate_step = measured_gain(results["stage1_gain"][1])
    reference_scale = plate_step / (2 * converter.VREF)
    model_gain = stage1.dither_gain(unit_weights, dither_weight, transfer, adc_ramp.GAIN_INPUT_MV / 1000,
                                    reference_scale)
    gain_error = 100 * (model_gain / measured - 1)
    print(f"gain_model = {model_gain:.6f}")
    print(f"gain_measured = {measured:.6f}")
    print(f"gain_error_signed_pct = {gain_error:.5f}")
    print(f"gain_error_pct = {abs(gain_error):.5f}", flush=True)

    # settling and noise
    tau = 1 / (2 * math.pi * bandwidth["f3db"])
    noise_total, noise_sampling, noise_amplifier = stage1.noise(
        np.mean([s.units.sum() for s in nominal]), transconductance, loading, bandwidth["f3db"], env["temp"])

    # converter with the drawn mismatch
    drawn_units, drawn_dither, drawn_loading = stage1.weights(drawn)
    drawn_transfer = stage1.Transfer(outputs, summing, drawn_loading)
    rng = np.random.default_rng(COMPARATOR_SEED)
    sigma = comparator["offset_sigma_mv"] / 1000
    outer, inner = comparator["threshold_outer_mv"] / 1000, comparator["threshold_inner_mv"] / 1000
    skew = (comparator["lag_mdac_ns"] - comparator["lag_comparator_ns"]) * 1e-9
    stages = converter.Stages(
        unit_weights=tuple(drawn_units), dither_weight=drawn_dither, transfer=drawn_transfer,
        thresholds1=tuple(thresholds(converter.SUBRANGE_THRESHOLDS, outer, inner, sigma, rng)),
        thresholds2=tuple(thresholds(converter.SUBRANGE_THRESHOLDS, outer, inner, sigma, rng)),
        thresholds3=tuple(thresholds(converter.FLASH_THRESHOLDS, outer, inner, sigma, rng)),
        offset1=stage1.offset(mismatch_outputs, mismatch_summing, drawn_loading),
        input_noise=noise_total, reference_scale=reference_scale)
    units_gain = drawn_transfer.slope() * float(np.sum(drawn_units)) / 8 * reference_scale

    # A rejected window leaves the logic at a gain of 1, which is then what the correction uses.
    window, counts, bits = sine_estimate(stages, skew)
    register = window["estimate"] if window["accepted"] else calibration.UNITY
    if not window["accepted"]:
        print(f"model: the busy test rejected the sine's window (estimate {window['estimate']}), so the gain stays 1")
    outside = clipped(counts)
    estimate = register / calibration.UNITY
    estimate_error = 100 * (estimate / units_gain - 1)
    estimate_track(counts, bits, folder)
    figures = spectra(stages, register, skew, NOISE_SEED + 1, folder)

    # worst threshold error of each stage against its redundancy
    # The skew is taken on a full-scale sine at 0.45 fs, the steepest input the converter takes.
    slope = 2 * math.pi * SINE_FRACTIONS["045fs"] * converter.SAMPLE_RATE * converter.VREF
    worst = max(abs(outer), abs(inner)) + 3 * sigma
    stage1_worst = worst + abs(skew) * slope + abs(stages.offset1) / 8

    # report
    print(f"model: corner {env['corner']}, {cpu:.0f} s of CPU in the block simulations")
    parameters = {
        "open_loop_gain_db": 20 * math.log10(transfer.open_loop_gain(0.2)),
        "open_loop_gain_min_db": 20 * math.log10(min(transfer.open_loop_gain(level) for level in (-0.375, 0.375))),
        "loading_ratio": loading, "feedback_fraction": 1 / loading,
        "unit_weight_sum": float(np.sum(unit_weights)), "dither_weight": dither_weight,
        "input_gate_ff": gate * 1e15, "reference_scale": reference_scale, "tau_ns": tau * 1e9,
        "settling_loss_pct": 100 * stage1.settling_loss(tau),
        "ota_offset_mv": stages.offset1 * 1e3 / 8,
        "offset_sigma_mv": comparator["offset_sigma_mv"], "threshold_outer_mv": comparator["threshold_outer_mv"],
        "threshold_inner_mv": comparator["threshold_inner_mv"], "skew_ns": skew * 1e9,
        "noise_uvrms": noise_total * 1e6, "noise_sampling_uvrms": noise_sampling * 1e6,
        "noise_amplifier_uvrms": noise_amplifier * 1e6,
        "gain_units": units_gain, "gain_dither": drawn_transfer.slope() * drawn_dither / 0.25 * reference_scale,
        "gain_estimate": estimate, "gain_estimate_signed_pct": estimate_error,
        "estimate_window_accepted": int(window["accepted"]), "residues_outside_estimate_window": outside,
        "stage1_threshold_worst_mv": stage1_worst * 1e3, "stage1_redundancy_mv": REDUNDANCY1 * 1e3,
        "stage2_threshold_worst_mv": worst * 1e3, "stage2_redundancy_mv": REDUNDANCY2 * 1e3,
    }
    parameters.update(figures)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_db = {min(figures['sndr_fs8'], figures['sndr_045fs']):.4f}")
    print(f"sfdr_db = {min(figures['sfdr_fs8'], figures['sfdr_045fs']):.4f}")
    print(f"gain_estimate_error_pct = {abs(estimate_error):.5f}")
    print(f"redundancy_margin_mv = {min(REDUNDANCY1 - stage1_worst, REDUNDANCY2 - worst) * 1e3:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
