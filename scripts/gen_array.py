#!/usr/bin/env python3
"""Array netlist writer."""
import sys

ROWS = 16
COLUMNS = 16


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
    lines.append("* bitline wire, 16 rows of 3.6 um met1 at 0.14 fF/um")
    for c in range(COLUMNS):
        lines.append(f"cbl{c} bl{c} vss 8f")
        lines.append(f"cblb{c} blb{c} vss 8f")
    lines.append("")
    lines.append("* wordline wire, 16 columns of 2.6 um met1 strapping the poly gates")
    for r in range(ROWS):
        lines.append(f"cwl{r} wl{r} vss 7f")
    lines.append(".ends aurt_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "netlist/aurt_array.sp"
    with open(out, "w") as handle:
        handle.write(array_netlist())
    print(f"wrote {out}")
