#!/usr/bin/env python3
"""Junction areas of a drawn cell's devices, from its extraction."""

import argparse
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


def read_extracted(path):
    """The flat extraction's MOSFETs as dicts of nets, model and sizes."""
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or "sky130_fd_pr__" not in line:
            continue
        params = dict(word.split("=") for word in words[6:])
        device = {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "model": words[5]}
        device |= {key: float(params[key]) for key in ("w", "l") + JUNCTIONS}
        devices.append(device)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def read_subckts(paths):
    """Every subcircuit of the files as {name: (ports, lines of its body)}."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S):
            lines = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
            found[name] = (ports.split(), lines, Path(path))
    return found


def flatten(top, cells):
    """The top's MOSFETs one level down, their nets named as a flat extraction names them."""
    ports, body, _ = cells[top]
    devices = []
    for instance in body:
        name, nets, cell = instance[0], instance[1:-1], instance[-1]
        if cell not in cells:
            raise ValueError(f"{top}: {name} uses {cell}, which no file given holds")
        inner_ports, inner_body, _ = cells[cell]
        mapping = dict(zip(inner_ports, nets))
        for words in inner_body:
            params = dict(word.split("=") for word in words[6:])
            flat = [mapping.get(net, f"{name}_{net}") for net in words[1:4]]
            devices.append({"cell": cell, "device": words[0], "instance": name, "d": flat[0], "g": flat[1],
                            "s": flat[2], "model": words[5], "w": float(params["w"]), "l": float(params["l"])})
    return devices


def key(device):
    return device["model"], round(device["l"], 4), device["g"], frozenset((device["d"], device["s"]))


def match(extracted, schematic):
    """Junctions of each schematic device, {(cell, device): [(ad, as, pd, ps) of each instance]}.

    Devices with the same nets share their fingers' junctions evenly, since the extraction's split
    between identical fingers follows the drawing's order, not the schematic's."""
    groups = {}
    for device in schematic:
        groups.setdefault(key(device), []).append(device)
    fingers = {}
    for device in extracted:
        fingers.setdefault(key(device), []).append(device)
    problems = [f"{d['name']} {d['d']} {d['g']} {d['s']} w={d['w']} is in no schematic device"
                for k, found in fingers.items() if k not in groups for d in found]

    found = {}
    for k, devices in groups.items():
        drawn = fingers.get(k, [])
        wanted = sum(device["w"] for device in devices)
        got = sum(finger["w"] for finger in drawn)
        if abs(wanted - got) > 1e-6:
            names = ", ".join(f"{d['instance']}/{d['device']}" for d in devices)
            problems.append(f"{names}: {wanted:g} um in the schematic, {got:g} um drawn")
            continue
        drain = devices[0]["d"]
        total = dict.fromkeys(JUNCTIONS, 0.0)
        for finger in drawn:
            swap = finger["d"] != drain
            total["ad"] += finger["as" if swap else "ad"]
            total["as"] += finger["ad" if swap else "as"]
            total["pd"] += finger["ps" if swap else "pd"]
            total["ps"] += finger["pd" if swap else "ps"]
        for device in devices:
            share = device["w"] / wanted
            values = [total[name] * share for name in JUNCTIONS]
            if device["d"] != drain:
                values = [values[1], values[0], values[3], values[2]]
            found.setdefault((device["cell"], device["device"]), []).append(tuple(values))
    if problems:
        raise ValueError("the extraction does not match the schematic:\n  " + "\n  ".join(problems))
    return found


def number(value, places):
    return f"{value:.{places}f}".rstrip("0").rstrip(".")


def averaged(found):
    """One set of junctions per subcircuit device, the mean over its instances, with the spread."""
    result = {}
    for name, instances in found.items():
        mean = tuple(sum(values[i] for values in instances) / len(instances) for i in range(4))
        spread = max(max(values[i] for values in instances) - min(values[i] for values in instances) for i in range(4))
        result[name] = (mean, spread)
    return result


def rewrite(path, values):
    """Write the junctions into the netlist's device lines; returns the lines changed."""
    lines = Path(path).read_text().splitlines()
    cell = None
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        if not words or (cell, words[0]) not in values:
            continue
        (ad, as_, pd, ps), _ = values[(cell, words[0])]
        new = line
        for name, value, places in (("ad", ad, 4), ("as", as_, 4), ("pd", pd, 3), ("ps", ps, 3)):
            new = re.sub(rf"\b{name}=\S+", f"{name}={number(value, places)}", new)
        changed += new != line
        lines[index] = new
    Path(path).write_text("\n".join(lines) + "\n")
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the flat extraction, as signoff extract writes it")
    parser.add_argument("top", help="the top subcircuit's name")
    parser.add_argument("netlists", nargs="+", help="the files of the top and of every cell it uses")
    parser.add_argument("--write", action="store_true", help="write the junctions into the netlists")
    args = parser.parse_args()

    print(f"junctions: matching {args.extracted} to {args.top}", file=sys.stderr)
    cells = read_subckts(args.netlists)
    try:
        values = averaged(match(read_extracted(args.extracted), flatten(args.top, cells)))
    except ValueError as error:
        sys.exit(f"junctions: {error}")
    for (cell, device), (mean, spread) in sorted(values.items()):
        note = f"  instances differ by up to {spread:.4f}" if spread > 1e-4 else ""
        print(f"{cell} {device} " + " ".join(f"{name}={number(v, 4)}" for name, v in zip(JUNCTIONS, mean)) + note)
    if args.write:
        for path in sorted({cells[cell][2] for cell, _ in values}):
            print(f"junctions: {rewrite(path, values)} lines changed in {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
