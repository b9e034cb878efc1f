"""Bit cell margin measurements"""

from pathlib import Path

import numpy as np
import pytest

from aurt import snm, spice

CASES = Path(__file__).parent / "cases"
VDD = 1.6
SWEEP = np.linspace(0.0, VDD, 1601)


def steep_inverter(start, end):
    """Output at VDD up to start, falling straight to 0 at end."""
    return np.interp(SWEEP, [0.0, start, end, VDD], [VDD, VDD, 0.0, 0.0])


def largest_square_by_search(forward, backward, side_step=1e-4):
    """Largest square in each lobe, found by placing squares directly."""
    q_forced, qb_response = forward
    qb_forced, q_response = backward
    qb_of_q = lambda q: np.interp(q, q_forced, qb_response)  # noqa: E731
    q_of_qb = lambda qb: np.interp(qb, qb_forced, q_response)  # noqa: E731
    sides = np.arange(0.0, 1.0, side_step)

    def fits(inside):
        outside = np.flatnonzero(~inside)
        return sides[outside[0] - 1] if len(outside) and outside[0] > 0 else 0.0

    # lower-left corner on q(qb), upper-right corner under qb(q)
    q_low = max(fits(qb + sides <= qb_of_q(q_of_qb(qb) + sides)) for qb in np.linspace(0.5, 1.55, 2000))
    # lower-left corner on qb(q), upper-right corner left of q(qb)
    q_high = max(fits(q + sides <= q_of_qb(qb_of_q(q) + sides)) for q in np.linspace(0.5, 1.55, 2000))
    return q_low, q_high


# known butterflies


def test_symmetric_steep_inverters():
    # The square runs from the corner (0, 0.82) to the upper kink (0.78, 1.6).
    curve = steep_inverter(0.78, 0.82)
    q_low, q_high = snm.butterfly_lobes(SWEEP, curve, SWEEP, curve)
    assert q_low == pytest.approx(0.78, abs=1e-9)
    assert q_high == pytest.approx(0.78, abs=1e-9)


def test_unequal_lobes_smaller_low():
    # Inverters switching at 0.62 V and 0.98 V leave squares of 0.60 V and 0.96 V.
    forward = steep_inverter(0.60, 0.64)
    backward = steep_inverter(0.96, 1.00)
    assert snm.butterfly_lobes(SWEEP, forward, SWEEP, backward) == pytest.approx((0.60, 0.96), abs=1e-9)
    assert snm.read_snm(SWEEP, forward, SWEEP, backward) == pytest.approx(0.60, abs=1e-9)


def test_unequal_lobes_smaller_high():
    forward = steep_inverter(0.96, 1.00)
    backward = steep_inverter(0.60, 0.64)
    assert snm.butterfly_lobes(SWEEP, forward, SWEEP, backward) == pytest.approx((0.96, 0.60), abs=1e-9)
    assert snm.read_snm(SWEEP, forward, SWEEP, backward) == pytest.approx(0.60, abs=1e-9)


def test_unity_gain_has_no_margin():
    curve = VDD - SWEEP
    assert snm.read_snm(SWEEP, curve, SWEEP, curve) == 0.0


def test_single_stable_point_has_no_margin():
    # With a gain of 0.5 the curves cross once, at the only stable point.
    curve = 1.2 - 0.5 * SWEEP
    assert snm.butterfly_lobes(SWEEP, curve, SWEEP, curve) == (0.0, 0.0)


def test_simulated_cell_matches_direct_search():
    forward_table = spice.read_table(CASES / "butterfly_tt_qb_of_q.txt")
    backward_table = spice.read_table(CASES / "butterfly_tt_q_of_qb.txt")
    forward = forward_table["v(xcell.q)"], forward_table["v(xcell.qb)"]
    backward = backward_table["v(xcell.qb)"], backward_table["v(xcell.q)"]

    q_low, q_high = snm.butterfly_lobes(*forward, *backward)
    search_low, search_high = largest_square_by_search(forward, backward)
    print(f"lobes {q_low:.4f} and {q_high:.4f} V, direct search {search_low:.4f} and {search_high:.4f} V")
    assert q_low == pytest.approx(search_low, abs=1e-3)
    assert q_high == pytest.approx(search_high, abs=1e-3)
    # the nominal cell is symmetric
    assert q_low == pytest.approx(q_high, abs=1e-4)


def stepped_inverter(first, level, second):
    """Output falling from VDD to level at first and from level to 0 at second."""
    return np.interp(SWEEP, [0.0, first, first + 0.05, second, second + 0.05, VDD], [VDD, VDD, level, level, 0.0, 0.0])


@pytest.mark.parametrize("level", [0.8, 0.7, 0.9])
def test_three_stable_points_fail(level):
    # A plateau in both curves adds a stable point between the lobes, so qb(q) falls
    # below q(qb) twice.
    print(f"snm: inverters with a plateau at {level} V, in both orders")
    narrow = stepped_inverter(0.5, level, 1.05)
    wide = stepped_inverter(0.45, level, 1.1)
    for forward, backward in ((narrow, narrow), (narrow, wide), (wide, narrow)):
        with pytest.raises(snm.CurveError, match="2 metastable points"):
            snm.butterfly_lobes(SWEEP, forward, SWEEP, backward)
        with pytest.raises(snm.CurveError, match="metastable points"):
            snm.read_snm(SWEEP, forward, SWEEP, backward)


# garbled butterflies


def test_curves_that_never_cross():
    forward = VDD - SWEEP + 0.2
    backward = VDD - SWEEP
    with pytest.raises(snm.CurveError, match="never cross"):
        snm.read_snm(SWEEP, forward, SWEEP, backward)


def test_sweep_not_rising():
    curve = steep_inverter(0.78, 0.82)
    sweep = SWEEP.copy()
    sweep[[100, 101]] = sweep[[101, 100]]
    with pytest.raises(snm.CurveError, match="sweep"):
        snm.read_snm(sweep, curve, SWEEP, curve)
    with pytest.raises(snm.CurveError, match="sweep"):
        snm.read_snm(SWEEP, curve, SWEEP[::-1], curve)


def test_not_a_number():
    curve = steep_inverter(0.78, 0.82)
    broken = curve.copy()
    broken[700] = np.nan
    with pytest.raises(snm.CurveError, match="finite"):
        snm.read_snm(SWEEP, curve, SWEEP, broken)


def test_too_few_points():
    sweep = np.array([0.0, 0.8, 1.6])
    with pytest.raises(snm.CurveError, match="points"):
        snm.read_snm(sweep, VDD - sweep, sweep, VDD - sweep)


def test_rising_response():
    curve = steep_inverter(0.78, 0.82)
    with pytest.raises(snm.CurveError, match="rises"):
        snm.read_snm(SWEEP, curve, SWEEP, VDD - curve)


def test_unequal_lengths():
    curve = steep_inverter(0.78, 0.82)
    with pytest.raises(snm.CurveError, match="length"):
        snm.read_snm(SWEEP, curve[:-1], SWEEP, curve)


# write margin


BITLINE = np.linspace(VDD, 0.0, 1601)


def test_write_flip_point():
    q = VDD / 2 + (BITLINE - 0.5)
    qb = VDD / 2 - (BITLINE - 0.5)
    assert snm.write_margin(BITLINE, q, qb) == pytest.approx(0.5, abs=1e-9)


def test_write_first_flip_counts():
    # A cell that flips at 0.7 V and is driven back above qb lower down still flipped at 0.7 V.
    difference = np.where(BITLINE > 0.3, BITLINE**2 - 0.49, 0.4)
    assert snm.write_margin(BITLINE, VDD / 2 + difference, VDD / 2 - difference / 2) == pytest.approx(0.7, abs=1e-6)


def test_write_never_flips():
    with pytest.raises(snm.CurveError, match="never flips"):
        snm.write_margin(BITLINE, np.full_like(BITLINE, VDD), np.zeros_like(BITLINE))


def test_write_starts_with_q_low():
    q = VDD / 2 + (BITLINE - 0.5)
    qb = VDD / 2 - (BITLINE - 0.5)
    with pytest.raises(snm.CurveError, match="start"):
        snm.write_margin(BITLINE, qb, q)


def test_write_bitline_rising():
    q = VDD / 2 + (BITLINE - 0.5)
    qb = VDD / 2 - (BITLINE - 0.5)
    with pytest.raises(snm.CurveError, match="sweep"):
        snm.write_margin(BITLINE[::-1], q, qb)


def test_write_not_a_number():
    q = VDD / 2 + (BITLINE - 0.5)
    qb = VDD / 2 - (BITLINE - 0.5)
    q[3] = np.nan
    with pytest.raises(snm.CurveError, match="finite"):
        snm.write_margin(BITLINE, q, qb)


# ngspice tables and runs


def test_table_columns():
    table = spice.read_table(CASES / "butterfly_tt_qb_of_q.txt")
    assert list(table) == ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
    assert len(table["v-sweep"]) == 776
    assert table["v-sweep"][-1] == pytest.approx(1.55)


def test_missing_table():
    with pytest.raises(FileNotFoundError):
        spice.read_table(CASES / "no_such_table.txt")


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_text.txt", "table_nan.txt", "table_header_only.txt"])
def test_garbled_table(name):
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / name)


def test_missing_signoff_variable():
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.signoff_corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"})


DIVIDER = """* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
set wr_vecnames
set wr_singlescale
dc v1 0 1 0.25
wrdata divider.txt {vector}
.endc
.end
"""


def test_run_divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(vector="v(mid)"))
    spice.run(deck, timeout=60)
    table = spice.read_table(tmp_path / "divider.txt")
    assert table["v(mid)"] == pytest.approx(0.75 * table["v-sweep"])


def test_run_failure_is_caught(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(vector="v(nowhere)"))
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(deck, timeout=60)
