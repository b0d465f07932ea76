# ----------------------------------------------------------------------------
# sense.py  sense amplifier, read pair and sense enable
# ----------------------------------------------------------------------------
from devices import GATE as G, STRIPE as S, Row, Tap
from periphery import Block
import output
import wiring

L_PAIR = 0.30
X_LOW  = 0.52        # SAT's track below the read pair, away from SAF's

# ----------------------------------------------------------------------------
# Devices, top to bottom
# ----------------------------------------------------------------------------
# Every row down to the latch pair is a mirror image of itself about the
# column centre, SAT's side on the left and SAF's on the right. A row is
# (name, kind, w, l, stripes, gates, first stripe or None to centre it,
# space above in um); w is the width of one finger. Rows named alike share a
# top. The latch pair (M6, M7) is A B over a double-width B A over A B,
# between dummy rows on VSS, so that the two devices share a centroid and
# each node has one outer and one inner zone.
ROWS = [
    ("precharge",    "p", 0.5,  0.13,   ["VDDP", "SAT", "SAF", "VDDP"], ["PCH_B"] * 3,            None, 0.87),
    ("well tie",     "ntap"),
    ("load",         "p", 1.0,  0.13,   ["SAT", "VDDP", "SAF"], ["SAF", "SAT"],                   None, 0.35),
    ("read",         "p", 1.0,  0.13,   ["SET", "QB", "SET", "P1", "SET"], ["SAT", "SAT", "SAF", "SAF"],
                                                                                                   None, 1.40),
    ("dummy top",    "n", 1.0,  L_PAIR, ["VSS"] * 3, ["VSS"] * 2,                                 None, 1.75),
    ("pair 1",       "n", 1.0,  L_PAIR, ["SAT", "TAIL", "SAF"], ["SAF", "SAT"],                   None, 1.02),
    ("pair 2",       "n", 2.0,  L_PAIR, ["SAF", "TAIL", "SAT"], ["SAT", "SAF"],                   None, 1.02),
    ("pair 3",       "n", 1.0,  L_PAIR, ["SAT", "TAIL", "SAF"], ["SAF", "SAT"],                   None, 1.02),
    ("dummy bottom", "n", 1.0,  L_PAIR, ["VSS"] * 3, ["VSS"] * 2,                                 None, 1.02),
    ("substrate tie", "ptap"),
    ("tail",         "n", 1.5,  0.13,   ["VSS", "TAIL", "VSS"], ["SAE"] * 2,                      None, 0.50),
    ("enable n",     "n", 1.0,  0.13,   ["SAE_B", "VSS"], ["SAE"],                                S[1], 1.00),
    ("enable n",     "n", 0.3,  0.13,   ["VSS", "P1"], ["SAE_B"],                                 S[3], 1.00),
    ("enable p",     "p", 0.5,  0.13,   ["SAE_B", "VDDP"], ["SAE"],                               S[1], 0.70),
    ("set",          "p", 0.75, 0.13,   ["VDDP", "SET", "VDDP", "SET", "VDDP"], ["SAE_B"] * 4,    None, 1.10),
]
TIE_SPACE = {"well tie": 0.50, "substrate tie": 0.94}


def place(drawing, block, y_top):
    """Place ROWS downward from y_top; returns rows by name, a list for
    names that two rows share."""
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
    pre, tie_n, load, read = rows["precharge"], rows["well tie"], rows["load"], rows["read"]
    dummy_top, dummy_bottom = rows["dummy top"], rows["dummy bottom"]
    pair = [rows["pair 1"], rows["pair 2"], rows["pair 3"]]
    tail, (inverter_n, reset), inverter_p, setter = rows["tail"], rows["enable n"], rows["enable p"], rows["set"]
    iso = bitline.rows["isolation BL"]
    w.stripe_cut(iso, 1, iso.y0 + 0.20)
    w.stripe_cut(bitline.rows["isolation BLB"], 0, iso.y0 + 0.20)

    # ------------------------------------------------------------------------
    # Precharge and equalize of the sense nodes
    # ------------------------------------------------------------------------
    y_pch = pre.above(1) + 0.10
    w.bar([(pre, (0, 1, 2))], y_pch)
    w.contact(S[2], y_pch)
    w.strap(pre, 0, tie_n.y)
    w.strap(pre, 3, tie_n.y)
    w.stripe_cut(pre, 1)
    w.stripe_cut(pre, 2)

    # ------------------------------------------------------------------------
    # Latch load and read pair
    # ------------------------------------------------------------------------
    # QB and P1 leave the read pair over its top for the outer tracks, and
    # SET joins its three stripes under it.
    w.strap(load, 1, tie_n.y)
    w.stripe_cut(load, 0)
    w.stripe_cut(load, 2)
    y_saf, y_sat = load.below(1), load.below(2)
    w.gate(load, 0, y_saf, pad=False)
    w.gate(load, 1, y_sat, pad=False)

    y_out = read.y1 + 0.30
    w.strap(read, 1, y_out)
    w.strap(read, 3, y_out)
    y_gate, y_set = read.y0 - 0.35, read.y0 - 0.85
    w.bar([(read, (0, 1))], y_gate)
    w.bar([(read, (2, 3))], y_gate)
    w.contact(S[1], y_gate, pad=False)
    w.contact(S[3], y_gate, pad=False)
    for stripe in (0, 2, 4):
        w.strap(read, stripe, y_set)

    # ------------------------------------------------------------------------
    # Latch pair
    # ------------------------------------------------------------------------
    # Each zone between rows carries one node on one Metal1 bar: the outer
    # stripes are strapped to it and the gates contacted on it. SAF's bar in
    # the last zone reaches its track through the last row's SAF stripe.
    y_dummy_top = dummy_top.above(1) + 0.21
    y_dummy_bottom = dummy_bottom.below(1) - 0.21
    for dummy, y in ((dummy_top, y_dummy_top), (dummy_bottom, y_dummy_bottom)):
        w.bar([(dummy, (0, 1))], y)
        w.contact(S[2], y, pad=False)
        for stripe in range(3):
            w.strap(dummy, stripe, y)

    upper, middle, lower = pair
    pair_left, pair_right = upper.stripe_x[0] + 0.025, upper.stripe_x[-1] - 0.025
    x_high = wiring.flip(X_LOW)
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
    # Tail, SAE_B inverter, P1 reset and SET
    # ------------------------------------------------------------------------
    # SAE runs on poly from the tail into both inverter devices. SAE_B comes
    # back up on Metal1 to the P1 reset, whose finger reaches down beside the
    # inverter's nMOS. The bottom dummy and the tail reach VSS through the
    # P1 reset's stripe, since a rail beside the pair added 0.6 fF to each
    # sense node.
    w.strap(tail, 0, y_dummy_bottom)
    w.strap(tail, 2, y_dummy_bottom)
    w.stripe_cut(tail, 2)
    w.stripe_cut(reset, 0)
    w.join(tail, inverter_n, 0)
    w.join(inverter_n, inverter_p, 0)
    y_sae = tail.below(1)
    w.contact(G[1], y_sae, pad=False)
    w.finger(tail, 1, y_sae)
    w.contact(G[2], y_sae, pad=False)

    y_reset = inverter_n.below(1)
    w.gate(reset, 0, y_reset, pad=False)
    w.strap(inverter_n, 0, inverter_p.y1)
    y_sae_b = setter.above(1) + 0.21
    w.strap(inverter_p, 0, y_sae_b)
    w.strap(inverter_p, 1, setter.middle)
    w.bar([(setter, (0, 1, 2, 3))], y_sae_b)
    w.contact(G[0], y_sae_b, pad=False)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # SET crosses the latch pair on Metal4 over the sense nodes' tracks, two
    # levels up, and comes back to Metal3 once the nodes have ended. Both
    # tracks end on their node's stripe at the top of the last pair row, so
    # SAF's last zone needs no track of its own.
    y_jog = y_dummy_bottom - 0.30
    y_end = lower.y1 - 0.20
    for x in (X_LOW, wiring.flip(X_LOW)):
        drawing.box("metal1", x - 0.16, y_end - 0.145, x + 0.16, y_end + 0.145)
        drawing.square("via1", x, y_end, 0.19)
    y_turn = inverter_n.middle
    left = [
        # net      layer  x0     y0                 x1     y1                 cuts0  cuts1
        ("SAT",    2,     S[1],  iso.y0 + 0.20,     S[1],  y_gate,            "",    "-"),
        ("SAT",    2,     S[1],  y_gate,            X_LOW, y_gate,            "-",   "-"),
        ("SAT",    2,     X_LOW, y_gate,            X_LOW, y_end,             "-",   ""),
        ("SAT",    2,     G[1],  pre.middle,        S[1],  pre.middle,        "",    ""),
        ("SAT",    1,     S[1],  y_gate,            S[1],  y_gate,            "1",   ""),
        ("VDDP",   1,     S[0],  tie_n.y,           S[0],  tie_n.y,           "123", ""),
        ("QB",     1,     S[0],  y_out,             S[1],  y_out,             "12",  ""),
        ("SET",    4,     S[1],  read.middle,       S[1],  y_jog,             "",    ""),
        ("SET",    3,     S[1],  y_jog,             S[1],  setter.middle,     "3",   ""),
        ("SET",    1,     S[1],  setter.middle,     S[1],  setter.middle,     "12",  ""),
    ]
    w.run(left)
    w.run(wiring.mirrored(left))
    for row in pair:
        w.line(1, S[2], row.middle, S[2], row.middle, "12")

    w.run([
        # net         layer  x0         y0              x1          y1              cuts0  cuts1
        ("SAT",       1,     S[1],      y_sat,          G[2],       y_sat,          "1",   ""),
        ("SAF",       1,     G[1],      y_saf,          S[3],       y_saf,          "",    "1"),
        ("SET",       1,     S[0],      y_set,          S[4],       y_set,          "",    ""),
        ("SET",       1,     S[2],      read.middle,    S[2],       read.middle,    "12",  ""),
        ("SET",       3,     S[1],      read.middle,    S[3],       read.middle,    "3",   "3"),
        ("QB",        3,     S[0],      y_out,          S[0],       y_turn,         "",    "2"),
        ("P1",        3,     S[4],      y_out,          S[4],       reset.middle,   "",    ""),
        ("P1",        1,     S[4],      reset.middle,   S[4],       reset.middle,   "12",  ""),
        ("QB",        2,     S[0],      y_turn,         S[0],       setter.y1,      "",    ""),
        ("P1",        2,     S[4],      reset.middle,   S[4],       setter.y1,      "",    ""),
        ("SAT",       1,     X_LOW,     y_first,        upper.gate_x[1], y_first,   "1",   ""),
        ("SAF",       1,     pair_left, y_saf_pair,     x_high,     y_saf_pair,     "-",   "1"),
        ("SAT",       1,     X_LOW,     y_sat_pair,     pair_right, y_sat_pair,     "1",   "-"),
        ("SAF",       1,     lower.gate_x[0], y_last,   pair_right, y_last,         "",    "-"),
        ("PCH_B",     2,     S[2],      bitline.y_pch,  S[2],       y_pch,          "",    "1"),
        ("VSS",       1,     S[0],      y_dummy_top,    S[4],       y_dummy_top,    "",    ""),
        ("VSS",       1,     S[0],      y_dummy_bottom, S[4],       y_dummy_bottom, "",    ""),
        ("TAIL",      3,     S[2],      upper.middle,   S[2],       tail.middle,    "",    ""),
        ("TAIL",      1,     S[2],      tail.middle,    S[2],       tail.middle,    "12",  ""),
        ("VSS",       2,     S[3],      tail.middle,    S[3],       reset.middle,   "",    ""),
        ("SAE",       1,   wiring.LEFT_EDGE + 0.145, y_sae, wiring.RIGHT_EDGE - 0.145, y_sae, "", ""),
        ("VSS",       1,     S[3],      reset.middle,   S[2],       reset.middle,   "",    "123"),
        ("SAE_B",     1,     S[1],      y_reset,        G[3],       y_reset,        "",    ""),
        ("SAE_B",     1,     G[0],      y_sae_b,        S[1],       y_sae_b,        "",    ""),
    ])
    w.cut("123", S[2], y_dummy_top, line_layer=1)
    drawing.label("metal1", "SAE", 1.23, y_sae)
    drawing.label("metal2", "sat", S[1], pre.middle)
    drawing.label("metal2", "saf", S[3], pre.middle)

    block.well = (bitline.pmos() + [pre, load, read], [tie_n])
    out = output.stage(drawing, setter, [inverter_p, setter])
    block.out = out
    block.parts = [("sense amplifier", (tail.y0 + inverter_n.y1) / 2),
                   ("sense enable", out.top)]
    block.lowest_vss = out.lowest_vss
    block.lowest_vddp = out.lowest_vddp
    return block, out.bottom
