# ----------------------------------------------------------------------------
# picture.py  PNG of the drawn column, cut in slices side by side
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SLICES = 4
GAP = 3.0            # um between slices


def sliced(source):
    """The column's flat shapes in SLICES pieces, bottom piece on the left."""
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.bbox()
    height = (box.height() + SLICES - 1) // SLICES
    shown = db.Layout()
    shown.dbu = layout.dbu
    picture = shown.create_cell("column_slices")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        target = shown.layer(info)
        for piece in range(SLICES):
            window = db.Box(box.left, box.bottom + piece * height, box.right, box.bottom + (piece + 1) * height)
            part = (region & db.Region(window)).moved(
                piece * (box.width() + int(GAP / layout.dbu)), -piece * height)
            picture.shapes(target).insert(part)
    return shown


def main(source, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = sliced(source)
    scratch = output + ".gds"
    layout.write(scratch)
    view.load_layout(scratch, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 600, 940)
    os.remove(scratch)


if __name__ == "__main__":
    main(*sys.argv[1:])
