"""Bit-exact model of the stage-1 gain calibration logic."""

import csv
import dataclasses
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("calibration.sv", "correlator.sv", "reciprocal.sv", "prbs.sv")]

SEED = 0x2A5C3D
PRBS_BITS = 23
PRBS_TAP = 18
WINDOW_BITS = 22
UNITS, FLASH = 16, 15

# fixed-point formats
GAIN_FRACTION = 14
UNITY = 1 << GAIN_FRACTION
GAIN_MIN, GAIN_MAX = 1 << 13, (1 << 16) - 1
INVERSE_FRACTION = 18
CODE_MAX = 4095

# Conversion n leaves the pipeline after rising edge n + 3, and a new reciprocal takes
# effect from the 22nd conversion after the one that closed its window.
LATENCY = 3
INVERSE_DELAY = 22

# busy test
DISTINCT = 16
BIN_EDGE = 97
BINS = 98
SHARE_BITS = 4
SLOTS = 3


@dataclasses.dataclass
class Result:
    """Outputs of every conversion, aligned to the conversion, and the windows that closed."""

    code: np.ndarray
    over_range: np.ndarray
    gain: np.ndarray
    gain_valid: np.ndarray
    windows: list


def prbs(seed, count):
    """Dither bits of conversions 0 to count - 1, the top state bit after each shift."""
    bits = np.zeros(count + PRBS_BITS, np.uint8)
    bits[:PRBS_BITS] = [(seed >> (PRBS_BITS - 1 - i)) & 1 for i in range(PRBS_BITS)]

    # extend b[t] = b[t - 23] ^ b[t - 18] in blocks short enough not to read their own output
    step = PRBS_TAP
    for start in range(PRBS_BITS, count + PRBS_BITS, step):
        stop = min(start + step, count + PRBS_BITS)
        bits[start:stop] = bits[start - PRBS_BITS:stop - PRBS_BITS] ^ bits[start - PRBS_TAP:stop - PRBS_TAP]
    return bits[1:count + 1].astype(np.int64)


def ones(words):
    """Number of ones of each thermometer word, which counts a bubble as its place would."""
    words = np.asarray(words, np.int64)
    total = np.zeros(words.shape, np.int64)
    for bit in range(UNITS):
        total += (words >> bit) & 1
    return total


def thermometer(count, width, bubble=False):
    """Word with its ones at the low bits; a bubble swaps the top one with the zero above it."""
    word = (1 << count) - 1
    if bubble and 0 < count < width:
        word ^= (1 << count) | (1 << (count - 1))
    return word


def decode(n1, n2, n3):
    """k1 and 2B from the ones counts: k = n - 8, 2B = 16 k2 + 2 f - 15."""
    n1, n2, n3 = (np.asarray(n, np.int64) for n in (n1, n2, n3))
    return n1 - 8, 16 * (n2 - 8) + 2 * n3 - 15


def reciprocal(gain):
    """1/gain with 18 fraction bits, rounded half up, from a gain with 14 fraction bits."""
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise ValueError(f"gain {gain} lies outside {GAIN_MIN} to {GAIN_MAX}")
    return ((1 << (GAIN_FRACTION + INVERSE_FRACTION + 1)) // gain + 1) >> 1


def quantise_gain(alpha):
    """Gain as the estimate register holds it, 14 fraction bits."""
    gain = int(np.floor(alpha * UNITY + 0.5))
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise ValueError(f"gain {alpha} lies outside 0.5 to 4")
    return gain


def correct(n1, twice_b, dither, inverse):
    """Corrected and uncorrected codes in quarter LSBs plus 2048, before clamping.

    4 (64 k1 + 512) = 256 n1, so code = 256 n1 + 64 r + round(2B inverse / 2^17).
    """
    n1, twice_b, dither, inverse = (np.asarray(a, np.int64) for a in (n1, twice_b, dither, inverse))
    base = 256 * n1 + 64 * (2 * dither - 1)
    corrected = base + ((twice_b * inverse + (1 << 16)) >> 17)
    raw = base + 2 * twice_b
    return corrected, raw


def in_range(codes):
    return (codes >= 0) & (codes <= CODE_MAX)


def crowded(values, share, slots=SLOTS):
    """Whether the slot counts of one sign's dither-free values ever pass share.

    The logic keeps slots (value, count) for each sign. A value in a live slot adds one to its
    count; any other value takes the lowest free slot with a count of 1, and when none is free
    every count drops by 1 and the conversion is dropped. A count is never above its value's own
    conversions, and falls short of them by at most the number of drops.
    """
    values = np.asarray(values, np.int64)
    if values.size == 0:
        return False

    # walk runs of one value; a key is a count plus the drops so far, live while above them
    edges = np.flatnonzero(np.diff(values)) + 1
    starts = np.concatenate([[0], edges])
    lengths = np.diff(np.concatenate([starts, [values.size]])).tolist()
    tags = [-1] * slots
    keys = [0] * slots
    drops = 0
    for value, length in zip(values[starts].tolist(), lengths):
        if value in tags:
            index = tags.index(value)
            count = keys[index] - drops
            if count > 0:
                if count + length > share:
                    return True
                keys[index] += length
                continue
        lowest = min(keys)
        if lowest > drops:
            if length <= lowest - drops:
                drops += length
                continue
            length -= lowest - drops
            drops = lowest
        index = next(i for i in range(slots) if keys[i] <= drops)
        if length > share:
            return True
        tags[index] = value
        keys[index] = drops + length
    return False


def busy(twice_b, dither, window_bits):
    """Busy test of one window: 16 distinct dither-free codes for each sign, and no slot count over 1/8.

    The dither-free code 2B + 32 r is clamped to +-97 half LSBs, and a slot's count is taken
    against 1/8 of the 2^(window_bits - 1) conversions expected for each sign.
    """
    free = np.asarray(twice_b, np.int64) + 32 * (2 * np.asarray(dither, np.int64) - 1)
    bins = np.clip((free + BIN_EDGE) // 2, 0, BINS - 1)
    share = 1 << (window_bits - SHARE_BITS)
    signs = [bins[np.asarray(dither) == sign] for sign in (0, 1)]
    histograms = [np.bincount(values, minlength=BINS) for values in signs]
    if any(np.count_nonzero(histogram) < DISTINCT for histogram in histograms):
        return False

    # A count never exceeds its value's conversions, so only a sign with a value over the share needs the walk.
    return not any(histogram.max() > share and crowded(values, share) for values, histogram in zip(signs, histograms))


def estimate(twice_b, dither, window_bits):
    """gain = -(1/16) mean(B r) with 14 fraction bits: -sum(2B r) / 2^(W - 9), rounded half up."""
    total = int(np.sum(twice_b * (2 * dither - 1)))
    shift = window_bits - 9
    return int(np.clip((-total + (1 << (shift - 1))) >> shift, GAIN_MIN, GAIN_MAX))


def calibrate(counts, dither, window_bits=WINDOW_BITS):
    """Outputs of the logic for every conversion from reset, given the (n, 3) ones counts and r bits."""
    counts = np.asarray(counts, np.int64)
    dither = np.asarray(dither, np.int64)
    size = len(counts)
    n1 = counts[:, 0]
    _, twice_b = decode(n1, counts[:, 1], counts[:, 2])
    inverse = np.full(size, 1 << INVERSE_FRACTION, np.int64)
    gain = np.full(size, UNITY, np.int64)
    gain_valid = np.zeros(size, np.int64)
    windows = []

    # close windows of 2^W conversions whose corrected code is in range
    length = 1 << window_bits
    start = 0
    while start < size:
        corrected, _ = correct(n1[start:], twice_b[start:], dither[start:], inverse[start:])
        taken = start + np.flatnonzero(in_range(corrected))[:length]
        if len(taken) < length:
            break
        last = int(taken[-1])
        accepted = busy(twice_b[taken], dither[taken], window_bits)
        value = estimate(twice_b[taken], dither[taken], window_bits)
        windows.append({"last": last, "accepted": accepted, "estimate": value})
        if accepted:
            gain[last:] = value
            gain_valid[last:] = 1
            inverse[last + INVERSE_DELAY:] = reciprocal(value)
        start = last + 1

    corrected, raw = correct(n1, twice_b, dither, inverse)
    return Result(np.clip(corrected, 0, CODE_MAX), (~in_range(raw)).astype(np.int64), gain, gain_valid, windows)


def write_vectors(path, counts, bubbles, result, dither_out):
    """Testbench rows: the ones counts and bubbles in, and the outputs expected after edge n + 3.

    The dither expected in row n is the bit launched at edge n + 3.
    """
    counts = np.asarray(counts, np.int64)
    bubbles = np.asarray(bubbles, np.int64)
    stimulus = counts[:, 0] | counts[:, 1] << 5 | counts[:, 2] << 10 | bubbles << 14
    accepts = np.zeros(len(counts), np.int64)
    for window in result.windows:
        if window["accepted"]:
            accepts[window["last"]] = 1
    expected = (result.code | result.over_range << 12 | result.gain << 13 | result.gain_valid << 29
                | np.asarray(dither_out, np.int64) << 30 | accepts << 31)
    lines = [f"{len(counts)}"]
    lines.extend(f"{s:05x} {e:08x}" for s, e in zip(stimulus.tolist(), expected.tolist()))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# replay of recorded conversions

HEADER = ["input_lsb", "d1", "d2", "d3", "r", "gain"]
WORD = re.compile(r"[01]+")


def read_conversions(csv_path):
    """Words, signs and the gain of a conversions.csv; raises ValueError on any bad field."""
    with open(csv_path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{csv_path}: header must be {','.join(HEADER)}")
    if len(rows) < 2:
        raise ValueError(f"{csv_path}: no conversions")
    words, signs, gains = [], [], set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ValueError(f"{csv_path}:{number}: expected {len(HEADER)} fields, got {len(row)}")
        try:
            float(row[0])
            alpha = float(row[5])
        except ValueError:
            raise ValueError(f"{csv_path}:{number}: input or gain is not a number") from None
        fields = []
        for name, text, width in zip(("d1", "d2", "d3"), row[1:4], (UNITS, UNITS, FLASH)):
            if len(text) != width or not WORD.fullmatch(text):
                raise ValueError(f"{csv_path}:{number}: {name} must be {width} bits of 0 or 1, got {text!r}")
            fields.append(int(text, 2))
        if row[4] not in ("1", "+1", "-1"):
            raise ValueError(f"{csv_path}:{number}: r must be +1 or -1, got {row[4]!r}")
        words.append(fields)
        signs.append(1 if row[4] != "-1" else 0)
        gains.add(alpha)
    if len(gains) != 1:
        raise ValueError(f"{csv_path}: the gain differs between rows")
    return np.array(words, np.int64), np.array(signs, np.int64), quantise_gain(gains.pop())


def replay(csv_path, folder):
    """Runs recorded conversions through the RTL correction and counts codes that differ from the model."""
    words, signs, gain = read_conversions(csv_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # correct the same codes in the model
    n1, n2, n3 = (ones(words[:, column]) for column in range(3))
    _, twice_b = decode(n1, n2, n3)
    corrected, raw = correct(n1, twice_b, signs, reciprocal(gain))
    expected = np.clip(corrected, 0, CODE_MAX) | (~in_range(raw)).astype(np.int64) << 12

    # correct them in the RTL
    rows = [f"{len(words)} {gain:04x}"]
    rows.extend(f"{a:04x} {b:04x} {c:04x} {s}" for (a, b, c), s in zip(words.tolist(), signs.tolist()))
    vectors = folder / "replay_vectors.txt"
    vectors.write_text("\n".join(rows) + "\n")
    binary = folder / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tb/replay_tb.sv"),
                            *map(str, RTL)], capture_output=True, text=True)
    if build.returncode:
        raise RuntimeError(f"replay: iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True)
    (folder / "replay.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RuntimeError(f"replay: vvp failed, see {folder / 'replay.log'}")

    got = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"replay (\d+) ([0-9a-fA-F]{4})", line.strip())
        if match:
            got[int(match.group(1))] = int(match.group(2), 16)
    if sorted(got) != list(range(len(words))):
        raise RuntimeError(f"replay: the testbench reported {len(got)} of {len(words)} conversions")
    return sum(got[index] != int(value) for index, value in enumerate(expected))
