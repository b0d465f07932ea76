# ----------------------------------------------------------------------------
# column.py  the drawn bit column, written to GDS
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bitcell  # noqa: E402
import kit  # noqa: E402
import periphery  # noqa: E402
import sense  # noqa: E402

MARGIN = 0.20        # below the lowest shape of the periphery


def build(path):
    drawing = kit.Drawing("column")

    # periphery downward from the array's floor at y = 0
    blocks = []
    write, y = periphery.write_driver(drawing)
    blocks.append(("write driver", 0.0, y))
    bitline, y_low = periphery.bitline(drawing, y)
    blocks.append(("precharge and isolation", y, y_low))
    region, y_bottom = sense.region(drawing, bitline, y_low)
    for name, y_end in region.parts:
        blocks.append((name, y_low, y_end))
        y_low = y_end
    blocks.append(("output stage", y_low, y_bottom))
    array_top = bitcell.draw_array(drawing, 0.0, 0.0)

    # wells: one from the write driver's pMOS to the sense amplifier's load
    rows, ties = region.well
    periphery.well(drawing, write.pmos() + rows, write.ties + ties)
    for rows, ties in region.out.wells:
        periphery.well(drawing, rows, ties)

    # supply spines on Metal4 from the write driver to the lowest tie
    y_start = write.rows["stack n"].middle + 0.40
    drawing.box("metal4", periphery.VSS_SPINE - 0.10, region.lowest_vss - 0.145,
                periphery.VSS_SPINE + 0.10, y_start + 0.145)
    for x in periphery.VDDP_SPINES:
        drawing.box("metal4", x - 0.10, region.lowest_vddp - 0.145, x + 0.10, write.vddp_top + 0.145)

    # labels of the array's own ports
    drawing.label("metal2", "VSS", bitcell.VSS_X, bitcell.HEIGHT)
    drawing.label("metal4", "VDD", bitcell.VDD_X[0], 2 * bitcell.HEIGHT)

    # the lowest shape sits MARGIN above y = 0
    lowest = drawing.top.bbox().bottom / 1000
    shift = MARGIN - lowest
    drawing.top.transform(kit.db.Trans(0, False, 0, kit.nm(shift)))
    drawing.write(path)
    return [(name, top + shift, bottom + shift) for name, top, bottom in blocks], shift, array_top + shift


if __name__ == "__main__":
    blocks, array_floor, array_top = build(sys.argv[1])
    for name, top, bottom in blocks:
        print(f"{name:24s} {bottom:7.2f} to {top:7.2f} um, {top - bottom:6.2f} um")
    print(f"{'array':24s} {array_floor:7.2f} to {array_top:7.2f} um, {array_top - array_floor:6.2f} um")
    print(f"periphery: {array_floor - MARGIN:.2f} um; column: width {bitcell.WIDTH:.2f} um, "
          f"height {array_top + MARGIN:.2f} um")
