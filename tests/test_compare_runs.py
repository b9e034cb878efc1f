"""Step-halving comparison on known logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import compare_runs  # noqa: E402


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_limits_for_times_shares_and_errors(tmp_path):
    print("comparing two logs with one figure of each kind past its limit")
    base = write(tmp_path / "a.log", ["access_ns = 3.200", "vdiff_mv = 400", "margin_x_ps = 100", "errors = 0"])
    halved = write(tmp_path / "b.log", ["access_ns = 3.215", "vdiff_mv = 407", "margin_x_ps = 109", "errors = 1"])
    moved = {name: flag for name, _, _, flag in compare_runs.compare(base, halved)}
    assert moved == {"access_ns": True, "vdiff_mv": False, "margin_x_ps": False, "errors": True}


@pytest.mark.parametrize("first, second", [(400.0, 409.0), (409.0, 400.0)])
def test_shares_in_both_orders(tmp_path, first, second):
    print(f"comparing {first} with {second}")
    base = write(tmp_path / "a.log", [f"latch_mv = {first}"])
    halved = write(tmp_path / "b.log", [f"latch_mv = {second}"])
    assert compare_runs.compare(base, halved)[0][3] is True


def test_garbled_logs_fail(tmp_path):
    print("refusing a log with no figure and logs with different figures")
    empty = write(tmp_path / "empty.log", ["Error: measure failed"])
    with pytest.raises(ValueError):
        compare_runs.figures(empty)
    base = write(tmp_path / "a.log", ["access_ns = 3.2"])
    other = write(tmp_path / "b.log", ["vdiff_mv = 3.2"])
    with pytest.raises(ValueError):
        compare_runs.compare(base, other)
