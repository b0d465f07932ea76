# ----------------------------------------------------------------------------
# devices.py  rows of kit transistors placed across the column
# ----------------------------------------------------------------------------
from kit import nm

CENTRE = 1.23        # mirror line of the column
PITCH  = 0.51        # stripe pitch of an L = 0.13 um PCell
STRIPE = [CENTRE + PITCH * (k - 2) for k in range(5)]          # S0 to S4
GATE   = [CENTRE + PITCH * (k - 1.5) for k in range(4)]        # G0 to G3

# Zone levels: a gate contact or bar sits LEVEL[0] or LEVEL[1] um off the
# diffusion edge, far enough that its Metal1 clears the stripes' ends.
LEVEL = (0.30, 0.70)


class Row:
    """One kit PCell, unturned: fingers run up the column and the stripes
    between them lie at fixed x. stripes and gates name each stripe's and
    each finger's net, left to right."""

    def __init__(self, name, kind, w, l, stripes, gates, x=None):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.stripes, self.gates = list(stripes), list(gates)
        if len(self.stripes) != len(self.gates) + 1:
            raise ValueError(f"{name}: {len(gates)} fingers need {len(gates) + 1} stripes")
        self.x = x                   # first stripe; None centres the row
        self.y0 = self.y1 = None

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------
    def cell(self, drawing):
        ng = len(self.gates)
        return drawing.device(self.kind + "mos", self.w * ng, self.l, ng)

    def height(self, drawing):
        activ = drawing.shapes_of(self.cell(drawing), "activ")
        return max(a[3] for a in activ) - min(a[1] for a in activ)

    def below_of(self, drawing, y_top):
        """Place the row with its diffusion's upper edge at y_top."""
        return self.place(drawing, y_top - self.height(drawing))

    def place(self, drawing, y0):
        """Put the diffusion's lower edge at y0 and read the PCell's shapes."""
        cell = self.cell(drawing)
        activ = drawing.shapes_of(cell, "activ")
        poly = sorted(drawing.shapes_of(cell, "poly"))
        conts = drawing.shapes_of(cell, "cont")
        columns = sorted({round((c[0] + c[2]) / 2, 3) for c in conts})
        bottom = min(a[1] for a in activ)
        span = columns[-1] - columns[0]
        first = self.x if self.x is not None else CENTRE - span / 2
        dx = nm(first - columns[0]) / 1000
        dy = nm(y0 - bottom) / 1000
        drawing.place(cell, dx, dy)

        self.y0 = dy + bottom
        self.y1 = dy + max(a[3] for a in activ)
        self.x0 = dx + min(a[0] for a in activ)
        self.x1 = dx + max(a[2] for a in activ)
        self.poly_low = dy + min(p[1] for p in poly)
        self.poly_high = dy + max(p[3] for p in poly)
        self.stripe_x = [dx + c for c in columns]
        self.fingers = [(dx + p[0], dx + p[2]) for p in poly]
        self.gate_x = [(a + b) / 2 for a, b in self.fingers]
        return self

    # ------------------------------------------------------------------------
    # Heights in the zones above and below
    # ------------------------------------------------------------------------
    def above(self, level=1):
        return self.y1 + LEVEL[level - 1]

    def below(self, level=1):
        return self.y0 - LEVEL[level - 1]

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2

    def edge_toward(self, y):
        return self.y1 if y > self.middle else self.y0


class Tap:
    """A row of substrate (p+) or well (n+) contacts across the column with a
    Metal1 rail over it."""

    HALF = 0.15          # half height of the diffusion

    def __init__(self, name, net, well):
        self.name, self.net, self.well = name, net, well
        self.y = None

    def at(self, drawing, y):
        return self.place(drawing, y - self.HALF)

    def place(self, drawing, y0):
        self.y = y0 + self.HALF
        left, right = STRIPE[0] - 0.15, STRIPE[-1] + 0.15
        drawing.box("activ", left, self.y - self.HALF, right, self.y + self.HALF)
        if not self.well:
            drawing.box("psd", left - 0.03, self.y - 0.18, right + 0.03, self.y + 0.18)
        for x in STRIPE:
            drawing.square("cont", x, self.y, 0.16)
        drawing.box("metal1", left, self.y - 0.145, right, self.y + 0.145)
        self.y0, self.y1 = self.y - self.HALF, self.y + self.HALF
        return self
