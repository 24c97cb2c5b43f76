# ----------------------------------------------------------------------------------------------
# retreg_ea.py: placement of the folded-cascode error amplifier
# ----------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units as u  # noqa: E402

CELL = "retreg_ea"
OUT = os.path.join("build", "gds", CELL + ".gds")

layout = u.new_layout()
top = layout.create_cell(CELL)

# ==============================================================================================
# Devices: name, kind, w, l, fingers, net of each source/drain strip (None: inside a series
# stack), gate net. A stack of fingers on one diffusion is a series chain of equal devices.
# ==============================================================================================
N, P = "nfet_01v8", "pfet_01v8"
T_SUB = ("TAP", "p", None, None, None, ["VSS"], None)
T_WELL = ("TAP", "n", None, None, None, ["VDD"], None)

# Folding sinks: ten strings of two, A B B A A B B A A B, each pair of strings sharing its drain
SINK_STRIPS = ["a", None, "vssa", None, "b", None, "vssa", None, "a", None, "vssa", None,
               "b", None, "vssa", None, "a", None, "vssa", None, "b"]
ROW_SINK = [
    T_SUB,
    ("XIN",   N, 0.42, 0.5, 1, ["VSS", "enb"], "EN"),
    ("XSWN",  N, 2, 0.5, 2, ["VSS", "vssa", "VSS"], "EN"),
    T_SUB,
    ("DL",    N, 1, 4, 1, ["VSS", "VSS"], "VSS"),
    ("XS",    N, 1, 4, 20, SINK_STRIPS, "VBN"),
    ("DR",    N, 1, 4, 1, ["VSS", "VSS"], "VSS"),
    T_SUB,
]
ROW_NCAS = [
    T_SUB,
    ("DL",    N, 1, 1, 1, ["VSS", "VSS"], "VSS"),
    ("XCNA",  N, 1, 1, 2, ["x", None, "a"], "VBNC"),
    ("XCNB",  N, 1, 1, 2, ["b", None, "OUT"], "VBNC"),
    ("DR",    N, 1, 1, 1, ["VSS", "VSS"], "VSS"),
    T_SUB,
]
ROW_TAIL = [
    T_WELL,
    ("XIP",   P, 0.42, 0.5, 1, ["VDD", "enb"], "EN"),
    ("XSWP",  P, 2, 0.5, 2, ["VDD", "vdda", "VDD"], "enb"),
    T_WELL,
    ("DL",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    ("XT",    P, 2, 4, 4, ["s", "vdda", "s", "vdda", "s"], "VBP"),
    ("DR",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    T_WELL,
]
ROW_PCAS = [
    T_WELL,
    ("DL",    P, 2, 1, 1, ["VDD", "VDD"], "VDD"),
    ("XCPA",  P, 2, 1, 2, ["x", None, "pa"], "VBPC"),
    ("XCPB",  P, 2, 1, 2, ["pb", None, "OUT"], "VBPC"),
    ("DR",    P, 2, 1, 1, ["VDD", "VDD"], "VDD"),
    T_WELL,
]
# mirror: the two strings of two share the supply strip in the middle
ROW_MIRROR = [
    T_WELL,
    ("DL",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    ("XM",    P, 2, 4, 4, ["pa", None, "vdda", None, "pb"], "x"),
    ("DR",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    T_WELL,
]

# Input pair: 6 fingers a side, w=20 l=0.5, rows A B B A A B over B A A B B A. A is XPP (gate INP,
# drain a), B is XPN (gate INN, drain b); neighbouring fingers share a source or a drain.
PAIR_W, PAIR_L = 20, 0.5
PAIR_ROWS = [
    ("ABBAAB", ["a", "s", "b", "s", "a", "s", "b"]),
    ("BAABBA", ["b", "s", "a", "s", "b", "s", "a"]),
]
PAIR_BUSES = {"s": 4000, "a": 10000, "b": 16000}

LEFT = ["VSS", "VDD", "vssa", "vdda", "enb", "EN", "x", "pa", "pb", "OUT",
        "VBN", "VBNC", "VBP", "VBPC", "s", "a", "b", "INP", "INN"]
PORTS = ["VDD", "VSS", "EN", "INP", "INN", "OUT", "VBP", "VBPC", "VBN", "VBNC"]

DEVICE_GAP = 1000
TRACK_PITCH = 800
TRACK_CLEAR = 700  # device edge to its first track
WELL_GAP = 2000    # between the supply's n-well and the pair's

# ==============================================================================================
# Placement
# ==============================================================================================
tracks = {}   # net -> list of (y, x_min, x_max)


def Tap(x0, y0, height, kind):
    return u.TapColumn(top, x0, y0, height, kind)


def add_track(net, y, xs):
    tracks.setdefault(net, []).append((y, min(xs), max(xs)))


def place_row(row, y0):
    """Draw a row's devices from x = 0; return (spec, unit) pairs."""
    placed = []
    x = 0
    height = max(max(spec[2] or 0 for spec in row), 1)
    for spec in row:
        name, kind, w, l, nf = spec[:5]
        if name == "TAP":
            unit = Tap(x, y0, u.nm(height), kind)
        else:
            unit = u.mos(top, kind, x, y0, w, l, nf, well=False)
        placed.append((spec, unit))
        x += unit.width + DEVICE_GAP
    return placed


def row_nets(row, gates):
    nets = []
    for spec in row:
        for net in ([spec[6]] if gates else spec[5]):
            if net and net not in nets:
                nets.append(net)
    return nets


def gate_tracks(placed, y_first):
    """Stubs up from each gate strap to one track a net; return the next free height."""
    nets = row_nets([spec for spec, _ in placed], gates=True)
    heights = {net: y_first + i * TRACK_PITCH for i, net in enumerate(nets)}
    for net in nets:
        xs = []
        for spec, unit in placed:
            if spec[6] == net:
                x = (unit.gate_x1 + unit.gate_x2) // 2
                u.wire(top, "met1", x, unit.gate_y, x, heights[net])
                u.via1(top, x, heights[net])
                xs.append(x)
        add_track(net, heights[net], xs)
    return y_first + len(nets) * TRACK_PITCH


def strip_tracks(row, y_first):
    """Heights of one track a net for a row's strips, from y_first up; return them and the top."""
    nets = row_nets(row, gates=False)
    heights = {net: y_first + i * TRACK_PITCH for i, net in enumerate(nets)}
    return heights, y_first + (len(nets) - 1) * TRACK_PITCH


def strip_stubs(placed, heights):
    """Stubs down from each strip to its net's track."""
    xs = {}
    for spec, unit in placed:
        for net, x in zip(spec[5], unit.columns):
            if net:
                u.wire(top, "met1", x, unit.y0, x, heights[net])
                u.via1(top, x, heights[net])
                xs.setdefault(net, []).append(x)
    for net, x_list in xs.items():
        add_track(net, heights[net], x_list)


def row_top(placed):
    return max(unit.top for _, unit in placed)


def row_right(placed):
    return max(unit.x0 + unit.width for _, unit in placed)


def stacked_row(row, y):
    """Strip tracks, the row above them, and its gate tracks; return the row and the next height."""
    heights, y = strip_tracks(row, y)
    placed = place_row(row, y + TRACK_CLEAR)
    strip_stubs(placed, heights)
    return placed, gate_tracks(placed, row_top(placed) + TRACK_CLEAR)


def tie_dummy(unit):
    """Gate strap to every strip of a pair dummy, in met1 (the pair has no gate tracks)."""
    y_strap = unit.gate_y - 115
    u.box(top, "met1", unit.columns[0] - 130, y_strap, unit.columns[-1] + 130, unit.gate_y + 115)
    for x in unit.columns:
        u.box(top, "met1", x - 130, unit.y0 + unit.w, x + 130, y_strap)


# ==============================================================================================
# NMOS rows: folding sinks, then the N cascodes
# ==============================================================================================
y = 0
row_sink, y = stacked_row(ROW_SINK, y)
above_sink = y
row_ncas, y = stacked_row(ROW_NCAS, y)

# ==============================================================================================
# PMOS rows in one n-well: tail and enable, P cascodes, mirror
# ==============================================================================================
row_tail, y = stacked_row(ROW_TAIL, y)
row_pcas, y = stacked_row(ROW_PCAS, y)
row_mirror, y = stacked_row(ROW_MIRROR, y)
p_rows = (row_tail, row_pcas, row_mirror)
well_right = max(row_right(r) for r in p_rows) + 500
well_top = row_top(row_mirror)
u.box(top, "nwell", -500, row_tail[0][1].y0 - 500, well_right, well_top)

# ==============================================================================================
# Input pair: two rows in their own n-well, tied to the common source, right of the PMOS rows.
# Its nets leave on met3 to the outermost trunks, which no other net's met2 track crosses.
# ==============================================================================================
lines = {}    # net -> list of (y, x) of a met3 line from the pair's edge to its trunk
w_pair = u.nm(PAIR_W)
pair_x = well_right + WELL_GAP + 180
PAIR_PITCH = w_pair + 2 * u.HEAD + 1000


def pair_levels(y0):
    """(net, y) of every met3 line of a pair whose lower row starts at y0."""
    levels = []
    for row in range(len(PAIR_ROWS)):
        base = y0 + row * PAIR_PITCH
        levels += [(net, base + offset) for net, offset in PAIR_BUSES.items()]
        levels += [("INP", base + w_pair + 320), ("INN", base - 320)]
    return levels


def crossed(net, y_line):
    """True when a met2 track of a net with an outer trunk passes near the line's via stack."""
    return any(LEFT.index(other) > LEFT.index(net) and abs(y_track - y_line) < 700
               for other, runs in tracks.items() for y_track, _, _ in runs)


# lowest start above the sinks' gate tracks whose lines clear every track crossing their trunks
pair_y = above_sink + 1000 + u.HEAD + 500
while any(crossed(net, y_line) for net, y_line in pair_levels(pair_y)):
    pair_y += 100
edge_x = pair_x - 1000
pair_units = []
pair_fingers = {"A": [], "B": []}
for pattern, strips in PAIR_ROWS:
    tap_unit = Tap(pair_x, pair_y, w_pair, "n")
    left = u.mos(top, P, pair_x + 410 + DEVICE_GAP, pair_y, PAIR_W, PAIR_L, 1, well=False)
    x = left.x0 + left.width + DEVICE_GAP
    sides = ["top" if side == "A" else "bottom" for side in pattern]
    fingers = u.mos_split(top, P, x, pair_y, PAIR_W, PAIR_L, sides, well=False)
    for side, centre in zip(pattern, fingers.finger_centres()):
        pair_fingers[side].append(centre)
    x = fingers.x0 + fingers.width + DEVICE_GAP
    right = u.mos(top, P, x, pair_y, PAIR_W, PAIR_L, 1, well=False)
    for dummy in (left, right):
        tie_dummy(dummy)

    # buses over the diffusion, out to the pair's edge
    placed = [(["s"], tap_unit), (["s", "s"], left), (strips, fingers), (["s", "s"], right)]
    for net, offset in PAIR_BUSES.items():
        xs = [x for nets, unit in placed for n, x in zip(nets, unit.columns) if n == net]
        for x in xs:
            u.via1(top, x, pair_y + offset)
        u.wire(top, "met2", edge_x, pair_y + offset, max(xs), pair_y + offset)
        lines.setdefault(net, []).append((pair_y + offset, edge_x))

    # gate straps: A on top (INP), B below (INN)
    for side, net in (("top", "INP"), ("bottom", "INN")):
        x1, _ = fingers.gate_x[side]
        u.via1(top, x1 + 160, fingers.gate_y[side])
        u.wire(top, "met2", edge_x, fingers.gate_y[side], x1 + 160, fingers.gate_y[side])
        lines.setdefault(net, []).append((fingers.gate_y[side], edge_x))
    pair_units.append((tap_unit, right))
    pair_y += PAIR_PITCH

for runs in lines.values():
    for y_line, x in runs:
        u.via2(top, x, y_line)

pair_bottom = pair_units[0][0].y0 - u.HEAD
pair_top = pair_units[-1][0].y0 + w_pair + u.HEAD
pair_right = max(r.x0 + r.width for _, r in pair_units)
u.box(top, "nwell", pair_x - 180, pair_bottom - 500, pair_right + 500, pair_top + 500)

# ==============================================================================================
# Substrate tap under the rows
# ==============================================================================================
all_right = max(max(row_right(r) for r in (row_sink, row_ncas) + p_rows), pair_right)
TAP_X = -1610
u.tap(top, TAP_X, -1610, all_right, -1200)
ends = {"VSS": [(TAP_X + 205, -1405)]}

# ==============================================================================================
# Trunks: every net with more than one track, left of the rows
# ==============================================================================================
left_edge = TAP_X - 800
trunk_x = {}
for net in LEFT:
    if len(tracks.get(net, [])) + len(ends.get(net, [])) + len(lines.get(net, [])) > 1:
        trunk_x[net] = left_edge - len(trunk_x) * 700


def trunk_ys(net):
    return ([t[0] for t in tracks.get(net, [])] + [p[1] for p in ends.get(net, [])] +
            [line[0] for line in lines.get(net, [])])


for net, x in trunk_x.items():
    ys = trunk_ys(net)
    u.wire(top, "met1", x, min(ys), x, max(ys))
    for y_track, x1, x2 in tracks.get(net, []):
        u.wire(top, "met2", min(x1, x), y_track, max(x2, x), y_track)
        u.via1(top, x, y_track)
    for hx, hy in ends.get(net, []):
        u.wire(top, "met1", hx, hy, x, hy)
    for y_line, x_line in lines.get(net, []):
        u.wire(top, "met3", x, y_line, x_line, y_line)
        u.via2(top, x, y_line)
        u.via1(top, x, y_line)

for net, runs in tracks.items():
    if net not in trunk_x:
        for y_track, x1, x2 in runs:
            u.wire(top, "met2", x1, y_track, x2, y_track)

# ==============================================================================================
# Matching
# ==============================================================================================
# A sink string's side is the net of its outer strip, as the vssa strips lie between strings.
sinks = [unit for spec, unit in row_sink if spec[0] == "XS"][0]
strings = {"a": [], "b": []}
for k in range(len(SINK_STRIPS) // 2):
    net = [n for n in SINK_STRIPS[2 * k:2 * k + 3:2] if n != "vssa"][0]
    strings[net].append((sinks.columns[2 * k + 1], sinks.y0 + sinks.w // 2))
u.check_centroids("the amplifier's input pair (XPP and XPN)",
                  {"XPP": pair_fingers["A"], "XPN": pair_fingers["B"]})
# Five strings a side on ten places leave at least a fifth of a string's pitch between centroids.
string_pitch = sinks.columns[2] - sinks.columns[0]
u.check_centroids("the amplifier's folding sinks (XSA and XSB)",
                  {"XSA": strings["a"], "XSB": strings["b"]}, limit=string_pitch // 5)

# ==============================================================================================
# Ports
# ==============================================================================================
for net in PORTS:
    if net in trunk_x:
        ys = trunk_ys(net)
        u.label(top, "met1", trunk_x[net], (min(ys) + max(ys)) // 2, net)
    else:
        y_track, x1, x2 = tracks[net][0]
        u.label(top, "met2", (x1 + x2) // 2, y_track, net)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
