import json
import math
from pathlib import Path

import numpy as np

from synth import synthesize as synth

SCALARS = ("fs_hz", "vref_v", "r1_ohm", "rd1_ohm", "roff_ohm", "r12_ohm", "rcm_ohm", "rd2_ohm",
           "ota1_gain_db", "ota1_ugf_hz", "ota2_gain_db", "ota2_ugf_hz", "alpha", "jitter_s_rms",
           "noise1_uv_rms", "q1_offset_v")
POSITIVE = ("fs_hz", "vref_v", "r1_ohm", "rd1_ohm", "roff_ohm", "r12_ohm", "rcm_ohm", "rd2_ohm",
            "ota1_gain_db", "ota1_ugf_hz", "ota2_gain_db", "ota2_ugf_hz", "alpha")
NON_NEGATIVE = ("jitter_s_rms", "noise1_uv_rms")
KEYS = ("corner",) + SCALARS + ("c1_f", "c2_f", "flash_thresholds_v", "dac1_edge_charge",
                                "integrator_nonlinearity", "source")
TRIM_CODES = 16
BAND_HZ = 250e3


class ParameterError(ValueError):
    pass


# READING AND CHECKING
def finite_list(params, key, length=None):
    values = params[key]
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ParameterError(f"{key} must be a list of {length} numbers")
    return finite_array(values, key)


def finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} holds a value that is not a number") from error
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a non-finite value")
    return array


def check_table(table, name, axis_keys, value_key):
    if not isinstance(table, dict):
        raise ParameterError(f"{name} must be an object")
    for key in axis_keys + (value_key,):
        if key not in table:
            raise ParameterError(f"{name} lacks {key}")
    axis = finite_array(table[axis_keys[0]], f"{name}.{axis_keys[0]}")
    if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise ParameterError(f"{name}.{axis_keys[0]} must rise through two or more points")
    values = finite_array(table[value_key], f"{name}.{value_key}")
    if values.shape[0] != len(axis):
        raise ParameterError(f"{name}.{value_key} needs one entry for each {axis_keys[0]}")
    return axis, values


def validate(params):
    if not isinstance(params, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParameterError("corner must be a name")
    for key in SCALARS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} must be a finite number, not {value!r}")
    for key in POSITIVE:
        if not params[key] > 0:
            raise ParameterError(f"{key} must be positive")
    for key in NON_NEGATIVE:
        if params[key] < 0:
            raise ParameterError(f"{key} must not be negative")
    if not params["alpha"] < 1:
        raise ParameterError("alpha must lie inside the clock period")
    for key in ("c1_f", "c2_f"):
        if np.any(finite_list(params, key, TRIM_CODES) <= 0):
            raise ParameterError(f"{key} must be positive")
    thresholds = finite_list(params, "flash_thresholds_v", 4)
    if np.any(np.diff(thresholds) <= 0):
        raise ParameterError("flash_thresholds_v must be ascending")

    edge = params["dac1_edge_charge"]
    _, charge = check_table(edge, "dac1_edge_charge", ("input_fs", "previous_bit"), "charge_c")
    previous = finite_array(edge["previous_bit"], "dac1_edge_charge.previous_bit")
    if sorted(previous.tolist()) != [-1.0, 1.0]:
        raise ParameterError("dac1_edge_charge.previous_bit must hold -1 and +1")
    if charge.ndim != 2 or charge.shape[1] != 2:
        raise ParameterError("dac1_edge_charge.charge_c needs one column for each previous bit")
    check_table(params["integrator_nonlinearity"], "integrator_nonlinearity", ("x1_v",), "gain_rel")
    gain = finite_array(params["integrator_nonlinearity"]["gain_rel"], "integrator_nonlinearity.gain_rel")
    if gain.ndim != 1 or np.any(gain <= 0):
        raise ParameterError("integrator_nonlinearity.gain_rel must be positive numbers")

    source = params["source"]
    if not isinstance(source, dict):
        raise ParameterError("source must be an object")
    unnamed = [key for key in KEYS if key != "source" and not str(source.get(key, "")).strip()]
    if unnamed:
        raise ParameterError(f"source names no run for: {', '.join(unnamed)}")
    return params


def load(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read block parameters from {path}: {error}") from error
    return validate(params)


def edge_charge_columns(params):
    """Input levels, and the charge for previous bit -1 and +1 at each level."""
    edge = params["dac1_edge_charge"]
    charge = np.asarray(edge["charge_c"], dtype=float)
    order = np.argsort(np.asarray(edge["previous_bit"], dtype=float))
    return np.asarray(edge["input_fs"], dtype=float), charge[:, order[0]], charge[:, order[1]]


# HALF-CIRCUIT STATE SPACE
def loop_values(params, trim1, trim2):
    for name, code in (("trim1", trim1), ("trim2", trim2)):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < TRIM_CODES):
            raise ParameterError(f"{name} must be a code from 0 to {TRIM_CODES - 1}, not {code!r}")
    return {"r1": params["r1_ohm"], "rd1": params["rd1_ohm"], "roff": params["roff_ohm"],
            "c1": params["c1_f"][trim1], "r12": params["r12_ohm"], "rcm": params["rcm_ohm"],
            "rd2": params["rd2_ohm"], "c2": params["c2_f"][trim2]}


def loop_design(params, finite_gain=True):
    """The synthesis Design carrying this corner's alpha and OTA figures."""
    gain1 = 10 ** (params["ota1_gain_db"] / 20) if finite_gain else math.inf
    gain2 = 10 ** (params["ota2_gain_db"] / 20) if finite_gain else math.inf
    return synth.Design(alpha=params["alpha"], ugf1_hz=params["ota1_ugf_hz"],
                        ugf2_hz=params["ota2_ugf_hz"], gain1=gain1, gain2=gain2)


def state_space(params, trim1, trim2, finite_gain=True):
    """A and B of the half circuit; B's columns are input, DAC1, DAC2 and the idle offset.

    The synthesis takes the heads at VREF/2 = 0.3 V, so B is rescaled to this file's vref_v.
    The offset column is the Roff current per unit, in the direction of a positive input.
    """
    values = loop_values(params, trim1, trim2)
    a, b, _ = synth.state_space(loop_design(params, finite_gain), values)
    heads = params["vref_v"] / 2
    b = b * heads / synth.HALF_SWING
    offset = np.zeros((4, 1))
    offset[0, 0] = -heads / (values["roff"] * values["c1"])
    return a, np.hstack((b, offset))


def output_matrix():
    c = np.zeros((2, 4))
    c[0, 1] = -1 / synth.X1_UNIT
    c[1, 3] = -1 / synth.X2_UNIT
    return c
