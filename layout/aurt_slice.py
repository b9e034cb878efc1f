# AURT column slice layout

import math
import sys
from pathlib import Path

import klayout.db as db

# Block supplies, as the slice's ports name them
SUPPLY = {
    "precharge": "vdd_precharge",
    "sense": "vdd_sense",
    "write": "vdd_write",
    "replica": "vdd_replica",
    "cells": "vdda",
}

# Devices, one a line: name kind net gate net [gate net ...] w l
# A line with more than one gate is a strip of devices that share their diffusion, and its
# w is that of one device. A single device wider than 2.5 um is drawn as fingers.
PRECHARGE = """
xpbl   p bl  pre_n vdd  0.5  0.15
xpblb  p blb pre_n vdd  0.5  0.15
xpeq   p bl  pre_n blb  0.42 0.15
"""

# Columns 0 and 1, and 2 and 3, share their data-line diffusion
COLMUX = """
xn0:1   n bl0  cs0  dl  cs1  bl1   0.84 0.15
xnb0:1  n blb0 cs0  dlb cs1  blb1  0.84 0.15
xn2:3   n bl2  cs2  dl  cs3  bl3   0.84 0.15
xnb2:3  n blb2 cs2  dlb cs3  blb3  0.84 0.15
xp0:1   p bl0  csb0 dl  csb1 bl1   3.0  0.15
xpb0:1  p blb0 csb0 dlb csb1 blb1  3.0  0.15
xp2:3   p bl2  csb2 dl  csb3 bl3   3.0  0.15
xpb2:3  p blb2 csb2 dlb csb3 blb3  3.0  0.15
"""

WRITE = """
xwrn_n   n wrn  wr   vss   0.42 0.15
xdinn_n  n dinn din  vss   0.42 0.15
xgl_na   n gl   din  vss   0.42 0.15
xgl_nb   n gl   wrn  vss   0.42 0.15
xglb_na  n glb  dinn vss   0.42 0.15
xglb_nb  n glb  wrn  vss   0.42 0.15
xpdl     n dl   gl   vss   1.0  0.15
xpdlb    n dlb  glb  vss   1.0  0.15
xwrn_p   p wrn  wr   vdd   0.84 0.15
xdinn_p  p dinn din  vdd   0.84 0.15
xgl_pa   p xgl  din  vdd   0.84 0.15
xgl_pb   p gl   wrn  xgl   0.84 0.15
xglb_pa  p xglb dinn vdd   0.84 0.15
xglb_pb  p glb  wrn  xglb  0.84 0.15
"""

# The latch pair is common-centroid, A B B A, with a shorted dummy at each end. Each of
# xna and xnab is two fingers of the strip's w. The latch-node devices stand on either
# side of the gap between the NMOS and PMOS segments, to keep the latch-node tracks short.
SENSE = """
xrdn_n    n rdn  rd    vss             0.42 0.15
xtg_n     n iso  rd    sae             0.84 0.15
xsd1_n    n saedn sae  vss             0.42 0.15
xsd2_n    n saed saedn vss             1.0  0.15
xtail     n tail saed  vss             4.0  0.15
xba_n     n ra   sa    vss             0.84 0.15
xbab_n    n rab  sab   vss             0.84 0.15
xna:nab   n sa   sab tail sa sab sa tail sab sa  1.5 0.3 dummies
xpa       p sa   sab   vdd             1.0  0.3
xpab      p sab  sa    vdd             1.0  0.3
xpsa      p sa   pre_n vdd             0.5  0.15
xpsab     p sab  pre_n vdd             0.5  0.15
xpseq     p sa   pre_n sab             0.5  0.15
xba_p     p ra   sa    vdd             0.84 0.15
xbab_p    p rab  sab   vdd             0.84 0.15
xiso      p dl   iso   sa              3.0  0.15
xisob     p dlb  iso   sab             3.0  0.15
xpdl      p dl   pre_n vdd             0.5  0.15
xpdlb     p dlb  pre_n vdd             0.5  0.15
xpdeq     p dl   pre_n dlb             0.5  0.15
xiso_off  p iso  rd    vdd             0.42 0.15
xtg_p     p iso  rdn   sae             0.84 0.15
xrdn_p    p rdn  rd    vdd             0.84 0.15
xsd1_p    p saedn sae  vdd             0.84 0.15
xsd2_p    p saed saedn vdd             2.0  0.15
"""

SENSE_OUTPUT = """
xgr_pa    p resetn sae vdd             0.42 0.15
xgr_pb    p resetn ra  vdd             0.42 0.15
xgs_pa    p setn sae   vdd             0.42 0.15
xgs_pb    p setn rab   vdd             0.42 0.15
xlq_pa    p qi   setn  vdd             0.84 0.15
xlq_pb    p qi   qbi   vdd             0.84 0.15
xlqb_pa   p qbi  resetn vdd            0.84 0.15
xlqb_pb   p qbi  qi    vdd             0.84 0.15
xq_p      p q    qbi   vdd             1.3  0.15
xgr_n     n resetn sae xgr ra vss      0.84 0.15
xgs_n     n setn sae xgs rab vss       0.84 0.15
xlq_n     n qi   setn xlq qbi vss      0.84 0.15
xlqb_n    n qbi  resetn xlqb qi vss    0.84 0.15
xq_n      n q    qbi   vss             0.65 0.15
"""

# Sense-amplifier input copy in its read state, and the trip inverter on the replica bitline
REPLICA_SENSE = """
xpdl      p rdl  pre_n vdd             0.5  0.15
xpdlb     p rdlb pre_n vdd             0.5  0.15
xpdeq     p rdl  pre_n rdlb            0.5  0.15
xiso      p rdl  vss   rsa             3.0  0.15
xisob     p rdlb vss   rsab            3.0  0.15
xpsa      p rsa  pre_n vdd             0.5  0.15
xpsab     p rsab pre_n vdd             0.5  0.15
xpseq     p rsa  pre_n rsab            0.5  0.15
xpa       p rsa  rsab  vdd             1.0  0.3
xpab      p rsab rsa   vdd             1.0  0.3
xba_p     p vdd  rsa   vdd             0.84 0.15
xbab_p    p vdd  rsab  vdd             0.84 0.15
xtripp    p trip rbl   vdd             2.5  0.15
xna:nab   n rsa  rsab rtail rsa rsab rsa rtail rsab rsa  1.5 0.3 dummies
xtail     n rtail vss  vss             4.0  0.15
xba_n     n vss  rsa   vss             0.84 0.15
xbab_n    n vss  rsab  vss             0.84 0.15
xtripn    n trip rbl   vss             4.0  0.15
"""

# Two replica cells, the bit cell's devices with the far node at vdda
# The pair shares its bitline contacts, as two mirrored cells of a column do.
REPLICA_PAIR = """
xpgl:b  n qa   rwla rbl  rwlb qb    0.42 0.4
xpgr:b  n vdda rwla rblb rwlb vdda  0.42 0.4
xpdl    n qa   vdda vss   1.0  0.15
xpdr    n vdda qa   vss   1.0  0.15
xpdl_b  n qb   vdda vss   1.0  0.15
xpdr_b  n vdda qb   vss   1.0  0.15
xpul    p qa   vdda vdda  0.42 0.3
xpur    p vdda qa   vdda  0.42 0.3
xpul_b  p qb   vdda vdda  0.42 0.3
xpur_b  p vdda qb   vdda  0.42 0.3
"""

# Replica cells on rwl, the others hold their wordline at vss
DRIVEN_CELLS = 7

# Layers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met2_label": (69, 5), "met2_pin": (69, 16), "boundary": (235, 4),
}

# Rules and pitches, nm
PITCH = 560            # one contact or gate column
DIFF_END = 145         # diffusion beyond an outer contact column
FINGER_MAX = 2500      # widest single finger
PAD_Y = 350            # gate contact above the diffusion
TAP_GAP = 400          # diffusion to tap
TAP_HEIGHT = 410
TRACK_START = 950      # first channel track above the diffusion
TRACK_PITCH = 500
SEGMENT_GAP = 5 * PITCH
ROW_GAP = 600
SPINE_PITCH = 800


def grid(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return grid(um * 1000)


class Strip:
    def __init__(self, name, kind, nets, width, length):
        self.name, self.kind, self.nets, self.width, self.length = name, kind, nets, width, length


def read_table(table, prefix, nets):
    """Strips of one block, with its nets renamed; unnamed inner nets get the prefix."""
    strips = []
    for line in table.strip().splitlines():
        name, kind, *words = line.split()
        dummies = words[-1] == "dummies"
        words = words[:-1] if dummies else words
        width, length = nm(float(words[-2])), nm(float(words[-1]))
        terminals = [nets.get(word, prefix + word) for word in words[:-2]]
        if len(terminals) == 3 and width > FINGER_MAX:
            fingers = math.ceil(width / FINGER_MAX)
            drain, gate, source = terminals
            terminals = [drain if index % 4 == 0 else gate if index % 2 else source for index in range(2 * fingers + 1)]
            width = grid(width / fingers)
        strip = Strip(prefix + name, kind, terminals, width, length)
        if dummies:
            dummy = Strip(prefix + name + "/dummy", kind, ["vss"] * 3, width, length)
            strips += [dummy, strip, dummy]
        else:
            strips.append(strip)
    return strips


def split(strips, well):
    """An NMOS and a PMOS segment of one block."""
    return [("n", "vss", [s for s in strips if s.kind == "n"]), ("p", well, [s for s in strips if s.kind == "p"])]


# Blocks
def precharge(index, bl, blb, supply):
    return read_table(PRECHARGE, f"pre{index}/", {"bl": bl, "blb": blb, "pre_n": "pre_n", "vdd": supply})


def colmux(prefix, nets, supply):
    names = {word + (f"{column}" if len(values) > 1 else ""): value for word, values in nets.items() for column, value in enumerate(values)}
    return read_table(COLMUX, prefix, names | {"vdd": supply, "vss": "vss"})


def write(prefix, din, wr, dl, dlb, supply):
    return read_table(WRITE, prefix, {"din": din, "wr": wr, "dl": dl, "dlb": dlb, "vdd": supply, "vss": "vss"})


def replica_pair(index):
    wordline = ["rwl" if cell < DRIVEN_CELLS else "vss" for cell in (2 * index, 2 * index + 1)]
    return read_table(REPLICA_PAIR, f"rcells{index}/", {"rbl": "rbl", "rblb": "rblb", "rwla": wordline[0], "rwlb": wordline[1],
                                                       "vdda": SUPPLY["cells"], "vss": "vss"})


def bit_rows():
    rows = []

    # Place the precharges and the mux under the four columns
    bitline = [s for column in range(4) for s in precharge(column, f"bl{column}", f"blb{column}", SUPPLY["precharge"])]
    mux = colmux("mux/", {"bl": [f"bl{c}" for c in range(4)], "blb": [f"blb{c}" for c in range(4)],
                          "cs": [f"cs{c}" for c in range(4)], "csb": [f"csb{c}" for c in range(4)],
                          "dl": ["dl"], "dlb": ["dlb"]}, SUPPLY["precharge"])
    rows.append([("p", SUPPLY["precharge"], bitline + [s for s in mux if s.kind == "p"]),
                 ("n", "vss", [s for s in mux if s.kind == "n"])])

    # Place the write driver
    rows.append(split(write("write/", "din", "wr", "dl", "dlb", SUPPLY["write"]), SUPPLY["write"]))

    # Place the sense amplifier, its latch nodes in one row
    supply = SUPPLY["sense"]
    nets = {"dl": "dl", "dlb": "dlb", "sae": "sae", "pre_n": "pre_n", "rd": "rd", "q": "q", "vdd": supply, "vss": "vss"}
    rows.append(split(read_table(SENSE, "sense/", nets), supply))
    rows.append(split(read_table(SENSE_OUTPUT, "sense/", nets), supply))
    return rows


def replica_rows():
    rows = []

    # Place the replica cells, two pairs to a row, the driven ones first
    for row in range(4):
        group = [s for pair in (2 * row, 2 * row + 1) for s in replica_pair(pair)]
        group.sort(key=lambda strip: [":b" in strip.name and "xpgl" in strip.name, ":b" in strip.name].count(False))
        rows.append(split(group, SUPPLY["cells"]))

    # Place the precharge, the mux copy and the idle write driver
    supply = SUPPLY["replica"]
    strips = precharge("r", "rbl", "rblb", supply)
    strips += colmux("rmux/", {"bl": ["rbl", supply, supply, supply], "blb": ["rblb", supply, supply, supply],
                               "cs": [supply, "vss", "vss", "vss"], "csb": ["vss", supply, supply, supply],
                               "dl": ["rdl"], "dlb": ["rdlb"]}, supply)
    strips += write("rwrite/", "vss", "vss", "rdl", "rdlb", supply)
    rows.append(split(strips, supply))

    # Place the sense-amplifier copy and the trip inverter
    nets = {"rbl": "rbl", "rdl": "rdl", "rdlb": "rdlb", "pre_n": "pre_n", "trip": "trip", "vdd": supply, "vss": "vss"}
    rows.append(split(read_table(REPLICA_SENSE, "rsense/", nets), supply))
    return rows


# Drawing
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYER.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(db.Box(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["met2_label"]).insert(db.Text(text, db.Trans(db.Point(grid(x), grid(y)))))
        self.box("met2_pin", x - 100, y - 100, x + 100, y + 100)


def spread(low, high, size, pitch):
    """Centres of as many cuts of a size as fit between low and high at a pitch."""
    count = max(1, int((high - low - size) // pitch) + 1)
    used = (count - 1) * pitch
    return [grid((low + high - used) / 2 + index * pitch) for index in range(count)]


def draw_strip(drawing, strip, x0, y0):
    """One strip of devices with its diffusion top at y0; returns its terminals as (x, y, net)."""
    width, half = strip.width, strip.length / 2

    # Space the columns wider for a long gate, to keep its contacts off the channel
    step = max(PITCH, 10 * math.ceil((half + 55 + 85) / 10))
    right = x0 + (len(strip.nets) - 1) * step
    drawing.box("diff", x0 - DIFF_END, y0 - width, right + DIFF_END, y0)
    terminals = []
    for index, net in enumerate(strip.nets):
        x = x0 + index * step
        if index % 2 == 0:
            # Contact a source or drain
            for y in spread(y0 - width + 60, y0 - 60, 170, 340):
                drawing.square("licon", x, y, 170)
            drawing.box("li", x - 85, y0 - width - 45, x + 85, y0 + 45)
            mcons = spread(y0 - width - 45, y0 + 45, 170, 360)
            for y in mcons:
                drawing.square("mcon", x, y, 170)
            terminals.append((x, mcons[0] - 145, net))
        else:
            # Draw and contact a gate
            pad = max(135, half)
            drawing.box("poly", x - half, y0 - width - 130, x + half, y0 + PAD_Y)
            drawing.box("poly", x - pad, y0 + PAD_Y - 165, x + pad, y0 + PAD_Y + 165)
            drawing.square("licon", x, y0 + PAD_Y, 170)
            drawing.square("npc", x, y0 + PAD_Y, 370)
            drawing.box("li", x - 85, y0 + PAD_Y - 200, x + 85, y0 + PAD_Y + 200)
            drawing.square("mcon", x, y0 + PAD_Y, 170)
            terminals.append((x, y0 + PAD_Y - 145, net))
    return terminals, right


def draw_row(drawing, row, x0, y0):
    """One row of segments with its diffusion tops at y0; returns (terminals, right edge, bottom)."""
    deepest = max(s.width for _, _, strips in row for s in strips)
    tap_top = y0 - deepest - TAP_GAP
    tap_bottom = tap_top - TAP_HEIGHT
    tap_y = (tap_top + tap_bottom) / 2
    implant_split = y0 - deepest - TAP_GAP / 2
    terminals, x = [], x0
    for kind, bulk, strips in row:
        if not strips:
            continue
        first = x

        # Draw the devices, one column apart
        for strip in strips:
            found, right = draw_strip(drawing, strip, x + PITCH, y0)
            terminals += found
            x = right
        last = x

        # Draw the tap and its column
        drawing.box("tap", first - 205, tap_bottom, last + 205, tap_top)
        for cut in spread(first - 205 + 120, last + 205 - 120, 170, 340):
            drawing.square("licon", cut, tap_y, 170)
        drawing.box("li", first - 205 + 35, tap_y - 85, last + 205 - 35, tap_y + 85)
        drawing.square("mcon", first, tap_y, 170)
        terminals.append((first, tap_y - 145, bulk))

        # Draw the implants and the well
        device_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
        drawing.box(device_implant, first - 330, implant_split, last + 330, y0 + 125)
        drawing.box(tap_implant, first - 330, tap_bottom - 125, last + 330, implant_split)
        if kind == "p":
            drawing.box("nwell", first - 505, tap_bottom - 300, last + 505, y0 + 300)
        x = last + SEGMENT_GAP
    bottom = tap_bottom - 300
    return terminals, x - SEGMENT_GAP, bottom


def pack_tracks(terminals, spine):
    """Channel tracks from the bottom: nets whose spans, spine included, leave a gap share one."""
    spans = {}
    for x, _, net in terminals:
        low, high = spans.get(net, (spine.get(net, x), spine.get(net, x)))
        spans[net] = (min(low, x), max(high, x))
    track_ends, tracks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        free = next((index for index, end in enumerate(track_ends) if end + 2 * PITCH <= low), len(track_ends))
        track_ends[free:free + 1] = [high]
        tracks[net] = free
    return tracks, len(track_ends)


def draw_slice(name, rows, ports):
    drawing = Drawing(name)

    # Find the nets of each row, and those that more than one row uses
    trial = Drawing("trial")
    found = [draw_row(trial, row, 0, 0) for row in reversed(rows)]
    rows_of = {}
    for index, (terminals, _, _) in enumerate(found):
        for net in dict.fromkeys(net for _, _, net in terminals):
            rows_of.setdefault(net, []).append(index)
    shared = [net for net in rows_of if len(rows_of[net]) > 1]

    # Give each shared net a met3 spine between columns, near the middle of its terminals
    right_edge = max(right for _, right, _ in found)
    spine, taken = {}, []
    for net in sorted(shared, key=lambda net: rows_of[net][0] - rows_of[net][-1]):
        xs = sorted(x for terminals, _, _ in found for x, _, other in terminals if other == net)
        middle = xs[len(xs) // 2]
        first, last = rows_of[net][0], rows_of[net][-1]
        places = sorted(range(PITCH // 2, right_edge + 20 * PITCH, PITCH), key=lambda x: abs(x - middle))
        x = next(x for x in places if all(abs(x - other) >= SPINE_PITCH or low > last or high < first
                                          for other, low, high in taken))
        taken.append((x, first, last))
        spine[net] = x

    # Draw the rows from the bottom up, the first row of the list on top, each with its channel
    y, placed = 0, []
    for row, (terminals, _, bottom) in zip(reversed(rows), found):
        y0 = y - bottom
        terminals, right, _ = draw_row(drawing, row, 0, y0)
        order, count = pack_tracks(terminals, spine)
        tracks = {net: y0 + TRACK_START + index * TRACK_PITCH for net, index in order.items()}
        placed.append((terminals, tracks, right))
        y = y0 + TRACK_START + count * TRACK_PITCH + ROW_GAP
    top = y - ROW_GAP

    # Bring every terminal up its column to its net's track
    for terminals, tracks, _ in placed:
        ends = {}
        for x, y_start, net in terminals:
            track = tracks[net]
            drawing.box("met1", x - 130, y_start, x + 130, track + 160)
            drawing.square("via1", x, track, 150)
            low, high = ends.get(net, (x, x))
            ends[net] = (min(low, x), max(high, x))
        for net, (low, high) in ends.items():
            track = tracks[net]
            if net in spine:
                low, high = min(low, spine[net] - 150), max(high, spine[net] + 150)
                drawing.square("via2", spine[net], track, 200)
            drawing.box("met2", low - 200, track - 150, high + 200, track + 150)

    # Draw the spines
    for net, x in spine.items():
        levels = [placed[index][1][net] for index in rows_of[net]]
        drawing.box("met3", x - 200, min(levels) - 300, x + 200, max(levels) + 300)

    # Label the ports on their first track
    for port in ports:
        if port not in rows_of:
            sys.exit(f"aurt_slice: port {port} is not drawn")
        index = rows_of[port][0]
        terminals, tracks, _ = placed[index]
        x = min(x for x, _, net in terminals if net == port)
        drawing.label(port, x, tracks[port])

    width = max([right_edge + 500, *(x + 200 for x in spine.values())])
    drawing.box("boundary", -1000, -1000, width + 1000, top + 1000)
    return drawing


PORTS = ("din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q rwl trip "
         "vdd_precharge vdd_sense vdd_write vdd_replica vdda vss").split()


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_slice.gds")
    rows = bit_rows() + replica_rows()
    drawing = draw_slice("aurt_slice", rows, PORTS)
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    box = drawing.cell.dbbox()
    devices = sum(len(s.nets) // 2 for row in rows for _, _, strips in row for s in strips)
    print(f"aurt_slice: {devices} devices in {len(rows)} rows, {box.width():.2f} x {box.height():.2f} um, wrote {target}")


if __name__ == "__main__":
    main()
