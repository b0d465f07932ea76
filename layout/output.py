# ----------------------------------------------------------------------------
# output.py  output latch keepers, Q driver and clamps
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from periphery import Block

# QN and QT come down Metal2 on the outer tracks from the set and reset
# stacks, Q runs on tracks S1 and S3, joined by its port line.
ROWS = [
    # name         kind  w     stripes                                 gates                    space
    ("well tie",   "ntap"),
    ("q p",        "p",  1.0,  ["Q", "VDDP", "Q"],                     ["latch.QN"] * 2,        0.35),
    ("keeper p",   "p",  0.15, ["latch.QN", "VDDP", "latch.QT"],       ["latch.QT", "latch.QN"], 0.85),
    ("keeper n",   "n",  0.15, ["latch.QN", "VSS", "latch.QT"],        ["latch.QT", "latch.QN"], 1.00),
    ("q n",        "n",  0.5,  ["Q", "VSS", "Q"],                      ["latch.QN"] * 2,        0.75),
    ("clamp",      "n",  0.5,  ["Q", "VSS", "latch.QT"],               ["QCLAMP"] * 2,          0.95),
    ("substrate tie", "ptap"),
]
TIE_SPACE = {"well tie": 0.50, "substrate tie": 0.80}


def latch(drawing, set_reset_n, set_reset_p, inverter_p):
    block = Block(drawing)
    w = block.wiring
    rows, y = {}, set_reset_p.y0
    for spec in ROWS:
        name, kind = spec[:2]
        if kind in ("ntap", "ptap"):
            rows[name] = block.tie(Tap(name, "VDDP" if kind == "ntap" else "VSS", kind == "ntap"),
                                   y - TIE_SPACE[name])
            y = rows[name].y - 0.15
            continue
        name, kind, width, stripes, gates, space = spec
        rows[name] = block.below(Row(name, kind, width, 0.13, stripes, gates), y - space)
        y = rows[name].y0
    tie_n, tie_p = rows["well tie"], rows["substrate tie"]
    q_p, keep_p, keep_n = rows["q p"], rows["keeper p"], rows["keeper n"]
    q_n, clamp = rows["q n"], rows["clamp"]
    qn_x, vdd_x, qt_x = keep_p.stripe_x

    # ------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------
    y_qn_p = q_p.below(1)                          # Q driver pMOS gates
    w.bar([(q_p, (0, 1))], y_qn_p)
    w.contact(G[1], y_qn_p, pad=False)
    y_qt_gate, y_qn_gate = keep_n.above(1), keep_n.above(2)
    w.join(keep_p, keep_n, 0)
    w.join(keep_p, keep_n, 1)
    w.contact(keep_n.gate_x[0], y_qt_gate, pad=False)
    w.contact(keep_n.gate_x[1], y_qn_gate, pad=False)
    y_qn_n = q_n.above(1)                          # Q driver nMOS gates
    w.bar([(q_n, (0, 1))], y_qn_n)
    w.contact(G[1], y_qn_n, pad=False)
    y_clamp = clamp.above(1) + 0.05
    w.bar([(clamp, (0, 1))], y_clamp)
    w.contact(S[2], y_clamp)

    # ------------------------------------------------------------------------
    # Stripes
    # ------------------------------------------------------------------------
    w.strap(set_reset_p, 2, tie_n.y)
    w.strap(q_p, 1, tie_n.y)
    for row, stripe in ((q_p, 0), (q_p, 2), (q_n, 0), (q_n, 2), (clamp, 0)):
        w.stripe_cut(row, stripe)
    w.strap(keep_p, 0, y_qn_p)
    w.strap(keep_p, 2, y_qn_p)
    w.strap(keep_n, 0, y_qn_n)
    w.strap(keep_n, 2, y_qn_n)
    y_clamp_qt = clamp.below(1)
    w.strap(clamp, 2, y_clamp_qt)
    w.strap(clamp, 1, tie_p.y)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    w.run([
        # net         layer  x0      y0                 x1     y1                 cuts0  cuts1
        ("latch.QN",  2,     S[0],   set_reset_n.middle, S[0], y_qn_n,            "",    "1"),
        ("latch.QT",  2,     S[4],   set_reset_n.middle, S[4], y_clamp_qt,        "",    "1"),
        ("latch.QN",  1,     S[0],   y_qn_p,            G[1],  y_qn_p,            "1",   ""),
        ("latch.QT",  1,     qt_x,   y_qn_p,            S[4],  y_qn_p,            "",    "1"),
        ("latch.QT",  1,     keep_n.gate_x[0], y_qt_gate, S[4], y_qt_gate,         "",    "1"),
        ("latch.QN",  1,     S[0],   y_qn_gate,         keep_n.gate_x[1], y_qn_gate, "1", ""),
        ("latch.QN",  1,     S[0],   y_qn_n,            G[1],  y_qn_n,            "",    ""),
        ("latch.QT",  1,     qt_x,   y_qn_n,            S[4],  y_qn_n,            "",    "1"),
        ("latch.QT",  1,     S[3],   y_clamp_qt,        S[4],  y_clamp_qt,        "",    ""),
        ("Q",         2,     S[1],   q_p.middle,        S[1],  clamp.middle,      "",    ""),
        ("Q",         2,     S[3],   q_p.middle,        S[3],  q_n.middle,        "",    ""),
        ("Q",         2,     S[1],   y_qn_n,            S[1],  y_qn_n,            "2h",  ""),
        ("Q",         2,     S[3],   y_qn_n,            S[3],  y_qn_n,            "2h",  ""),
        ("QCLAMP",    1,     S[2],   y_clamp,           S[2],  y_clamp,           "12",  ""),
        ("VDDP",      1,     vdd_x,  keep_p.middle,     vdd_x, keep_p.middle,     "12",  ""),
        ("VDDP",      3,     S[0],   keep_p.middle,     S[4],  keep_p.middle,     "3",   "3"),
        ("VSS",       1,     vdd_x,  keep_n.middle,     vdd_x, keep_n.middle,     "123h", ""),
        ("VSS",       1,     S[2],   q_n.middle,        S[2],  q_n.middle,        "123h", ""),
        ("VSS",       1,     S[2],   tie_p.y,           S[2],  tie_p.y,           "123", ""),
    ])
    w.port("Q", y_qn_n)
    w.port("QCLAMP", y_clamp)

    block.wells = [([inverter_p, set_reset_p, q_p, keep_p], [tie_n])]
    block.lowest_vss = tie_p.y
    block.lowest_vddp = keep_p.middle
    block.bottom = tie_p.y - 0.15
    return block
