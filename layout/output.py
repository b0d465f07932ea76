# ----------------------------------------------------------------------------
# output.py  Q driver, keepers, QB pull-down and clamp
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from periphery import Block

# QB and P1 come down Metal2 on the outer tracks from the read pair, Q runs
# on tracks S1 and S3, joined by its port line. The keepers sit with their
# VDDP and VSS stripes on the centre track.
KEEPER_X = S[2] - 0.57     # stripe pitch of a 0.15 um PCell
ROWS = [
    # name         kind  w     x          stripes              gates            space
    ("well tie",   "ntap"),
    ("q p",        "p",  1.0,  None,      ["Q", "VDDP", "Q"],  ["QB"] * 2,      0.35),
    ("keeper p",   "p",  0.15, KEEPER_X,  ["QB", "VDDP"],      ["Q"],           0.85),
    ("keeper n",   "n",  0.15, KEEPER_X,  ["QB", "VSS"],       ["Q"],           1.00),
    ("q n",        "n",  0.75, None,      ["Q", "VSS", "Q"],   ["QB"] * 2,      0.75),
    ("pull",       "n",  1.5,  S[0],      ["QB", "VSS"],       ["P1"],          0.95),
    ("clamp",      "n",  0.5,  None,      ["Q", "VSS", "Q"],   ["QCLAMP"] * 2,  0.95),
    ("substrate tie", "ptap"),
]
TIE_SPACE = {"well tie": 0.50, "substrate tie": 0.80}


def stage(drawing, setter, well_rows):
    block = Block(drawing)
    w = block.wiring
    rows, y = {}, setter.y0
    for spec in ROWS:
        name, kind = spec[:2]
        if kind in ("ntap", "ptap"):
            rows[name] = block.tie(Tap(name, "VDDP" if kind == "ntap" else "VSS", kind == "ntap"),
                                   y - TIE_SPACE[name])
            y = rows[name].y - 0.15
            continue
        name, kind, width, x, stripes, gates, space = spec
        rows[name] = block.below(Row(name, kind, width, 0.13, stripes, gates, x), y - space)
        y = rows[name].y0
    tie_n, tie_p = rows["well tie"], rows["substrate tie"]
    q_p, keep_p, keep_n = rows["q p"], rows["keeper p"], rows["keeper n"]
    q_n, pull, clamp = rows["q n"], rows["pull"], rows["clamp"]

    # ------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------
    y_qb_p = q_p.below(1)                          # Q driver pMOS gates
    w.bar([(q_p, (0, 1))], y_qb_p)
    w.contact(G[1], y_qb_p, pad=False)
    y_q_gate = keep_n.above(1)                     # keeper gates
    w.join(keep_p, keep_n, 0)
    w.contact(keep_n.gate_x[0], y_q_gate, pad=False)
    y_qb_n = q_n.above(1)                          # Q driver nMOS gates
    w.bar([(q_n, (0, 1))], y_qb_n)
    w.contact(G[1], y_qb_n, pad=False)
    y_p1 = pull.above(1)                           # QB pull-down gate
    w.gate(pull, 0, y_p1, pad=False)
    y_clamp = clamp.above(1) + 0.05
    w.bar([(clamp, (0, 1))], y_clamp)
    w.contact(S[2], y_clamp)

    # ------------------------------------------------------------------------
    # Stripes
    # ------------------------------------------------------------------------
    for stripe in (0, 2, 4):
        w.strap(setter, stripe, tie_n.y)
    w.strap(q_p, 1, tie_n.y)
    for row, stripe in ((q_p, 0), (q_p, 2), (q_n, 0), (q_n, 2), (clamp, 0), (clamp, 2), (pull, 0)):
        w.stripe_cut(row, stripe)
    w.strap(clamp, 1, tie_p.y)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    qb_x = keep_p.stripe_x[0]
    w.run([
        # net     layer  x0      y0              x1      y1              cuts0   cuts1
        ("QB",    2,     S[0],   setter.y1,      S[0],   pull.middle,    "",     ""),
        ("P1",    2,     S[4],   setter.y1,      S[4],   y_p1,           "",     ""),
        ("QB",    1,     S[0],   y_qb_p,         G[1],   y_qb_p,         "1t",   ""),
        ("QB",    1,     S[0],   keep_p.middle,  qb_x,   keep_p.middle,  "1t",   ""),
        ("QB",    1,     S[0],   keep_n.middle,  qb_x,   keep_n.middle,  "1t",   ""),
        ("QB",    1,     S[0],   y_qb_n,         G[1],   y_qb_n,         "1t",   ""),
        ("P1",    1,     G[0],   y_p1,           S[4],   y_p1,           "",     "1t"),
        ("Q",     1,     keep_n.gate_x[0], y_q_gate, S[1], y_q_gate,     "",     "1t"),
        ("Q",     2,     S[1],   q_p.middle,     S[1],   clamp.middle,   "",     ""),
        ("Q",     2,     S[3],   q_p.middle,     S[3],   clamp.middle,   "",     ""),
        ("Q",     2,     S[1],   y_qb_n,         S[1],   y_qb_n,         "2h",   ""),
        ("Q",     2,     S[3],   y_qb_n,         S[3],   y_qb_n,         "2h",   ""),
        ("QCLAMP", 1,    S[2],   y_clamp,        S[2],   y_clamp,        "12",   ""),
        ("VSS",   1,     pull.stripe_x[1], pull.middle, S[2], pull.middle, "",   "123h"),
        ("VDDP",  1,     S[2],   tie_n.y,        S[2],   tie_n.y,        "12",   ""),
        ("VDDP",  3,     S[0],   tie_n.y,        S[4],   tie_n.y,        "3",    "3"),
        ("VDDP",  1,     S[2],   keep_p.middle,  S[2],   keep_p.middle,  "12",   ""),
        ("VDDP",  3,     S[0],   keep_p.middle,  S[4],   keep_p.middle,  "3",    "3"),
        ("VSS",   1,     S[2],   keep_n.middle,  S[2],   keep_n.middle,  "123h", ""),
        ("VSS",   1,     S[2],   q_n.middle,     S[2],   q_n.middle,     "123h", ""),
        ("VSS",   1,     S[2],   tie_p.y,        S[2],   tie_p.y,        "123",  ""),
    ])
    w.port("Q", y_qb_n)
    w.port("QCLAMP", y_clamp)

    block.wells = [(well_rows + [q_p, keep_p], [tie_n])]
    block.top = (setter.y0 + tie_n.y) / 2
    block.lowest_vss = tie_p.y
    block.lowest_vddp = keep_p.middle
    block.bottom = tie_p.y - 0.15
    return block
