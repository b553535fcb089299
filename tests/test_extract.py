import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.blocks import extract  # noqa: E402

PERIOD = 1 / 32e6
HALF = 0.6


def square_clock(t, first, period=PERIOD, rise=50e-12):
    """Clock starting low, rising at first + k period with linear edges, 50% duty."""
    phase = np.mod(t - first, period)
    started = t >= first
    level = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return np.where(started, 2 * HALF * level, 0.0)


# CROSSINGS AND INTEGRALS
def test_crossings_find_both_directions_at_known_times():
    t = np.linspace(0, 1e-6, 10001)
    v = np.sin(2 * np.pi * 3e6 * t)
    rising = extract.crossings(t, v, 0.5, rising=True)
    falling = extract.crossings(t, v, 0.5, rising=False)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 3e6), abs=1e-12)
    assert falling[0] == pytest.approx((np.pi - np.arcsin(0.5)) / (2 * np.pi * 3e6), abs=1e-12)
    assert len(rising) == len(falling) == 3


def test_integral_of_a_ramp_between_sample_points():
    t = np.linspace(0, 1, 11)
    assert extract.integral(t, 2 * t, 0.05, 0.95) == pytest.approx(0.95**2 - 0.05**2)
    assert extract.mean_over(t, np.full_like(t, 3.0), 0.2, 0.7) == pytest.approx(3.0)


# FLASH THRESHOLDS
def flash_ramp(thresholds, step=0.01, clocks=64, start=-0.3):
    t = np.arange(0, (clocks + 1.5) * PERIOD, PERIOD / 200)
    clock = square_clock(t, PERIOD)
    x2 = start + step * (t - PERIOD) / PERIOD
    edges = extract.crossings(t, clock, HALF, rising=True)
    decisions = np.zeros((len(t), len(thresholds)))
    for column, threshold in enumerate(thresholds):
        for edge in edges:
            sampled = np.interp(edge, t, x2)
            later = (t >= edge + 2e-9) & (t < edge + PERIOD + 2e-9)
            decisions[later, column] = 2 * HALF * (sampled > threshold)
    return t, x2, clock, decisions


@pytest.mark.parametrize("order", [[0.2, 0.06, -0.07, -0.19], [-0.19, -0.07, 0.06, 0.2]])
def test_flash_thresholds_within_half_a_step_and_ascending(order):
    t, x2, clock, decisions = flash_ramp(order)
    found = extract.flash_thresholds(t, x2, clock, decisions, HALF)
    assert found == sorted(found)
    assert np.allclose(found, sorted(order), atol=0.0051)


def test_flash_comparator_that_never_flips_fails():
    t, x2, clock, decisions = flash_ramp([0.2, 0.06, -0.07, 0.5])
    with pytest.raises(extract.ExtractionError):
        extract.flash_thresholds(t, x2, clock, decisions, HALF)


# INTEGRATOR GAIN
def ramps(gain, slope=8e6, first=80e-9, full=160e-9):
    """x1 down from zero while data is high, up while low, down again, each at slope times gain(x1)."""
    dt = 0.1e-9
    t = np.arange(0, 2e-9 + first + 2 * full, dt)
    t1, t2 = 2e-9 + first, 2e-9 + first + full
    data = np.where((t >= t1) & (t < t2), 0.0, 2 * HALF)
    x1 = np.zeros_like(t)
    for k in range(1, len(t)):
        direction = -1.0 if data[k] > HALF else 1.0
        x1[k] = x1[k - 1] + direction * slope * gain(x1[k - 1]) * dt
    return t, x1, data


def test_integrator_gain_of_a_linear_stage_is_one():
    t, x1, data = ramps(lambda x: 1.0)
    assert np.allclose(extract.integrator_gain(t, x1, data, HALF), 1.0, atol=1e-3)


def test_integrator_gain_follows_a_known_compression():
    t, x1, data = ramps(lambda x: 1.0 - 0.4 * x * x)
    gain = np.array(extract.integrator_gain(t, x1, data, HALF))
    expected = 1.0 - 0.4 * np.array(extract.X1_POINTS_V) ** 2
    assert np.allclose(gain, expected, atol=3e-3)
    assert gain[0] == pytest.approx(0.9, abs=3e-3)


def test_integrator_ramp_short_of_the_range_fails():
    t, x1, data = ramps(lambda x: 1.0, first=40e-9, full=80e-9)
    with pytest.raises(extract.ExtractionError):
        extract.integrator_gain(t, x1, data, HALF)


# DAC EDGES AND EDGE CHARGE
def dac_waveforms(bits, rise=0.0, fall=0.0, kick=None, delay_rise=7.75e-9, delay_fall=7.75e-9,
                  step=38e-6, dead=50e-12, dt=5e-12):
    """Sampling clock, retimed bit, steering gates and the half-circuit DAC current of a pattern.

    Each transition to +1 adds rise coulombs and each to -1 adds fall coulombs in the direction of
    +1, as a 1 ns rectangle just after the edge. kick(bit, following) gives the coulombs of the
    comparator's kick 1 ns after the sampling edge that ends a clock holding bit, when it decides
    following; with a kick every clock also has one of its own bit 15 ns after its edge.
    """
    first = PERIOD
    t = np.arange(0, first + (len(bits) + 1.5) * PERIOD, dt)
    clock = square_clock(t, first)
    bit_wave = np.zeros_like(t)
    gate0 = np.full_like(t, 2 * HALF)
    gate1 = np.zeros_like(t)
    current = np.full_like(t, -step / 2)
    previous = -1
    for k, b in enumerate(bits):
        edge = first + k * PERIOD
        bit_wave[t >= edge + 1e-9] = 2 * HALF * (b > 0)
        if b != previous:
            middle = edge + (delay_rise if b > 0 else delay_fall)
            falling, rising = (gate0, gate1) if b > 0 else (gate1, gate0)
            falling[t >= middle - dead / 2] = 0.0
            rising[t >= middle + dead / 2] = 2 * HALF
            current[t >= middle] = b * step / 2
            current[(t >= middle) & (t < middle + 1e-9)] += (rise if b > 0 else fall) / 1e-9
        if kick is not None:
            current[(t >= edge + 15e-9) & (t < edge + 16e-9)] += 0.7e-15 * b / 1e-9
            if k + 1 < len(bits):
                after = edge + PERIOD + 1e-9
                current[(t >= after) & (t < after + 1e-9)] += kick(b, bits[k + 1]) / 1e-9
        previous = b
    return t, clock, bit_wave, gate0, gate1, current


PATTERN = [-1, 1, -1, -1, 1, 1, -1, 1, -1, -1, 1, 1, -1, 1, 1, -1, -1, 1, -1, 1]


def test_dac_edges_find_the_middle_of_each_dead_time():
    t, clock, bit, gate0, gate1, _ = dac_waveforms(PATTERN, delay_rise=7.7e-9, delay_fall=7.8e-9)
    edges, bits, middles = extract.dac_edges(t, clock, bit, gate0, gate1, HALF, PERIOD)
    assert list(bits[: len(PATTERN)]) == PATTERN[: len(bits)]
    delays = (middles - edges)[1:]
    rising = [d for d, b, p in zip(delays, bits[1:], bits[:-1]) if b != p and b > 0]
    falling = [d for d, b, p in zip(delays, bits[1:], bits[:-1]) if b != p and b < 0]
    # the sampling edge is read halfway up its 50 ps rise
    assert np.allclose(rising, 7.7e-9 - 25e-12, atol=5e-12)
    assert np.allclose(falling, 7.8e-9 - 25e-12, atol=5e-12)


def test_alpha_weighs_both_directions_alike():
    edges = np.arange(5) * PERIOD
    bits = np.array([-1, 1, -1, 1, 1])
    middles = edges + np.array([np.nan, 0.2, 0.3, 0.2, np.nan]) * PERIOD
    assert extract.edge_alpha(edges, bits, middles, PERIOD) == pytest.approx(0.25)
    with pytest.raises(extract.ExtractionError):
        extract.edge_alpha(edges, np.ones(5), middles, PERIOD)


def test_steering_gates_moving_without_a_new_bit_fail():
    t, clock, bit, gate0, gate1, _ = dac_waveforms(PATTERN, delay_rise=7.7e-9, delay_fall=7.8e-9)
    gate1 = np.where((t > PERIOD * 3.3) & (t < PERIOD * 3.4), 2 * HALF, gate1)
    with pytest.raises(extract.ExtractionError):
        extract.dac_edges(t, clock, bit, gate0, gate1, HALF, PERIOD)


def unequal_kick(bit, following):
    return {(-1, -1): 1e-15, (-1, 1): 4e-15, (1, -1): -2e-15, (1, 1): 0.5e-15}[(bit, following)]


CYCLES = [-1, -1] + list(extract.PATTERN_BITS) * 4 + [-1, 1]


@pytest.mark.parametrize("rise, fall", [(3e-15, -1e-15), (-1e-15, 3e-15), (1.2e-15, 1.2e-15)])
def test_context_charges_recover_each_direction_under_unequal_kicks(rise, fall):
    t, clock, bit, gate0, gate1, current = dac_waveforms(CYCLES, rise, fall, unequal_kick)
    edges, bits, middles = extract.dac_edges(t, clock, bit, gate0, gate1, HALF, PERIOD)
    alpha = extract.edge_alpha(edges, bits, middles, PERIOD)
    for start in (2e-9, 4e-9, 6e-9):
        table = extract.context_charges(t, current, edges, bits, alpha, PERIOD, [(3, 17), (18, 33)], start)
        for (after_low, rises), (after_high, falls) in table:
            assert after_low == pytest.approx(rise, abs=1e-16)
            assert after_high == pytest.approx(fall, abs=1e-16)
            assert rises >= 3 and falls >= 3
        common, reversing = extract.split_directions(table)
        assert np.allclose(common, (rise + fall) / 2, atol=1e-16)
        assert np.allclose(reversing, (fall - rise) / 2, atol=1e-16)


def test_one_mean_kick_would_turn_the_bit_statistics_into_charge():
    # With more quiet clocks of one context than another, as in the loop at a level, one mean
    # kick taken off every transition leaves about 1 fC where there is none; context by context
    # leaves none.
    skewed = [-1, -1] + [-1, -1, -1, -1, 1, -1, 1, 1, 1, -1, -1, 1] * 3 + [-1, -1]
    t, clock, bit, gate0, gate1, current = dac_waveforms(skewed, 0.0, 0.0, unequal_kick)
    edges, bits, middles = extract.dac_edges(t, clock, bit, gate0, gate1, HALF, PERIOD)
    alpha = extract.edge_alpha(edges, bits, middles, PERIOD)
    clocks = range(2, 38)
    residual = extract.window_residuals(t, current, edges, alpha, PERIOD, clocks)
    quiet = np.mean([residual[k] for k in clocks if bits[k] == bits[k - 1]])
    moved = np.mean([residual[k] - quiet for k in clocks if bits[k] != bits[k - 1]])
    assert abs(moved) > 5e-16
    table = extract.context_charges(t, current, edges, bits, alpha, PERIOD, [(2, 37)])
    assert np.allclose([value for row in table for value, _ in row], 0.0, atol=1e-16)


@pytest.mark.parametrize("bits", [[-1, -1] + [-1, 1, 1, -1, -1, 1] * 5,   # no run of three
                                  [-1, -1] + [-1, -1, -1, 1, 1, 1] * 5])  # no lone bit
def test_a_missing_context_fails(bits):
    t, clock, bit, gate0, gate1, current = dac_waveforms(bits, kick=unequal_kick)
    edges, found, middles = extract.dac_edges(t, clock, bit, gate0, gate1, HALF, PERIOD)
    with pytest.raises(extract.ExtractionError):
        extract.context_charges(t, current, edges, found, 0.25, PERIOD, [(3, len(bits) - 3)])


def pattern_wave(bits, rise=1e-15, fall=2e-15):
    t, clock, bit, gate0, gate1, current = dac_waveforms(bits, rise, fall, unequal_kick)
    ground = np.full_like(t, 0.3)
    x1 = np.zeros_like(t)
    return np.column_stack([t, clock, bit, gate0, gate1, current, -current, ground, ground, x1, x1])


PATTERN_PARAMS = {"alpha": 7.725e-9 / PERIOD, "r1_ohm": 2e4, "rd1_ohm": 1.9e4, "roff_ohm": 8e5}


def test_pattern_run_gives_the_common_charge_of_every_segment():
    _, planned = extract.pattern_plan()
    found = extract.pattern_figures(pattern_wave(planned), PATTERN_PARAMS, HALF, PERIOD)
    assert np.allclose(found["common"], 1.5e-15, atol=1e-16)
    assert np.allclose(found["reversing"], 0.5e-15, atol=1e-16)
    assert found["figures"]["pattern_window_move_c"] < 1e-16
    assert found["figures"]["pattern_common_spread_c"] < 1e-16
    assert all(rises >= 4 and falls >= 4 for rises, falls in found["counts"])


def test_pattern_run_that_left_the_pattern_fails():
    _, planned = extract.pattern_plan()
    garbled = list(planned)
    garbled[40] = -garbled[40]
    with pytest.raises(extract.ExtractionError, match="left the pattern"):
        extract.pattern_figures(pattern_wave(garbled), PATTERN_PARAMS, HALF, PERIOD)


def test_pattern_run_cut_short_fails():
    _, planned = extract.pattern_plan()
    with pytest.raises(extract.ExtractionError):
        extract.pattern_figures(pattern_wave(planned[:60]), PATTERN_PARAMS, HALF, PERIOD)


def test_pattern_sources_balance_each_level_and_force_q1():
    order, planned = extract.pattern_plan()
    assert sum(extract.PATTERN_BITS) == 0
    contexts = {tuple(extract.PATTERN_BITS[(k + j) % 8] for j in (-1, 0, 1)) for k in range(8)}
    assert len(contexts) == 8
    text = extract.pattern_sources(order, planned, -1.08, -0.025, 2e4, 3.8e-12, 0.26, 0.6, PERIOD)
    take = re.search(r"^itakep xs1\.sp 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    values = [float(value) for value in take[1::2]]
    # after the last move the take-off is 0.3 (0.4 + 0.025) / 20 kOhm
    assert values[-1] == pytest.approx(0.3 * 0.425 / 2e4)
    refs = re.search(r"^vq1refp q1refp 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert {round(float(value), 6) for value in refs[1::2]} == {0.225, 0.975}


# DECKS, LOGS AND TABLES
def test_substitute_refuses_an_unknown_name():
    assert extract.substitute(".include $ROOT/a.sp", {"ROOT": "/p"}) == ".include /p/a.sp"
    with pytest.raises(extract.ExtractionError):
        extract.substitute(".include $SIGNOFF_HEADER", {})


def test_figures_are_read_from_echo_lines_only():
    log = "crossing            =  4.27e+07\nota1_ugf_hz = 4.27125E+07\nalpha = nan\nnoise = 1 2\n"
    figures = extract.read_figures(log)
    assert figures["ota1_ugf_hz"] == pytest.approx(4.27125e7)
    assert "crossing" not in figures and "noise" not in figures
    with pytest.raises(extract.ExtractionError):
        extract.require(figures, "deck", "alpha")
    with pytest.raises(extract.ExtractionError):
        extract.require(figures, "deck", "r1_ohm")


def test_a_log_with_an_error_fails_and_model_notes_do_not():
    extract.check_log("deck", "OSDI(debug) n.x1: WARNING: voltage is greater than vmax\nr1_ohm = 2\n", 0)
    with pytest.raises(extract.ExtractionError):
        extract.check_log("deck", "Error: measure  current1  :  out of interval\n", 0)
    with pytest.raises(extract.ExtractionError):
        extract.check_log("deck", "doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(extract.ExtractionError):
        extract.check_log("deck", "", 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "flash.dat"
    path.write_text("time x2\n" + "1 nan\n" * 20)
    with pytest.raises(extract.ExtractionError):
        extract.read_table(path, 2)
    with pytest.raises(extract.ExtractionError):
        extract.read_table(tmp_path / "missing.dat", 2)


def test_cell_view_reads_the_netlist_banner():
    text = "* The cells of bench model\n* stage1, extracted by Magic\n.subckt stage1 a b\n.ends\n* ota\n"
    assert extract.cell_view(text, "stage1") == "extracted"
    assert extract.cell_view(text, "ota") == "schematic"
