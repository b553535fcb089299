import math
from pathlib import Path

from measure.bitstream import COEFFICIENT_FILE, MeasurementError, load_coefficients

TAP_FRACTION_BITS = 17
TAP_WIDTH = 22
OUTPUT_FRACTION_BITS = 13
OUTPUT_WIDTH = 18
ROUNDING_SHIFT = TAP_FRACTION_BITS - OUTPUT_FRACTION_BITS
STREAM_COLUMNS = ("y1", "y2_3", "y2_2", "y2_1", "y2_0")


# TAPS
def quantise(value, fraction_bits=TAP_FRACTION_BITS):
    """Nearest integer in units of 2^-fraction_bits, halves rounded up."""
    return math.floor(value * 2 ** fraction_bits + 0.5)


def quantised_taps(coefficients):
    """Integer taps with the input gain folded in. Stage-two taps weigh one half step of DAC2."""
    gain = coefficients["input_gain"]
    taps = {
        "h1": [quantise(tap / gain) for tap in coefficients["h1"]],
        "h2": [quantise(tap / (2 * gain)) for tap in coefficients["h2"]],
        "offset": quantise(coefficients["offset"] / gain),
    }
    limit = 2 ** (TAP_WIDTH - 1)
    for value in taps["h1"] + taps["h2"] + [taps["offset"]]:
        if not -limit <= value < limit:
            raise MeasurementError(f"tap {value} does not fit {TAP_WIDTH} bits")
    return taps


def load_taps(path=COEFFICIENT_FILE):
    return quantised_taps(load_coefficients(path))


# STREAMS
def parse_stream(text, source="stream"):
    """Rows of five bits (y1 y2_3 y2_2 y2_1 y2_0), one a clock. Lines starting with # are skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(STREAM_COLUMNS) or any(field not in ("0", "1") for field in fields):
            raise MeasurementError(f"{source}:{number}: expected five bits, got '{line}'")
        rows.append(tuple(int(field) for field in fields))
    if not rows:
        raise MeasurementError(f"{source} holds no clocks")
    return rows


def read_stream(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    return parse_stream(text, str(path))


def levels(rows):
    """Stage-one level (+-1) and stage-two level in half steps (-2 to 2, ones counted) for each row."""
    stage1 = [2 * row[0] - 1 for row in rows]
    stage2 = [sum(row[1:]) - 2 for row in rows]
    return stage1, stage2


# CANCELLATION
def cancel_words(stage1, stage2, taps):
    """Output word for each clock, from that clock's levels and the ones before (zero before the first)."""
    if len(stage1) != len(stage2) or not stage1:
        raise MeasurementError("stage-one and stage-two levels must be equal, non-empty sequences")
    if any(level not in (-1, 1) for level in stage1):
        raise MeasurementError("stage-one levels must be +-1")
    if any(level not in (-2, -1, 0, 1, 2) for level in stage2):
        raise MeasurementError("stage-two levels must be whole half steps from -2 to 2")
    if set(taps) != {"h1", "h2", "offset"}:
        raise MeasurementError("taps need h1, h2 and offset")

    words = []
    for n in range(len(stage1)):
        total = -taps["offset"]
        for k, tap in enumerate(taps["h1"]):
            if n - k >= 0:
                total += tap * stage1[n - k]
        for k, tap in enumerate(taps["h2"]):
            if n - k >= 0:
                total += tap * stage2[n - k]
        words.append(round_word(total))
    return words


def round_word(total):
    """Sum in tap units to an output word, halves rounded up, as the RTL's add and arithmetic shift."""
    word = (total + (1 << (ROUNDING_SHIFT - 1))) >> ROUNDING_SHIFT
    limit = 2 ** (OUTPUT_WIDTH - 1)
    if not -limit <= word < limit:
        raise MeasurementError(f"word {word} does not fit {OUTPUT_WIDTH} bits")
    return word


def expected_outputs(rows, test, taps):
    """(dout, y1_raw, y2_raw) seen after each rising edge, when row n and test[n] are applied before edge n.

    The input registers take row n at edge n and the output register takes their sum at edge n + 1,
    so dout after edge 0 is the word of an empty history, the offset alone.
    """
    if len(test) != len(rows):
        raise MeasurementError("one test level is needed for each clock")
    stage1, stage2 = levels(rows)
    words = [round_word(-taps["offset"])] + cancel_words(stage1, stage2, taps)[:-1]
    outputs = []
    for n, row in enumerate(rows):
        gate = 1 if test[n] else 0
        y2_raw = (row[1] << 3 | row[2] << 2 | row[3] << 1 | row[4]) if gate else 0
        outputs.append((words[n], row[0] & gate, y2_raw))
    return outputs


def to_full_scale(word):
    return word / 2 ** OUTPUT_FRACTION_BITS
