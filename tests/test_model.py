import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bitstream
from model import bench, make_nominal, parameters, run_model
from synth import synthesize as synth

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = json.loads(synth.COEFFICIENT_FILE.read_text())
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def nominal():
    return parameters.validate(make_nominal.nominal(COEFFICIENTS))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return run_model.compile_model(tmp_path_factory.mktemp("compiled"))


def quiet(params, **changes):
    result = copy.deepcopy(params)
    result.update(noise1_uv_rms=0.0, jitter_s_rms=0.0)
    result.update(changes)
    return result


def run(params, case, binary, tmp_path, trims=(8, 8)):
    return run_model.simulate(params, case, trims[0], trims[1], tmp_path, binary=binary)


# PARAMETER FILE
def test_committed_nominal_file_is_current(nominal):
    committed = json.loads((ROOT / "model" / "nominal.json").read_text())
    committed.pop("note")
    assert committed == json.loads(json.dumps(nominal))


@pytest.mark.parametrize("key", ["c1_f", "alpha", "dac1_edge_charge", "source", "noise1_uv_rms"])
def test_missing_key_fails(nominal, key):
    params = copy.deepcopy(nominal)
    del params[key]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(params)


@pytest.mark.parametrize("change", [
    {"ota1_gain_db": float("nan")},
    {"rd1_ohm": float("inf")},
    {"alpha": 1.2},
    {"c2_f": [1e-12] * 15},
    {"flash_thresholds_v": [0.1875, 0.0625, -0.0625, -0.1875]},
    {"q1_offset_v": "0.0"},
    {"integrator_nonlinearity": {"x1_v": [0.6, -0.6], "gain_rel": [1.0, 1.0]}},
    {"dac1_edge_charge": {"input_fs": [-1, 1], "previous_bit": [1, 1], "charge_c": [[0, 0], [0, 0]]}},
])
def test_garbled_value_fails(nominal, change):
    params = copy.deepcopy(nominal)
    params.update(change)
    with pytest.raises(parameters.ParameterError):
        parameters.validate(params)


def test_source_must_name_every_key(nominal):
    params = copy.deepcopy(nominal)
    del params["source"]["jitter_s_rms"]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(params)


def test_driver_exits_non_zero_on_a_garbled_file(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", "fs_hz": 32e6')
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(broken)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# CONVERSION TO THE SYNTHESIS STATE SPACE
def test_design_values_reproduce_the_synthesis(nominal):
    params = copy.deepcopy(nominal)
    params["c1_f"] = [COEFFICIENTS["values"]["c1"]] * 16
    params["c2_f"] = [COEFFICIENTS["values"]["c2"]] * 16
    a, b = parameters.state_space(params, 8, 8, finite_gain=False)
    n1, n21, n2 = synth.loop_polynomials(a, b[:, :3], parameters.output_matrix(), params["alpha"],
                                         1 / params["fs_hz"])
    for name, taps in (("n1", n1), ("n21", n21), ("n2", n2)):
        assert np.allclose(taps, COEFFICIENTS[name], rtol=1e-9, atol=1e-12)


def test_offset_column_is_the_roff_current(nominal):
    _, b = parameters.state_space(nominal, 8, 8)
    assert math.isclose(b[0, 3] / b[0, 0], nominal["r1_ohm"] / nominal["roff_ohm"])
    assert b[0, 1] * b[0, 0] < 0                 # DAC1 subtracts from the input


# REFERENCE STEPPING
def reference(params, case, alphas, trims=(8, 8)):
    """Bits and x1, x2 from two exact sub-steps a clock, with each clock's alpha from the model."""
    a, b = parameters.state_space(params, *trims)
    period = 1 / params["fs_hz"]
    c1 = params["c1_f"][trims[0]]
    inputs, minus, plus = parameters.edge_charge_columns(params)
    table = params["integrator_nonlinearity"]
    pins = run_model.pin_sequence(case, params["fs_hz"])
    if case.kind == "dc":
        pins = pins + case.level_fs
    state = np.zeros(4)
    previous = np.array([-1.0, 0.0])
    y1s, y2s, x1s, x2s = [], [], [], []
    for clock, alpha in enumerate(alphas):
        x1, x2 = -2 * state[1], -2 * state[3]
        y1 = 1.0 if x1 > params["q1_offset_v"] else -1.0
        y2 = np.sum(x2 > np.asarray(params["flash_thresholds_v"])) / 2 - 1
        u = 0.0 if case.kind == "test" else pins[clock]
        early = synth.step_matrices(a, b, alpha * period)
        late = synth.step_matrices(a, b, (1 - alpha) * period)
        middle = early[0] @ state + early[1] @ np.array([u, previous[0], previous[1], 1.0])
        if y1 != previous[0]:
            charge = np.interp(u, inputs, plus if previous[0] > 0 else minus)
            middle[0] += charge / c1
        end = late[0] @ middle + late[1] @ np.array([u, y1, y2, 1.0])
        gain = np.interp(-(state[1] + end[1]), table["x1_v"], table["gain_rel"])
        end[:2] = state[:2] + gain * (end[:2] - state[:2])
        state = end
        previous = np.array([y1, y2])
        y1s.append(y1)
        y2s.append(y2)
        x1s.append(x1)
        x2s.append(x2)
    return np.array(y1s), np.array(y2s), np.array(x1s), np.array(x2s)


def agree(model, expected):
    y1, y2, x1, x2 = expected
    assert np.array_equal(model["y1"], y1)
    assert np.array_equal(model["y2"], y2)
    assert np.allclose(model["x1_v"], x1, rtol=1e-8, atol=1e-9)
    assert np.allclose(model["x2_v"], x2, rtol=1e-8, atol=1e-9)


def test_model_matches_exact_sub_steps_with_jitter(nominal, binary, tmp_path):
    # 10 ps rms moves the edge far enough that a missing series term would show
    params = quiet(nominal, jitter_s_rms=10e-12, q1_offset_v=0.004)
    case = run_model.Case("sine", clocks=1500, dbfs=-3.0, tone_hz=1e6)
    model = run(params, case, binary, tmp_path)
    assert np.std(model["alpha"] - params["alpha"]) * 31.25e-9 == pytest.approx(10e-12, rel=0.1)
    agree(model, reference(params, case, model["alpha"]))


def test_model_matches_exact_sub_steps_with_edge_charge_and_nonlinearity(nominal, binary, tmp_path):
    params = quiet(nominal)
    params["dac1_edge_charge"] = {"input_fs": [-0.4, 0.0, 0.4], "previous_bit": [1, -1],
                                  "charge_c": [[2e-15, -1e-15], [3e-15, 0.0], [1e-15, 4e-15]]}
    params["integrator_nonlinearity"] = {"x1_v": [-0.5, 0.0, 0.5], "gain_rel": [0.9, 1.0, 0.95]}
    case = run_model.Case("dc", clocks=1500, level_fs=0.23)
    model = run(params, case, binary, tmp_path)
    agree(model, reference(params, case, model["alpha"]))


# KNOWN ANSWERS
@pytest.mark.parametrize("level", [-0.4, 0.0, 0.4])
def test_dc_input_is_read_back(nominal, binary, tmp_path, level):
    params = quiet(nominal)
    case = run_model.Case("dc", clocks=64 + 160, level_fs=level)
    figures = run_model.measure_case(run(params, case, binary, tmp_path), case, params,
                                     bitstream.load_coefficients())
    assert abs(figures["dc_error_pct"]) < 0.2


def test_swapped_stage_one_bit_is_caught(nominal, binary, tmp_path):
    params = quiet(nominal)
    model = run(params, run_model.Case("dc", clocks=224, level_fs=0.4), binary, tmp_path)
    output = bitstream.cancel(-model["y1"], model["y2"], bitstream.load_coefficients())
    (average,) = bitstream.segment_averages(output, 1, start=64)
    assert abs(average - 0.4) > 0.5


def test_edge_charge_shifts_dc_by_its_charge_per_clock(nominal, binary, tmp_path):
    # Every transition adds Q in the direction of DAC1's +1 current, so the loop returns it by
    # lowering the mean of y1: the output moves by -Q * transitions / (I T) / input gain.
    charge = 5e-15
    params = quiet(nominal)
    params["dac1_edge_charge"] = {"input_fs": [-1.0, 1.0], "previous_bit": [-1, 1],
                                  "charge_c": [[charge, charge], [charge, charge]]}
    case = run_model.Case("dc", clocks=4096, level_fs=0.1)
    model = run(params, case, binary, tmp_path)
    clean = run(quiet(nominal), case, binary, tmp_path / "clean")
    coefficients = bitstream.load_coefficients()
    shift = (np.mean(bitstream.cancel(model["y1"], model["y2"], coefficients)[512:])
             - np.mean(bitstream.cancel(clean["y1"], clean["y2"], coefficients)[512:]))
    density = np.mean(model["y1"][513:] != model["y1"][512:-1])
    current = nominal["vref_v"] / 2 / nominal["rd1_ohm"]
    expected = -charge * density * nominal["fs_hz"] / current / (nominal["rd1_ohm"] / nominal["r1_ohm"])
    assert shift == pytest.approx(expected, rel=0.1)


def test_noise_reaches_the_band_at_its_stated_level(nominal, binary, tmp_path):
    noise_uv = 600.0
    params = quiet(nominal, noise1_uv_rms=noise_uv)
    case = run_model.Case("test", level_fs=0.4)
    figures = run_model.measure_case(run(params, case, binary, tmp_path), case, params,
                                     bitstream.load_coefficients())
    expected = 20 * math.log10(noise_uv * 1e-6 / nominal["vref_v"] / math.sqrt(0.5))
    assert figures["idle_dbfs"] == pytest.approx(expected, abs=0.5)


def test_test_mode_ignores_the_pins(nominal, binary, tmp_path):
    high = run(nominal, run_model.Case("test", clocks=2048, level_fs=0.4), binary, tmp_path / "high")
    low = run(nominal, run_model.Case("test", clocks=2048, level_fs=-0.9), binary, tmp_path / "low")
    normal = run(nominal, run_model.Case("dc", clocks=2048, level_fs=0.4), binary, tmp_path / "normal")
    assert np.array_equal(high["y1"], low["y1"]) and np.array_equal(high["y2"], low["y2"])
    assert not np.array_equal(high["y1"], normal["y1"])


def test_nonlinear_stage_one_lowers_sndr(nominal, binary, tmp_path):
    case = run_model.Case("sine")
    coefficients = bitstream.load_coefficients()
    linear = run_model.measure_case(run(nominal, case, binary, tmp_path / "linear"), case, nominal,
                                    coefficients)
    params = json.loads((CASES / "stage1_gain_falling_1pct.json").read_text())
    params = parameters.validate({**copy.deepcopy(nominal), **params})
    bent = run_model.measure_case(run(params, case, binary, tmp_path / "bent"), case, params,
                                  coefficients)
    assert linear["sndr_db"] - bent["sndr_db"] > 2.0


# BITSTREAM FILE
def test_stream_file_has_five_thermometer_columns(nominal, binary, tmp_path):
    stream = tmp_path / "stream.txt"
    case = run_model.Case("sine", clocks=1024, tone_hz=1e6)
    run_model.simulate(nominal, case, 8, 8, tmp_path, binary=binary, stream=stream)
    bits = np.loadtxt(stream, dtype=int)
    assert bits.shape == (1024, 5)
    assert np.all(np.diff(bits[:, 1:], axis=1) >= 0)      # y2_3 <= y2_2 <= y2_1 <= y2_0
    y1, y2 = run_model.read_bitstream(stream, 1024)
    assert np.array_equal(y1, 2.0 * bits[:, 0] - 1)


def test_missing_or_garbled_stream_fails(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.read_bitstream(tmp_path / "absent.txt")
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("1 0 0 1\n0 0 1 1\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_bitstream(narrow)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("1 0 0 1 1\n0 0 2 1 1\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_bitstream(wrong)
    short = tmp_path / "short.txt"
    short.write_text("1 0 0 1 1\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_bitstream(short, clocks=2)


def test_case_limits_fail():
    with pytest.raises(run_model.ModelError):
        run_model.Case("sine", clocks=70000).check()
    with pytest.raises(run_model.ModelError):
        run_model.Case("ramp").check()


def test_large_jitter_is_refused(nominal):
    with pytest.raises(run_model.ModelError):
        run_model.loop_terms(dict(nominal, jitter_s_rms=1e-9), 8, 8)


# RECOVERY AND WORST CASES
def test_recovery_counts_clocks_after_the_burst():
    clocks, end = 2048, 300
    reference = np.zeros(clocks)
    output = np.zeros(clocks)
    output[end:end + 50] = 100.0
    assert run_model.recovery_clocks(output, reference, end) == 50
    tone = np.sin(2 * np.pi * np.arange(clocks) / 97)
    assert run_model.recovery_clocks(np.roll(tone, 2), tone, end) == 0


def test_recovery_that_never_comes_fails():
    output = np.zeros(1024)
    output[-300:] = 1.0
    with pytest.raises(run_model.ModelError):
        run_model.recovery_clocks(output, np.zeros(1024), 200)


def test_worst_picks_either_order():
    figures = {"a": {"sndr_db": 74.0, "x2_peak_fs": 1.2}, "b": {"sndr_db": 71.5, "x2_peak_fs": 1.4}}
    assert bench.worst(figures, ["a", "b"], "sndr_db") == "b"
    assert bench.worst(figures, ["b", "a"], "sndr_db") == "b"
    assert bench.worst(figures, ["a", "b"], "x2_peak_fs", lowest=False) == "b"
    figures["a"]["x2_peak_fs"] = 1.5
    assert bench.worst(figures, ["b", "a"], "x2_peak_fs", lowest=False) == "a"
