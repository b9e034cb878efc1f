#!/usr/bin/env python3
"""Array netlist writer."""
import sys

ROWS = 16
COLUMNS = 16

# Wire on each net of one cell, fF, summed over every capacitor on it
# From Magic's extraction of aurt_bitcell alone as drawn at commit 2f5f64d (signoff extract on a
# configuration of kind analog that lists the cell, capacitance only). Couplings to the cell's own
# nodes and to the other lines are put to vss.
BITLINE_PER_CELL = {"bl": 0.596, "blb": 0.577}
WORDLINE_PER_CELL = 0.823


def array_netlist():
    ports = [f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)]
    ports += [f"wl{r}" for r in range(ROWS)] + ["vdda", "vss"]
    lines = ["* AURT 16x16 bit-cell array (written by scripts/gen_array.py)", ""]
    lines.append(f".subckt aurt_array {' '.join(ports)}")
    lines.append("")
    lines.append("* cells, row r column c")
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"xc{r}_{c} bl{c} blb{c} wl{r} vdda vss aurt_bitcell")
    lines.append("")
    lines.append(f"* bitline wire, {ROWS} drawn cells")
    for c in range(COLUMNS):
        lines.append(f"cbl{c} bl{c} vss {ROWS * BITLINE_PER_CELL['bl']:.2f}f")
        lines.append(f"cblb{c} blb{c} vss {ROWS * BITLINE_PER_CELL['blb']:.2f}f")
    lines.append("")
    lines.append(f"* wordline wire, {COLUMNS} drawn cells, poly strapped in met2")
    for r in range(ROWS):
        lines.append(f"cwl{r} wl{r} vss {COLUMNS * WORDLINE_PER_CELL:.2f}f")
    lines.append(".ends aurt_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "netlist/aurt_array.sp"
    with open(out, "w") as handle:
        handle.write(array_netlist())
    print(f"wrote {out}")
