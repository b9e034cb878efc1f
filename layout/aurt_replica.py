# AURT replica column layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aurt_bit as bit  # noqa: E402
import aurt_bitcell as bitcell  # noqa: E402
from periphery import LAYER, Band, Drawing, Half, check_spacing  # noqa: E402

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


def place(row):
    """Row 0 is mirrored, as the array's row next to the periphery is, so that its bitline
    contacts face the periphery and every row has the parity of the array row beside it."""
    return db.Trans(db.Vector(0, -bitcell.HEIGHT)) * bitcell.place(row + 1, 0)


def draw_replica_column(layout, name="aurt_replica_cells", labels=False):
    """Draws the replica column into a layout as a cell of its own and returns that cell.

    The column's bottom edge (y = 0) holds row 0's bitline contacts, where rbl and rblb go on
    down in metal1 into the replica's precharge. The vss spine reaches 0.165 um past the edge to
    meet the periphery's; rwl and vdda start at their lowest landing. labels names the nets in
    the column's own cell, for a picture of the column alone; in aurt_replica the top cell
    labels its ports."""
    cell_of_row = bitcell.draw_cell(layout, "aurt_replica_cell", replica=True)
    column = layout.create_cell(name)
    spines, rails, driven = read_table(SPINES), read_table(RAILS), driven_rows()
    shapes = []
    lowest = {}

    def add(layer, net, box):
        shapes.append(bitcell.Shape(f"{layer} {net}", layer, net, box))

    # Place the cells
    for row in range(ROWS):
        transform = place(row)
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
            lowest[net] = min(lowest.get(net, point.y), point.y)

    # Draw the spines
    top = ROWS * bitcell.HEIGHT
    last = max(driven)
    ends = {"rwl": (place(last) * db.Point(0, rails["strap"])).y + SPINE_END}
    starts = {"rwl": lowest["rwl"] - SPINE_END, "vdda": lowest["vdda"] - SPINE_END}
    for net, x in spines.items():
        add("met3", net, db.Box(x - SPINE_WIDTH // 2, starts.get(net, -SPINE_END), x + SPINE_WIDTH // 2,
                                ends.get(net, top + SPINE_END)))
    bitcell.check_spacing(shapes, name)
    bitcell.draw_shapes(layout, column, [s for s in shapes if s.layer in ("met3", "via2")])
    if labels:
        ports = [f"{side} met1 {bitcell.BITLINE_X[side[1:]] * 1000:.0f} 500" for side in ("rbl", "rblb")]
        ports += [f"{net} met3 {x} {lowest[net] if net in starts else 0}" for net, x in spines.items()]
        bitcell.draw_labels(layout, column, "\n".join(ports))
    column.shapes(layout.layer(*bitcell.LAYER["boundary"])).insert(db.Box(0, 0, bitcell.WIDTH, top))
    column.lowest = lowest
    return column


# Periphery nets, the bit's names mapped to the replica's
# The periphery is drawn as the bit's and placed mirrored, so that its column 0 stands under the
# replica column at the bit's right edge. Its bl0 contacts then fall under rblb and its blb0
# contacts under rbl, and rbl's path runs on the drawing's dlb side. Columns 1 to 3 are stubs on
# vdd behind off mux gates. The sense input copy has its isolation on and its tail off, and its
# latch-node buffers are gate loads, each drain on its own supply, so that a copy node that stops
# near a threshold draws no current through them.
REPLICA = dict(bit.BIT)
REPLICA |= {"bl0": "rblb", "blb0": "rbl"} | {f"{side}{c}": "vdd" for side in ("bl", "blb") for c in (1, 2, 3)}
REPLICA |= {"cs0": "vdd", "csb0": "vss"} | {f"cs{c}": "vss" for c in (1, 2, 3)} | {f"csb{c}": "vdd" for c in (1, 2, 3)}
REPLICA |= {"dl": "rdlb", "dlb": "rdl", "sa": "rsab", "sab": "rsa", "tail": "rtail"}
REPLICA |= {"vdd_precharge": "vdd", "vdd_sense": "vdd", "vdd_write": "vdd"}
REPLICA |= {"iso": "vss", "saed": "vss", "gl": "vss", "glb": "vss", "ra": "vdd", "rab": "vdd"}
REPLICA |= {"xsense.left:ra": "vss", "xsense.right:rab": "vss"}

# Only pre_n and the precharge supply meet the bit beside the replica; the tied-off select rows
# stop short of the edges.
EDGE_ROWS = {"vdd_precharge", "pre_n"}

# Trip inverter: four 1 um NMOS fingers under the channel and two 1.25 um PMOS fingers over it,
# gate pads and drains on shared columns, near the rbl spine. The band starts 1.4 um in from the
# edge where bit 0 abuts, so that its taps and implants stay clear of bit 0's drive band and its
# n-well keeps the well spacing from bit 0's.
TRIP_X = 1900
TRIP_LEFT = 1400


def trip_band(net):
    lower = [bit.strip(net, "xtripn", "n", "vss rbl trip rbl vss rbl trip rbl vss", "t b c b t b c b t", 1000,
                       x=TRIP_X, bar_pads=[TRIP_X, TRIP_X + 860, TRIP_X + 1720])]
    upper = [bit.strip(net, "xtripp", "p", "vdd_sense rbl trip rbl vdd_sense", "t b c b t", 1250,
                       x=TRIP_X, bar_pads=[TRIP_X, TRIP_X + 860])]
    return Band("trip", Half("n", net["vss"], lower), Half("p", net["vdd_sense"], upper), bit.rows_of(net, ["rbl", "trip"]),
                channel=1480, left=TRIP_LEFT)


def bands(net):
    return [trip_band(net), bit.latch_band(net), bit.data_band(net)]


# Spines of the periphery, x in the unmirrored drawing. vss at 0.33 um continues the column's vss
# spine, and a second one at 9.4 um reaches the trip inverter's tap. rbl leaves its bitline 0.45 um below the top edge, jogs 0.51 um in metal2 clear of the
# column's rwl spine, and goes down to the trip inverter in metal4, which couples less to the
# bands' metal2 tracks than metal3 does.
RBL_X = bit.bitline_x("blb", 0)
RBL_DEPTH = 450
RBL_SPINE_X = 1500
PERIPHERY_SPINES = [
    ("pre_n", bit.CENTRE, ["tile", "data", "latch"], "met3"),
    ("vss", 330, ["tile", "data", "latch"], "met3"),
    ("vss", 9400, ["latch", "trip"], "met3"),
    ("vdd_sense", bit.WIDTH - 330, ["tile", "latch", "trip"], "met3"),
    ("rbl", RBL_SPINE_X, ["trip"], "met4"),
]


def draw_replica_periphery(layout, name="aurt_replica_periphery"):
    drawing = Drawing(name, layout)
    placed, tile_levels, top_edge = bit.draw_periphery(drawing, REPLICA, bands(REPLICA), PERIPHERY_SPINES, EDGE_ROWS,
                                                       [("rbl", RBL_X, RBL_DEPTH)], [("vss", 330)])
    drawing.box("boundary", 0, 0, bit.WIDTH, top_edge)
    check_spacing(drawing, name)
    drawing.placed, drawing.tile_levels, drawing.top_edge = placed, tile_levels, top_edge
    return drawing


def draw_replica(layout, name="aurt_replica"):
    """The replica column on its mirrored periphery, as one cell with its ports labelled.

    The cell's bottom edge is the periphery's, and its top edge the column's."""
    periphery = draw_replica_periphery(layout)
    column = draw_replica_column(layout)
    top_edge = periphery.top_edge
    cell = layout.create_cell(name)
    mirror = db.Trans(db.Trans.M90, db.Vector(bit.WIDTH, 0))
    cell.insert(db.CellInstArray(periphery.cell.cell_index(), mirror))
    column_x = bit.WIDTH - bitcell.WIDTH
    cell.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Vector(column_x, top_edge))))

    # Label the ports in the top cell
    spines = read_table(SPINES)
    trip_band_levels = periphery.placed["trip"][2]
    trip_row = next(y for y, kind, _ in trip_band_levels["trip"] if kind == "track")
    vdd_rail = next(y for y, kind, _ in trip_band_levels["vdd"] if kind == "rail")
    vss_rail = next(y for y, kind, _ in trip_band_levels["vss"] if kind == "rail")
    pre_n_row = periphery.tile_levels["pre_n"][0][0]
    ports = [
        ("met3", "rwl", column_x + spines["rwl"], top_edge + column.lowest["rwl"]),
        ("met3", "vdda", column_x + spines["vdda"], top_edge + column.lowest["vdda"]),
        ("met2", "pre_n", 300, pre_n_row),
        ("met2", "trip", bit.WIDTH - (TRIP_X + 430), trip_row),
        ("met1", "vdd", 300, vdd_rail),
        ("met1", "vss", 300, vss_rail),
    ]
    for layer, net, x, y in ports:
        label(layout, cell, layer, net, x, y)
    cell.shapes(layout.layer(*bitcell.LAYER["boundary"])).insert(db.Box(0, 0, bit.WIDTH, top_edge + ROWS * bitcell.HEIGHT))
    cell.ports = ports
    cell.top_edge = top_edge
    return cell


def label(layout, cell, layer, text, x, y, half=100):
    """A port's text and pin in a cell."""
    cell.shapes(layout.layer(*LAYER[layer + "_label"])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    cell.shapes(layout.layer(*LAYER[layer + "_pin"])).insert(db.Box(x - half, y - half, x + half, y + half))


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_replica.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_replica(layout)
    layout.write(str(target))
    box = cell.dbbox()
    rows = " ".join(str(row) for row in sorted(driven_rows()))
    print(f"aurt_replica: {ROWS} cells, rows {rows} on rwl, {box.width():.2f} x {box.height():.2f} um, "
          f"periphery {cell.top_edge / 1000:.2f} um tall, wrote {target}")


if __name__ == "__main__":
    main()
