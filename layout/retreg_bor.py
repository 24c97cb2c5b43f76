# ----------------------------------------------------------------------------------------------
# retreg_bor.py: placement of the brown-out detector
# ----------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units as u  # noqa: E402

CELL = "retreg_bor"
OUT = os.path.join("build", "gds", CELL + ".gds")

layout = u.new_layout()
top = layout.create_cell(CELL)

# ==============================================================================================
# Devices: name, kind, w, l, fingers, net of each source/drain strip (None: inside a series
# stack), gate net. A stack of fingers on one diffusion is a series chain of equal devices.
# ==============================================================================================
# The comparator's output node first and the delay's ramp node delay set the detector's speed, so
# their devices sit at the left ends of the rows, clear of XCW's plate.
N, NL, P = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"
T_SUB = ("TAP", "p", None, None, None, ["VSS"], None)
T_WELL = ("TAP", "n", None, None, None, ["VDD"], None)
DUMMY = ("D", N, 1, 4, 1, ["VSS", "VSS"], "VSS")
GAP = ("GAP", None, None, 3.16, None, [], None)   # XMFD, XMSN and the gap between them, um

# Mirror load: each string of six is two halves of three, and the halves cross over two rows
# (drawn as XLDC and XLDA on diode, XLFC and XLFA on first), so both strings share one centroid.
ROW_SOURCE = [
    T_SUB, GAP, T_SUB, DUMMY,
    ("XLDC",  N, 1, 4, 3, ["ldb", None, None, "VSS"], "diode"),
    T_SUB,
    ("XLFC",  N, 1, 4, 3, ["VSS", None, None, "lfb"], "diode"),
    DUMMY, T_SUB,
    ("XMD",   N, 1, 4, 4, ["VSS", None, None, None, "delay1"], "VBN"),
    T_SUB,
]
# XMSN's gate has no track. Its strap runs on to a jumper that comes down to first's strip track.
ROW_OUTPUT = [
    T_SUB,
    ("XMFD",  N, 0.42, 0.5, 1, ["VSS", "first"], "enable_b"),
    ("XMSN",  NL, 0.84, 0.5, 1, ["VSS", "second"], None),
    T_SUB, DUMMY,
    ("XLFA",  N, 1, 4, 3, ["first", None, None, "lfb"], "diode"),
    T_SUB,
    ("XLDA",  N, 1, 4, 3, ["ldb", None, None, "diode"], "diode"),
    DUMMY, T_SUB,
]
MIRROR = {"XLD": ("XLDC", "XLDA"), "XLF": ("XLFC", "XLFA")}

# Logic: the delay's switch pair, the inverters, the slow inverter and the NOR latch, one column a
# gate. Each column's NMOS sits below the shared gate tracks and its PMOS above them, its gate
# contacted below. name, gate, NMOS w, l, strips, PMOS w, strips
LOGIC = [
    ("XMDS/P", "brown",  0.42, 0.5, ["delay1", "delay"], 0.84, ["VDD", "delay"]),
    ("XIS1",   "delay",  0.42, 1,   ["VSS", "set_b1"],   0.84, ["VDD", "set_b1"]),
    ("XIS2",   "set_b1", 0.42, 0.5, ["VSS", "set_b2"],   0.84, ["VDD", "set_b2"]),
    ("XIS3",   "set_b2", 0.42, 0.5, ["VSS", "set"],      0.84, ["VDD", "set"]),
    ("XIEN",   "EN",     0.42, 0.5, ["VSS", "enable_b"], 0.84, ["VDD", "enable_b"]),
    ("XIBR",   "second", 0.42, 0.5, ["VSS", "brown"],    0.84, ["VDD", "brown"]),
    ("XIAR",   "ARM",    0.42, 0.5, ["VSS", "clear"],    0.84, ["VDD", "clear"]),
    ("XNQ.A",  "clear",  0.42, 0.5, ["VSS", "flag"],     1.68, ["VDD", "nq1"]),
    ("XNQ.B",  "flag_b", 0.42, 0.5, ["VSS", "flag"],     1.68, ["nq1", "flag"]),
    ("XNQB.A", "set",    0.42, 0.5, ["VSS", "flag_b"],   1.68, ["VDD", "nqb1"]),
    ("XNQB.B", "flag",   0.42, 0.5, ["VSS", "flag_b"],   1.68, ["nqb1", "flag_b"]),
]
ROW_LOGIC_N = ([T_SUB] + [(name, N, w, l, 1, n, gate) for name, gate, w, l, n, _, _ in LOGIC] +
               [T_SUB])
ROW_LOGIC_P = ([T_WELL] + [(name, P, w, l, 1, p, gate) for name, gate, _, l, _, w, p in LOGIC] +
               [T_WELL])

ROW_SECOND = [
    T_WELL,
    ("XMS",   P, 2, 4, 4, ["VDD", None, None, None, "second"], "VBP"),
    T_WELL,
    ("XMSU",  P, 0.84, 0.5, 1, ["VDD", "second"], "EN"),
    T_WELL,
]

# Tail: string A (XMTA1..5) with the switch XMTS beside it, and string B (XMTB1..5) above A on the
# same x. Each string is one diffusion with common at its left end.
TAIL_W, TAIL_L, TAIL_UNITS = 2, 4, 5   # unit w and l (um), units a string
SWITCH_L = 0.5
TAIL_ROW_PITCH = 3000                  # string A's diffusion to string B's, nm

# Input pair: eight fingers a side, w=4 l=4, rows A B B A A B B A over B A A B B A A B. A is XMR1..8 (gate
# VREFH, drain diode), B is XMB1..8 (gate BO, drain first); neighbours share a source or a drain.
PAIR_W, PAIR_L = 4, 4
PAIR_ROWS = [
    ("ABBAABBA", ["diode", "common", "first", "common", "diode", "common", "first", "common", "diode"]),
    ("BAABBAAB", ["first", "common", "diode", "common", "first", "common", "diode", "common", "first"]),
]
PAIR_GATES = {"A": ("top", "VREFH"), "B": ("bottom", "BO")}
PAIR_BUSES = {"common": 500, "diode": 1500, "first": 2500}
PAIR_WELL = 3500   # the lower row's well line, from the tap frame out to XCW and the filter

# Well filter: seven straight units in series, VDD at the left end of the lowest, well at the
# right end of the highest
RES_W, RES_L, RES_UNITS = 0.35, 100, 7
RES_PITCH = 1000

# Trunks (met1) left of the rows, innermost first. first and common have none: each joins its
# two pair buses by a met3 riser over the pair.
LEFT = ["VSS", "delay", "diode", "BO", "VREFH", "delay1", "VDD", "ldb", "lfb", "second",
        "brown", "enable_b", "EN", "set_b1", "set_b2", "set", "clear", "flag", "flag_b"]
RISERS = {"first": 1, "common": 3}   # the pair finger each riser passes over
PORTS = ["VDD", "VSS", "EN", "ARM", "BO", "VREFH", "VBP", "VBN"]

DEVICE_GAP = 1000
TRACK_PITCH = 800
TRACK_CLEAR = 700  # device edge to its first track
ROW_CLEAR = 1500   # resistors to the guard ring, guard ring to the first track
RING_CLEAR = 1000  # guard ring to the pair's n-well
TAP_CLEAR = 600    # poly to the pair's tap frame
VIA_CLEAR = 500    # a MIM's via2 to the nearest stub via on its track
WELL_MIM, WELL_MIM_L = 70, 70
DELAY_MIM, DELAY_MIM_L = 7, 7

# ==============================================================================================
# Placement
# ==============================================================================================
tracks = {}   # net -> list of [y, x_min, x_max, stub xs]
lines = {}    # net -> list of (y, x) of a met2 line from the pair to its trunk
buses = {}    # net -> list of [y, x_min, x_max] of a pair bus joined by a riser, not a trunk
ends = {}     # net -> list of ((x, y), met1) of a point joined to its trunk, in met1 or on met2


def Tap(x0, y0, height, kind):
    return u.TapColumn(top, x0, y0, height, kind)


def place_row(row, y0, gates="top"):
    """Draw a row's devices from x = 0, gates contacted above or below; return (spec, unit)."""
    placed = []
    x = 0
    height = max(max(spec[2] or 0 for spec in row), 1)
    for spec in row:
        name, kind, w, l, nf = spec[:5]
        if name == "GAP":
            x += u.nm(l) + DEVICE_GAP
            continue
        if name == "TAP":
            unit = Tap(x, y0, u.nm(height), kind)
        elif gates == "top":
            unit = u.mos(top, kind, x, y0, w, l, nf, well=False)
        else:
            unit = u.mos_split(top, kind, x, y0, w, l, ["bottom"] * nf, well=False)
            unit.gate_y = unit.gate_y["bottom"]
            unit.gate_x1, unit.gate_x2 = unit.gate_x["bottom"]
            unit.top = y0 + unit.w + u.ENDCAP
        placed.append((spec, unit))
        x += unit.width + DEVICE_GAP
    return placed


def row_top(placed):
    return max(unit.top for _, unit in placed)


def row_right(placed):
    return max(unit.x0 + unit.width for _, unit in placed)


def unique(nets):
    return [net for i, net in enumerate(nets) if net and net not in nets[:i]]


def strip_nets(row):
    return unique([net for spec in row for net in spec[5]])


def gate_nets(row):
    return unique([spec[6] for spec in row])


def plan(nets, y_first):
    """One track height a net from y_first up; return them and the last."""
    heights = {net: y_first + i * TRACK_PITCH for i, net in enumerate(nets)}
    return heights, y_first + (len(nets) - 1) * TRACK_PITCH


def strip_ends(placed, upward=False):
    return [(net, x, unit.y0 + unit.w if upward else unit.y0)
            for spec, unit in placed for net, x in zip(spec[5], unit.columns) if net]


def gate_ends(placed):
    return [(spec[6], (unit.gate_x1 + unit.gate_x2) // 2, unit.gate_y)
            for spec, unit in placed if spec[6]]


def stubs(points, heights):
    """A met1 stub from each point to its net's track, with its via; then the tracks."""
    xs = {}
    for net, x, y in points:
        u.wire(top, "met1", x, y, x, heights[net])
        u.via1(top, x, heights[net])
        xs.setdefault(net, []).append(x)
    for net, x_list in xs.items():
        tracks.setdefault(net, []).append([heights[net], min(x_list), max(x_list), x_list])


def stacked_row(row, y):
    """Strip tracks, the row above them, and its gate tracks; return the row and the next height."""
    # first's strip track goes nearest the row, which keeps its stubs and XMSN's jumper short
    heights, y = plan(sorted(strip_nets(row), key=lambda net: net == "first"), y)
    placed = place_row(row, y + TRACK_CLEAR)
    stubs(strip_ends(placed), heights)
    heights, y = plan(gate_nets(row), row_top(placed) + TRACK_CLEAR)
    stubs(gate_ends(placed), heights)
    return placed, y + TRACK_PITCH


def track(net, y):
    return [t for t in tracks[net] if t[0] == y][0]


def reach(net, y, x):
    """Lengthen a net's track at height y to x."""
    run = track(net, y)
    run[1], run[2] = min(run[1], x), max(run[2], x)


def via_room(net, x):
    """Heights of the net's tracks that pass x with no stub via within VIA_CLEAR of it."""
    return [t[0] for t in tracks.get(net, [])
            if t[1] <= x <= t[2] and all(abs(x - xs) >= VIA_CLEAR for xs in t[3])]


# ==============================================================================================
# Well filter
# ==============================================================================================
res_l = u.nm(RES_L)
RES_X = u.RES_HEAD
strips = [u.res_xhigh_po(top, RES_X, i * RES_PITCH, RES_W, RES_L) for i in range(RES_UNITS)]
side = 0
ends.setdefault("VDD", []).append((strips[0].ends[side], False))
for a, b in zip(strips, strips[1:]):
    side = 1 - side
    (xa, ya), (xb, yb) = a.ends[side], b.ends[side]
    u.box(top, "met1", xa - 300, ya, xb + 300, yb)
filter_end = strips[-1].ends[1 - side]
res_top = (RES_UNITS - 1) * RES_PITCH + u.nm(RES_W)
res_right = RES_X + res_l + u.RES_HEAD
u.box(top, "psdm", -110, -110, res_right + 110, res_top + 110)
u.box(top, "npc", -95, -95, res_right + 95, res_top + 95)

# ==============================================================================================
# Input pair in its own n-well, in a tap frame on well, inside a guard ring on VSS
# ==============================================================================================
w_pair = u.nm(PAIR_W)
pair_x = u.RING + RING_CLEAR + 500
frame_y = res_top + ROW_CLEAR + u.RING + RING_CLEAR + 500
rows_y = []
y_row = frame_y + 410 + TAP_CLEAR + u.HEAD
for _ in PAIR_ROWS:
    rows_y.append(y_row)
    y_row += w_pair + 2 * (u.HEAD + TAP_CLEAR) + 410
frame_strips = [frame_y] + [y0 + w_pair + u.HEAD + TAP_CLEAR for y0 in rows_y]

pair_fingers = {"A": [], "B": []}
for (pattern, nets), y0 in zip(PAIR_ROWS, rows_y):
    x = pair_x + 410 + DEVICE_GAP
    left = u.mos(top, P, x, y0, PAIR_W, PAIR_L, 1, well=False)
    x = left.x0 + left.width + DEVICE_GAP
    sides = [PAIR_GATES[side][0] for side in pattern]
    fingers = u.mos_split(top, P, x, y0, PAIR_W, PAIR_L, sides, well=False)
    for side, centre in zip(pattern, fingers.finger_centres()):
        pair_fingers[side].append(centre)
    x = fingers.x0 + fingers.width + DEVICE_GAP
    right = u.mos(top, P, x, y0, PAIR_W, PAIR_L, 1, well=False)
    frame_right = right.x0 + right.width + DEVICE_GAP + 410

    # dummies: gate strap to every strip, then a bar to the frame at mid height
    for dummy, frame_x, strip_x in ((left, pair_x + 205, left.columns[0]),
                                    (right, frame_right - 205, right.columns[-1])):
        y_strap = dummy.gate_y - 115
        u.box(top, "met1", dummy.columns[0] - 130, y_strap, dummy.columns[-1] + 130,
              dummy.gate_y + 115)
        for x in dummy.columns:
            u.box(top, "met1", x - 130, dummy.y0 + dummy.w, x + 130, y_strap)
        u.wire(top, "met1", frame_x, y0 + w_pair // 2, strip_x, y0 + w_pair // 2)

    # buses over the diffusion, out to the trunks or to a riser
    for net, offset in PAIR_BUSES.items():
        xs = [x for n, x in zip(nets, fingers.columns) if n == net]
        for x in xs:
            u.via1(top, x, y0 + offset)
        if net in RISERS:
            buses.setdefault(net, []).append([y0 + offset, min(xs), max(xs)])
        else:
            lines.setdefault(net, []).append((y0 + offset, max(xs)))

    # gate straps: A on top (VREFH), B below (BO)
    for side, net in PAIR_GATES.values():
        x1, _ = fingers.gate_x[side]
        u.via1(top, x1 + 160, fingers.gate_y[side])
        lines.setdefault(net, []).append((fingers.gate_y[side], x1 + 160))

# tap frame: strips below, between and above the rows, columns at both ends abutting them
for y_strip in frame_strips:
    u.tap(top, pair_x, y_strip, frame_right, y_strip + 410, kind="n")
for a, b in zip(frame_strips, frame_strips[1:]):
    for x in (pair_x, frame_right - 410):
        u.tap(top, x, a + 410, x + 410, b, kind="n")
        u.box(top, "li", x + 120, a + 205, x + 290, b + 205)
        u.box(top, "met1", x + 60, a + 205, x + 350, b + 205)
frame_top = frame_strips[-1] + 410
u.box(top, "nwell", pair_x - 500, frame_y - 500, frame_right + 500, frame_top + 500)

ring = (0, frame_y - 500 - RING_CLEAR - u.RING, frame_right + 500 + RING_CLEAR + u.RING,
        frame_top + 500 + RING_CLEAR + u.RING)
u.guard_ring(top, *ring)
ends.setdefault("VSS", []).append(((u.RING // 2, ring[1] + u.RING // 2), True))
riser_x = {net: fingers.finger_centres()[finger][0] for net, finger in RISERS.items()}

# ==============================================================================================
# Tail right of the guard ring, in an n-well on VDD
# ==============================================================================================
# String A lies on the lower pair row's axis, so that row's common bus runs straight on to A's
# common strip. B's common strip joins A's in met1 left of them, and both far ends (tail_switch)
# meet XMTS's drain in the gap between A and XMTS. An n-tap column stands at each end, and the
# right one's met1 goes on up the column to the second stage's VDD track.
tail_y = [rows_y[0], rows_y[0] + TAIL_ROW_PITCH]
tail_well_x = ring[2] + RING_CLEAR
left_tap = tail_well_x + 180
string_x = left_tap + 410 + DEVICE_GAP
string_a, string_b = [u.mos(top, P, string_x, y0, TAIL_W, TAIL_L, TAIL_UNITS, well=False)
                      for y0 in tail_y]
switch = u.mos(top, P, string_a.x0 + string_a.width + DEVICE_GAP, tail_y[0], TAIL_W, SWITCH_L, 1,
               well=False)
right_tap = switch.x0 + switch.width + DEVICE_GAP
tail_top = tail_y[1] + u.nm(TAIL_W)
for x in (left_tap, right_tap):
    u.tap(top, x, tail_y[0], x + 410, tail_top, kind="n")
u.box(top, "nwell", tail_well_x, tail_y[0] - 180, right_tap + 410 + 180, tail_top + 180)
middles = [y0 + u.nm(TAIL_W) // 2 for y0 in tail_y]

# common
common_bus = [bus for bus in buses["common"] if bus[0] == rows_y[0] + PAIR_BUSES["common"]][0]
common_bus[2] = max(common_bus[2], string_a.columns[0])
u.via1(top, string_a.columns[0], common_bus[0])
common_x = string_x - DEVICE_GAP // 2
u.wire(top, "met1", common_x, middles[0], common_x, middles[1])
for y_mid in middles:
    u.wire(top, "met1", common_x, y_mid, string_a.columns[0], y_mid)

# tail_switch
switch_x = string_a.x0 + string_a.width + DEVICE_GAP // 2
u.wire(top, "met1", switch_x, middles[0], switch_x, middles[1])
u.wire(top, "met1", string_a.columns[-1], middles[0], switch.columns[0], middles[0])
u.wire(top, "met1", string_b.columns[-1], middles[1], switch_x, middles[1])

# VDD to the switch's source and both taps
vdd_x = right_tap + 205
vdd_y = tail_y[0] + 1500
u.wire(top, "met1", switch.columns[1], middles[0], vdd_x, middles[0])
u.via1(top, left_tap + 205, vdd_y)
u.via1(top, vdd_x, vdd_y)
u.wire(top, "met2", left_tap + 205, vdd_y, vdd_x, vdd_y)

# VBP, joined over B's first finger
vbp_link_x = string_a.finger_centres()[0][0]
u.wire(top, "met1", vbp_link_x, string_a.gate_y, vbp_link_x, string_b.gate_y)
enable_x = right_tap + 410 + 700
vbp_x = enable_x + 700
u.via1(top, string_b.gate_x2 - 160, string_b.gate_y)
u.wire(top, "met2", string_b.gate_x2 - 160, string_b.gate_y, vbp_x, string_b.gate_y)
u.via1(top, vbp_x, string_b.gate_y)

# enable_b to the switch's gate
switch_gate_x = (switch.gate_x1 + switch.gate_x2) // 2
u.via1(top, switch_gate_x, switch.gate_y)
u.wire(top, "met2", switch_gate_x, switch.gate_y, enable_x, switch.gate_y)
u.via1(top, enable_x, switch.gate_y)

# ==============================================================================================
# NMOS rows: the mirror's output halves with the second stage's NMOS next to the pair, then the
# mirror's other halves and the delay's current source
# ==============================================================================================
row_output, y = stacked_row(ROW_OUTPUT, ring[3] + ROW_CLEAR)
enable_y = tracks["enable_b"][0][0]
first_y = tracks["first"][0][0]
row_source, y = stacked_row(ROW_SOURCE, y)

# XMSN's gate strap runs right to a jumper in the gap after it, down to first's strip track
xmsn = [unit for spec, unit in row_output if spec[0] == "XMSN"][0]
jumper_x = xmsn.x0 + xmsn.width + DEVICE_GAP // 2
u.box(top, "met1", xmsn.gate_x2, xmsn.gate_y - 115, jumper_x + 150, xmsn.gate_y + 115)
u.wire(top, "met1", jumper_x, first_y, jumper_x, xmsn.gate_y)
u.via1(top, jumper_x, first_y)
reach("first", first_y, jumper_x)

# ==============================================================================================
# Risers of first and common, and their pair buses
# ==============================================================================================
# Each riser is met3 over one pair finger, with via2 on the net's bus in both rows. first's goes on
# up to its strip track under the mirror's output row.
for net, x in riser_x.items():
    ys = []
    for bus in buses[net]:
        bus[1], bus[2] = min(bus[1], x), max(bus[2], x)
        ys.append(bus[0])
    if net == "first":
        reach("first", first_y, x)
        ys.append(first_y)
    for y_via in ys:
        u.via2(top, x, y_via)
    u.wire(top, "met3", x, min(ys), x, max(ys))
for net, runs in buses.items():
    for y_bus, x1, x2 in runs:
        u.wire(top, "met2", x1, y_bus, x2, y_bus)

# ==============================================================================================
# Logic: NMOS row, shared gate tracks, PMOS row
# ==============================================================================================
heights, y = plan(strip_nets(ROW_LOGIC_N), y)
logic_n = place_row(ROW_LOGIC_N, y + TRACK_CLEAR)
logic_strips = heights
stubs(strip_ends(logic_n), heights)
logic_gates, y = plan(gate_nets(ROW_LOGIC_N), row_top(logic_n) + TRACK_CLEAR)
logic_p = place_row(ROW_LOGIC_P, y + TRACK_CLEAR + u.HEAD, gates="bottom")
stubs(gate_ends(logic_n) + gate_ends(logic_p), logic_gates)
heights, y = plan(strip_nets(ROW_LOGIC_P), row_top(logic_p) + TRACK_CLEAR)
stubs(strip_ends(logic_p, upward=True), heights)

# ==============================================================================================
# Second stage, in the n-well of the logic's PMOS
# ==============================================================================================
row_second, y = stacked_row(ROW_SECOND, y + TRACK_PITCH)
p_y0 = logic_p[0][1].y0
well_top = max(unit.y0 + unit.w for _, unit in row_second) + 500

# ==============================================================================================
# Column from the tail up the right of the rows: VDD, enable_b, VBP
# ==============================================================================================
top_vdd_y = tracks["VDD"][-1][0]
top_vbp_y = tracks["VBP"][-1][0]
for net, x, y_low, y_high in (("VDD", vdd_x, tail_top, top_vdd_y),
                              ("enable_b", enable_x, switch.gate_y, enable_y),
                              ("VBP", vbp_x, string_b.gate_y, top_vbp_y)):
    u.wire(top, "met1", x, y_low, x, y_high)
    u.via1(top, x, y_high)
    reach(net, y_high, x)

# ==============================================================================================
# Output buffer: the kit's buf_2 beside the logic, its n-well merged with the PMOS rows'
# ==============================================================================================
# The cells' n-well starts 1305 above their origin, so the origin sits that far below the rows'
# n-well. Power comes from the logic's last tap (VPWR) and the logic's VSS track (VGND); A from
# flag's gate track.
logic_right = max(row_right(logic_n), row_right(logic_p))
buf_x = logic_right + 1500
buf_y = p_y0 - 500 - 1305
u.kit_cell(top, "sky130_fd_sc_hd__tapvpwrvgnd_1", buf_x, buf_y)
buf_pins = u.kit_cell(top, "sky130_fd_sc_hd__buf_2", buf_x + 460, buf_y)
buf_right = buf_x + 460 + 1840

well_tap = logic_p[-1][1]
u.box(top, "met1", well_tap.columns[0], buf_y + 2480, buf_x + 10, buf_y + 2960)

vgnd_x = buf_right + 600
u.box(top, "met1", buf_right - 10, buf_y - 240, vgnd_x + 150, buf_y + 240)
u.wire(top, "met1", vgnd_x, buf_y, vgnd_x, logic_strips["VSS"])
u.via1(top, vgnd_x, logic_strips["VSS"])
reach("VSS", logic_strips["VSS"], vgnd_x)

(a_x, a_y), = buf_pins["A"]
flag_x = buf_x - 500
u.box(top, "mcon", a_x - 85, a_y - 85, a_x + 85, a_y + 85)
u.box(top, "met1", a_x - 145, a_y - 145, a_x + 145, a_y + 145)
u.wire(top, "met1", flag_x, a_y, a_x, a_y)
u.wire(top, "met1", flag_x, a_y, flag_x, logic_gates["flag"])
u.via1(top, flag_x, logic_gates["flag"])
reach("flag", logic_gates["flag"], flag_x)

x_x, x_y = min(p for p in buf_pins["X"] if p[1] > a_y)
u.box(top, "mcon", x_x - 85, x_y - 85, x_x + 85, x_y + 85)
u.box(top, "met1", x_x - 145, x_y - 145, x_x + 145, x_y + 145)

p_right = max(row_right(row_second), buf_right)
u.box(top, "nwell", -500, p_y0 - 500, p_right + 500, well_top)

# ==============================================================================================
# Delay capacitor
# ==============================================================================================
# XCD from delay to VSS over the logic's NMOS, right of the delay's columns: its ledge comes down
# on the logic's VSS track between two stubs, its lead on the delay track, lengthened to it.
delay_x = max(unit.x0 + unit.width for spec, unit in logic_n if spec[0] == "XIS1")
ledge_x = delay_x + VIA_CLEAR
while not via_room("VSS", ledge_x) or logic_strips["VSS"] not in via_room("VSS", ledge_x):
    ledge_x += 50
xcd_x = ledge_x + u.MIM_LEDGE // 2 + u.MIM_BOTTOM
xcd_y = min(logic_strips["VSS"], logic_strips["delay"]) - 1000
xcd = u.mim(top, xcd_x, xcd_y, DELAY_MIM, DELAY_MIM_L, logic_strips["delay"],
            xcd_x + u.nm(DELAY_MIM) + u.MIM_CLEAR + u.MIM_ISLAND + 100)
xcd.bottom_via(logic_strips["VSS"])
reach("delay", logic_strips["delay"], xcd.top[0])

# ==============================================================================================
# Trunks: every net with more than one track, line or end, left of the rows
# ==============================================================================================
trunk_x = {}
for net in LEFT:
    if len(tracks.get(net, [])) + len(lines.get(net, [])) + len(ends.get(net, [])) > 1:
        trunk_x[net] = -1000 - len(trunk_x) * 700


def trunk_ys(net):
    return ([t[0] for t in tracks.get(net, [])] + [line[0] for line in lines.get(net, [])] +
            [point[1] for point, _ in ends.get(net, [])])


for net, x in trunk_x.items():
    ys = trunk_ys(net)
    u.wire(top, "met1", x, min(ys), x, max(ys))
    for y_track, x1, x2, _ in tracks.get(net, []):
        u.wire(top, "met2", min(x1, x), y_track, max(x2, x), y_track)
        u.via1(top, x, y_track)
    for y_line, x_line in lines.get(net, []):
        u.wire(top, "met2", x, y_line, x_line, y_line)
        u.via1(top, x, y_line)
    for (hx, hy), straight in ends.get(net, []):
        if straight:
            u.wire(top, "met1", hx, hy, x, hy)
        else:
            u.via1(top, hx, hy)
            u.wire(top, "met2", hx, hy, x, hy)
            u.via1(top, x, hy)

for net, runs in tracks.items():
    if net not in trunk_x:
        for y_track, x1, x2, _ in runs:
            u.wire(top, "met2", x1, y_track, x2, y_track)

# ==============================================================================================
# Well capacitor and the filter's output
# ==============================================================================================
# XCW from well to VSS right of the comparator's and the delay's wiring, over the filter's right
# part and the rows' right ends. Its lead comes down right of the plate on the pair's well line,
# which runs on to the filter's last head; its ledge reaches the VSS tracks that pass under it.
xcw_x = res_right - u.nm(WELL_MIM)
xcw_y = res_top + 1000
well_y = rows_y[0] + PAIR_WELL
xcw = u.mim(top, xcw_x, xcw_y, WELL_MIM, WELL_MIM_L, well_y,
            res_right + u.MIM_BOTTOM + u.MIM_CLEAR + u.MIM_ISLAND)
ledge_ys = via_room("VSS", xcw.ledge_x)
if not ledge_ys:
    raise RuntimeError("no VSS track passes under XCW's ledge with room for its via")
for y_track in ledge_ys:
    xcw.bottom_via(y_track)

well_x = xcw.top[0] + 700
u.via1(top, pair_x + 205, well_y)
u.wire(top, "met2", pair_x + 205, well_y, well_x, well_y)
u.via1(top, well_x, well_y)
u.wire(top, "met1", filter_end[0], filter_end[1], well_x, filter_end[1])
u.wire(top, "met1", well_x, filter_end[1], well_x, well_y)

# ==============================================================================================
# Matching
# ==============================================================================================
u.check_centroids("the comparator's input pair (XMR and XMB)",
                  {"XMR": pair_fingers["A"], "XMB": pair_fingers["B"]})
halves = {spec[0]: unit.centre() for row in (row_source, row_output) for spec, unit in row
          if spec[0].startswith("XL")}
u.check_centroids("the comparator's mirror (strings XLD and XLF)",
                  {string: [halves[name] for name in names] for string, names in MIRROR.items()})

# ==============================================================================================
# Ports
# ==============================================================================================
for net in PORTS:
    if net in trunk_x:
        ys = trunk_ys(net)
        u.label(top, "met1", trunk_x[net], (min(ys) + max(ys)) // 2, net)
    else:
        y_track, x1, x2, _ = tracks[net][0]
        u.label(top, "met2", (x1 + x2) // 2, y_track, net)
u.label(top, "met1", x_x, x_y, "BOR")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
