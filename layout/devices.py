# ----------------------------------------------------------------------------
# devices.py  folded kit transistors with their pins on the routing grid
# ----------------------------------------------------------------------------
# A device is a kit PCell turned by 90 degrees, so that its fingers run across
# the column and it grows in height only. Its gates meet in a poly bar on the
# left, drains in a Metal1 bar on the left and sources in one on the right.
import math

from kit import nm

MARGIN = 0.325       # bar centre to diffusion: half a pad and Metal1 spacing
GATE_GAP = 0.415     # gate pad centre to the first drain finger


def native(drawing, cell):
    """Fingers, contacts and diffusion of an unturned PCell, in um."""
    activ = drawing.shapes_of(cell, "activ")
    poly = sorted(drawing.shapes_of(cell, "poly"))
    conts = drawing.shapes_of(cell, "cont")
    columns = sorted({round((c[0] + c[2]) / 2, 3) for c in conts})
    return {
        "length": max(a[2] for a in activ),
        "width": max(a[3] for a in activ) - min(a[1] for a in activ),
        "bottom": min(a[1] for a in activ),
        "stripes": columns,
        "gates": [(p[0], p[2]) for p in poly],
        "poly_reach": -min(p[1] for p in poly),
    }


class Placed:
    """Rotated PCell geometry in column coordinates."""

    def __init__(self, drawing, kind, w, l, ng, x_left, x_right, y_floor, y_gate):
        self.cell = drawing.device(kind, w, l, ng)
        self.shape = native(drawing, self.cell)
        width = self.shape["width"]
        if width > x_right - x_left - 2 * MARGIN + 1e-6:
            raise ValueError(f"{kind} w={w} ng={ng}: fingers too wide for the bars")
        centre = (x_left + x_right) / 2
        self.x0, self.x1 = centre - width / 2, centre + width / 2
        self.y0 = max(y_gate + GATE_GAP - self.shape["stripes"][1], y_floor)
        self.y0 = nm(self.y0) / 1000
        self.x0 = nm(self.x0) / 1000
        self.x1 = self.x0 + width
        # R90 takes native (x, y) to (-y, x); native y runs from bottom to bottom + width
        tx = self.x1 + self.shape["bottom"]
        drawing.place(self.cell, tx, self.y0, rotation=1)
        self.stripes = [self.y0 + c for c in self.shape["stripes"]]
        self.gates = [(self.y0 + a, self.y0 + b) for a, b in self.shape["gates"]]
        self.top = self.y0 + self.shape["length"]
        self.poly_left = self.x0 - self.shape["poly_reach"]
        self.poly_right = self.x1 + self.shape["poly_reach"]


class Mirrored:
    """A drawing and a grid seen through a mirror about the column centre, so
    that any device can be drawn as the mirror image of its twin."""

    def __init__(self, drawing, grid):
        self.drawing, self.grid = drawing, grid
        self.centre = (grid.xs[0] + grid.xs[-1]) / 2
        self.xs, self.ys = grid.xs, grid.ys

    def flip(self, x):
        return 2 * self.centre - x

    # drawing
    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.flip(x0), y0, self.flip(x1), y1)

    def square(self, layer, x, y, side):
        self.drawing.square(layer, self.flip(x), y, side)

    def device(self, kind, w, l, ng):
        return self.drawing.device(kind, w, l, ng)

    def shapes_of(self, cell, layer):
        return self.drawing.shapes_of(cell, layer)

    def place(self, cell, x, y, rotation=0, mirror=False):
        if rotation != 1 or mirror:
            raise ValueError("mirrored placement is only for turned devices")
        return self.drawing.place(cell, self.flip(x), y, rotation=1, mirror=True)

    # grid
    def block(self, layer, box, net=None):
        x0, y0, x1, y1 = box
        self.grid.block(layer, (self.flip(x1), y0, self.flip(x0), y1), net)

    def pin(self, net, layer, i, j):
        self.grid.pin(net, layer, len(self.xs) - 1 - i, j)


def row_at_or_above(grid, y):
    for j, row in enumerate(grid.ys):
        if row >= y - 1e-6:
            return j
    raise ValueError("out of the grid")


def nearest_row(grid, y):
    return min(range(len(grid.ys)), key=lambda j: abs(grid.ys[j] - y))


def m1(drawing, grid, box, net):
    drawing.box("metal1", *box)
    grid.block(0, box, net)


def bar(drawing, grid, x, y_low, y_high, net):
    m1(drawing, grid, (x - 0.145, y_low, x + 0.145, y_high), net)


def gate_contact(drawing, grid, x, y, net):
    drawing.square("cont", x, y, 0.16)
    drawing.square("poly", x, y, 0.30)
    # 30 nm longer than the via pad, for the minimum Metal1 area
    m1(drawing, grid, (x - 0.145, y - 0.175, x + 0.145, y + 0.145), net)


def device(drawing, grid, kind, w, l, ng, gate, source, drain, left, right, y_floor):
    """One folded transistor; returns the top of what it drew."""
    j_gate = row_at_or_above(grid, y_floor + 0.15)
    x_left, x_right, y_gate = grid.xs[left], grid.xs[right], grid.ys[j_gate]
    placed = Placed(drawing, kind, w, l, ng, x_left, x_right, y_floor, y_gate)

    # fingers to their bars
    odd = placed.stripes[1::2]
    even = placed.stripes[0::2]
    for y in even:
        m1(drawing, grid, (placed.x0, y - 0.08, x_right, y + 0.08), source)
    for y in odd:
        m1(drawing, grid, (x_left, y - 0.08, placed.x1, y + 0.08), drain)

    j_source = nearest_row(grid, sum(even) / len(even))
    j_drain = max(nearest_row(grid, sum(odd) / len(odd)), j_gate + 1)
    bar(drawing, grid, x_right, min(min(even) - 0.08, grid.ys[j_source] - 0.145),
        max(max(even) + 0.08, grid.ys[j_source] + 0.145), source)
    bar(drawing, grid, x_left, min(min(odd) - 0.08, grid.ys[j_drain] - 0.145),
        max(max(odd) + 0.08, grid.ys[j_drain] + 0.145), drain)

    # gates to the poly bar and its contact
    for bottom, top in placed.gates:
        drawing.box("poly", x_left - 0.15, bottom, placed.x0 - 0.10, top)
    drawing.box("poly", x_left - 0.15, y_gate - 0.15, x_left + 0.15, placed.gates[-1][1])
    gate_contact(drawing, grid, x_left, y_gate, gate)

    grid.pin(gate, 0, left, j_gate)
    grid.pin(drain, 0, left, j_drain)
    grid.pin(source, 0, right, j_source)
    tops = [placed.top, placed.gates[-1][1], max(odd) + 0.08, grid.ys[j_drain] + 0.145,
            max(even) + 0.08, grid.ys[j_source] + 0.145]
    return max(tops), placed


def latch_pair(drawing, grid, kind, l, wf, stripe_nets, gate_nets, true, false, common, y_floor):
    """A cross-coupled pair interdigitated in one turned PCell. The true node's
    bar is on the right and gates the fingers whose poly runs right, the
    false node's is on the left, and the common net is joined on Metal2 over
    the centre track. A finger gated by the common net is a dummy, tied off
    through a contact at the left end for the first and the right end for the
    last."""
    fingers = len(gate_nets)
    left, right = 0, len(grid.xs) - 1
    x_left, x_right = grid.xs[left], grid.xs[right]
    placed = Placed(drawing, kind, wf * fingers, l, fingers, x_left + 0.19, x_right - 0.19,
                    y_floor, -1000.0)
    if placed.x0 - 0.36 < x_left + 0.15 or placed.x1 + 0.36 > x_right - 0.15:
        raise ValueError("latch pair: fingers too wide for the gate bars")

    # stripes to their bars or to the centre
    for y, net in zip(placed.stripes, stripe_nets):
        if net == true:
            m1(drawing, grid, (placed.x0, y - 0.08, x_right, y + 0.08), net)
        elif net == false:
            m1(drawing, grid, (x_left, y - 0.08, placed.x1, y + 0.08), net)
        else:
            m1(drawing, grid, (placed.x0, y - 0.105, placed.x1, y + 0.105), net)
            drawing.square("via1", grid.xs[2], y, 0.19)

    # gates to the bar on their side; both bars span every working finger
    working = [gate for gate, net in zip(placed.gates, gate_nets) if net != common]
    for (bottom, top), net in zip(placed.gates, gate_nets):
        if net == true:
            drawing.box("poly", placed.x1 + 0.10, bottom, x_right + 0.15, top)
        elif net == false:
            drawing.box("poly", x_left - 0.15, bottom, placed.x0 - 0.10, top)
    y_low, y_high = working[0][0], working[-1][1]
    drawing.box("poly", x_right - 0.15, y_low, x_right + 0.15, y_high)
    drawing.box("poly", x_left - 0.15, y_low, x_left + 0.15, y_high)

    # dummies tied to the common net beside the nearest common stripe
    dummies = [index for index, net in enumerate(gate_nets) if net == common]
    for index in dummies:
        bottom, top = placed.gates[index]
        y_gate = (bottom + top) / 2
        first = index < fingers / 2
        x_pad = x_left if first else x_right
        y_stripe = placed.stripes[index] if first else placed.stripes[index + 1]
        if first:
            drawing.box("poly", x_left - 0.15, bottom, placed.x0 - 0.10, top)
        else:
            drawing.box("poly", placed.x1 + 0.10, bottom, x_right + 0.15, top)
        gate_contact(drawing, grid, x_pad, y_gate, common)
        m1(drawing, grid, (x_pad - 0.145, min(y_gate, y_stripe) - 0.105, x_pad + 0.145, max(y_gate, y_stripe) + 0.105), common)
        m1(drawing, grid, (min(x_pad, placed.x0) - 0.145, y_stripe - 0.105, max(x_pad, placed.x1) + 0.145, y_stripe + 0.105), common)

    # cross-coupling contacts where each node's stripes meet its gate bar
    true_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == true]
    false_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == false]
    common_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == common]
    for y in true_rows:
        drawing.square("cont", x_right, y, 0.16)
    for y in false_rows:
        drawing.square("cont", x_left, y, 0.16)
    rows = true_rows + false_rows
    j_pin = nearest_row(grid, (min(rows) + max(rows)) / 2)
    bar_low = min(min(rows) - 0.08, grid.ys[j_pin] - 0.145)
    bar_high = max(max(rows) + 0.08, grid.ys[j_pin] + 0.145)
    bar(drawing, grid, x_right, bar_low, bar_high, true)
    bar(drawing, grid, x_left, bar_low, bar_high, false)

    # common stripes joined on Metal2 over the middle track
    j_low = row_at_or_above(grid, common_rows[0])
    j_high = max(j for j, y in enumerate(grid.ys) if y <= common_rows[-1] + 1e-6)
    box = (grid.xs[2] - 0.145, common_rows[0] - 0.145, grid.xs[2] + 0.145, common_rows[-1] + 0.145)
    drawing.box("metal2", *box)
    grid.block(1, box, common)
    for y in common_rows:
        drawing.box("metal1", grid.xs[2] - 0.145, y - 0.16, grid.xs[2] + 0.145, y + 0.16)
    for j in range(j_low, j_high + 1):
        grid.pin(common, 1, 2, j)

    grid.pin(true, 0, right, j_pin)
    grid.pin(false, 0, left, j_pin)
    return max(placed.top, y_high, bar_high, max(common_rows) + 0.145), placed


def tap(drawing, grid, net, y_floor, well, inner=False):
    """A row of substrate (p+) or well (n+) contacts across the column. A well
    tie keeps clear of the pSD of the pMOS on either side of it."""
    j = row_at_or_above(grid, y_floor + (0.31 if well else 0.15))
    y = grid.ys[j]
    columns = range(1, len(grid.xs) - 1) if well else range(len(grid.xs))
    x_low, x_high = grid.xs[columns[0]] - 0.15, grid.xs[columns[-1]] + 0.15
    if inner:
        columns = range(1, len(grid.xs) - 1)
    drawing.box("activ", x_low, y - 0.15, x_high, y + 0.15)
    if not well:
        drawing.box("psd", grid.xs[0] - 0.27, y - 0.18, grid.xs[-1] + 0.27, y + 0.18)
    for i in columns:
        drawing.square("cont", grid.xs[i], y, 0.16)
        grid.pin(net, 0, i, j)
    m1(drawing, grid, (grid.xs[0] - 0.15, y - 0.145, grid.xs[-1] + 0.15, y + 0.145), net)
    return y + (0.33 if well else 0.18), y


def pair(drawing, grid, kind, w, fingers, gate, inner, y_floor, lines, link=None):
    """Devices on the bitline pair, unturned and mirror images about the
    column centre, with their outer contacts straight onto the bitlines.

    fingers 1: two devices, bitline to inner[0] on the left and bitline bar to
    inner[1] on the right. fingers 2: one device, BL, inner[0], BLB from left
    to right (precharge). fingers 0: one device from BL to BLB (equalize).
    With link, the inner stripes of two devices run down to that height and
    out to a cut onto the outer tracks, where the sense nodes' spines end."""
    centre = (grid.xs[0] + grid.xs[-1]) / 2
    shape = native(drawing, drawing.device(kind, w, 0.13, max(fingers, 1)))
    height = shape["width"]
    y0 = nm(y_floor + shape["poly_reach"]) / 1000
    y_mid = y0 + height / 2
    placed = []
    if fingers == 1:
        left = grid.xs[0] - shape["stripes"][0]
        drawing.place(drawing.device(kind, w, 0.13, 1), left, y0)
        drawing.place(drawing.device(kind, w, 0.13, 1), 2 * centre - left, y0, rotation=2, mirror=True)
        stripes = [left + c for c in shape["stripes"]]
        gates = [(left + a, left + b) for a, b in shape["gates"]]
        mirrored = [2 * centre - x for x in stripes]
        nets = [(stripes[0], lines[0]), (stripes[1], inner[0]), (mirrored[1], inner[1]), (mirrored[0], lines[1])]
        gates += [(2 * centre - b, 2 * centre - a) for a, b in gates]
    else:
        left = centre - (shape["stripes"][0] + shape["stripes"][-1]) / 2
        drawing.place(drawing.device(kind, w, 0.13, max(fingers, 1)), left, y0)
        stripes = [left + c for c in shape["stripes"]]
        gates = [(left + a, left + b) for a, b in shape["gates"]]
        nets = [(stripes[0], lines[0]), (stripes[-1], lines[1])]
        if fingers == 2:
            nets.insert(1, (stripes[1], inner[0]))

    # stripes as drawn by the PCell, and stubs out to the bitlines
    for x, net in nets:
        grid.block(0, (x - 0.08, y0, x + 0.08, y0 + height), net)
    for (x, net), line in zip((nets[0], nets[-1]), (grid.xs[0], grid.xs[-1])):
        m1(drawing, grid, (min(x, line) - 0.105, y_mid - 0.105, max(x, line) + 0.105, y_mid + 0.105), net)
        m1(drawing, grid, (line - 0.105, y_mid - 0.145, line + 0.105, y_mid + 0.145), net)
        drawing.square("via1", line, y_mid, 0.19)
        placed.append(y_mid)

    # inner nets down to the spines, or to the grid
    j_inner = nearest_row(grid, y_mid)
    if link is not None:
        for x, net, line in ((stripes[1], inner[0], grid.xs[0]), (mirrored[1], inner[1], grid.xs[-1])):
            m1(drawing, grid, (x - 0.105, link - 0.105, x + 0.105, y0 + 0.3), net)
            m1(drawing, grid, (min(x, line) - 0.105, link - 0.105, max(x, line) + 0.105, link + 0.105), net)
            m1(drawing, grid, (line - 0.105, link - 0.145, line + 0.105, link + 0.145), net)
            drawing.square("via1", line, link, 0.19)
    elif fingers == 1:
        grid.pin(inner[0], 0, 1, j_inner)
        grid.pin(inner[1], 0, len(grid.xs) - 2, j_inner)
    elif fingers == 2:
        grid.pin(inner[0], 0, 2, j_inner)

    # gates joined above the diffusion, one contact on the centre track
    top = y0 + height
    drawing.box("poly", gates[0][0], top + 0.08, gates[-1][1], top + 0.21)
    j_gate = row_at_or_above(grid, top + 0.36)
    y_gate = grid.ys[j_gate]
    drawing.box("poly", centre - 0.15, top + 0.08, centre + 0.15, y_gate)
    gate_contact(drawing, grid, centre, y_gate, gate)
    grid.pin(gate, 0, 2, j_gate)
    return y_gate + 0.15, placed
