"""Yosys JSON to SPICE conversion of the cycle control"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "netlist_toggle.json"
CELLS = CASES / "kit_cells_subset.spice"
EXPECTED = CASES / "netlist_toggle.sp"

spec = importlib.util.spec_from_file_location("netlist_to_spice", SCRIPT)
netlist_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_to_spice)
NetlistError = netlist_to_spice.NetlistError


@pytest.fixture
def module():
    return netlist_to_spice.read_module(NETLIST, "toggle")


@pytest.fixture
def cell_ports():
    return netlist_to_spice.read_cell_ports(CELLS)


def convert(module, cell_ports):
    subcircuit, _ = netlist_to_spice.convert(module, "toggle", cell_ports)
    return subcircuit


def test_small_netlist_gives_exact_subcircuit(tmp_path):
    output = tmp_path / "toggle.sp"
    netlist_to_spice.main([str(NETLIST), str(output), "--top", "toggle", "--cells", str(CELLS)])
    assert output.read_text() == EXPECTED.read_text()


def test_continued_subckt_line_is_joined(cell_ports):
    assert cell_ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_port_order_comes_from_the_kit():
    kit = (
        Path(os.environ["PDK_ROOT"])
        / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    )
    ports = netlist_to_spice.read_cell_ports(kit)
    assert ports["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__dlxtn_1"] == ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_pin_order_follows_the_cell_not_the_json(module, cell_ports):
    flop = module["cells"]["$auto$ff.cc:266:slice$7"]
    flop["connections"] = dict(reversed(list(flop["connections"].items())))
    assert convert(module, cell_ports) == EXPECTED.read_text().split("\n", 1)[1]


def test_swapped_cell_ports_change_the_line(module):
    swapped = netlist_to_spice.read_cell_ports(CELLS)
    swapped["sky130_fd_sc_hd__dfxtp_1"] = ["D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert "xu0 d clk vss vss vdd vdd state" in convert(module, swapped)


def test_vector_port_bits_are_numbered(module, cell_ports):
    module["ports"]["sel"] = {"direction": "input", "bits": [8, 9], "offset": 0}
    first_line = convert(module, cell_ports).splitlines()[0]
    assert first_line == ".subckt toggle clk d q qb sel0 sel1 vdd vss"


def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NETLIST.read_text()[:300])
    with pytest.raises(NetlistError):
        netlist_to_spice.read_module(garbled, "toggle")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        netlist_to_spice.read_module(tmp_path / "absent.json", "toggle")


def test_missing_top_module_fails():
    with pytest.raises(NetlistError):
        netlist_to_spice.read_module(NETLIST, "aurt_ctrl")


def test_cells_file_without_subckt_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(NetlistError):
        netlist_to_spice.read_cell_ports(empty)


def test_unknown_cell_type_fails(module, cell_ports):
    module["cells"]["q_driver"]["type"] = "$_AND_"
    with pytest.raises(NetlistError, match="not a kit cell"):
        convert(module, cell_ports)


def test_constant_on_a_pin_fails(module, cell_ports):
    module["cells"]["q_driver"]["connections"]["A"] = ["0"]
    with pytest.raises(NetlistError, match="constant"):
        convert(module, cell_ports)


def test_unconnected_pin_fails(module, cell_ports):
    del module["cells"]["q_driver"]["connections"]["A"]
    with pytest.raises(NetlistError, match="pin A"):
        convert(module, cell_ports)


def test_pin_the_cell_lacks_fails(module, cell_ports):
    module["cells"]["q_driver"]["connections"]["B"] = [6]
    with pytest.raises(NetlistError, match="no pin B"):
        convert(module, cell_ports)


def test_ports_on_one_net_fail(module, cell_ports):
    module["ports"]["qb"]["bits"] = [4]
    with pytest.raises(NetlistError, match="share one net"):
        convert(module, cell_ports)


def test_script_exits_nonzero_on_garbled_input(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ modules")
    result = subprocess.run(
        [sys.executable, SCRIPT, garbled, tmp_path / "out.sp", "--top", "toggle", "--cells", CELLS],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "error" in result.stderr
    assert not (tmp_path / "out.sp").exists()

