import importlib.util
import json
import random
from pathlib import Path

import numpy as np
import pytest

from measure import bitstream, fixed_point

ROOT = Path(__file__).resolve().parent.parent
LSB = 2.0 ** -fixed_point.OUTPUT_FRACTION_BITS
HOLD = 8


def taps():
    return fixed_point.load_taps()


def settled_words(stage1, stage2):
    return fixed_point.cancel_words(stage1, stage2, taps())[HOLD:]


# KNOWN ANSWERS
def test_held_stage_one_levels_give_gain_and_offset():
    high = settled_words([1] * 2 * HOLD, [0] * 2 * HOLD)
    low = settled_words([-1] * 2 * HOLD, [0] * 2 * HOLD)
    assert all(abs(fixed_point.to_full_scale(word) - 1.0276316) < LSB for word in high)
    assert all(abs(fixed_point.to_full_scale(word) + 1.0776316) < LSB for word in low)


def test_alternating_stage_two_full_steps_meet_h2_at_nyquist():
    stage2 = [2 if n % 2 == 0 else -2 for n in range(2 * HOLD)]
    words = settled_words([1] * 2 * HOLD, stage2)
    expected = [8.3134823 if n % 2 == 0 else -6.2582192 for n in range(HOLD, 2 * HOLD)]
    assert np.allclose([fixed_point.to_full_scale(word) for word in words], expected, atol=LSB)


def test_agrees_with_floating_point_cancellation_within_one_step():
    generator = random.Random(3)
    rows = [tuple(generator.getrandbits(1) for _ in range(5)) for _ in range(2000)]
    stage1, stage2 = fixed_point.levels(rows)
    words = fixed_point.cancel_words(stage1, stage2, taps())
    reference = bitstream.cancel(np.array(stage1, dtype=float), np.array(stage2) / 2.0,
                                 bitstream.load_coefficients())
    error = np.abs(np.array(words) * LSB - reference)
    assert error.max() < LSB


def test_quantised_taps_fold_the_gain_and_the_half_step():
    quantised = taps()
    assert quantised["h1"][2] == 100087
    assert quantised["h2"][0] == 137971
    assert quantised["h2"][1] == -188381
    assert quantised["offset"] == 3277


def test_halves_round_up():
    assert fixed_point.round_word(8) == 1
    assert fixed_point.round_word(7) == 0
    assert fixed_point.round_word(-8) == 0
    assert fixed_point.round_word(-9) == -1


def test_outputs_lag_one_clock_and_raw_streams_follow_test():
    rows = [(1, 0, 0, 1, 1), (0, 1, 1, 1, 1), (1, 0, 1, 0, 0)]
    outputs = fixed_point.expected_outputs(rows, [0, 1, 1], taps())
    words = fixed_point.cancel_words(*fixed_point.levels(rows), taps())
    assert [dout for dout, _, _ in outputs] == [fixed_point.round_word(-3277)] + words[:2]
    assert [(y1, y2) for _, y1, y2 in outputs] == [(0, 0), (0, 0b1111), (1, 0b0100)]


def test_committed_include_matches_the_coefficients():
    spec = importlib.util.spec_from_file_location("generate_taps", ROOT / "rtl" / "generate_taps.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.INCLUDE_FILE.read_text() == generator.render(taps())


# GARBLED INPUTS
@pytest.mark.parametrize("text", ["1 0 0 2 1\n", "1 0 0 1\n", "1 0 0 1 1 0\n", "1 0 0 1 1\n\n1 1 1 1 1\n",
                                  "y1 y2_3 y2_2 y2_1 y2_0\n", "", "# header only\n"])
def test_garbled_streams_fail(text):
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.parse_stream(text)


def test_comment_lines_are_skipped():
    assert fixed_point.parse_stream("# y1 y2_3 y2_2 y2_1 y2_0\n1 0 0 1 1\n") == [(1, 0, 0, 1, 1)]


def test_missing_stream_fails(tmp_path):
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.read_stream(tmp_path / "absent.txt")


def test_unequal_or_invalid_levels_fail():
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.cancel_words([1, -1, 1], [0, 0], taps())
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.cancel_words([1, -1], [0, 0, 0], taps())
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.cancel_words([1, 0], [0, 0], taps())
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.cancel_words([1, 1], [0, 3], taps())
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.expected_outputs([(1, 0, 0, 1, 1)], [0, 1], taps())


def test_missing_coefficient_key_fails(tmp_path):
    data = json.loads(bitstream.COEFFICIENT_FILE.read_text())
    del data["offset"]
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bitstream.MeasurementError):
        fixed_point.load_taps(path)
