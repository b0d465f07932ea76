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


def latch_pair(drawing, grid, true, false, tail, left, right, y_floor):
    """The sense amplifier's cross-coupled nMOS pair, interdigitated A B B A
    A B B A with a dummy at each end. Each dummy has its gate, drain and
    source on the true node, so that it is dropped as a shorted device."""
    l, fingers = 0.4, 10
    wf = 0.75                                     # 3u/0.4u per side in four fingers
    x_left, x_right = grid.xs[left], grid.xs[right]
    placed = Placed(drawing, "nmos", wf * fingers, l, fingers, x_left + 0.19, x_right - 0.19,
                    y_floor, -1000.0)
    if placed.x0 - 0.36 < x_left + 0.15 or placed.x1 + 0.36 > x_right - 0.15:
        raise ValueError("latch pair: fingers too wide for the gate bars")

    # A drives true and is gated by false; B the reverse
    stripe_nets = [true, true, tail, false, tail, true, tail, false, tail, true, true]
    gate_nets = [true, false, true, true, false, false, true, true, false, true]
    for y, net in zip(placed.stripes, stripe_nets):
        if net == true:
            m1(drawing, grid, (placed.x0, y - 0.08, x_right, y + 0.08), net)
        elif net == false:
            m1(drawing, grid, (x_left, y - 0.08, placed.x1, y + 0.08), net)
        else:
            m1(drawing, grid, (placed.x0, y - 0.105, placed.x1, y + 0.105), net)
            drawing.square("via1", grid.xs[2], y, 0.19)
    for (bottom, top), net in zip(placed.gates, gate_nets):
        if net == true:
            drawing.box("poly", placed.x1 + 0.10, bottom, x_right + 0.15, top)
        else:
            drawing.box("poly", x_left - 0.15, bottom, placed.x0 - 0.10, top)

    y_low, y_high = placed.gates[0][0], placed.gates[-1][1]
    drawing.box("poly", x_right - 0.15, y_low, x_right + 0.15, y_high)
    drawing.box("poly", x_left - 0.15, placed.gates[1][0], x_left + 0.15, placed.gates[-2][1])
    true_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == true]
    false_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == false]
    tail_rows = [y for y, net in zip(placed.stripes, stripe_nets) if net == tail]

    # cross-coupling contacts where each node's fingers meet its gate bar
    for y in true_rows[1:-1]:
        drawing.square("cont", x_right, y, 0.16)
    for y in false_rows:
        drawing.square("cont", x_left, y, 0.16)
    j_true = nearest_row(grid, (true_rows[0] + true_rows[-1]) / 2)
    j_false = nearest_row(grid, (false_rows[0] + false_rows[-1]) / 2)
    bar(drawing, grid, x_right, min(true_rows[0] - 0.08, grid.ys[j_true] - 0.145),
        max(true_rows[-1] + 0.08, grid.ys[j_true] + 0.145), true)
    bar(drawing, grid, x_left, min(false_rows[0] - 0.08, grid.ys[j_false] - 0.145),
        max(false_rows[-1] + 0.08, grid.ys[j_false] + 0.145), false)

    # tail fingers joined on Metal2 over the middle track
    j_tail_low = row_at_or_above(grid, tail_rows[0])
    j_tail_high = max(j for j, y in enumerate(grid.ys) if y <= tail_rows[-1] + 1e-6)
    box = (grid.xs[2] - 0.145, tail_rows[0] - 0.145, grid.xs[2] + 0.145, tail_rows[-1] + 0.145)
    drawing.box("metal2", *box)
    grid.block(1, box, tail)
    for y in tail_rows:
        drawing.box("metal1", grid.xs[2] - 0.145, y - 0.105, grid.xs[2] + 0.145, y + 0.105)
    for j in range(j_tail_low, j_tail_high + 1):
        grid.pin(tail, 1, 2, j)

    grid.pin(true, 0, right, j_true)
    grid.pin(false, 0, left, j_false)
    return max(placed.top, y_high, true_rows[-1] + 0.08, grid.ys[j_true] + 0.145), placed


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


def pair(drawing, grid, kind, w, fingers, gate, inner, y_floor, lines):
    """Devices on the bitline pair, unturned and mirror images about the
    column centre, with their outer contacts straight onto the bitlines.

    fingers 1: two devices, bitline to inner[0] on the left and bitline bar to
    inner[1] on the right. fingers 2: one device, BL, inner[0], BLB from left
    to right (precharge). fingers 0: one device from BL to BLB (equalize)."""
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

    # inner nets to the grid
    j_inner = nearest_row(grid, y_mid)
    if fingers == 1:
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
