#!/usr/bin/env python3
"""Step-halving comparison of the read and pattern benches."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
TIME_LIMIT_PS = 10.0
SHARE_LIMIT = 0.02


def figures(log):
    """The printed figures of a run, in order, as (name, value)."""
    found = []
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    if not found:
        raise ValueError(f"{log} prints no figure")
    return found


def moved(name, base, halved):
    """Whether a figure moved past its limit: 10 ps for times, 2 percent otherwise, none for errors."""
    if name in ("errors", "reads"):
        return base != halved
    if name.endswith("_ps"):
        return abs(halved - base) > TIME_LIMIT_PS
    if name.endswith("_ns"):
        return abs(halved - base) * 1000 > TIME_LIMIT_PS
    return abs(halved - base) > SHARE_LIMIT * max(abs(base), 1e-12)


def compare(base_log, halved_log):
    base, halved = figures(base_log), figures(halved_log)
    if [name for name, _ in base] != [name for name, _ in halved]:
        raise ValueError(f"{base_log} and {halved_log} print different figures")
    rows = []
    for (name, first), (_, second) in zip(base, halved):
        rows.append((name, first, second, moved(name, first, second)))
    return rows


def main(folder):
    folder = Path(folder)
    failed = False
    for base in sorted(folder.glob("*-bench")):
        point = base.name[:-len("-bench")]
        for bench in ("read", "pattern"):
            logs = [sorted((run / "spec" / bench).glob("*/run.log")) for run in (base, folder / f"{point}-halved")]
            if not all(len(found) == 1 for found in logs):
                raise SystemExit(f"{point} {bench}: expected one run.log in each run, found {logs}")
            rows = compare(logs[0][0], logs[1][0])
            worst = [row for row in rows if row[3]]
            print(f"{point} {bench}: {len(rows)} figures, {len(worst)} moved past the limit")
            for name, first, second, _ in worst:
                print(f"  {name}: {first:g} -> {second:g}")
            failed |= bool(worst)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/records/halving"))
