"""Array netlist writer."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_array  # noqa: E402


def test_committed_array_matches_the_writer():
    print("comparing netlist/aurt_array.sp with a fresh copy")
    assert gen_array.array_netlist() == (ROOT / "netlist" / "aurt_array.sp").read_text()


def test_every_cell_sits_on_its_own_row_and_column():
    cells = re.findall(r"^xc(\d+)_(\d+) (\S+) (\S+) (\S+) vdda vss aurt_bitcell$",
                       gen_array.array_netlist(), flags=re.M)
    assert len(cells) == 256
    seen = set()
    for row, column, bitline, complement, wordline in cells:
        assert bitline == f"bl{column}"
        assert complement == f"blb{column}"
        assert wordline == f"wl{row}"
        seen.add((int(row), int(column)))
    assert seen == {(r, c) for r in range(16) for c in range(16)}


def test_wire_capacitors_carry_the_drawn_cell_figures():
    print("checking the bitline and wordline capacitors against the per-cell figures")
    netlist = gen_array.array_netlist()
    values = {(kind, int(column)): float(value) for kind, column, value in
              re.findall(r"^cbl(b?)(\d+) \S+ vss (\S+)f$", netlist, flags=re.M)}
    assert len(values) == 32
    for column in range(16):
        assert values[("", column)] == 9.54
        assert values[("b", column)] == 9.23
    wordlines = [float(value) for value in re.findall(r"^cwl\d+ wl\d+ vss (\S+)f$", netlist, flags=re.M)]
    assert wordlines == [13.17] * 16
