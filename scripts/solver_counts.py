#!/usr/bin/env python3
"""Solver counts of ngspice runs"""
import re
import sys
from pathlib import Path

# Lines that ngspice's rusage prints, and the names they are given here
COUNTS = {
    "Accepted timepoints": "accepted_time_points",
    "Rejected timepoints": "rejected_time_points",
    "Transient iterations": "iterations",
    "Transient analysis time": "analysis_s",
}
LINE = re.compile(r"^(" + "|".join(re.escape(name) for name in COUNTS) + r") = (\S+)\s*$")


def counts(log):
    """The solver counts of one run's log, as a dict."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            key = COUNTS[match.group(1)]
            if key in found:
                raise ValueError(f"{log} prints {match.group(1)} twice, so it holds more than one run")
            found[key] = float(match.group(2))
    missing = [name for name, key in COUNTS.items() if key not in found]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}; did the deck print its rusage counts?")
    return found


def table(logs):
    """Rows of name and one value a log, with the ratio of the last log to the first."""
    columns = [counts(log) for log in logs]
    rows = []
    for key in COUNTS.values():
        values = [column[key] for column in columns]
        ratio = values[-1] / values[0] if len(values) > 1 and values[0] else None
        rows.append((key, values, ratio))
    return rows


def main(logs):
    print("solver counts of " + ", ".join(str(log) for log in logs))
    for key, values, ratio in table(logs):
        line = f"{key:<22}" + "".join(f"{value:>14.6g}" for value in values)
        if ratio is not None:
            line += f"{ratio:>10.3f}"
        print(line)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: solver_counts.py LOG [LOG ...]", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"solver_counts: {error}", file=sys.stderr)
        sys.exit(1)
