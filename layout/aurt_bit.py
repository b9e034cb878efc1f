# AURT bit periphery layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

from periphery import (Band, Drawing, Half, Strip, check_spacing, draw_band, M3_HALF, M3_OVER, TRACK_PITCH)

# Array pitch and the bit cell's bitlines, metal1, as layout/aurt_bitcell.py gives them
# (CELL_WIDTH, BITLINE_X, BITLINE_WIDTH, COLUMNS_MIRROR)
COLUMN = 2600
WIDTH = 4 * COLUMN
BITLINE_X = {"bl": 590, "blb": 2010}
BITLINE_HALF = 115
MIRRORED_COLUMNS = False

CENTRE = WIDTH // 2
TOP_MARGIN = 300
BAND_GAP = 600


def contact(j):
    """The logic bands' contact grid, symmetric about the bit's centre."""
    return CENTRE + 430 * j


def bitline_x(name, column):
    """x of bitline name of column, as the bit cell places it."""
    offset = BITLINE_X[name]
    if MIRRORED_COLUMNS and column % 2:
        offset = COLUMN - BITLINE_X["blb" if name == "bl" else "bl"]
    return column * COLUMN + offset


# Nets of one bit; the replica's periphery maps them to its own
BIT = {name: name for name in "din wr rd pre_n sae q dl dlb vss".split()}
BIT |= {f"cs{c}": f"cs{c}" for c in range(4)} | {f"csb{c}": f"csb{c}" for c in range(4)}
BIT |= {f"bl{c}": f"bl{c}" for c in range(4)} | {f"blb{c}": f"blb{c}" for c in range(4)}
BIT |= {"vdd_precharge": "vdd_precharge", "vdd_write": "vdd_write", "vdd_sense": "vdd_sense"}


def strip(net, name, kind, terms, route, width, length=150, **place):
    """A strip with its nets mapped; inner nets keep their own names."""
    return Strip(name, kind, " ".join(net.get(term, term) for term in terms.split()), route, width, length, **place)


# Precharge: an equalizer and the two pull-ups of each column, pre_n in the channel
def precharge_band(net):
    equalizers, pullups = [], []
    for c in range(4):
        bl, blb = bitline_x("bl", c), bitline_x("blb", c)
        middle = (bl + blb) // 2
        equalizers.append(strip(net, f"xpre{c}.eq", "p", f"bl{c} pre_n blb{c}", "x c x", 420, x=middle - 215,
                                jogs={0: bl, 2: blb}))
        pullups.append(strip(net, f"xpre{c}.up", "p", f"bl{c} pre_n vdd_precharge pre_n blb{c}", "x b t b x", 500,
                             x=middle - 430, bar_pads=[middle], jogs={0: bl, 4: blb}))
    vias = [(bitline_x("bl", c) + bitline_x("blb", c)) // 2 for c in range(4)]
    return Band("precharge", Half("p", net["vdd_precharge"], equalizers, tap=False),
                Half("p", net["vdd_precharge"], pullups, rail="met2", rail_vias=vias),
                ["pre_n*"], channel=1200, start=600)


# Column mux: the bl side's gates above the channel, the blb side's below, two fingers each.
# Each strip has its bitline over one end contact, and its gate contact over the other end.
def mux_band(net, name, kind, width, select):
    upper, lower = [], []
    for c in range(4):
        bl, blb = bitline_x("bl", c), bitline_x("blb", c)
        upper.append(strip(net, f"xmux.{kind}{c}", kind, f"bl{c} {select}{c} dl {select}{c} bl{c}", "K b c b u", width,
                           x=bl, bar_pads=[bl + 860]))
        lower.append(strip(net, f"xmux.{kind}b{c}", kind, f"blb{c} {select}{c} dlb {select}{c} blb{c}", "u b c b K", width,
                           x=blb - 860, bar_pads=[blb - 860]))
    bulk = net["vdd_precharge"] if kind == "p" else net["vss"]
    rows = ["dlb", ""] + [f"{select}{c}*" for c in range(4)] + ["", "dl"]
    lower_half = Half(kind, bulk, lower, tap=kind == "n", tap_gap=600)
    return Band(name, lower_half, Half(kind, bulk, upper, tap=False), rows, channel=len(rows) * TRACK_PITCH, start=230)


# Write driver: NMOS below the channel, PMOS above, an inverter's devices on the same columns
def write_band(net):
    upper = [
        strip(net, "xwrite.n1", "n", "wrn wr vss din dinn", "l c t C r", 420, x=contact(-10)),
        strip(net, "xwrite.n2", "n", "gl din vss wrn gl", "l c t C r", 420, x=contact(-6)),
        strip(net, "xwrite.pdl", "n", "dl gl vss", "l c t", 1000, x=contact(-2)),
        strip(net, "xwrite.pdlb", "n", "vss glb dlb", "t c r", 1000, x=contact(1)),
        strip(net, "xwrite.n3", "n", "glb dinn vss wrn glb", "l c t C r", 420, x=contact(4)),
    ]
    lower = [
        strip(net, "xwrite.p1", "p", "wrn wr vdd_write din dinn", "l c t C r", 840, x=contact(-10)),
        strip(net, "xwrite.p2", "p", "vdd_write din xgl wrn gl", "t c - C r", 840, x=contact(-6)),
        strip(net, "xwrite.p3", "p", "vdd_write dinn xglb wrn glb", "t c - C r", 840, x=contact(4)),
    ]
    rows = ["vss", "dl dlb", "vss", "gl glb", "wrn", "dinn", "din", "wr*"]
    return Band("write", Half("n", net["vss"], upper), Half("p", net["vdd_write"], lower), rows,
                channel=len(rows) * TRACK_PITCH)


# Isolation drive, data-line precharge and the tail delay
def drive_band(net):
    upper = [
        strip(net, "xsense.rdn_n", "n", "rdn rd vss", "l c t", 420, x=contact(-11)),
        strip(net, "xsense.tg_n", "n", "iso rd sae", "l c r", 840, x=contact(-8)),
        strip(net, "xsense.sd1_n", "n", "saedn sae vss", "l c t", 420, x=contact(5)),
        strip(net, "xsense.sd2_n", "n", "saed saedn vss", "l c t", 1000, x=contact(8)),
    ]
    lower = [
        strip(net, "xsense.rdn_p", "p", "rdn rd vdd_sense", "l c t", 840, x=contact(-11)),
        strip(net, "xsense.tg_p", "p", "iso rdn sae", "l c r", 840, x=contact(-8)),
        strip(net, "xsense.iso_off", "p", "iso rd vdd_sense", "l c t", 420, x=contact(-5)),
        strip(net, "xsense.pdl", "p", "vdd_sense pre_n dl pre_n dlb pre_n vdd_sense", "t b c b c b t", 500,
              x=CENTRE - 645, bar_pads=[CENTRE - 645, CENTRE + 645]),
        strip(net, "xsense.sd1_p", "p", "saedn sae vdd_sense", "l c t", 840, x=contact(5)),
        strip(net, "xsense.sd2_p", "p", "saed saedn vdd_sense", "l c t", 2000, x=contact(8)),
    ]
    rows = ["saed", "iso", "sae*", "rd*", "rdn saedn", "vss", "dlb", "vss", "dl", "vss", "pre_n"]
    return Band("drive", Half("n", net["vss"], upper), Half("p", net["vdd_sense"], lower), rows,
                channel=len(rows) * TRACK_PITCH)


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
    return Band("output", Half("n", net["vss"], lower), Half("p", net["vdd_sense"], upper), rows,
                channel=len(rows) * TRACK_PITCH)


# Latch: the pair as tail, A A B B B B A A, tail with dummies, over the isolation and PMOS
PAIR = ("vss D tail A sa A tail B sab B tail B sab B tail A sa A tail D vss",
        "t c d B c B d b c b d b c b d B c B d c t")


def latch_band(net):
    terms = " ".join({"D": "vss", "A": "sab", "B": "sa"}.get(term, term) for term in PAIR[0].split())
    lower = [
        strip(net, "xsense.left", "n", "ra sa vss saed tail", "l c t C d", [840, 2000], x=835, xs=[0, 215, 430, 690, 905]),
        strip(net, "xsense.pair", "n", terms, PAIR[1], 750, length=300, x=2300,
              bar_pads=[CENTRE - 1160, CENTRE, CENTRE + 1160], near_pads=[CENTRE]),
        strip(net, "xsense.right", "n", "tail saed vss sab rab", "d C t c r", [2000, 840], x=8660, xs=[0, 215, 475, 690, 905]),
    ]
    upper = [
        strip(net, "xsense.ba_p", "p", "ra sa vdd_sense", "l c t", 840, x=835),
        strip(net, "xsense.iso", "p", "dl iso sa iso dl", "u b c b U", 1500, x=1825, bar_pads=[1610]),
        strip(net, "xsense.pa", "p", "sa sab vdd_sense", "l c t", 1000, length=300, x=3330),
        strip(net, "xsense.psa", "p", "vdd_sense pre_n sa pre_n sab pre_n vdd_sense", "t b c b c b t", 500,
              x=CENTRE - 645, bar_pads=[CENTRE - 645, CENTRE + 645]),
        strip(net, "xsense.pab", "p", "vdd_sense sa sab", "t c r", 1000, length=300, x=6490),
        strip(net, "xsense.isob", "p", "dlb iso sab iso dlb", "U b c b u", 1500, x=7715, bar_pads=[8790]),
        strip(net, "xsense.bab_p", "p", "vdd_sense sab rab", "t c r", 840, x=9135),
    ]
    rows = ["dl dlb", "iso", "pre_n", "sab", "vss", "sa", "vss", "sab", "ra rab", "saed"]
    return Band("latch", Half("p", net["vdd_sense"], upper, tap_gap=600), Half("n", net["vss"], lower, tap_gap=900), rows,
                channel=len(rows) * TRACK_PITCH, jumpers=[CENTRE - 1160, CENTRE + 1160])


# Bands from the bottom edge up
def bands(net):
    return [output_band(net), latch_band(net), drive_band(net), write_band(net),
            mux_band(net, "mux n", "n", 420, "cs"), mux_band(net, "mux p", "p", 1500, "csb"), precharge_band(net)]


# Spines: net, x, the bands it serves, layer. dlb reaches as high as dl, to match it. The data
# lines keep 1 um to their vss shields in metal3, and the sense amplifier's own nets run in metal4.
SENSE = ["drive", "latch", "output"]
SHIELDED = ["write", "drive", "latch", "output"]
DATA = ["mux p", "mux n", "write", "drive", "latch"]
SPINES = [
    ("pre_n", CENTRE, ["precharge", "drive", "latch"], "met3"),
    ("vss", CENTRE - 650, SHIELDED, "met3"),
    ("vss", CENTRE + 650, SHIELDED, "met3"),
    ("dl", CENTRE - 1980, DATA, "met3"),
    ("dlb", CENTRE + 1980, DATA, "met3"),
    ("vss", CENTRE - 3310, SHIELDED, "met3"),
    ("vss", CENTRE + 3310, SHIELDED, "met3"),
    ("vdd_sense", 330, SENSE, "met3"),
    ("sae", WIDTH - 330, ["drive", "output"], "met3"),
    ("iso", CENTRE - 2650, ["drive", "latch"], "met4"),
    ("iso", CENTRE + 2650, ["drive", "latch"], "met4"),
    ("saed", CENTRE - 1300, ["drive", "latch"], "met4"),
    ("saed", CENTRE + 1300, ["drive", "latch"], "met4"),
    ("ra", CENTRE - 4000, ["latch", "output"], "met4"),
    ("rab", CENTRE + 4000, ["latch", "output"], "met4"),
    ("din", 500, ["write"], "met3"),
    ("q", CENTRE + 2650, ["output"], "met3"),
]
MATCHED = {"dlb": "dl"}

# Ports on the bottom edge, metal4 over the sense bands
BOTTOM_PORTS = [("din", 500, "write"), ("q", CENTRE + 2650, "output")]


def draw_bit(name="aurt_bit", net=BIT):
    drawing = Drawing(name)
    drawing.bands = {}
    spines = [(net.get(n, n), x, names, layer) for n, x, names, layer in SPINES]
    layers = {(net.get(n, n), x): layer for n, x, _, layer in SPINES}
    y, placed = 0, {}
    previous = None
    for band in bands(net):
        if previous is not None:
            touching = previous.upper.kind == band.lower.kind == "p" and previous.upper.bulk == band.lower.bulk
            y += 0 if touching else BAND_GAP
            if touching and previous.upper.tap and band.lower.tap:
                # Join the two n-tap implants, which would otherwise stand too close
                drawing.box("nsdm", 0, y - 200, WIDTH, y + 200)
        levels, top = draw_band(drawing, band, y, WIDTH, spines)
        placed[band.name] = (y, top, levels)
        drawing.bands[band.name] = (y, top, {net: [y for y, kind, _ in found if kind == "track"] for net, found in levels.items()})
        y, previous = top, band
    top_edge = y + TOP_MARGIN

    # Draw the spines between their lowest and highest landings
    reach = {}
    for (spine_net, x), ys in drawing.landings.items():
        reach[(spine_net, x)] = [min(ys), max(ys)]
    for spine_net, other in MATCHED.items():
        ends = [high for (n, _), (_, high) in reach.items() if n == net.get(other, other)]
        for key in reach:
            if key[0] == net.get(spine_net, spine_net):
                reach[key][1] = max(ends)
    for (spine_net, x), (low, high) in reach.items():
        drawing.spine(spine_net, x, low, high, layers[(spine_net, x)])

    # Draw the bitlines from the top edge to their lowest contact
    for c in range(4):
        for side in ("bl", "blb"):
            bitline = net[f"{side}{c}"]
            x = bitline_x(side, c)
            mcons = [shape.bbox().center().y for shape in drawing.nets["mcon"][bitline].each() if abs(shape.bbox().center().x - x) < 100]
            drawing.box("met1", x - BITLINE_HALF, min(mcons) - 145, x + BITLINE_HALF, top_edge, bitline)
            drawing.label("met1", bitline, x, top_edge - 110, half=BITLINE_HALF - 10)

    # Bring din and q to the bottom edge in metal4
    for port, x, band_name in BOTTOM_PORTS:
        y_track = drawing.landings[(net.get(port, port), x)][0]
        drawing.via3(net.get(port, port), x, y_track)
        drawing.box("met4", x - 165, 0, x + 165, y_track + 165, net.get(port, port))
        drawing.label("met4", net[port], x, 200)

    # Label the control lines and supplies on their tracks and rails
    across = [("pre_n", "precharge"), ("wr", "write"), ("rd", "drive"), ("sae", "drive")]
    across += [(f"cs{c}", "mux n") for c in range(4)] + [(f"csb{c}", "mux p") for c in range(4)]
    for port, band_name in across:
        y_track = next(y for y, kind, _ in placed[band_name][2][net[port]] if kind == "track")
        drawing.label("met2", net[port], 300, y_track)
    for port, band_name, layer in [("vdd_precharge", "precharge", "met2"), ("vdd_write", "write", "met1"),
                                   ("vdd_sense", "drive", "met1"), ("vss", "write", "met1")]:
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
