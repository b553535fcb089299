import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure import trim
from model import make_nominal, parameters
from synth import synthesize as synth

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = json.loads(synth.COEFFICIENT_FILE.read_text())
C1 = COEFFICIENTS["values"]["c1"]
C2 = COEFFICIENTS["values"]["c2"]


@pytest.fixture(scope="module")
def nominal():
    return parameters.validate(make_nominal.nominal(COEFFICIENTS))


def with_capacitors(params, c1_f, c2_f):
    result = copy.deepcopy(params)
    result["c1_f"] = c1_f
    result["c2_f"] = c2_f
    return result


# KNOWN ANSWERS
def test_design_capacitors_give_the_design_gains(nominal):
    k1, k2 = trim.stage_gains(with_capacitors(nominal, [C1] * 16, [C2] * 16), 8, 8)
    assert k1 == pytest.approx(COEFFICIENTS["design"]["k1"], rel=1e-4)
    assert k2 == pytest.approx(COEFFICIENTS["design"]["k2"], rel=1e-4)


def test_search_finds_the_code_holding_the_design_value(nominal):
    c1_f = [C1 * (1.2 + 0.05 * code) for code in range(16)]
    c2_f = [C2 * (0.8 - 0.02 * code) for code in range(16)]
    c1_f[11] = C1
    c2_f[3] = C2
    result = trim.search(with_capacitors(nominal, c1_f, c2_f))
    assert (result["trim1"], result["trim2"]) == (11, 3)
    assert abs(result["trim1_error_pct"]) < 0.01 and abs(result["trim2_error_pct"]) < 0.01


def test_nominal_codes_straddle_the_design(nominal):
    result = trim.search(nominal)
    assert result["trim1"] in (7, 8) and result["trim2"] in (7, 8)
    assert abs(result["trim1_error_pct"]) < 1.8 and abs(result["trim2_error_pct"]) < 1.8


def test_larger_capacitor_lowers_the_gain(nominal):
    small = trim.stage_gains(nominal, 2, 2)
    large = trim.stage_gains(nominal, 13, 13)
    assert small[0] > large[0] and small[1] > large[1]


# BEST OF UNEQUAL CANDIDATES, BOTH ORDERS
def test_closest_either_order():
    assert trim.closest([1.02, 0.99, 1.5], 1.0) == (1, pytest.approx(-0.01))
    assert trim.closest([0.99, 1.02, 1.5], 1.0) == (0, pytest.approx(-0.01))
    assert trim.closest([0.97, 1.01], 1.0)[0] == 1
    assert trim.closest([1.01, 0.97], 1.0)[0] == 0


@pytest.mark.parametrize("better", [4, 5])
def test_search_picks_the_nearer_of_two_neighbours(nominal, better):
    other = 9 - better
    c1_f = [C1 * 3.0] * 16
    c2_f = [C2 * 3.0] * 16
    # gain about 1% high at the better code, about 2% low at the other
    c1_f[better], c1_f[other] = C1 / 1.01, C1 / 0.98
    c2_f[better], c2_f[other] = C2 / 1.01, C2 / 0.98
    result = trim.search(with_capacitors(nominal, c1_f, c2_f))
    assert (result["trim1"], result["trim2"]) == (better, better)
    assert result["trim1_error_pct"] == pytest.approx(1.0, abs=0.1)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("c1_f", [[C1] * 15, [C1] * 15 + [float("nan")], [C1] * 15 + ["big"],
                                  [C1] * 15 + [-C1]])
def test_garbled_capacitor_list_fails(nominal, c1_f):
    with pytest.raises(parameters.ParameterError):
        trim.search(parameters.validate(with_capacitors(nominal, c1_f, [C2] * 16)))


def test_missing_design_gains_fail(tmp_path):
    broken = tmp_path / "coefficients.json"
    broken.write_text('{"design": {"k1": 0.4}}')
    with pytest.raises(parameters.ParameterError):
        trim.design_targets(broken)


def test_command_prints_codes_and_fails_on_missing_file(tmp_path):
    command = [sys.executable, str(ROOT / "measure" / "trim.py")]
    result = subprocess.run(command + [str(ROOT / "model" / "nominal.json")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "trim1 = " in result.stdout and "trim2_error_pct = " in result.stdout
    missing = subprocess.run(command + [str(tmp_path / "absent.json")], capture_output=True, text=True)
    assert missing.returncode != 0
