# AURT bit cell and replica column pictures

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aurt_bitcell as bitcell  # noqa: E402
import aurt_replica as replica  # noqa: E402
from plot_slice import COLOUR, NUMBER, note_source  # noqa: E402

SHOWN = ["nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3"]
NOTE = (230, 0)

# Pictures: file, width in pixels
PICTURES = {
    "aurt_bitcell": ("doc/aurt_bitcell.png", 420),
    "aurt_bitcell_tile": ("doc/aurt_bitcell_tile.png", 520),
    "aurt_replica_cells": ("doc/aurt_replica_cells.png", 1400),
}


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return found.stdout.strip() or "an uncommitted tree"


def build(name):
    """The drawing and the cell to show, with the column turned so that its bottom edge is on the left."""
    layout = db.Layout()
    layout.dbu = 0.001
    if name == "aurt_bitcell":
        cell = bitcell.draw_cell(layout, name)
    elif name == "aurt_bitcell_tile":
        cell = bitcell.draw_tile(layout, bitcell.draw_cell(layout, "aurt_bitcell"))
    else:
        column = replica.draw_replica_column(layout, name, labels=True)
        cell = layout.create_cell(f"{name}_turned")
        cell.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, db.Vector(0, 0))))
        label_layers(layout, column, cell, db.Trans(db.Trans.R270, db.Vector(0, 0)))
        return layout, cell, column.name
    label_layers(layout, cell, cell)
    return layout, cell, cell.name


def label_layers(layout, source, cell, transform=db.Trans()):
    """Copies each port label of the source cell into the shown cell as a note.

    The column's bitline notes go to its far end, apart from the spines' notes on its bottom edge."""
    notes = layout.layer(*NOTE)
    top = source.bbox().top
    for layer, _ in bitcell.LABEL.values():
        for shape in source.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                text = shape.text
                place = text.trans.disp
                if text.string in ("rbl", "rblb"):
                    place = db.Vector(place.x, top - 1500)
                cell.shapes(notes).insert(db.Text(text.string, db.Trans(transform * place)))


def picture(name, source):
    target, width = PICTURES[name]
    layout, cell, title = build(name)
    box = cell.bbox()
    cell.shapes(layout.layer(*NOTE)).insert(db.Text(f"{title}, drawn", db.Trans(db.Point(box.left, box.bottom - 400))))

    # Show the main layers and the notes
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.active_cellview().cell = cell
    view.clear_layers()
    for layer_name in SHOWN + ["notes"]:
        props = lay.LayerPropertiesNode()
        layer, datatype = NUMBER.get(layer_name, NOTE)
        props.source = f"{layer}/{datatype}@1"
        props.name = layer_name
        props.fill_color = props.frame_color = COLOUR.get(layer_name, 0x000000)
        props.dither_pattern = 1 if layer_name == "nwell" else 5
        props.width = 2 if layer_name == "nwell" else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.25")
    view.max_hier()
    view.zoom_fit()

    # Write the picture at a fixed width
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(target, width, height)
    note_source(Path(target), f"Made by layout/plot_cells.py from the drawing of {name} at {source} (layout, not extracted)")
    print(f"plot_cells: wrote {target} ({width} x {height} pixels) of {name} at {source}")


def main():
    source = commit()
    for name in sys.argv[1:] or PICTURES:
        picture(name, source)


if __name__ == "__main__":
    main()
