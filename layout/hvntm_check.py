# ----------------------------------------------------------------------------------------------
# hvntm_check.py: tip implant over thick-oxide NMOS of drawn cells
# ----------------------------------------------------------------------------------------------
# Both DRC decks pass a GDS with no tip implant, because Magic regrows it only when it writes GDS
# and the kit's KLayout deck checks only what is drawn. Run with the klayout module, as in
#   $PYTHON_EXE layout/hvntm_check.py build/gds/retreg_ref.gds ...
import os
import sys

import klayout.db as db

# ==============================================================================================
# Layers and rules (nm)
# ==============================================================================================
DIFF = (65, 20)
HVI = (75, 20)
NSDM = (93, 44)
HVNTM = (125, 20)
RESISTOR = [(66, 13), (79, 20), (86, 20)]  # poly resistor id, URPM, RPM
ENCLOSURE = 185       # hvntm.3, and the grow of Magic's tech
RESISTOR_SPACE = 185  # rpm.9


def region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def places(found, dbu):
    return ["(%.3f, %.3f; %.3f, %.3f) um" % (box.left * dbu, box.bottom * dbu,
                                             box.right * dbu, box.top * dbu)
            for box in (polygon.bbox() for polygon in found.each())]


# ==============================================================================================
# Check each cell
# ==============================================================================================
failed = False
if len(sys.argv) < 2:
    print("hvntm_check: no GDS given")
    sys.exit(2)

for path in sys.argv[1:]:
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        print("hvntm_check: %s: there is no file %s" % (name, path))
        failed = True
        continue
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        print("hvntm_check: %s: the GDS has no cell %s" % (name, name))
        failed = True
        continue
    dbu = layout.dbu
    grow = int(round(ENCLOSURE / 1000.0 / dbu))
    space = int(round(RESISTOR_SPACE / 1000.0 / dbu))

    # thick-oxide n-diffusion and its tip implant
    thick_n = region(layout, cell, *DIFF) & region(layout, cell, *HVI) & region(layout, cell, *NSDM)
    hvntm = region(layout, cell, *HVNTM)
    bare = thick_n.sized(grow) - hvntm

    # tip implant near the precision resistors
    resistor = db.Region()
    for number, datatype in RESISTOR:
        resistor += region(layout, cell, number, datatype)
    near = hvntm.sized(space) & resistor

    for place in places(bare, dbu):
        print("hvntm_check: %s: thick-oxide n-diffusion not under HVNTM by %d nm at %s"
              % (name, ENCLOSURE, place))
    for place in places(near, dbu):
        print("hvntm_check: %s: HVNTM within %d nm of a precision resistor at %s"
              % (name, RESISTOR_SPACE, place))
    if bare.is_empty() and near.is_empty():
        print("hvntm_check: %s: thick-oxide n-diffusion in %d pieces, all under HVNTM by %d nm, "
              "HVNTM %d nm or more from the precision resistors"
              % (name, thick_n.count(), ENCLOSURE, RESISTOR_SPACE))
    else:
        failed = True

sys.exit(1 if failed else 0)
