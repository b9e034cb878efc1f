"""Bit cell noise and write margins"""

import numpy as np

MIN_POINTS = 5


class CurveError(ValueError):
    pass


def check_curve(sweep, response, name):
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or sweep.shape != response.shape:
        raise CurveError(f"{name}: sweep and response must be 1-D and of one length")
    if len(sweep) < MIN_POINTS:
        raise CurveError(f"{name}: {len(sweep)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise CurveError(f"{name}: value that is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{name}: sweep does not rise monotonically")
    return sweep, response


def rotate(x, y):
    """Coordinates in axes turned by 45 degrees: u runs along x - y, v along x + y."""
    return (x - y) / np.sqrt(2), (x + y) / np.sqrt(2)


def butterfly_lobes(q_forced, qb_response, qb_forced, q_response):
    """Sides of the largest squares in the q-low and q-high lobes of the butterfly (V).

    One curve is qb against a forced q, the other q against a forced qb, both
    drawn in the (q, qb) plane. A square between two falling curves has its
    lower-left corner on one and its upper-right corner on the other, so its
    diagonal lies along v and its side is the gap in v divided by sqrt(2).
    A cell left with one stable point has no lobe and gets (0, 0).
    """
    q_forced, qb_response = check_curve(q_forced, qb_response, "qb(q)")
    qb_forced, q_response = check_curve(qb_forced, q_response, "q(qb)")

    # rotate both curves into (u, v)
    u_forward, v_forward = rotate(q_forced, qb_response)
    u_backward, v_backward = rotate(q_response, qb_forced)
    u_backward, v_backward = u_backward[::-1], v_backward[::-1]
    if np.any(np.diff(u_forward) <= 0) or np.any(np.diff(u_backward) <= 0):
        raise CurveError("a transfer curve rises, so it is no inverter")

    # gap in v on the breakpoints of both curves where they overlap
    low = max(u_forward[0], u_backward[0])
    high = min(u_forward[-1], u_backward[-1])
    if low >= high:
        raise CurveError("the curves do not overlap")
    u = np.union1d(u_forward, u_backward)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_forward, v_forward) - np.interp(u, u_backward, v_backward)
    if np.all(gap > 0) or np.all(gap < 0):
        raise CurveError("the curves never cross")

    # find the metastable point, where qb(q) passes from above q(qb) to below it
    signed = np.flatnonzero(gap != 0)
    falls = np.flatnonzero(np.diff(np.sign(gap[signed])) < 0)
    if len(falls) == 0:
        return 0.0, 0.0
    if len(falls) > 1:
        raise CurveError(f"the curves have {len(falls)} metastable points")
    last_low = signed[falls[0]]
    first_high = signed[falls[0] + 1]

    # largest gap on each side of it
    q_low = gap[: last_low + 1].max() / np.sqrt(2)
    q_high = -gap[first_high:].min() / np.sqrt(2)
    return q_low, q_high


def read_snm(q_forced, qb_response, qb_forced, q_response):
    """Read static noise margin, the smaller lobe's square (V)."""
    return min(butterfly_lobes(q_forced, qb_response, qb_forced, q_response))


def write_margin(bl, q, qb):
    """Bitline voltage at which a cell holding q high flips as bl is swept down (V)."""
    bl = np.asarray(bl, dtype=float)
    if bl.ndim == 1 and np.any(np.diff(bl) >= 0):
        raise CurveError("write: bl sweep does not fall monotonically")
    _, q = check_curve(-bl, q, "write q")
    _, qb = check_curve(-bl, qb, "write qb")
    difference = q - qb
    if difference[0] <= 0:
        raise CurveError("write: the cell does not start with q above qb")

    # interpolate bl at the first sign change of q - qb
    flipped = np.flatnonzero(difference <= 0)
    if len(flipped) == 0:
        raise CurveError("write: the cell never flips")
    after = flipped[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return bl[before] + share * (bl[after] - bl[before])
