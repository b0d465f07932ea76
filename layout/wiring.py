# ----------------------------------------------------------------------------
# wiring.py  poly, straps, cuts and tracks drawn from tables
# ----------------------------------------------------------------------------
from devices import CENTRE
from kit import CUTS, METALS

WIDTH = {1: 0.21, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20}
END   = 0.145        # line end past a cut's centre, for the endcap enclosure
PORT  = 0.29         # width of a port line across the column
LEFT_EDGE, RIGHT_EDGE = -0.12, 2.58
BAR   = 0.30         # height of a poly bar joining fingers, and of its pad

# Pads of a stacked cut on the metals that carry no line there: Metal1 just
# encloses the cut, the upper metals reach the minimum area (0.144 um2).
PAD = {1: (0.21, 0.21), 2: (0.29, 0.50), 3: (0.29, 0.50), 4: (0.29, 0.50)}
POINT = (0.32, 0.29)  # Metal1 under a stack on a stripe, for the minimum area

# Mirror images: each net and the one that takes its place across the centre
PAIRS = [("SAT", "SAF"), ("BL", "BLB"), ("QB", "P1")]
MIRROR = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def mirror_net(net):
    return MIRROR.get(net, net)


def flip(x):
    return 2 * CENTRE - x


class Wiring:
    def __init__(self, drawing):
        self.drawing = drawing

    # ------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------
    def finger(self, row, finger, y):
        """Finger `finger` of row carried on poly out to height y."""
        left, right = row.fingers[finger]
        edge = row.poly_high if y > row.middle else row.poly_low
        self.drawing.box("poly", left, edge, right, y)
        return (left + right) / 2

    def poly(self, x0, y0, x1, y1):
        self.drawing.box("poly", x0, y0, x1, y1)

    def contact(self, x, y, pad=True):
        """A poly contact with its poly and Metal1 pads."""
        self.drawing.square("poly", x, y, BAR)
        self.drawing.square("cont", x, y, 0.16)
        if pad:
            self.drawing.square("metal1", x, y, 0.30)

    def gate(self, row, finger, y, pad=True):
        """A contact on finger `finger` of row at height y."""
        x = self.finger(row, finger, y)
        left, right = row.fingers[finger]
        half = max(BAR, right - left) / 2
        self.drawing.box("poly", x - half, y - BAR / 2, x + half, y + BAR / 2)
        self.drawing.square("cont", x, y, 0.16)
        if pad:
            self.drawing.square("metal1", x, y, 0.30)
        return x

    def bar(self, rows_fingers, y):
        """A poly bar at height y joining fingers of one or more rows."""
        xs = []
        for row, fingers in rows_fingers:
            for finger in fingers:
                self.finger(row, finger, y)
                xs += list(row.fingers[finger])
        self.drawing.box("poly", min(xs), y - BAR / 2, max(xs), y + BAR / 2)

    def join(self, upper, lower, finger):
        """Finger `finger` of upper carried straight down into the finger of
        the row below that lies under it."""
        left, right = upper.fingers[finger]
        self.drawing.box("poly", left, lower.poly_high, right, upper.poly_low)

    # ------------------------------------------------------------------------
    # Metal1 at the devices
    # ------------------------------------------------------------------------
    def strap(self, row, stripe, y, width=0.16):
        """Stripe `stripe` of row carried out on Metal1 to height y."""
        x = row.stripe_x[stripe]
        self.drawing.box("metal1", x - width / 2, min(row.middle, y), x + width / 2, max(row.middle, y))
        return x

    def stripe_cut(self, row, stripe, y=None):
        """A Via1 on a stripe, inside the diffusion, with its Metal1 patch."""
        x = row.stripe_x[stripe]
        y = row.middle if y is None else y
        self.drawing.box("metal1", x - POINT[0] / 2, y - POINT[1] / 2, x + POINT[0] / 2, y + POINT[1] / 2)
        self.drawing.square("via1", x, y, 0.19)
        return x, y

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------
    def cut(self, levels, x, y, line_layer=None):
        """Stacked cuts at (x, y); levels such as "12" for Via1 and Via2, with
        "h" to lay the Metal3 pad across instead of along the column and "t"
        where the top cut lands on a track, which needs no pad."""
        steps = [int(c) for c in levels if c.isdigit()]
        for level in steps:
            self.drawing.square(CUTS[level - 1], x, y, 0.19)
            for metal in (level, level + 1):
                if metal == line_layer or "t" in levels and metal == steps[-1] + 1:
                    continue
                w, h = PAD[metal]
                if metal == 3 and "h" in levels:
                    w, h = h, w
                self.drawing.box(METALS[metal - 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def line(self, layer, x0, y0, x1, y1, cuts0="", cuts1="", width=None):
        """A straight line on metal `layer` with cuts at either end. An end
        marked "-" stops square, where a line turns a corner into another."""
        half = (width or WIDTH[layer]) / 2
        reach = [half if cuts == "-" else END for cuts in (cuts0, cuts1)]
        cuts0, cuts1 = cuts0.strip("-"), cuts1.strip("-")
        if layer == 1 and abs(x0 - x1) < 1e-9 and abs(y0 - y1) < 1e-9:
            self.drawing.box("metal1", x0 - POINT[0] / 2, y0 - POINT[1] / 2, x0 + POINT[0] / 2, y0 + POINT[1] / 2)
            box = None
        elif abs(y0 - y1) < 1e-9:
            (low, a), (high, b) = sorted(((x0, reach[0]), (x1, reach[1])))
            box = (low - a, y0 - half, high + b, y0 + half)
        elif abs(x0 - x1) < 1e-9:
            (low, a), (high, b) = sorted(((y0, reach[0]), (y1, reach[1])))
            box = (x0 - half, low - a, x0 + half, high + b)
        else:
            raise ValueError(f"line on metal{layer} is neither across nor along")
        if box:
            self.drawing.box(METALS[layer - 1], *box)
        if cuts0:
            self.cut(cuts0, x0, y0, layer)
        if cuts1:
            self.cut(cuts1, x1, y1, layer)

    def run(self, table):
        """Draw a table of (net, layer, x0, y0, x1, y1, cuts0, cuts1) lines."""
        for net, layer, x0, y0, x1, y1, cuts0, cuts1 in table:
            self.line(layer, x0, y0, x1, y1, cuts0, cuts1)

    def port(self, net, y, layer=3):
        """A port line across the column, labelled with its net."""
        self.drawing.box(METALS[layer - 1], LEFT_EDGE, y - PORT / 2, RIGHT_EDGE, y + PORT / 2)
        self.drawing.label(METALS[layer - 1], net, (LEFT_EDGE + RIGHT_EDGE) / 2, y)


def mirrored(table):
    """The mirror image of a table, each net replaced by its twin."""
    return [(mirror_net(net), layer, flip(x0), y0, flip(x1), y1, cuts0, cuts1)
            for net, layer, x0, y0, x1, y1, cuts0, cuts1 in table]
