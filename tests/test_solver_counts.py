"""Solver counts on known logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import solver_counts  # noqa: E402

# Lines of rusage all from an RC deck run in ngspice-45, with the counts changed per case
RUSAGE = """Total iterations = 10137
Transient iterations = {iterations}
Circuit Equations = 4
Transient timepoints = 5068
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Total analysis time (seconds) = 0.0253008
Transient analysis time = {seconds}
Transient iterations for the last time point = 0
"""


def log(path, iterations=10134, accepted=5068, rejected=0, seconds=0.0251594):
    path.write_text("errors = 0\n" + RUSAGE.format(iterations=iterations, accepted=accepted, rejected=rejected,
                                                   seconds=seconds))
    return path


def test_counts_of_one_run(tmp_path):
    print("reading the counts of one run")
    found = solver_counts.counts(log(tmp_path / "a.log"))
    assert found == {"accepted_time_points": 5068, "rejected_time_points": 0, "iterations": 10134,
                     "analysis_s": pytest.approx(0.0251594)}


@pytest.mark.parametrize("first, second", [(3126, 3172), (3172, 3126)])
def test_two_versions_in_both_orders(tmp_path, first, second):
    print(f"comparing {first} with {second} accepted time points")
    rows = solver_counts.table([log(tmp_path / "a.log", accepted=first), log(tmp_path / "b.log", accepted=second)])
    accepted = next(row for row in rows if row[0] == "accepted_time_points")
    assert accepted[1] == [first, second]
    assert accepted[2] == pytest.approx(second / first)


def test_log_with_time_only_fails(tmp_path):
    print("reading a log of rusage time")
    path = tmp_path / "a.log"
    path.write_text("errors = 0\nTotal analysis time (seconds) = 1247\n")
    with pytest.raises(ValueError, match="lacks"):
        solver_counts.counts(path)


def test_log_of_two_runs_fails(tmp_path):
    print("reading a log that holds two runs")
    path = log(tmp_path / "a.log")
    path.write_text(path.read_text() * 2)
    with pytest.raises(ValueError, match="twice"):
        solver_counts.counts(path)


def test_garbled_count_fails(tmp_path):
    print("reading a count that is no number")
    path = log(tmp_path / "a.log", accepted="many")
    with pytest.raises(ValueError):
        solver_counts.counts(path)
