"""Extracted wire capacitance by net."""
import pytest

from scripts.net_caps import coupling, read_caps, totals, value

NETLIST = """* extracted
.subckt cell a b c vss
C0 a vss 1.5f
C1 b a 0.25f
C2 a b 2.5e-16
C3 c vss 3e-15
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_totals_add_every_capacitor_on_a_net(tmp_path):
    print("totalling a netlist of known capacitors")
    found = totals(read_caps(write(tmp_path, NETLIST)))
    assert found["a"] == pytest.approx(2.0e-15)
    assert found["b"] == pytest.approx(0.5e-15)
    assert found["vss"] == pytest.approx(4.5e-15)


def test_coupling_is_the_same_in_both_orders(tmp_path):
    print("reading one coupling in both orders")
    caps = read_caps(write(tmp_path, NETLIST))
    assert coupling(caps, "a", "b") == pytest.approx(0.5e-15)
    assert coupling(caps, "b", "a") == pytest.approx(0.5e-15)
    assert coupling(caps, "b", "c") == 0.0


def test_suffixes():
    assert value("2f") == pytest.approx(2e-15)
    assert value("1.5fF") == pytest.approx(1.5e-15)
    assert value("3p") == pytest.approx(3e-12)


def test_garbled_value_fails(tmp_path):
    print("reading a capacitor with no number")
    with pytest.raises(ValueError):
        read_caps(write(tmp_path, "C0 a vss big\n"))


def test_missing_value_fails(tmp_path):
    with pytest.raises(ValueError):
        read_caps(write(tmp_path, "C0 a vss\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(ValueError):
        read_caps(write(tmp_path, ".subckt cell a\n.ends cell\n"))
