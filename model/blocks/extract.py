import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
TOP_NETLIST = ROOT / "circuits" / "hebquill.sp"

CLOCK_HZ = 32e6
TRIM_CODES = 16
X1_POINTS_V = [round(0.1 * k, 1) for k in range(-5, 6)]
SLOPE_WINDOW_V = 0.05
FLASH_SPAN_V = 0.95
FIRST_RAMP_V = 0.72
FULL_RAMP_V = 1.45
STEERING_TRIP_V = 0.3
DECISION_DELAY_S = 12e-9
WINDOW_START_S = 4e-9
LEVEL_WINDOW_S = (24e-9, 30e-9)
BIT_READ_S = 20e-9
WINDOW_MOVE_S = 2e-9

# FIXED DECISION PATTERNS FOR DAC1'S EDGE CHARGE
# One cycle holds every context of previous bit, bit and next bit once, with as many +1 as -1, so
# with the input's DC current taken off at the virtual grounds x1 comes back to where it started.
PATTERN_BITS = (-1, 1, 1, 1, -1, -1, -1, 1)
PATTERN_LEVELS_FS = (-0.4, 0.0, 0.4)
PATTERN_X1_V = (-0.08, 0.1)       # the loop's mean x1 moves from about -80 to +100 mV over the levels
PATTERN_LEAD_CLOCKS = 2           # d1 low, as at the operating point
PATTERN_SEGMENT_CLOCKS = 18       # a clock to move the level and x1, one to settle, the cycle twice
PATTERN_CHANGE_S = 11e-9          # after the DAC edge, before the clock's flat part
PATTERN_PULSE_S = 10e-9
PATTERN_RAMP_S = 1e-9
PATTERN_ALPHA = 0.25              # only for placing x1; the charge is measured against the run's alpha
Q1_FORCE_V = 0.75                 # beyond x1's reach over the cycle, so Q1 decides the pattern

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURE = re.compile(r"^(error|fatal)\b|simulation interrupted|timestep too small|no such vector"
                     r"|cannot open|could not find|unable to find", re.IGNORECASE)


class ExtractionError(RuntimeError):
    pass


# DECKS AND THEIR RUNS
class Deck:
    def __init__(self, name, cells, needs=()):
        self.name = name
        self.cells = cells
        self.needs = needs

    @property
    def path(self):
        return DECKS / f"{self.name}.sp"


DECK_LIST = (
    # In the order they start once what they need has run: the fixed-pattern run is the longest.
    Deck("resistances", ("stage1", "stage2")),
    Deck("capacitance1", ("stage1",)),
    Deck("dac1_pattern", ("stage1", "strongarm", "retimer"), needs=("resistances", "capacitance1")),
    Deck("stage1_loop", ("stage1", "strongarm", "retimer"), needs=("resistances",)),
    Deck("capacitance2", ("stage2",)),
    Deck("flash", ("stage2", "strongarm"), needs=("resistances", "capacitance2")),
    Deck("integrator", ("stage1", "strongarm"), needs=("resistances", "capacitance1")),
    Deck("ota1", ("stage1", "stage2", "strongarm")),
    Deck("ota2", ("stage2", "strongarm")),
    Deck("noise1", ("stage1", "stage2", "strongarm")),
    Deck("jitter", ("retimer",)),
    Deck("q1_threshold", ("strongarm")),
)


def substitute(text, variables):
    """Replaces $NAME with its value; an unknown name is an error, not an empty string."""
    def value(match):
        name = match.group(1)
        if name not in variables:
            raise ExtractionError(f"no value for ${name}")
        return str(variables[name])
    return re.sub(r"\$([A-Z][A-Z0-9_]*)", value, text)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    return figures


def check_log(name, text, returncode):
    if returncode != 0:
        raise ExtractionError(f"{name}: ngspice exited with {returncode}")
    failures = [line.strip() for line in text.splitlines()
                if FAILURE.search(line.strip()) and not line.startswith("OSDI(debug)")]
    if failures:
        raise ExtractionError(f"{name}: {failures[0]}")


def run_deck(deck, folder, variables):
    text = substitute(deck.path.read_text(), variables)
    run_path = folder / f"{deck.name}.sp"
    run_path.write_text(text)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", run_path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ExtractionError(f"{deck.name}: cannot start ngspice: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{deck.name}.log").write_text(log)
    check_log(deck.name, log, result.returncode)
    return read_figures(log), time.monotonic() - started


def require(figures, deck, *names):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None:
            raise ExtractionError(f"{deck} printed no {name}")
        if not math.isfinite(value):
            raise ExtractionError(f"{deck} gave {name} = {value}")
        values.append(value)
    return values if len(values) > 1 else values[0]


def read_table(path, columns):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error
    if table.shape[1] != columns or len(table) < 10 or not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path} is garbled")
    return table


# WAVEFORM MEASUREMENTS
def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def mean_over(t, y, start, stop):
    return integral(t, y, start, stop) / (stop - start)


def flash_thresholds(t, x2, clock, decisions, half):
    """Each comparator's threshold, midway between the highest x2 it called low and the lowest it
    called high, with x2 taken at the sampling edge and the decision read a little later."""
    edges = crossings(t, clock, half, rising=True)
    edges = edges[edges + DECISION_DELAY_S < t[-1]]
    sampled = np.interp(edges, t, x2)
    thresholds = []
    for column in np.asarray(decisions, dtype=float).T:
        high = np.interp(edges + DECISION_DELAY_S, t, column) > half
        if high.all() or not high.any():
            raise ExtractionError("a flash comparator never changed its decision on the ramp")
        thresholds.append((sampled[~high].max() + sampled[high].min()) / 2)
    return sorted(thresholds)


def ramp_slopes(t, x1, points, window=SLOPE_WINDOW_V):
    """Slope of x1 against time near each point, by a straight-line fit over +-window."""
    slopes = []
    for point in points:
        near = np.abs(x1 - point) <= window
        if np.count_nonzero(near) < 5:
            raise ExtractionError(f"the ramp does not reach x1 = {point:+.2f} V")
        slopes.append(np.polyfit(t[near], x1[near], 1)[0])
    return np.array(slopes)


def integrator_gain(t, x1, data, half, points=X1_POINTS_V, settle=10e-9):
    """Slope of x1 at each point over its slope at zero, averaged over the rising and falling ramps
    that follow the two data edges."""
    edges = np.sort(np.concatenate((crossings(t, data, half, rising=True),
                                    crossings(t, data, half, rising=False))))
    if len(edges) != 2:
        raise ExtractionError(f"the integrator run has {len(edges)} data edges, 2 expected")
    ramps = []
    for start, stop in ((edges[0] + settle, edges[1]), (edges[1] + settle, t[-1])):
        inside = (t > start) & (t < stop)
        slopes = ramp_slopes(t[inside], x1[inside], points)
        centre = ramp_slopes(t[inside], x1[inside], [0.0])[0]
        ramps.append(np.abs(slopes / centre))
    return ((ramps[0] + ramps[1]) / 2).tolist()


def dac_edges(t, clock, bit, gate0, gate1, half, period):
    """Per clock: sampling edge, the bit it decided and, where the bit changed, the middle of the
    steering dead time, where one gate has fallen through the trip level and the other not yet
    risen through it."""
    edges = crossings(t, clock, half, rising=True)
    edges = edges[edges + period < t[-1]]
    bits = np.where(np.interp(edges + BIT_READ_S, t, bit) > half, 1, -1)
    middles = np.full(len(edges), np.nan)
    for k, edge in enumerate(edges):
        inside = (t > edge) & (t < edge + period / 2)
        times = []
        for gate in (gate0, gate1):
            times += list(crossings(t[inside], gate[inside], STEERING_TRIP_V, rising=True))
            times += list(crossings(t[inside], gate[inside], STEERING_TRIP_V, rising=False))
        if k == 0:
            continue
        changed = bits[k] != bits[k - 1]
        if changed and len(times) != 2:
            raise ExtractionError(f"clock {k}: {len(times)} steering-gate crossings on a DAC edge")
        if not changed and times:
            raise ExtractionError(f"clock {k}: the steering gates moved with no change of bit")
        if changed:
            middles[k] = sum(times) / 2
    return edges, bits, middles


def edge_alpha(edges, bits, middles, period):
    """Delay from the sampling edge to the middle of the dead time, in clock periods, with the
    rising and falling steps weighted alike whatever their counts."""
    delays = middles - edges
    directions = []
    for direction in (-1, 1):
        chosen = np.isfinite(delays) & (bits == direction)
        if not chosen.any():
            raise ExtractionError(f"no DAC1 step to {direction:+d} in the stage-one run")
        directions.append(float(np.mean(delays[chosen])))
    return sum(directions) / 2 / period


def window_residuals(t, y, edges, alpha, period, clocks, start=WINDOW_START_S):
    """Charge of each clock's window beyond an ideal NRZ step at alpha.

    y is the half-circuit current in the direction of DAC1's +1 level. A clock's window runs one
    period from just after its sampling edge, so it holds the DAC edge and one of every clock-edge
    kick. The ideal is the level before the edge up to alpha and the level after it from there,
    each read where y is flat late in its clock.
    """
    levels = {k: mean_over(t, y, edges[k] + LEVEL_WINDOW_S[0], edges[k] + LEVEL_WINDOW_S[1])
              for k in set(clocks) | {k - 1 for k in clocks}}
    residual = {}
    for k in clocks:
        window = edges[k] + start
        ideal_edge = edges[k] + alpha * period
        if not window < ideal_edge < window + period:
            raise ExtractionError("the ideal DAC edge lies outside its clock's window")
        ideal = levels[k - 1] * (ideal_edge - window) + levels[k] * (window + period - ideal_edge)
        residual[k] = integral(t, y, window, window + period) - ideal
    return residual


def context_charges(t, y, edges, bits, alpha, period, segments, start=WINDOW_START_S):
    """Charge per DAC1 transition after a -1 and after a +1, in each segment of fixed patterns.

    A window holds the DAC edge of its own clock and Q1's kick at the next sampling edge, which
    differs with the next decision, and every clock's kicks differ with the bit that it holds. So
    each transition's residual is compared with the mean residual of the quiet clocks that hold
    the same bit before the same next decision, and the charges of the two next decisions are
    weighted alike. segments lists (first, last) clock indices. Returns, per segment, the mean
    charge after a -1 and after a +1 and the count of each.
    """
    table = []
    for first, last in segments:
        if first < 1 or last + 1 >= len(edges):
            raise ExtractionError("a pattern segment runs outside the simulated clocks")
        clocks = range(first, last + 1)
        residual = window_residuals(t, y, edges, alpha, period, clocks, start)
        context = {k: (int(bits[k - 1]), int(bits[k]), int(bits[k + 1])) for k in clocks}
        row = []
        for previous in (-1, 1):
            bit = -previous
            per_next, count = [], 0
            for following in (-1, 1):
                quiet = [residual[k] for k in clocks if context[k] == (bit, bit, following)]
                moves = [residual[k] for k in clocks if context[k] == (previous, bit, following)]
                if not quiet or not moves:
                    raise ExtractionError(f"a pattern segment lacks the context {previous:+d} {bit:+d} "
                                          f"{following:+d} or its quiet clocks")
                per_next.append(float(np.mean(moves) - np.mean(quiet)))
                count += len(moves)
            row.append((float(np.mean(per_next)), count))
        table.append(row)
    return table


def split_directions(table):
    """The part of each level's charge common to both directions, and the part that changes sign.

    A charge that changes sign with the direction of the step acts as a shift of the edge. Here it
    is the charge that OTA1's input capacitance holds while the virtual ground moves between its
    two slopes, which the state space already carries through the loop crossing, so the model
    gets only the common part, for both previous bits.
    """
    common = [(rise + fall) / 2 for (rise, _), (fall, _) in table]
    reversing = [(fall - rise) / 2 for (rise, _), (fall, _) in table]
    return common, reversing


def pattern_plan(levels=PATTERN_LEVELS_FS, positions=PATTERN_X1_V):
    """The segments in run order, as (input level, x1 position), and every clock's intended bit.

    The positions alternate from level to level, so x1 moves once in two segments.
    """
    order = []
    for index, level in enumerate(levels):
        order += [(level, x1) for x1 in (positions if index % 2 == 0 else positions[::-1])]
    clocks = PATTERN_LEAD_CLOCKS + len(order) * PATTERN_SEGMENT_CLOCKS + 2
    bits = [-1] * PATTERN_LEAD_CLOCKS + [PATTERN_BITS[(k - PATTERN_LEAD_CLOCKS) % len(PATTERN_BITS)]
                                         for k in range(PATTERN_LEAD_CLOCKS, clocks)]
    return order, bits


def pattern_segments(order):
    """(first, last) measured clocks of each segment: all but its first two. The first ends with
    the pulse that moves x1, and the second is the first whose window follows a settled level."""
    starts = [PATTERN_LEAD_CLOCKS + j * PATTERN_SEGMENT_CLOCKS for j in range(len(order))]
    return [(start + 2, start + PATTERN_SEGMENT_CLOCKS - 1) for start in starts]


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def pattern_sources(order, bits, op_level, idle_level, r1, c1, step_v, vref, period):
    """The pattern deck's sources: pins, DC take-off with x1 moves, and Q1's reference pair.

    Levels are in full-scale units of 0.3 V a side. idle_level is the pin level at which a
    balanced pattern and the idle offset cancel, so the take-off is 0.3 (level - idle_level) / R1
    a side. step_v is x1's move in a clock of one DAC1 bit.
    """
    def edge(k):
        return (k + 1) * period                      # rising edges of the deck's clock source

    starts = [PATTERN_LEAD_CLOCKS + j * PATTERN_SEGMENT_CLOCKS for j in range(len(order))]
    segments = pattern_segments(order)
    pin, take = [(0.0, op_level)], [(0.0, 0.0)]
    x1, offset, level_now, take_now, measured = 0.0, 0.0, op_level, 0.0, {}
    # x1 at each sampling edge with the ideal NRZ step at alpha: a +1 bit moves x1 down one step.
    # Until the first change the pins balance a -1 bit.
    for k in range(1, len(bits)):
        balance = -1.0 if k < starts[0] else -PATTERN_CHANGE_S / period if k == starts[0] else 0.0
        x1 += -step_v * (PATTERN_ALPHA * bits[k - 1] + (1 - PATTERN_ALPHA) * bits[k] - balance)
        measured[k + 1] = x1
    for j, ((level, target), start) in enumerate(zip(order, starts)):
        first, last = segments[j]
        mean = float(np.mean([measured[k] for k in range(first, last + 2)])) + offset
        move = target - mean
        offset += move
        change = edge(start) + PATTERN_CHANGE_S
        current = 0.3 * (level - idle_level) / r1
        pulse = c1 * move / 2 / PATTERN_PULSE_S    # into the +side's virtual ground raises x1
        pin += [(change, level_now), (change + PATTERN_RAMP_S, level)]
        take += [(change, take_now), (change + PATTERN_RAMP_S, current - pulse),
                 (change + PATTERN_PULSE_S, current - pulse),
                 (change + PATTERN_PULSE_S + PATTERN_RAMP_S, current)]
        level_now, take_now = level, current
    refs = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        change = edge(k) - period / 2 + 2e-9             # in the comparators' reset phase
        refs += [(change, bits[k - 1]), (change + PATTERN_RAMP_S, bits[k])]
    half = Q1_FORCE_V / 2
    return "\n".join([
        "* Written by model/blocks/extract.py for model/blocks/dac1_pattern.sp; do not edit",
        f"* segments (input level in full scale, x1 target in V): {order}",
        f"vinp vinp 0 pwl({pwl((t, 0.3 + 0.3 * v) for t, v in pin)})",
        f"vinn vinn 0 pwl({pwl((t, 0.3 - 0.3 * v) for t, v in pin)})",
        f"itakep xs1.sp 0 pwl({pwl(take)})",
        f"itaken 0 xs1.sn pwl({pwl(take)})",
        f"vq1refp q1refp 0 pwl({pwl((t, vref - half * b) for t, b in refs)})",
        f"vq1refn q1refn 0 pwl({pwl((t, vref + half * b) for t, b in refs)})",
        ""])


# CONTEXT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractionError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def cell_view(netlist_text, cell):
    if re.search(rf"^\*\s*{re.escape(cell)}, extracted", netlist_text, re.MULTILINE):
        return "extracted"
    return "schematic"


def flash_ladder(folder):
    lines = [line for line in TOP_NETLIST.read_text().splitlines() if re.match(r"x(l|cr)\d+\s", line)]
    if len(lines) != 10:
        raise ExtractionError(f"found {len(lines)} of the flash ladder's 10 elements in {TOP_NETLIST}")
    path = folder / "flash_ladder.sp"
    path.write_text("\n".join([".subckt flash_ladder ref1 ref2 ref3 ref4 vref vdd vss", *lines,
                               ".ends flash_ladder", ""]))
    return path


# EXTRACTION
def simulate(folder, env, jobs):
    """Runs every deck, each once the decks it needs have finished; returns figures and seconds."""
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    gate = "xs1.xdac_g{}" if cell_view(netlist_text, "stage1") == "extracted" else "xs1.xdac.g{}"
    variables = {"SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                 "ROOT": str(ROOT), "FLASH_LADDER": str(flash_ladder(folder)),
                 "DAC1_GATE0": gate.format(0), "DAC1_GATE1": gate.format(1)}
    figures, seconds, pending = {}, {}, list(DECK_LIST)

    def balance(bit):
        # Pin level, in full-scale units, at which a static DAC1 bit and the idle offset cancel
        r1, rd1, roff = (figures["resistances"][key] for key in ("r1_ohm", "rd1_ohm", "roff_ohm"))
        return bit * r1 / rd1 - r1 / roff

    def derived(deck):
        if deck.name == "stage1_loop":
            return {"OP_LEVEL": balance(-1)}
        if deck.name == "dac1_pattern":
            r1, rd1 = figures["resistances"]["r1_ohm"], figures["resistances"]["rd1_ohm"]
            c1, vref = figures["capacitance1"]["c1_code_8"], float(env["SIGNOFF_VREF"])
            period = 1 / CLOCK_HZ
            step = 2 * (vref / 2) / rd1 * period / c1
            order, bits = pattern_plan()
            path = folder / "dac1_pattern_sources.sp"
            path.write_text(pattern_sources(order, bits, balance(-1), balance(0), r1, c1, step, vref, period))
            return {"PATTERN": str(path), "STOP_TIME": f"{(len(bits) + 0.2) * period:.6e}"}
        if deck.name == "flash":
            r12, c2 = figures["resistances"]["r12_ohm"], figures["capacitance2"]["c2_code_8"]
            clocks = float(re.search(r"\.param clocks = (\d+)", deck.path.read_text()).group(1))
            return {"FLASH_PIN_STEP": FLASH_SPAN_V * r12 * c2 * CLOCK_HZ / (2 * clocks)}
        if deck.name == "integrator":
            rd1, c1 = figures["resistances"]["rd1_ohm"], figures["capacitance1"]["c1_code_8"]
            slope = float(env["SIGNOFF_VREF"]) / (rd1 * c1)
            return {"OP_LEVEL": balance(1), "FIRST_RAMP": FIRST_RAMP_V / slope,
                    "FULL_RAMP": FULL_RAMP_V / slope}
        return {}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        while pending or running:
            ready = [deck for deck in pending if all(name in figures for name in deck.needs)]
            for deck in ready[: jobs - len(running)]:
                pending.remove(deck)
                running[pool.submit(run_deck, deck, folder, variables | derived(deck))] = deck.name
            if not running:
                raise ExtractionError("a deck needs one that never ran")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                figures[name], seconds[name] = future.result()
    return figures, seconds, netlist_text


def assemble(figures, folder, env, netlist_text, bench):
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    period = 1 / CLOCK_HZ
    half = vdd / 2
    params = {"corner": env["SIGNOFF_CORNER"], "fs_hz": CLOCK_HZ, "vref_v": vref}
    source = {"corner": "SIGNOFF_CORNER", "fs_hz": "the clock of every deck", "vref_v": "SIGNOFF_VREF"}

    def origin(deck_name):
        deck = next(deck for deck in DECK_LIST if deck.name == deck_name)
        views = ", ".join(f"{cell} {cell_view(netlist_text, cell)}" for cell in deck.cells)
        sample = f", mismatch seed {env['SIGNOFF_SEED']}" if env["SIGNOFF_SEED"] else ""
        return f"{bench}: model/blocks/{deck_name}.sp at {env['SIGNOFF_CORNER']}{sample} ({views})"

    resistances = figures["resistances"]
    for key in ("r1_ohm", "rd1_ohm", "roff_ohm", "r12_ohm", "rcm_ohm", "rd2_ohm"):
        params[key] = require(resistances, "resistances", key)
        source[key] = origin("resistances")
    for stage in (1, 2):
        deck = f"capacitance{stage}"
        params[f"c{stage}_f"] = [require(figures[deck], deck, f"c{stage}_code_{code}")
                                 for code in range(TRIM_CODES)]
        source[f"c{stage}_f"] = origin(deck)
    for stage in (1, 2):
        deck = f"ota{stage}"
        for key in (f"ota{stage}_gain_db", f"ota{stage}_ugf_hz"):
            params[key] = require(figures[deck], deck, key)
            source[key] = origin(deck)
    params["noise1_uv_rms"] = require(figures["noise1"], "noise1", "noise1_uv_rms")
    source["noise1_uv_rms"] = origin("noise1") + ", estimate from .noise, 100 Hz to 250 kHz"
    params["jitter_s_rms"] = require(figures["jitter"], "jitter", "jitter_s_rms")
    source["jitter_s_rms"] = origin("jitter") + ", estimate from .noise, 100 Hz to 10 GHz"

    misses, offset = require(figures["q1_threshold"], "q1_threshold", "q1_bracket_misses", "q1_offset_v")
    if misses:
        raise ExtractionError("Q1's threshold lies outside its +-40 mV bracket")
    params["q1_offset_v"] = offset
    source["q1_offset_v"] = origin("q1_threshold") + ", bisection"

    flash = read_table(folder / "flash.dat", 7)
    params["flash_thresholds_v"] = flash_thresholds(flash[:, 0], flash[:, 1], flash[:, 2], flash[:, 3:7],
                                                    half)
    source["flash_thresholds_v"] = origin("flash") + ", x2 ramp through stage two"

    ramp = read_table(folder / "integrator.dat", 3)
    params["integrator_nonlinearity"] = {
        "x1_v": X1_POINTS_V, "gain_rel": integrator_gain(ramp[:, 0], ramp[:, 1], ramp[:, 2], half)}
    source["integrator_nonlinearity"] = origin("integrator") + ", slope of x1 at the zero-input DAC1 current"

    t, clock, bit, gate0, gate1 = read_table(folder / "stage1_loop.dat", 5).T
    edges, bits, middles = dac_edges(t, clock, bit, gate0, gate1, half, period)
    params["alpha"] = edge_alpha(edges, bits, middles, period)
    source["alpha"] = origin("stage1_loop") + ", sampling clock edge to the middle of the steering dead time"

    pattern = pattern_figures(read_table(folder / "dac1_pattern.dat", 11), params, half, period)
    levels = list(PATTERN_LEVELS_FS)
    common = [float(np.mean([pattern["common"][j] for j, (level, _) in enumerate(pattern["order"])
                             if level == wanted])) for wanted in levels]
    params["dac1_edge_charge"] = {"input_fs": levels, "previous_bit": [-1, 1],
                                  "charge_c": [[charge, charge] for charge in common]}
    source["dac1_edge_charge"] = (
        origin("dac1_pattern") + ", charge per transition against an NRZ step at alpha on fixed decision "
        "patterns, each transition against the quiet clocks of the same bit and next decision; the part "
        f"common to both directions, mean of x1 at {list(PATTERN_X1_V)} V; transitions after -1 and +1 "
        f"per segment {pattern['counts']}; the part that changes sign, left out, "
        f"{[f'{value:.3e}' for value in pattern['reversing']]} C")
    params["source"] = source
    diagnostics = {name: value for name, value in figures["jitter"].items() if name.startswith("section")}
    diagnostics.update(ota1_pm_deg=figures["ota1"]["ota1_pm_deg"], ota2_pm_deg=figures["ota2"]["ota2_pm_deg"],
                       c1_code8_f=params["c1_f"][8], c2_code8_f=params["c2_f"][8],
                       dac1_edge_reversing_c=float(np.mean(pattern["reversing"])))
    diagnostics.update(pattern["figures"])
    return params, diagnostics


def pattern_figures(wave, params, half, period):
    """The fixed-pattern run's edge charge per segment, with x1's place, and the charge's move when
    the window starts 2 ns earlier or later."""
    t, clock, bit, gate0, gate1, current_p, current_n, ground_p, ground_n, x1p, x1n = wave.T
    edges, bits, middles = dac_edges(t, clock, bit, gate0, gate1, half, period)
    order, planned = pattern_plan()
    if len(edges) < len(planned) - 1:
        raise ExtractionError(f"the pattern run holds {len(edges)} clocks, {len(planned) - 1} planned")
    wrong = [k for k in range(min(len(edges), len(planned))) if bits[k] != planned[k]]
    if wrong:
        raise ExtractionError(f"DAC1 left the pattern at clock {wrong[0]} (Q1 or the retimer)")
    alpha = params["alpha"]
    conductance = 1 / params["r1_ohm"] + 1 / params["rd1_ohm"] + 1 / params["roff_ohm"]
    # Capacitor current plus the current that the virtual ground's own error draws through the loop
    # resistors, which the state space carries itself. The sn-side capacitor's current arrives at
    # cfp, and a +1 bit steers DAC1 current into sn.
    drive = ((current_p - current_n) + conductance * (ground_n - ground_p)) / 2
    segments = pattern_segments(order)
    tables = {start: context_charges(t, drive, edges, bits, alpha, period, segments, start)
              for start in (WINDOW_START_S - WINDOW_MOVE_S, WINDOW_START_S, WINDOW_START_S + WINDOW_MOVE_S)}
    common, reversing = split_directions(tables[WINDOW_START_S])
    figures = {}
    for j, ((level, target), (first, last)) in enumerate(zip(order, segments)):
        inside = (t > edges[first]) & (t < edges[last + 1])
        x1 = float(np.mean((x1p - x1n)[inside]))
        name = f"level{j // 2}_x1{'low' if target < 0 else 'high'}"
        figures[f"pattern_{name}_x1_v"] = x1
        figures[f"pattern_{name}_common_c"] = common[j]
    moves = [max(abs(a - b) for a, b in zip(split_directions(tables[start])[0], common))
             for start in tables if start != WINDOW_START_S]
    figures["pattern_common_spread_c"] = max(common) - min(common)
    figures["pattern_window_move_c"] = max(moves)
    figures["pattern_alpha"] = edge_alpha(edges, bits, middles, period)
    counts = [[count for _, count in row] for row in tables[WINDOW_START_S]]
    return {"order": order, "common": common, "reversing": reversing, "counts": counts, "figures": figures}


def check_finite(value, name):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{name}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            check_finite(item, f"{name}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise ExtractionError(f"{name} is not finite")


def main():
    parser = argparse.ArgumentParser(description="Block simulations at one corner for the real-number model")
    parser.add_argument("output", nargs="?", type=Path, help="default: $SIGNOFF_DIR/block_parameters.json")
    parser.add_argument("--bench", default="model", help="bench name written into each source")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        started = time.monotonic()
        figures, seconds, netlist_text = simulate(folder, env, max(1, args.jobs))
        params, diagnostics = assemble(figures, folder, env, netlist_text, args.bench)
        check_finite(params, "block parameters")
    except ExtractionError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    output = args.output or folder / "block_parameters.json"
    output.write_text(json.dumps(params, indent=2) + "\n")

    for key, value in params.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    for name, value in diagnostics.items():
        print(f"{name} = {value:.6g}")
    for level, row in zip(params["dac1_edge_charge"]["input_fs"], params["dac1_edge_charge"]["charge_c"]):
        sign = "minus" if level < 0 else "plus" if level > 0 else "zero"
        print(f"dac1_edge_charge_{sign}_c = {row[0]:.6g}")
    for name, deck_seconds in sorted(seconds.items()):
        print(f"{name}_wall_s = {deck_seconds:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks_wall_s = {time.monotonic() - started:.1f}")
    print(f"blocks_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"simulations = {len(seconds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
