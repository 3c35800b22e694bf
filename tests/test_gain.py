import pytest

from measure import gain

R = [1, -1, 1, -1]
SIGNAL = [5, 5, -3, -3]


def back_end(alpha, r):
    return [s - 16 * alpha * bit for s, bit in zip(SIGNAL, r)]


def test_estimate_recovers_gain():
    assert gain.estimate(back_end(0.98, R), R) == pytest.approx(0.98, abs=1e-12)
    assert gain.estimate(back_end(1.02, R), R) == pytest.approx(1.02, abs=1e-12)


def test_swapped_dither_sign_is_flagged():
    swapped = [-bit for bit in R]
    with pytest.raises(ValueError, match="swapped dither sign"):
        gain.estimate(back_end(0.98, R), swapped)


@pytest.mark.parametrize("b, r", [([], []), ([1.0, 2.0], [1]), ([1.0, 2.0], [1, 0]), ([1.0, 2.0], [1, 1])])
def test_estimate_rejects_missing_or_garbled_input(b, r):
    with pytest.raises(ValueError):
        gain.estimate(b, r)


def test_step_gain_known_answer():
    # r = +1 lowers the residue by alpha_d * Vref / 4, r = -1 raises it by as much
    assert gain.step_gain(-0.1225, 0.1225, 0.5) == pytest.approx(0.98)
    with pytest.raises(ValueError):
        gain.step_gain(0.1225, -0.1225, 0.5)



# conversions of the converter decks: input (V), stage-1 code, r
PLAN = [(0.06, 1, -1), (-0.48, -8, 1), (0.40275, 6, -1), (-0.12, -2, 1), (0.25, 4, -1), (-0.34075, -6, -1),
        (0.47, 8, 1), (-0.03375, -1, -1), (0.33, 5, 1), (-0.42, -7, 1), (0.16025, 3, 1), (-0.25, -4, -1)]


def residues(input_gain, dac_gain, dither_gain, offset=0.002, plan=PLAN):
    return [input_gain * 8 * x - dac_gain * k * 0.5 - dither_gain * r * 0.125 + offset for x, k, r in plan]


def fit(values, plan=PLAN):
    inputs, codes, signs = zip(*plan)
    return gain.path_gains(inputs, codes, signs, values, 0.5)


@pytest.mark.parametrize("input_gain, dac_gain", [(0.995, 0.993), (0.993, 0.995)])
def test_path_gains_recover_each_path(input_gain, dac_gain):
    found = fit(residues(input_gain, dac_gain, 0.997))
    assert found["gain_input"] == pytest.approx(input_gain, abs=1e-9)
    assert found["gain_dac"] == pytest.approx(dac_gain, abs=1e-9)
    assert found["gain_dither"] == pytest.approx(0.997, abs=1e-9)
    assert found["offset_v"] == pytest.approx(0.002, abs=1e-9)
    assert found["fit_rms_v"] < 1e-9


def test_path_gains_see_a_swapped_dither_sign():
    swapped = [(x, k, -r) for x, k, r in PLAN]
    assert fit(residues(0.995, 0.993, 0.997), swapped)["gain_dither"] == pytest.approx(-0.997, abs=1e-9)


def test_path_gains_need_codes_apart_from_inputs():
    # every code the exact multiple of the input, so the input and DAC paths cannot be told apart
    tied = [(k / 16, k, r) for _, k, r in PLAN]
    with pytest.raises(ValueError, match="separate"):
        fit(residues(0.995, 0.993, 0.997, plan=tied), tied)


@pytest.mark.parametrize("change", ["short", "nan", "zero_r", "one_r"])
def test_path_gains_reject_missing_or_garbled_input(change):
    values = residues(0.995, 0.993, 0.997)
    plan = list(PLAN)
    if change == "short":
        values = values[:-1]
    elif change == "nan":
        values[3] = float("nan")
    elif change == "zero_r":
        plan[2] = (0.40275, 6, 0)
    else:
        plan = [(x, k, 1) for x, k, _ in plan]
    with pytest.raises(ValueError):
        fit(values, plan)
