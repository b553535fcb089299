import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402
from synth import synthesize as synth  # noqa: E402

MIDDLE_CODE = 8


# INTEGRATOR GAIN PER CLOCK
def stage_gains(params, trim1, trim2):
    """k1 and k2 as the synthesis centres them: N1(1) and N2(1) of the sampled DAC pulse responses,
    with each OTA's unity-gain frequency and no DC-gain leak, which no trim code can correct."""
    a, b = parameters.state_space(params, trim1, trim2, finite_gain=False)
    n1, _, n2 = synth.loop_polynomials(a, b[:, :3], parameters.output_matrix(), params["alpha"],
                                       1 / params["fs_hz"])
    return float(np.sum(n1)), float(np.sum(n2))


def design_targets(path=synth.COEFFICIENT_FILE):
    try:
        design = json.loads(Path(path).read_text())["design"]
        return float(design["k1"]), float(design["k2"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise parameters.ParameterError(f"cannot read the design gains from {path}: {error}") from error


def closest(gains, target):
    """The code whose gain is nearest the target, and its relative error."""
    errors = [gain / target - 1 for gain in gains]
    code = min(range(len(gains)), key=lambda index: (abs(errors[index]), index))
    return code, errors[code]


# SEARCH
def search(params, targets=None):
    k1_target, k2_target = targets or design_targets()
    codes = range(parameters.TRIM_CODES)
    k1 = [stage_gains(params, code, MIDDLE_CODE)[0] for code in codes]
    k2 = [stage_gains(params, MIDDLE_CODE, code)[1] for code in codes]
    trim1, error1 = closest(k1, k1_target)
    trim2, error2 = closest(k2, k2_target)
    return {"trim1": trim1, "trim2": trim2, "trim1_error_pct": 100 * error1, "trim2_error_pct": 100 * error2,
            "k1": k1[trim1], "k2": k2[trim2]}


def main():
    parser = argparse.ArgumentParser(description="Trim codes that bring k1 and k2 nearest the design")
    parser.add_argument("parameters", type=Path, help="block-parameter file of one corner")
    args = parser.parse_args()
    result = search(parameters.load(args.parameters))
    for name in ("trim1", "trim2"):
        print(f"{name} = {result[name]}")
    for name in ("trim1_error_pct", "trim2_error_pct", "k1", "k2"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except parameters.ParameterError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
