# AURT column slice layout

import math
import sys
from collections import namedtuple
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

# Strips, one a line: name kind net gate net [gate net ...] w l
# A line with more than one gate is a strip of devices that share their diffusion, and its
# w is that of one device. A single device wider than 2.5 um is drawn as fingers. Each strip
# is written in the order in which it is drawn, from left to right.
PRECHARGE = """
xpbl   p vdd pre_n bl   0.5  0.15
xpeq   p bl  pre_n blb  0.42 0.15
xpblb  p blb pre_n vdd  0.5  0.15
"""

# Columns 0 and 1, and 2 and 3, share their data-line diffusion
COLMUX = """
xn2:3   n bl3  cs3  dl  cs2  bl2   0.84 0.15
xn0:1   n bl1  cs1  dl  cs0  bl0   0.84 0.15
xnb0:1  n blb0 cs0  dlb cs1  blb1  0.84 0.15
xnb2:3  n blb2 cs2  dlb cs3  blb3  0.84 0.15
xp2:3   p bl3  csb3 dl  csb2 bl2   3.0  0.15
xp0:1   p bl1  csb1 dl  csb0 bl0   3.0  0.15
xpb0:1  p blb0 csb0 dlb csb1 blb1  3.0  0.15
xpb2:3  p blb2 csb2 dlb csb3 blb3  3.0  0.15
"""

WRITE = """
xgl_n       n vss  din  gl   wrn  vss   0.42 0.15
xwrn:dinn_n n wrn  wr   vss  din  dinn  0.42 0.15
xglb_n      n vss  dinn glb  wrn  vss   0.42 0.15
xpdl        n dl   gl   vss             1.0  0.15
xpdlb       n vss  glb  dlb             1.0  0.15
xgl_p       p vdd  din  xgl  wrn  gl    0.84 0.15
xwrn:dinn_p p wrn  wr   vdd  din  dinn  0.84 0.15
xglb_p      p vdd  dinn xglb wrn  glb   0.84 0.15
"""

# The latch core is drawn as a mirror image about its middle, sa on the left and sab on the
# right. The latch pair is common-centroid, A B B A, with a shorted dummy at each end; each
# of xna and xnab is two fingers of the strip's w. The tail is drawn as two fingers, one on
# each side of the pair.
SENSE = """
xba_n           n ra   sa    vss                           0.84 0.15
xtail.a         n vss  saed  tail                          2.0  0.15
xna:nab         n sa sab tail sa sab sa tail sab sa        1.5  0.3 dummies
xtail.b         n tail saed  vss                           2.0  0.15
xbab_n          n vss  sab   rab                           0.84 0.15
xiso            p dl   iso   sa                            3.0  0.15
xba_p           p ra   sa    vdd                           0.84 0.15
xpa             p vdd  sab   sa                            1.0  0.3
xpsa:pseq:psab  p vdd pre_n sa pre_n sab pre_n vdd         0.5  0.15
xpab            p sab  sa    vdd                           1.0  0.3
xbab_p          p vdd  sab   rab                           0.84 0.15
xisob           p dlb  iso   sab                           3.0  0.15
xpdl:pdeq:pdlb  p vdd pre_n dl pre_n dlb pre_n vdd         0.5  0.15
xrdn_n          n rdn  rd    vss                           0.42 0.15
xtg_n           n sae  rd    iso                           0.84 0.15
xrdn_p          p rdn  rd    vdd                           0.84 0.15
xtg_p           p sae  rdn   iso                           0.84 0.15
xiso_off        p iso  rd    vdd                           0.42 0.15
xsd1_n          n vss  sae   saedn                         0.42 0.15
xsd2_n          n saed saedn vss                           1.0  0.15
xsd1_p          p vdd  sae   saedn                         0.84 0.15
xsd2_p          p saed saedn vdd                           2.0  0.15
"""

SENSE_OUTPUT = """
xgr_n     n vss ra xgr sae resetn      0.84 0.15
xlq_n     n qi setn xlq qbi vss        0.84 0.15
xq_n      n q qbi vss                  0.65 0.15
xlqb_n    n vss qi xlqb resetn qbi     0.84 0.15
xgs_n     n setn sae xgs rab vss       0.84 0.15
xgr_p     p vdd ra resetn sae vdd      0.42 0.15
xlq_p     p vdd setn qi qbi vdd        0.84 0.15
xq_p      p q qbi vdd                  1.3  0.15
xlqb_p    p vdd resetn qbi qi vdd      0.84 0.15
xgs_p     p vdd sae setn rab vdd       0.42 0.15
"""

# Sense-amplifier input copy in its read state, drawn as the bit's latch core, and the trip
# inverter on the replica bitline
REPLICA_SENSE = """
xba_n           n vss  rsa   vss                           0.84 0.15
xtail.a         n vss  vss   rtail                         2.0  0.15
xna:nab         n rsa rsab rtail rsa rsab rsa rtail rsab rsa  1.5 0.3 dummies
xtail.b         n rtail vss  vss                           2.0  0.15
xbab_n          n vss  rsab  vss                           0.84 0.15
xiso            p rdl  vss   rsa                           3.0  0.15
xba_p           p vdd  rsa   vdd                           0.84 0.15
xpa             p vdd  rsab  rsa                           1.0  0.3
xpsa:pseq:psab  p vdd pre_n rsa pre_n rsab pre_n vdd       0.5  0.15
xpab            p rsab rsa   vdd                           1.0  0.3
xbab_p          p vdd  rsab  vdd                           0.84 0.15
xisob           p rdlb vss   rsab                          3.0  0.15
xpdl:pdeq:pdlb  p vdd pre_n rdl pre_n rdlb pre_n vdd       0.5  0.15
xtripp          p trip rbl   vdd                           2.5  0.15
xtripn          n trip rbl   vss                           4.0  0.15
"""

# Two replica cells, the bit cell's devices with the far node at vdda
# The pair shares its bitline contacts, as two mirrored cells of a column do.
REPLICA_PAIR = """
xpgl:b     n qa   rwla rbl  rwlb qb    0.42 0.4
xpgr:b     n vdda rwla rblb rwlb vdda  0.42 0.4
xpdl:pdr   n qa   vdda vss  qa   vdda  1.0  0.15
xpdl:pdr_b n qb   vdda vss  qb   vdda  1.0  0.15
xpul:pur   p qa   vdda vdda qa   vdda  0.42 0.3
xpul:pur_b p qb   vdda vdda qb   vdda  0.42 0.3
"""

# Nets drawn as mirror images of each other, whose spines stand at mirrored places
MIRRORED = [("dl", "dlb"), ("sense/ra", "sense/rab"), ("rdl", "rdlb"), ("write/gl", "write/glb")]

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
FULL_METAL = 1000      # wider diffusions keep metal1 over their whole length
METAL_REACH = 600      # metal1 into a narrower diffusion from its channel side
PAD_Y = 350            # gate contact beyond the diffusion
TAP_GAP = 400          # diffusion to tap
TAP_HEIGHT = 410
WELL_MARGIN = 300      # well beyond its tap
TRACK_START = 600      # first channel track beyond the diffusion
TRACK_PITCH = 500
SEGMENT_GAP = 5 * PITCH
BAND_GAP = 600
WELL_GAP = 1300        # between the n-wells of two facing halves
SPINE_PITCH = 800
SPINE_GAP = 300
COLUMN_CLEAR = 400     # met1 columns closer than this must not overlap


def grid(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return grid(um * 1000)


Terminal = namedtuple("Terminal", "x near far net tap", defaults=[False])


class Strip:
    def __init__(self, name, kind, nets, width, length):
        self.name, self.kind, self.nets, self.width, self.length = name, kind, nets, width, length


class Band:
    def __init__(self, name, lower, upper=(), plan=(), guard=(), below=(), above=()):
        self.name, self.lower, self.upper, self.plan, self.guard = name, list(lower), list(upper), list(plan), list(guard)
        self.below, self.above = list(below), list(above)

        # Keep a guarded band's halves on its axis; shift another's upper half if its columns need it
        self.shift = 0 if guard else None


def read_table(table, prefix, nets):
    """Strips of one block by name, with its nets renamed; unnamed inner nets get the prefix."""
    strips = {}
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
            strips[name] = [dummy, strip, dummy]
        else:
            strips[name] = [strip]
    return strips


def pick(strips, names):
    """Strips by name, a name after ~ mirrored."""
    picked = []
    for name in names.split():
        if name.startswith("~"):
            picked += [Strip(s.name, s.kind, s.nets[::-1], s.width, s.length) for s in reversed(strips[name[1:]])]
        else:
            picked += strips[name]
    return picked


def segment(kind, bulk, strips, names):
    return kind, bulk, pick(strips, names)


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


def bit_bands():
    bands = []
    supply = SUPPLY["sense"]
    nets = {"dl": "dl", "dlb": "dlb", "sae": "sae", "pre_n": "pre_n", "rd": "rd", "q": "q", "vdd": supply, "vss": "vss"}
    sense = read_table(SENSE, "sense/", nets) | read_table(SENSE_OUTPUT, "sense/", nets)

    # Place the four precharges, true bitlines left and complements right
    columns = [precharge(column, f"bl{column}", f"blb{column}", SUPPLY["precharge"]) for column in range(4)]
    lower = [s for column in (3, 2, 1, 0) for s in columns[column]["xpbl"]]
    lower += [s for column in (0, 1, 2, 3) for s in columns[column]["xpblb"]]
    upper = [s for column in (3, 2, 1, 0) for s in columns[column]["xpeq"]]
    bands.append(Band("precharge", [("p", SUPPLY["precharge"], lower)], [("p", SUPPLY["precharge"], upper)]))

    # Place the write driver
    drive = write("write/", "din", "wr", "dl", "dlb", SUPPLY["write"])
    bands.append(Band("write", [segment("n", "vss", drive, "xgl_n xwrn:dinn_n xglb_n")],
                      [segment("p", SUPPLY["write"], drive, "xgl_p xwrn:dinn_p xglb_p")]))

    # Place the mux, the write pull-downs and the data-line precharge, dl left and dlb right
    mux = colmux("mux/", {"bl": [f"bl{c}" for c in range(4)], "blb": [f"blb{c}" for c in range(4)],
                          "cs": [f"cs{c}" for c in range(4)], "csb": [f"csb{c}" for c in range(4)],
                          "dl": ["dl"], "dlb": ["dlb"]}, SUPPLY["precharge"])
    lower = pick(mux, "xn2:3 xn0:1") + pick(drive, "xpdl xpdlb") + pick(mux, "xnb0:1 xnb2:3")
    bands.append(Band("mux", [("n", "vss", lower)],
                      [segment("p", SUPPLY["precharge"], mux, "xp2:3 xp0:1"), segment("p", supply, sense, "xpdl:pdeq:pdlb"),
                       segment("p", SUPPLY["precharge"], mux, "xpb0:1 xpb2:3")],
                      below=["vss", "write/gl write/glb", "cs0", "cs1", "cs2", "cs3"],
                      above=[SUPPLY["precharge"], supply, "pre_n", "csb0", "csb1", "csb2", "csb3"]))

    # Place the isolation gate's drive over the latch core
    bands.append(Band("isolation", [segment("n", "vss", sense, "xrdn_n xtg_n")], [segment("p", supply, sense, "xrdn_p xtg_p xiso_off")]))

    # Place the latch core, its latch nodes in one band
    bands.append(Band("latch", [segment("n", "vss", sense, "xba_n xtail.a xna:nab xtail.b xbab_n")],
                      [segment("p", supply, sense, "xiso xba_p xpa xpsa:pseq:psab xpab xbab_p xisob")],
                      plan=["vss", "sense/sa", "sense/sab", "vss", "sense/ra sense/rab"],
                      below=["vss", "sense/tail", "sense/saed"], above=["sense/iso", "dl dlb", "pre_n", "vdd_sense"],
                      guard=["sense/sa", "sense/sab"]))

    # Place the tail delay under the latch core
    bands.append(Band("delay", [segment("n", "vss", sense, "xsd1_n xsd2_n")], [segment("p", supply, sense, "xsd1_p xsd2_p")]))

    # Place the set and reset gates, the output latch and the q driver
    bands.append(Band("output", [segment("n", "vss", sense, "xgr_n xlq_n xq_n xlqb_n xgs_n")],
                      [segment("p", supply, sense, "xgr_p xlq_p xq_p xlqb_p xgs_p")]))
    return bands


def replica_bands():
    bands = []
    supply = SUPPLY["replica"]
    nets = {"rbl": "rbl", "rdl": "rdl", "rdlb": "rdlb", "pre_n": "pre_n", "trip": "trip", "vdd": supply, "vss": "vss"}
    sense = read_table(REPLICA_SENSE, "rsense/", nets)

    # Place the replica cells, two mirrored pairs to a band with their bitline contacts in the middle, and the
    # trip inverter between the contacts of the pairs next to the mux copy
    for band in range(4):
        left, right = replica_pair(2 * band), replica_pair(2 * band + 1)
        trip = band == 3
        lower = pick(left, "xpdl:pdr xpdl:pdr_b xpgr:b xpgl:b") + (pick(sense, "xtripn") if trip else [])
        lower += pick(right, "~xpgl:b ~xpgr:b ~xpdl:pdr_b ~xpdl:pdr")
        upper = [("p", SUPPLY["cells"], pick(left, "xpul:pur xpul:pur_b"))]
        upper += [segment("p", supply, sense, "xtripp")] if trip else []
        upper += [("p", SUPPLY["cells"], pick(right, "~xpul:pur_b ~xpul:pur"))]
        bands.append(Band(f"cells{band}", [("n", "vss", lower)], upper))

    # Place the precharge, the mux copy, the idle write driver's pull-downs and the data-line precharge
    column = precharge("r", "rbl", "rblb", supply)
    mux = colmux("rmux/", {"bl": ["rbl", supply, supply, supply], "blb": ["rblb", supply, supply, supply],
                           "cs": [supply, "vss", "vss", "vss"], "csb": ["vss", supply, supply, supply],
                           "dl": ["rdl"], "dlb": ["rdlb"]}, supply)
    drive = write("rwrite/", "vss", "vss", "rdl", "rdlb", supply)
    lower = pick(mux, "xn2:3 xn0:1") + pick(drive, "xpdl xpdlb") + pick(mux, "xnb0:1 xnb2:3")
    upper = pick(mux, "xp2:3 xp0:1") + pick(column, "xpbl xpeq") + pick(sense, "xpdl:pdeq:pdlb") + pick(column, "xpblb")
    upper += pick(mux, "xpb0:1 xpb2:3")
    bands.append(Band("replica mux", [("n", "vss", lower)], [("p", supply, upper)]))

    # Place the sense-amplifier copy as the bit's latch core
    bands.append(Band("replica latch", [segment("n", "vss", sense, "xba_n xtail.a xna:nab xtail.b xbab_n")],
                      [segment("p", supply, sense, "xiso xba_p xpa xpsa:pseq:psab xpab xbab_p xisob")],
                      plan=["vss", "rsense/rsa", "rsense/rsab", "vss"],
                      below=["vss", "rsense/rtail"], above=[supply, "vss", "rdl rdlb", "pre_n"],
                      guard=["rsense/rsa", "rsense/rsab"]))

    # Place the idle write driver
    bands.append(Band("replica write", [segment("n", "vss", drive, "xgl_n xwrn:dinn_n xglb_n")],
                      [segment("p", supply, drive, "xgl_p xwrn:dinn_p xglb_p")]))
    return bands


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


class Face:
    """Draws one half of a band, with depth measured from its diffusion edge toward the channel."""

    def __init__(self, drawing, edge, sign):
        self.drawing, self.edge, self.sign = drawing, edge, sign

    def y(self, depth):
        return self.edge + self.sign * depth

    def box(self, layer, left, near, right, far):
        self.drawing.box(layer, left, self.y(near), right, self.y(far))

    def square(self, layer, x, depth, size):
        self.drawing.square(layer, x, self.y(depth), size)


def spread(low, high, size, pitch):
    """Centres of as many cuts of a size as fit between low and high at a pitch."""
    count = max(1, int((high - low - size) // pitch) + 1)
    used = (count - 1) * pitch
    return [grid((low + high - used) / 2 + index * pitch) for index in range(count)]


def draw_strip(face, strip, x0, bulk, tap_depth):
    """One strip of devices; returns its routed terminals as (x, near, far, net) and its last column.

    Near and far are the depths of the contacts' ends nearest the channel and farthest from it."""
    width, half = strip.width, strip.length / 2

    # Space the columns wider for a long gate, to keep its contacts off the channel
    step = max(PITCH, 10 * math.ceil((half + 55 + 85) / 10))
    right = x0 + (len(strip.nets) - 1) * step
    face.box("diff", x0 - DIFF_END, -width, right + DIFF_END, 0)
    terminals = []
    for index, net in enumerate(strip.nets):
        x = x0 + index * step
        if index % 2 == 0:
            # Contact a source or drain
            for depth in spread(-width + 60, -60, 170, 340):
                face.square("licon", x, depth, 170)
            if net == bulk:
                face.box("li", x - 85, tap_depth, x + 85, 45)
                continue
            face.box("li", x - 85, -width - 45, x + 85, 45)
            mcons = spread(-width - 45 if width > FULL_METAL else max(-width - 45, -METAL_REACH), 45, 170, 360)
            for depth in mcons:
                face.square("mcon", x, depth, 170)
            terminals.append(Terminal(x, mcons[-1] + 145, mcons[0] - 145, net))
        else:
            # Draw and contact a gate
            pad = max(135, half)
            face.box("poly", x - half, -width - 130, x + half, PAD_Y)
            face.box("poly", x - pad, PAD_Y - 165, x + pad, PAD_Y + 165)
            face.square("licon", x, PAD_Y, 170)
            face.square("npc", x, PAD_Y, 370)
            if net == bulk:
                face.box("li", x - 85, tap_depth, x + 85, PAD_Y + 200)
                continue
            face.box("li", x - 85, PAD_Y - 200, x + 85, PAD_Y + 200)
            face.square("mcon", x, PAD_Y, 170)
            terminals.append(Terminal(x, PAD_Y + 145, PAD_Y - 145, net))
    return terminals, right


def half_depth(segments):
    return max((s.width for _, _, strips in segments for s in strips), default=0)


def draw_half(drawing, segments, x0, edge, sign):
    """One half of a band, its diffusion edges at edge; returns its terminals as (x, near, far, net) and its right column."""
    face = Face(drawing, edge, sign)
    deepest = half_depth(segments)
    tap_near = -deepest - TAP_GAP
    tap_far = tap_near - TAP_HEIGHT
    tap_depth = (tap_near + tap_far) / 2
    implant_split = -deepest - TAP_GAP / 2
    terminals, x = [], x0
    for kind, bulk, strips in segments:
        first = x

        # Draw the devices, one column apart, and tie those on the bulk net to the tap in li
        for strip in strips:
            found, right = draw_strip(face, strip, x + PITCH, bulk, tap_depth)
            terminals += found
            x = right
        last = x

        # Draw the tap and its column
        face.box("tap", first - 205, tap_far, last + 205, tap_near)
        for cut in spread(first - 205 + 120, last + 205 - 120, 170, 340):
            face.square("licon", cut, tap_depth, 170)
        face.box("li", first - 205 + 35, tap_depth - 85, last + 205 - 35, tap_depth + 85)
        face.square("mcon", first, tap_depth, 170)
        terminals.append(Terminal(first, tap_depth + 145, tap_depth - 145, bulk, True))

        # Draw the implants and the well
        device_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
        face.box(device_implant, first - 330, implant_split, last + 330, 125)
        face.box(tap_implant, first - 330, tap_far - 125, last + 330, implant_split)
        if kind == "p":
            face.box("nwell", first - 505, tap_far - WELL_MARGIN, last + 505, WELL_MARGIN)
        x = last + SEGMENT_GAP
    terminals = [t._replace(near=face.y(t.near), far=face.y(t.far)) for t in terminals]
    return terminals, x - SEGMENT_GAP


def outer_depth(segments, index):
    """Depth of a half's outer track, beyond its tap."""
    return -(half_depth(segments) + TAP_GAP + TAP_HEIGHT / 2 + (index + 1) * TRACK_PITCH)


def half_height(segments, outer=()):
    """From the diffusion edge to the far edge of the well, the implant or the outer tracks."""
    if not segments:
        return 0
    return max(half_depth(segments) + TAP_GAP + TAP_HEIGHT + WELL_MARGIN, -outer_depth(segments, len(outer) - 1) + 150 if outer else 0)


def has_well(segments):
    return any(kind == "p" for kind, _, _ in segments)


def centred(segments):
    """Start of a half whose columns centre on x = 0, on the column grid."""
    trial = Drawing("trial")
    _, right = draw_half(trial, segments, 0, 0, 1)
    return -PITCH * round((right + PITCH) / 2 / PITCH)


class CycleError(Exception):
    pass


def assign_tracks(band, lower, upper, spine, beyond=((), ())):
    """Channel tracks from the bottom: the band's plan first, then nets packed by left edge.

    Beyond holds the columns of each half that leave the band past its tap. Returns each net's
    tracks, bottom first, with the span of each, and the number of tracks."""
    spans = {}
    for x, _, _, net, _ in lower + upper:
        low, high = spans.get(net, (spine.get(net, x), spine.get(net, x)))
        spans[net] = (min(low, x), max(high, x))

    # Find the columns that face each other: the lower one's track must be below the upper one's
    below = {(a.net, b.net) for a in lower for b in upper if a.net != b.net and abs(a.x - b.x) < COLUMN_CLEAR}

    # Run a net that the plan lists more than once under the whole of the guarded nets, as a shield
    guarded = [spans[net] for net in band.guard if net in spans]
    planned = [net for names in band.plan for net in names.split() if net in spans]
    tracks, order = {}, []
    for index, names in enumerate(band.plan):
        row = []
        for net in names.split():
            if net in spans:
                low, high = spans[net]
                if planned.count(net) > 1 and guarded:
                    low, high = min([low] + [g[0] for g in guarded]), max([high] + [g[1] for g in guarded])
                tracks.setdefault(net, []).append((index, (low, high)))
                row.append(net)
        order.append(row)
    free = [net for net in sorted(spans, key=lambda net: spans[net]) if net not in tracks]
    while free:
        index, end, placed = len(order), None, []
        for net in free:
            low, high = spans[net]
            if end is not None and low < end + PITCH:
                continue
            if any(a not in tracks and a != net for a, b in below if b == net):
                continue
            if any(b in placed for a, b in below if a == net) or any(a in placed for a, b in below if b == net):
                continue
            tracks[net] = [(index, spans[net])]
            placed.append(net)
            end = high
        if not placed:
            raise CycleError(f"aurt_slice: band {band.name} has a cycle of facing columns among {' '.join(free)}")
        order.append(placed)
        free = [net for net in free if net not in placed]

    # Check the plan: nets on one track apart, and facing columns in order
    for index, names in enumerate(order):
        ends = sorted(span for net in names for track, span in tracks[net] if track == index)
        for (_, high), (low, _) in zip(ends, ends[1:]):
            if low < high + PITCH:
                sys.exit(f"aurt_slice: band {band.name} has overlapping nets on track {index}: "
                         + " ".join(f"{net} {spans[net]}" for net in names))
    for a, b in below:
        if max(tracks[a])[0] >= min(tracks[b])[0]:
            sys.exit(f"aurt_slice: band {band.name} needs {a} below {b}")

    # Keep a column off the end of one that faces it and is routed beyond the other half's tap
    count = len(order)
    if any(abs(t.x - other) < COLUMN_CLEAR and max(tracks[t.net])[0] == count - 1 for t in lower for other in beyond[1]):
        count += 1
    if any(abs(t.x - other) < COLUMN_CLEAR and min(tracks[t.net])[0] == 0 for t in upper for other in beyond[0]):
        tracks = {net: [(track + 1, span) for track, span in found] for net, found in tracks.items()}
        count += 1
    return tracks, count


def place_spines(bands, found, rows_of, shared, reach=None):
    """A met3 spine for each shared net, between columns, near the middle of its terminals.

    Two spines may share a place if the one's bands lie wholly above the other's, or, given the
    height that each spine spanned in a trial, if the one ends well above the other's top."""
    right_edge = max(t.x for lower, upper in found for t in lower + upper)
    left_edge = min(t.x for lower, upper in found for t in lower + upper)

    # Keep other spines off the latch-node columns of a guarded band
    kept = []
    for index, band in enumerate(bands):
        lower, upper = found[index]
        xs = [t.x for t in lower + upper if t.net in band.guard]
        if xs:
            kept.append((index, min(xs) - PITCH, max(xs) + PITCH))

    def crosses(net, index):
        """Whether the net's spine reaches the channel of a band, rather than a track beyond one tap from that side."""
        band, others = bands[index], [other for other in rows_of[net] if other != index]
        if net in band.guard or net in " ".join(band.plan).split():
            return net not in band.guard
        if net in " ".join(band.above).split() and all(other < index for other in others):
            return False
        if net in " ".join(band.below).split() and all(other > index for other in others):
            return False
        return rows_of[net][0] <= index <= rows_of[net][-1]

    def apart(net, other):
        if reach:
            return reach[net][0] > reach[other][1] + SPINE_GAP or reach[other][0] > reach[net][1] + SPINE_GAP
        return rows_of[net][0] > rows_of[other][-1] or rows_of[other][0] > rows_of[net][-1]

    def clear(net, x):
        if any(abs(x - place) < SPINE_PITCH and not apart(net, other) for other, place in spine.items()):
            return False
        return not any(low < x < high and crosses(net, index) for index, low, high in kept)

    def middle(net):
        xs = sorted(t.x for index in rows_of[net] for t in found[index][0] + found[index][1] if t.net == net)
        return xs[len(xs) // 2]

    # Place the spines of a mirrored pair of nets at mirrored places
    partner = {a: b for a, b in MIRRORED if a in shared and b in shared}
    spine = {}
    places = range(left_edge - 20 * PITCH + PITCH // 2, right_edge + 20 * PITCH, PITCH)
    for net in sorted(shared, key=lambda net: rows_of[net][0] - rows_of[net][-1]):
        if net in spine:
            continue
        if net in partner:
            other = partner[net]
            centre = (middle(net) - middle(other)) / 2
            x = next(x for x in sorted(places, key=lambda x: abs(x - centre))
                     if abs(2 * x) >= SPINE_PITCH and clear(net, x) and clear(other, -x))
            spine[net], spine[other] = x, -x
            continue
        spine[net] = next(x for x in sorted(places, key=lambda x: abs(x - middle(net))) if clear(net, x))
    return spine


def spine_reach(placed, rows_of, spine):
    """The height that each spine spans, from its lowest via to its highest."""
    reach = {}
    for net in spine:
        levels = [track for index in rows_of[net] for track, _, _ in placed[index][3][net]]
        reach[net] = (min(levels) - 300, max(levels) + 300)
    return reach


def overlapping(spine, reach):
    return [(a, b) for a in spine for b in spine if a < b and abs(spine[a] - spine[b]) < SPINE_PITCH
            and not (reach[a][0] > reach[b][1] + SPINE_GAP or reach[b][0] > reach[a][1] + SPINE_GAP)]


def outer_tracks(band, names, terminals, spine, place):
    """Tracks beyond a half's tap for the nets that the plan names, one entry a track from the tap outward."""
    tracks = {}
    for index, entry in enumerate(names):
        ends = []
        for net in entry.split():
            xs = [t.x for t in terminals if t.net == net] + ([spine[net]] if net in spine else [])
            if xs:
                tracks[net] = [(place(index), (min(xs), max(xs)))]
                ends.append((min(xs), max(xs)))
        ends.sort()
        for (_, high), (low, _) in zip(ends, ends[1:]):
            if low < high + PITCH:
                sys.exit(f"aurt_slice: band {band.name} has overlapping nets on outer track {entry}")
    return tracks


def stack(drawing, bands, starts, found, spine):
    """Draws the bands from the bottom up, the first of the list on top, each with its channel between its halves."""
    y, placed, above = 0, [None] * len(bands), None
    for index in reversed(range(len(bands))):
        band = bands[index]
        lower_start, upper_start = starts[index]
        if above is not None:
            y += WELL_GAP if above and has_well(band.lower) else BAND_GAP
        edge = y + half_height(band.lower, band.below)
        lower, _ = draw_half(drawing, band.lower, lower_start, edge, 1)
        trial_upper = found[index][1]
        order, count = assign_tracks(band, *inner(band, lower, trial_upper), spine, outward(band, lower, trial_upper))
        tracks = {net: [(edge + TRACK_START + track * TRACK_PITCH, span, "main") for track, span in found_tracks]
                  for net, found_tracks in order.items()}
        upper_edge = edge + 2 * TRACK_START + max(count - 1, 1) * TRACK_PITCH
        if band.upper and has_well(band.upper) and has_well(band.lower):
            upper_edge = max(upper_edge, edge + 2 * WELL_MARGIN + 1300)
        upper, _ = draw_half(drawing, band.upper, upper_start, upper_edge, -1) if band.upper else ([], 0)
        for side, outer in enumerate((outer_tracks(band, band.below, lower, spine, lambda track: edge + outer_depth(band.lower, track)),
                                      outer_tracks(band, band.above, upper, spine, lambda track: upper_edge - outer_depth(band.upper, track)))):
            for net, found_tracks in outer.items():
                tracks[net] = [(track, span, side) for track, span in found_tracks] + tracks.get(net, [])
        placed[index] = (band, lower, upper, tracks)
        if band.upper:
            y = upper_edge + half_height(band.upper, band.above)
        else:
            y = edge + TRACK_START + count * TRACK_PITCH
        above = has_well(band.upper) if band.upper else False
    return placed


def draw_slice(name, bands, ports):
    drawing = Drawing(name)

    # Find the nets of each band, and those that more than one band uses
    trial = Drawing("trial")
    starts, found = [], []
    for band in bands:
        lower_start = centred(band.lower)
        lower, _ = draw_half(trial, band.lower, lower_start, 0, 1)
        if not band.upper:
            starts.append((lower_start, 0))
            found.append((lower, []))
            continue

        # Shift the upper half by whole columns until no two facing columns need each other's track below
        tried = []
        for shift in [band.shift] if band.shift is not None else [0, 1, -1, 2, -2, 3, -3, 4, -4]:
            upper_start = centred(band.upper) + shift * PITCH
            upper, _ = draw_half(trial, band.upper, upper_start, 0, -1)
            try:
                _, count = assign_tracks(band, *inner(band, lower, upper), {}, outward(band, lower, upper))
            except CycleError as error:
                problem = error
                continue
            tried.append((count, abs(shift), upper_start, upper))
        if not tried:
            sys.exit(str(problem))
        _, _, upper_start, upper = min(tried, key=lambda item: item[:2])
        starts.append((lower_start, upper_start))
        found.append((lower, upper))
    rows_of = {}
    for index, (lower, upper) in enumerate(found):
        for net in dict.fromkeys(t.net for t in lower + upper):
            rows_of.setdefault(net, []).append(index)
    shared = [net for net in rows_of if len(rows_of[net]) > 1]
    spine = place_spines(bands, found, rows_of, shared)

    # Bring the spines together where their heights allow, as long as a trial leaves none overlapping
    for _ in range(4):
        reach = spine_reach(stack(Drawing("trial"), bands, starts, found, spine), rows_of, spine)
        closer = place_spines(bands, found, rows_of, shared, reach)
        if closer == spine:
            break
        if not overlapping(closer, spine_reach(stack(Drawing("trial"), bands, starts, found, closer), rows_of, closer)):
            spine = closer
    placed = stack(drawing, bands, starts, found, spine)
    if overlapping(spine, spine_reach(placed, rows_of, spine)):
        sys.exit("aurt_slice: two spines overlap")

    # Bring every terminal along its column to its net's tracks
    for band, lower, upper, tracks in placed:
        for side, terminals in enumerate((lower, upper)):
            for t in terminals:
                reached = route(band, side, t)
                levels = [track for track, _, where in tracks[t.net] if where == "main" and "main" in reached or where == side and "outer" in reached]
                ends = [t.near, t.far] + [level + 160 for level in levels] + [level - 160 for level in levels]
                drawing.box("met1", t.x - 130, min(ends), t.x + 130, max(ends))
                for track in levels:
                    drawing.square("via1", t.x, track, 150)
        for net, found_tracks in tracks.items():
            for track, (low, high), _ in found_tracks:
                drawing.box("met2", low - 200, track - 150, high + 200, track + 150)
                if net in spine:
                    drawing.square("via2", spine[net], track, 200)

    # Draw the spines
    for net, x in spine.items():
        levels = [track for index in rows_of[net] for track, _, _ in placed[index][3][net]]
        drawing.box("met3", x - 200, min(levels) - 300, x + 200, max(levels) + 300)

    # Label the ports on their first track
    for port in ports:
        if port not in rows_of:
            sys.exit(f"aurt_slice: port {port} is not drawn")
        _, lower, upper, tracks = placed[rows_of[port][0]]
        x = min(t.x for t in lower + upper if t.net == port)
        drawing.label(port, x, tracks[port][0][0])

    box = drawing.cell.bbox()
    drawing.box("boundary", box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000)
    return drawing


def route(band, side, terminal):
    """Where a terminal of one half goes: to the channel, beyond its tap, or both.

    A net that the plan places both in the channel and beyond a tap reaches the channel through
    that tap's column only."""
    outer = " ".join(band.above if side else band.below).split()
    if terminal.net not in outer:
        return {"main"}
    if terminal.tap and terminal.net in " ".join(band.plan).split():
        return {"main", "outer"}
    return {"outer"}


def inner(band, lower, upper):
    """The terminals of each half that its band's channel serves."""
    return [t for t in lower if "main" in route(band, 0, t)], [t for t in upper if "main" in route(band, 1, t)]


def outward(band, lower, upper):
    """The columns of each half that go past its tap."""
    return [t.x for t in lower if "outer" in route(band, 0, t)], [t.x for t in upper if "outer" in route(band, 1, t)]


PORTS = ("din wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q rwl trip "
         "vdd_precharge vdd_sense vdd_write vdd_replica vdda vss").split()


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_slice.gds")
    bands = bit_bands() + replica_bands()
    drawing = draw_slice("aurt_slice", bands, PORTS)
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    box = drawing.cell.dbbox()
    devices = sum(len(s.nets) // 2 for band in bands for _, _, strips in band.lower + band.upper for s in strips)
    print(f"aurt_slice: {devices} devices in {len(bands)} bands, {box.width():.2f} x {box.height():.2f} um, wrote {target}")


if __name__ == "__main__":
    main()
