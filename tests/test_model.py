"""Known answers of the converter model and its stage-1 parameters."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model_stage1  # noqa: E402
from measure import spectrum  # noqa: E402
from model import calibration, converter, stage1  # noqa: E402

COUNT = 8192


def linear_ota(gain):
    """DC transfer of an OTA with a constant open-loop gain: v_s = -v_o / A."""
    outputs = np.linspace(-0.5, 0.5, 41)
    return outputs, -outputs / gain


def codes(stages, inputs, register=calibration.UNITY, seed=1):
    bits = calibration.prbs(calibration.SEED, len(inputs))
    counts = converter.convert(inputs, 2 * bits - 1, stages, np.random.default_rng(seed))
    _, twice_b = calibration.decode(counts[:, 0], counts[:, 1], counts[:, 2])
    inverse = np.full(len(inputs), calibration.reciprocal(register), np.int64)
    corrected, _ = calibration.correct(counts[:, 0], twice_b, bits, inverse)
    return np.clip(corrected, 0, calibration.CODE_MAX) / 4 - 512


def sine_sndr(stages, register):
    cycles = spectrum.coherent_cycles(COUNT, 1 / 8)
    inputs = converter.VREF * 10 ** (-1 / 20) * np.sin(2 * math.pi * cycles * np.arange(COUNT) / COUNT)
    return spectrum.sndr_sfdr(codes(stages, inputs, register), cycles)[0]


def test_ideal_converter_is_within_half_an_lsb():
    inputs = np.linspace(-0.499, 0.499, 4001)
    errors = codes(converter.ideal(), inputs) - inputs / converter.LSB
    assert np.max(np.abs(errors)) <= 0.5 + 1e-9
    assert abs(np.mean(errors)) < 0.05


def test_dither_is_removed_at_its_weight():
    stages = converter.Stages(gain_units=0.98, gain_dither=0.98)
    inputs = np.linspace(-0.45, 0.45, 2001)
    register = calibration.quantise_gain(0.98)
    corrected = codes(stages, inputs, register) - inputs / converter.LSB
    uncorrected = codes(stages, inputs) - inputs / converter.LSB
    assert np.max(np.abs(corrected)) < 0.7
    assert np.max(np.abs(uncorrected)) > 1.2


def test_gain_of_098_keeps_sndr_within_half_a_db():
    ideal = sine_sndr(converter.ideal(), calibration.UNITY)
    low = converter.Stages(gain_units=0.98, gain_dither=0.98)
    corrected = sine_sndr(low, calibration.quantise_gain(0.98))
    uncorrected = sine_sndr(low, calibration.UNITY)
    assert corrected == pytest.approx(ideal, abs=0.5)
    assert uncorrected < ideal - 3


def test_transfer_of_a_linear_ota():
    outputs, summing = linear_ota(2000.0)
    transfer = stage1.Transfer(outputs, summing, 10.0)
    ideal = np.array([-0.3, 0.1, 0.25])
    assert transfer(ideal) == pytest.approx(ideal / (1 + 10.0 / 2000.0), rel=1e-9)
    assert transfer.open_loop_gain(0.2) == pytest.approx(2000.0, rel=1e-6)
    assert transfer.slope() == pytest.approx(1 / 1.005, rel=1e-9)


def test_transfer_removes_the_offset():
    outputs, summing = linear_ota(1000.0)
    transfer = stage1.Transfer(outputs, summing + 1e-3, 8.0)
    assert transfer(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)
    assert stage1.offset(outputs, summing + 1e-3, 8.0) == pytest.approx(8e-3, rel=1e-9)


def test_dither_gain_of_ideal_and_scaled_arrays():
    transfer = stage1.Transfer(*linear_ota(1e12), 10.0)
    units = np.full(16, 0.5)
    assert stage1.dither_gain(units, 0.25, transfer, 0.01) == pytest.approx(1.0, abs=1e-9)
    assert stage1.dither_gain(units, 0.25, transfer, 0.01, reference_scale=0.99) == pytest.approx(0.99, abs=1e-9)
    assert stage1.dither_gain(units, 0.5, transfer, 0.01) == pytest.approx(2.0, abs=1e-9)
    assert stage1.dither_gain(units, -0.25, transfer, 0.01) == pytest.approx(-1.0, abs=1e-9)


def test_weights_add_wiring_and_gate():
    wiring = {"units": 16e-15, "dither": 1e-15, "feedback": 4e-15, "total": 100e-15}
    side = stage1.side(np.full(16, 240e-15), 120e-15, 480e-15, wiring, 200e-15)
    assert side.units == pytest.approx(np.full(16, 241e-15))
    assert side.dither == pytest.approx(121e-15)
    assert side.feedback == pytest.approx(484e-15)
    assert side.total == pytest.approx(16 * 240e-15 + 120e-15 + 480e-15 + 100e-15 + 200e-15)
    units, dither, loading = stage1.weights([side, side])
    assert dither == pytest.approx(121 / 484)
    assert loading == pytest.approx(side.total / 484e-15)


def test_sampling_noise_of_one_picofarad():
    total, sampling, amplifier = stage1.noise(1e-12, 1e-3, 10.0, 1e7, 27.0)
    assert sampling == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-9)
    assert total == pytest.approx(math.hypot(sampling, amplifier), rel=1e-12)


def test_settling_loss():
    assert stage1.settling_loss(20e-9) == pytest.approx(math.exp(-10), rel=1e-12)


def test_skew_moves_the_stage1_decision():
    inputs = np.array([0.03125 + 0.002])
    stages = converter.ideal()
    plain = converter.convert(inputs, np.array([1]), stages)
    late = converter.convert(inputs, np.array([1]), stages, comparator_inputs=inputs - 0.004)
    assert plain[0, 0] == 9 and late[0, 0] == 8


def test_transfer_files_must_be_whole_and_unstuck(tmp_path):
    def write(half, rows):
        (tmp_path / f"hold_transfer_{half}.txt").write_text(" v-sweep vo vs\n" + "".join(
            f"{offset:.6e} {output:.6e} {summing:.6e}\n" for offset, output, summing in rows))

    offsets = np.linspace(0, 0.05, 21)
    write("up", [(v, -10 * v, 1e-4 * v) for v in offsets])
    write("down", [(-v, 10 * v, -1e-4 * v) for v in offsets])
    outputs, summing = model_stage1.transfer(tmp_path, "hold")
    assert len(outputs) == 41 and np.all(np.diff(outputs) > 0)

    # a stuck output stage leaves the summing node far from its closure
    write("down", [(-v, 0.017, -v + 0.0017) for v in offsets])
    with pytest.raises(SystemExit):
        model_stage1.transfer(tmp_path, "hold")

    # a short sweep or a missing half fails
    write("down", [(-v, 10 * v, -1e-4 * v) for v in offsets[:-1]])
    with pytest.raises(SystemExit):
        model_stage1.transfer(tmp_path, "hold")
    (tmp_path / "hold_transfer_up.txt").unlink()
    with pytest.raises(SystemExit):
        model_stage1.transfer(tmp_path, "hold")
