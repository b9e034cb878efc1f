"""Replica periphery drawing: its bands beside the bit's and its joint with bit 0."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

db = pytest.importorskip("klayout.db", reason="the layout tests need KLayout's Python module")
import aurt_bit  # noqa: E402
import aurt_replica  # noqa: E402


@pytest.fixture(scope="module")
def drawings():
    print("drawing aurt_bit and the replica's periphery")
    bit, bit_top = aurt_bit.draw_bit()
    periphery = aurt_replica.draw_replica_periphery(db.Layout())
    return bit, bit_top, periphery


def test_shared_bands_stand_at_the_bits_depths(drawings):
    bit, bit_top, periphery = drawings
    for name in ("tile", "data", "latch"):
        bit_bottom, bit_band_top, _ = bit.bands[name]
        bottom, band_top, _ = periphery.bands[name]
        assert (bit_top - bit_bottom, bit_top - bit_band_top) == (periphery.top_edge - bottom, periphery.top_edge - band_top)


def test_only_pre_n_and_the_supply_reach_the_joint(drawings):
    _, _, periphery = drawings
    print("metal2 of the replica's periphery that reaches its joint with bit 0")
    at_joint = db.Region(db.Box(0, periphery.top_edge - aurt_bit.TILE_DEPTH, 140, periphery.top_edge))
    touching = {net for net, region in periphery.nets["met2"].items() if not (region & at_joint).is_empty()}
    assert touching == {"pre_n", "vdd"}


def test_the_copys_devices_carry_the_replicas_nets():
    print("mapping the latch band's strips with the replica's nets")
    band = aurt_bit.latch_band(aurt_replica.REPLICA)
    strips = {strip.name: strip.terms for half in (band.lower, band.upper) for strip in half.strips}
    assert strips["xsense.left"][-1] == "vss"
    assert strips["xsense.ba_p"][-1] == "vdd"
    assert "rsa" in strips["xsense.pair"] and "rsab" in strips["xsense.pair"]
    assert band.tracks[1] == "vdd vdd"
