# AURT replica column layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aurt_bitcell as bitcell  # noqa: E402

ROWS = 16

# Replica cells on rwl
# Rows join rwl in the order of the table, so that retuning the count moves no other row.
# The driven cells are the rows nearest the periphery, so that the rwl spine stops at the last of
# them and adds as little wire as it can. The bitline between them and the far row is under 50 um
# of metal1, so its resistance does not move the replica's timing.
DRIVEN_CELLS = 7
DRIVEN_ORDER = tuple(range(16))

# Spines, nm: net x, met3 from the column's bottom edge
# vdda and vss run the whole column long and rwl up to the last driven row, away from vdda.
SPINES = """
rwl    400
vdda  1600
vss   2270
"""
SPINE_WIDTH = 330
SPINE_END = 165

# Rails, nm: net y in the unmirrored cell, on which a spine's via2 lands
# A held cell's wordline strap lands on the vss spine.
RAILS = """
vdda     0
vss   1735
strap 2790
"""


def driven_rows():
    if not 0 < DRIVEN_CELLS <= ROWS or sorted(DRIVEN_ORDER) != list(range(ROWS)):
        sys.exit("aurt_replica: DRIVEN_ORDER must list every row once and DRIVEN_CELLS must be 1 to 16")
    return set(DRIVEN_ORDER[:DRIVEN_CELLS])


def read_table(table):
    return {name: int(value) for name, value in (line.split() for line in table.strip().splitlines())}


def draw_replica_column(layout, name="aurt_replica_cells"):
    """Draws the replica column into a layout as a cell of its own and returns that cell.

    The column's bottom edge (y = 0) is the unmirrored row 0's n-well edge, where rbl and rblb
    end in metal1 and the rwl, vdda and vss spines in metal3, for the replica's periphery."""
    cell_of_row = bitcell.draw_cell(layout, "aurt_replica_cell", replica=True)
    column = layout.create_cell(name)
    spines, rails, driven = read_table(SPINES), read_table(RAILS), driven_rows()
    shapes = []

    def add(layer, net, box):
        shapes.append(bitcell.Shape(f"{layer} {net}", layer, net, box))

    # Place the cells, odd rows mirrored
    for row in range(ROWS):
        transform = bitcell.place(row, 0)
        column.insert(db.CellInstArray(cell_of_row.cell_index(), transform))
        wordline = "rwl" if row in driven else "vss"
        for shape in bitcell.cell_shapes(replica=True):
            moved = shape.moved(transform, f"x{row}/")
            moved.net = wordline if moved.net == "rwl" else moved.net
            shapes.append(moved)

        # Land the spines on the rails of the row
        for rail, y in rails.items():
            net = wordline if rail == "strap" else rail
            point = transform * db.Point(spines[net], y)
            half = bitcell.CUT["via2"] // 2
            add("via2", "-", db.Box(point.x - half, point.y - half, point.x + half, point.y + half))

    # Draw the spines
    top = ROWS * bitcell.HEIGHT
    last = max(driven)
    ends = {"rwl": (bitcell.place(last, 0) * db.Point(0, rails["strap"])).y + SPINE_END}
    for net, x in spines.items():
        add("met3", net, db.Box(x - SPINE_WIDTH // 2, -SPINE_END, x + SPINE_WIDTH // 2, ends.get(net, top + SPINE_END)))
    bitcell.check_spacing(shapes, name)
    bitcell.draw_shapes(layout, column, [s for s in shapes if s.layer in ("met3", "via2")])

    # Label the ports on the bottom edge
    ports = [f"rbl met1 {bitcell.BITLINE_X['bl'] * 1000:.0f} 500", f"rblb met1 {bitcell.BITLINE_X['blb'] * 1000:.0f} 500"]
    ports += [f"{net} met3 {x} 0" for net, x in spines.items()]
    bitcell.draw_labels(layout, column, "\n".join(ports))
    column.shapes(layout.layer(*bitcell.LAYER["boundary"])).insert(db.Box(0, 0, bitcell.WIDTH, top))
    return column


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_replica_cells.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    column = draw_replica_column(layout)
    layout.write(str(target))
    box = column.dbbox()
    rows = " ".join(str(row) for row in sorted(driven_rows()))
    print(f"aurt_replica_cells: {ROWS} cells, rows {rows} on rwl, {box.width():.2f} x {box.height():.2f} um, wrote {target}")


if __name__ == "__main__":
    main()
