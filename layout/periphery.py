# ----------------------------------------------------------------------------
# periphery.py  precharge, write driver, sense amplifier and output latch
# ----------------------------------------------------------------------------
import math

import devices

WIDE = 1.51          # widest finger between the outer tracks
NARROW = 0.97        # widest finger between tracks three apart
INNER = 0.43         # widest finger between the inner tracks

# ----------------------------------------------------------------------------
# Devices, bottom to top: name, kind, w, drain, gate, source
# ----------------------------------------------------------------------------
# Widths are the cell schematics' own, all at L = 0.13 um, because LVS
# compares them. Nets inside a block carry the block's prefix, so that the
# write driver's N1 and the output latch's N1 stay apart.
LATCH_N = [
    ("latch.M22", "nmos", 0.5, "Q", "QCLAMP", "VSS"),
    ("latch.M20", "nmos", 1.0, "Q", "latch.QN", "VSS"),
    ("latch.M16", "nmos", 0.15, "latch.QN", "latch.QT", "VSS"),
    ("latch.M18", "nmos", 0.15, "latch.QT", "latch.QN", "VSS"),
    ("latch.M21", "nmos", 0.5, "latch.QT", "QCLAMP", "VSS"),
    ("latch.M7", "nmos", 1.5, "latch.QN", "latch.ONE", "latch.N1"),
    ("latch.M8", "nmos", 1.5, "latch.N1", "SAE", "VSS"),
    ("latch.M11", "nmos", 1.5, "latch.QT", "latch.ZERO", "latch.N2"),
    ("latch.M12", "nmos", 1.5, "latch.N2", "SAE", "VSS"),
    ("latch.M6", "nmos", 1.0, "latch.SAE_B", "SAE", "VSS"),
    ("latch.M2", "nmos", 0.3, "latch.ONE", "SAF", "VSS"),
    ("latch.M4", "nmos", 0.3, "latch.ZERO", "SAT", "VSS"),
]
SENSE_N = [
    ("sense.M10", "nmos", 4.0, "sense.TAIL", "SAE", "VSS"),
]
WRITE_N = [
    ("write.M2", "nmos", 0.3, "write.D_B", "D", "VSS"),
    ("write.M8", "nmos", 0.5, "write.WDE_B", "WDE", "VSS"),
    ("write.M4", "nmos", 1.5, "write.N1", "write.D_B", "VSS"),
    ("write.M3", "nmos", 1.5, "BL", "WDE", "write.N1"),
    ("write.M6", "nmos", 1.5, "write.N2", "D", "VSS"),
    ("write.M5", "nmos", 1.5, "BLB", "WDE", "write.N2"),
]
LATCH_P = [
    ("latch.M19", "pmos", 2.0, "Q", "latch.QN", "VDDP"),
    ("latch.M15", "pmos", 0.15, "latch.QN", "latch.QT", "VDDP"),
    ("latch.M17", "pmos", 0.15, "latch.QT", "latch.QN", "VDDP"),
    ("latch.M9", "pmos", 2.0, "latch.P1", "latch.SAE_B", "VDDP"),
    ("latch.M10", "pmos", 2.0, "latch.QN", "SAT", "latch.P1"),
    ("latch.M13", "pmos", 2.0, "latch.P2", "latch.SAE_B", "VDDP"),
    ("latch.M14", "pmos", 2.0, "latch.QT", "SAF", "latch.P2"),
    ("latch.M5", "pmos", 0.6, "latch.SAE_B", "SAE", "VDDP"),
    ("latch.M1", "pmos", 1.5, "latch.ONE", "SAF", "VDDP"),
    ("latch.M3", "pmos", 1.5, "latch.ZERO", "SAT", "VDDP"),
]
SENSE_P = [
    ("sense.M6", "pmos", 1.0, "SAT", "SAF", "VDDP"),
    ("sense.M7", "pmos", 1.0, "SAF", "SAT", "VDDP"),
    ("sense.M3", "pmos", 0.5, "SAT", "PCH_B", "VDDP"),
    ("sense.M4", "pmos", 0.5, "SAF", "PCH_B", "VDDP"),
    ("sense.M5", "pmos", 0.5, "SAF", "PCH_B", "SAT"),
    ("sense.M1", "pmos", 1.0, "SAT", "ISO_B", "BL"),
    ("sense.M2", "pmos", 1.0, "SAF", "ISO_B", "BLB"),
]
WRITE_P = [
    ("write.M1", "pmos", 0.5, "write.D_B", "D", "VDDP"),
    ("write.M7", "pmos", 0.5, "write.WDE_B", "WDE", "VDDP"),
    ("write.M9", "pmos", 1.5, "write.P1", "write.D_B", "VDDP"),
    ("write.M10", "pmos", 1.5, "BL", "write.WDE_B", "write.P1"),
    ("write.M11", "pmos", 1.5, "write.P2", "D", "VDDP"),
    ("write.M12", "pmos", 1.5, "BLB", "write.WDE_B", "write.P2"),
]
PRECHARGE = [
    ("precharge.M1", "pmos", 1.0, "BL", "PCH_B", "VDDP"),
    ("precharge.M2", "pmos", 1.0, "BLB", "PCH_B", "VDDP"),
    ("precharge.M3", "pmos", 0.5, "BLB", "PCH_B", "BL"),
]

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------
# Each block has its own pMOS in a well and its own nMOS, so that few nets
# cross a block. ("port", NET) is a Metal3 line across the column.
def pick(devices, *names):
    return [item for item in devices if item[0] in names]


def leave(devices, *names):
    return [item for item in devices if item[0] not in names]


# The sense amplifier and the output latch devices gated by SAT and SAF are
# drawn as mirror images about the column centre, so that the two sense
# nodes see the same wiring. SAT is joined on the left track and SAF on the
# right, each by one Metal2 spine that column.py draws. A device with no twin
# is split into two mirrored halves, which LVS merges again. Above the
# isolation devices the bitlines run straight down the outer tracks, and
# every device between them and the array hangs on them as a mirror pair or
# keeps to the inner tracks.
def swapped(item):
    """The same device with its drain and source bars exchanged."""
    name, kind, w, drain, gate, source = item
    return (name, kind, w, source, gate, drain)


def halves(item):
    name, kind, w, drain, gate, source = item
    return ("twin", (name, kind, w / 2, drain, gate, source), (name, kind, w / 2, drain, gate, source))


def twin(left, right):
    return ("twin", *pick(LATCH_N + LATCH_P + SENSE_N + SENSE_P, left), *pick(LATCH_N + LATCH_P + SENSE_N + SENSE_P, right))


SENSE_LOADS = ("latch.M1", "latch.M2", "latch.M3", "latch.M4", "latch.M9", "latch.M10", "latch.M13", "latch.M14")
PAIRS = {
    # name: kind, w, fingers, gate, inner nets
    "isolation": ("pmos", 1.0, 1, "ISO_B", ("SAT", "SAF")),
    "equalize":  ("pmos", 0.5, 0, "PCH_B", ()),
    "precharge": ("pmos", 2.0, 2, "PCH_B", ("VDDP",)),
    "write up":  ("pmos", 1.5, 1, "write.WDE_B", ("write.P1", "write.P2")),
    "write down": ("nmos", 1.5, 1, "WDE", ("write.N1", "write.N2")),
    "sense precharge": ("pmos", 1.0, 2, "PCH_B", ("VDDP",)),
    "sense equalize":  ("pmos", 0.5, 0, "PCH_B", ()),
}

# Cross-coupled pairs: kind, l, finger width, stripe nets, gate nets, with T
# the true node (SAF, right), F the false node (SAT, left) and C the common
# net. Each node's fingers lie A A B B B B A A about the centre.
CROSS = {
    "sense latch": ("nmos", 0.4, 0.75, "CCTCFCFCTCC", "CFFTTTTFFC", "sense.TAIL"),   # 3u/0.4u a side in four fingers, a dummy at each end
    "sense load":  ("pmos", 0.13, 0.25, "CTCFCFCTC", "FFTTTTFF", "VDDP"),           # 1u a side in four fingers
}

GROUPS = [
    ("latch", False, [("port", "Q"), ("port", "QCLAMP"), *leave(LATCH_N, "latch.M2", "latch.M4")]),
    ("latch", True, leave(LATCH_P, *SENSE_LOADS)),
    ("sense", False, [
        twin("latch.M4", "latch.M2"), ("port", "SAE"), halves(SENSE_N[0]), ("cross", "sense latch"),
    ]),
    ("sense and bitline", True, [
        twin("latch.M3", "latch.M1"),
        ("twin", swapped(pick(LATCH_P, "latch.M9")[0]), swapped(pick(LATCH_P, "latch.M13")[0])),
        twin("latch.M10", "latch.M14"),
        ("cross", "sense load"), ("sense pair", "sense precharge"), ("sense pair", "sense equalize"),
        ("tap",), ("pair", "isolation"), ("port", "ISO_B"), ("pair", "equalize"), ("pair", "precharge"),
        ("port", "PCH_B"), ("port", "VDDP"), ("pair", "write up"),
        *pick(WRITE_P, "write.M9", "write.M11", "write.M1", "write.M7"),
    ]),
    ("write", False, [
        ("pair", "write down"), *pick(WRITE_N, "write.M4", "write.M6", "write.M2", "write.M8"),
        ("port", "D"), ("port", "WDE"),
    ]),
]
SENSE_NODES = ("SAT", "SAF")


def folding(w):
    """Fingers and outer tracks of a device of width w."""
    if w <= NARROW:
        return 1, "narrow"
    fingers = math.ceil(w / WIDE - 1e-9)
    return fingers, "wide"


class Floor:
    """Places the periphery upward from a floor and records what it did."""

    def __init__(self, drawing, grid, y):
        self.drawing, self.grid, self.y = drawing, grid, y
        self.narrow_left = True
        self.blocks = []                     # (name, bottom, top)
        self.ports = {}
        self.taps = []
        self.bitline_vias = []
        self.sense_vias = []                 # rows where the sense pairs meet the spines
        self.corridor = False

    def place(self, item, well):
        start = self.y
        if item[0] == "tap":
            top, y = devices.tap(self.drawing, self.grid, "VDDP" if well else "VSS", self.y,
                                 well, inner=self.corridor)
            self.taps.append((y, well))
            self.y = top + 0.25
        elif item[0] == "port":
            j = devices.row_at_or_above(self.grid, self.y + 0.15)
            y = self.grid.ys[j]
            box = (self.grid.xs[0] - 0.27, y - 0.145, self.grid.xs[-1] + 0.27, y + 0.145)
            self.drawing.box("metal3", *box)
            self.grid.block(2, box, item[1])
            for i in range(len(self.grid.xs)):
                self.grid.pin(item[1], 2, i, j)
            self.ports[item[1]] = y
            self.y = y + 0.36
            return
        elif item[0] == "pair" and item[1] == "isolation":
            # room below for the links from the inner stripes down to the spines
            link = self.y + 0.2
            kind, w, fingers, gate, inner = PAIRS[item[1]]
            top, vias = devices.pair(self.drawing, self.grid, kind, w, fingers, gate, inner, self.y + 0.55,
                                     ("BL", "BLB"), link=link)
            self.bitline_vias += vias
            self.sense_vias.append(link)
            self.corridor = True
            self.y = top + 0.25
        elif item[0] == "pair":
            kind, w, fingers, gate, inner = PAIRS[item[1]]
            top, vias = devices.pair(self.drawing, self.grid, kind, w, fingers, gate, inner, self.y, ("BL", "BLB"))
            self.bitline_vias += vias
            self.corridor = True
            self.y = top + 0.25
        elif item[0] == "sense pair":
            kind, w, fingers, gate, inner = PAIRS[item[1]]
            top, vias = devices.pair(self.drawing, self.grid, kind, w, fingers, gate, inner, self.y, SENSE_NODES)
            self.sense_vias += vias
            self.y = top + 0.25
        elif item[0] == "cross":
            kind, l, wf, stripes, gates, common = CROSS[item[1]]
            names = {"T": SENSE_NODES[1], "F": SENSE_NODES[0], "C": common}
            top, _ = devices.latch_pair(self.drawing, self.grid, kind, l, wf, [names[c] for c in stripes],
                                        [names[c] for c in gates], names["T"], names["F"], common, self.y)
            self.y = top + 0.25
        elif item[0] == "twin":
            # the first as drawn, with its gate on the left track, the second mirrored
            for device, drawing in ((item[1], self.drawing), (item[2], devices.Mirrored(self.drawing, self.grid))):
                name, kind, w, drain, gate, source = device
                fingers, span = folding(w)
                right = 4 if span == "wide" else 3
                top, _ = devices.device(drawing, drawing if drawing is not self.drawing else self.grid, kind, w, 0.13,
                                        fingers, gate, source, drain, 0, right, self.y)
                self.y = top + 0.25
        else:
            name, kind, w, drain, gate, source = item
            fingers, span = folding(w)
            if self.corridor:
                fingers, left, right = math.ceil(w / INNER - 1e-9), 1, 3
            elif span == "wide":
                left, right = 0, 4
            else:
                left, right = (0, 3) if self.narrow_left else (1, 4)
                self.narrow_left = not self.narrow_left
            top, _ = devices.device(self.drawing, self.grid, kind, w, 0.13, fingers,
                                    gate, source, drain, left, right, self.y)
            self.y = top + 0.25


def draw(drawing, grid, y_floor):
    """The whole periphery from y_floor up; returns the floor and the top of
    the last well."""
    floor = Floor(drawing, grid, y_floor)
    edge_left, edge_right = grid.xs[0] - 0.27, grid.xs[-1] + 0.27
    for number, (block, well, items) in enumerate(GROUPS):
        start = floor.y
        if well:
            # well edge 0.31 um from the n+ below and round the well ties
            floor.y += 0.31
            well_bottom = floor.y
            floor.y += 0.31
        first_tie = len(floor.taps)
        floor.place(("tap",), well)
        for item in items:
            floor.place(item, well)
        floor.place(("tap",), well)
        if well:
            drawing.box("nwell", edge_left, well_bottom, edge_right, floor.y)
            ties = [y for y, _ in floor.taps[first_tie:]]
            for low, high in zip(ties, ties[1:]):
                drawing.box("psd", edge_left, low + 0.33, edge_right, high - 0.33)
            floor.y += 0.31
        floor.blocks.append((f"{block} {'pMOS' if well else 'nMOS'}", start, floor.y))
    return floor, floor.y
