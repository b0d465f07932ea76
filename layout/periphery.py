# ----------------------------------------------------------------------------
# periphery.py  write driver, precharge, isolation and wells
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from wiring import Wiring

# The periphery is drawn downward from the array's floor at y = 0. Every
# block takes the lower edge of the block above and returns its own.
VDDP_SPINES = (S[0], S[4])     # Metal4, down the whole periphery
VSS_SPINE = S[2]               # Metal4


class Block:
    """Rows of one block, with the p-type ones listed for the wells."""

    def __init__(self, drawing):
        self.drawing, self.rows, self.ties = drawing, {}, []
        self.wiring = Wiring(drawing)

    def below(self, row, y_top):
        self.rows[row.name] = row.below_of(self.drawing, y_top)
        return self.rows[row.name]

    def tie(self, tap, y):
        self.ties.append(tap.at(self.drawing, y))
        return tap

    def pmos(self):
        return [row for row in self.rows.values() if row.kind == "p"]


def well(drawing, rows, ties=()):
    """One n-well round the pMOS rows and well ties, with pSD over the rows
    between the ties."""
    low = min(row.y0 for row in rows) - 0.31
    high = max(row.y1 for row in rows) + 0.31
    drawing.box("nwell", -0.25, low, 2.71, high)
    ordered = sorted(rows, key=lambda row: row.y0)
    groups, group = [], [ordered[0]]
    for row in ordered[1:]:
        if any(group[-1].y1 < tie.y < row.y0 for tie in ties):
            groups.append(group)
            group = [row]
        else:
            group.append(row)
    groups.append(group)
    for group in groups:
        drawing.box("psd", -0.12, group[0].y0 - 0.30, 2.58, group[-1].y1 + 0.30)
    return low, high


# ----------------------------------------------------------------------------
# Write driver
# ----------------------------------------------------------------------------
# The stacks on the bitlines are one row each, nMOS on top. D and WDE each
# run as one continuous poly finger through the inverters between them, so
# they need one contact each. D_B and WDE_B come down from the inverters on
# Metal2.
def write_driver(drawing):
    block = Block(drawing)
    w = block.wiring

    stack_n = block.below(Row("stack n", "n", 1.5, 0.13,
                              ["BL", "write.N1", "VSS", "write.N2", "BLB"],
                              ["WDE", "write.D_B", "D", "WDE"]), -1.00)
    inv_b_n = Row("inverter WDE n", "n", 0.5, 0.13, ["VSS", "write.WDE_B"], ["WDE"], x=S[0])
    inv_d_n = Row("inverter D n", "n", 0.3, 0.13, ["write.D_B", "VSS"], ["D"], x=S[2])
    floor = stack_n.y0 - 1.0 - 0.5
    block.rows[inv_b_n.name] = inv_b_n.place(drawing, floor)
    block.rows[inv_d_n.name] = inv_d_n.place(drawing, floor)
    inv_b_p = block.below(Row("inverter WDE p", "p", 0.5, 0.13, ["VDDP", "write.WDE_B"], ["WDE"], x=S[0]),
                          floor - 0.80)
    inv_d_p = block.below(Row("inverter D p", "p", 0.5, 0.13, ["write.D_B", "VDDP"], ["D"], x=S[2]),
                          floor - 0.80)
    stack_p = block.below(Row("stack p", "p", 1.5, 0.13,
                              ["BL", "write.P1", "VDDP", "write.P2", "BLB"],
                              ["write.WDE_B", "write.D_B", "D", "write.WDE_B"]), inv_d_p.y0 - 1.0)
    rail = block.tie(Tap("well tie", "VDDP", True), stack_p.y0 - 1.0)

    # ------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------
    y_wde = stack_n.y1 + 0.51                     # WDE bar over the nMOS stack
    w.bar([(stack_n, (0, 3))], y_wde)
    w.contact(S[1], y_wde)
    w.contact(S[3], y_wde)
    w.join(stack_n, inv_b_n, 0)
    w.join(inv_b_n, inv_b_p, 0)
    w.join(stack_n, inv_d_n, 2)
    w.join(inv_d_n, inv_d_p, 0)
    w.join(inv_d_p, stack_p, 0)

    y_db_n = stack_n.below(2)                     # D_B contacts of the stacks
    y_db_p = inv_d_p.y0 - 0.70
    w.gate(stack_n, 1, y_db_n, pad=False)
    w.gate(stack_p, 1, y_db_p, pad=False)

    y_wdeb = stack_p.y0 - 0.51                    # WDE_B bar under the pMOS stack
    w.bar([(stack_p, (0, 3))], y_wdeb)
    w.contact(S[1], y_wdeb)

    y_d = (floor + inv_d_p.y1) / 2                # D contact between the inverters
    w.contact(G[2], y_d, pad=False)

    # ------------------------------------------------------------------------
    # Straps to the supply bars
    # ------------------------------------------------------------------------
    y_vss = stack_n.below(1)
    y_vddp = inv_d_p.y0 - 0.30
    w.strap(stack_n, 2, y_vss)
    w.strap(inv_b_n, 0, y_vss)
    w.strap(inv_d_n, 1, y_vss)
    w.strap(inv_b_p, 0, y_vddp)
    w.strap(inv_d_p, 1, y_vddp)
    w.strap(stack_p, 2, rail.y)

    # ------------------------------------------------------------------------
    # Cuts on the stripes
    # ------------------------------------------------------------------------
    for row, stripes in ((stack_n, (0, 2, 4)), (stack_p, (0, 4)), (inv_b_n, (1,)), (inv_b_p, (1,)),
                         (inv_d_n, (0,)), (inv_d_p, (0,))):
        for stripe in stripes:
            w.stripe_cut(row, stripe)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # VDDP on S3 reaches up beside BLB as far as WDE_B on S1 does beside BL,
    # so that the two bitlines see the same neighbours.
    w.run([
        # net            layer  x0     y0               x1     y1               cuts0  cuts1
        ("WDE",          1,     S[1],  y_wde,           S[1],  y_wde,           "12",  ""),
        ("WDE",          1,     S[3],  y_wde,           S[3],  y_wde,           "12",  ""),
        ("VSS",          1,     S[0],  y_vss,           S[3],  y_vss,           "",    ""),
        ("VSS",          2,     S[2],  0.0,             S[2],  stack_n.middle,  "",    ""),
        ("VSS",          2,     S[2],  stack_n.middle + 0.40, S[2], stack_n.middle + 0.40, "23", ""),
        ("write.D_B",    1,     G[1],  y_db_n,          S[2],  y_db_n,          "",    "1"),
        ("write.D_B",    2,     S[2],  y_db_n,          S[2],  y_db_p,          "",    ""),
        ("write.D_B",    1,     G[1],  y_db_p,          S[2],  y_db_p,          "",    "1"),
        ("write.WDE_B",  2,     S[1],  inv_b_n.middle,  S[1],  y_wdeb,          "",    "1"),
        ("D",            1,     G[2],  y_d,             S[3],  y_d,             "",    "12"),
        ("VDDP",         1,     S[0],  y_vddp,          S[3],  y_vddp,          "",    "1"),
        ("VDDP",         2,     S[3],  y_d - 0.56,      S[3],  rail.y,          "-",   "1"),
        ("VDDP",         1,     S[2],  rail.y,          S[2],  rail.y,          "12",  ""),
        ("VDDP",         3,     S[0],  rail.y,          S[4],  rail.y,          "3",   "3"),
    ])
    w.port("WDE", y_wde)
    w.port("D", y_d)
    w.port("VDDP", rail.y)
    block.vddp_top = rail.y
    return block, rail.y


# ----------------------------------------------------------------------------
# Precharge, equalize and isolation
# ----------------------------------------------------------------------------
# Mirror pairs on the bitlines, which run straight down the outer tracks on
# Metal2 as far as the isolation devices.
def bitline(drawing, y_rail):
    block = Block(drawing)
    w = block.wiring
    y_top = y_rail - 0.15

    pre_left = Row("precharge BL", "p", 1.0, 0.13, ["BL", "VDDP"], ["PCH_B"], x=S[0])
    pre_right = Row("precharge BLB", "p", 1.0, 0.13, ["VDDP", "BLB"], ["PCH_B"], x=S[3])
    top = y_top - 0.35
    block.rows[pre_left.name] = pre_left.below_of(drawing, top)
    block.rows[pre_right.name] = pre_right.below_of(drawing, top)
    equalize = block.below(Row("equalize", "p", 0.5, 0.13, ["BL", "BLB"], ["PCH_B"]), pre_left.y0 - 0.90)
    iso_left = Row("isolation BL", "p", 2.0, 0.13, ["BL", "SAT"], ["ISO_B"], x=S[0])
    iso_right = Row("isolation BLB", "p", 2.0, 0.13, ["SAF", "BLB"], ["ISO_B"], x=S[3])
    top = equalize.y0 - 1.25
    block.rows[iso_left.name] = iso_left.below_of(drawing, top)
    block.rows[iso_right.name] = iso_right.below_of(drawing, top)

    # PCH_B bar under the precharge pair, into the equalizer's finger
    y_pch = pre_left.y0 - 0.51
    w.bar([(pre_left, (0,)), (pre_right, (0,)), (equalize, (0,))], y_pch)
    w.contact(S[2], y_pch)

    # ISO_B bar over the isolation pair
    y_iso = iso_left.y1 + 0.51
    w.bar([(iso_left, (0,)), (iso_right, (0,))], y_iso)
    w.contact(S[1], y_iso)
    w.contact(S[3], y_iso)

    # supplies to the rail above, bitlines onto their tracks
    w.strap(pre_left, 1, y_rail)
    w.strap(pre_right, 0, y_rail)
    for row, stripe in ((pre_left, 0), (pre_right, 1), (iso_left, 0), (iso_right, 1)):
        w.stripe_cut(row, stripe)
    y_eq = equalize.below(1)
    w.strap(equalize, 0, y_eq)
    w.strap(equalize, 1, y_eq)

    w.run([
        # net      layer  x0     y0       x1     y1              cuts0  cuts1
        ("BL",     2,     S[0],  -0.13,   S[0],  iso_left.middle, "-",  ""),
        ("BLB",    2,     S[4],  -0.13,   S[4],  iso_left.middle, "-",  ""),
        ("PCH_B",  1,     S[2],  y_pch,   S[2],  y_pch,          "12",  ""),
        ("ISO_B",  1,     S[1],  y_iso,   S[1],  y_iso,          "12",  ""),
        ("ISO_B",  1,     S[3],  y_iso,   S[3],  y_iso,          "12",  ""),
        ("BL",     1,     S[0],  y_eq,    G[1],  y_eq,           "1",   ""),
        ("BLB",    1,     G[2],  y_eq,    S[4],  y_eq,           "",    "1"),
    ])
    # bitlines onto the array's tracks, widened where they step across
    drawing.box("metal2", S[0] - 0.16, -0.40, S[0] + 0.10, -0.03)
    drawing.box("metal2", S[4] - 0.10, -0.40, S[4] + 0.16, -0.03)
    w.port("PCH_B", y_pch)
    w.port("ISO_B", y_iso)
    block.y_pch = y_pch
    return block, iso_left.y0
