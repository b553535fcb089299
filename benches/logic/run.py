import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import fixed_point  # noqa: E402
from measure.bitstream import MeasurementError  # noqa: E402

import make_stream  # noqa: E402

BENCH_DIR = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / "hebquill_dsp.sv"]
TEST_BLOCK = 1024             # clocks between test-mode changes
REPORTED_MISMATCHES = 10
MODEL_CLOCKS = 8192


class SimulationError(RuntimeError):
    pass


def simulate(bench, name, folder, plusargs=(), accept=None):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary), str(bench)]
    command += [str(path) for path in RTL]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench.name}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and not (accept and accept(result.stdout)):
        raise SimulationError(f"vvp failed on {bench.name}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


# SELF-CHECKING BENCH
def read_words(path, clocks):
    """One line a clock: dout in decimal, y1_raw, y2_raw in binary; an unknown value stays a string."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if len(lines) != clocks:
        raise SimulationError(f"{path} holds {len(lines)} words for {clocks} clocks")
    words = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"{path}:{number}: expected dout y1_raw y2_raw, got '{line}'")
        values = []
        for field, base in zip(fields, (10, 2, 2)):
            try:
                values.append(int(field, base))
            except ValueError:
                values.append(field)
        words.append(tuple(values))
    return words


def run_stream(stream, folder):
    rows = fixed_point.read_stream(stream)
    taps = fixed_point.load_taps()
    test = [(n // TEST_BLOCK) % 2 for n in range(len(rows))]
    expected = fixed_point.expected_outputs(rows, test, taps)

    memory = folder / "stream.mem"
    memory.write_text("".join("".join(str(bit) for bit in row) + "\n" for row in rows))
    words_file = folder / "words.txt"
    simulate(BENCH_DIR / "logic_bench.sv", "logic_bench", folder,
             [f"+stream={memory}", f"+words={words_file}", f"+clocks={len(rows)}", f"+test_block={TEST_BLOCK}"])
    words = read_words(words_file, len(rows))

    mismatches = [n for n in range(len(rows)) if words[n] != expected[n]]
    for n in mismatches[:REPORTED_MISMATCHES]:
        print(f"clock {n}: got {words[n]}, expected {expected[n]}", file=sys.stderr)
    return len(rows), len(mismatches)


# RESET TEST
def run_reset(folder):
    def counted(stdout):
        return re.search(r"^unknowns = \d+$", stdout, re.MULTILINE) is not None

    stdout = simulate(BENCH_DIR / "reset_bench.sv", "reset_bench", folder, accept=counted)
    match = re.search(r"^unknowns = (\d+)$", stdout, re.MULTILINE)
    if not match:
        raise SimulationError("the reset test printed no count of unknowns")
    return int(match.group(1))


def model_stream(parameters, folder):
    """The real-number model's bits for a -6 dBFS tone, the stream the logic meets in use."""
    stream = folder / "model_stream.txt"
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), str(parameters), "--case", "sine",
               "--dbfs", "-6", "--clocks", str(MODEL_CLOCKS), "--stream", str(stream),
               "--work", str(folder / "model")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the model failed:\n{result.stderr[-2000:]}")
    return stream


def main():
    parser = argparse.ArgumentParser(description="Icarus benches of hebquill_dsp")
    parser.add_argument("--stream", type=Path, action="append", default=[],
                        help="five-column bitstream, one clock a line (repeatable)")
    parser.add_argument("--model", type=Path, help="block-parameter file: also check the model's "
                        "bits for a -6 dBFS tone")
    parser.add_argument("--seeded", action="store_true",
                        help="also check the seeded stream of make_stream.py (the default with no stream)")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        streams = list(args.stream)
        if args.model:
            streams.append(model_stream(args.model, folder))
        if args.seeded or not streams:
            seeded = folder / "stream.txt"
            make_stream.write_stream(make_stream.random_stream(), seeded)
            streams.append(seeded)
        clocks = failures = 0
        for index, stream in enumerate(streams):
            run_folder = folder / f"stream_{index}"
            run_folder.mkdir(exist_ok=True)
            counted, missed = run_stream(stream, run_folder)
            print(f"{stream.name}: {counted} clocks, {missed} words wrong", file=sys.stderr)
            clocks += counted
            failures += missed
        unknowns = run_reset(folder)
    except (MeasurementError, SimulationError) as error:
        sys.exit(f"logic bench: {error}")

    print(f"clocks = {clocks}")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    main()
