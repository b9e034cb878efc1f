"""Junction areas from a drawn cell's extraction."""
import pytest

from scripts.junctions import averaged, flatten, match, read_extracted, read_subckts, rewrite

CELL = """* cell
.subckt pair a b tail vdd vss
* the pair, two devices a side
xn1 a b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0 as=0 pd=0 ps=0
xn2 a b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0 as=0 pd=0 ps=0
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
xt tail x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
.ends pair
"""

TOP = """* top
.subckt top a b vdd vss
x1 a b t vdd vss pair
.ends top
"""

# Three fingers for xn1 and xn2, one with source and drain the other way round; xt as two fingers
EXTRACTED = """* extracted
.subckt top a b vdd vss
X0 a b t vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.3
X1 t b a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=1 l=0.3
X2 a b t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.5 l=0.3
X3 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.25 pd=2.5 as=0.3 ps=3 w=1 l=0.15
X4 t x1_x vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=4 w=1 l=0.15
X5 vss x1_x t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
C0 a vss 1f
.ends top
"""


@pytest.fixture
def files(tmp_path):
    print("writing a cell, its top and an extraction")
    paths = {}
    for name, text in (("pair.sp", CELL), ("top.sp", TOP), ("top.spice", EXTRACTED)):
        paths[name] = tmp_path / name
        paths[name].write_text(text)
    return paths


def found(files):
    cells = read_subckts([files["top.sp"], files["pair.sp"]])
    return averaged(match(read_extracted(files["top.spice"]), flatten("top", cells)))


def test_identical_devices_share_their_fingers_evenly(files):
    print("matching four fingers to two identical devices")
    values = found(files)
    for device in ("xn1", "xn2"):
        (ad, as_, pd, ps), spread = values[("pair", device)]
        assert (ad, as_, pd, ps) == pytest.approx((0.2, 0.3, 2.0, 3.0))
        assert spread == 0


def test_reversed_fingers_are_turned_round(files):
    print("matching a tail drawn as two fingers, one reversed")
    (ad, as_, pd, ps), _ = found(files)[("pair", "xt")]
    assert (ad, as_, pd, ps) == pytest.approx((0.2, 0.6, 2.0, 6.0))


def test_rewrite_changes_only_the_junctions(files):
    print("writing the junctions into the cell's netlist")
    values = found(files)
    assert rewrite(files["pair.sp"], values) == 4
    lines = files["pair.sp"].read_text().splitlines()
    assert "xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.25 as=0.3 pd=2.5 ps=3" in lines
    assert "* the pair, two devices a side" in lines


def test_a_missing_finger_fails(files):
    print("matching an extraction that lacks a finger")
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X5"))
    files["top.spice"].write_text(text)
    with pytest.raises(ValueError, match="2 um in the schematic, 1 um drawn"):
        found(files)


def test_an_extra_device_fails(files):
    print("matching an extraction with a device the schematic lacks")
    files["top.spice"].write_text(EXTRACTED.replace("C0", "X6 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15\nC0"))
    with pytest.raises(ValueError, match="is in no schematic device"):
        found(files)
