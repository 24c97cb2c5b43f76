# ----------------------------------------------------------------------------------------------
# units.py: SKY130 device units and their wiring, klayout.db
# ----------------------------------------------------------------------------------------------
import math
import os

import klayout.db as db

# ==============================================================================================
# Layers (GDS layer, datatype)
# ==============================================================================================
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "hvi":     (75, 20),
    "lvtn":    (125, 44),
    "hvntm":   (125, 20),
    "lvid":    (81, 60),
    "urpm":    (79, 20),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# Every coordinate below is in nanometres; the kit's grid is 5 nm.
GRID = 5


def nm(value_um):
    return int(round(value_um * 1000.0 / GRID)) * GRID


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    """A rectangle in nm, corners in any order."""
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    cell.shapes(layer(cell, name)).insert(db.Box(left, bottom, right, top))


# ==============================================================================================
# Contacts and vias
# ==============================================================================================
def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = max(1, (stop - start - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


def cuts(cell, name, x1, y1, x2, y2, size, space):
    """Fill a rectangle with square cuts, centred."""
    for x in cut_positions(x1, x2, size, space):
        for y in cut_positions(y1, y2, size, space):
            box(cell, name, x, y, x + size, y + size)


def licons(cell, x1, y1, x2, y2):
    cuts(cell, "licon", x1, y1, x2, y2, 170, 170)


def mcons(cell, x1, y1, x2, y2):
    cuts(cell, "mcon", x1, y1, x2, y2, 170, 190)


def via1(cell, x, y):
    """Via from met1 to met2 centred at (x, y), with square pads on both."""
    box(cell, "via1", x - 75, y - 75, x + 75, y + 75)
    box(cell, "met1", x - 160, y - 160, x + 160, y + 160)
    box(cell, "met2", x - 160, y - 160, x + 160, y + 160)


def via2(cell, x, y):
    """Via from met2 to met3 centred at (x, y), with square pads on both."""
    box(cell, "via2", x - 100, y - 100, x + 100, y + 100)
    box(cell, "met2", x - 185, y - 185, x + 185, y + 185)
    box(cell, "met3", x - 185, y - 185, x + 185, y + 185)


def li_to_met1(cell, x1, y1, x2, y2):
    """Mcons on an li rectangle, with met1 over them."""
    box(cell, "li", x1, y1, x2, y2)
    box(cell, "met1", x1, y1 - 30, x2, y2 + 30)
    mcons(cell, x1 + 60, y1, x2 - 60, y2)


# ==============================================================================================
# Straight wires and labels
# ==============================================================================================
def wire(cell, name, x1, y1, x2, y2, width=300):
    """A straight horizontal or vertical wire, square ends reaching past both points by width/2."""
    half = width // 2
    if y1 == y2:
        box(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        box(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError("wire from (%d, %d) to (%d, %d) is not straight" % (x1, y1, x2, y2))


def label(cell, name, x, y, text):
    """A port: a pin rectangle and its text on a metal layer, at a point already on that metal."""
    number, _ = LAYERS[name]
    layout = cell.layout()
    pin = layout.layer(number, PIN_DATATYPE)
    cell.shapes(pin).insert(db.Box(x - 70, y - 70, x + 70, y + 70))
    for datatype in (LABEL_DATATYPE, PIN_DATATYPE):
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))


# ==============================================================================================
# MOS unit
# ==============================================================================================
# kind: (select implant, thick oxide, native, n-well)
MOS_KINDS = {
    "nfet_01v8":      ("nsdm", False, False, False),
    "pfet_01v8":      ("psdm", False, False, True),
    "nfet_g5v0d10v5": ("nsdm", True, False, False),
    "nfet_03v3_nvt":  ("nsdm", True, True, False),
    "nfet_01v8_lvt":  ("nsdm", False, False, False),
}
LOW_VT = {"nfet_01v8_lvt"}   # LVTN 180 nm around the gates, as Magic's tech grows it
SD = 290          # source/drain strip: 60 + licon 170 + 60 between gates
GATE_LICON = 235  # diffusion to gate licon: 0.235 to p-diffusion (licon.9 with psdm.5a)
HEAD = GATE_LICON + 170 + 80  # poly past the diffusion at the gate-contact end
ENDCAP = 130      # poly past the diffusion at the other end
HVI_MARGIN = 500  # thick-oxide marker around the device, so neighbouring units merge


class Mos:
    """Where a drawn MOS unit's terminals are, in the parent's nm.

    columns: x of each source/drain strip, left to right (nf + 1 of them); strip k is a source for
    even k and a drain for odd k. Each strip has met1 from y0 to y0 + w. The gate strap is met1 from
    gate_x1 to gate_x2 at height gate_y (230 tall).
    """

    def __init__(self, x0, y0, w, l, nf):
        self.x0, self.y0, self.w, self.l, self.nf = x0, y0, w, l, nf
        pitch = l + SD
        self.columns = [x0 + k * pitch + SD // 2 for k in range(nf + 1)]
        self.width = nf * l + (nf + 1) * SD
        self.gate_y = y0 + w + GATE_LICON + 85
        self.gate_x1 = x0 + SD
        self.gate_x2 = x0 + SD + (nf - 1) * pitch + l
        self.top = y0 + w + HEAD
        self.bottom = y0 - ENDCAP

    def sources(self):
        return self.columns[0::2]

    def finger_centres(self):
        """(x, y) of each gate's centre over the diffusion, left to right."""
        pitch = self.l + SD
        return [(self.x0 + SD + i * pitch + self.l // 2, self.y0 + self.w // 2)
                for i in range(self.nf)]

    def centre(self):
        return (self.x0 + self.width // 2, self.y0 + self.w // 2)

    def drains(self):
        return self.columns[1::2]


def strip_li(cell, xc, y0, w):
    """li of a source/drain strip, over its licons and its mcons, whose pitches differ."""
    ys = cut_positions(y0 + 60, y0 + w - 60, 170, 170)
    ms = cut_positions(y0 + 60, y0 + w - 60, 170, 190)
    box(cell, "li", xc - 85, min(ys[0] - 80, ms[0]), xc + 85, max(ys[-1] + 250, ms[-1] + 170))


def mos(cell, kind, x0, y0, w, l, nf=1, well=True, hvi=True, tip=True):
    """One MOS unit of nf fingers with shared diffusion; lower-left of the diffusion at (x0, y0).

    w and l are per finger, in um. The gates are joined by an li and met1 strap above the
    diffusion; the strips are met1, to be joined by the caller. well, hvi and tip draw the device's
    own n-well, thick-oxide marker and tip implant; an array draws one around all its units instead.
    """
    implant, thick, native, nwell = MOS_KINDS[kind]
    w, l = nm(w), nm(l)
    if l < 330:
        raise ValueError("units.mos: l under 0.33 um has no room for its gate contact")
    unit = Mos(x0, y0, w, l, nf)
    pitch = l + SD

    # diffusion and implants
    box(cell, "diff", x0, y0, x0 + unit.width, y0 + w)
    box(cell, implant, x0 - 125, y0 - 125, x0 + unit.width + 125, y0 + w + 125)

    # gates and their contacts
    for i in range(nf):
        gx = x0 + SD + i * pitch
        box(cell, "poly", gx, y0 - ENDCAP, gx + l, y0 + w + HEAD)
        licons(cell, gx + 80, y0 + w + GATE_LICON, gx + l - 80, y0 + w + GATE_LICON + 170)
    box(cell, "npc", unit.gate_x1 - 100, y0 + w + GATE_LICON - 100,
        unit.gate_x2 + 100, y0 + w + GATE_LICON + 270)
    li_to_met1(cell, unit.gate_x1, y0 + w + GATE_LICON, unit.gate_x2, y0 + w + GATE_LICON + 170)

    # source and drain strips
    for xc in unit.columns:
        licons(cell, xc - 85, y0 + 60, xc + 85, y0 + w - 60)
        strip_li(cell, xc, y0, w)
        mcons(cell, xc - 85, y0 + 60, xc + 85, y0 + w - 60)
        box(cell, "met1", xc - 130, y0, xc + 130, y0 + w)

    # markers
    if thick and hvi:
        hv_marker(cell, x0, y0 - ENDCAP, x0 + unit.width, y0 + w + HEAD)
    if thick and implant == "nsdm" and tip:
        tip_implant(cell, [unit])
    if native or kind in LOW_VT:
        box(cell, "lvtn", unit.gate_x1 - 180, y0 - 180, unit.gate_x2 + 180, y0 + w + 180)
    if native:
        for i in range(nf):
            gx = x0 + SD + i * pitch
            box(cell, "lvid", gx - 100, y0 - 100, gx + l + 100, y0 + w + 100)
    if nwell and well:
        box(cell, "nwell", x0 - 180, y0 - 180, x0 + unit.width + 180, y0 + w + 180)
    return unit


def hv_marker(cell, x1, y1, x2, y2):
    """Thick-oxide marker around a region of thick-oxide devices."""
    box(cell, "hvi", x1 - HVI_MARGIN, y1 - HVI_MARGIN, x2 + HVI_MARGIN, y2 + HVI_MARGIN)


# Magic's tech grows the tip implant 185 nm around thick-oxide n-diffusion only when it writes GDS,
# and neither DRC deck asks for it on a GDS written here. Draw it, one piece over a row.
TIP_ENCLOSURE = 185


def tip_implant(cell, units):
    """Tip implant (HVNTM) over a row of thick-oxide NMOS units, 185 nm around their diffusion."""
    box(cell, "hvntm",
        min(unit.x0 for unit in units) - TIP_ENCLOSURE,
        min(unit.y0 for unit in units) - TIP_ENCLOSURE,
        max(unit.x0 + unit.width for unit in units) + TIP_ENCLOSURE,
        max(unit.y0 + unit.w for unit in units) + TIP_ENCLOSURE)


# ==============================================================================================
# res_xhigh_po straight unit
# ==============================================================================================
class Res:
    """Where a drawn resistor unit's heads are: met1 centre of each end, in the parent's nm."""

    def __init__(self, ends, width, length):
        self.ends = ends
        self.width = width
        self.length = length

    def centre(self):
        (xa, ya), (xb, yb) = self.ends
        return ((xa + xb) // 2, (ya + yb) // 2)


RES_HEAD = 2080   # poly from the body to the end of each head: the 2.0 um contact slot and 0.08


def res_xhigh_po(cell, x0, y0, w, l, vertical=False):
    """A straight res_xhigh_po unit of body w x l um; (x0, y0) is the body's start on its axis.

    Horizontal units run along x from x0 (y0 is the lower edge of the poly); vertical units run
    along y from y0 (x0 is the left edge). Each head has the kit's 0.19 x 2.0 um contact slot, li,
    mcons and met1. Ends: (x, y) of each head's met1 centre, start first.
    """
    w, l = nm(w), nm(l)
    if w not in (350, 690, 1410, 2850, 5730):
        raise ValueError("units.res_xhigh_po: width %d nm has no model" % w)

    def rect(name, a1, b1, a2, b2):
        # a runs along the body, b across it
        if vertical:
            box(cell, name, x0 + b1, y0 + a1, x0 + b2, y0 + a2)
        else:
            box(cell, name, x0 + a1, y0 + b1, x0 + a2, y0 + b2)

    rect("poly", -RES_HEAD, 0, l + RES_HEAD, w)
    rect("polyres", 0, 0, l, w)
    rect("npc", -RES_HEAD - 95, -95, l + RES_HEAD + 95, w + 95)
    rect("psdm", -RES_HEAD - 110, -110, l + RES_HEAD + 110, w + 110)
    across = max(w + 400, 1270)
    rect("urpm", -RES_HEAD - 200, (w - across) // 2, l + RES_HEAD + 200, (w + across) // 2)

    ends = []
    for a_start in (-RES_HEAD + 80, l):
        a_end = a_start + 2000
        slot = snap((w - 190) / 2)
        rect("licon", a_start, slot, a_end, slot + 190)
        rect("li", a_start - 80, 0, a_end + 80, w)
        rect("met1", a_start - 50, 50, a_end + 55, w - 50)
        across_mcon = cut_positions(0, w, 170, 190)
        along_mcon = cut_positions(a_start, a_end, 170, 190)
        for b in across_mcon:
            for a in along_mcon:
                rect("mcon", a, b, a + 170, b + 170)
        middle_a = (a_start + a_end) // 2
        middle_b = w // 2
        ends.append((x0 + middle_b, y0 + middle_a) if vertical else (x0 + middle_a, y0 + middle_b))
    return Res(ends, w, l)


# ==============================================================================================
# Taps
# ==============================================================================================
def tap(cell, x1, y1, x2, y2, kind="p", hv=False):
    """A substrate (p) or n-well (n) tap strip with licons, li, mcons and met1 along its length.

    The strip's met1 runs along its centre line.
    """
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    box(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        yc = (y1 + y2) // 2
        licons(cell, x1 + 120, yc - 85, x2 - 120, yc + 85)
        li_to_met1(cell, x1 + 40, yc - 85, x2 - 40, yc + 85)
    else:
        xc = (x1 + x2) // 2
        licons(cell, xc - 85, y1 + 120, xc + 85, y2 - 120)
        box(cell, "li", xc - 85, y1 + 40, xc + 85, y2 - 40)
        box(cell, "met1", xc - 145, y1 + 40, xc + 145, y2 - 40)
        mcons(cell, xc - 85, y1 + 100, xc + 85, y2 - 100)
    if kind == "n":
        box(cell, "nwell", x1 - 180, y1 - 180, x2 + 180, y2 + 180)
    if hv:
        hv_marker(cell, x1, y1, x2, y2)


RING = 410  # width of a guard ring's tap, as a tap strip


class TapColumn:
    """A tap column in a row, with one strip for its stub, as a MOS unit has."""

    def __init__(self, cell, x0, y0, height, kind):
        tap(cell, x0, y0, x0 + 410, y0 + height, kind=kind)
        self.x0, self.y0, self.w, self.width = x0, y0, height, 410
        self.columns = [x0 + 205]
        self.top = y0 + height


def guard_ring(cell, x1, y1, x2, y2):
    """A closed substrate tap ring of outer edge (x1, y1, x2, y2), with li and met1 all round.

    The ring's met1 runs along its centre line, RING / 2 inside the outer edge.
    """
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    half = RING // 2
    xl, xr, yb, yt = x1 + half, x2 - half, y1 + half, y2 - half

    # tap and implant, four sides
    for name, grow in (("tap", 0), ("psdm", 125)):
        box(cell, name, x1 - grow, y1 - grow, x2 + grow, y1 + RING + grow)
        box(cell, name, x1 - grow, y2 - RING - grow, x2 + grow, y2 + grow)
        box(cell, name, x1 - grow, y1 - grow, x1 + RING + grow, y2 + grow)
        box(cell, name, x2 - RING - grow, y1 - grow, x2 + grow, y2 + grow)

    # li and met1 on the centre line, square corners
    for name, half_width in (("li", 85), ("met1", 145)):
        box(cell, name, xl - half_width, yb - half_width, xr + half_width, yb + half_width)
        box(cell, name, xl - half_width, yt - half_width, xr + half_width, yt + half_width)
        box(cell, name, xl - half_width, yb - half_width, xl + half_width, yt + half_width)
        box(cell, name, xr - half_width, yb - half_width, xr + half_width, yt + half_width)

    # Cuts of the sides stop 170 (licon) and 190 (mcon) short of the top and bottom rows' cuts.
    for y in (yb, yt):
        licons(cell, x1 + 200, y - 85, x2 - 200, y + 85)
        mcons(cell, x1 + 200, y - 85, x2 - 200, y + 85)
    for x in (xl, xr):
        licons(cell, x - 85, yb + 255, x + 85, yt - 255)
        mcons(cell, x - 85, yb + 275, x + 85, yt - 275)


# ==============================================================================================
# Matching
# ==============================================================================================
class CentroidError(Exception):
    pass


def check_centroids(pattern, groups, limit=0, axis="xy"):
    """Raise when the centroids of a matched pattern's groups lie more than limit nm apart.

    groups maps a name to the (x, y) centres of its placed units; axis "x" compares x only, for
    rows that share one axis. Offsets are judged to the nm.
    """
    centres = {}
    for name, points in groups.items():
        if not points:
            raise CentroidError("centroid of %s: %s has no units" % (pattern, name))
        centres[name] = (sum(x for x, _ in points) / len(points),
                         sum(y for _, y in points) / len(points))
    names = list(centres)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            dx = centres[a][0] - centres[b][0]
            dy = centres[a][1] - centres[b][1] if axis == "xy" else 0.0
            offset = math.hypot(dx, dy)
            if round(offset) > limit:
                raise CentroidError("centroid of %s: %s lies %d nm from %s (dx %d, dy %d), "
                                    "%d nm allowed" % (pattern, a, round(offset), b, round(dx),
                                                       round(dy), limit))


# ==============================================================================================
# MOS row with gates contacted per finger
# ==============================================================================================
def mos_split(cell, kind, x0, y0, w, l, sides, well=True):
    """A MOS row of len(sides) fingers with shared diffusion, each gate contacted on its own side.

    sides[i] is "top" or "bottom" for finger i. The fingers of each side are joined by an li and
    met1 strap on that side (returned as gate_y["top"] and gate_y["bottom"], with the strap's x
    extent in gate_x[side]). The source/drain strips are met1 as in mos(); the caller joins them.
    """
    implant, thick, native, nwell = MOS_KINDS[kind]
    if thick or native:
        raise ValueError("units.mos_split: thin-oxide devices only")
    w, l = nm(w), nm(l)
    nf = len(sides)
    unit = Mos(x0, y0, w, l, nf)
    pitch = l + SD
    unit.gate_y = {"top": y0 + w + GATE_LICON + 85, "bottom": y0 - GATE_LICON - 85}
    unit.gate_x = {}
    unit.bottom = y0 - HEAD

    box(cell, "diff", x0, y0, x0 + unit.width, y0 + w)
    box(cell, implant, x0 - 125, y0 - 125, x0 + unit.width + 125, y0 + w + 125)

    for i, side in enumerate(sides):
        gx = x0 + SD + i * pitch
        if side == "top":
            box(cell, "poly", gx, y0 - ENDCAP, gx + l, y0 + w + HEAD)
            licons(cell, gx + 80, y0 + w + GATE_LICON, gx + l - 80, y0 + w + GATE_LICON + 170)
        else:
            box(cell, "poly", gx, y0 - HEAD, gx + l, y0 + w + ENDCAP)
            licons(cell, gx + 80, y0 - GATE_LICON - 170, gx + l - 80, y0 - GATE_LICON)
    for side in ("top", "bottom"):
        xs = [x0 + SD + i * pitch for i, s in enumerate(sides) if s == side]
        if not xs:
            continue
        x1, x2 = xs[0], xs[-1] + l
        yc = unit.gate_y[side]
        box(cell, "npc", x1 - 100, yc - 185, x2 + 100, yc + 185)
        li_to_met1(cell, x1, yc - 85, x2, yc + 85)
        unit.gate_x[side] = (x1, x2)

    for xc in unit.columns:
        licons(cell, xc - 85, y0 + 60, xc + 85, y0 + w - 60)
        strip_li(cell, xc, y0, w)
        mcons(cell, xc - 85, y0 + 60, xc + 85, y0 + w - 60)
        box(cell, "met1", xc - 130, y0, xc + 130, y0 + w)

    if nwell and well:
        box(cell, "nwell", x0 - 180, y0 - 180, x0 + unit.width + 180, y0 + w + 180)
    return unit


# ==============================================================================================
# MIM capacitor (cap_mim_m3_1)
# ==============================================================================================
MIM_BOTTOM = 200    # met3 bottom plate around the top plate (capm)
MIM_LEDGE = 700     # bottom plate's ledge left of the top plate, for via2 down to met2
MIM_CLEAR = 1340    # top plate to met3 of another net
MIM_ISLAND = 250    # half height of the met3 island under the top plate's feed


class Mim:
    """Where a drawn MIM's plates are reached, in the parent's nm.

    ledge_x: centre of the bottom plate's ledge, where bottom_via() puts a via2. top: (x, y) of the
    met2 pad that the top plate's feed comes down to.
    """

    def __init__(self, cell, ledge_x, top):
        self.cell = cell
        self.ledge_x = ledge_x
        self.top = top

    def bottom_via(self, y):
        """via2 from the bottom plate's ledge down to met2 at height y."""
        via2(self.cell, self.ledge_x, y)


def mim(cell, x0, y0, w, l, top_y, top_x):
    """A cap_mim_m3_1 of w x l um, lower-left of its top plate (capm) at (x0, y0).

    The top plate is contacted by a row of via3 across it at height top_y, under a met4 feed that
    runs sideways to top_x. There via3, a met3 island and via2, 500 nm further out, bring it down to
    met2. The island must clear the top plate by MIM_CLEAR and the bottom plate by 400 nm.
    """
    w, l = nm(w), nm(l)
    x2, y2 = x0 + w, y0 + l
    if not y0 + 300 <= top_y <= y2 - 300:
        raise ValueError("units.mim: the top plate's feed at %d is not across the plate" % top_y)
    outward = -1 if top_x < x0 else 1
    island = sorted((top_x - outward * MIM_ISLAND, top_x + outward * (500 + MIM_ISLAND)))
    plate_left = x0 - MIM_BOTTOM - MIM_LEDGE
    clear = x0 - island[1] if outward < 0 else island[0] - x2
    plate_clear = plate_left - island[1] if outward < 0 else island[0] - x2 - MIM_BOTTOM
    if clear < MIM_CLEAR or plate_clear < 400:
        raise ValueError("units.mim: the feed's island at %d is too near the plates" % top_x)

    # plates
    box(cell, "capm", x0, y0, x2, y2)
    box(cell, "met3", plate_left, y0 - MIM_BOTTOM, x2 + MIM_BOTTOM, y2 + MIM_BOTTOM)

    # top plate's contacts and feed
    cuts(cell, "via3", x0 + 300, top_y - 100, x2 - 300, top_y + 100, 200, 200)
    box(cell, "met4", min(x0 + 200, top_x - 300), top_y - 300, max(x2 - 200, top_x + 300),
        top_y + 300)
    box(cell, "via3", top_x - 100, top_y - 100, top_x + 100, top_y + 100)
    box(cell, "met3", island[0], top_y - MIM_ISLAND, island[1], top_y + MIM_ISLAND)
    down_x = top_x + outward * 500
    via2(cell, down_x, top_y)
    return Mim(cell, plate_left + MIM_LEDGE // 2, (down_x, top_y))


# ==============================================================================================
# Kit standard cell
# ==============================================================================================
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
kit_library = []


def kit_cell(cell, name, x, y):
    """An instance of a kit standard cell, copied from the kit's GDS, with its origin at (x, y).

    Returns the cell's pin labels as name -> [(x, y), ...] in the parent's nm.
    """
    if not kit_library:
        library = db.Layout()
        library.read(KIT_GDS)
        kit_library.append(library)
    library = kit_library[0]
    source = library.cell(name)
    if source is None:
        raise ValueError("units.kit_cell: %s has no cell %s" % (KIT_GDS, name))
    layout = cell.layout()
    target = layout.cell(name)
    if target is None:
        target = layout.create_cell(name)
        target.copy_tree(source)
    cell.insert(db.CellInstArray(target.cell_index(), db.Trans(x, y)))

    pins = {}
    for index in library.layer_indexes():
        if library.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in source.shapes(index).each():
            if shape.is_text():
                point = (x + shape.text.trans.disp.x, y + shape.text.trans.disp.y)
                pins.setdefault(shape.text.string, []).append(point)
    return pins
