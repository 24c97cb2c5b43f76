# ----------------------------------------------------------------------------------------------
# retreg_ref.py: placement of the reference and its divider
# ----------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import units as u  # noqa: E402

CELL = "retreg_ref"
OUT = os.path.join("build", "gds", CELL + ".gds")

layout = u.new_layout()
top = layout.create_cell(CELL)

# ==============================================================================================
# Floorplan (nm)
# ==============================================================================================
# Row 1: XB and XA, row 2: the native. Every unit is one finger of the schematic's width, so the
# extracted devices fall in the schematic's model bins (fingers of 10 um moved VREF by 9 mV).
# Dummies (D) sit at both row ends with every terminal on VSS, so LVS drops them.
ROW1 = "DBBABBBBABBD"
ROW2 = "DNNNND"
THICK_W, THICK_L, THICK_NF = 40, 0.5, 1
NATIVE_W, NATIVE_L, NATIVE_NF = 12, 0.9, 1
ROW1_GAP = 1000
ROW2_GAP = 1200   # keeps the natives' LVTN apart by its spacing rule
ROW2_Y = 45000

# Divider, right of the rows: 59 rows on a 1 um pitch, bottom to top, each of two units end to end,
# joined in the middle. T is a row of the leg VOUT -> FB (63 units), B of the leg FB -> VSS (51), M
# holds the last T unit (left) and the first B unit (right), joined in the middle by FB, and D two
# dummies. The row sums put both legs' centroids on one height; M leaves them 0.35 um apart across.
DIVIDER = "DM" + "TBTBTBTTBTBTBTBTBTTBTBTBTBTTBTBTBTBTBTTBTBTBTBTTBTBTBTBT" + "D"
ROW_UNITS = {"T": "TT", "B": "BB", "M": "TB", "D": "DD"}
RES_W, RES_L = 0.69, 13.9
RES_PITCH = 1000
COLUMN_GAP = 1500  # poly to poly between the two units of a row

# Vertical trunks (met1)
VSS_X = -2000
VREF_X = -3000

# ==============================================================================================
# Wiring
# ==============================================================================================
def bus(y, x1, x2):
    u.wire(top, "met2", x1, y, x2, y)


def drop(x, y):
    u.via1(top, x, y)


def stub(x, y_from, y_to):
    u.wire(top, "met1", x, y_from, x, y_to)
    u.via1(top, x, y_to)


# ==============================================================================================
# Row 1: XB and XA interdigitated
# ==============================================================================================
unit_width = THICK_NF * u.nm(THICK_L) + (THICK_NF + 1) * u.SD
row1_x = [i * (unit_width + ROW1_GAP) for i in range(len(ROW1))]
row1_right = row1_x[-1] + unit_width
MID_X = row1_right + 2000
row1 = [u.mos(top, "nfet_g5v0d10v5", x, 0, THICK_W, THICK_L, THICK_NF, hvi=False, tip=False)
        for x in row1_x]
u.tip_implant(top, row1)
w1 = u.nm(THICK_W)
top1 = row1[0].top

# buses over the diffusion, and gate buses above it
Y_VSS, Y_MID, Y_VREF = 5000, 20000, 35000
Y_GMID, Y_GVREF, Y_GVSS = top1 + 700, top1 + 1500, top1 + 2300

# source, drain and gate nets of each kind of unit
NETS1 = {"B": ("VSS", "MID", "MID"), "A": ("MID", "VREF", "VREF"), "D": ("VSS", "VSS", "VSS")}
BUS1 = {"VSS": Y_VSS, "MID": Y_MID, "VREF": Y_VREF}
GATE1 = {"MID": Y_GMID, "VREF": Y_GVREF, "VSS": Y_GVSS}
for kind, unit in zip(ROW1, row1):
    source, drain, gate = NETS1[kind]
    for x in unit.sources():
        drop(x, BUS1[source])
    for x in unit.drains():
        drop(x, BUS1[drain])
    stub((unit.gate_x1 + unit.gate_x2) // 2, unit.gate_y, GATE1[gate])

bus(Y_VSS, VSS_X, row1_right)
bus(Y_MID, row1[0].x0, MID_X)
bus(Y_VREF, VREF_X, row1_right)
bus(Y_GMID, row1[0].x0, MID_X)
bus(Y_GVREF, VREF_X, row1_right)
bus(Y_GVSS, VSS_X, row1_right)

# ==============================================================================================
# Row 2: the native, centred on row 1
# ==============================================================================================
native_width = NATIVE_NF * u.nm(NATIVE_L) + (NATIVE_NF + 1) * u.SD
row2_span = len(ROW2) * (native_width + ROW2_GAP) - ROW2_GAP
row2_left = (row1_right - row2_span) // 2
row2_x = [row2_left + i * (native_width + ROW2_GAP) for i in range(len(ROW2))]
row2 = [u.mos(top, "nfet_03v3_nvt", x, ROW2_Y, NATIVE_W, NATIVE_L, NATIVE_NF, hvi=False, tip=False)
        for x in row2_x]
u.tip_implant(top, row2)
top2 = row2[0].top

Y2_VREF, Y2_VSS, Y2_VDD = ROW2_Y + 2000, ROW2_Y + 6000, ROW2_Y + 10000
Y2_GMID, Y2_GVSS = top2 + 700, top2 + 1500
NETS2 = {"N": ("VREF", "VDD", "MID"), "D": ("VSS", "VSS", "VSS")}
BUS2 = {"VREF": Y2_VREF, "VSS": Y2_VSS, "VDD": Y2_VDD}
GATE2 = {"MID": Y2_GMID, "VSS": Y2_GVSS}
for kind, unit in zip(ROW2, row2):
    source, drain, gate = NETS2[kind]
    for x in unit.sources():
        drop(x, BUS2[source])
    for x in unit.drains():
        drop(x, BUS2[drain])
    stub((unit.gate_x1 + unit.gate_x2) // 2, unit.gate_y, GATE2[gate])

row2_right = row2_x[-1] + native_width
bus(Y2_VREF, VREF_X, row2_right)
bus(Y2_VSS, VSS_X, row2_right)
bus(Y2_VDD, row2_left, MID_X + 1000)
bus(Y2_GMID, row2_left, MID_X)
bus(Y2_GVSS, VSS_X, row2_right)

# ==============================================================================================
# Substrate taps and the thick-oxide marker over both rows
# ==============================================================================================
TAP1_Y = -1200
TAP2_Y = Y_GVSS + 700
TAP3_Y = Y2_GVSS + 700
for y in (TAP1_Y, TAP2_Y, TAP3_Y):
    u.tap(top, VSS_X - 200, y, row1_right + 1010, y + 410)

# columns at both ends of row 1, so no point of its 40 um diffusion is 15 um from a tap
for x in (-1010, row1_right + 600):
    u.tap(top, x, TAP1_Y + 410, x + 410, TAP2_Y)
    u.box(top, "li", x + 120, TAP1_Y + 205, x + 290, TAP2_Y + 205)
    u.box(top, "met1", x + 60, TAP1_Y + 205, x + 350, TAP2_Y + 205)
u.hv_marker(top, VSS_X - 200, TAP1_Y, row1_right + 1010, TAP3_Y + 410)

# ==============================================================================================
# Trunks joining the rows
# ==============================================================================================
u.wire(top, "met1", VSS_X, TAP1_Y + 205, VSS_X, TAP3_Y + 205)
for y in (Y_VSS, Y_GVSS, Y2_VSS, Y2_GVSS):
    drop(VSS_X, y)

u.wire(top, "met1", VREF_X, Y_VREF, VREF_X, Y2_VREF)
for y in (Y_VREF, Y_GVREF, Y2_VREF):
    drop(VREF_X, y)

u.wire(top, "met1", MID_X, Y_MID, MID_X, Y2_GMID)
for y in (Y_MID, Y_GMID, Y2_GMID):
    drop(MID_X, y)

# ==============================================================================================
# Divider: two columns of strips, rows joined in series on met2 tracks beside the outer heads
# ==============================================================================================
DIVIDER_VSS_X = MID_X + 1500
res_l = u.nm(RES_L)
RES_X = [DIVIDER_VSS_X + u.RES_HEAD + 2300]
RES_X.append(RES_X[0] + res_l + 2 * u.RES_HEAD + COLUMN_GAP)
RES_Y = 0
strips = [[u.res_xhigh_po(top, x, RES_Y + i * RES_PITCH, RES_W, RES_L) for x in RES_X]
          for i in range(len(DIVIDER))]
left_head = RES_X[0] - u.RES_HEAD
right_head = RES_X[1] + res_l + u.RES_HEAD
TRACK = {("T", 0): left_head - 700, ("B", 0): left_head - 1500,
         ("T", 1): right_head + 700, ("B", 1): right_head + 1500}
VSS_RIGHT_X = right_head + 2300
VSS_TRUNK = {0: DIVIDER_VSS_X, 1: VSS_RIGHT_X}

# implants over the whole block, so no slivers are left between strips
y_low = RES_Y - 110
y_high = RES_Y + (len(DIVIDER) - 1) * RES_PITCH + u.nm(RES_W) + 110
u.box(top, "psdm", left_head - 110, y_low, right_head + 110, y_high)
u.box(top, "npc", left_head - 95, y_low + 15, right_head + 95, y_high - 15)


def head_to(point, x):
    """met1 from a strip's head to x; return the head's height."""
    hx, hy = point
    u.wire(top, "met1", hx, hy, x, hy)
    return hy


def outer(row, side):
    """The outer head of a row on a side: the left unit's left head or the right unit's right."""
    return strips[row][side].ends[side]


def middle(row):
    """met1 joining a row's two units; return its centre."""
    (xa, ya), (xb, _) = strips[row][0].ends[1], strips[row][1].ends[0]
    u.wire(top, "met1", xa, ya, xb, ya)
    return ((xa + xb) // 2, ya)


def chain(leg, rows, side):
    """Join a leg's rows in series from M, alternating sides; return the free side of the last."""
    for a, b in zip(rows, rows[1:]):
        x = TRACK[(leg, side)]
        ya = head_to(outer(a, side), x)
        yb = head_to(outer(b, side), x)
        u.wire(top, "met2", x, ya, x, yb)
        u.via1(top, x, ya)
        u.via1(top, x, yb)
        side = 1 - side
    return side


joins = [middle(i) for i in range(len(DIVIDER))]
mixed = DIVIDER.index("M")
rows_t = [mixed] + [i for i, kind in enumerate(DIVIDER) if kind == "T"]
rows_b = [mixed] + [i for i, kind in enumerate(DIVIDER) if kind == "B"]
t_exit = chain("T", rows_t, 0)
b_exit = chain("B", rows_b, 1)

# FB joins the last T unit and the first B unit in M. BO, two units above FB, is the middle of the
# T row next to M in the chain.
fb_x, fb_y = joins[mixed]
bo_x, bo_y = joins[rows_t[1]]
vout_x, vout_y = outer(rows_t[-1], t_exit)

# VSS: the last B unit's far end and both outer heads of each dummy row, straight onto met1 trunks
head_to(outer(rows_b[-1], b_exit), VSS_TRUNK[b_exit])
dummies = [i for i, kind in enumerate(DIVIDER) if kind == "D"]
for i in dummies:
    for side in (0, 1):
        head_to(outer(i, side), VSS_TRUNK[side])
u.tap(top, DIVIDER_VSS_X - 200, TAP1_Y, VSS_RIGHT_X + 200, TAP1_Y + 410)
u.wire(top, "met1", row1_right + 1010, TAP1_Y + 205, DIVIDER_VSS_X, TAP1_Y + 205)
for x in (DIVIDER_VSS_X, VSS_RIGHT_X):
    u.wire(top, "met1", x, TAP1_Y + 205, x, y_high)

# ==============================================================================================
# Guard ring around the reference and the divider, on its own strap to VSS
# ==============================================================================================
RING_CLEAR = 1000  # outside every shape, the thick-oxide marker included
inner = top.bbox()
ring = (inner.left - RING_CLEAR - u.RING, inner.bottom - RING_CLEAR - u.RING,
        inner.right + RING_CLEAR + u.RING, inner.top + RING_CLEAR + u.RING)
u.guard_ring(top, *ring)
ring_bottom = ring[1] + u.RING // 2
ring_top = ring[3] - u.RING // 2
u.wire(top, "met1", VSS_X, ring_bottom, VSS_X, TAP1_Y + 205)

# The dummy rows' middle joins reach VSS on met2, the lowest at the divider's tap and the highest at
# the ring.
for i, y_to in ((dummies[0], TAP1_Y + 205), (dummies[-1], ring_top)):
    x, y = joins[i]
    u.wire(top, "met2", x, y, x, y_to)
    u.via1(top, x, y)
    u.via1(top, x, y_to)

# ==============================================================================================
# Matching
# ==============================================================================================
row1_units = {kind: [unit.centre() for k, unit in zip(ROW1, row1) if k == kind] for kind in "AB"}
u.check_centroids("the reference's row 1 (XA among XB)", {"XA": row1_units["A"],
                                                         "XB": row1_units["B"]})
u.check_centroids("the reference's rows (native on the axis of XA and XB)",
                  {"native": [unit.centre() for k, unit in zip(ROW2, row2) if k == "N"],
                   "XA and XB": row1_units["A"] + row1_units["B"]}, axis="x")
legs = {"T": [], "B": []}
for i, kind in enumerate(DIVIDER):
    for leg, strip in zip(ROW_UNITS[kind], strips[i]):
        if leg in legs:
            legs[leg].append(strip.centre())
u.check_centroids("the divider", {"VOUT to FB": legs["T"], "FB to VSS": legs["B"]},
                  limit=RES_PITCH // 2)

# ==============================================================================================
# Ports
# ==============================================================================================
u.label(top, "met1", VSS_X, TAP1_Y + 205, "VSS")
u.label(top, "met2", MID_X + 1000, Y2_VDD, "VDD")
u.label(top, "met1", VREF_X, (Y_VREF + Y2_VREF) // 2, "VREF")
u.label(top, "met1", vout_x, vout_y, "VOUT")
u.label(top, "met1", fb_x, fb_y, "FB")
u.label(top, "met1", bo_x, bo_y, "BO")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
