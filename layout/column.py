# ----------------------------------------------------------------------------
# column.py  the drawn bit column, written to GDS
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bitcell  # noqa: E402
import devices  # noqa: E402
import kit  # noqa: E402
import periphery  # noqa: E402
from router import Grid  # noqa: E402

PERIPHERY_FLOOR = 0.0
ROW_PITCH = 0.5
TRACKS = [0.15 + 0.54 * i for i in range(5)]
ROUTE_ORDER_FIRST = ["VSS", "VDDP"]
SPINES = {"SAT": 0, "SAF": 4}       # sense node: its track


def build(path):
    drawing = kit.Drawing("column")
    grid = Grid(TRACKS, [PERIPHERY_FLOOR + ROW_PITCH * j for j in range(400)])

    # periphery from the floor up, then the array above its well
    floor, well_top = periphery.draw(drawing, grid, PERIPHERY_FLOOR + 0.2)
    top_row = first_row_above(grid, well_top + 0.40 - ROW_PITCH)
    array_floor = grid.ys[top_row] + ROW_PITCH
    grid.ys = grid.ys[:top_row + 1]
    array_top = bitcell.draw_array(drawing, 0.0, array_floor)

    # ground reaches down to the top routing row, the bitlines to their
    # lowest device
    y_row = grid.ys[top_row]
    y_bitline = min(floor.bitline_vias) - 0.145
    for net, i, bottom in (("BL", 0, y_bitline), ("VSS", 2, y_row - 0.145), ("BLB", 4, y_bitline)):
        drawing.box("metal2", TRACKS[i] - 0.10, bottom, TRACKS[i] + 0.10, array_floor)
        grid.block(1, (TRACKS[i] - 0.145, bottom, TRACKS[i] + 0.145, array_floor + 1.0), net)
    grid.pin("VSS", 1, 2, top_row)
    grid.block(0, (0.98, array_floor - 0.145, 1.48, array_floor + 0.145), "VSS")

    # sense node spines between ground shields on Metal4; no switching net
    # below them but for a cut onto its own pin, or beside or above them
    span = spines(drawing, grid, floor)
    low, high = (devices.row_at_or_above(grid, y) for y in span)
    for j in range(max(low - 1, 0), high + 2):
        for i in (0, 4):
            grid.quiet_out.add((4, i, j))
            grid.quiet_out.add((2, i, j))
            grid.quiet_out.add((1, i, j))
        for i in (1, 3):
            grid.quiet_out.add((3, i, j))

    # beside the bitlines only the pins' own cuts, so that the two lines see
    # the same wiring
    for j in range(devices.row_at_or_above(grid, y_bitline), top_row + 1):
        for i in (1, 3):
            grid.keep_out.add((1, i, j))

    # routing
    nets = sorted(grid.pins)
    order = [net for net in ROUTE_ORDER_FIRST if net in grid.pins]
    order += [net for net in nets if net not in order]
    order = [net for net in order if len(grid.pins[net]) > 1 or net not in floor.ports]
    order = [net for net in order if net not in SPINES]
    grid.calm = {"VSS", "VDDP", "VDD"}
    grid.prepare()
    grid.route(order)
    grid.draw(drawing, kit.METALS, kit.CUTS)

    # port labels
    for net, y in floor.ports.items():
        drawing.label("metal3", net, TRACKS[2], y)
    drawing.label("metal2", "VSS", bitcell.VSS_X, array_floor + bitcell.HEIGHT)
    drawing.label("metal4", "VDD", bitcell.VDD_X[0], array_floor + 2 * bitcell.HEIGHT)

    drawing.write(path)
    return floor, array_floor, array_top


def spines(drawing, grid, floor):
    """Each sense node joined on Metal4 down its own track. Every pin on that
    track and every sense pair's cut climbs to it through pads that reach
    inward, clear of the next column; returns the span in y."""
    rows = {net: sorted(grid.ys[j] for layer, i, j in grid.pins.get(net, ()) if layer == 0 and i == track)
            for net, track in SPINES.items()}
    for net, track in SPINES.items():
        strays = [pin for pin in grid.pins.get(net, ()) if pin[1] != track]
        if not rows[net] or strays:
            raise RuntimeError(f"spines: {net} needs every pin on track {track}")
    ends = [y for found in rows.values() for y in found] + floor.sense_vias
    bottom, top = min(ends), max(ends)
    for net, track in SPINES.items():
        x = grid.xs[track]
        inward = 1 if track == 0 else -1
        spine = (x - 0.10, bottom - 0.145, x + 0.10, top + 0.145)
        drawing.box("metal4", *spine)
        grid.block(3, spine, net)
        # ground shields beside the spines above the sense nMOS, where the
        # supplies would otherwise take either side
        split = grid.ys[devices.nearest_row(grid, floor.blocks[2][2])]
        for supply, low, high in (("VSS", split + 0.25, top + 0.145),):
            shield = (grid.xs[track + inward] - 0.10, low, grid.xs[track + inward] + 0.10, high)
            drawing.box("metal4", *shield)
            grid.block(3, shield, supply)
            grid.pin(supply, 3, track + inward, devices.nearest_row(grid, (low + high) / 2))
        for y in rows[net] + floor.sense_vias:
            if y in rows[net]:
                drawing.square("via1", x, y, 0.19)
            near, far = sorted((x - 0.145 * inward, x + 0.355 * inward))
            pad = (near, y - 0.145, far, y + 0.145)
            for layer, cut in ((1, "via2"), (2, "via3")):
                drawing.box(kit.METALS[layer], *pad)
                grid.block(layer, pad, net)
                drawing.square(cut, x, y, 0.19)
    return bottom, top


def first_row_above(grid, y):
    return min(j for j, row in enumerate(grid.ys) if row >= y)


if __name__ == "__main__":
    floor, array_floor, array_top = build(sys.argv[1])
    for name, bottom, top in floor.blocks:
        print(f"{name:14s} {bottom:7.2f} to {top:7.2f} um, {top - bottom:6.2f} um")
    print(f"{'array':14s} {array_floor:7.2f} to {array_top:7.2f} um, {array_top - array_floor:6.2f} um")
    print(f"column: width {bitcell.WIDTH:.2f} um, height {array_top + 0.2 - PERIPHERY_FLOOR:.2f} um, "
          f"array from {array_floor:.2f} um")
