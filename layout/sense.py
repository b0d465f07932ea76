# ----------------------------------------------------------------------------
# sense.py  sense amplifier and the latch devices on its nodes
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from periphery import Block
import output
import wiring

L_PAIR = 0.40
PAIR_LEFT, PAIR_RIGHT = 0.45, 2.01   # outer stripes of the latch pair
EDGE = 0.11                          # VSS rails beside the latch pair, Metal1
# Bars in the pair's zones stop on the outer stripes' straps, to clear the
# rails; "-" ends a line square.

# ----------------------------------------------------------------------------
# Devices, top to bottom
# ----------------------------------------------------------------------------
# The sense amplifier's rows and the latch devices gated by SAT and SAF are
# mirror images of themselves about the column centre, SAT's side on the
# left and SAF's on the right. A row is (name, kind, w, l,
# stripes, gates, first stripe or None to centre it, space above in um).
# Rows named alike share a height. The latch pair (sense.M8, sense.M9) is
# A B over a double-width B A over A B, between dummy rows on VSS, so that
# the two devices share a centroid and each node has one outer and one inner
# zone.
ROWS = [
    ("precharge",   "p", 0.5, 0.13, ["VDDP", "SAT", "SAF", "VDDP"], ["PCH_B"] * 3,       None, 1.00),
    ("well tie",    "ntap"),
    ("zero one p",  "p", 1.5, 0.13, ["latch.ZERO", "VDDP"], ["SAT"],                  S[0], 0.35),
    ("zero one p",  "p", 1.5, 0.13, ["VDDP", "latch.ONE"], ["SAF"],                   S[3], 0.35),
    ("load",        "p", 1.0, 0.13, ["SAT", "VDDP", "SAF"], ["SAF", "SAT"],           None, 0.65),
    ("zero one n",  "n", 0.3, 0.13, ["latch.ZERO", "VSS"], ["SAT"],                   S[0], 1.00),
    ("zero one n",  "n", 0.3, 0.13, ["VSS", "latch.ONE"], ["SAF"],                    S[3], 1.00),
    ("substrate tie", "ptap"),
    ("dummy top",   "n", 0.75, L_PAIR, ["VSS"] * 3, ["VSS"] * 2,                      None, 0.85),
    ("pair 1",      "n", 0.75, L_PAIR, ["SAT", "sense.TAIL", "SAF"], ["SAF", "SAT"],  None, 1.02),
    ("pair 2",      "n", 1.5, L_PAIR, ["SAF", "sense.TAIL", "SAT"], ["SAT", "SAF"],   None, 1.02),
    ("pair 3",      "n", 0.75, L_PAIR, ["SAT", "sense.TAIL", "SAF"], ["SAF", "SAT"],  None, 1.02),
    ("dummy bottom", "n", 0.75, L_PAIR, ["VSS"] * 3, ["VSS"] * 2,                     None, 1.02),
    ("tail",        "n", 2.0, 0.13, ["VSS", "sense.TAIL", "VSS"], ["SAE"] * 2,        None, 1.05),
    ("set reset n", "n", 1.5, 0.13, ["latch.QN", "latch.N1", "VSS", "latch.N2", "latch.QT"],
                                    ["latch.ONE", "SAE", "SAE", "latch.ZERO"],        None, 1.00),
    ("sae inverter n", "n", 1.0, 0.13, ["latch.SAE_B", "VSS"], ["SAE"],               S[1], 0.65),
    ("sae inverter p", "p", 0.6, 0.13, ["latch.SAE_B", "VDDP"], ["SAE"],              S[1], 0.70),
    ("set reset p", "p", 2.0, 0.13, ["latch.QN", "latch.P1", "VDDP", "latch.P2", "latch.QT"],
                                    ["SAT", "latch.SAE_B", "latch.SAE_B", "SAF"],     None, 1.25),
]
TIE_SPACE = {"well tie": 0.50, "substrate tie": 0.50}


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
    pair = [rows["pair 1"], rows["pair 2"], rows["pair 3"]]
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
    w.strap(dummy_top, 0, tie_p.y)
    w.strap(dummy_top, 2, tie_p.y)
    for x in (EDGE, wiring.flip(EDGE)):
        drawing.box("metal1", x - 0.08, y_dummy_bottom, x + 0.08, y_dummy_top)

    upper, middle, lower = pair
    y_first, y_last = upper.y1 + 0.51, lower.y0 - 0.51
    y_saf_pair = (upper.y0 + middle.y1) / 2
    y_sat_pair = (middle.y0 + lower.y1) / 2
    w.gate(upper, 1, y_first, pad=False)                # SAT above the first row
    w.strap(upper, 0, y_first)
    w.gate(upper, 0, y_saf_pair, pad=False)             # SAF between first and middle
    w.gate(middle, 1, y_saf_pair, pad=False)
    w.strap(upper, 2, y_saf_pair)
    w.strap(middle, 0, y_saf_pair)
    w.gate(middle, 0, y_sat_pair, pad=False)            # SAT between middle and last
    w.gate(lower, 1, y_sat_pair, pad=False)
    w.strap(middle, 2, y_sat_pair)
    w.strap(lower, 0, y_sat_pair)
    w.gate(lower, 0, y_last, pad=False)                 # SAF below the last row
    w.strap(lower, 2, y_last)

    # ------------------------------------------------------------------------
    # Tail, set and reset stacks, SAE_B inverter
    # ------------------------------------------------------------------------
    # SAE runs on poly from the tail through the nMOS set and reset stacks
    # into the inverter, whose output SAE_B goes on Metal1 to the pMOS stacks.
    w.strap(tail, 0, y_dummy_bottom)
    w.strap(tail, 2, y_dummy_bottom)
    w.stripe_cut(tail, 1)
    w.join(tail, sr_n, 0)
    w.join(tail, sr_n, 1)
    w.join(sr_n, sb_n, 1)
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
    # ZERO and ONE run down Metal3 on the outer tracks, beside and above
    # nothing of the sense nodes, to the nMOS set and reset stacks
    y_zero_jog, y_one_jog = y_zero + 0.45, y_one + 0.45
    left += [
        ("latch.ZERO", 2,  S[0],  zo_p_left.middle,  S[0],  zo_p_left.middle - 0.45, "",  "2"),
        ("latch.ZERO", 2,  S[0],  zo_n_left.middle,  S[0],  zo_n_left.middle - 0.45, "",  "2"),
        ("latch.ZERO", 3,  S[0],  zo_p_left.middle - 0.45, S[0], y_zero_jog,        "",    ""),
    ]
    w.run(left)
    w.run(wiring.mirrored(left))
    w.run([
        ("latch.ZERO", 2,  S[0],  y_zero_jog,        S[0],  y_zero,            "2",   "1"),
        ("latch.ONE",  2,  S[4],  y_one_jog,         S[4],  y_one,             "2",   "1"),
        ("latch.ONE",  3,  S[4],  y_zero_jog,        S[4],  y_one_jog,         "",    ""),
    ])
    for row in pair:
        w.line(1, S[2], row.middle, S[2], row.middle, "12")

    w.run([
        # net         layer  x0         y0              x1          y1              cuts0  cuts1
        ("SAT",       1,     G[0],      y_sat,          G[2],       y_sat,          "",    ""),
        ("SAT",       2,     S[1],      y_sat,          S[1],       y_sat,          "1",   ""),
        ("SAF",       1,     G[1],      y_saf,          G[3],       y_saf,          "",    ""),
        ("SAF",       2,     S[3],      y_saf,          S[3],       y_saf,          "1",   ""),
        ("SAT",       1,   PAIR_LEFT + 0.025, y_first,  1.62,       y_first,        "-",   ""),
        ("SAT",       2,     S[1],      y_first,        S[1],       y_first,        "1",   ""),
        ("SAF",       1,   PAIR_LEFT + 0.025, y_saf_pair, PAIR_RIGHT - 0.025, y_saf_pair, "-", "-"),
        ("SAF",       2,     S[3],      y_saf_pair,     S[3],       y_saf_pair,     "1",   ""),
        ("SAT",       1,   PAIR_LEFT + 0.025, y_sat_pair, PAIR_RIGHT - 0.025, y_sat_pair, "-", "-"),
        ("SAT",       2,     S[1],      y_sat_pair,     S[1],       y_sat_pair,     "1",   ""),
        ("SAF",       1,     0.84,      y_last,   PAIR_RIGHT - 0.025, y_last,       "",    "-"),
        ("SAF",       2,     S[3],      y_last,         S[3],       y_last,         "1",   ""),
        ("PCH_B",     2,     S[2],      bitline.y_pch,  S[2],       y_pch,          "",    "1"),
        ("VSS",       1,     EDGE,      y_dummy_top,  wiring.flip(EDGE), y_dummy_top, "-",  "-"),
        ("VSS",       1,     EDGE,      y_dummy_bottom, wiring.flip(EDGE), y_dummy_bottom, "-", "-"),
        ("sense.TAIL", 3,    S[2],      upper.middle,   S[2],       lower.middle,   "",    ""),
        ("sense.TAIL", 2,    S[2],      lower.middle,   S[2],       tail.middle,    "",    ""),
        ("VSS",       1,     S[2],      tie_p.y,        S[2],       tie_p.y,        "123", ""),
        ("VSS",       1,     S[2],      sr_n.middle,    S[2],       sr_n.middle,    "123", ""),
        ("VSS",       1,     S[2],      sb_n.middle,    S[2],       sb_n.middle,    "123", ""),
        ("latch.ZERO", 1,    S[0],      y_zero,         G[3],       y_zero,         "",    ""),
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
    block.sense_bottom = sr_p.y0
    block.lowest_vss = out.lowest_vss
    block.lowest_vddp = out.lowest_vddp
    return block, out.bottom
