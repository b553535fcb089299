import argparse
import math
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bitstream, spectrum, trim  # noqa: E402
from model import parameters  # noqa: E402
from synth import synthesize as synth  # noqa: E402

SOURCE = ROOT / "model" / "hebquill_model.sv"
MAX_CLOCKS = 65536
SETTLE_CLOCKS = 512
NOISE_SEED = 11
JITTER_SEED = 23
BURST_FS = 1.2
BURST_START = 256
RECOVERY_TOLERANCE_FS = 0.01
RECOVERY_HOLD_CLOCKS = 512
SERIES_TERMS = 5
SERIES_TOLERANCE = 1e-12


class ModelError(RuntimeError):
    pass


@dataclass
class Case:
    kind: str = "sine"                # sine, test, dc or burst
    clocks: int = MAX_CLOCKS
    dbfs: float = -6.0
    tone_hz: float = 60e3
    level_fs: float = 0.0             # DC input, or the pins' level in test mode
    burst_clocks: int = 64
    after: str = "zero"               # what follows a burst: zero or tone
    noise_seed: int = NOISE_SEED
    jitter_seed: int = JITTER_SEED

    def check(self):
        if self.kind not in ("sine", "test", "dc", "burst"):
            raise ModelError(f"unknown case {self.kind}")
        if not 0 < self.clocks <= MAX_CLOCKS:
            raise ModelError(f"a case runs 1 to {MAX_CLOCKS} clocks, not {self.clocks}")
        if self.kind == "burst" and self.after not in ("zero", "tone"):
            raise ModelError("a burst is followed by zero or tone")
        if self.kind == "burst" and BURST_START + self.burst_clocks + RECOVERY_HOLD_CLOCKS > self.clocks:
            raise ModelError("the case is too short to see the burst recover")
        if self.kind in ("sine", "burst") and self.clocks <= SETTLE_CLOCKS:
            raise ModelError("the case is shorter than its settling time")


# LOOP MATRICES
def loop_terms(params, trim1, trim2):
    """Everything the SystemVerilog model needs to step the half circuit over one clock."""
    a, b = parameters.state_space(params, trim1, trim2)
    period = 1 / params["fs_hz"]
    late = (1 - params["alpha"]) * period
    phi, gamma = synth.step_matrices(a, b, period)
    phi_late, gamma_late = synth.step_matrices(a, b, late)
    c1 = params["c1_f"][trim1]
    # b's columns: input, DAC1, DAC2, offset
    terms = {
        "phi": phi,
        "gamma_input": gamma[:, 0], "gamma_offset": gamma[:, 3],
        "gamma_dac1": gamma[:, 1], "gamma_dac2": gamma[:, 2],
        "late_dac1": gamma_late[:, 1], "late_dac2": gamma_late[:, 2],
        # Charge into the capacitor in the direction of DAC1's +1 current raises q1 by Q / C1
        "charge_step": phi_late[:, 0] / c1,
    }
    # d/ds of the late integral is e^(A s) B, so a late part longer by h adds
    # sum over k of h^k A^(k-1) e^(A s) B / k!
    power = phi_late @ b
    for k in range(1, SERIES_TERMS + 1):
        terms[f"series_dac1_{k}"] = power[:, 1] / math.factorial(k)
        terms[f"series_dac2_{k}"] = power[:, 2] / math.factorial(k)
        power = a @ power
    check_series(a, b, late, terms, params["jitter_s_rms"])
    return terms


def check_series(a, b, late, terms, jitter_s_rms):
    """The truncated series against the exact late integral at a 7-sigma edge shift."""
    for shift in (-7 * jitter_s_rms, 7 * jitter_s_rms):
        exact = synth.step_matrices(a, b, late + shift)[1]
        for index, name in ((1, "dac1"), (2, "dac2")):
            series = terms[f"late_{name}"] + sum(shift ** k * terms[f"series_{name}_{k}"]
                                                 for k in range(1, SERIES_TERMS + 1))
            error = np.max(np.abs(series - exact[:, index])) / np.max(np.abs(exact[:, index]))
            if error > SERIES_TOLERANCE:
                raise ModelError(f"jitter of {jitter_s_rms:.3g} s rms is too large for the edge series")


def noise_per_clock_fs(params):
    """Per-clock input sigma whose white spectrum puts noise1_uv_rms into the band."""
    oversampling = params["fs_hz"] / (2 * parameters.BAND_HZ)
    return params["noise1_uv_rms"] * 1e-6 / params["vref_v"] * math.sqrt(oversampling)


def tone_plan(case, fs_hz):
    """Tone amplitude and cycles per clock; a sine for the FFT sits on a coherent bin of its record."""
    if case.kind == "sine":
        record = case.clocks - SETTLE_CLOCKS
        bin_index = spectrum.coherent_bin(case.tone_hz, fs_hz, record)
        return 10 ** (case.dbfs / 20), bin_index / record, bin_index
    if case.kind == "burst" and case.after == "tone":
        return 10 ** (case.dbfs / 20), case.tone_hz / fs_hz, None
    return 0.0, 0.0, None


def write_parameter_text(path, params, terms, case, fs_hz):
    amplitude, cycles, _ = tone_plan(case, fs_hz)
    inputs, minus, plus = parameters.edge_charge_columns(params)
    nonlinearity = params["integrator_nonlinearity"]
    lines = [(f"phi_{i}_{j}", terms["phi"][i, j]) for i in range(4) for j in range(4)]
    columns = ["gamma_input", "gamma_offset", "gamma_dac1", "gamma_dac2", "late_dac1", "late_dac2",
               "charge_step"]
    for k in range(1, SERIES_TERMS + 1):
        columns += [f"series_dac1_{k}", f"series_dac2_{k}"]
    for name in columns:
        lines += [(f"{name}_{row}", terms[name][row]) for row in range(4)]
    lines.append(("q1_offset_v", params["q1_offset_v"]))
    lines += [(f"flash_threshold_{k}", value) for k, value in enumerate(params["flash_thresholds_v"])]
    lines += [("noise_fs_per_clock", noise_per_clock_fs(params)), ("jitter_s_rms", params["jitter_s_rms"]),
              ("noise_seed", case.noise_seed), ("jitter_seed", case.jitter_seed)]
    lines.append(("edge_points", len(inputs)))
    lines += [(f"edge_input_{k}", value) for k, value in enumerate(inputs)]
    lines += [(f"edge_charge_minus_{k}", value) for k, value in enumerate(minus)]
    lines += [(f"edge_charge_plus_{k}", value) for k, value in enumerate(plus)]
    lines.append(("nonlinearity_points", len(nonlinearity["x1_v"])))
    lines += [(f"nonlinearity_x1_{k}", value) for k, value in enumerate(nonlinearity["x1_v"])]
    lines += [(f"nonlinearity_gain_{k}", value) for k, value in enumerate(nonlinearity["gain_rel"])]
    burst = case.kind == "burst"
    lines += [("clocks", case.clocks), ("test_mode", int(case.kind == "test")),
              ("dc_fs", case.level_fs if case.kind in ("dc", "test") else 0.0),
              ("tone_fs", amplitude), ("tone_cycles_per_clock", cycles),
              ("burst_start", BURST_START if burst else 0),
              ("burst_clocks", case.burst_clocks if burst else 0), ("burst_fs", BURST_FS)]
    for name, value in lines:
        if not math.isfinite(float(value)):
            raise ModelError(f"{name} is not finite")
    Path(path).write_text("".join(f"{name} {float(value)!r}\n" for name, value in lines))


# SIMULATOR
def compile_model(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the path")
    binary = Path(work) / "hebquill_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return binary


def read_bitstream(path, clocks=None):
    """Five columns a clock (y1 y2_3 y2_2 y2_1 y2_0) to y1 in +-1 and the DAC2 level."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 5 or not len(table):
        raise ModelError(f"{path} must hold five columns a clock")
    if clocks is not None and len(table) != clocks:
        raise ModelError(f"{path} holds {len(table)} clocks, {clocks} expected")
    if not np.all((table == 0) | (table == 1)):
        raise ModelError(f"{path} holds a bit that is not 0 or 1")
    bits = table.astype(int)
    return 2.0 * bits[:, 0] - 1.0, bitstream.stage2_level(bits[:, 1:])


def simulate(params, case, trim1, trim2, work, binary=None, stream=None):
    """Runs one case; returns y1, y2 and, per clock, x1 and x2 (differential volts) and alpha."""
    case.check()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    binary = binary or compile_model(work)
    terms = loop_terms(params, trim1, trim2)
    parameter_text = work / f"{case.kind}_parameters.txt"
    bits_file = work / f"{case.kind}_bits.txt"
    states_file = work / f"{case.kind}_states.txt"
    write_parameter_text(parameter_text, params, terms, case, params["fs_hz"])
    started = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_text}",
                             f"+bits={bits_file}", f"+states={states_file}"],
                            capture_output=True, text=True)
    wall = time.monotonic() - started
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stderr.upper():
        raise ModelError(f"vvp failed:\n{result.stdout}\n{result.stderr}")
    y1, y2 = read_bitstream(bits_file, case.clocks)
    try:
        states = np.loadtxt(states_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {states_file}: {error}") from error
    if states.shape != (case.clocks, 3) or not np.all(np.isfinite(states)):
        raise ModelError(f"{states_file} is garbled")
    if stream is not None:
        shutil.copyfile(bits_file, stream)
    alpha = params["alpha"] + states[:, 2] * params["fs_hz"]
    return {"y1": y1, "y2": y2, "x1_v": states[:, 0], "x2_v": states[:, 1], "alpha": alpha,
            "wall_s": wall, "clocks": case.clocks}


# FIGURES
def x2_peak(run):
    """x2 peak in DAC2 full-scale units (x2 = 1 is one full DAC2 step) and in volts per side."""
    peak_v = float(np.max(np.abs(run["x2_v"]))) / 2
    return peak_v / synth.X2_UNIT, peak_v


def triangle_running_average(values, taps=bitstream.AVERAGE_TAPS):
    """Triangular average of each window of taps clocks, indexed by the window's first clock."""
    return np.convolve(values, bitstream.triangle_weights(taps)[::-1], mode="valid")


def signal_delay(output, reference, largest=8):
    """Whole clocks by which the output lags the input, by least squares on the second half."""
    half = len(output) // 2
    errors = [np.mean((output[half:] - np.roll(reference, lag)[half:]) ** 2) for lag in range(largest + 1)]
    return int(np.argmin(errors))


def recovery_clocks(output, reference, burst_end, tolerance=RECOVERY_TOLERANCE_FS):
    """Clocks from the burst's end until every later 128-clock triangular average of the error
    is within tolerance; the error is the output less the input delayed by the signal delay."""
    delayed = np.roll(reference, signal_delay(output, reference))
    error = triangle_running_average(output - delayed)
    outside = np.nonzero(np.abs(error[burst_end:]) > tolerance)[0]
    recovered = 0 if not len(outside) else int(outside[-1]) + 1
    if burst_end + recovered + RECOVERY_HOLD_CLOCKS > len(error):
        raise ModelError("the output had not recovered by the end of the case")
    return recovered


def pin_sequence(case, fs_hz):
    amplitude, cycles, _ = tone_plan(case, fs_hz)
    clock = np.arange(case.clocks)
    width = 2 * math.pi * cycles
    tone = np.zeros(case.clocks)
    if cycles:
        tone = amplitude * (np.cos(width * clock) - np.cos(width * (clock + 1))) / width
    if case.kind == "burst":
        tone[BURST_START:BURST_START + case.burst_clocks] = BURST_FS
    return tone


def measure_case(run, case, params, coefficients):
    output = bitstream.cancel(run["y1"], run["y2"], coefficients)
    figures = {}
    if case.kind == "sine":
        _, _, bin_index = tone_plan(case, params["fs_hz"])
        analysis = spectrum.analyse(output[SETTLE_CLOCKS:], params["fs_hz"], parameters.BAND_HZ, bin_index)
        figures.update(sndr_db=analysis["sndr_db"], signal_dbfs=analysis["signal_dbfs"],
                       tone_hz=bin_index * params["fs_hz"] / (case.clocks - SETTLE_CLOCKS))
    elif case.kind == "test":
        figures["idle_dbfs"] = spectrum.inband_noise_dbfs(output[SETTLE_CLOCKS:], params["fs_hz"],
                                                          parameters.BAND_HZ)
    elif case.kind == "dc":
        if case.clocks < bitstream.AVERAGE_TAPS:
            raise ModelError("a DC case needs at least one average's length of clocks")
        (average,) = bitstream.segment_averages(output, 1, start=case.clocks - bitstream.AVERAGE_TAPS,
                                                segment=bitstream.AVERAGE_TAPS)
        figures.update(dc_average_fs=average, dc_error_pct=(average - case.level_fs) * 100)
    else:
        reference = pin_sequence(case, params["fs_hz"])
        figures["burst_recovery_clocks"] = recovery_clocks(output, reference, BURST_START + case.burst_clocks)
        figures["x1_peak_v"] = float(np.max(np.abs(run["x1_v"]))) / 2
    peak_fs, peak_v = x2_peak(run)
    figures.update(x2_peak_fs=peak_fs, x2_peak_v=peak_v)
    return figures


def chosen_trims(params, trim1, trim2):
    if trim1 is not None and trim2 is not None:
        return trim1, trim2
    search = trim.search(params)
    return (search["trim1"] if trim1 is None else trim1,
            search["trim2"] if trim2 is None else trim2)


def with_gain(params, gain_db):
    if gain_db is None:
        return params
    return parameters.validate({**params, "ota1_gain_db": gain_db, "ota2_gain_db": gain_db})


def main():
    parser = argparse.ArgumentParser(description="Runs the real-number model on one case")
    parser.add_argument("parameters", type=Path, help="block-parameter file of one corner")
    parser.add_argument("--case", default="sine", choices=("sine", "test", "dc", "burst"))
    parser.add_argument("--clocks", type=int, default=MAX_CLOCKS)
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--tone-hz", type=float, default=60e3)
    parser.add_argument("--level", type=float, default=None, help="DC input or pin level in full scale")
    parser.add_argument("--burst-clocks", type=int, default=64)
    parser.add_argument("--after", default="zero", choices=("zero", "tone"))
    parser.add_argument("--trim1", type=int)
    parser.add_argument("--trim2", type=int)
    parser.add_argument("--gain-db", type=float, help="both OTAs' DC gain in place of the file's")
    parser.add_argument("--noise-seed", type=int, default=NOISE_SEED)
    parser.add_argument("--jitter-seed", type=int, default=JITTER_SEED)
    parser.add_argument("--stream", type=Path, help="copy of the five-column bit file")
    parser.add_argument("--work", type=Path, help="folder for the model's files")
    args = parser.parse_args()

    level = args.level if args.level is not None else (0.4 if args.case == "test" else 0.0)
    case = Case(kind=args.case, clocks=args.clocks, dbfs=args.dbfs, tone_hz=args.tone_hz, level_fs=level,
                burst_clocks=args.burst_clocks, after=args.after, noise_seed=args.noise_seed,
                jitter_seed=args.jitter_seed)
    params = with_gain(parameters.load(args.parameters), args.gain_db)
    coefficients = bitstream.load_coefficients()
    trim1, trim2 = chosen_trims(params, args.trim1, args.trim2)
    with tempfile.TemporaryDirectory() as scratch:
        work = args.work or Path(scratch)
        run = simulate(params, case, trim1, trim2, work, stream=args.stream)
    print(f"trim1 = {trim1}")
    print(f"trim2 = {trim2}")
    for name, value in measure_case(run, case, params, coefficients).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"clocks = {run['clocks']}")
    print(f"wall_s = {run['wall_s']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, parameters.ParameterError, bitstream.MeasurementError,
            spectrum.SpectrumError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
