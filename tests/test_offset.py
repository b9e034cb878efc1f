"""Sense amplifier offset"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aurt import offset  # noqa: E402

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
RANGE = 0.064
STEPS = 8
RESOLUTION = 2 * RANGE / 2**STEPS


def search_log(threshold_0, threshold_1=None, supply=SUPPLY):
    """ngspice lines of both searches for a latch that reads 1 above its threshold.

    The bisection follows the bench's own: a read at the search's end of the
    range, then halving of the range. Search 1 may get its own threshold.
    """
    if threshold_1 is None:
        threshold_1 = threshold_0
    lines = []
    for side, edge, threshold in ((0, -RANGE, threshold_0), (1, RANGE, threshold_1)):
        x, low, high = edge, -RANGE, RANGE
        for _ in range(STEPS + 1):
            q = supply if x > threshold else 0.0
            lines.append(f"{offset.MARKER} {side} {x:g} {side * supply:g} {q:g} {x:g}")
            if q > supply / 2:
                high = x
            else:
                low = x
            x = (low + high) / 2
    return lines


def measure(lines, supply=SUPPLY):
    return offset.offset(offset.parse_trials("\n".join(lines)), supply, RESOLUTION)


def test_positive_offset():
    print("offset: threshold at +3.3 mV")
    assert measure(search_log(0.0033)) == pytest.approx(0.0033, abs=RESOLUTION / 2)


def test_negative_offset():
    print("offset: threshold at -12.7 mV")
    assert measure(search_log(-0.0127)) == pytest.approx(-0.0127, abs=RESOLUTION / 2)


def test_offset_near_range_end():
    print("offset: threshold at -59.9 mV")
    assert measure(search_log(-0.0599)) == pytest.approx(-0.0599, abs=RESOLUTION / 2)


def test_trial_order_does_not_matter():
    print("offset: trials in both orders")
    lines = search_log(0.0211)
    assert measure(lines) == measure(lines[::-1])
    assert measure(lines) == pytest.approx(0.0211, abs=RESOLUTION / 2)


def test_recorded_run():
    print("offset: recorded ngspice run, both brackets -3.5 to -3.0 mV")
    text = (CASES / "offset_tt_sample1.log").read_text()
    trials = offset.parse_trials(text)
    assert len(trials) == 2 * (STEPS + 1)
    assert offset.bracket(trials, 0, SUPPLY, RESOLUTION) == pytest.approx((-0.0035, -0.003))
    assert offset.bracket(trials, 1, SUPPLY, RESOLUTION) == pytest.approx((-0.0035, -0.003))
    assert offset.offset(trials, SUPPLY, RESOLUTION) == pytest.approx(-0.00325)


def test_searches_that_disagree_fail():
    print("offset: 2 mV of hysteresis, in both orders")
    with pytest.raises(offset.OffsetError, match="disagree"):
        measure(search_log(0.001, 0.003))
    with pytest.raises(offset.OffsetError, match="disagree"):
        measure(search_log(0.003, 0.001))


def test_searches_within_resolution_agree():
    print("offset: thresholds a quarter step apart")
    value = measure(search_log(0.0051, 0.0051 + RESOLUTION / 4))
    assert value == pytest.approx(0.0051, abs=RESOLUTION)


def test_offset_outside_range_fails():
    print("offset: threshold beyond the range")
    with pytest.raises(offset.OffsetError, match="outside the range"):
        measure(search_log(0.070))


def test_missing_search_fails():
    print("offset: only search 0 in the output")
    lines = [line for line in search_log(0.002) if line.split()[1] == "0"]
    with pytest.raises(offset.OffsetError, match="search 1 has no trial"):
        measure(lines)


def test_empty_output_fails():
    print("offset: no trial at all")
    with pytest.raises(offset.OffsetError, match="no trial"):
        offset.parse_trials("Note: Simulation executed from .control section\n")


def test_garbled_line_fails():
    print("offset: trial line with a missing field and one with text for a number")
    lines = search_log(0.002)
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(offset.OffsetError, match="not a trial"):
        measure(lines)
    lines = search_log(0.002)
    lines[3] = lines[3].replace(lines[3].split()[4], "nan")
    with pytest.raises(offset.OffsetError, match="not a trial"):
        measure(lines)


def test_undecided_output_fails():
    print("offset: q left at mid-supply")
    lines = search_log(0.002)
    fields = lines[5].split()
    fields[4] = "0.9"
    lines[5] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="undecided"):
        measure(lines)


def test_wrong_conditioning_read_fails():
    print("offset: search 1 trial after a read of 0")
    lines = search_log(0.002)
    fields = lines[-1].split()
    fields[3] = "0"
    lines[-1] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="conditioning"):
        measure(lines)


def test_non_monotonic_decisions_fail():
    print("offset: -32 mV reads 1 while -4 mV reads 0")
    lines = search_log(0.002)
    lines.append(f"{offset.MARKER} 0 -0.032 0 {SUPPLY} -0.032")
    with pytest.raises(offset.OffsetError, match="not monotonic"):
        measure(lines)


def test_unsettled_input_fails():
    print("offset: data lines 1 mV short of the applied input")
    lines = search_log(0.002)
    fields = lines[4].split()
    fields[5] = f"{float(fields[2]) - 0.001:g}"
    lines[4] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="differs from the applied"):
        measure(lines)


def test_short_search_fails():
    print("offset: bisection stopped two steps early")
    lines = search_log(0.002)
    lines = lines[: STEPS - 1] + lines[STEPS + 1 : 2 * STEPS]
    with pytest.raises(offset.OffsetError, match="wider than"):
        measure(lines)


# tolerances at their edges
# The limits are typed in here, so that a change to a constant of aurt.offset shows.


def trial(side, x, q, settled=None):
    return offset.Trial(side, x, side * SUPPLY, q, x if settled is None else settled)


def two_searches(low_0, high_0, low_1, high_1):
    """Trials whose brackets are (low_0, high_0) after a 0 and (low_1, high_1) after a 1."""
    trials = []
    for side, low, high in ((0, low_0, high_0), (1, low_1, high_1)):
        trials += [trial(side, -RANGE, 0.0), trial(side, low, 0.0), trial(side, high, SUPPLY), trial(side, RANGE, SUPPLY)]
    return trials


@pytest.mark.parametrize("wide_side", [0, 1])
def test_bracket_width_at_its_limit(wide_side):
    print(f"offset: bracket of one step, and of 1.01 steps in search {wide_side}")
    low = 0.0040
    trials = two_searches(low, low + RESOLUTION, low, low + RESOLUTION)
    assert offset.bracket(trials, wide_side, SUPPLY, RESOLUTION) == pytest.approx((low, low + RESOLUTION))
    assert offset.offset(trials[::-1], SUPPLY, RESOLUTION) == pytest.approx(low + RESOLUTION / 2)

    bounds = [low, low + RESOLUTION, low, low + RESOLUTION]
    bounds[2 * wide_side + 1] = low + 1.01 * RESOLUTION
    trials = two_searches(*bounds)
    for order in (trials, trials[::-1]):
        with pytest.raises(offset.OffsetError, match=f"search {wide_side}: bracket .* wider than"):
            offset.offset(order, SUPPLY, RESOLUTION)


def test_bracket_of_two_steps_fails():
    print("offset: bisection stopped one step early in both searches")
    lines = search_log(0.0023)
    lines = lines[:STEPS] + lines[STEPS + 1 : 2 * STEPS + 1]
    with pytest.raises(offset.OffsetError, match="wider than"):
        measure(lines)


@pytest.mark.parametrize("later", [0, 1])
def test_searches_at_the_disagreement_limit(later):
    print(f"offset: search {later} one step higher, then 1.01 steps higher")
    low = -0.0075
    for apart, agree in ((RESOLUTION, True), (1.01 * RESOLUTION, False)):
        shifted = low + apart
        bounds = [low, low + RESOLUTION, shifted, shifted + RESOLUTION]
        if not later:
            bounds = bounds[2:] + bounds[:2]
        trials = two_searches(*bounds)
        for order in (trials, trials[::-1]):
            if agree:
                assert offset.offset(order, SUPPLY, RESOLUTION) == pytest.approx(low + RESOLUTION)
            else:
                with pytest.raises(offset.OffsetError, match="disagree"):
                    offset.offset(order, SUPPLY, RESOLUTION)


def test_searches_two_steps_apart_fail():
    print("offset: thresholds two steps apart from a bisection, in both orders")
    with pytest.raises(offset.OffsetError, match="disagree"):
        measure(search_log(0.0051, 0.0051 + 2 * RESOLUTION))
    with pytest.raises(offset.OffsetError, match="disagree"):
        measure(search_log(0.0051 + 2 * RESOLUTION, 0.0051))


@pytest.mark.parametrize("supply", [1.55, 1.8, 1.95])
def test_decision_at_a_tenth_of_the_supply(supply):
    print(f"offset: q at 9.9 and 10.1 percent from each rail of {supply} V")
    assert offset.decision(0.099 * supply, supply) == 0
    assert offset.decision(0.901 * supply, supply) == 1
    for q in (0.101 * supply, 0.899 * supply, 0.2 * supply, 0.8 * supply):
        with pytest.raises(offset.OffsetError, match="undecided"):
            offset.decision(q, supply)


def test_trial_a_fifth_of_the_supply_from_its_rail_fails():
    print("offset: trial left at 0.36 V, then at 1.44 V")
    for q in (0.2 * SUPPLY, 0.8 * SUPPLY):
        lines = search_log(0.002)
        fields = lines[6].split()
        fields[4] = f"{q:g}"
        lines[6] = " ".join(fields)
        with pytest.raises(offset.OffsetError, match="undecided"):
            measure(lines)


# The allowance is a quarter step plus 0.5 percent of the input: 0.125 mV at 0 and
# 0.445 mV at either end of the range.
@pytest.mark.parametrize("x, allowance", [(0.0, 0.000125), (RANGE, 0.000445), (-RANGE, 0.000445)])
def test_settled_input_at_its_allowance(x, allowance):
    print(f"offset: input at sae off by 0.99 and 1.01 of {1e3 * allowance:.3f} mV at x = {1e3 * x:g} mV")
    for sign in (1, -1):
        inside = [trial(0, x, 0.0, x + sign * 0.99 * allowance), trial(0, x + RESOLUTION, SUPPLY)]
        assert offset.bracket(inside, 0, SUPPLY, RESOLUTION) == pytest.approx((x, x + RESOLUTION))
        outside = [trial(0, x, 0.0, x + sign * 1.01 * allowance), trial(0, x + RESOLUTION, SUPPLY)]
        with pytest.raises(offset.OffsetError, match="differs from the applied"):
            offset.bracket(outside, 0, SUPPLY, RESOLUTION)
