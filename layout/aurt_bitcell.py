# AURT bit cell layout

import math
import sys
from pathlib import Path

import klayout.db as db

# Cell constants, um, that the bit periphery reads
# Rows are mirrored in y about their shared edges; columns are never mirrored, so every column
# has bl left of blb at the same places. The unmirrored cell has its n-well and vdda rail on its
# bottom edge (y = 0) and its bitline contacts on its top edge.
CELL_WIDTH = 2.6
CELL_HEIGHT = 3.13
BITLINE_X = {"bl": 0.59, "blb": 2.01}
BITLINE_WIDTH = 0.23
BITLINE_LAYER = (68, 20)
COLUMNS_MIRROR = False

WIDTH = 2600
HEIGHT = 3130

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "boundary": (235, 4),
}
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16))}
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}

# Least space between two nets on one layer, nm
SPACING = {"poly": 210, "li": 170, "met1": 140, "met2": 140, "met3": 300}

# Boxes, nm: name layer net left bottom right top
# The taps at x = 0 and the contacts on the top and bottom edges are shared with the
# neighbouring columns or rows. Nets are those of aurt_bitcell; "-" marks a shape of no net.
BOXES = """
ndiff          diff   -     380  1250  2220  2250
access_left    diff   -     380  2250   800  3255
access_right   diff   -    1800  2250  2220  3255
pdiff          diff   -     465   235  2135   655
pdiff_spine    diff   -    1175  -145  1425   235
ntap           tap    -    -145  -205   145   205
ptap           tap    -    -110  1530   110  1940
wordline       poly   wl      0  2590  2600  2990
gate_left      poly   qb    875  1140  1025  2380
pad_left       poly   qb    815   810  1085  1140
pullup_left    poly   qb    800   105  1100   810
gate_right     poly   q    1575  1140  1725  2380
pad_right      poly   q    1515   810  1785  1140
pullup_right   poly   q    1500   105  1800   810
npc_wordline   npc    -    1115  2605  1485  2975
npc_gates      npc    -     765   790  1835  1160
li_bl          li     bl    505  2965   675  3295
li_blb         li     blb  1925  2965  2095  3295
li_q           li     q     505   280   675  2240
li_q_track     li     q     505  1310  1735  1480
li_q_gate      li     q    1565   810  1735  1480
li_qb          li     qb   1925   280  2095  2240
li_qb_track    li     qb    865   360  2095   530
li_qb_gate     li     qb    865   360  1035  1140
li_vss         li     vss  1135  1650  1465  2160
li_wordline    li     wl   1135  2705  1465  2875
li_vdda        li     vdda 1215  -165  1385   165
li_ntap        li     vdda  -85  -165    85   165
li_ptap        li     vss   -85  1570    85  1900
bl             met1   bl    475     0   705  3275
blb            met1   blb  1895     0  2125  3275
pad_vdda       met1   vdda 1170  -165  1430   165
pad_vss        met1   vss  1170  1570  1430  1900
pad_wordline   met1   wl   1170  2625  1430  2955
pad_ptap       met1   vss  -130  1570   130  1900
pad_ntap       met1   vdda -130  -165   130   165
rail_vdda      met2   vdda -160  -150  2600   150
rail_vss       met2   vss  -160  1585  2600  1885
strap          met2   wl      0  2650  2600  2930
nwell          nwell  -    -325  -385  2600   835
nsdm           nsdm   -     255  1125  2345  3380
nsdm_ntap      nsdm   -    -270  -330   270   330
psdm           psdm   -     340  -270  2260   780
psdm_ptap      psdm   -    -235  1405   235  2065
"""

# Cuts, nm: layer x y, one square each
CUTS = """
licon  590 3130
licon 2010 3130
licon  590 1395
licon  590 1735
licon  590 2075
licon 2010 1395
licon 2010 1735
licon 2010 2075
licon 1300 1735
licon 1300 2075
licon  590  445
licon 2010  445
licon  950  975
licon 1650  975
licon 1300 2790
licon 1300    0
licon    0 1735
licon    0    0
mcon   590 3130
mcon  2010 3130
mcon  1300 1735
mcon  1300 2790
mcon  1300    0
mcon     0 1735
mcon     0    0
via1  1300 1735
via1  1300 2790
via1  1300    0
via1     0 1735
via1     0    0
"""

# Port labels: net layer x y
PORTS = """
bl   met1  590 1000
blb  met1 2010 1000
wl   met2  600 2790
vdda met2  600    0
vss  met2  600 1735
"""

# Replica cell: the far node qb joins vdda through li, and the wordline and its strap stop
# short of both edges, so that the wordlines of the array beside it never join rwl.
REPLICA_NETS = {"bl": "rbl", "blb": "rblb", "wl": "rwl", "qb": "vdda"}
REPLICA_BOXES = """
wordline       poly   wl    250  2590  2350  2990
strap          met2   wl    140  2650  2460  2930
li_tie         li     qb   1215   165  1385   360
"""
REPLICA_PORTS = """
rbl  met1  590 1000
rblb met1 2010 1000
rwl  met2  600 2790
vdda met2  600    0
vss  met2  600 1735
"""


class Shape:
    def __init__(self, name, layer, net, box):
        self.name, self.layer, self.net, self.box = name, layer, net, box

    def moved(self, transform, prefix=""):
        """The shape under a transformation, its own nodes renamed with the instance's prefix."""
        net = self.net if self.net in SHARED or self.net == "-" else prefix + self.net
        return Shape(self.name, self.layer, net, transform * self.box)


# Nets that join across cells; every other net is an inner node of one cell
SHARED = {"bl", "blb", "wl", "vdda", "vss", "rbl", "rblb", "rwl"}


def read_boxes(table):
    shapes = {}
    for line in table.strip().splitlines():
        name, layer, net, *numbers = line.split()
        shapes[name] = Shape(name, layer, net, db.Box(*map(int, numbers)))
    return shapes


def read_cuts(table):
    shapes = []
    for index, line in enumerate(table.strip().splitlines()):
        layer, x, y = line.split()
        half = CUT[layer] // 2
        shapes.append(Shape(f"{layer}{index}", layer, "-", db.Box(int(x) - half, int(y) - half, int(x) + half, int(y) + half)))
    return shapes


def cell_shapes(replica=False):
    """Every shape of the bit cell, or of the replica cell, with nets under the cell's own names."""
    boxes = read_boxes(BOXES)
    if replica:
        boxes |= read_boxes(REPLICA_BOXES)
    shapes = list(boxes.values()) + read_cuts(CUTS)
    if replica:
        shapes = [Shape(s.name, s.layer, REPLICA_NETS.get(s.net, s.net), s.box) for s in shapes]
    return shapes


def check_spacing(shapes, where):
    """Stop if two shapes of different nets on one layer come closer than the layer's spacing."""
    by_layer = {}
    for shape in shapes:
        if shape.layer in SPACING and shape.net != "-":
            by_layer.setdefault(shape.layer, []).append(shape)
    faults = []
    for layer, found in by_layer.items():
        found.sort(key=lambda s: s.box.left)
        for index, a in enumerate(found):
            for b in found[index + 1:]:
                if b.box.left - a.box.right >= SPACING[layer]:
                    break
                if a.net == b.net:
                    continue
                dx = max(0, b.box.left - a.box.right, a.box.left - b.box.right)
                dy = max(0, b.box.bottom - a.box.top, a.box.bottom - b.box.top)
                if math.hypot(dx, dy) < SPACING[layer]:
                    faults.append(f"{layer}: {a.name} ({a.net}) and {b.name} ({b.net}) are {math.hypot(dx, dy):.0f} nm apart")
    if faults:
        sys.exit(f"{where}: nets too close\n  " + "\n  ".join(faults))


def place(row, column):
    """Transformation of the cell at a row and column; odd rows are mirrored about their lower edge."""
    if row % 2:
        return db.Trans(db.Trans.M0, db.Vector(column * WIDTH, (row + 1) * HEIGHT))
    return db.Trans(db.Vector(column * WIDTH, row * HEIGHT))


def draw_shapes(layout, cell, shapes):
    for shape in shapes:
        cell.shapes(layout.layer(*LAYER[shape.layer])).insert(shape.box)


def draw_labels(layout, cell, table, transform=db.Trans()):
    for line in table.strip().splitlines():
        net, layer, x, y = line.split()
        point = transform * db.Point(int(x), int(y))
        text, pin = LABEL[layer]
        cell.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(point)))
        cell.shapes(layout.layer(*pin)).insert(db.Box(point.x - 70, point.y - 70, point.x + 70, point.y + 70))


def draw_cell(layout, name, replica=False):
    """The bit cell, or the replica cell, as a cell of its own with its ports labelled."""
    shapes = cell_shapes(replica)
    check_spacing(shapes, name)
    cell = layout.create_cell(name)
    draw_shapes(layout, cell, shapes)
    draw_labels(layout, cell, REPLICA_PORTS if replica else PORTS)
    cell.shapes(layout.layer(*LAYER["boundary"])).insert(db.Box(0, 0, WIDTH, HEIGHT))
    return cell


# Two rows and two columns: the joints of the array
TILE_ROWS = 2
TILE_COLUMNS = 2


def draw_tile(layout, bitcell):
    """A tile of bit cells, with the shared edges checked for spacing and the ports labelled."""
    tile = layout.create_cell(f"aurt_bitcell_tile")
    shapes = []
    for row in range(TILE_ROWS):
        for column in range(TILE_COLUMNS):
            transform = place(row, column)
            tile.insert(db.CellInstArray(bitcell.cell_index(), transform))
            names = {"bl": f"bl{column}", "blb": f"blb{column}", "wl": f"wl{row}"}
            for shape in cell_shapes():
                moved = shape.moved(transform, f"x{row}_{column}/")
                moved.net = names.get(moved.net, moved.net)
                shapes.append(moved)

            # Label the ports of the tile in its own top cell
            ports = "\n".join(f"{names.get(net, net)} {rest}" for net, rest in
                              (line.split(None, 1) for line in PORTS.strip().splitlines())
                              if (net in ("bl", "blb") and row == 0) or (net == "wl" and column == 0)
                              or (net in ("vdda", "vss") and column == 0))
            draw_labels(layout, tile, ports, transform)
    check_spacing(shapes, "aurt_bitcell_tile")
    return tile


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the cell alone
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout, "aurt_bitcell")
    layout.write(str(folder / "aurt_bitcell.gds"))
    print(f"aurt_bitcell: {CELL_WIDTH} x {CELL_HEIGHT} um, wrote {folder / 'aurt_bitcell.gds'}")

    # Write the tile
    layout = db.Layout()
    layout.dbu = 0.001
    tile = draw_tile(layout, draw_cell(layout, "aurt_bitcell"))
    layout.write(str(folder / "aurt_bitcell_tile.gds"), db.SaveLayoutOptions())
    box = tile.dbbox()
    print(f"aurt_bitcell_tile: {TILE_ROWS} x {TILE_COLUMNS} cells, {box.width():.2f} x {box.height():.2f} um, "
          f"wrote {folder / 'aurt_bitcell_tile.gds'}")


if __name__ == "__main__":
    main()
