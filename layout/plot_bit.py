# AURT bit periphery pictures

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))

from aurt_bit import PAIR, SPINES, WIDTH, draw_bit  # noqa: E402
from plot_slice import COLOUR, NUMBER, note_source, view_of  # noqa: E402

SHOWN = ["nwell", "diff", "poly", "li", "met1", "met2", "met3", "met4"]
COLOUR = COLOUR | {"met4": 0x909090}
NUMBER = NUMBER | {"met4": (71, 20)}
NOTE = (250, 0)
FRAME = (250, 1)


def note(cell, layout, text, x, y):
    cell.shapes(layout.layer(*NOTE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def main():
    floorplan = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/aurt_bit.png")
    latch = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/aurt_bit_latch.png")
    drawing, height = draw_bit()
    layout, cell = drawing.layout, drawing.cell
    source = "layout/aurt_bit.py (the drawing, not an extraction)"

    # Frame and name each band, and name each spine over the top band that it serves
    frames = layout.layer(*FRAME)
    for name, (bottom, top, _) in drawing.bands.items():
        cell.shapes(frames).insert(db.Path([db.Point(0, int(bottom)), db.Point(WIDTH, int(bottom))], 20))
        note(cell, layout, {"tile": "mux"}.get(name, name), -2.6, (bottom + top) / 2000)
    for net, x, names, layer in SPINES:
        top = max(drawing.bands[name][1] for name in names)
        note(cell, layout, net, x / 1000 - 0.2, top / 1000 + 0.3)
    box = db.DBox(-3.2, -0.5, WIDTH / 1000 + 0.5, height / 1000 + 1.0)
    view, pixels = view_of(layout, cell, box, 520, 0.45, SHOWN)
    floorplan.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(floorplan), 520, pixels)
    note_source(floorplan, f"Made by layout/plot_bit.py from {source}")
    print(f"plot_bit: wrote {floorplan}")

    # Name the latch pair's fingers, the tail halves and the latch band's rows
    bottom, top, rows = drawing.bands["latch"]
    for index, term in enumerate(PAIR[0].split()):
        if index % 2:
            note(cell, layout, term, (2300 + index * 290) / 1000 - 0.08, bottom / 1000 + 0.9)
    for x in (835, 9565):
        note(cell, layout, "T", x / 1000 - 0.08, bottom / 1000 + 0.9)
    by_row = {}
    for net, ys in rows.items():
        for y in ys:
            by_row.setdefault(y, []).append(net)
    for y, nets in by_row.items():
        note(cell, layout, " ".join(sorted(nets)), 0.05, y / 1000 - 0.1)
    box = db.DBox(0, bottom / 1000, WIDTH / 1000, top / 1000)
    view, pixels = view_of(layout, cell, box, 900, 0.22, SHOWN)
    view.save_image(str(latch), 900, pixels)
    note_source(latch, f"Made by layout/plot_bit.py from {source}")
    print(f"plot_bit: wrote {latch}")


if __name__ == "__main__":
    main()
