"""Known answers of the bit-exact calibration model."""

import pathlib

import numpy as np
import pytest

from model import calibration, cases, converter

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = (1 << 23) - 1


def convert(volts, dither, stages=None, seed=1):
    volts = np.broadcast_to(np.asarray(volts, float), np.shape(dither))
    return converter.convert(volts, 2 * np.asarray(dither) - 1, stages or converter.Stages(),
                             np.random.default_rng(seed))


def test_decode_thermometer_words():
    words = [0xFFFF, 0x0000, 0x00FF, 0x005F, 0x7FFF]
    assert calibration.ones(words).tolist() == [16, 0, 8, 6, 15]

    # k1, and 2B = 16 k2 + 2 f - 15
    k1, twice_b = calibration.decode([16, 0, 8, 8], [8, 16, 0, 9], [7, 15, 0, 8])
    assert k1.tolist() == [8, -8, 0, 0]
    assert (twice_b / 2).tolist() == [-0.5, 71.5, -71.5, 8.5]


def test_bubble_keeps_count():
    for count in range(1, 15):
        word = calibration.thermometer(count, 15, bubble=True)
        assert word != calibration.thermometer(count, 15)
        assert calibration.ones([word]).tolist() == [count]


def test_prbs_first_bits():
    # the seed's bits below the top come out first, then the feedback of taps 23 and 18
    expected = "1010100101110000111101" + "11000"
    assert "".join(map(str, calibration.prbs(calibration.SEED, len(expected)))) == expected


def test_prbs_period():
    print("prbs: one whole period of 2^23 - 1 bits")
    bits = calibration.prbs(calibration.SEED, PERIOD + 64)
    assert np.array_equal(bits[:64], bits[PERIOD:])
    assert int(bits[:PERIOD].sum()) == 1 << 22
    for factor in (47, 178481):
        shift = PERIOD // factor
        assert not np.array_equal(bits[:64], bits[shift:shift + 64])


def test_prbs_takes_both_values_and_transitions():
    first = calibration.prbs(calibration.SEED, 6).tolist()
    assert {0, 1} <= set(first)
    assert {(0, 1), (1, 0)} <= set(zip(first, first[1:]))


def test_reciprocal():
    assert calibration.reciprocal(1 << 14) == 1 << 18
    assert calibration.reciprocal(1 << 13) == 1 << 19
    assert calibration.reciprocal(16240) == round(2 ** 32 / 16240)
    with pytest.raises(ValueError):
        calibration.reciprocal(8191)


def test_estimate_of_known_gain():
    alpha = 0.9734
    size = 1 << 18
    rng = np.random.default_rng(4)
    dither = rng.integers(0, 2, size)
    residue = rng.uniform(-32, 32, size)

    # B = alpha (x - 64 k) - alpha 16 r, on the back end's half-LSB grid
    twice_b = 2 * np.floor(alpha * residue - alpha * 16 * (2 * dither - 1)).astype(np.int64) + 1
    estimate = calibration.estimate(twice_b, dither, 18) / calibration.UNITY
    print(f"estimate {estimate:.5f} of {alpha}")
    assert estimate == pytest.approx(alpha, rel=0.005)


def window(case, number):
    """Dither-free codes and signs of one window of a case."""
    counts, _, dither = cases.record(case)
    dither = dither[:len(counts)]
    _, twice_b = calibration.decode(*counts.T)
    result = calibration.calibrate(counts, dither, case.window_bits)
    last = result.windows[number]["last"]
    first = result.windows[number - 1]["last"] + 1 if number else 0
    return twice_b[first:last + 1], dither[first:last + 1], result


def named(name):
    return next(case for case in cases.cases() if case.name == name)


def largest_share(twice_b, dither):
    free = twice_b + 32 * (2 * dither - 1)
    return max(np.unique(free[dither == sign], return_counts=True)[1].max() for sign in (0, 1))


def test_busy_keeps_out_steady_input():
    twice_b, dither, result = window(named("zero"), 0)
    assert not calibration.busy(twice_b, dither, 14)
    assert result.gain_valid[result.windows[0]["last"]] == 0
    assert result.gain[result.windows[0]["last"]] == calibration.UNITY


def test_busy_keeps_out_parked_input_by_share():
    twice_b, dither, result = window(named("parked"), 1)

    # enough distinct codes, but the parked one holds far more than 1/8
    for sign in (0, 1):
        assert len(np.unique(twice_b[dither == sign])) >= calibration.DISTINCT
    assert largest_share(twice_b, dither) > 1 << 10
    assert not calibration.busy(twice_b, dither, 16)
    assert result.gain[-1] == result.windows[0]["estimate"]


def test_busy_takes_ramp():
    twice_b, dither, result = window(named("ramp"), 0)
    assert calibration.busy(twice_b, dither, 14)
    assert result.gain_valid[-1] == 1


def test_busy_share_edge():
    case = named("share_edge")
    for number, accepted in enumerate((True, False)):
        twice_b, dither, _ = window(case, number)
        assert largest_share(twice_b, dither) == (1 << 10) + number
        assert calibration.busy(twice_b, dither, 14) is accepted


def test_busy_share_spread():
    # the same crowds as share_edge, spread over the window, lose counts to the drops
    case = named("share_spread")
    for number in (0, 1):
        twice_b, dither, _ = window(case, number)
        assert largest_share(twice_b, dither) == (1 << 10) + number
        assert calibration.busy(twice_b, dither, 14)


def test_busy_slots_edge():
    # 1025 alternate conversions with r = +1 on one value, partnered by 3 levels and then by 2
    case = named("slots_edge")
    for number, accepted in enumerate((True, False)):
        twice_b, dither, _ = window(case, number)
        assert largest_share(twice_b, dither) > 1 << 10
        assert calibration.busy(twice_b, dither, 14) is accepted


def walk(values, share):
    """The slot counters one conversion at a time, as the RTL steps them."""
    tags = [0] * calibration.SLOTS
    tallies = [0] * calibration.SLOTS
    for value in values:
        hits = [i for i in range(calibration.SLOTS) if tallies[i] and tags[i] == value]
        spares = [i for i in range(calibration.SLOTS) if not tallies[i]]
        if hits:
            if tallies[hits[0]] == share:
                return True
            tallies[hits[0]] += 1
        elif spares:
            tags[spares[0]], tallies[spares[0]] = value, 1
        else:
            tallies = [tally - 1 for tally in tallies]
    return False


def test_crowded_matches_walk():
    rng = np.random.default_rng(7)
    flagged = 0
    for _ in range(2000):
        levels = int(rng.integers(2, 12))
        values = rng.choice(levels, size=int(rng.integers(1, 300)), p=rng.dirichlet(np.full(levels, 0.5)))
        if rng.random() < 0.5:
            values = np.repeat(values, rng.integers(1, 6, size=values.size))
        share = int(rng.integers(1, 60))
        verdict = calibration.crowded(values, share)
        assert verdict == walk(values, share)

        # a count never exceeds its value's conversions
        if verdict:
            assert np.bincount(values).max() > share
        flagged += verdict
    print(f"crowded: {flagged} of 2000 random streams flagged")
    assert 200 < flagged < 1800


def test_busy_distinct_edge():
    case = named("distinct_edge")
    for number, accepted in enumerate((True, False)):
        twice_b, dither, _ = window(case, number)
        assert calibration.busy(twice_b, dither, 14) is accepted


def test_over_range_neither_accumulated_nor_counted():
    size = 4096
    dither = calibration.prbs(calibration.SEED, size)
    volts = cases.ramp(256, -0.45, 0.45)(np.arange(size))
    volts[1::2] = 0.53
    counts = convert(volts, dither)
    result = calibration.calibrate(counts, dither, 10)

    # every other conversion is over range, so a window of 1024 ends at conversion 2046
    assert result.over_range[1::2].all() and not result.over_range[0::2].any()
    assert result.windows[0]["last"] == 2046
    _, twice_b = calibration.decode(*counts[0:2047:2].T)
    assert result.windows[0]["estimate"] == calibration.estimate(twice_b, dither[0:2047:2], 10)


def test_clamp_and_flag():
    dither = np.array([0, 1, 0, 1, 0, 1])
    counts = convert([0.52, 0.52, -0.51, -0.51, 0.50, 0.50], dither)
    result = calibration.calibrate(counts, dither, 14)
    assert result.code.tolist() == [4095, 4095, 0, 0, 4094, 4094]
    assert result.over_range.tolist() == [1, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("line", [
    "61.440,0000000111111111,0000000000111111,000000000011111,+1",
    "61.440,0000000111111111,0000000000111111,00000000011111,+1,0.991234",
    "61.440,0000000111111121,0000000000111111,000000000011111,+1,0.991234",
    "61.440,0000000111111111,0000000000111111,000000000011111,0,0.991234",
    "61.440,0000000111111111,0000000000111111,000000000011111,+1,fast",
    "61.440,0000000111111111,0000000000111111,000000000011111,+1,0.3",
    "61.440,0000000111111111,0000000000111111,000000000011111,+1,0.991235",
])
def test_garbled_conversions_raise(tmp_path, line):
    good = (CASES / "conversions_typical.csv").read_text().splitlines()
    path = tmp_path / "conversions.csv"
    path.write_text("\n".join(good[:2] + [line] + good[3:]) + "\n")
    with pytest.raises(ValueError):
        calibration.read_conversions(path)


def test_bad_header_or_empty_file_raises(tmp_path):
    path = tmp_path / "conversions.csv"
    for text in ("", "input_lsb,d1,d2,d3,r\n", "input_lsb,d1,d2,d3,r,gain\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            calibration.read_conversions(path)


def test_replay_of_recorded_codes(tmp_path):
    # conversions_typical.csv holds the converter model's codes at the 12 levels of adc_ramp,
    # with 0.9908 for the units, 0.9933 for the dither and a gain of 0.991234 as measured
    assert calibration.replay(CASES / "conversions_typical.csv", tmp_path) == 0
