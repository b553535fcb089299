import argparse
import csv
import fnmatch
import importlib.util
import io
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bitstream, spectrum  # noqa: E402
from model import parameters, run_model  # noqa: E402

DOC = ROOT / "doc"
DEFAULT_OUTPUT = ROOT / "build" / "signoff" / "hebquill"
DEFAULT_CONFIG = ROOT / "signoff" / "hebquill.toml"
DEFAULT_PENDING = ROOT / "signoff" / "pending"
DEFAULT_MODEL = ROOT / "model" / "nominal.json"
INTRO = DOC / "datasheet_intro.md"
DATASHEET = DOC / "datasheet.md"
LAYOUT_PLOT = DOC / "stage1_layout.png"
PLOT_BYTES = 60_000

# Figures read back from the benches' own logs must agree with what the plots are drawn from
PM_TOLERANCE_DEG = 0.5
DC_TOLERANCE_PCT = 1e-3
# ngspice integrates each noise source on its own between the sweep's points, which on noise1's
# 20 points a decade reads about 5% above the integral of the summed density.
NOISE_TOLERANCE = 0.02

LOOP_POINT = "tt_temp_27"
MODULATOR_POINT = "tt"
NOISE_CORNER = "tt"
LOOP_FILE = "ota1_loop_dm.txt"
LOOP_CM_FILE = "ota1_loop_cm.txt"
NOISE_FILE = "noise1_density.txt"
CAPTURE_FILE = "capture.txt"
MAIN_DBFS = -6.0
TONE_HZ = 60e3
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -4, -2, -1, 0)
COMMAND_KINDS = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}
ABSENT = "in none of the runs given"
README_BEGIN = "<!-- results: doc/make_datasheet.py -->"
README_END = "<!-- end of results -->"


class DatasheetError(RuntimeError):
    pass


# CONFIGURATION
@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return self.about or self.name

    def margin(self, value):
        sides = [value - self.minimum] if self.minimum is not None else []
        sides += [self.maximum - value] if self.maximum is not None else []
        if not sides:
            raise DatasheetError(f"row {self.name} has no limit")
        return min(sides)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


@dataclass
class Config:
    name: str
    rows: list
    corners: list
    benches: dict


def read_toml(path, seen=()):
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    merged = {"spec": [], "corner": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in read_toml(ROOT / include, (*seen, path)).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def load_config(path):
    data = read_toml(path)
    corners = data["corner"]
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"), corners[0]["name"])
    rows = []
    for entry in data["spec"]:
        if entry.get("samples"):
            wanted = entry.get("corners", [typical])
        else:
            wanted = entry.get("corners", [corner["name"] for corner in corners])
        rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False), list(wanted)))
    labels = [row.label for row in rows]
    if twice := sorted({label for label in labels if labels.count(label) > 1}):
        raise DatasheetError(f"rows share a description, so the table can't tell them apart: {twice}")
    return Config(path.stem, rows, corners, {bench["name"]: bench for bench in data["bench"]})


def stretch_beside_goals(rows):
    """Each stretch row follows the binding row of the same figure."""
    binding = [row for row in rows if not row.stretch]
    ordered = []
    for row in binding:
        ordered.append(row)
        ordered += [other for other in rows if other.stretch and other.figure == row.figure and other not in ordered]
    return ordered + [row for row in rows if row.stretch and row not in ordered]


def read_pending(path):
    reasons = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the pending list {path}: {error}") from error
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons.append((key, reason.strip()))
    return reasons


def pending_reason(reasons, config, row):
    key = f"{config.name}:spec:{row.name}"
    return next((reason for pattern, reason in reasons if fnmatch.fnmatchcase(key, pattern)), None)


# SIGN-OFF OUTPUT
@dataclass
class Value:
    corner: str
    condition: str
    value: float
    folder: Path
    netlist: str


@dataclass
class Listing:
    folder: Path                 # the first folder that lists the row
    status: str
    values: list


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise DatasheetError(f"garbled table line: {line}")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(folder):
    path = folder / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} is missing: {error}") from error
    if len(lines) < 2 or split_cells(lines[0])[:2] != ["Row", "Limit"]:
        raise DatasheetError(f"{path} is not a specification table")
    header = split_cells(lines[0])
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, {len(header)} expected")
        table[cells[0]] = dict(zip(header, cells))
    return table


def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path} is missing: {error}") from error
    values = {}
    for entry in entries:
        if set(entry) != {"row", "where", "value", "unit", "netlist"} or None in entry.values():
            raise DatasheetError(f"{path} is garbled near row {entry.get('row')}")
        try:
            number = float(entry["value"])
        except ValueError as error:
            raise DatasheetError(f"{path}: {entry['row']} has the value {entry['value']!r}") from error
        if not math.isfinite(number):
            raise DatasheetError(f"{path}: {entry['row']} is not finite")
        values.setdefault(entry["row"], []).append((entry["where"], number))
    return values


def condition_text(words, corner):
    """'temp=-40' to '-40 C'; no change names the corner's own temperature."""
    if not words:
        return f"{corner['temp']:g} C"
    parts = []
    for word in " ".join(words).replace("sample ", "sample=").split():
        name, _, value = word.partition("=")
        parts.append(f"{value} C" if name == "temp" else f"sample {value}" if name == "sample" else f"{name} {value}")
    return ", ".join(parts)


def bench_netlist(folder, bench):
    """What the bench's runs simulated, from the cells that signoff handed to ngspice."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{folder} has no run of bench {bench} with its cells.spice")
    drawn, defined = set(), set()
    for path in runs:
        text = path.read_text(errors="replace")
        drawn |= set(re.findall(r"(?m)^\* (\w+), extracted\b", text))
        defined |= {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", text)}
    if not drawn:
        return "schematic"
    return f"{', '.join(sorted(drawn))} extracted" + ", rest schematic" * bool(defined - {name.lower() for name in drawn})


def bench_of(config, row):
    if row.bench not in config.benches:
        raise DatasheetError(f"row {row.name} takes its figure from {row.bench}, which is no bench of {config.name}")
    return config.benches[row.bench]


def netlist_kind(config, folder, row):
    if "command" in bench_of(config, row):
        return COMMAND_KINDS.get(row.bench, "project command")
    return bench_netlist(folder, row.bench)


def gather(config, folders, allow_missing=False):
    """One listing for each row; each corner's values come from the first folder that has values there."""
    corners = {corner["name"]: corner for corner in config.corners}
    tables = [(folder, read_table(folder), read_values(folder)) for folder in folders]
    known = {row.label for row in config.rows}
    for folder, table, values in tables:
        if stray := sorted(set(table) - known):
            raise DatasheetError(f"{folder} lists rows that {config.name} does not have: {stray}")
        if stray := sorted(set(values) - {row.name for row in config.rows}):
            raise DatasheetError(f"{folder} has values of rows that {config.name} does not have: {stray}")
    listings, missing = {}, []
    for row in config.rows:
        found = [(folder, table[row.label], values.get(row.name, [])) for folder, table, values in tables
                 if row.label in table]
        if not found:
            missing.append(row.name)
            listings[row.name] = Listing(None, ABSENT, [])
            continue
        points = []
        for folder, line, entries in found:
            if bool(entries) != (line["Status"] != "not measured"):
                raise DatasheetError(f"{folder}: row {row.name} is '{line['Status']}' with {len(entries)} values")
            taken = {point.corner for point in points}
            kind = netlist_kind(config, folder, row) if entries else ""
            for where, value in entries:
                corner, *words = where.split()
                if corner not in corners:
                    raise DatasheetError(f"{folder}: row {row.name} has a value at an unknown corner {corner}")
                if corner in row.corners and corner not in taken:
                    condition = "no corner" if bench_of(config, row).get("no_corners") else \
                        condition_text(words, corners[corner])
                    points.append(Value(corner, condition, value, folder, kind))
        status = next((line["Status"] for _, line, entries in found if entries), found[0][1]["Status"])
        listings[row.name] = Listing(found[0][0], status, points)
    if missing and not allow_missing:
        raise DatasheetError(f"no folder given lists these rows of {config.name}: {', '.join(missing)}")
    return listings


# SPECIFICATION TABLE
def number(value, unit=""):
    return f"{value:.5g}" + f" {unit}" * bool(unit)


def signed(value, unit=""):
    return f"{value:+.4g}" + f" {unit}" * bool(unit)


def shown(folder):
    try:
        return str(folder.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(folder)


def judged(row, margin):
    word = "met" if margin >= 0 else "missed"
    return f"{word}, stretch goal" if row.stretch else word


def run_names(folders):
    names = [folder.name for folder in folders]
    return {folder: name if names.count(name) == 1 else shown(folder) for folder, name in zip(folders, names)}


def spec_lines(config, listings, reasons, names):
    lines = ["| Row | Corner | Limit | Worst | Where | Margin | Status | Netlist | Run |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    notes = []
    for row in stretch_beside_goals(config.rows):
        listing = listings[row.name]
        reason = pending_reason(reasons, config, row)
        title = f"{row.label} (`{row.name}`)"
        if reason:
            notes.append(f"- `{row.name}`: {reason}")
        if not listing.values:
            if listing.folder is None:
                status, run = ABSENT + ", pending" * bool(reason), ""
            else:
                status = "pending" if reason else f"{listing.status}, not on the pending list"
                run = names[listing.folder]
            lines.append(f"| {title} | {', '.join(row.corners)} | {row.limit_text()} | | | | {status} | | {run} |")
            continue
        for corner in row.corners:
            here = [point for point in listing.values if point.corner == corner]
            if not here:
                lines.append(f"| {title} | {corner} | {row.limit_text()} | | | | not run | | |")
            else:
                worst = min(here, key=lambda point: row.margin(point.value))
                margin = row.margin(worst.value)
                status = judged(row, margin) + ", pending" * bool(reason and margin < 0)
                lines.append(f"| {title} | {corner} | {row.limit_text()} | {number(worst.value, row.unit)} | "
                             f"{worst.condition} | {signed(margin, row.unit)} | {status} | {worst.netlist} | "
                             f"{names[worst.folder]} |")
            title = ""
    return lines, notes


def summary_lines(config, listings):
    counts = {kind: {"met": 0, "missed": 0, "without a value": 0, "at some corners only": 0}
              for kind in ("binding", "stretch")}
    for row in config.rows:
        listing = listings[row.name]
        kind = counts["stretch" if row.stretch else "binding"]
        if not listing.values:
            kind["without a value"] += 1
            continue
        kind["met" if min(row.margin(point.value) for point in listing.values) >= 0 else "missed"] += 1
        if {point.corner for point in listing.values} != set(row.corners):
            kind["at some corners only"] += 1
    lines = ["| Rows | Met | Missed | Without a value | Of those with values, at some corners only |",
             "| --- | --- | --- | --- | --- |"]
    for kind, count in counts.items():
        lines.append(f"| {kind} | {count['met']} | {count['missed']} | {count['without a value']} | "
                     f"{count['at some corners only']} |")
    return lines


def corner_lines(config):
    lines = ["| Corner | Process | vdd | Temperature | Resistors | Capacitors |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in config.corners:
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', ''):g} V | "
                     f"{corner.get('temp', ''):g} C | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    return lines


def readme_lines(config, listings):
    lines = ["| Row | Limit | Worst | Where | Status | Netlist |", "| --- | --- | --- | --- | --- | --- |"]
    for row in stretch_beside_goals(config.rows):
        listing = listings[row.name]
        if not listing.values:
            lines.append(f"| {row.label} | {row.limit_text()} | | | {listing.status} | |")
            continue
        worst = min(listing.values, key=lambda point: row.margin(point.value))
        lines.append(f"| {row.label} | {row.limit_text()} | {number(worst.value, row.unit)} | "
                     f"{worst.corner}, {worst.condition} | {judged(row, row.margin(worst.value))} | {worst.netlist} |")
    return lines


# PLOTTING
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def matplotlib_ticker():
    import matplotlib.ticker

    return matplotlib.ticker


def save(figure, name):
    """A palette PNG, which is a third the size of matplotlib's own for line plots."""
    from PIL import Image

    path = DOC / name
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    if path.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, more than {PLOT_BYTES}")
    return path


def printed_figures(log):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {log}: {error}") from error
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        figures.setdefault(name, []).append(float(value))
    return figures


def read_wrdata(path, names):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} is missing: {error}") from error
    if not lines or lines[0].split() != ["frequency", *names]:
        raise DatasheetError(f"{path} does not hold frequency and {', '.join(names)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from error
    if table.shape[1] != len(names) + 1 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} is garbled")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path} has a frequency that does not rise")
    return table


def crossing(frequency, gain_db, phase_deg):
    """Last downward 0 dB crossing, interpolated on log frequency, and the phase margin there."""
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if not len(falls):
        raise DatasheetError("the loop gain never falls through 0 dB")
    k = falls[-1]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    unity = 10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return unity, phase - 360 * math.floor(phase / 360) - 180


def plot_loop(folder):
    point = folder / "spec" / "ota1_loop" / LOOP_POINT
    differential = read_wrdata(point / LOOP_FILE, ["ac3.tdb0", "ac3.tph0", "ac3.tdbf", "ac3.tphf"])
    common = read_wrdata(point / LOOP_CM_FILE, ["ac4.tdb0", "ac4.tph0", "ac4.tdbf", "ac4.tphf"])
    printed = printed_figures(point / "run.log")
    if len(printed.get("pm_deg", [])) != 2 or len(printed.get("cm_pm_deg", [])) != 2:
        raise DatasheetError(f"{point / 'run.log'} lacks the phase margins at codes 0 and 15")
    plt = pyplot()
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for table, loop, key in ((differential, "differential", "pm_deg"), (common, "common mode", "cm_pm_deg")):
        for column, code, style in ((1, 0, "-"), (3, 15, "--")):
            frequency, gain, phase = table[:, 0], table[:, column], table[:, column + 1]
            unity, margin = crossing(frequency, gain, phase)
            if loop == "common mode":
                # Below its peak the estimate passes through H = 1, where T = H/(1 - H) changes sign
                first = int(np.argmax(np.where(frequency < unity, gain, -np.inf))) + 1
                frequency, gain, phase = frequency[first:], gain[first:], phase[first:]
            expected = printed[key][0 if code == 0 else 1]
            if abs(margin - expected) > PM_TOLERANCE_DEG:
                raise DatasheetError(f"{point}: {loop} margin at code {code} reads {margin:.2f} deg from "
                                     f"the curve and {expected:.2f} deg in the log")
            label = f"{loop}, code {code}: {unity / 1e6:.3g} MHz, {margin:.1f} deg"
            color = "C0" if loop == "differential" else "C3"
            gain_axis.semilogx(frequency, gain, style, color=color, label=label)
            turns = round((np.interp(math.log(unity), np.log(frequency), phase) - margin + 180) / 360)
            phase_axis.semilogx(frequency, phase - 360 * turns, style, color=color)
    gain_axis.axhline(0, color="k", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(loc="lower left")
    phase_axis.axhline(-180, color="k", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    made = bench_netlist(folder, "ota1_loop")
    figure.suptitle(f"OTA1 loop gain in its integrator, {LOOP_POINT.replace('_temp_', ', ')} C\n"
                    f"{made}, run {shown(folder)}", fontsize=9)
    path = save(figure, "ota1_loop.png")
    caption = (f"OTA1's loop gain and phase inside stage one at trim codes 0 and 15, from ota1_loop on its "
               f"netlist ({made}) at {LOOP_POINT.replace('_temp_', ', ')} C (run `{shown(folder)}`). "
               "The common-mode curves are the port estimate T = H/(1 - H) from the reference, which reads a "
               "few degrees low, drawn from its peak upward because below the peak H passes through 1.")
    return path, caption


def plot_noise(folder):
    points = sorted((folder / "spec" / "noise1").glob(f"{NOISE_CORNER}_temp_*"),
                    key=lambda path: float(path.name.split("_temp_")[1]))
    if not points:
        raise DatasheetError(f"{folder} has no noise1 run at {NOISE_CORNER} with a temperature")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for point in points:
        table = read_wrdata(point / NOISE_FILE, ["noise1.inoise_spectrum", "noise1.onoise_spectrum"])
        frequency, density = table[:, 0], table[:, 1]
        total_uv = math.sqrt(np.trapezoid(density ** 2, frequency)) * 1e6
        printed = printed_figures(point / "run.log").get("vn_uv")
        if not printed:
            raise DatasheetError(f"{point / 'run.log'} has no vn_uv")
        if abs(total_uv / printed[0] - 1) > NOISE_TOLERANCE:
            raise DatasheetError(f"{point}: the density integrates to {total_uv:.2f} uV, the log says {printed[0]:.2f} uV")
        temperature = point.name.split("_temp_")[1]
        axis.loglog(frequency, density * 1e9,
                    label=f"{temperature} C: vn_uv {printed[0]:.3g} uV, this curve {total_uv:.3g} uV")
    ticker = matplotlib_ticker()
    low, high = axis.get_ylim()
    axis.yaxis.set_major_locator(ticker.FixedLocator([10, 20, 30, 50, 100, 200, 300, 500, 1000, 2000]))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylim(low, high)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.legend()
    made = bench_netlist(folder, "noise1")
    axis.set_title(f"Stage-one input noise, estimate from .noise, {NOISE_CORNER}\n"
                   f"{made}, run {shown(folder)}", fontsize=9)
    path = save(figure, "noise1_density.png")
    caption = (f"Stage one's input-referred noise density at code 8 with the inputs at the static DAC level, "
               f"an estimate from .noise ({made}) at {NOISE_CORNER} (run `{shown(folder)}`). The legend "
               "gives the bench's own total (vn_uv, which ngspice integrates source by source) beside the "
               f"integral of the curve as drawn, from {frequency[0]:.0f} Hz to {frequency[-1] / 1e3:.0f} kHz, "
               "the last point of the bench's sweep.")
    return path, caption


def modulator_post():
    spec = importlib.util.spec_from_file_location("modulator_post", ROOT / "benches" / "modulator_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_parameter(deck, name):
    match = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", deck.read_text(errors="replace"))
    if not match:
        raise DatasheetError(f"{deck} sets no {name}")
    return float(match.group(1))


def plot_dc(folder):
    point = folder / "spec" / "modulator" / MODULATOR_POINT
    post = modulator_post()
    vdd = run_parameter(point / "run.sp", "vdd")
    time, columns = bitstream.read_columns(point / CAPTURE_FILE, post.BITS + ("ivdd", "ivref") + post.STATES)
    segments = post.parse_segments(post.SEGMENTS)
    clocks = post.SETTLE_CLOCKS + len(segments) * bitstream.SEGMENT_CLOCKS
    instants = np.arange(post.FIRST_CLOCK, clocks) * post.CLOCK_PERIOD + post.SAMPLE_DELAY
    bits = bitstream.sample_logic(time, [columns[name] for name in post.BITS], instants, vdd)
    output = bitstream.cancel(2.0 * bits[:, 0] - 1.0, bitstream.stage2_level(bits[:, 1:]),
                              bitstream.load_coefficients())
    start = post.SETTLE_CLOCKS - post.FIRST_CLOCK
    averages = bitstream.segment_averages(output, len(segments), start=start)
    inputs = np.array([level for _, level in segments])
    errors = (np.array(averages) - inputs) * 100
    printed = printed_figures(point / "post.log")
    for (name, _), error in zip(segments, errors):
        logged = printed.get(f"dc_{name}_pct")
        if not logged:
            raise DatasheetError(f"{point / 'post.log'} has no dc_{name}_pct")
        if abs(logged[-1] - error) > DC_TOLERANCE_PCT:
            raise DatasheetError(f"{point}: dc_{name}_pct is {logged[-1]} in the log and {error:.4f} here")

    plt = pyplot()
    figure, (time_axis, error_axis) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    clock = np.arange(post.FIRST_CLOCK, clocks)
    window = bitstream.AVERAGE_TAPS
    running = np.convolve(output, bitstream.triangle_weights(window), mode="valid")
    time_axis.plot(clock[window - 1:], running, color="C0", label=f"{window}-tap triangular average of the output")
    steps = np.concatenate(([0.0], np.repeat(inputs, bitstream.SEGMENT_CLOCKS)))
    time_axis.step(np.arange(post.SETTLE_CLOCKS - 1, clocks), steps, where="post", color="k", linewidth=0.7,
                   label="input")
    ends = post.SETTLE_CLOCKS + bitstream.SEGMENT_CLOCKS * np.arange(1, len(segments) + 1)
    for end in ends:
        time_axis.axvspan(end - window, end, color="C0", alpha=0.08, linewidth=0)
    time_axis.plot(ends - 1, averages, "o", color="C0", markersize=4, label="segment averages")
    time_axis.set_ylim(-0.6, 0.6)
    time_axis.set_xlabel("clock")
    time_axis.set_ylabel("full scale")
    time_axis.legend(loc="upper left", fontsize=7)
    error_axis.plot(inputs, errors, "o-", color="C0")
    for bound in (-1, 1):
        error_axis.axhline(bound, color="C3", linestyle="--", linewidth=0.8)
    error_axis.set_xticks(inputs)
    error_axis.set_ylim(-1.5, 1.5)
    error_axis.set_xlabel("input (FS)")
    error_axis.set_ylabel("averaged error (%FS)")
    made = bench_netlist(folder, "modulator")
    figure.suptitle(f"DC transfer on transistors, {MODULATOR_POINT}\n{made}, run {shown(folder)}", fontsize=9)
    path = save(figure, "dc_transfer.png")
    caption = (f"The whole modulator on transistors at {MODULATOR_POINT} ({made}, run `{shown(folder)}`), "
               "with -0.4, 0 and +0.4 FS for 160 clocks each. The "
               "errors are of the 128-tap triangular average at the end of each segment, before trim, "
               "against the specification's 1% FS.")
    return path, caption


def model_label(path, params):
    corner = params.get("corner", "")
    return f"design values, {path.name}" if corner == "design" else f"corner {corner}, {path.name}"


def run_tone(params, dbfs, trims, work, binary, coefficients):
    case = run_model.Case("sine", dbfs=dbfs, tone_hz=TONE_HZ)
    run = run_model.simulate(params, case, *trims, work / f"sine_{dbfs:+.0f}", binary=binary)
    _, _, tone_bin = run_model.tone_plan(case, params["fs_hz"])
    output = bitstream.cancel(run["y1"], run["y2"], coefficients)[run_model.SETTLE_CLOCKS:]
    analysis = spectrum.analyse(output, params["fs_hz"], parameters.BAND_HZ, tone_bin)
    return output, analysis, tone_bin


def envelope(frequency, level_db, points=1500):
    """Largest bin in each of a few log-spaced groups, so the plot keeps every peak at a small size."""
    frequency, level_db = frequency[1:], level_db[1:]
    group = np.floor(np.log(frequency / frequency[0]) / np.log(frequency[-1] / frequency[0]) * points)
    starts = np.concatenate(([0], np.nonzero(np.diff(group))[0] + 1))
    keep = [first + int(np.argmax(level_db[first:last])) for first, last in zip(starts, [*starts[1:], len(group)])]
    return frequency[keep], level_db[keep]


def plot_model(parameter_file):
    params = parameters.load(parameter_file)
    label = model_label(parameter_file, params)
    trims = run_model.chosen_trims(params, None, None)
    coefficients = bitstream.load_coefficients()
    sweep = []
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        binary = run_model.compile_model(work)
        for dbfs in SWEEP_DBFS:
            output, analysis, tone_bin = run_tone(params, dbfs, trims, work, binary, coefficients)
            sweep.append((analysis["signal_dbfs"], analysis["sndr_db"]))
            if dbfs == MAIN_DBFS:
                main_output, main, main_bin = output, analysis, tone_bin

    plt = pyplot()
    power = spectrum.power_spectrum(main_output)
    frequency = np.arange(len(power)) * params["fs_hz"] / len(main_output)
    level = 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.semilogx(*envelope(frequency, level), color="C0", linewidth=0.7)
    axis.axvline(parameters.BAND_HZ, color="C3", linestyle="--", linewidth=0.8)
    axis.text(parameters.BAND_HZ * 1.1, -20, "250 kHz", color="C3", fontsize=7)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"Model output at {MAIN_DBFS:g} dBFS, {main_bin * params['fs_hz'] / len(main_output) / 1e3:.1f} kHz, "
                   f"SNDR {main['sndr_db']:.2f} dB\nreal-number model, {label}, trim codes {trims[0]} and {trims[1]}",
                   fontsize=9)
    spectrum_path = save(figure, "model_spectrum.png")

    figure, axis = plt.subplots(figsize=(7, 3.6))
    levels, sndr = zip(*sweep)
    axis.plot(levels, sndr, "o-", color="C0")
    axis.axhline(70, color="C3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.set_title(f"Model SNDR against input level, {TONE_HZ / 1e3:g} kHz tone\nreal-number model, {label}, "
                   f"trim codes {trims[0]} and {trims[1]}", fontsize=9)
    sweep_path = save(figure, "model_sndr.png")

    where = f"the real-number model with {label}, fixed noise and jitter seeds"
    clocks = f"{run_model.MAX_CLOCKS:,}"
    return [
        (spectrum_path, f"Output spectrum of {where}, {clocks} clocks less {run_model.SETTLE_CLOCKS} to settle, "
                        "Blackman-Harris window, at the codes of the trim search. The dashed line is the band edge."),
        (sweep_path, f"SNDR in the 250 kHz band against input level for {where}, one {clocks}-clock run per "
                     "level at the same codes. The dashed line is the specification's 70 dB."),
    ]


# DOCUMENT
def figure_markdown(path, caption, alternative):
    return [f"![{alternative}]({path.relative_to(DOC).as_posix()})", "", caption, ""]


def build(args):
    config = load_config(args.config)
    listings = gather(config, args.output, args.allow_missing)
    reasons = read_pending(args.pending)
    if not LAYOUT_PLOT.exists():
        raise DatasheetError(f"{LAYOUT_PLOT} is missing")
    try:
        intro = INTRO.read_text().rstrip("\n").splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {INTRO}: {error}") from error

    names = run_names(args.output)
    table, notes = spec_lines(config, listings, reasons, names)
    absent = [row.name for row in config.rows if listings[row.name].folder is None]
    lines = intro + ["", "## Corners", "",
                     "Every row is judged at the corners below. The short benches also run at -40, 27 and "
                     "105 C at each corner, and the mismatch rows take five fixed seeds at the typical corner.",
                     "", *corner_lines(config), "",
                     "## Specification", "",
                     "The table is generated by `doc/make_datasheet.py` from the sign-off output folders below. "
                     "Each row is printed at each of its corners with the worst value there, its margin to "
                     "the limit (positive when met), the netlist that gave it and the run. A stretch row "
                     "follows the row of the same figure and gates nothing. The noise rows are estimates from "
                     ".noise. The loop rows are measured on each stage alone, with its OTA biased by an ideal "
                     "10 uA source in place of the bias block. In the analog top the bias block's current "
                     "moves with the corner, and OTA2's common-mode margin at ss_cold and 105 C is lower than "
                     "printed. A row counts as missed if any of its values misses.",
                     "", "| Run | Folder |", "| --- | --- |",
                     *[f"| {name} | `{shown(folder)}` |" for folder, name in names.items()], ""]
    if absent:
        lines += [f"This edition was written from partial runs with --allow-missing, and {len(absent)} rows are "
                  "in none of them. They are printed as such, and the next whole sign-off run replaces them.", ""]
    lines += [*summary_lines(config, listings), "", *table, ""]
    if notes:
        lines += ["The rows marked pending stand in the pending list with these reasons:", "", *notes, ""]
    if parts := [f"- {key}: {reason}" for key, reason in reasons if ":" not in key]:
        lines += ["Parts of the design that are not finished stand in the same list:", "", *parts, ""]

    lines += ["## Curves", ""]
    if args.modulator is None:
        lines += ["The DC transfer on transistors is not plotted in this edition, because no modulator run "
                  "was given.", ""]
    else:
        lines += figure_markdown(*plot_dc(args.modulator), "DC transfer on transistors")
    spectrum_plot, sweep_plot = plot_model(args.model_parameters)
    lines += figure_markdown(*spectrum_plot, "Model output spectrum at -6 dBFS")
    lines += figure_markdown(*sweep_plot, "Model SNDR against input level")
    lines += figure_markdown(*plot_loop(args.ota1), "OTA1 loop gain and phase")
    lines += figure_markdown(*plot_noise(args.noise1), "Stage-one input noise density")
    lines += ["## Layout", "", *figure_markdown(
        LAYOUT_PLOT, "Stage one as drawn by layout/stage1.py, with OTA1, the input resistors, both trimmed "
        "capacitor arrays and DAC1. Its own sign-off configuration checks it with the kit's DRC deck and LVS, "
        "and the benches that hold stage one simulate its extraction, capacitance only.", "Stage one layout")]
    DATASHEET.write_text("\n".join(lines).rstrip("\n") + "\n")

    if args.readme:
        update_readme(args.readme, readme_lines(config, listings))


def update_readme(path, table):
    text = path.read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or text.index(README_BEGIN) > text.index(README_END):
        raise DatasheetError(f"{path} needs one '{README_BEGIN}' line and one '{README_END}' line after it")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    path.write_text(head + README_BEGIN + "\n" + "\n".join(table) + "\n" + README_END + tail)


def holding(folders, bench):
    """The first output folder with runs of the bench, or the first of all, which then fails plainly."""
    return next((folder for folder in folders if (folder / "spec" / bench).is_dir()), folders[0])


def main():
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md and its plots from sign-off output")
    parser.add_argument("output", nargs="*", type=Path, default=[DEFAULT_OUTPUT],
                        help="sign-off output folders; each row comes from the first that has its values")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--pending", type=Path, default=DEFAULT_PENDING)
    parser.add_argument("--ota1", type=Path, help="output folder with the ota1_loop runs")
    parser.add_argument("--noise1", type=Path, help="output folder with the noise1 runs")
    parser.add_argument("--modulator", type=Path, help="output folder with the modulator runs")
    parser.add_argument("--no-modulator", action="store_true", help="leave the DC transfer out, and say so")
    parser.add_argument("--allow-missing", action="store_true",
                        help="print rows that no folder lists as such instead of failing, for a partial edition")
    parser.add_argument("--model-parameters", type=Path, default=DEFAULT_MODEL)
    parser.add_argument("--readme", type=Path, help="rewrite the results block of this README from the same table")
    args = parser.parse_args()

    for folder in args.output:
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is not a folder")
    args.ota1 = args.ota1 or holding(args.output, "ota1_loop")
    args.noise1 = args.noise1 or holding(args.output, "noise1")
    args.modulator = None if args.no_modulator else args.modulator or holding(args.output, "modulator")
    build(args)
    print(f"wrote {DATASHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, bitstream.MeasurementError, spectrum.SpectrumError, run_model.ModelError,
            parameters.ParameterError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
