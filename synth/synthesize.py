import argparse
import json
import math
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENT_FILE = ROOT / "synth" / "loop_coefficients.json"
VALUES_FILE = ROOT / "circuits" / "loop_values.sp"

CLOCK_HZ = 32e6
VREF = 0.6
HALF_SWING = VREF / 2                # full scale per side, inputs and DAC heads
X1_UNIT = 0.3                        # x1 per side for one full-scale unit
X2_UNIT = 0.1                        # x2 per side for one full-scale unit, small for OTA2's swing

# rppd at w = 1 um, fitted to ngspice at tt: R = slope * l + heads
RPPD_OHM_PER_UM = 257.0
RPPD_HEADS_OHM = 64.0

# R1 and Rd1 are strings of one unit, so their ratio is a ratio of counts
R1_UNITS = 20


@dataclass
class Design:
    k1: float = 0.4
    c: float = 0.5
    k2: float = 1.0
    alpha: float = 0.25
    r1: float = 20e3
    dac_ratio: float = 0.95          # Rd1 / R1, DAC1 5% stronger than the input path
    offset_ratio: float = 40.0       # Roff / R1
    c2: float = 1.0e-12
    ugf1_hz: float = 45e6             # loop crossing of ota1_loop near mid trim, tt
    ugf2_hz: float = 37e6             # loop crossing of ota2_loop near mid trim, tt
    gain1: float = math.inf           # leak is the model's, the FIR cancellation assumes none
    gain2: float = math.inf
    levels2: int = 5

    @property
    def period(self):
        return 1 / CLOCK_HZ

    @property
    def k12(self):
        return self.c * self.k2 / self.k1

    @property
    def rd1(self):
        return self.dac_ratio * self.r1

    @property
    def roff(self):
        return self.offset_ratio * self.r1


# MATRIX EXPONENTIAL
def expm(matrix):
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_matrices(a, b, dt):
    n, m = b.shape
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n] = a
    augmented[:n, n:] = b
    full = expm(augmented * dt)
    return full[:n, :n], full[:n, n:]


# COMPONENT VALUES
def components(design, c1=None, c2=None):
    period = design.period
    if c1 is None:
        c1 = period / (design.k1 * design.rd1)
    if c2 is None:
        c2 = design.c2
    # x2 per clock from x1 and from DAC2, in full-scale units of each
    r12 = period * X1_UNIT / (design.k12 * X2_UNIT * c2)
    rd2 = period * 4 * HALF_SWING / (design.k2 * X2_UNIT * c2)
    return {"r1": design.r1, "rd1": design.rd1, "roff": design.roff, "c1": c1,
            "r12": r12, "rcm": r12, "rd2": rd2, "c2": c2}


# HALF-CIRCUIT STATE SPACE
def state_space(design, values, finite=True):
    """States: per stage the capacitor voltage q and the OTA output o.

    Inputs: u (full scale), DAC1 level, DAC2 level, each in full-scale units.
    Outputs: x1 and x2 in full-scale units.
    """
    g1 = {"input": 1 / values["r1"], "dac": 1 / values["rd1"]}
    g1_total = g1["input"] + g1["dac"] + 1 / values["roff"]
    g2 = {"inter": 1 / values["r12"], "dac": 4 / values["rd2"]}
    g2_total = g2["inter"] + 1 / values["rcm"] + g2["dac"]
    c1, c2 = values["c1"], values["c2"]
    w1 = 2 * math.pi * design.ugf1_hz
    w2 = 2 * math.pi * design.ugf2_hz

    a = np.zeros((4, 4))
    b = np.zeros((4, 3))
    # stage one: C q1' = -(sum G V) + G_total (o1 - q1)
    a[0, 0] = -g1_total / c1
    a[0, 1] = g1_total / c1
    b[0, 0] = -g1["input"] * HALF_SWING / c1
    b[0, 1] = g1["dac"] * HALF_SWING / c1
    # stage two is driven by -o1, the other output of stage one
    a[2, 2] = -g2_total / c2
    a[2, 3] = g2_total / c2
    a[2, 1] = g2["inter"] / c2
    b[2, 2] = g2["dac"] * HALF_SWING / c2
    if finite:
        # OTA as a GBW integrator with a finite DC gain: o' = -w (o - q) - (w / A) o
        a[1, 0] = w1
        a[1, 1] = -w1 - w1 / design.gain1
        a[3, 2] = w2
        a[3, 3] = -w2 - w2 / design.gain2
    else:
        # ideal OTA: the output follows the capacitor, o = q
        a[1, :] = a[0, :]
        b[1, :] = b[0, :]
        a[3, :] = a[2, :]
        b[3, :] = b[2, :]
    c = np.zeros((2, 4))
    c[0, 1] = -1 / X1_UNIT
    c[1, 3] = -1 / X2_UNIT
    return a, b, c


def ideal_state_space(k1, k12, k2):
    """Normalised integrators x1' = k1 (u - v1), x2' = k12 x1 - k2 v2, time in clocks."""
    a = np.array([[0.0, 0.0], [k12, 0.0]])
    b = np.array([[k1, -k1, 0.0], [0.0, 0.0, -k2]])
    c = np.eye(2)
    return a, b, c


# SAMPLED PULSE RESPONSES
def pulse_response(a, b, c, source, alpha, period, clocks):
    """Outputs at t = nT for a unit NRZ pulse from alpha*T to (1 + alpha)*T."""
    size = a.shape[0]
    phase_a = step_matrices(a, b, alpha * period)
    phase_b = step_matrices(a, b, (1 - alpha) * period)
    unit = np.zeros(b.shape[1])
    state = np.zeros(size)
    samples = [c @ state]
    for n in range(clocks):
        level_a = unit.copy()
        level_b = unit.copy()
        if n == 0:
            level_b[source] = 1.0
        if n == 1:
            level_a[source] = 1.0
        state = phase_a[0] @ state + phase_a[1] @ level_a
        state = phase_b[0] @ state + phase_b[1] @ level_b
        samples.append(c @ state)
    return np.array(samples)


def difference(sequence, order):
    result = np.asarray(sequence, dtype=float)
    for _ in range(order):
        result = result - np.concatenate(([0.0], result[:-1]))
    return result


def trim_tail(taps, tolerance=1e-7):
    taps = np.asarray(taps, dtype=float)
    keep = np.nonzero(np.abs(taps) > tolerance)[0]
    return taps[: keep[-1] + 1] if len(keep) else taps[:1]


def loop_polynomials(a, b, c, alpha, period, clocks=24):
    """N1, N21 and N2 as tap lists in z^-1, with L1 = N1/(1-z^-1) and so on."""
    dac1 = pulse_response(a, b, c, 1, alpha, period, clocks)
    dac2 = pulse_response(a, b, c, 2, alpha, period, clocks)
    # the DACs subtract, so the loop filters are the negated responses
    n1 = trim_tail(difference(-dac1[:, 0], 1))
    n21 = trim_tail(difference(-dac1[:, 1], 2))
    n2 = trim_tail(difference(-dac2[:, 1], 1))
    return n1, n21, n2


def cancellation_filters(n21, n2):
    """H1 = g N21 and H2 = g (1 - z^-1)((1 - z^-1) + N2), g = 1 / N21(1)."""
    gain = 1.0 / float(np.sum(n21))
    first = np.array([1.0, -1.0])
    inner = np.zeros(max(2, len(n2)))
    inner[:2] += first
    inner[: len(n2)] += n2
    h1 = gain * np.asarray(n21)
    h2 = gain * np.convolve(first, inner)
    return gain, h1, h2


# TRIM CENTRING
def centre_capacitors(design):
    """Scale C1 and C2 so that the finite-bandwidth loop has the ideal N1(1) and N21(1) gains."""
    values = components(design)
    ideal = dict(values)
    for _ in range(6):
        a, b, c = state_space(design, values)
        n1, n21, n2 = loop_polynomials(a, b, c, design.alpha, design.period)
        values["c1"] *= float(np.sum(n1)) / design.k1
        values["c2"] *= float(np.sum(n2)) / design.k2
    shift = {"c1": values["c1"] / ideal["c1"] - 1, "c2": values["c2"] / ideal["c2"] - 1}
    return values, shift


# OUTPUT FILES
def rppd_length_um(ohms):
    return (ohms - RPPD_HEADS_OHM) / RPPD_OHM_PER_UM


def synthesize(design):
    values, shift = centre_capacitors(design)
    a, b, c = state_space(design, values)
    n1, n21, n2 = loop_polynomials(a, b, c, design.alpha, design.period)
    gain, h1, h2 = cancellation_filters(n21, n2)
    input_gain = values["rd1"] / values["r1"]          # stage-one input in DAC units per full scale
    offset = values["rd1"] / values["roff"]            # idle offset in DAC units
    return {
        "design": asdict(design),
        "values": values,
        "capacitor_shift_for_bandwidth": shift,
        "n1": n1.tolist(),
        "n21": n21.tolist(),
        "n2": n2.tolist(),
        "g": gain,
        "h1": h1.tolist(),
        "h2": h2.tolist(),
        "stage2_levels": [-1.0, -0.5, 0.0, 0.5, 1.0],
        "input_gain": input_gain,
        "offset": offset,
    }


def write_outputs(result):
    banner = "generated by synth/synthesize.py from its Design defaults; do not edit"
    with open(COEFFICIENT_FILE, "w") as handle:
        json.dump({"note": banner, **result}, handle, indent=2)
        handle.write("\n")
    values = result["values"]
    rd1_units = values["rd1"] / values["r1"] * R1_UNITS
    if abs(rd1_units - 19) > 1e-9:
        raise SystemExit(f"Rd1 is {rd1_units:.3f} units, but stage one draws it as 19")
    switch_dac1 = 8.0
    lines = [
        f"* Loop component values, {banner}",
        f".param unit1_l = {rppd_length_um(values['r1'] / R1_UNITS):.3f}u",
        f".param roff_l = {rppd_length_um(values['roff']):.1f}u",
        f".param c1_mid = {values['c1'] * 1e12:.4f}p",
        f".param r12_l = {rppd_length_um(values['r12']):.2f}u",
        f".param rd2_l = {rppd_length_um(values['rd2']):.2f}u",
        f".param c2_mid = {values['c2'] * 1e12:.4f}p",
        f".param sw1_dac = {switch_dac1:.2f}u",
        f".param sw1_in = {switch_dac1 * values['rd1'] / values['r1']:.2f}u",
        f".param sw2_dac = {max(1.0, switch_dac1 * values['rd1'] / values['rd2']):.2f}u",
    ]
    VALUES_FILE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Continuous-time synthesis of the 1-1 cascade")
    parser.add_argument("--check", action="store_true", help="fail if the committed files differ")
    args = parser.parse_args()
    result = synthesize(Design())
    if args.check:
        committed = json.loads(COEFFICIENT_FILE.read_text())
        for key in ("h1", "h2", "g", "input_gain", "offset"):
            if not np.allclose(committed[key], result[key], rtol=1e-9, atol=1e-12):
                raise SystemExit(f"synth/loop_coefficients.json is stale at {key}")
        return
    write_outputs(result)
    print(json.dumps({k: result[k] for k in ("g", "h1", "h2", "input_gain", "offset")}, indent=1))
    print("values:", {k: f"{v:.4g}" for k, v in result["values"].items()})
    print("shift:", result["capacitor_shift_for_bandwidth"])


if __name__ == "__main__":
    main()
