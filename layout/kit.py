# ----------------------------------------------------------------------------
# kit.py  SG13G2 layers, PCells and drawing primitives
# ----------------------------------------------------------------------------
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, f"{KLAYOUT_PYTHON}/pycell4klayout-api/source/python")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "metal2":  (10, 0),
    "psd":     (14, 0),
    "via1":    (19, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "nwell":   (31, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]
LABEL_DATATYPE = 25


def nm(value):
    """um to database units, on the 5 nm grid"""
    return int(round(value * 200)) * 5


class Drawing:
    """A top cell with helpers that take um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_DATATYPE)
        self.top.shapes(index).insert(db.Text(text, nm(x), nm(y)))

    # ------------------------------------------------------------------------
    # Kit PCells
    # ------------------------------------------------------------------------
    def device(self, kind, w, l, ng):
        """A kit MOS PCell, built once for each size."""
        key = (kind, round(w, 4), round(l, 4), ng)
        if key not in self.pcells:
            params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        """Boxes of one layer of a cell, in um, merged."""
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                for b in (polygon.bbox() for polygon in region.each())]

    def write(self, path):
        self.layout.write(path)
