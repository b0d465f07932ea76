# ----------------------------------------------------------------------------
# bitcell.py  6T bitcell and the 16-cell array of one column
# ----------------------------------------------------------------------------
# Cell coordinates: x from the true access device's diffusion edge, y from the
# VSS boundary. Odd cells are mirrored about the VDD boundary, so each pair
# shares its n-well, VDD rail and well tie, and each VSS boundary its
# substrate tie.

WIDTH  = 2.70          # column pitch
LEFT   = -0.12         # column edge, left of the cell's own x = 0
HEIGHT = 2.86          # one cell, VSS boundary to VDD boundary
CENTRE = 1.23          # mirror line of the true and complement halves

# track x of the array's Metal2 lines
BL_X  = 0.15
VSS_X = 1.23
BLB_X = 2.31
VDD_X = (0.69, 1.77)   # Metal4 straps

# rows inside a cell
Y_N = 0.56             # pull-down diffusion
Y_P = 2.00             # pull-up diffusion
Y_A = 1.14             # complement gate jumper
Y_B = 1.58             # true gate jumper
Y_W = 0.25             # word line contact and Metal3 word line


class Frame:
    """Cell coordinates to column coordinates, with an optional mirror in y."""

    def __init__(self, drawing, x, y, mirror):
        self.drawing, self.x, self.y, self.sign = drawing, x, y, -1 if mirror else 1

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.x + x0, self.y + self.sign * y0, self.x + x1, self.y + self.sign * y1)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def device(self, kind, w, x, y):
        cell = self.drawing.device(kind, w, 0.13, 1)
        self.drawing.place(cell, self.x + x, self.y + self.sign * y, 0, self.sign < 0)


def mirror_x(x):
    return 2 * CENTRE - x


def draw_cell(drawing, x, y, mirror):
    """One bitcell; (x, y) is where its cell origin lands."""
    cell = Frame(drawing, x, y, mirror)

    # access and pull-down devices share their contacts in one diffusion strip
    cell.device("nmos", 0.20, 0.00, Y_N + 0.05)   # true access, 0.20/0.13 per schematic
    cell.device("nmos", 0.40, 0.57, Y_N)          # true pull-down, 0.40/0.13
    cell.device("nmos", 0.40, 1.08, Y_N)          # complement pull-down
    cell.device("nmos", 0.20, 1.59, Y_N + 0.05)   # complement access
    cell.device("pmos", 0.15, 0.51, Y_P)          # true pull-up, 0.15/0.13
    cell.device("pmos", 0.15, 1.08, Y_P)          # complement pull-up

    # storage nodes from pull-down to pull-up
    cell.box("metal1", 0.58, Y_N + 0.20, 0.74, Y_P + 0.20)
    cell.box("metal1", 1.72, Y_N + 0.20, 1.88, Y_P + 0.20)

    # gates joined across the well gap, jogged by 30 nm
    cell.box("poly", 0.88, Y_N + 0.50, 1.04, Y_P - 0.105)
    cell.box("poly", 1.42, Y_N + 0.50, 1.58, Y_P - 0.105)

    # cross-coupling jumpers
    cell.box("metal1", 0.92, Y_A, 1.88, Y_A + 0.26)
    cell.square("cont", 1.00, Y_A + 0.13, 0.16)
    cell.box("poly", 0.85, Y_A - 0.02, 1.15, Y_A + 0.28)
    cell.box("metal1", 0.58, Y_B, 1.54, Y_B + 0.26)
    cell.square("cont", 1.46, Y_B + 0.13, 0.16)
    cell.box("poly", 1.31, Y_B - 0.02, 1.61, Y_B + 0.28)

    # word line contacts, one at each access gate
    for flip in (False, True):
        def span(a, b):
            return (mirror_x(b), mirror_x(a)) if flip else (a, b)

        left, right = span(0.37, 0.50)
        cell.box("poly", left, Y_W, right, Y_N)
        left, right = span(0.37, 0.67)
        cell.box("poly", left, Y_W - 0.15, right, Y_W + 0.15)
        left, right = span(0.44, 0.60)
        cell.box("cont", left, Y_W - 0.08, right, Y_W + 0.08)
        left, right = span(0.40, 0.765)
        cell.box("metal1", left, Y_W - 0.13, right, Y_W + 0.13)
        via = mirror_x(0.62) if flip else 0.62
        cell.square("via1", via, Y_W, 0.19)
        # Metal2 pad grows away from the boundary to reach the minimum area
        cell.box("metal2", via - 0.145, Y_W - 0.145, via + 0.145, Y_W + 0.355)
        cell.square("via2", via, Y_W, 0.19)

    # bitlines and ground onto Metal2
    for x_via in (BL_X, BLB_X):
        cell.box("metal1", x_via - 0.105, Y_N - 0.03, x_via + 0.105, Y_N + 0.47)
        cell.square("via1", x_via, Y_N + 0.20, 0.19)
    cell.box("metal1", VSS_X - 0.145, Y_N + 0.095, VSS_X + 0.145, Y_N + 0.305)
    cell.square("via1", VSS_X, Y_N + 0.20, 0.19)

    # pull-up sources to the VDD rail
    cell.box("metal1", 1.15, Y_P + 0.02, 1.31, HEIGHT)

    # n-well up to the boundary; the mirrored neighbour covers the rest
    cell.box("nwell", 0.20, Y_P - 0.31, 2.26, HEIGHT)


def draw_substrate_tie(drawing, x, y):
    """p+ tie on a VSS boundary, onto the ground line."""
    drawing.box("activ", x + 0.90, y - 0.15, x + 1.56, y + 0.15)
    drawing.box("psd", x + 0.87, y - 0.18, x + 1.59, y + 0.18)
    for cx in (1.06, 1.40):
        drawing.square("cont", x + cx, y, 0.16)
    drawing.box("metal1", x + 0.98, y - 0.145, x + 1.48, y + 0.145)
    drawing.square("via1", x + VSS_X, y, 0.19)


def draw_well_tie(drawing, x, y):
    """n+ tie on a VDD boundary, its rail and the straps above it."""
    drawing.box("activ", x + 0.51, y - 0.15, x + 1.95, y + 0.15)
    for cx in (0.66, 1.00, 1.34, 1.68):
        drawing.square("cont", x + cx, y, 0.16)
    drawing.box("metal1", x + 0.00, y - 0.145, x + 2.46, y + 0.145)
    for strap in VDD_X:
        drawing.square("via1", x + strap, y, 0.19)
        drawing.box("metal2", x + strap - 0.145, y - 0.25, x + strap + 0.145, y + 0.25)
        drawing.square("via2", x + strap, y, 0.19)
        drawing.box("metal3", x + strap - 0.145, y - 0.25, x + strap + 0.145, y + 0.25)
        drawing.square("via3", x + strap, y, 0.19)


def draw_array(drawing, x, y, rows=16):
    """The cells of one column from y upward; returns the top edge."""
    for row in range(rows):
        mirror = row % 2 == 1
        vss_boundary = y + (row + row % 2) * HEIGHT
        draw_cell(drawing, x, vss_boundary, mirror)
        word_line = vss_boundary + (-Y_W if mirror else Y_W)
        drawing.box("metal3", x + LEFT, word_line - 0.10, x + LEFT + WIDTH, word_line + 0.10)
        drawing.label("metal3", f"WL{row}", x + LEFT + 0.2, word_line)
    for boundary in range(0, rows + 1, 2):
        draw_substrate_tie(drawing, x, y + boundary * HEIGHT)
    for boundary in range(1, rows, 2):
        draw_well_tie(drawing, x, y + boundary * HEIGHT)

    top = y + rows * HEIGHT
    for line in (BL_X, VSS_X, BLB_X):
        drawing.box("metal2", x + line - 0.10, y - 0.145, x + line + 0.10, top + 0.145)
    for strap in VDD_X:
        drawing.box("metal4", x + strap - 0.10, y + HEIGHT - 0.25, x + strap + 0.10, top - HEIGHT + 0.25)
    return top
