# AURT bit periphery layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

from periphery import (COLUMN_HALF, CUT, TRACK_HALF, TRACK_PITCH, Band, Drawing, Half, Strip, check_spacing, draw_band, draw_tap)

# Array pitch and the bit cell's bitlines, metal1, as layout/aurt_bitcell.py gives them
# (CELL_WIDTH, BITLINE_X, BITLINE_WIDTH, COLUMNS_MIRROR)
COLUMN = 2600
WIDTH = 4 * COLUMN
BITLINE_X = {"bl": 590, "blb": 2010}
BITLINE_HALF = 115
MIRRORED_COLUMNS = False

CENTRE = WIDTH // 2

# Room between a channel's top row and the gate contacts of the half above it
CHANNEL_TOP = 100
BAND_GAP = 600


def contact(j):
    """The logic bands' contact grid, symmetric about the bit's centre."""
    return CENTRE + 430 * j


def bitline_x(name, column, offsets=None):
    """x of bitline name of column, as the bit cell places it, or by the column offsets given."""
    offsets = offsets or BITLINE_X
    offset = offsets[name]
    if MIRRORED_COLUMNS and column % 2:
        offset = COLUMN - offsets["blb" if name == "bl" else "bl"]
    return column * COLUMN + offset


def mux_x(name, column):
    """x of bitline name of column below the mux's jog."""
    return bitline_x(name, column, MUX_X)


# Nets of one bit; the replica's periphery maps them to its own
BIT = {name: name for name in "din wr rd pre_n sae q dl dlb vss".split()}
BIT |= {f"cs{c}": f"cs{c}" for c in range(4)} | {f"csb{c}": f"csb{c}" for c in range(4)}
BIT |= {f"bl{c}": f"bl{c}" for c in range(4)} | {f"blb{c}": f"blb{c}" for c in range(4)}
BIT |= {"vdd_precharge": "vdd_precharge", "vdd_write": "vdd_write", "vdd_sense": "vdd_sense"}


def strip(net, name, kind, terms, route, width, length=150, **place):
    """A strip with its nets mapped; inner nets keep their own names.

    A key "strip:term" in the map names one device's terminal apart from the net's other uses."""
    mapped = [net.get(f"{name}:{term}", net.get(term, term)) for term in terms.split()]
    return Strip(name, kind, " ".join(mapped), route, width, length, **place)


def rows_of(net, rows):
    """A channel's rows with their nets mapped, the edge-to-edge mark kept."""
    return [" ".join(net.get(name.rstrip("*"), name.rstrip("*")) + "*" * name.endswith("*") for name in row.split())
            for row in rows]


# Column tile: precharge and mux of one column, depths below the top edge in nm. The bl devices
# stand under bl and the blb devices under blb, on horizontal gates shared by both; the 4.5 um
# PMOS is six 0.75 um fingers and the 0.84 um NMOS two 0.42 um fingers.
TAP_DEPTH = 885
WELL_TOP = 500
PRECHARGE_ROWS = (1535, 1965)
PRECHARGE_GATE = 1750
PMOS_ROWS = {"bl": (2525, 3385, 4245, 5105), "dl": (2955, 3815, 4675)}
PMOS_GATES = (2740, 3170, 3600, 4030, 4460, 4890)
NMOS_ROWS = {"bl": (5995, 6855), "dl": (6425,)}
NMOS_GATES = (6210, 6640)
# Select gate contacts and rows by column. The PMOS contacts stand below the PMOS, and the NMOS
# contacts on or beside their own rows, so that cs needs no riser past the data lines' entries.
SELECT = {"csb": ((5570, 5570, 5570, 5570), (2525, 2955, 3385, 5535)),
          "cs": ((6210, 6425, 6855, 7275), (6070, 6425, 6855, 7275))}
# The data lines run side by side between two vss rows, so that a select row that changes after
# the precharge lets go of them couples into neither. Every csb riser crosses both alike.
DATA_ROWS = {"dl": 4245, "dlb": 4675}
SHIELD_ROWS = (3815, 5105)
# The mux is one drawing mirrored about MUX_AXIS. The selects change after the precharge has let
# go of the bitlines, so their straps, contacts and risers stand on the axis, where they couple
# into both sides alike. Below the precharge bl steps left to MUX_X to leave the axis room.
# Each PMOS finger row has one licon, the bitline's at the outer end and the data line's at the
# inner end, so that their li rows do not run side by side: an unselected bitline, which falls
# about three times as far as the accessed one, couples 0.4 fF into its data line against 0.8 fF
# with two licons a row. The single licons add about 170 ohm of contact resistance to the PMOS.
# The bitline's metal1 stops at the PMOS, and an li strap takes it on to the NMOS, so that less
# of it runs beside the data line's column. The strap adds about 50 ohm to the NMOS, which
# finishes a write.
MUX_AXIS = 1180
MUX_X = {"bl": 350, "blb": 2 * MUX_AXIS - 350}
JOG_DEPTH = 2265
DATA_X = {"dl": 830, "dlb": 2 * MUX_AXIS - 830}
# The data lines' contacts stand outside their columns' centres, clear of the select vias
DATA_MCON_X = {"dl": 780, "dlb": 2 * MUX_AXIS - 780}
GATE_ENDS = {"pmos": (105, 2255), "nmos": (250, 2110)}
PRE_N_X = (2620, 5220, 7820)
TILE_DEPTH = 7475

# Boxes: name layer net left top right bottom, a column's own nets
TILE = """
pullup_bl    diff  -     340 1390  840 2110
equalizer    diff  -    1110 1390 1530 2110
pullup_blb   diff  -    1800 1390 2300 2110
pmos_bl      diff  -     235 2380  985 5250
pmos_blb     diff  -    1375 2380 2125 5250
nmos_bl      diff  -     380 5850  800 7000
nmos_blb     diff  -    1560 5850 1980 7000
pmos_strap   poly  -    1105 2665 1255 5570
nmos_strap   poly  -    1045 6135 1315 7275
up_bl        li    vdd_precharge  380  885  550 1700
up_blb       li    vdd_precharge 2090  885 2260 1700
jog_bl       met1  bl    590 1405 1450 1665
jog_blb      met1  blb  1190 1835 2010 2095
dl_column    met1  dl    760 2810  900 6570
dlb_column   met1  dlb  1460 2810 1600 6570
bl_strap     li    bl    170 5020  340 6940
blb_strap    li    blb  2020 5020 2190 6940
"""

# Contacts: licon x, li span, mcon x, row depths
TILE_CONTACTS = [
    ("vdd_precharge", (465, 2175), None, None, PRECHARGE_ROWS[:1]),
    ("bl", (590,), (425, 755), 590, PRECHARGE_ROWS[1:]),
    ("blb", (2050,), (1885, 2215), 2010, PRECHARGE_ROWS[1:]),
    ("bl", (1320,), (1150, 1490), 1320, PRECHARGE_ROWS[:1]),
    ("blb", (1320,), (1150, 1490), 1320, PRECHARGE_ROWS[1:]),
    ("bl", (380,), (215, 545), MUX_X["bl"], PMOS_ROWS["bl"]),
    ("blb", (1980,), (1815, 2145), MUX_X["blb"], PMOS_ROWS["bl"]),
    ("dl", (820,), (655, 985), DATA_MCON_X["dl"], PMOS_ROWS["dl"]),
    ("dlb", (1540,), (1375, 1705), DATA_MCON_X["dlb"], PMOS_ROWS["dl"]),
    ("bl", (505,), (170, 670), None, NMOS_ROWS["bl"]),
    ("blb", (1855,), (1690, 2190), None, NMOS_ROWS["bl"]),
    ("dl", (675,), (510, 915), DATA_MCON_X["dl"], NMOS_ROWS["dl"]),
    ("dlb", (1685,), (1445, 1850), DATA_MCON_X["dlb"], NMOS_ROWS["dl"]),
]

# Metal2 rows of the tile, depth and span; a span of None runs from edge to edge
TILE_TRACKS = [("vdd_precharge", TAP_DEPTH, None), ("pre_n", PRECHARGE_GATE, None)]
TILE_TRACKS += [(name, depth, "data") for name, depth in DATA_ROWS.items()]
TILE_TRACKS += [("vss", depth, None) for depth in SHIELD_ROWS]
TILE_TRACKS += [(f"{kind}{c}", SELECT[kind][1][c], None) for kind in SELECT for c in range(4)]


# Tile rows that stop short of the edges when their net is tied off, so that they never meet the
# neighbour's select rows; the landing of a spine 0.33 um from an edge still fits
ROW_INSET = 145


def draw_tile(drawing, net, top, edge_rows=None):
    """Precharge and mux of the four columns, hanging from the top edge.

    edge_rows names the rows (by the bit's nets) that run from edge to edge; by default all do."""
    def y(depth):
        return top - depth

    # Draw the columns from the table
    for c in range(4):
        left = c * COLUMN
        names = {"bl": net[f"bl{c}"], "blb": net[f"blb{c}"], "dl": net["dl"], "dlb": net["dlb"],
                 "vdd_precharge": net["vdd_precharge"]}
        for line in TILE.strip().splitlines():
            _, layer, name, x0, d0, x1, d1 = line.split()
            drawing.box(layer, left + int(x0), y(int(d0)), left + int(x1), y(int(d1)), None if name == "-" else names[name])
        for gates, (start, end) in ((PMOS_GATES, GATE_ENDS["pmos"]), (NMOS_GATES, GATE_ENDS["nmos"])):
            for gate in gates:
                drawing.box("poly", left + start, y(gate - 75), left + end, y(gate + 75))
        for name, licons, li, mcon_x, depths in TILE_CONTACTS:
            for depth in depths:
                for x in licons:
                    drawing.square("licon", left + x, y(depth), CUT)
                if li:
                    drawing.box("li", left + li[0], y(depth) - 85, left + li[1], y(depth) + 85, names[name])
                if mcon_x is not None:
                    drawing.mcon(names[name], left + mcon_x, y(depth))
        for name, depth in DATA_ROWS.items():
            drawing.via1(names[name], left + DATA_X[name], y(depth))

        # Contact each column's select gates and climb to its own row
        for kind, (contacts, rows) in SELECT.items():
            select = net[f"{kind}{c}"]
            x = left + MUX_AXIS
            contact = contacts[c]
            drawing.poly_contact(select, x, y(contact))
            drawing.mcon(select, x, y(contact))
            drawing.box("met1", x - COLUMN_HALF, y(rows[c]) + 160, x + COLUMN_HALF, y(contact) - 145, select)
            drawing.via1(select, x, y(rows[c]))

    # Draw the shared pre_n gate, its contacts and the tap
    drawing.box("poly", 0, y(PRECHARGE_GATE + 75), WIDTH, y(PRECHARGE_GATE - 75))
    for x in PRE_N_X:
        drawing.poly_contact(net["pre_n"], x, y(PRECHARGE_GATE))
        drawing.mcon(net["pre_n"], x, y(PRECHARGE_GATE))
        drawing.via1(net["pre_n"], x, y(PRECHARGE_GATE))
    draw_tap(drawing, "p", net["vdd_precharge"], 0, WIDTH, y(TAP_DEPTH), rail=None)
    for c in range(4):
        drawing.mcon(net["vdd_precharge"], c * COLUMN + 1300, y(TAP_DEPTH))
        drawing.via1(net["vdd_precharge"], c * COLUMN + 1300, y(TAP_DEPTH))

    # Draw the rows
    levels = {}
    for name, depth, span in TILE_TRACKS:
        row_net = net.get(name, name)
        half = 150 if name == "vdd_precharge" else TRACK_HALF
        if span is None and (edge_rows is None or name in edge_rows):
            drawing.box("met2", 0, y(depth) - half, WIDTH, y(depth) + half, row_net)
        elif span is None:
            drawing.box("met2", ROW_INSET, y(depth) - half, WIDTH - ROW_INSET, y(depth) + half, row_net)
        else:
            xs = [c * COLUMN + DATA_X[name] for c in range(4)]
            drawing.track(row_net, y(depth), min(xs), max(xs))
        levels.setdefault(row_net, []).append((y(depth), "track", None))

    # Draw the well and the implants
    drawing.box("nwell", 0, y(WELL_TOP), WIDTH, y(5430))
    drawing.box("nsdm", 0, y(0), WIDTH, y(1240))
    drawing.box("psdm", 0, y(1240), WIDTH, y(5375))
    drawing.box("nsdm", 0, y(5725), WIDTH, y(7125))
    return levels


# Data band: the write pull-downs over the channel, the data-line precharge and the isolation
# devices under it; dl and dlb come down from the mux at columns 1 and 2
DATA_ENTRIES = [("dl", COLUMN + DATA_X["dl"]), ("dlb", 2 * COLUMN + DATA_X["dlb"])]


def data_band(net):
    upper = [
        strip(net, "xwrite.pd", "n", "dl gl vss glb dlb", "l c t c r", 1000, x=4735, xs=[0, 215, 465, 715, 930]),
    ]
    lower = [
        strip(net, "xsense.iso", "p", "dl iso sa iso dl", "c b d b c", 2000, x=2705, bar_pads=[3135]),
        strip(net, "xsense.pdl", "p", "vdd_sense pre_n dl pre_n dlb pre_n vdd_sense", "t b c b c b t", 500,
              x=4520, xs=[0, 215, 430, 680, 930, 1145, 1360], bar_pads=[4520, 5880]),
        strip(net, "xsense.isob", "p", "dlb iso sab iso dlb", "c b d b c", 2000, x=6835, bar_pads=[7265]),
    ]
    rows = ["pre_n", "iso", "vss", "dl dlb", "vss", "gl glb"]
    entries = [(net[name], x, "top") for name, x in DATA_ENTRIES]
    return Band("data", Half("p", net["vdd_sense"], lower, tap=False),
                Half("n", net["vss"], upper, rail="met2", rail_vias=[1000, 9400]),
                rows_of(net, rows), channel=len(rows) * TRACK_PITCH + CHANNEL_TOP, entries=entries)


# Latch: the pair as tail, A A B B B B A A, tail with dummies, where A is a finger of xnab
# (drain sab) and B one of xna (drain sa); the buffers' NMOS beside the pair share their vss
# with the tail halves, and every PMOS of the latch nodes stands over the pair
PAIR = ("vss D tail A sab A tail B sa B tail B sa B tail A sab A tail D vss",
        "t c d B c B d b c b d b c b d B c B d c t")
LATCH_ENTRIES = [("sa", 3135), ("sab", 7265)]


def latch_band(net):
    terms = " ".join({"D": "vss", "A": "sa", "B": "sab"}.get(term, term) for term in PAIR[0].split())
    lower = [
        strip(net, "xsense.left", "n", "vss saed tail saed vss sa ra", "t b d b t c r", [1000, 1000, 420],
              x=405, xs=[0, 215, 430, 645, 860, 1120, 1335], bar_pads=[835]),
        strip(net, "xsense.pair", "n", terms, PAIR[1], 1000, length=300, x=2300,
              bar_pads=[CENTRE - 1160, CENTRE], near_pads=[CENTRE]),
        strip(net, "xsense.right", "n", "rab sab vss saed tail saed vss", "l c t b d b t", [420, 1000, 1000],
              x=8660, xs=[0, 215, 475, 690, 905, 1120, 1335], bar_pads=[9565]),
    ]
    upper = [
        strip(net, "xsense.ba_p", "p", "vdd_sense sa ra", "t c r", 420, x=1310),
        strip(net, "xsense.pa", "p", "sa sab vdd_sense", "l c t", 1000, length=300, x=3350),
        strip(net, "xsense.psa", "p", "vdd_sense pre_n sa pre_n sab pre_n vdd_sense", "t b c b c b t", 500,
              x=4555, bar_pads=[4555]),
        strip(net, "xsense.pab", "p", "vdd_sense sa sab", "t c r", 1000, length=300, x=6470),
        strip(net, "xsense.bab_p", "p", "rab sab vdd_sense", "l c t", 420, x=8660),
    ]
    # pre_n rises at the start of a read with the isolation open, so vss keeps it off sa
    rows = ["saed", "ra rab", "sab", "vss", "sa", "vss", "pre_n"]
    entries = [(net.get(name, name), x, "top") for name, x in LATCH_ENTRIES]
    return Band("latch", Half("n", net["vss"], lower, tap_gap=900), Half("p", net["vdd_sense"], upper, rail="met2", rail_vias=[600, 9800]),
                rows_of(net, rows), channel=len(rows) * TRACK_PITCH + CHANNEL_TOP, entries=entries)


# Write driver logic: NMOS below the channel, PMOS above, an inverter's devices on the same columns
def write_band(net):
    lower = [
        strip(net, "xwrite.n1", "n", "wrn wr vss din dinn", "l c t C r", 420, x=contact(-10)),
        strip(net, "xwrite.n2", "n", "gl din vss wrn gl", "l c t C r", 420, x=contact(-6)),
        strip(net, "xwrite.n3", "n", "glb dinn vss wrn glb", "l c t C r", 420, x=contact(4)),
    ]
    upper = [
        strip(net, "xwrite.p1", "p", "wrn wr vdd_write din dinn", "l c t C r", 840, x=contact(-10)),
        strip(net, "xwrite.p2", "p", "vdd_write din xgl wrn gl", "t c - C r", 840, x=contact(-6)),
        strip(net, "xwrite.p3", "p", "vdd_write dinn xglb wrn glb", "t c - C r", 840, x=contact(4)),
    ]
    rows = ["gl glb", "wrn", "dinn", "din", "wr*"]
    return Band("write", Half("n", net["vss"], lower), Half("p", net["vdd_write"], upper), rows_of(net, rows),
                channel=len(rows) * TRACK_PITCH + CHANNEL_TOP)


# Isolation gate drive and the tail delay
def drive_band(net):
    lower = [
        strip(net, "xsense.rdn_n", "n", "rdn rd vss", "l c t", 420, x=contact(-11)),
        strip(net, "xsense.tg_n", "n", "iso rd sae", "l c r", 840, x=contact(-8)),
        strip(net, "xsense.sd1_n", "n", "saedn sae vss", "l c t", 840, x=contact(5)),
        strip(net, "xsense.sd2_n", "n", "saed saedn vss", "l c t", 1500, x=contact(8)),
    ]
    upper = [
        strip(net, "xsense.rdn_p", "p", "rdn rd vdd_sense", "l c t", 840, x=contact(-11)),
        strip(net, "xsense.tg_p", "p", "iso rdn sae", "l c r", 840, x=contact(-8)),
        strip(net, "xsense.iso_off", "p", "iso rd vdd_sense", "l c t", 420, x=contact(-5)),
        strip(net, "xsense.sd1_p", "p", "saedn sae vdd_sense", "l c t", 1680, x=contact(5)),
        strip(net, "xsense.sd2_p", "p", "saed saedn vdd_sense", "l c t", 3000, x=contact(8)),
    ]
    rows = ["saed", "iso", "sae*", "rd*", "rdn saedn"]
    return Band("drive", Half("n", net["vss"], lower), Half("p", net["vdd_sense"], upper), rows_of(net, rows),
                channel=len(rows) * TRACK_PITCH + CHANNEL_TOP)


# Set and reset gates, output latch and q driver
def output_band(net):
    upper = [
        strip(net, "xsense.gr_p", "p", "resetn sae vdd_sense ra resetn", "l c t C r", 420, x=contact(-10)),
        strip(net, "xsense.lqb_p", "p", "qbi resetn vdd_sense qi qbi", "l c t C r", 840, x=contact(-6)),
        strip(net, "xsense.q_p", "p", "q qbi vdd_sense", "l c t", 1300, x=contact(-2)),
        strip(net, "xsense.lq_p", "p", "qi qbi vdd_sense setn qi", "l C t c r", 840, x=contact(4)),
        strip(net, "xsense.gs_p", "p", "setn rab vdd_sense sae setn", "l C t c r", 420, x=contact(8)),
    ]
    lower = [
        strip(net, "xsense.gr_n", "n", "resetn sae xgr ra vss", "l c - C t", 840, x=contact(-10)),
        strip(net, "xsense.lqb_n", "n", "qbi resetn xlqb qi vss", "l c - C t", 840, x=contact(-6)),
        strip(net, "xsense.q_n", "n", "q qbi vss", "l c t", 650, x=contact(-2)),
        strip(net, "xsense.lq_n", "n", "vss qbi xlq setn qi", "t C - c r", 840, x=contact(4)),
        strip(net, "xsense.gs_n", "n", "vss rab xgs sae setn", "t C - c r", 840, x=contact(8)),
    ]
    rows = ["q", "ra rab", "qbi", "qi", "resetn setn", "sae*"]
    return Band("output", Half("n", net["vss"], lower), Half("p", net["vdd_sense"], upper), rows_of(net, rows),
                channel=len(rows) * TRACK_PITCH + CHANNEL_TOP)


# Bands from the bottom edge up; the column tile stands on the data band
def bands(net):
    return [output_band(net), write_band(net), drive_band(net), latch_band(net), data_band(net)]


# Spines: net, x, the bands it serves, layer. pre_n runs down the middle between the data lines,
# the vss spines stand outside both latch-node rows, and every spine that crosses the latch band
# crosses sa and sab alike or as mirror images.
SPINES = [
    ("pre_n", CENTRE, ["tile", "data", "latch"], "met3"),
    ("vss", 1000, ["output", "write", "drive", "latch", "data", "tile"], "met3"),
    ("vss", 9400, ["output", "write", "drive", "latch", "data", "tile"], "met3"),
    ("vdd_sense", 330, ["output", "drive", "latch"], "met3"),
    ("sae", WIDTH - 330, ["output", "drive"], "met3"),
    ("gl", 2400, ["write", "data"], "met3"),
    ("glb", 8000, ["write", "data"], "met3"),
    ("q", 4800, ["output"], "met3"),
    ("din", 3200, ["write"], "met4"),
    ("ra", 1700, ["output", "latch"], "met4"),
    ("saed", 3100, ["drive", "latch"], "met4"),
    ("iso", 3800, ["drive", "data"], "met4"),
    ("iso", 6600, ["drive", "data"], "met4"),
    ("saed", 7300, ["drive", "latch"], "met4"),
    ("rab", 8700, ["output", "latch"], "met4"),
]

# Ports on the bottom edge, metal4 under the logic bands
BOTTOM_PORTS = [("din", 3200, "write"), ("q", 4800, "output")]


def draw_periphery(drawing, net, band_list, spine_table, edge_rows=None, bitline_vias=(), spine_tops=()):
    """Stack the bands, hang the column tile from the top edge and draw the spines and bitlines.

    Bitlines mapped onto the precharge supply are stubs that end on its row. bitline_vias lists
    (net, x, depth) where a bitline steps up to its net's spine, and spine_tops (net, x) the
    spines that run on to the top edge to meet the level above. Returns the bands' places
    and levels, the tile's levels and the top edge."""
    drawing.bands = {}
    spines = [(net.get(n, n), x, names, layer) for n, x, names, layer in spine_table]
    layers = {(net.get(n, n), x): layer for n, x, _, layer in spine_table}
    y, placed = 0, {}
    previous, upper_tap = None, None
    for band in band_list:
        if previous is not None:
            touching = previous.upper.kind == band.lower.kind == "p" and previous.upper.bulk == band.lower.bulk
            y += 0 if touching else BAND_GAP
        levels, top = draw_band(drawing, band, y, WIDTH, spines, tap_below=upper_tap)
        placed[band.name] = (y, top, levels)
        drawing.bands[band.name] = (y, top, {net: [y for y, kind, _ in found if kind == "track"] for net, found in levels.items()})
        rails = [level for level, kind, _ in levels.get(band.upper.bulk, []) if kind == "rail"]
        upper_tap = max(rails) if band.upper.tap else None
        y, previous = top, band

    # Hang the column tile from the top edge, over the data band
    data_top = y
    top_edge = data_top + TILE_DEPTH
    tile_levels = draw_tile(drawing, net, top_edge, edge_rows)
    drawing.bands["tile"] = (data_top, top_edge, {n: [y for y, _, _ in found] for n, found in tile_levels.items()})
    for spine_net, x, names, layer in spines:
        if "tile" in names:
            for level, _, _ in tile_levels[spine_net]:
                drawing.via2(spine_net, x, level)
                drawing.landings.setdefault((spine_net, x), []).append(level)

    # Bring dl and dlb down from the mux into the data band, and sa and sab from the isolation
    # devices into the latch band
    mux_end = top_edge - 5710
    for entry, x in DATA_ENTRIES:
        drawing.column(net[entry], x, mux_end, data_top)
    latch_top = placed["latch"][1]
    for entry, x in LATCH_ENTRIES:
        entry = net.get(entry, entry)
        drawing.column(entry, x, drawing.far_points[(entry, x)], latch_top)

    # Step a bitline up to the layer of the spine that takes it down, jogging in metal2 to the spine
    for bitline, x, depth in bitline_vias:
        spine_x = next(at for (spine_net, at) in layers if spine_net == bitline)
        drawing.via1(bitline, x, top_edge - depth)
        drawing.track(bitline, top_edge - depth, x, spine_x)
        drawing.via2(bitline, spine_x, top_edge - depth)
        if layers[(bitline, spine_x)] == "met4":
            drawing.via3(bitline, spine_x, top_edge - depth)
        drawing.landings.setdefault((bitline, spine_x), []).append(top_edge - depth)
    for spine_net, x in spine_tops:
        drawing.landings[(spine_net, x)].append(top_edge)

    # Draw the spines between their lowest and highest landings
    for (spine_net, x), ys in drawing.landings.items():
        drawing.spine(spine_net, x, min(ys), max(ys), layers[(spine_net, x)])

    # Draw the bitlines from the top edge to the mux's jog, and on from there at the mux's x to their
    # lowest contact; a stub only up to the supply row
    supply = net["vdd_precharge"]
    jog = top_edge - JOG_DEPTH
    for c in range(4):
        for side in ("bl", "blb"):
            bitline = net[f"{side}{c}"]
            x, x_mux = bitline_x(side, c), mux_x(side, c)
            mcons = [shape.bbox().center().y for shape in drawing.nets["mcon"][bitline].each()
                     if abs(shape.bbox().center().x - x_mux) < 100 and shape.bbox().center().y > top_edge - TILE_DEPTH]
            drawing.box("met1", x_mux - BITLINE_HALF, min(mcons) - 145, x_mux + BITLINE_HALF, jog, bitline)
            if x != x_mux:
                drawing.box("met1", min(x, x_mux) - BITLINE_HALF, jog - BITLINE_HALF, max(x, x_mux) + BITLINE_HALF,
                            jog + BITLINE_HALF, bitline)
            if bitline == supply:
                row = top_edge - TAP_DEPTH
                drawing.box("met1", x - BITLINE_HALF, jog, x + BITLINE_HALF, row, bitline)
                drawing.via1(bitline, x, row)
            else:
                drawing.box("met1", x - BITLINE_HALF, jog, x + BITLINE_HALF, top_edge, bitline)
    return placed, tile_levels, top_edge


def draw_bit(name="aurt_bit", net=BIT, layout=None):
    drawing = Drawing(name, layout)
    placed, tile_levels, top_edge = draw_periphery(drawing, net, bands(net), SPINES)
    layers = {(net.get(n, n), x): layer for n, x, _, layer in SPINES}

    # Label the bitlines on the top edge
    for c in range(4):
        for side in ("bl", "blb"):
            drawing.label("met1", net[f"{side}{c}"], bitline_x(side, c), top_edge - 110, half=BITLINE_HALF - 10)

    # Bring din and q to the bottom edge in metal4
    for port, x, band_name in BOTTOM_PORTS:
        y_track = min(drawing.landings[(net.get(port, port), x)])
        if layers[(net.get(port, port), x)] != "met4":
            drawing.via3(net.get(port, port), x, y_track)
        drawing.box("met4", x - 165, 0, x + 165, y_track + 165, net.get(port, port))
        drawing.label("met4", net[port], x, 200)

    # Label the control lines and supplies on their tracks and rails
    across = [("wr", "write"), ("rd", "drive"), ("sae", "drive")]
    for port, band_name in across:
        y_track = next(y for y, kind, _ in placed[band_name][2][net[port]] if kind == "track")
        drawing.label("met2", net[port], 300, y_track, half=TRACK_HALF - 10)
    for port in ["pre_n"] + [f"cs{c}" for c in range(4)] + [f"csb{c}" for c in range(4)]:
        drawing.label("met2", net[port], 300, tile_levels[net[port]][0][0], half=TRACK_HALF - 10)
    drawing.label("met2", net["vdd_precharge"], 300, tile_levels[net["vdd_precharge"]][0][0])
    for port, band_name, layer in [("vdd_write", "write", "met1"), ("vdd_sense", "drive", "met1"), ("vss", "write", "met1")]:
        y_rail = next(y for y, kind, _ in placed[band_name][2][net[port]] if kind == "rail")
        drawing.label(layer, net[port], 300, y_rail)

    drawing.box("boundary", 0, 0, WIDTH, top_edge)
    box = drawing.cell.bbox()
    if (box.left, box.bottom, box.right) != (0, 0, WIDTH) or box.top != top_edge:
        raise SystemExit(f"{name}: drawing reaches {box}, outside 0 0 {WIDTH} {top_edge}")
    check_spacing(drawing, name)
    return drawing, top_edge


def write_pair(drawing, target):
    """Two bits side by side, the joint that neighbouring bits make, for DRC."""
    pair = drawing.layout.create_cell("aurt_bit_pair")
    for index in range(2):
        pair.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans(db.Point(index * WIDTH, 0))))
    pair.write(str(target))


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_bit.gds")
    drawing, height = draw_bit()
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target), db.SaveLayoutOptions())
    print(f"aurt_bit: {WIDTH / 1000:.2f} x {height / 1000:.2f} um, wrote {target}")
    pair = target.with_name("aurt_bit_pair.gds")
    write_pair(drawing, pair)
    print(f"aurt_bit: wrote two abutted bits to {pair}")


if __name__ == "__main__":
    main()
