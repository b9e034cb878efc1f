# AURT periphery drawing primitives

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
    "boundary": (235, 4),
}

# Rules, nm
CUT = 170              # licon and mcon
CUT_SPACE = 170
CUT_GATE = 55          # diffusion contact to gate
DIFF_SIDE = 40         # diffusion beyond a contact, sideways
CHANNEL_SIDE = 95      # diffusion beyond the last contact toward the gate contacts, for li spacing
FAR_JOIN = 300         # li joins and metal1 bars past the far side of the diffusion
DIFF_END = 145         # diffusion beyond an end contact's centre
POLY_SPACE = 210
GATE_OVER = 130        # poly beyond diffusion
PAD_NEAR = 320         # gate contact centre beyond its diffusion edge
PAD_FAR = PAD_NEAR + 540
PAD_X = 135            # half widths of the poly around a gate contact
PAD_Y = 165
NPC_OVER = 100
NPC_SPACE = 270
LI_HALF = 85
LI_OVER = 80           # li beyond a licon along the li
M1_HALF = 130          # metal1 pads at a cut are 0.26 um wide
M1_OVER = 160          # metal1 beyond a via1 or mcon centre along the column
COLUMN_HALF = 70       # metal1 columns are 0.14 um wide between their cuts
M2_HALF = 130          # metal2 pads at a via are 0.26 um tall
TRACK_HALF = 70        # metal2 tracks are 0.14 um tall between their vias
M2_OVER = 160
M3_HALF = 165
M3_OVER = 165
TRACK_PITCH = 460
TAP_GAP = 400          # diffusion to tap
TAP_HEIGHT = 410
WELL_OVER = 300        # nwell beyond diffusion or tap
IMPLANT_OVER = 125
TAP_INSET = 200        # a tap's ends inside its band's: an n-tap within the well, a p-tap within its psdm by
                       # more than the kit's 0.125 um and 0.4 um from the abutted cell's tap, over the 0.27 um spacing

SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "mcon": 190, "via1": 170, "via2": 200,
         "via3": 200}


def grid(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return grid(um * 1000)


def contact_pitch(length):
    return length + 2 * CUT_GATE + CUT


class Drawing:
    """One cell, with every routing shape kept by net for the spacing check."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        self.nets = {}
        self.landings = {}
        self.far_points = {}

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.Box(grid(min(left, right)), grid(min(bottom, top)), grid(max(left, right)), grid(max(bottom, top)))
        self.cell.shapes(self.layers[layer]).insert(shape)
        if net is not None and layer in SPACE:
            self.nets.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape)

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, text, x, y, half=100):
        self.cell.shapes(self.layers[layer + "_label"]).insert(db.Text(text, db.Trans(db.Point(grid(x), grid(y)))))
        self.box(layer + "_pin", x - half, y - half, x + half, y + half)

    # Cuts with their landing metal
    def mcon(self, net, x, y):
        self.square("mcon", x, y, CUT, net)
        self.box("li", x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF, net)
        self.box("met1", x - M1_HALF, y - 145, x + M1_HALF, y + 145, net)

    def via1(self, net, x, y):
        self.square("via1", x, y, 150, net)
        self.box("met1", x - M1_HALF, y - M1_OVER, x + M1_HALF, y + M1_OVER, net)
        self.box("met2", x - M2_OVER, y - M2_HALF, x + M2_OVER, y + M2_HALF, net)

    def via2(self, net, x, y):
        self.square("via2", x, y, 200, net)
        self.box("met2", x - 185, y - 140, x + 185, y + 140, net)
        self.box("met3", x - M3_HALF, y - M3_HALF, x + M3_HALF, y + M3_HALF, net)

    def via3(self, net, x, y):
        """A via3 on a metal3 pad large enough for the area rule."""
        self.square("via3", x, y, 200, net)
        self.box("met3", x - 180, y - 350, x + 180, y + 350, net)
        self.box("met4", x - 165, y - 165, x + 165, y + 165, net)

    def column(self, net, x, y0, y1):
        self.box("met1", x - COLUMN_HALF, min(y0, y1), x + COLUMN_HALF, max(y0, y1), net)

    def track(self, net, y, x0, x1):
        self.box("met2", min(x0, x1) - M2_OVER, y - TRACK_HALF, max(x0, x1) + M2_OVER, y + TRACK_HALF, net)

    def spine(self, net, x, y0, y1, layer="met3"):
        self.box(layer, x - M3_HALF, min(y0, y1) - M3_OVER, x + M3_HALF, max(y0, y1) + M3_OVER, net)

    def li(self, net, x0, y0, x1, y1):
        """An li path of minimum width between two points, horizontal then vertical."""
        self.box("li", min(x0, x1) - LI_HALF, y0 - LI_HALF, max(x0, x1) + LI_HALF, y0 + LI_HALF, net)
        self.box("li", x1 - LI_HALF, min(y0, y1) - LI_HALF, x1 + LI_HALF, max(y0, y1) + LI_HALF, net)

    def poly_contact(self, net, x, y, npc=True):
        """A licon on poly with its pad and li, and its npc unless the caller draws a shared one."""
        self.box("poly", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)
        self.square("licon", x, y, CUT)
        if npc:
            self.square("npc", x, y, CUT + 2 * NPC_OVER)
        self.box("li", x - LI_HALF, y - LI_HALF - LI_OVER, x + LI_HALF, y + LI_HALF + LI_OVER, net)


def spread(low, high, size, pitch):
    """Centres of as many cuts of a size as fit between low and high at a pitch."""
    count = max(1, int((high - low - size) // pitch) + 1)
    used = (count - 1) * pitch
    return [grid((low + high - used) / 2 + index * pitch) for index in range(count)]


class Strip:
    """A row of devices with vertical gates on one diffusion.

    terms alternates contact and gate nets, contacts at both ends. route gives each term its
    connection:
      t    to the tap, past the far side of the diffusion
      c C  a column at the term (a gate's pad near or far from the diffusion)
      l r  a contact's column half a gate pitch to the left or right, joined in li
      b B  a gate joined to the strip's bar, near or far, whose pads stand at bar_pads
      u    a contact joined to the strip's other u contacts in li past the far side
      d    a contact brought past the far side in li to an mcon, for a metal1 bar there
      k    an mcon on the contact for a metal1 line drawn over it (a bitline)
      K U  k or c, and joined as u
      x    a contact joined in li to an mcon at jogs[index], under a metal1 line
      -    nothing past the contact or gate
    widths gives one width, or one a gate; xs may place the terms where a wider device
    next to a narrower one needs more room than the contacted pitch."""

    def __init__(self, name, kind, terms, route, width, length, x=0, xs=None, bar_pads=(), near_pads=(), jogs=None):
        self.name, self.kind, self.length = name, kind, length
        self.terms, self.route = terms.split(), route.replace(" ", "")
        count = len(self.terms) // 2
        self.widths = list(width) if isinstance(width, (list, tuple)) else [width] * count
        self.x, self.given = x, xs
        self.bar_pads, self.near_pads, self.jogs = list(bar_pads), list(near_pads), dict(jogs or {})
        assert len(self.terms) % 2 == 1 and len(self.route) == len(self.terms) and len(self.widths) == count, name

    def xs(self):
        if self.given:
            return [self.x + value for value in self.given]
        pitch = contact_pitch(self.length)
        return [self.x + index * pitch // 2 for index in range(len(self.terms))]

    def left(self):
        return self.xs()[0] - DIFF_END

    def right(self):
        return self.xs()[-1] + DIFF_END

    def deepest(self):
        return max(self.widths)


def draw_strip(drawing, strip, edge, facing, tap_y=None, depth=None):
    """Draw a strip whose channel-side diffusion edge is at edge, the channel toward facing (+1 up).

    Returns the attach points of its routed terms as (net, x, y, where), where is "channel" for
    a column into the channel and "far" for an mcon past the far side."""
    sign = facing
    half = strip.length / 2
    xs = strip.xs()
    attach = []

    # Draw the diffusion, a wider gate's reaching 0.25 um past its poly
    for index, width in enumerate(strip.widths):
        gate = xs[2 * index + 1]
        low = xs[2 * index] - (DIFF_END if index == 0 else 0)
        high = xs[2 * index + 2] + (DIFF_END if index == len(strip.widths) - 1 else 0)
        if index > 0 and width > strip.widths[index - 1]:
            low = min(low, gate - half - 250)
        if index < len(strip.widths) - 1 and width > strip.widths[index + 1]:
            high = max(high, gate + half + 250)
        drawing.box("diff", low, edge, high, edge - sign * width)

    joined, barred = [], []
    u_far = edge - sign * ((depth or max(strip.widths)) + FAR_JOIN)
    for index, (x, net, route) in enumerate(zip(xs, strip.terms, strip.route)):
        if index % 2 == 0:
            # Contact the diffusion within the narrower of its neighbours
            near_widths = [strip.widths[k] for k in (index // 2 - 1, index // 2) if 0 <= k < len(strip.widths)]
            width = min(near_widths)
            far = edge - sign * width
            inner = edge - sign * CHANNEL_SIDE
            outer = far + sign * DIFF_SIDE
            cuts = spread(min(inner, outer), max(inner, outer), CUT, CUT + CUT_SPACE)
            for y in cuts:
                drawing.square("licon", x, y, CUT)
            low, high = cuts[0] - LI_HALF - LI_OVER, cuts[-1] + LI_HALF + LI_OVER
            drawing.box("li", x - LI_HALF, low, x + LI_HALF, high, net)
            channel_cut = max(cuts, key=lambda y: sign * y)
            if route == "t":
                drawing.box("li", x - LI_HALF, channel_cut, x + LI_HALF, tap_y, net)
            elif route in "lr":
                column = x + (-1 if route == "l" else 1) * contact_pitch(150) // 2
                drawing.box("li", min(x, column) - LI_HALF, low, max(x, column) + LI_HALF, high, net)
                places = mcon_places(sorted(cuts, key=lambda y: -sign * y))
                for y in places:
                    drawing.mcon(net, column, y)
                drawing.column(net, column, min(places), max(places))
                attach.append((net, column, channel_cut, "channel"))
            elif route in "ckKU":
                drawing.mcon(net, x, channel_cut)
                if route in "cU":
                    attach.append((net, x, channel_cut, "channel"))
                if route in "KU":
                    drawing.box("li", x - LI_HALF, channel_cut, x + LI_HALF, u_far, net)
                    joined.append((x, net))
            elif route == "x":
                target = strip.jogs[index]
                drawing.box("li", min(x, target) - LI_HALF, low, max(x, target) + LI_HALF, high, net)
                drawing.mcon(net, target, channel_cut)
            elif route == "u":
                drawing.box("li", x - LI_HALF, channel_cut, x + LI_HALF, u_far, net)
                joined.append((x, net))
            elif route == "d":
                drawing.box("li", x - LI_HALF, channel_cut, x + LI_HALF, u_far, net)
                drawing.mcon(net, x, u_far)
                attach.append((net, x, u_far, "far"))
        else:
            # Draw the gate and its contact
            width = strip.widths[index // 2]
            far = edge - sign * width
            if route == "t":
                pad = far - sign * PAD_NEAR
                drawing.box("poly", x - half, edge + sign * GATE_OVER, x + half, pad)
                drawing.poly_contact(net, x, pad)
                drawing.box("li", x - LI_HALF, pad, x + LI_HALF, tap_y, net)
            elif route in "cC":
                pad = edge + sign * (PAD_NEAR if route == "c" else PAD_FAR)
                drawing.box("poly", x - half, far - sign * GATE_OVER, x + half, pad)
                drawing.poly_contact(net, x, pad, npc=False)
                drawing.mcon(net, x, pad)
                attach.append((net, x, pad, "channel"))
            elif route in "bB":
                pad = edge + sign * (PAD_NEAR if route == "b" else PAD_FAR)
                drawing.box("poly", x - half, far - sign * GATE_OVER, x + half, pad)
                barred.append((x, net, pad))
            else:
                drawing.box("poly", x - half, far - sign * GATE_OVER, x + half, edge + sign * GATE_OVER)

    # Join the u contacts past the far side
    if joined:
        net = joined[0][1]
        drawing.box("li", min(x for x, _ in joined) - LI_HALF, u_far - LI_HALF, max(x for x, _ in joined) + LI_HALF,
                    u_far + LI_HALF, net)

    # Join the barred gates in poly and contact the bar at its pads
    for level in sorted({pad for _, _, pad in barred}):
        on_level = [(x, net) for x, net, pad in barred if pad == level]
        net = on_level[0][1]
        pads = [x for x in strip.bar_pads if not strip.near_pads or (x in strip.near_pads) == (abs(level - edge) == PAD_NEAR)]
        xs_all = [x for x, _ in on_level] + pads
        drawing.box("poly", min(xs_all) - half, level - PAD_Y, max(xs_all) + half, level + PAD_Y)
        for x in pads:
            drawing.poly_contact(net, x, level, npc=False)
            drawing.mcon(net, x, level)
            attach.append((net, x, level, "channel"))
    return attach


def mcon_places(cuts):
    """mcon centres over a contact column, the first cut first, spaced for the mcon rule."""
    places = [cuts[0]]
    for y in cuts[1:]:
        if abs(y - places[-1]) >= CUT + 190:
            places.append(y)
    return places


def draw_tap(drawing, kind, net, x0, x1, y, rail="met1"):
    """A tap strip centred at y with its li, its implant, and a rail in metal1 or none.

    The implant and the rail run from x0 to x1, where the cell's edge or the band's end cuts the
    well and the implants; the tap stops short of them, an n-tap inside the well and a p-tap inside
    its psdm."""
    tap_x0, tap_x1 = x0 + TAP_INSET, x1 - TAP_INSET
    drawing.box("tap", tap_x0, y - TAP_HEIGHT / 2, tap_x1, y + TAP_HEIGHT / 2)
    for x in spread(tap_x0 + 120, tap_x1 - 120, CUT, CUT + CUT_SPACE):
        drawing.square("licon", x, y, CUT)
    drawing.box("li", tap_x0, y - LI_HALF, tap_x1, y + LI_HALF, net)
    drawing.box("psdm" if kind == "n" else "nsdm", x0, y - TAP_HEIGHT / 2 - IMPLANT_OVER, x1, y + TAP_HEIGHT / 2 + IMPLANT_OVER)
    if rail == "met1":
        for x in spread(tap_x0 + 100, tap_x1 - 100, CUT, CUT + 190):
            drawing.square("mcon", x, y, CUT, net)
        drawing.box("met1", x0, y - 150, x1, y + 150, net)


def fill_notches(drawing, layer):
    """Fill the gaps under the layer's spacing between shapes of one net.

    A narrow column between two cut pads of its net leaves such a notch when the pads stand
    closer than the spacing rule."""
    gap = SPACE[layer] // 2
    for net, region in drawing.nets.get(layer, {}).items():
        merged = region.merged()
        for polygon in (merged.sized(gap).sized(-gap) - merged).each():
            drawing.cell.shapes(drawing.layers[layer]).insert(polygon)
            region.insert(polygon)


def check_spacing(drawing, name):
    """Every routing layer: shapes of different nets must keep the layer's spacing.

    The notches that narrow columns leave are filled first."""
    for layer in ("met1", "met2"):
        fill_notches(drawing, layer)
    problems = []
    for layer, by_net in drawing.nets.items():
        merged = {net: region.merged() for net, region in by_net.items()}
        names = sorted(merged)
        for index, net in enumerate(names):
            others = db.Region()
            for other in names[index + 1:]:
                others += merged[other]
            if others.is_empty():
                continue
            for pair in merged[net].separation_check(others, SPACE[layer]).each():
                box = pair.bbox()
                near = [other for other in names[index + 1:] if merged[other].interacting(db.Region(box.enlarged(1, 1))).count()]
                problems.append(f"{layer} {net} against {' '.join(near)} at {box.center().x / 1000:.3f} {box.center().y / 1000:.3f}")
            overlap = merged[net] & others
            for polygon in overlap.each():
                box = polygon.bbox()
                problems.append(f"{layer} {net} shorted at {box.center().x / 1000:.3f} {box.center().y / 1000:.3f}")
    if problems:
        raise SystemExit(f"{name}: spacing check failed\n  " + "\n  ".join(problems[:40]))
    print(f"{name}: spacing check passed on {', '.join(sorted(drawing.nets))}")


class Half:
    """One side of a band: strips of one kind on one bulk, with its tap strip past them."""

    def __init__(self, kind, bulk, strips, tap=True, rail="met1", rail_vias=(), tap_gap=TAP_GAP):
        self.kind, self.bulk, self.strips, self.tap, self.rail, self.rail_vias = kind, bulk, strips, tap, rail, rail_vias
        self.tap_gap = tap_gap

    def deepest(self):
        return max(strip.deepest() for strip in self.strips)

    def margin(self):
        return WELL_OVER if self.kind == "p" else IMPLANT_OVER


class Band:
    """Two halves facing each other across a channel of metal2 tracks.

    tracks lists the channel's rows from the bottom, each a string of nets; a net marked * runs
    from edge to edge. A row starts at start above the lower diffusion edge, one TRACK_PITCH apart.
    A column goes to its net's nearest row, or to every row of its net if its x is in jumpers.
    entries lists (net, x, side) for metal1 columns that come in from the band's top or bottom
    edge and stop at the net's nearest row. left is where the band's wells, implants, taps and
    edge-to-edge tracks start, for a band that stays clear of its neighbour on the left."""

    def __init__(self, name, lower, upper, tracks, channel=2260, start=230, jumpers=(), entries=(), left=0):
        self.name, self.lower, self.upper, self.tracks = name, lower, upper, tracks
        self.channel, self.start, self.jumpers = channel, start, set(jumpers)
        self.entries = list(entries)
        self.left = left

    def outline(self):
        """Heights below the lower diffusion edge and above the upper one."""
        lower = self.lower.margin() + (TAP_HEIGHT + self.lower.tap_gap if self.lower.tap else 0) + self.lower.deepest()
        upper = self.upper.margin() + (TAP_HEIGHT + self.upper.tap_gap if self.upper.tap else 0) + self.upper.deepest()
        return lower, upper

    def height(self):
        lower, upper = self.outline()
        return lower + self.channel + upper


def draw_band(drawing, band, bottom, width, spines, tap_below=None):
    """Draw a band from its bottom; returns the y of every track and rail by net, and the top.

    spines lists (net, x, bands, layer) for the spines in metal3 or metal4; each landing is added to
    drawing.landings. tap_below is the y of the tap that a lower half without its own tap uses,
    the upper tap of the band below."""
    lower, upper = band.lower, band.upper
    left_edge = band.left
    levels = {}

    # Place the halves
    lower_tap = bottom + lower.margin() + TAP_HEIGHT / 2 if lower.tap else None
    lower_far = (lower_tap + TAP_HEIGHT / 2 + lower.tap_gap) if lower.tap else bottom + lower.margin()
    lower_edge = lower_far + lower.deepest()
    upper_edge = lower_edge + band.channel
    upper_far = upper_edge + upper.deepest()
    upper_tap = upper_far + upper.tap_gap + TAP_HEIGHT / 2 if upper.tap else None
    top = (upper_tap + TAP_HEIGHT / 2 if upper.tap else upper_far) + upper.margin()

    attaches = []
    if lower_tap is None:
        lower_tap = tap_below
    for half, edge, far, tap, sign in ((lower, lower_edge, lower_far, lower_tap, 1), (upper, upper_edge, upper_far, upper_tap, -1)):
        for strip in half.strips:
            attaches += draw_strip(drawing, strip, edge, sign, tap, half.deepest())

        # Draw the tap, the implants, the well and the npc of the gate contacts
        implant = "nsdm" if half.kind == "n" else "psdm"
        split = far - sign * min(half.tap_gap, TAP_GAP) / 2 if half.tap else far - sign * half.margin()
        drawing.box(implant, left_edge, split, width, edge + sign * IMPLANT_OVER)
        if half.tap:
            draw_tap(drawing, half.kind, half.bulk, left_edge, width, tap, half.rail)
            drawing.box("psdm" if half.kind == "n" else "nsdm", left_edge, split, width, tap - sign * (TAP_HEIGHT / 2 + IMPLANT_OVER))
            if half.rail == "met2":
                for x in half.rail_vias:
                    drawing.mcon(half.bulk, x, tap)
                    drawing.via1(half.bulk, x, tap)
                drawing.box("met2", left_edge, tap - 150, width, tap + 150, half.bulk)
            levels.setdefault(half.bulk, []).append((tap, "rail", half.rail))
        if half.kind == "p":
            outer = (tap - sign * (TAP_HEIGHT / 2 + WELL_OVER)) if half.tap else far - sign * WELL_OVER
            inner = edge + sign * (band.channel if lower.kind == upper.kind == "p" else WELL_OVER)
            drawing.box("nwell", left_edge, outer, width, inner)
        # Run the npc to the cell's edge when the neighbour's would stand closer than its spacing
        xs = [x for strip in half.strips for x in strip.xs()]
        left, right = min(xs) - 400, max(xs) + 400
        left, right = (left_edge if left < left_edge + NPC_SPACE else left), (width if right > width - NPC_SPACE else right)
        drawing.box("npc", left, edge + sign * (PAD_NEAR - 185), right, edge + sign * (PAD_FAR + 185))

    # Place the tracks
    rows = [lower_edge + band.start + index * TRACK_PITCH for index in range(len(band.tracks))]
    spans = {}
    for index, row in enumerate(band.tracks):
        for name in row.split():
            net = name.rstrip("*")
            spans[(index, net)] = [left_edge, width] if name.endswith("*") else []
            levels.setdefault(net, []).append((rows[index], "track", index))

    # Bring each channel attach to its net's nearest row, or every row at a jumper
    far = {}
    vias = {}
    attaches += [(net, x, top if side == "top" else bottom, "channel") for net, x, side in band.entries]
    for net, x, y, where in attaches:
        if where == "far":
            far.setdefault(net, []).append((x, y))
            continue
        choices = sorted((abs(rows[index] - y), index) for (index, name) in spans if name == net)
        if not choices:
            raise SystemExit(f"{band.name}: {net} has no track")
        chosen = [index for _, index in choices] if x in band.jumpers else [choices[0][1]]
        reach = max(chosen, key=lambda index: abs(rows[index] - y))
        drawing.column(net, x, y, rows[reach])
        for index in chosen:
            placed = vias.setdefault((index, net), [])
            if all(abs(x - other) >= 320 for other in placed):
                drawing.via1(net, x, rows[index])
            spans[(index, net)].append(x)
            placed.append(x)

    # Join the far attaches of a net in metal1
    for net, points in far.items():
        ys = {y for _, y in points}
        if len(ys) != 1:
            raise SystemExit(f"{band.name}: {net} is brought past the far side at more than one height")
        y = ys.pop()
        drawing.box("met1", min(x for x, _ in points) - M1_HALF, y - 145, max(x for x, _ in points) + M1_HALF, y + 145, net)
        for x, _ in points:
            drawing.far_points[(net, x)] = y

    # Fill the metal1 between two columns of one net that meet a row too close to stand apart
    for (index, net), xs in vias.items():
        xs = sorted(set(xs))
        for left, right in zip(xs, xs[1:]):
            if right - left < 2 * M1_HALF + SPACE["met1"]:
                drawing.box("met1", left, rows[index] - M1_OVER, right, rows[index] + M1_OVER, net)

    # Land the spines that serve this band
    for net, x, names, layer in spines:
        if band.name not in names:
            continue
        landed = False
        for y, kind, detail in levels.get(net, []):
            if kind == "track":
                spans[(detail, net)].append(x)
                drawing.via2(net, x, y)
            else:
                if detail == "met1":
                    drawing.via1(net, x, y)
                drawing.via2(net, x, y)
            if layer == "met4":
                drawing.via3(net, x, y)
            drawing.landings.setdefault((net, x), []).append(y)
            landed = True
        if not landed:
            raise SystemExit(f"{band.name}: the spine of {net} at {x} finds no track or rail")

    # Draw the tracks, those that run from edge to edge ending exactly at the edges
    for (index, net), xs in spans.items():
        if not xs:
            raise SystemExit(f"{band.name}: track {index} of {net} serves nothing")
        if min(xs) == left_edge and max(xs) == width:
            drawing.box("met2", left_edge, rows[index] - TRACK_HALF, width, rows[index] + TRACK_HALF, net)
        else:
            drawing.track(net, rows[index], min(xs), max(xs))
    return levels, top
