import math

import numpy as np
import pytest

from measure import bitstream
from synth import synthesize as synth

ALPHA = 0.25


def ideal_cascade(u_dac, clocks, alpha=ALPHA):
    """Bitstreams of an ideal continuous-time 1-1 cascade with NRZ DACs delayed by alpha clocks."""
    design = synth.Design()
    a, b, c = synth.ideal_state_space(design.k1, design.k12, design.k2)
    early = synth.step_matrices(a, b, alpha)
    late = synth.step_matrices(a, b, 1 - alpha)
    state = np.zeros(2)
    previous = np.zeros(2)
    y1 = np.zeros(clocks)
    y2 = np.zeros(clocks)
    for n in range(clocks):
        y1[n] = 1.0 if state[0] >= 0 else -1.0
        y2[n] = np.clip(np.round(state[1] * 2) / 2, -1.0, 1.0)
        state = early[0] @ state + early[1] @ np.array([u_dac, previous[0], previous[1]])
        state = late[0] @ state + late[1] @ np.array([u_dac, y1[n], y2[n]])
        previous = np.array([y1[n], y2[n]])
    return y1, y2


def ideal_coefficients(input_gain=0.95, offset=0.02375):
    design = synth.Design()
    a, b, c = synth.ideal_state_space(design.k1, design.k12, design.k2)
    _, n21, n2 = synth.loop_polynomials(a, b, c, ALPHA, period=1.0)
    _, h1, h2 = synth.cancellation_filters(n21, n2)
    return {"h1": h1, "h2": h2, "input_gain": input_gain, "offset": offset}


# CANCELLATION AND AVERAGING
@pytest.mark.parametrize("u", [-0.4, 0.0, 0.4, 0.23])
def test_recovers_dc_input_through_gain_and_offset(u):
    coefficients = ideal_coefficients()
    clocks = 64 + 160
    y1, y2 = ideal_cascade(0.95 * u + 0.02375, clocks)
    output = bitstream.cancel(y1, y2, coefficients)
    (average,) = bitstream.segment_averages(output, 1, start=64)
    assert abs(average - u) < 2e-3


def test_swapped_stage_one_sign_is_caught():
    coefficients = ideal_coefficients()
    y1, y2 = ideal_cascade(0.95 * 0.4 + 0.02375, 224)
    output = bitstream.cancel(-y1, y2, coefficients)
    (average,) = bitstream.segment_averages(output, 1, start=64)
    assert abs(average - 0.4) > 0.5


def test_gain_and_offset_are_applied_once():
    coefficients = {"h1": np.array([1.0]), "h2": np.array([0.0]), "input_gain": 0.5, "offset": 0.1}
    output = bitstream.cancel(np.ones(4), np.zeros(4), coefficients)
    assert np.allclose(output, 1.8)


def test_stage_two_levels_from_thermometer():
    bits = np.array([[0, 0, 0, 0], [0, 0, 0, 1], [0, 0, 1, 1], [0, 1, 1, 1], [1, 1, 1, 1]])
    assert np.allclose(bitstream.stage2_level(bits), [-1.0, -0.5, 0.0, 0.5, 1.0])


def test_triangle_weights():
    weights = bitstream.triangle_weights(128)
    assert math.isclose(weights.sum(), 1.0)
    assert weights[63] == weights[64] == weights.max()
    assert math.isclose(weights[0], weights[-1])
    assert math.isclose(weights[63] / weights[0], 64.0)


def test_average_takes_the_last_taps_of_each_segment():
    segment = np.concatenate((np.full(32, 5.0), np.full(128, 1.0)))
    second = np.concatenate((np.full(32, -7.0), np.full(128, -2.0)))
    output = np.concatenate((np.full(10, 99.0), segment, second))
    assert np.allclose(bitstream.segment_averages(output, 2, start=10), [1.0, -2.0])


def test_average_of_ramp_is_its_middle():
    ramp = np.arange(160, dtype=float)
    (average,) = bitstream.segment_averages(ramp, 1)
    assert math.isclose(average, (32 + 159) / 2)


# WORST CASE
def test_worst_error_either_order():
    assert bitstream.worst_error_pct([0.401, 0.0], [0.4, 0.005]) == pytest.approx((0.5, 1))
    assert bitstream.worst_error_pct([0.005, 0.401], [0.0, 0.4]) == pytest.approx((0.5, 0))
    assert bitstream.worst_error_pct([-0.39, 0.4], [-0.4, 0.4])[0] == pytest.approx(1.0)


# SAMPLING AND POWER
def test_sample_logic_reads_levels_at_instants():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.where(time > 50e-9, 1.2, 0.0)
    levels = bitstream.sample_logic(time, [wave, 1.2 - wave], [20e-9, 80e-9], 1.2)
    assert levels.tolist() == [[0, 1], [1, 0]]


def test_power_from_current():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, 1e-3)
    assert bitstream.mean_power_mw(time, current, 1.2, 0.2e-6, 0.8e-6) == pytest.approx(1.2)


def test_power_averages_uneven_samples():
    # 2 mA for the first quarter, 0 after: the mean over the window is 0.5 mA
    time = np.array([0.0, 0.25e-6, 0.25e-6 + 1e-15, 1e-6])
    current = np.array([2e-3, 2e-3, 0.0, 0.0])
    assert bitstream.mean_power_mw(time, current, 1.0, 0.0, 1e-6) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.mean_power_mw(time, current, 1.0, 0.5e-6, 2e-6)


# GARBLED INPUT
def test_undecided_level_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.sample_logic(time, [np.full(11, 0.6)], [0.5e-6], 1.2)


def test_bad_bits_fail():
    coefficients = ideal_coefficients()
    with pytest.raises(bitstream.MeasurementError):
        bitstream.cancel(np.array([1.0, 0.5]), np.array([0.0, 0.0]), coefficients)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.cancel(np.array([1.0, 1.0]), np.array([0.0, 0.3]), coefficients)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.cancel(np.array([]), np.array([]), coefficients)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.stage2_level(np.array([[0, 1, 2, 1]]))


def test_short_capture_fails():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.segment_averages(np.zeros(300), 2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_columns(tmp_path / "absent.txt", ["y1"])
    garbled = tmp_path / "capture.txt"
    garbled.write_text("0 1 2\n1e-9 nan-ish 3\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_columns(garbled, ["y1", "y2"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1\n1e-9 1\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_columns(narrow, ["y1", "y2"])
    with pytest.raises(bitstream.MeasurementError):
        bitstream.load_coefficients(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"h1": [1.0], "h2": []}')
    with pytest.raises(bitstream.MeasurementError):
        bitstream.load_coefficients(broken)


# DECISIONS AND WAVEFORM QUALITY
def test_rail_excursion_reads_both_rails_inside_the_window():
    time = np.linspace(0.0, 10.0, 11)
    high = np.full(11, 1.2)
    high[5] = 1.23
    low = np.zeros(11)
    low[7] = -0.05
    low[1] = -0.5
    assert math.isclose(bitstream.rail_excursion_mv(time, [high, low], 1.2, 2.0, 10.0), 50.0)
    assert math.isclose(bitstream.rail_excursion_mv(time, [low, high], 1.2, 2.0, 6.0), 30.0)


def test_rail_excursion_window_outside_capture_fails():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.rail_excursion_mv(time, [np.zeros(5)], 1.2, 0.5, 2.0)


def test_decisions_against_sign_skip_small_inputs_and_count_both_signs():
    inputs = [0.05, -0.05, 0.005, -0.02, 0.2]
    decisions = [1, 1, 0, 0, 0]
    assert bitstream.decisions_against_sign(inputs, decisions, 0.01) == 2
    assert bitstream.decisions_against_sign(inputs, [1, 0, 0, 0, 1], 0.01) == 0


def test_decisions_need_one_bit_per_input():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.decisions_against_sign([0.1, 0.2], [1], 0.01)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.decisions_against_sign([0.1], [0.5], 0.01)


def test_flash_errors_against_thresholds():
    thresholds = [0.1875, -0.0625, 0.0625, -0.1875]
    inputs = np.array([-0.3, -0.1, 0.0, 0.1, 0.3, 0.07])
    right = np.array([[0, 0, 0, 0], [1, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 0], [1, 1, 1, 1], [1, 1, 0, 0]])
    assert bitstream.flash_errors(inputs, right, thresholds, 0.01) == 0
    wrong = right.copy()
    wrong[4] = [1, 1, 1, 0]
    wrong[0] = [1, 0, 0, 0]
    assert bitstream.flash_errors(inputs, wrong, thresholds, 0.01) == 2
    assert bitstream.flash_errors(inputs[::-1], wrong[::-1], thresholds, 0.01) == 2


def test_flash_errors_shape_mismatch_fails():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.flash_errors([0.0, 0.1], [[1, 1, 0, 0]], [-0.1, 0.0, 0.1, 0.2], 0.01)
