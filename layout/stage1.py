import os
import re
import sys

import klayout.db as db

ROOT = os.environ.get("HEBQUILL_ROOT", os.getcwd())
GDS = os.path.join(ROOT, "build", "gds", "stage1.gds")
PNG = os.path.join(ROOT, "doc", "stage1_layout.png")

# LOOP VALUES
SCALE = {"u": 1e-6, "p": 1e-12, "f": 1e-15, "n": 1e-9, "k": 1e3, "": 1.0}
values = {}
with open(os.path.join(ROOT, "circuits", "loop_values.sp")) as deck:
    for line in deck:
        found = re.match(r"\.param\s+(\w+)\s*=\s*([-+.\deE]+)([a-z]?)\s*$", line.strip())
        if found:
            values[found[1]] = float(found[2]) * SCALE[found[3]]

GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


UNIT_L = snap(values["unit1_l"] * 1e6)
ROFF_L = values["roff_l"] * 1e6
SWITCH_IN = values["sw1_in"] * 1e6
SWITCH_DAC = values["sw1_dac"] * 1e6
C1_MID = values["c1_mid"]

# Amplifier sizes that the stage takes at their defaults
with open(os.path.join(ROOT, "circuits", "ota.sp")) as deck:
    header = next(line for line in deck if line.lower().startswith(".subckt ota "))
OTA = {key: float(number) for key, number in re.findall(r"(\w+)=([\d.]+)u", header)}

# Non-overlap logic sizes, by instance name; the dt inverter takes stage one's wdt
with open(os.path.join(ROOT, "circuits", "dac_switch.sp")) as deck:
    DAC = {found[1]: float(found[2]) for found in re.finditer(r"^x(\w+) .* w=([\d.]+)u", deck.read(), re.M)}
with open(os.path.join(ROOT, "circuits", "stage1.sp")) as deck:
    DAC["dtn"] = float(re.search(r"^xdac .* wdt=([\d.]+)u", deck.read(), re.M)[1])
DAC["dtp"] = 2 * DAC["dtn"]

# LAYERS
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("stage1")
NUMBERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "extblock": (111, 0),
           "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
           "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m3_label": (30, 25)}
L = {name: ly.layer(*pair) for name, pair in NUMBERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19), "m5": ("tv1", 0.42)}
PAD = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.8, "tm1": 1.7}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
WIDTH = 0.3
drawn = []


# PRIMITIVES
def box(layer, x0, y0, x1, y1, net=None):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(L[layer]).insert(shape)
    if layer in METALS:
        drawn.append((layer, shape, net))
    return shape


def wire(layer, x0, y0, x1, y1, net, width=WIDTH):
    half = width / 2
    return box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def via(x, y, low, high, net):
    low, high = sorted((low, high), key=METALS.index)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        half = PAD[level] / 2
        box(level, x - half, y - half, x + half, y + half, net)
    for level in levels[:-1]:
        cut, size = CUTS[level]
        box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def pcell(name, x, y, rotation=0, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"the kit has no PCell {name}")
    place = db.DTrans(rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), place))
    return cell, place


def boxes(cell, place, layer):
    region = db.Region(cell.begin_shapes_rec(L[layer])).merged()
    found = [place * (db.DBox(polygon.bbox()) * ly.dbu) for polygon in region.each()]
    return sorted(found, key=lambda one: (one.left, one.bottom))


# DEVICES
# Every transistor gets a gate strap above its fingers with the gate contact on the left, its even
# diffusion strips joined below (low) and its odd ones above (high). Each terminal is then reached
# through one via at the point returned, and no wire crosses the device.
def mos(kind, x, y, w, l, ng, low, gate, high):
    cell, place = pcell("nmos" if kind == "n" else "pmos", x, y, w=um(w), l=um(l), ng=ng)
    active = boxes(cell, place, "activ")[0]
    strips = [one for one in boxes(cell, place, "m1") if one.height() > 0.2]
    fingers = boxes(cell, place, "poly")
    h, right = active.height(), active.right
    for n, strip in enumerate(strips):
        if n % 2 == 0:
            box("m1", strip.left, y - 0.35, strip.right, y, low)
        else:
            box("m1", strip.left, y + h, strip.right, y + h + 0.7, high)
    box("m1", x - 1.25, y - 0.65, strips[(len(strips) - 1) // 2 * 2].right, y - 0.35, low)
    box("m1", strips[1].left, y + h + 0.7, right + 0.65, y + h + 1.0, high)
    box("poly", x - 0.6, y + h + 0.1, fingers[-1].right, y + h + 0.46)
    box("cont", x - 0.5, y + h + 0.2, x - 0.34, y + h + 0.36)
    box("m1", x - 0.6, y + h + 0.1, x - 0.24, y + h + 0.46, gate)
    return {"low": (x - 1.1, y - 0.5), "gate": (x - 0.42, y + h + 0.28), "high": (right + 0.5, y + h + 0.85),
            "right": right, "top": y + h + 1.0, "nets": {"low": low, "gate": gate, "high": high}}


def tap(kind, x, y, net):
    cell, place = pcell("ptap1" if kind == "p" else "ntap1", x, y, w="1u", l="1u")
    box("m1", x + 0.1, y + 0.1, x + 0.9, y + 0.9, net)
    return {"low": (x + 0.5, y + 0.5), "right": x + 1.0, "nets": {"low": net}}


def resistor(x, y, w, l, rotation=0, bends=0):
    params = {"w": um(w), "l": um(l)}
    if bends:
        params["b"] = bends
    cell, place = pcell("rppd", x, y, rotation, **params)
    return [one.center() for one in boxes(cell, place, "m1")]


def capacitor(x, y, w, l):
    pcell("cmim", x, y, w=um(w), l=um(l))


# CHANNELS
class Channel:
    """Horizontal Metal3 tracks, one per net, which stubs and spines reach by their vias. A None
    among the nets leaves its track empty."""

    def __init__(self, y, nets, pitch=0.7):
        y = snap(y, 0.01)
        self.rows = {net: y + n * pitch for n, net in enumerate(nets) if net is not None}
        self.spans = {}
        self.top = y + (len(nets) - 1) * pitch

    def y(self, net):
        return self.rows[net]

    def touch(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.spans.items():
            wire("m3", low - 0.1, self.rows[net], high + 0.1, self.rows[net], net)


def stub(point, channel, net, layer="m2", low="m1"):
    """A vertical drop from a terminal to its track, on Metal2 or, past other stubs, on Metal4."""
    x, y = point
    via(x, y, low, layer, net)
    track = channel.y(net)
    wire(layer, x, y, x, track, net)
    via(x, track, *(("m2", "m3") if layer == "m2" else ("m3", "m4")), net)
    channel.touch(net, x)


def drop(device, channel, layer="m2", below=None):
    """Each terminal to its track; the nets in below go to that channel instead."""
    for terminal in ("low", "gate", "high"):
        if terminal in device:
            net = device["nets"][terminal]
            into = below if below and net in below.rows else channel
            stub(device[terminal], into, net, layer)


def spine(x, net, *channels):
    """A vertical Metal4 line joining the net's tracks in several channels."""
    ys = [channel.y(net) for channel in channels]
    wire("m4", x, min(ys), x, max(ys), net)
    for channel in channels:
        via(x, channel.y(net), "m3", "m4", net)
        channel.touch(net, x)


def row(items, x, y, gap=2.4):
    """Places (kind, w, l, ng, low, gate, high) devices left to right at one height."""
    placed = []
    for item in items:
        if item[0] in ("ptap", "ntap"):
            one = tap(item[0][0], x + 1.3, y + 0.2, item[1])
        else:
            one = mos(item[0], x + 1.3, y, *item[1:])
        placed.append(one)
        x = one["right"] + gap - 1.3
    return placed, x


# Floor plan, bottom to top: resistor array between its two link channels, the switch rows around
# channel A, trim array P, channel T, trim array N, the amplifier rows around channel B, the
# horizontal resistors, channel C and the large passives.
X0 = 0.0

# RESISTOR ARRAY
# One row of equal units: A and B are R1, C and D the replica pair, E and F the DAC1 source and sink.
# The first half is mirrored about the E F pair in the middle, so every string has its centroid at the
# middle of the row, and two dummies close each end.
COUNTS = {"A": 20, "B": 20, "C": 20, "D": 20, "E": 19, "F": 19}
ENDS = {"A": ("inp", "ap"), "B": ("inn", "an"), "C": ("vcm", "rp"), "D": ("vcm", "rn"), "E": ("da", "vref"), "F": ("db", "vss")}
half = list("ABCDEF") * 9 + list("ABCD")
order = ["dummy"] * 2 + half + ["E", "F"] + half[::-1] + ["dummy"] * 2
assert all(order.count(name) == count for name, count in COUNTS.items())

PITCH = 1.4
y_res = 8.0
links_low = Channel(0.5, ["Ebottom", "Fbottom", "Abottom", "Bbottom", "Cbottom", "Dbottom", "vref", "vss"])
links_high = Channel(y_res + UNIT_L + 1.4, ["Atop", "Btop", "Ctop", "Dtop", "Etop", "Ftop", "inp", "inn", "vcm",
                                            "ap", "an", "rp", "rn", "da", "db"])
units = {name: [] for name in COUNTS}
for n, name in enumerate(order):
    x = snap(X0 + n * PITCH)
    bottom, upper = resistor(x, y_res, 1.0, UNIT_L)
    if name == "dummy":
        via(upper.x, upper.y, "m1", "m2", "vss")
        wire("m2", upper.x, upper.y, upper.x, bottom.y, "vss")
        stub((bottom.x, bottom.y), links_low, "vss")
    else:
        units[name].append((bottom, upper))

# Each string starts at its first unit's upper head and alternates its links below and above. A
# string's links share one track, in pieces that do not overlap.
for name, heads in units.items():
    first, last = ENDS[name]
    stub((heads[0][1].x, heads[0][1].y), links_high, first)
    for k in range(len(heads) - 1):
        side = 0 if k % 2 == 0 else 1
        channel, track = (links_low, name + "bottom") if side == 0 else (links_high, name + "top")
        net = f"{name}{k}"
        channel.rows[net] = channel.rows[track]
        for head in (heads[k][side], heads[k + 1][side]):
            stub((head.x, head.y), channel, net)
    end = heads[-1][1 if len(heads) % 2 == 0 else 0]
    stub((end.x, end.y), links_high if len(heads) % 2 == 0 else links_low, last)
row_right = X0 + len(order) * PITCH
box("psd", X0 - 0.18, y_res - 0.61, row_right - 0.22, y_res + UNIT_L + 0.61)
box("extblock", X0 - 0.2, y_res - 0.63, row_right - 0.2, y_res + UNIT_L + 0.63)

# SWITCH ROWS
# NMOS row: series switches, replica gates, DAC1 steering, the non-overlap NORs, mode buffers and
# both trim arrays' switches. Sources toward the resistor array drop into its upper channel.
y_n = snap(links_high.top + 2.5, 0.01)
trim_n = []
for side, bottom_net in (("p", "sp"), ("n", "sn")):
    trim_n.append(("ptap", "vss"))
    for k, (w, ng) in enumerate(((1, 1), (2, 2), (4, 4), (8, 8))):
        if k == 2:
            trim_n.append(("ptap", "vss"))
        trim_n.append(("n", w, 0.15, ng, bottom_net, f"t{k}", f"{side}n{k}"))
        trim_n.append(("n", 0.5, 0.13, 1, "vss", f"{side}tb{k}", f"{side}n{k}"))
        trim_n.append(("n", 0.3, 0.13, 1, "vss", f"t{k}", f"{side}tb{k}"))
# DAC1's logic sits between its two steering pairs. The true path (NOR g0 and its inverter from d1b)
# and the complement path (NOR g1 and its inverter from d1) are the same devices in the same order,
# in both rows, and each pair keeps its g0 switch first. d1 and d1b, dt and db, and g0 and g1 then
# have tracks of equal length with drops in the same places.
TRUE_N = [("n", DAC["g0na"], 0.13, 1, "vss", "dt", "g0"), ("n", DAC["g0nb"], 0.13, 1, "vss", "g1", "g0"),
          ("n", DAC["dtn"], 0.13, 1, "vss", "d1b", "dt")]
COMPLEMENT_N = [("n", DAC["g1na"], 0.13, 1, "vss", "dbar", "g1"), ("n", DAC["g1nb"], 0.13, 1, "vss", "g0", "g1"),
                ("n", DAC["dbn"], 0.13, 1, "vss", "d1", "dbar")]
TRUE_P = [("p", DAC["g0pa"], 0.13, 1, "vdd", "dt", "g0p"), ("p", DAC["g0pb"], 0.13, 1, "g0p", "g1", "g0"),
          ("p", DAC["dtp"], 0.13, 1, "vdd", "d1b", "dt")]
COMPLEMENT_P = [("p", DAC["g1pa"], 0.13, 1, "vdd", "dbar", "g1p"), ("p", DAC["g1pb"], 0.13, 1, "g1p", "g0", "g1"),
                ("p", DAC["dbp"], 0.13, 1, "vdd", "d1", "dbar")]
nrow, x = row([
    ("ptap", "vss"),
    ("n", SWITCH_IN, 0.13, 4, "ap", "run", "sp"),
    ("n", SWITCH_IN, 0.13, 4, "rp", "tst", "sp"),
    ("n", SWITCH_DAC, 0.13, 4, "da", "g0", "sp"),
    ("n", SWITCH_DAC, 0.13, 4, "db", "g1", "sp"),
    ("ptap", "vss"),
], X0, y_n)
x_logic = snap(x, 0.01)
logic_n, x = row([*TRUE_N, *COMPLEMENT_N], x_logic, y_n)
nrow += logic_n
placed, x_end = row([
    ("ptap", "vss"),
    ("n", SWITCH_DAC, 0.13, 4, "db", "g0", "sn"),
    ("n", SWITCH_DAC, 0.13, 4, "da", "g1", "sn"),
    ("n", SWITCH_IN, 0.13, 4, "rn", "tst", "sn"),
    ("n", SWITCH_IN, 0.13, 4, "an", "run", "sn"),
    ("ptap", "vss"),
    ("n", 1, 0.13, 1, "vss", "test", "run"),
    ("n", 1, 0.13, 1, "vss", "run", "tst"),
    ("ptap", "vss"),
    *trim_n,
    ("ptap", "vss"),
], x, y_n)
nrow += placed
n_top = max(one.get("top", 0) for one in nrow)

# dt and db each run beside a static track and, one empty track away, their own NOR output, so both
# see the same neighbours. The empty tracks keep the Miller coupling between g0 and g1 and from each
# NOR input to its output low.
A_NETS = ["sp", "sn", "run", "tst", "test", "d1", "d1b", "g0p", "vdd", "dt", None, "g0", None, "g1", None, "dbar", "vss",
          "g1p",
          *(f"t{k}" for k in range(4)), *(f"pn{k}" for k in range(4)), *(f"nn{k}" for k in range(4)),
          *(f"ptb{k}" for k in range(4)), *(f"ntb{k}" for k in range(4)), "rp", "rn"]
channel_a = Channel(n_top + 1.2, A_NETS)
for device in nrow:
    drop(device, channel_a, below=links_high)

# PMOS row: replica gate helpers, mode buffers, DAC1's logic and the trim code inverters. Its drops
# run on Metal4, so they cross the NMOS row's Metal2 drops freely.
y_p = snap(channel_a.top + 3.0, 0.01)
trim_p = [("p", 0.6, 0.13, 1, "vdd", f"t{k}", f"{side}tb{k}") for side in "pn" for k in range(4)]
prow, x = row([
    ("ntap", "vdd"),
    ("p", 2, 0.13, 1, "sp", "run", "rp"),
    ("p", 2, 0.13, 1, "sn", "run", "rn"),
    ("p", 2, 0.13, 1, "vdd", "test", "run"),
    ("p", 2, 0.13, 1, "vdd", "run", "tst"),
    ("ntap", "vdd"),
], X0, y_p)
assert x <= x_logic, "the PMOS row's head reaches the DAC1 logic"
logic_p, x = row([*TRUE_P, *COMPLEMENT_P], x_logic, y_p)
prow += logic_p
# Single-finger devices take the same pitch whatever their width, so the two groups line up.
assert all(abs(n["gate"][0] - p["gate"][0]) < 0.01 for n, p in zip(logic_n, logic_p)), "DAC1 logic rows out of line"
placed, p_end = row([
    ("ntap", "vdd"),
    *trim_p,
    ("ntap", "vdd"),
], x, y_p)
prow += placed
p_top = max(one.get("top", 0) for one in prow)
box("nwell", X0 - 0.3, y_p - 1.0, p_end + 0.5, p_top - 0.3)
for device in prow:
    drop(device, channel_a, "m4")

# TRIM ARRAYS
# Fifteen units in a row whose bits mirror about the single unit of bit 0, a dummy at each end, and
# the fixed part beyond. The bottom plates share one Metal5 sheet, the output side of the integrator;
# each top plate leaves on TopMetal1 for its switch. Array N is shifted by half a pitch so that the
# two arrays' drops into channel T never meet.
# Square sides as the trim cell's schematic computes them, on the 10 nm grid
SIDE = (-0.1067 + (0.01138 + 4 * C1_MID * 0.034 / 1.5e-15) ** 0.5) / 2
FIXED = (-0.1067 + (0.01138 + 4 * C1_MID * 0.745 / 1.5e-15) ** 0.5) / 2
SIDE, FIXED = round(SIDE, 2), round(FIXED, 2)
BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
CAP_PITCH = SIDE + 1.8


def trim_array(x, y, facing, side, sheet, fixed_net, channel):
    """facing is +1 when the plates leave upward into channel, -1 when downward."""
    slots = [None, *BITS, None]
    edge = y + SIDE if facing > 0 else y
    pads = []
    for n, bit in enumerate(slots):
        cx = x + n * CAP_PITCH
        capacitor(cx, y, SIDE, SIDE)
        pads.append((cx + SIDE / 2, bit))
    fx = x + len(slots) * CAP_PITCH
    fy = y + SIDE - FIXED if facing > 0 else y
    capacitor(fx, fy, FIXED, FIXED)
    pads.append((fx + FIXED / 2, "fixed"))
    box("m5", x - 0.6, y - 0.6, fx - 0.6, y + SIDE + 0.6, sheet)
    box("m5", fx - 0.6, fy - 0.6, fx + FIXED + 0.6, fy + FIXED + 0.6, sheet)
    for cx, bit in pads:
        net = sheet if bit is None else fixed_net if bit == "fixed" else f"{side}n{bit}"
        pad_y = edge + facing * 2.4
        wire("tm1", cx, edge - facing * 1.0, cx, edge + facing * 3.2, net, 2.0)
        box("tv1", cx - 0.21, pad_y - 0.21, cx + 0.21, pad_y + 0.21)
        if bit is None:
            box("m5", cx - 0.4, edge, cx + 0.4, pad_y + facing * 0.4, sheet)
        else:
            box("m5", cx - 0.4, pad_y - 0.4, cx + 0.4, pad_y + 0.4, net)
        stub((cx, pad_y), channel, net, "m4", "m5")
    return fx + FIXED


y_arr_p = snap(p_top + 2.0 - SIDE + FIXED, 0.01)
channel_t = Channel(y_arr_p + SIDE + 4.0, ["pn0", "pn1", "pn2", "pn3", "sp", "cfn", "cfp", "sn", "nn0", "nn1", "nn2", "nn3"])
y_arr_n = snap(channel_t.top + 4.0, 0.01)
array_right = trim_array(X0, y_arr_p, +1, "p", "cfn", "sp", channel_t)
trim_array(X0 + CAP_PITCH / 2, y_arr_n, -1, "n", "cfp", "sn", channel_t)

# AMPLIFIER
# NMOS row: bias diode, CMFB tail, the load pair in common centroid (ABBA BAAB of four pieces each),
# cascodes, second-stage devices and the CMFB pair. Its drops rise into channel B on Metal2. Substrate
# taps sit between every two load pieces, since no part of an N+ diffusion may lie more than 20 um
# from one.
y_nb = snap(y_arr_n + FIXED + 3.0, 0.01)
LOAD = {"A": ("n", 12, 4, 2, "vss", "vbn", "d3"), "B": ("n", 12, 4, 2, "vss", "vbn", "d4")}
INPUT = {"A": ("p", OTA["wi"] / 4, 1.2, 6, "tail", "sp", "o1n"), "B": ("p", OTA["wi"] / 4, 1.2, 6, "tail", "sn", "o1p")}
CENTROID = "ABBABAAB"
nbrow, nb_end = row([
    ("ptap", "vss"),
    ("n", 12, 4, 2, "vss", "vbn", "vbn"),
    ("n", 24, 4, 4, "vss", "vbn", "ctail"),
    ("ptap", "vss"),
    *(LOAD[piece] for piece in CENTROID[:2]),
    ("ptap", "vss"),
    *(LOAD[piece] for piece in CENTROID[2:4]),
    ("ptap", "vss"),
    *(LOAD[piece] for piece in CENTROID[4:6]),
    ("ptap", "vss"),
    *(LOAD[piece] for piece in CENTROID[6:]),
    ("ptap", "vss"),
    ("n", 32, 0.5, 8, "d3", "vbc", "o1n"),
    ("n", 32, 0.5, 8, "d4", "vbc", "o1p"),
    ("n", OTA["wo"], 0.15, 4, "vss", "o1n", "d5"),
    ("n", OTA["wo"], 0.15, 4, "vss", "o1p", "d6"),
    ("ptap", "vss"),
    ("n", 2 * OTA["wo"], 0.2, 8, "d5", "vbc2", "outp"),
    ("n", 2 * OTA["wo"], 0.2, 8, "d6", "vbc2", "outn"),
    ("n", 16, 1, 4, "ctail", "cmg", "cd1"),
    ("n", 16, 1, 4, "ctail", "vref", "cd2"),
    ("ptap", "vss"),
], X0, y_nb)
nb_top = max(one.get("top", 0) for one in nbrow)
# The CMFB gate runs between the outputs that it senses, so its wiring adds to the sense capacitors
# rather than dividing against them.
B_NETS = ["vss", "vbn", "ctail", "d3", "d4", "vbc", "d5", "d6", "vbc2", "cd1", "cd2", "vref",
          "o1n", "o1p", "outp", "cmg", "outn", "tail", "sp", "sn", "ib", "vdd"]
channel_b = Channel(nb_top + 1.2, B_NETS)
for device in nbrow:
    drop(device, channel_b)

# PMOS row: bias mirror, tail, the input pair in common centroid (ABBA BAAB, each device in four
# pieces), the output sources in halves and the CMFB diodes. Its drops fall into channel B on
# Metal4. Taps sit between pieces, since no P+ diffusion may lie 20 um from a well tie.
y_pb = snap(channel_b.top + 3.0, 0.01)
pbrow, pb_end = row([
    ("ntap", "vdd"),
    ("p", 8, 1, 2, "vdd", "ib", "ib"),
    ("p", 8, 1, 2, "vdd", "ib", "vbc2"),
    ("p", 44, 1, 11, "vdd", "ib", "tail"),
    ("ntap", "vdd"),
    *(INPUT[piece] for piece in CENTROID[:2]),
    ("ntap", "vdd"),
    *(INPUT[piece] for piece in CENTROID[2:4]),
    ("ntap", "vdd"),
    *(INPUT[piece] for piece in CENTROID[4:6]),
    ("ntap", "vdd"),
    *(INPUT[piece] for piece in CENTROID[6:]),
    ("ntap", "vdd"),
    ("p", OTA["wl"] / 2, 1, 13, "vdd", "ib", "outp"),
    ("ntap", "vdd"),
    ("p", OTA["wl"] / 2, 1, 13, "vdd", "ib", "outp"),
    ("ntap", "vdd"),
    ("p", OTA["wl"] / 2, 1, 13, "vdd", "ib", "outn"),
    ("ntap", "vdd"),
    ("p", OTA["wl"] / 2, 1, 13, "vdd", "ib", "outn"),
    ("ntap", "vdd"),
    ("p", 8, 1, 2, "vdd", "cd1", "cd1"),
    ("p", 8, 1, 2, "vdd", "cd2", "cd2"),
    ("p", 16, 1, 4, "vdd", "cd1", "tail"),
    ("ntap", "vdd"),
], X0, y_pb)
pb_top = max(one.get("top", 0) for one in pbrow)
box("nwell", X0 - 0.3, y_pb - 1.0, pb_end + 0.5, pb_top - 0.3)
for device in pbrow:
    drop(device, channel_b, "m4")

# HORIZONTAL RESISTORS
# Zero resistors and the cascode bias string, turned on their side so that both heads rise into
# channel C. The CMFB series resistor sits at the far end beside the spines, so cmg stays short,
# and cms shares its track, between the two outputs.
right = max(nb_end, pb_end, x_end, p_end, array_right) + 2.0
y_h = snap(pb_top + 2.5, 0.01)
channel_c = Channel(y_h + 3.5, ["o1n", "z1", "o1p", "z2", "vbc2", "vbc", "vbn", "outp", "cms", "outn",
                                "vref", "vcm", "vss", "sp", "sn"])
channel_c.rows["cmg"] = channel_c.rows["cms"]
x = X0 + 2.0
for length, first, second in ((4.6, "o1n", "z1"), (4.6, "o1p", "z2"), (46, "vbc2", "vbc"), (69, "vbc", "vbn")):
    heads = resistor(x + length, y_h, 1.0, length, rotation=1)
    for head, net in zip(heads, (first, second)):
        stub((head.x, head.y), channel_c, net)
    x += length + 4.0
heads = resistor(snap(right - 3.0), y_h, 1.0, 3.85, rotation=1)
for head, net in zip(heads, ("cms", "cmg")):
    stub((head.x, head.y), channel_c, net)


# LARGE PASSIVES
# Long rppd resistors are bent by the PCell. Each stripe is cut so that the model's length, which
# counts a bend as 2/kappa widths plus the poly space, equals the schematic's straight length.
def stripe(length, width, bends, space=0.18):
    return snap((length - bends * (2 / 1.85 * (width + 0.006) + space)) / (bends + 1))


y_t = snap(channel_c.top + 3.5, 0.01)
x = X0 + 1.0
for length, width, bends, first, second in ((ROFF_L, 1.0, 29, "vref", "sp"), (ROFF_L, 1.0, 29, "sn", "vss"),
                                            (385, 1.0, 3, "vref", "vcm"), (385, 1.0, 3, "vcm", "vss"),
                                            (385, 0.5, 5, "outp", "cms"), (385, 0.5, 5, "outn", "cms")):
    heads = resistor(x, y_t, width, stripe(length, width, bends), bends=bends)
    for head, net in zip(heads, (first, second)):
        stub((head.x, head.y), channel_c, net, "m4")
    x = heads[-1].x + width / 2 + 3.0
x += 1.0
with open(os.path.join(ROOT, "circuits", "ota.sp")) as deck:
    SENSE = float(re.search(r"^xcs1 .* w=([\d.]+)u", deck.read(), re.M)[1])

# The sense capacitors turn their top plates to cms, so the bottom plate's substrate capacitance
# loads the outputs and not the CMFB gate.
for side, plate, sheet in ((20, "vcm", "vss"), (SENSE, "cms", "outp"), (SENSE, "cms", "outn"),
                           (OTA["cc"], "z1", "outp"), (OTA["cc"], "z2", "outn")):
    capacitor(x, y_t, side, side)
    center = snap(x + side / 2)
    wire("tm1", center, y_t + 1.0, center, y_t - 3.2, plate, 2.0)
    box("tv1", center - 0.21, y_t - 2.61, center + 0.21, y_t - 2.19)
    stub((center, y_t - 2.4), channel_c, plate, "m4", "m5")
    stub((x - 0.3, y_t + 1.0), channel_c, sheet, "m4", "m5")
    x += side + 3.0

# SPINES
# Nets that reach several channels climb on Metal4: the long ones in a column left of every row,
# the amplifier's nets to the passives right of every row, the trim bits between the array units.
for k, (net, channels) in enumerate((
        ("vss", (links_low, channel_a, channel_b, channel_c)),
        ("vref", (links_low, channel_b, channel_c)),
        ("vcm", (links_high, channel_c)),
        ("vdd", (channel_a, channel_b)),
        ("sp", (channel_a, channel_t, channel_b, channel_c)),
        ("sn", (channel_a, channel_t, channel_b, channel_c)),
        ("rp", (links_high, channel_a)),
        ("rn", (links_high, channel_a)))):
    spine(X0 - 2.0 - 0.8 * k, net, *channels)
for k, net in enumerate(("outp", "cmg", "outn", "o1n", "o1p", "vbc2", "vbc", "vbn")):
    spine(right + 0.8 * k, net, channel_b, channel_c)
gaps = [snap(X0 + SIDE / 2 + (n + 0.25) * CAP_PITCH) for n in range(17)]
gaps = [gap for gap in gaps if gap > p_end + 1.0]
for gap, net in zip(gaps, [f"{side}n{k}" for side in "pn" for k in range(4)]):
    spine(gap, net, channel_a, channel_t)

# PORTS
PORTS = {"inp": links_high, "inn": links_high, "vref": links_low, "vss": links_low, "vdd": channel_a,
         "test": channel_a, "d1": channel_a, "d1b": channel_a, "t3": channel_a, "t2": channel_a, "t1": channel_a, "t0": channel_a,
         "ib": channel_b, "outp": channel_b, "outn": channel_b, "cfp": channel_t, "cfn": channel_t}
for net, channel in PORTS.items():
    low, high = channel.spans[net]
    top.shapes(L["m3_label"]).insert(db.DText(net, db.DTrans(db.DVector((low + high) / 2, channel.y(net)))))

# DAC1's steering gates carry their schematic names too, so that a bench still finds them in a layout
# whose extraction no longer matches.
for net, name in (("g0", "xdac_g0"), ("g1", "xdac_g1")):
    low, high = channel_a.spans[net]
    top.shapes(L["m3_label"]).insert(db.DText(name, db.DTrans(db.DVector((low + high) / 2, channel_a.y(net)))))

# CHECK AND WRITE
CHANNELS = [links_low, links_high, channel_a, channel_t, channel_b, channel_c]
for channel in CHANNELS:
    channel.draw()

# Shapes of different nets must keep their layer's spacing; the kit's deck sees no nets.
clashes = []
for layer in METALS:
    nets = {}
    for kind, shape, net in drawn:
        if kind == layer and net:
            nets.setdefault(net, db.Region()).insert(db.Box(shape.to_itype(ly.dbu)))
    grown = {net: region.sized(int(SPACE[layer] / ly.dbu) - 1) for net, region in nets.items()}
    names = sorted(nets)
    for i, one in enumerate(names):
        for other in names[i + 1:]:
            touch = grown[one] & nets[other]
            if not touch.is_empty():
                clashes.append(f"{layer} {one}/{other} at {touch.bbox().center().to_dtype(ly.dbu)}")
for line in clashes[:40]:
    print("clash", line)
print(f"stage1: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(clashes)} clashes")
if clashes:
    sys.exit("stage1: nets too close, no GDS written")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)

# PICTURE
# The kit's layer colours, every level of the hierarchy, on a white ground.
if os.environ.get("STAGE1_PNG", "1") == "1":
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(ly, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(PNG, 900, int(900 * top.dbbox().height() / top.dbbox().width()), 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
