import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import bitstream  # noqa: E402

CLOCK_PERIOD = 31.25e-9
SETTLE_CLOCKS = 40
FIRST_CLOCK = 32              # the bench starts the clock here, once the bias is up
SEGMENTS = "low=-0.4,zero=0,high=0.4"
SAMPLE_DELAY = 20e-9          # retimed bits move about 8 ns after the edge
EDGE_DELAY = 0.1e-9           # comparator clock behind the pin clock
BITS = ("y1", "y2_3", "y2_2", "y2_1", "y2_0")
STATES = ("x1p", "x1n", "x2p", "x2n")
FLASH_THRESHOLDS = (-0.125, -0.041667, 0.041667, 0.125)   # of vdd, differential
DECISION_MARGIN = 0.01        # V, inputs closer than this to a threshold are not judged


def read_rusage(path):
    text = Path(path).read_text()
    figures = {}
    for key, name in (("Transient timepoints", "tran_points"), ("Transient iterations", "tran_iterations"),
                      ("Rejected timepoints", "tran_rejected")):
        match = re.search(rf"{key}\s*=\s*(\d+)", text)
        if not match:
            raise bitstream.MeasurementError(f"{path} has no '{key}'")
        figures[name] = int(match.group(1))
    return figures


def read_cpu_seconds(path):
    try:
        return float(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise bitstream.MeasurementError(f"no simulator CPU time in {path}: {error}") from error


def parse_segments(text):
    segments = []
    for item in text.split(","):
        name, _, value = item.partition("=")
        if not name or not value:
            raise bitstream.MeasurementError(f"segment '{item}' is not NAME=INPUT")
        segments.append((name, float(value)))
    return segments


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segments", default=SEGMENTS, help="NAME=INPUT in full scale, in order")
    parser.add_argument("--power-segment", default="zero")
    args = parser.parse_args()
    segments = parse_segments(args.segments)
    names = [name for name, _ in segments]
    if args.power_segment not in names:
        raise bitstream.MeasurementError(f"no segment {args.power_segment} for the power figure")

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    coefficients = bitstream.load_coefficients()
    time, columns = bitstream.read_columns(run / "capture.txt", BITS + ("ivdd", "ivref") + STATES)

    clocks = SETTLE_CLOCKS + len(segments) * bitstream.SEGMENT_CLOCKS
    instants = np.arange(FIRST_CLOCK, clocks) * CLOCK_PERIOD + SAMPLE_DELAY
    bits = bitstream.sample_logic(time, [columns[name] for name in BITS], instants, vdd)
    y1 = 2.0 * bits[:, 0] - 1.0
    y2 = bitstream.stage2_level(bits[:, 1:])
    output = bitstream.cancel(y1, y2, coefficients)
    averages = bitstream.segment_averages(output, len(segments), start=SETTLE_CLOCKS - FIRST_CLOCK)
    targets = [target for _, target in segments]
    worst, index = bitstream.worst_error_pct(averages, targets)

    for (name, target), average in zip(segments, averages):
        print(f"dc_{name}_pct = {(average - target) * 100:.4f}")
    print(f"dc_error_pct = {worst:.4f}")
    print(f"worst_segment = {index}")

    settle = bits[:SETTLE_CLOCKS - FIRST_CLOCK, 0]
    print(f"y1_toggles_before_first_segment = {int(np.count_nonzero(np.diff(settle)))}")

    # DECISIONS AND SWING WHILE CONVERTING
    converting = slice(SETTLE_CLOCKS - FIRST_CLOCK, None)
    edges = np.arange(SETTLE_CLOCKS, clocks) * CLOCK_PERIOD + EDGE_DELAY
    x1 = np.interp(edges, time, columns["x1p"] - columns["x1n"])
    x2 = np.interp(edges, time, columns["x2p"] - columns["x2n"])
    print(f"q1_against_sign = {bitstream.decisions_against_sign(x1, bits[converting, 0], DECISION_MARGIN)}")
    thresholds = np.array(FLASH_THRESHOLDS) * vdd
    print(f"flash_errors = {bitstream.flash_errors(x2, bits[converting, 1:], thresholds, DECISION_MARGIN)}")
    start = SETTLE_CLOCKS * CLOCK_PERIOD
    excursion = bitstream.rail_excursion_mv(time, [columns[name] for name in BITS], vdd, start, time[-1])
    print(f"rail_excursion_mv = {excursion:.2f}")
    x2_half = np.abs(columns["x2p"] - columns["x2n"]) / 2
    for index, name in enumerate(names):
        first = (SETTLE_CLOCKS + index * bitstream.SEGMENT_CLOCKS) * CLOCK_PERIOD
        inside = (time >= first) & (time < first + bitstream.SEGMENT_CLOCKS * CLOCK_PERIOD)
        print(f"x2_peak_{name}_v = {np.max(x2_half[inside]):.4f}")

    window_start = (SETTLE_CLOCKS + names.index(args.power_segment) * bitstream.SEGMENT_CLOCKS) * CLOCK_PERIOD
    window_stop = window_start + bitstream.SEGMENT_CLOCKS * CLOCK_PERIOD
    vdd_mw = bitstream.mean_power_mw(time, -columns["ivdd"], vdd, window_start, window_stop)
    vref_mw = bitstream.mean_power_mw(time, -columns["ivref"], vref, window_start, window_stop)
    print(f"vdd_power_mw = {vdd_mw:.4f}")
    print(f"vref_power_mw = {vref_mw:.4f}")
    print(f"power_mw = {vdd_mw + vref_mw:.4f}")

    counts = read_rusage(run / "rusage.txt")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"ngspice_cpu_s = {read_cpu_seconds(run / 'cpu.txt'):.1f}")
    print(f"iterations_per_point = {counts['tran_iterations'] / counts['tran_points']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bitstream.MeasurementError, KeyError) as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        sys.exit(1)
