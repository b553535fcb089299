import json
from pathlib import Path

import numpy as np

COEFFICIENT_FILE = Path(__file__).resolve().parent.parent / "synth" / "loop_coefficients.json"
STAGE2_LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
SEGMENT_CLOCKS = 160
AVERAGE_TAPS = 128


class MeasurementError(ValueError):
    pass


# COEFFICIENTS
def load_coefficients(path=COEFFICIENT_FILE):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"cannot read coefficients from {path}: {error}") from error
    for key in ("h1", "h2", "input_gain", "offset"):
        if key not in data:
            raise MeasurementError(f"coefficients lack {key}")
    h1 = np.asarray(data["h1"], dtype=float)
    h2 = np.asarray(data["h2"], dtype=float)
    if h1.ndim != 1 or h2.ndim != 1 or not len(h1) or not len(h2):
        raise MeasurementError("cancellation filters must be non-empty tap lists")
    if not np.all(np.isfinite(np.concatenate((h1, h2)))):
        raise MeasurementError("cancellation filters hold a non-finite tap")
    if not data["input_gain"] > 0:
        raise MeasurementError("input gain must be positive")
    return {"h1": h1, "h2": h2, "input_gain": float(data["input_gain"]),
            "offset": float(data["offset"])}


# CANCELLATION
def stage2_level(thermometer):
    """Four thermometer bits, one row a clock, to the DAC2 level in {-1, -0.5, 0, 0.5, 1}."""
    bits = np.asarray(thermometer)
    if bits.ndim != 2 or bits.shape[1] != 4:
        raise MeasurementError("stage two needs four bits a clock")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("stage-two bits must be 0 or 1")
    return bits.sum(axis=1) / 2.0 - 1.0


def cancel(y1, y2, coefficients):
    """Input estimate in full-scale units: (H1 y1 + H2 y2 - offset) / input gain."""
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    if y1.ndim != 1 or y2.ndim != 1 or len(y1) != len(y2) or not len(y1):
        raise MeasurementError("y1 and y2 must be equal, non-empty sequences")
    if not np.all(np.isin(y1, (-1.0, 1.0))):
        raise MeasurementError("y1 must be +-1")
    if not np.all(np.isin(y2, STAGE2_LEVELS)):
        raise MeasurementError("y2 must be one of the five stage-two levels")
    combined = (np.convolve(y1, coefficients["h1"])[: len(y1)]
                + np.convolve(y2, coefficients["h2"])[: len(y2)])
    return (combined - coefficients["offset"]) / coefficients["input_gain"]


# AVERAGING
def triangle_weights(taps=AVERAGE_TAPS):
    ramp = np.arange(taps)
    weights = np.minimum(ramp + 1, taps - ramp).astype(float)
    return weights / weights.sum()


def segment_averages(output, segments, start=0, segment=SEGMENT_CLOCKS, taps=AVERAGE_TAPS):
    """Triangular average over the last `taps` clocks of each `segment`-clock segment."""
    output = np.asarray(output, dtype=float)
    if taps > segment:
        raise MeasurementError("the average is longer than a segment")
    needed = start + segments * segment
    if len(output) < needed:
        raise MeasurementError(f"{len(output)} clocks captured, {needed} needed")
    weights = triangle_weights(taps)
    averages = []
    for index in range(segments):
        end = start + (index + 1) * segment
        averages.append(float(np.dot(output[end - taps:end], weights)))
    return averages


def worst_error_pct(averages, inputs):
    """Largest |average - input| in % of full scale, and the index where it occurs."""
    if len(averages) != len(inputs) or not len(inputs):
        raise MeasurementError("one average is needed for each input")
    errors = [abs(a - u) * 100.0 for a, u in zip(averages, inputs)]
    worst = int(np.argmax(errors))
    return errors[worst], worst


# WAVEFORM SAMPLING
def sample_logic(time, waves, instants, vdd, margin=0.2):
    """Logic levels of each wave at each instant; a level within margin*vdd of vdd/2 is an error."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must be increasing")
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the capture")
    levels = []
    for wave in waves:
        values = np.interp(instants, time, np.asarray(wave, dtype=float))
        if np.any(np.abs(values - vdd / 2) < margin * vdd):
            bad = instants[np.argmin(np.abs(values - vdd / 2))]
            raise MeasurementError(f"undecided logic level near t = {bad:.4g} s")
        levels.append((values > vdd / 2).astype(int))
    return np.array(levels).T


def read_columns(path, names):
    """ngspice wrdata output with a single time scale: time then one column for each name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, {len(names) + 1} expected")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def mean_power_mw(time, current, volts, start, stop):
    """Mean power drawn between two instants, in mW, from a current sampled at the simulator's points."""
    if not stop > start:
        raise MeasurementError("power window is empty")
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("power window lies outside the capture")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, np.asarray(current, dtype=float))
    charge = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return charge * volts / (stop - start) * 1e3


# DECISIONS AND WAVEFORM QUALITY
def rail_excursion_mv(time, waves, vdd, start, stop):
    """Largest excursion of any wave above vdd or below 0 between two instants, in mV."""
    time = np.asarray(time, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError("excursion window lies outside the capture")
    inside = (time >= start) & (time <= stop)
    worst = 0.0
    for wave in waves:
        values = np.asarray(wave, dtype=float)[inside]
        worst = max(worst, float(np.max(values - vdd)), float(np.max(-values)))
    return worst * 1e3


def decisions_against_sign(inputs, decisions, threshold):
    """Clocks whose 0/1 decision disagrees with the sign of an input beyond +-threshold."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.shape != decisions.shape or inputs.ndim != 1 or not len(inputs):
        raise MeasurementError("one decision is needed for each input")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    clear = np.abs(inputs) > threshold
    return int(np.count_nonzero(clear & ((inputs > 0) != (decisions == 1))))


def flash_errors(inputs, thermometer, thresholds, margin):
    """Clocks whose flash code differs from the count of thresholds below the input, away from them."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(thermometer)
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if bits.ndim != 2 or bits.shape != (len(inputs), len(thresholds)):
        raise MeasurementError("one thermometer code is needed for each input")
    distance = np.min(np.abs(inputs[:, None] - thresholds[None, :]), axis=1)
    expected = np.sum(inputs[:, None] > thresholds[None, :], axis=1)
    clear = distance > margin
    return int(np.count_nonzero(clear & (bits.sum(axis=1) != expected)))
