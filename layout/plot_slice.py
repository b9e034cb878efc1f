# AURT slice picture

import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SHOWN = ["nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3"]
COLOUR = {"nwell": 0x8c8c8c, "diff": 0x2e9e3e, "tap": 0x1c6e8c, "poly": 0xd02020, "li": 0x8a3fc0,
          "met1": 0x2060e0, "met2": 0xe0a000, "met3": 0x00b0b0}
NUMBER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20),
          "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}


def note_source(target, text):
    """Add a PNG comment chunk after the header chunk."""
    data = target.read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    target.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aurt_slice.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/aurt_slice.png")

    # Load the layout and show the main layers only
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name in SHOWN:
        layer, datatype = NUMBER[name]
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = COLOUR[name]
        props.dither_pattern = 0 if name == "nwell" else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Write the picture at a fixed width
    box = view.active_cellview().cell.dbbox()
    width = 600
    height = int(width * box.height() / box.width())
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    note_source(target, f"Made by layout/plot_slice.py from {gds}")
    print(f"plot_slice: wrote {target} ({width} x {height} pixels) from {gds}")


if __name__ == "__main__":
    main()
