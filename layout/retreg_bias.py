# ----------------------------------------------------------------------------------------------
# retreg_bias.py: placement of the beta-multiplier bias
# ----------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units as u  # noqa: E402

CELL = "retreg_bias"
OUT = os.path.join("build", "gds", CELL + ".gds")

layout = u.new_layout()
top = layout.create_cell(CELL)

# ==============================================================================================
# Devices: name, kind, w, l, fingers, net of each source/drain strip (None: inside a series
# stack), gate net. A stack of fingers on one diffusion is a series chain of equal devices.
# ==============================================================================================
N, P, HV = "nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5"

# XN1 in the middle of XN2a..d, a dummy at each end
ROW_A = [
    ("DL",    N, 10, 4, 1, ["VSS", "VSS"], "VSS"),
    ("XN2a",  N, 10, 4, 1, ["s2", "VBP"], "g1"),
    ("XN2b",  N, 10, 4, 1, ["s2", "VBP"], "g1"),
    ("XN1",   N, 10, 4, 1, ["VSS", "g1"], "g1"),
    ("XN2c",  N, 10, 4, 1, ["s2", "VBP"], "g1"),
    ("XN2d",  N, 10, 4, 1, ["s2", "VBP"], "g1"),
    ("DR",    N, 10, 4, 1, ["VSS", "VSS"], "VSS"),
]
T_SUB = ("TAP", "p", None, None, None, ["VSS"], None)
T_WELL = ("TAP", "n", None, None, None, ["VDD"], None)
ROW_B = [
    T_SUB,
    ("XE5",   N, 0.42, 0.5, 1, ["VSS", "g1"], "enb"),
    ("XS7",   N, 0.42, 1, 1, ["g1", "sy"], "su"),
    ("XS5",   N, 0.42, 1, 1, ["sy", "VDD"], "EN"),
    ("XIN",   N, 0.42, 1, 1, ["VSS", "enb"], "EN"),
    ("XIN2",  N, 0.42, 1, 1, ["VSS", "su"], "sd"),
    ("XE3",   N, 0.42, 0.5, 1, ["VSS", "VBN"], "enb"),
    ("XNC3B", N, 1, 1, 1, ["x4", "VBN"], "VBN"),
    ("XNC3",  N, 1, 1, 1, ["x4", "VBN"], "VBNC"),
    T_SUB,
    ("XN3",   N, 1, 4, 1, ["VSS", "x4"], "VBN"),
    ("XE4",   N, 0.42, 0.5, 1, ["VSS", "VBNC"], "enb"),
    ("XG",    N, 1, 1, 4, ["VBNC", None, None, None, "rn"], "VBNC"),
    T_SUB,
    ("XK",    N, 1, 4, 4, ["VBPC", None, None, None, "VSS"], "VBN"),
    T_SUB,
    ("XSD",   HV, 0.42, 4, 1, ["g1", "sd"], "VBP"),
]
# XP1 and XP2 side by side, a shorted dummy of the same size on each side
ROW_C = [
    T_WELL,
    ("XE1",   P, 0.42, 0.5, 1, ["VDD", "VBP"], "EN"),
    ("XE2",   P, 0.42, 0.5, 1, ["VDD", "VBPC"], "EN"),
    ("XIP",   P, 0.42, 1, 1, ["VDD", "enb"], "EN"),
    ("XIP2",  P, 0.42, 1, 1, ["VDD", "su"], "sd"),
    ("XSP",   P, 0.42, 4, 1, ["VDD", "sd"], "VBP"),
    T_WELL,
    ("XP3",   P, 2, 4, 1, ["VDD", "VBN"], "VBP"),
    ("DL",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    ("XP1",   P, 2, 4, 1, ["VDD", "g1"], "VBP"),
    ("XP2",   P, 2, 4, 1, ["VDD", "VBP"], "VBP"),
    ("DR",    P, 2, 4, 1, ["VDD", "VDD"], "VDD"),
    T_WELL,
    ("XP4",   P, 2, 4, 4, ["VDD", None, None, None, "VBNC"], "VBP"),
    ("XQ",    P, 2, 1, 4, ["rp", None, None, None, "VBPC"], "VBPC"),
    T_WELL,
]

# Resistors: rows of straight units in series, bottom to top. XR 59.6 um, XRN 452 um, XRP 523 um.
# name, width, unit length, units, net at the first unit's start, net at the far end
RESISTORS = [
    ("XRP", 0.35, 58.11, 9, "VDD", "rp"),
    ("XRN", 0.35, 56.5, 8, "VSS", "rn"),
    ("XR",  0.69, 29.8, 2, "VSS", "s2"),
]

# Trunks (met1) beside the rows, innermost first
LEFT = ["VSS", "s2", "rn", "rp", "g1", "enb", "EN", "su", "sd", "sy", "x4"]
RIGHT = ["VDD", "VBP", "VBPC", "VBN", "VBNC"]
PORTS = ["VDD", "VSS", "EN", "VBP", "VBPC", "VBN", "VBNC"]

DEVICE_GAP = 1000
HV_GAP = 2500      # LV diffusion to the thick-oxide device
TRACK_PITCH = 800
TRACK_CLEAR = 700  # device edge to its first track
ROW_A_BUSES = {"VSS": 1500, "s2": 3800, "g1": 6200, "VBP": 8500}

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
        if kind == HV:
            x += HV_GAP - DEVICE_GAP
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


# ==============================================================================================
# Row A: XN1 and XN2a..d, buses over the diffusion
# ==============================================================================================
row_a = place_row(ROW_A, 0)
for spec, unit in row_a:
    for net, x in zip(spec[5], unit.columns):
        u.via1(top, x, ROW_A_BUSES[net])
for net, y in ROW_A_BUSES.items():
    add_track(net, y, [x for spec, unit in row_a for n, x in zip(spec[5], unit.columns) if n == net])
y = gate_tracks(row_a, row_top(row_a) + TRACK_CLEAR)

# ==============================================================================================
# Row B: the other NMOS
# ==============================================================================================
heights, y = strip_tracks(ROW_B, y)
row_b_y = y + TRACK_CLEAR
row_b = place_row(ROW_B, row_b_y)
strip_stubs(row_b, heights)
y = gate_tracks(row_b, row_top(row_b) + TRACK_CLEAR)

# ==============================================================================================
# Row C: the PMOS, in one n-well
# ==============================================================================================
heights, y = strip_tracks(ROW_C, y)
row_c_y = y + TRACK_CLEAR
row_c = place_row(ROW_C, row_c_y)
strip_stubs(row_c, heights)
y = gate_tracks(row_c, row_top(row_c) + TRACK_CLEAR)

# ==============================================================================================
# Resistors
# ==============================================================================================
RES_X = 2080
RES_PITCH = 1000
res_y0 = y + 1500
ends = {}     # net -> list of (x, y) of a free head, with the side it is on
strip = 0
for name, width, length, count, first_net, last_net in RESISTORS:
    units = [u.res_xhigh_po(top, RES_X, res_y0 + (strip + i) * RES_PITCH, width, length)
             for i in range(count)]
    strip += count
    # the first unit starts on the right for VDD, on the left otherwise
    side = 1 if first_net == "VDD" else 0
    ends.setdefault(first_net, []).append((units[0].ends[side], side))
    for a, b in zip(units, units[1:]):
        side = 1 - side
        (xa, ya), (xb, yb) = a.ends[side], b.ends[side]
        u.box(top, "met1", xa - 300, ya, xb + 300, yb)
    ends.setdefault(last_net, []).append((units[-1].ends[1 - side], 1 - side))
res_top = res_y0 + (strip - 1) * RES_PITCH + 690
res_right = RES_X + max(u.nm(r[2]) for r in RESISTORS) + u.RES_HEAD
u.box(top, "psdm", RES_X - u.RES_HEAD - 110, res_y0 - 110, res_right + 110, res_top + 110)
u.box(top, "npc", RES_X - u.RES_HEAD - 95, res_y0 - 95, res_right + 95, res_top + 95)

# ==============================================================================================
# Taps, wells and markers
# ==============================================================================================
row_right = max(unit.x0 + unit.width for row in (row_a, row_b, row_c) for _, unit in row)
TAP_X = -1610
u.tap(top, TAP_X, -1610, row_right, -1200)
ends.setdefault("VSS", []).append(((TAP_X + 205, -1405), 0))
c_y1 = row_c_y
c_y2 = row_top(row_c)
u.box(top, "nwell", -500, c_y1 - 500, row_right + 500, c_y2)

# ==============================================================================================
# Trunks: every net with more than one track or a resistor head
# ==============================================================================================
left_edge = TAP_X - 800
right_edge = max(row_right, res_right) + 1000
trunk_x = {}
needed = [net for net in LEFT + RIGHT
          if len(tracks.get(net, [])) + len(ends.get(net, [])) > 1 or
          (net in ends and net not in ("VSS", "VDD"))]
for net in needed:
    if net in LEFT:
        trunk_x[net] = left_edge - len([n for n in trunk_x if n in LEFT]) * 700
    else:
        trunk_x[net] = right_edge + len([n for n in trunk_x if n in RIGHT]) * 700

for net, x in trunk_x.items():
    ys = [t[0] for t in tracks.get(net, [])] + [point[1] for point, _ in ends.get(net, [])]
    u.wire(top, "met1", x, min(ys), x, max(ys))
    for y_track, x1, x2 in tracks.get(net, []):
        u.wire(top, "met2", min(x1, x), y_track, max(x2, x), y_track)
        u.via1(top, x, y_track)
    for (hx, hy), side in ends.get(net, []):
        if net in ("VSS", "VDD"):
            # innermost trunk: straight met1 from the head or tap
            u.wire(top, "met1", hx, hy, x, hy)
        else:
            u.via1(top, hx, hy)
            u.wire(top, "met2", hx, hy, x, hy)
            u.via1(top, x, hy)

# nets on a single track
for net, runs in tracks.items():
    if net not in trunk_x:
        for y_track, x1, x2 in runs:
            u.wire(top, "met2", x1, y_track, x2, y_track)

# ==============================================================================================
# Matching
# ==============================================================================================
# the units of XN1 and of XN2a..d, told apart by their drains
k_row = {"g1": [], "VBP": []}
for spec, unit in row_a:
    if spec[5][1] in k_row:
        k_row[spec[5][1]].append(unit.centre())
u.check_centroids("the bias's K row (XN1 among XN2a..d)", {"XN1": k_row["g1"], "XN2": k_row["VBP"]})

# ==============================================================================================
# Ports
# ==============================================================================================
for net in PORTS:
    if net in trunk_x:
        ys = [t[0] for t in tracks.get(net, [])] + [p[1] for p, _ in ends.get(net, [])]
        u.label(top, "met1", trunk_x[net], (min(ys) + max(ys)) // 2, net)
    else:
        y_track, x1, x2 = tracks[net][0]
        u.label(top, "met2", (x1 + x2) // 2, y_track, net)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
