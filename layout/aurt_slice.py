# AURT slice top layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aurt_bit as bit  # noqa: E402
import aurt_bitcell as bitcell  # noqa: E402
import aurt_replica as replica  # noqa: E402
from periphery import Drawing  # noqa: E402

# Leaves: cell, x of its left edge, nm. The replica stands left of bit 0 so that its column is
# the array's seventeenth, beside column 0.
LEAVES = """
aurt_replica  -10400
aurt_bit           0
aurt_bit       10400
"""
BITS = 2
ROW_CELLS = 4 * BITS

# Straps the level above owns, metal3: each bit's vss spine carried up to the row's vss rail.
# The row's vdda rail joins the replica column's by abutment.
VSS_STRAPS = (1000, 9400)

# Cell row nets, in the unmirrored cell: the rails and the wordline strap
ROW_RAILS = {"vdda": 0, "vss": 1735, "wl": 2790}


def draw_slice(layout):
    drawing = Drawing("aurt_slice", layout)
    top = drawing.cell
    bit_drawing, bit_top = bit.draw_bit(layout=layout)
    replica_cell = replica.draw_replica(layout)
    cell = bitcell.draw_cell(layout, "aurt_bitcell")
    cells = {"aurt_bit": bit_drawing.cell, "aurt_replica": replica_cell}

    # Place the leaves, every top edge on the bits' top edge
    lifts = {"aurt_bit": 0, "aurt_replica": bit_top - replica_cell.top_edge}
    places = []
    for line in LEAVES.strip().splitlines():
        name, x = line.split()
        places.append((name, int(x), lifts[name]))
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(db.Vector(int(x), lifts[name]))))

    # Place the row, mirrored so that its bitline contacts stand on the bits' top edge
    def row_y(y):
        return bit_top + bitcell.HEIGHT - y

    for column in range(ROW_CELLS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(column * bitcell.WIDTH, bit_top + bitcell.HEIGHT))))

    # Carry each bit's vss spines up to the row's vss rail
    for index in range(BITS):
        for x in VSS_STRAPS:
            spine_top = max(bit_drawing.landings[("vss", x)])
            left = index * bit.WIDTH + x
            drawing.spine("vss", left, spine_top, row_y(ROW_RAILS["vss"]))
            drawing.via2("vss", left, row_y(ROW_RAILS["vss"]))

    # Label the ports: the bits' control lines on bit 0's rows, din and q of each bit, the row's
    # bitlines and wordline, and the replica's ports
    ports = []
    for text in bit_drawing.cell.each_shape(bit_drawing.layers["met2_label"]):
        ports.append(("met2", text.text.string, text.text.x, text.text.y))
    ports = [port for port in ports if port[1] != "vdd_precharge"]
    vdd_write = next(shape.text for shape in bit_drawing.cell.each_shape(bit_drawing.layers["met1_label"])
                     if shape.text.string == "vdd_write")
    ports.append(("met1", "vdd_write", vdd_write.x, vdd_write.y))
    for index in range(BITS):
        for port, x, _ in bit.BOTTOM_PORTS:
            ports.append(("met4", f"{port}{index}", index * bit.WIDTH + x, 200))
    for column in range(ROW_CELLS):
        for side in ("bl", "blb"):
            x = column * bitcell.WIDTH + round(bitcell.BITLINE_X[side] * 1000)
            ports.append(("met1", f"{side}{column}", x, row_y(1000)))
    ports.append(("met2", "wl", 600, row_y(ROW_RAILS["wl"])))
    for layer, name, x, y in replica_cell.ports:
        if name == "pre_n":
            continue
        ports.append((layer, name, x - bit.WIDTH, y + lifts["aurt_replica"]))
    for layer, name, x, y in ports:
        drawing.label(layer, name, x, y, half=100 if layer != "met1" or not name.startswith("bl") else 105)

    box = top.bbox()
    drawing.box("boundary", box.left, box.bottom, box.right, box.top)
    top.places = places
    top.row_y = row_y
    top.bit_top = bit_top
    return top, bit_top


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_slice.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top, bit_top = draw_slice(layout)
    layout.write(str(target))
    box = top.dbbox()
    print(f"aurt_slice: replica, {BITS} bits and a row of {ROW_CELLS} cells, {box.width():.2f} x {box.height():.2f} um, "
          f"wrote {target}")


if __name__ == "__main__":
    main()
