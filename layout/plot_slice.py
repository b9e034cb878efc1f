# AURT slice picture

import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SHOWN = ["nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4"]
COLOUR = {"nwell": 0x8c8c8c, "diff": 0x2e9e3e, "tap": 0x1c6e8c, "poly": 0xd02020, "li": 0x8a3fc0,
          "met1": 0x2060e0, "met2": 0xe0a000, "met3": 0x00b0b0, "met4": 0x909090}
NUMBER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20),
          "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
NOTE = (250, 0)
FRAME = (250, 1)

# Rows of the replica column shown over the array row
ROWS_SHOWN = 3


def view_of(layout, cell, box, width, text_size, shown=SHOWN):
    """A view of the drawing's main layers, its frames and its notes."""
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(cell.name).cell_index(), index)
    view.clear_layers()
    for name in shown + ["frame", "note"]:
        props = lay.LayerPropertiesNode()
        layer, datatype = {"frame": FRAME, "note": NOTE}.get(name, NUMBER.get(name))
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        colour = {"frame": 0x000000, "note": 0x000000}.get(name, COLOUR.get(name))
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "frame", "note") else 5
        props.width = 2 if name == "frame" else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    return view, height


def note_source(target, text):
    """Add a PNG comment chunk after the header chunk."""
    data = target.read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    target.write_bytes(data[:header_end] + chunk + data[header_end:])


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return found.stdout.strip() or "an uncommitted tree"


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import aurt_bit as bit
    import aurt_bitcell as bitcell
    import aurt_replica as replica
    from aurt_slice import VSS_STRAPS, draw_slice

    target = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/aurt_slice.png")
    layout = db.Layout()
    layout.dbu = 0.001
    top, bit_top = draw_slice(layout)
    notes, frames = layout.layer(*NOTE), layout.layer(*FRAME)

    def note(text, x, y):
        top.shapes(notes).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def frame(x0, y0, x1, y1):
        top.shapes(frames).insert(db.DPath([db.DPoint(x0, y0), db.DPoint(x1, y1)], 0.06))

    # Name the leaves and the replica's bands
    width, lift = bit.WIDTH / 1000, (bit_top - replica.draw_replica_periphery(db.Layout()).top_edge) / 1000
    bands = replica.draw_replica_periphery(db.Layout()).bands
    for name, (bottom, band_top, _) in bands.items():
        frame(-width, lift + bottom / 1000, 0, lift + bottom / 1000)
        note({"tile": "mux"}.get(name, name), -width - 2.4, lift + (bottom + band_top) / 2000)
    note("aurt_replica,", -width - 2.8, lift - 1.4)
    note("periphery mirrored", -width - 2.8, lift - 2.4)
    for index in range(2):
        note(f"aurt_bit, bit {index}", index * width + 2.5, -1.6)

    # Name the joints
    top_um = bit_top / 1000
    cell_um = bitcell.CELL_HEIGHT
    frame(-width - 1.0, top_um, 2 * width + 1.0, top_um)
    note("bitline contacts", 2 * width + 1.2, top_um - 0.4)
    note("row of 8 cells, mirrored", 2 * width + 1.2, top_um + 1.0)
    note("replica column", -width - 2.8, top_um + cell_um * (ROWS_SHOWN - 0.5))
    frame(0, lift - 3.5, 0, top_um + cell_um * ROWS_SHOWN)
    note("replica to bit 0 joint:", -width - 2.8, lift - 4.4)
    note("wells, rails, pre_n", -width - 2.8, lift - 5.4)
    for index in range(2):
        for x in VSS_STRAPS:
            frame(index * width + x / 1000, top_um + 1.4, index * width + x / 1000, top_um + 3.6)
    note("vss straps to the row", 2 * width + 1.2, top_um + 2.8)

    # Show the main layers, the frames and the notes
    box = db.DBox(-width - 3.0, -2.5, 2 * width + 17.0, top_um + cell_um * ROWS_SHOWN + 0.5)
    pixels = 760
    view, height = view_of(layout, top, box, pixels, 0.75)

    # Write the picture at a fixed width
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), pixels, height)
    note_source(target, f"Made by layout/plot_slice.py from the drawing of aurt_slice at {commit()} (layout, not extracted)")
    print(f"plot_slice: wrote {target} ({pixels} x {height} pixels)")


if __name__ == "__main__":
    main()
