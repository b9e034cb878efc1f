"""Sense amplifier offset"""

import re
from dataclasses import dataclass

MARKER = "offset_trial"

# A q that has not reached 10% of the supply from either rail is undecided.
DECIDED = 0.1

# The latch pair conducts a little through its floating tail before sae and pulls the
# lower data line down by about 0.2% of the input, so that much is allowed on top.
SETTLED = 0.005

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL = re.compile(rf"^{MARKER}\s+([01])\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    """One read of the sense amplifier after a read that set its history.

    side is the search the trial belongs to (0 or 1), which is also the value that
    the conditioning read before it must have returned. Voltages are in V: x is
    the applied input v(dl) - v(dlb), settled the input measured just before sae,
    q_before and q the output after the conditioning read and after the trial.
    """

    side: int
    x: float
    q_before: float
    q: float
    settled: float


def parse_trials(text):
    """Trials from ngspice output lines 'offset_trial SIDE X Q_BEFORE Q SETTLED'."""
    trials = []
    for number, line in enumerate(text.splitlines(), start=1):
        if MARKER not in line:
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise OffsetError(f"line {number} is not a trial: {line.strip()!r}")
        side, x, q_before, q, settled = match.groups()
        trials.append(Trial(int(side), float(x), float(q_before), float(q), float(settled)))
    if not trials:
        raise OffsetError("the output holds no trial")
    return trials


def decision(q, supply):
    """Logic value of q, or an error if q sits between the rails."""
    if q > (1 - DECIDED) * supply:
        return 1
    if q < DECIDED * supply:
        return 0
    raise OffsetError(f"q = {q:.4g} V is undecided with a {supply:g} V supply")


def bracket(trials, side, supply, resolution):
    """Largest input that read 0 and smallest that read 1 in one search (V)."""
    own = [trial for trial in trials if trial.side == side]
    if not own:
        raise OffsetError(f"search {side} has no trial")

    # check that every trial started from its side and had a settled input
    for trial in own:
        if decision(trial.q_before, supply) != side:
            raise OffsetError(f"search {side}: the conditioning read before x = {trial.x:.6g} V did not read {side}")
        if abs(trial.settled - trial.x) > resolution / 4 + abs(trial.x) * SETTLED:
            raise OffsetError(
                f"search {side}: input {trial.settled:.6g} V at sae differs from the applied {trial.x:.6g} V"
            )

    # split the trials by decision
    zeros = [trial.x for trial in own if decision(trial.q, supply) == 0]
    ones = [trial.x for trial in own if decision(trial.q, supply) == 1]
    if not zeros or not ones:
        read = "1" if not zeros else "0"
        raise OffsetError(f"search {side}: every trial read {read}, so the offset lies outside the range")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise OffsetError(f"search {side}: {low:.6g} V read 0 but {high:.6g} V read 1, so the decisions are not monotonic")
    if high - low > resolution * (1 + 1e-6):
        raise OffsetError(f"search {side}: bracket {high - low:.4g} V is wider than the {resolution:.4g} V resolution")
    return low, high


def offset(trials, supply, resolution):
    """Input differential at which the decision flips (V).

    Search 0 runs every trial after a read of 0 and search 1 after a read of 1.
    Their thresholds, the middles of their brackets, must lie within one
    resolution step of each other, or the latch keeps a memory of its last read.
    """
    thresholds = []
    for side in (0, 1):
        low, high = bracket(trials, side, supply, resolution)
        thresholds.append((low + high) / 2)
    if abs(thresholds[0] - thresholds[1]) > resolution * (1 + 1e-6):
        raise OffsetError(
            f"the searches disagree: {1e3 * thresholds[0]:.3f} mV after a 0, {1e3 * thresholds[1]:.3f} mV after a 1"
        )
    return sum(thresholds) / 2
