"""Bit periphery drawing: pitch and bitline pins."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

db = pytest.importorskip("klayout.db", reason="the layout tests need KLayout's Python module")
import aurt_bit  # noqa: E402


@pytest.fixture(scope="module")
def bit():
    print("drawing aurt_bit")
    return aurt_bit.draw_bit()


def labels(drawing, layer):
    index = drawing.layers[layer + "_label"]
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in drawing.cell.shapes(index).each() if shape.is_text()}


def test_bit_is_four_columns_wide(bit):
    drawing, height = bit
    box = drawing.cell.bbox()
    assert (box.left, box.right) == (0, 4 * 2600)
    assert box.top == height


def test_bitline_pins_stand_on_the_top_edge_at_the_cells_places(bit):
    drawing, height = bit
    found = labels(drawing, "met1")
    for column in range(4):
        for side, offset in (("bl", 590), ("blb", 2010)):
            x, y = found[f"{side}{column}"]
            assert x == column * 2600 + offset
            assert height - 200 < y < height


def test_mirrored_columns_swap_the_bitlines(monkeypatch):
    monkeypatch.setattr(aurt_bit, "MIRRORED_COLUMNS", True)
    assert aurt_bit.bitline_x("bl", 1) == 2600 + 2600 - 2010
    assert aurt_bit.bitline_x("bl", 0) == 590
