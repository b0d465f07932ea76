# ----------------------------------------------------------------------------
# sense.py  sense amplifier and the latch devices on its nodes
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from periphery import Block, well
import output
import wiring

L_PAIR = 0.40
PAIR_LEFT, PAIR_RIGHT = 0.45, 2.01   # outer stripes of the latch pair

# ----------------------------------------------------------------------------
# Devices, top to bottom
# ----------------------------------------------------------------------------
# Every row is a mirror image of itself about the column centre, with SAT's
# side on the left and SAF's on the right. A row is (name, kind, w, l,
# stripes, gates, first stripe or None to centre it, space above in um).
# Rows named alike share a height. The latch pair (sense.M8, sense.M9) is
# four rows of one finger a side in the order A B B A, between dummy rows
# on sense.TAIL.
ROWS = [
    ("precharge",   "p", 0.5, 0.13, ["VDDP", "SAT", "SAF", "VDDP"], ["PCH_B"] * 3,       None, 1.00),
    ("well tie",    "ntap"),
    ("zero one p",  "p", 1.5, 0.13, ["latch.ZERO", "VDDP"], ["SAT"],                  S[0], 0.35),
    ("zero one p",  "p", 1.5, 0.13, ["VDDP", "latch.ONE"], ["SAF"],                   S[3], 0.35),
    ("load",        "p", 1.0, 0.13, ["SAT", "VDDP", "SAF"], ["SAF", "SAT"],           None, 0.65),
    ("zero one n",  "n", 0.3, 0.13, ["latch.ZERO", "VSS"], ["SAT"],                   S[0], 1.00),
    ("zero one n",  "n", 0.3, 0.13, ["VSS", "latch.ONE"], ["SAF"],                    S[3], 1.00),
    ("substrate tie", "ptap"),
    ("dummy top",   "n", 0.75, L_PAIR, ["sense.TAIL"] * 3, ["sense.TAIL"] * 2,        None, 0.85),
    ("pair 1",      "n", 0.75, L_PAIR, ["SAT", "sense.TAIL", "SAF"], ["SAF", "SAT"],  None, 0.81),
    ("pair 2",      "n", 0.75, L_PAIR, ["SAF", "sense.TAIL", "SAT"], ["SAT", "SAF"],  None, 1.02),
    ("pair 3",      "n", 0.75, L_PAIR, ["SAF", "sense.TAIL", "SAT"], ["SAT", "SAF"],  None, 0.62),
    ("pair 4",      "n", 0.75, L_PAIR, ["SAT", "sense.TAIL", "SAF"], ["SAF", "SAT"],  None, 1.02),
    ("dummy bottom", "n", 0.75, L_PAIR, ["sense.TAIL"] * 3, ["sense.TAIL"] * 2,       None, 0.81),
    ("tail",        "n", 2.0, 0.13, ["sense.TAIL", "VSS", "sense.TAIL"], ["SAE"] * 2,  None, 1.05),
    ("set reset n", "n", 1.5, 0.13, ["latch.QN", "latch.N1", "VSS", "latch.N2", "latch.QT"],
                                    ["latch.ONE", "SAE", "SAE", "latch.ZERO"],        None, 1.00),
    ("sae inverter n", "n", 1.0, 0.13, ["latch.SAE_B", "VSS"], ["SAE"],               S[1], 0.65),
    ("sae inverter p", "p", 0.6, 0.13, ["latch.SAE_B", "VDDP"], ["SAE"],              S[1], 0.70),
    ("set reset p", "p", 2.0, 0.13, ["latch.QN", "latch.P1", "VDDP", "latch.P2", "latch.QT"],
                                    ["SAT", "latch.SAE_B", "latch.SAE_B", "SAF"],     None, 1.25),
]
TIE_SPACE = {"well tie": 0.50, "substrate tie": 0.50}

wiring.MIRROR.update({
    "SAT": "SAF", "SAF": "SAT", "BL": "BLB", "BLB": "BL",
    "latch.ZERO": "latch.ONE", "latch.ONE": "latch.ZERO",
    "latch.QN": "latch.QT", "latch.QT": "latch.QN",
    "latch.P1": "latch.P2", "latch.P2": "latch.P1",
    "latch.N1": "latch.N2", "latch.N2": "latch.N1",
})


def place(drawing, block, y_top):
    """Place ROWS downward from y_top; returns rows by name, a list for
    names that two half rows share."""
    rows, y, last = {}, y_top, None
    for spec in ROWS:
        name, kind = spec[:2]
        if kind in ("ntap", "ptap"):
            tap = block.tie(Tap(name, "VDDP" if kind == "ntap" else "VSS", kind == "ntap"),
                            y - TIE_SPACE[name])
            rows[name] = tap
            y = tap.y - 0.15
            last = None
            continue
        name, kind, w, l, stripes, gates, x, space = spec
        row = Row(name, kind, w, l, stripes, gates, x)
        if name == last:
            row.below_of(drawing, rows[name][0].y1)
            rows[name].append(row)
        else:
            row.below_of(drawing, y - space)
            rows[name] = [row]
        block.rows[f"{name} {len(rows[name])}"] = row
        y = min(r.y0 for r in rows[name])
        last = name
    return {name: (found if isinstance(found, Tap) else found if len(found) > 1 else found[0])
            for name, found in rows.items()}


def region(drawing, bitline, y_top):
    block = Block(drawing)
    w = block.wiring
    rows = place(drawing, block, y_top)
    pre, tie_n, load = rows["precharge"], rows["well tie"], rows["load"]
    zo_p_left, zo_p_right = rows["zero one p"]
    zo_n_left, zo_n_right = rows["zero one n"]
    tie_p = rows["substrate tie"]
    dummy_top, dummy_bottom = rows["dummy top"], rows["dummy bottom"]
    pair = [rows[f"pair {k}"] for k in range(1, 5)]
    tail, sr_n, sr_p = rows["tail"], rows["set reset n"], rows["set reset p"]
    sb_n, sb_p = rows["sae inverter n"], rows["sae inverter p"]
    iso = bitline.rows["isolation BL"]

    # ------------------------------------------------------------------------
    # Precharge and equalize of the sense nodes
    # ------------------------------------------------------------------------
    y_pch = pre.above(1) + 0.21
    w.bar([(pre, (0, 1, 2))], y_pch)
    w.contact(S[2], y_pch)
    w.strap(pre, 0, tie_n.y)
    w.strap(pre, 3, tie_n.y)
    w.stripe_cut(pre, 1)
    w.stripe_cut(pre, 2)

    # ------------------------------------------------------------------------
    # Output latch inverters on the sense nodes, and the pMOS load
    # ------------------------------------------------------------------------
    for row in (zo_p_left, zo_p_right, zo_n_left, zo_n_right):
        w.stripe_cut(row, 0 if row.x == S[0] else 1)
    w.strap(zo_p_left, 1, tie_n.y)
    w.strap(zo_p_right, 0, tie_n.y)
    w.strap(load, 1, tie_n.y)
    w.strap(zo_n_left, 1, tie_p.y)
    w.strap(zo_n_right, 0, tie_p.y)
    w.stripe_cut(load, 0)
    w.stripe_cut(load, 2)

    y_zo = zo_p_left.below(1)
    w.gate(zo_p_left, 0, y_zo, pad=False)
    w.gate(zo_p_right, 0, y_zo, pad=False)
    y_saf, y_sat = load.below(1), load.below(2)
    w.gate(load, 0, y_saf, pad=False)
    w.gate(load, 1, y_sat, pad=False)
    w.gate(zo_n_left, 0, y_sat, pad=False)
    w.gate(zo_n_right, 0, y_saf, pad=False)

    # ------------------------------------------------------------------------
    # Latch pair
    # ------------------------------------------------------------------------
    # Each zone between rows carries one node on one Metal1 bar: the outer
    # stripes are strapped to it and the gates contacted on it, and the bar
    # meets its node's track with one cut.
    y_dummy_top = dummy_top.above(1) + 0.21
    y_dummy_bottom = dummy_bottom.below(1) - 0.21
    for dummy, y in ((dummy_top, y_dummy_top), (dummy_bottom, y_dummy_bottom)):
        w.bar([(dummy, (0, 1))], y)
        w.contact(S[2], y, pad=False)
        for stripe in range(3):
            w.strap(dummy, stripe, y)
    for row in pair + [dummy_top, dummy_bottom]:
        w.stripe_cut(row, 1)

    y_first, y_last = pair[0].above(1), pair[3].below(1)
    y_upper = (pair[0].y0 + pair[1].y1) / 2
    y_middle = (pair[1].y0 + pair[2].y1) / 2
    y_lower = (pair[2].y0 + pair[3].y1) / 2
    w.gate(pair[0], 1, y_first, pad=False)
    w.strap(pair[0], 0, y_first)
    w.gate(pair[0], 0, y_upper, pad=False)
    w.strap(pair[0], 2, y_upper)
    w.gate(pair[1], 1, y_upper, pad=False)
    w.strap(pair[1], 0, y_upper)
    w.join(pair[1], pair[2], 0)
    w.join(pair[1], pair[2], 1)
    w.contact(0.84, y_middle, pad=False)
    w.strap(pair[1], 2, y_middle)
    w.strap(pair[2], 2, y_middle)
    w.gate(pair[2], 1, y_lower, pad=False)
    w.strap(pair[2], 0, y_lower)
    w.gate(pair[3], 0, y_lower, pad=False)
    w.strap(pair[3], 2, y_lower)
    w.gate(pair[3], 1, y_last, pad=False)
    w.strap(pair[3], 0, y_last)

    # ------------------------------------------------------------------------
    # Tail, set and reset stacks, SAE_B inverter
    # ------------------------------------------------------------------------
    # SAE runs on poly from the tail through the nMOS set and reset stacks
    # into the inverter, whose output SAE_B goes on Metal1 to the pMOS stacks.
    w.strap(tail, 0, y_dummy_bottom)
    w.strap(tail, 2, y_dummy_bottom)
    w.join(tail, sr_n, 0, 1)
    w.join(tail, sr_n, 1, 2)
    w.join(sr_n, sb_n, 1, 0)
    w.join(sb_n, sb_p, 0)
    y_zero, y_one = sr_n.above(1), sr_n.above(2)
    w.gate(sr_n, 3, y_zero, pad=False)
    w.gate(sr_n, 0, y_one, pad=False)
    y_sae = sr_n.below(1)
    w.contact(G[1], y_sae, pad=False)
    w.finger(sr_n, 2, y_sae)
    w.contact(G[2], y_sae, pad=False)
    w.stripe_cut(sr_n, 0)
    w.stripe_cut(sr_n, 4)
    w.strap(sb_n, 0, sb_p.y1)
    y_sat_low, y_sae_b = sr_p.above(1), sr_p.above(2)
    w.strap(sb_p, 0, y_sae_b)
    w.gate(sr_p, 0, y_sat_low, pad=False)
    w.gate(sr_p, 3, y_sat_low, pad=False)
    w.bar([(sr_p, (1, 2))], y_sae_b)
    w.contact(G[1], y_sae_b, pad=False)
    w.stripe_cut(sr_p, 0)
    w.stripe_cut(sr_p, 4)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    left = [
        # net      layer  x0     y0                 x1     y1                 cuts0  cuts1
        ("SAT",    2,     S[1],  iso.middle,        S[1],  y_sat_low,         "",    "1"),
        ("SAT",    2,     G[1],  pre.middle,        S[1],  pre.middle,        "",    ""),
        ("SAT",    1,     G[0],  y_zo,              S[1],  y_zo,              "",    "1"),
        ("SAT",    1,     G[0],  y_sat_low,         S[1],  y_sat_low,         "",    ""),
        ("VDDP",   1,     S[0],  tie_n.y,           S[0],  tie_n.y,           "123", ""),
    ]
    w.run(left)
    w.run(wiring.mirrored(left))
    w.run([
        # net         layer  x0         y0              x1          y1              cuts0  cuts1
        ("SAT",       1,     G[0],      y_sat,          G[2],       y_sat,          "",    ""),
        ("SAT",       2,     S[1],      y_sat,          S[1],       y_sat,          "1",   ""),
        ("SAF",       1,     G[1],      y_saf,          G[3],       y_saf,          "",    ""),
        ("SAF",       2,     S[3],      y_saf,          S[3],       y_saf,          "1",   ""),
        ("SAT",       1,   PAIR_LEFT,   y_first,        1.62,       y_first,        "",    ""),
        ("SAT",       2,     S[1],      y_first,        S[1],       y_first,        "1",   ""),
        ("SAF",       1,   PAIR_LEFT,   y_upper,    PAIR_RIGHT,     y_upper,        "",    ""),
        ("SAF",       2,     S[3],      y_upper,        S[3],       y_upper,        "1",   ""),
        ("SAT",       1,     S[1],      y_middle,   PAIR_RIGHT,     y_middle,       "1",   ""),
        ("SAF",       1,   PAIR_LEFT,   y_lower,    PAIR_RIGHT,     y_lower,        "",    ""),
        ("SAF",       2,     S[3],      y_lower,        S[3],       y_lower,        "1",   ""),
        ("SAT",       1,   PAIR_LEFT,   y_last,         1.62,       y_last,         "",    ""),
        ("SAT",       2,     S[1],      y_last,         S[1],       y_last,         "1",   ""),
        ("PCH_B",     2,     S[2],      bitline.y_pch,  S[2],       y_pch,          "",    "1"),
        ("sense.TAIL", 1,  PAIR_LEFT,   y_dummy_top, PAIR_RIGHT,    y_dummy_top,    "",    ""),
        ("sense.TAIL", 1,  PAIR_LEFT,   y_dummy_bottom, PAIR_RIGHT, y_dummy_bottom, "",    ""),
        ("sense.TAIL", 2,    S[2],      dummy_top.middle, S[2],  dummy_bottom.middle, "",  ""),
        ("VSS",       1,     S[2],      tie_p.y,        S[2],       tie_p.y,        "123", ""),
        ("VSS",       1,     S[2],      tail.middle,    S[2],       tail.middle,    "123", ""),
        ("VSS",       1,     S[2],      sr_n.middle,    S[2],       sr_n.middle,    "123", ""),
        ("VSS",       1,     S[2],      sb_n.middle,    S[2],       sb_n.middle,    "123", ""),
        ("latch.ZERO", 2,    S[0],      zo_p_left.middle, S[0],     y_zero,         "",    "1"),
        ("latch.ZERO", 1,    S[0],      y_zero,         G[3],       y_zero,         "",    ""),
        ("latch.ONE",  2,    S[4],      zo_p_right.middle, S[4],    y_one,          "",    "1"),
        ("latch.ONE",  1,    G[0],      y_one,          S[4],       y_one,          "",    ""),
        ("SAE",       1,   wiring.LEFT_EDGE + 0.145, y_sae, wiring.RIGHT_EDGE - 0.145, y_sae, "", ""),
        ("latch.SAE_B", 1,   S[1],      y_sae_b,        G[1],       y_sae_b,        "",    ""),
        ("VDDP",      1,     S[2],      sb_p.middle,    S[2],       sb_p.middle,    "12",  ""),
        ("VDDP",      3,     S[0],      sb_p.middle,    S[4],       sb_p.middle,    "3",   "3"),
        ("VDDP",      1,     S[2],      sr_p.middle,    S[2],       sr_p.middle,    "12",  ""),
        ("VDDP",      3,     S[0],      sr_p.middle,    S[4],       sr_p.middle,    "3",   "3"),
    ])
    drawing.label("metal1", "SAE", 1.23, y_sae)

    block.well = (bitline.pmos() + [pre, zo_p_left, zo_p_right, load], [tie_n])
    out = output.latch(drawing, sr_n, sr_p, sb_p)
    block.out = out
    block.lowest_vss = out.lowest_vss
    block.lowest_vddp = out.lowest_vddp
    return block, out.bottom
