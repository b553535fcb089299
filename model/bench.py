import argparse
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bitstream, spectrum, trim  # noqa: E402
from model import parameters, run_model  # noqa: E402

MAIN_DBFS = -6.0
TONE_HZ = 60e3
TEST_PIN_FS = 0.4
OVERLOAD_DBFS = (-4.0, -2.0, -1.0, 0.0)
BURST_CLOCKS = 64
BURST_CASE_CLOCKS = 4096
LOW_GAIN_DB = 60.0                # both OTAs at the specification's least gain


def level_name(level):
    return "sine_0dbfs" if level == 0 else f"sine_minus{abs(level):.0f}dbfs"


def cases(params):
    low_gain = run_model.with_gain(params, LOW_GAIN_DB)
    yield "sine", params, run_model.Case("sine", dbfs=MAIN_DBFS, tone_hz=TONE_HZ)
    yield "test", params, run_model.Case("test", level_fs=TEST_PIN_FS)
    yield "sine_gain60", low_gain, run_model.Case("sine", dbfs=MAIN_DBFS, tone_hz=TONE_HZ)
    yield "test_gain60", low_gain, run_model.Case("test", level_fs=TEST_PIN_FS)
    for level in OVERLOAD_DBFS:
        yield level_name(level), params, run_model.Case("sine", dbfs=level, tone_hz=TONE_HZ)
    yield "burst", params, run_model.Case("burst", clocks=BURST_CASE_CLOCKS, burst_clocks=BURST_CLOCKS)


def worst(figures, names, key, lowest=True):
    """The case with the lowest (or highest) figure."""
    pick = min if lowest else max
    return pick(names, key=lambda name: figures[name][key])


def main():
    parser = argparse.ArgumentParser(description="Trim search and the model's figures at one corner")
    parser.add_argument("parameters", type=Path, help="block-parameter file of one corner")
    parser.add_argument("--work", type=Path, help="folder for the model's files")
    args = parser.parse_args()

    params = parameters.load(args.parameters)
    coefficients = bitstream.load_coefficients()

    # TRIM
    search = trim.search(params)
    trim1, trim2 = search["trim1"], search["trim2"]
    for name in ("trim1", "trim2"):
        print(f"{name} = {search[name]}")
    for name in ("trim1_error_pct", "trim2_error_pct"):
        print(f"{name} = {search[name]:.3f}")

    # MODEL CASES
    with tempfile.TemporaryDirectory() as scratch:
        work = args.work or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        binary = run_model.compile_model(work)
        figures = {}
        total_clocks = 0
        walls = {}
        for name, case_params, case in cases(params):
            run = run_model.simulate(case_params, case, trim1, trim2, work / name, binary=binary)
            figures[name] = run_model.measure_case(run, case, case_params, coefficients)
            total_clocks += run["clocks"]
            walls[name] = run["wall_s"]
        wall = time.monotonic() - started

    # FIGURES
    print(f"sndr_db = {figures['sine']['sndr_db']:.2f}")
    print(f"idle_dbfs = {figures['test']['idle_dbfs']:.2f}")
    print(f"sndr_gain60_db = {figures['sine_gain60']['sndr_db']:.2f}")
    print(f"idle_gain60_dbfs = {figures['test_gain60']['idle_dbfs']:.2f}")
    sweep = ["sine"] + [level_name(level) for level in OVERLOAD_DBFS]
    lowest = worst(figures, sweep, "sndr_db")
    for name in sweep[1:]:
        print(f"{name}_sndr_db = {figures[name]['sndr_db']:.2f}")
    print(f"overload_sndr_db = {figures[lowest]['sndr_db']:.2f}")
    print(f"overload_worst_dbfs = {figures[lowest]['signal_dbfs']:.2f}")
    highest = worst(figures, sweep, "x2_peak_fs", lowest=False)
    print(f"x2_peak_dac2_steps = {figures[highest]['x2_peak_fs']:.3f}")
    print(f"x2_peak_v = {figures[highest]['x2_peak_v']:.4f}")
    print(f"burst_recovery_clocks = {figures['burst']['burst_recovery_clocks']}")
    print(f"burst_x1_peak_v = {figures['burst']['x1_peak_v']:.3f}")
    print(f"burst_x2_peak_v = {figures['burst']['x2_peak_v']:.3f}")
    for name, seconds in walls.items():
        print(f"wall_{name}_s = {seconds:.1f}")
    print(f"model_clocks = {total_clocks}")
    print(f"model_wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (run_model.ModelError, parameters.ParameterError, bitstream.MeasurementError,
            spectrum.SpectrumError) as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
