#!/usr/bin/env python3
"""Slice bench mismatch samples as a table: latch input against the least each sample reads."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(latch_mv|needed_mv|margin_mv|errors) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
NAMES = ("latch_mv", "needed_mv", "margin_mv", "errors")


def sample_figures(log):
    """The four figures of one sample's run.log; each must be printed exactly once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ValueError(f"{log} prints {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}")
    return found


def sample_number(folder):
    match = re.search(r"sample_(\d+)$", folder.name)
    if not match:
        raise ValueError(f"{folder} is not a sample run")
    return int(match.group(1))


def main(run):
    folders = sorted(Path(run).glob("spec/slice/*sample_*"), key=sample_number)
    if not folders:
        raise SystemExit(f"no sample runs under {run}")
    print("| Sample | Latch input (mV) | Least it reads (mV) | Margin (mV) | Wrong reads |")
    print("|---|---|---|---|---|")
    rows = [(sample_number(folder), sample_figures(folder / "run.log")) for folder in folders]
    for number, figures in rows:
        print(f"| {number} | {figures['latch_mv']:.1f} | {figures['needed_mv']:.1f} | "
              f"{figures['margin_mv']:.1f} | {figures['errors']:.0f} |")
    worst = min(rows, key=lambda row: row[1]["margin_mv"])
    print(f"\n{len(rows)} samples, smallest margin {worst[1]['margin_mv']:.1f} mV (sample {worst[0]}), "
          f"{sum(row[1]['errors'] for row in rows):.0f} wrong reads")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/records/slice-mismatch"))
