#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_array.py  generates doc/array_layout.png, a picture of the drawn array
# ----------------------------------------------------------------------------
#
# Run with the Python that has the klayout module, after make layout:
#   $PYTHON_EXE layout/plot_array.py [GDS] [PNG]
# The picture holds the whole 16 by 16 array on the left and, magnified on the
# right, its lower left corner of two columns by two rows with its port labels.

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Shown: (layer, datatype) of n-well, diffusion, tap, poly, licon, li, mcon, m1,
# via and m2, and the labels of m1 and m2. Implants and NPC are left out.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (68, 5), (69, 5)}
CORNER = db.DBox(-0.45, -0.30, 5.10, 6.75)  # two columns by two rows, in um
WIDTH_PX = 900


def main(arguments):
    gds = pathlib.Path(arguments[0]) if arguments else ROOT / "build" / "layout" / "bitcell_array.gds"
    png = pathlib.Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc" / "array_layout.png"
    layout = db.Layout()
    layout.read(str(gds))
    array = layout.top_cell()
    whole = array.dbbox()
    corner = layout.cell(layout.clip(array.cell_index(), CORNER))
    corner.name = "corner"
    for index in layout.layer_indexes():  # the labels only in the corner
        if (layout.get_info(index).layer, layout.get_info(index).datatype) in {(68, 5), (69, 5)}:
            array.shapes(index).clear()

    # The corner, magnified to the array's height, stands 4 um right of the array.
    picture = layout.create_cell("picture")
    picture.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    scale = whole.height() / CORNER.height()
    move = db.DCplxTrans(scale, 0, False, whole.right + 4 - CORNER.left * scale, whole.bottom - CORNER.bottom * scale)
    picture.insert(db.DCellInstArray(corner.cell_index(), move))
    path = pathlib.Path(os.environ.get("TMPDIR", "/tmp")) / f"plot_array_{os.getpid()}.gds"
    layout.write(str(path))

    view = lay.LayoutView()
    try:
        view.load_layout(str(path))
    finally:
        path.unlink()
    view.load_layer_props(str(PROPERTIES))
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("default-text-size", "0.6")):
        view.set_config(key, value)
    view.select_cell(view.cellview(0).layout().cell("picture").cell_index(), 0)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().cell("picture").dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(str(png), WIDTH_PX, round(WIDTH_PX * box.height() / box.width()))
    print(f"wrote {png}: the array is {whole.width():.2f} x {whole.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
