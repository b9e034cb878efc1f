#!/usr/bin/env python3
"""Extracted wire capacitance by net."""

import argparse
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    """A SPICE number in farads."""
    text = text.lower()
    if text.endswith("ff"):
        text = text[:-1]
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    raise ValueError(f"not a capacitance: {text}")


def read_caps(path):
    """Capacitors of a netlist as {(net, net): farads}, each pair in sorted order."""
    caps = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: a capacitor needs two nets and a value: {line}")
        pair = tuple(sorted(words[1:3]))
        caps[pair] = caps.get(pair, 0.0) + value(words[3])
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def totals(caps):
    """Each net's capacitance to every other net, in farads."""
    found = {}
    for (a, b), farads in caps.items():
        if a == b:
            continue
        found[a] = found.get(a, 0.0) + farads
        found[b] = found.get(b, 0.0) + farads
    return found


def coupling(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs="*", default=[], help="nets whose totals to print")
    parser.add_argument("--pairs", nargs="*", default=[], help="couplings to print, as a:b")
    args = parser.parse_args()

    print(f"net_caps: reading {args.netlist}", file=sys.stderr)
    caps = read_caps(args.netlist)
    found = totals(caps)
    for net in args.nets:
        if net not in found:
            sys.exit(f"net_caps: no net {net} in {args.netlist}")
        print(f"{net} = {found[net] * 1e15:.3f} fF")
    for pair in args.pairs:
        a, b = pair.split(":")
        for net in (a, b):
            if net not in found:
                sys.exit(f"net_caps: no net {net} in {args.netlist}")
        print(f"{a}:{b} = {coupling(caps, a, b) * 1e15:.3f} fF")


if __name__ == "__main__":
    main()
