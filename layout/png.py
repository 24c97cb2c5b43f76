# ----------------------------------------------------------------------------------------------
# png.py: layout plots of the drawn cells for the documents
# ----------------------------------------------------------------------------------------------
# Writes doc/fig/CELL_layout.png (committed) from build/gds/CELL.gds, with the kit's layer colours:
#   $PYTHON_EXE layout/png.py retreg_ref retreg_bias
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (79, 20),
         (70, 20), (75, 20), (125, 20)}
WIDTH = 900

for cell in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(os.path.join("build", "gds", cell + ".gds"), PROPERTIES, True)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    out = os.path.join("doc", "fig", cell + "_layout.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    view.save_image(out, WIDTH, height)
    print("%s: %d x %d px, %d bytes" % (out, WIDTH, height, os.path.getsize(out)))
