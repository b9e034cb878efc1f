"""Probed and initial-condition nodes against the netlists that each bench reads."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as benches  # noqa: E402

# Decks and the configuration that runs each
DECKS = {"pattern.sp": "signoff/aurt.toml", "read.sp": "signoff/aurt.toml", "power.sp": "signoff/aurt.toml",
         "leakage.sp": "signoff/aurt.toml", "slice.sp": "signoff/aurt.toml",
         "slice_drawn.sp": "signoff/aurt_slice.toml"}

PROBE = re.compile(r"\bv\(([^()\s,]+)\)")


def elements(lines):
    """Each element line as (name, nodes, cell), where cell is a subcircuit's name or None."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+" or "=" in words[0]:
            continue
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1], plain[-1]))
        elif kind == "m":
            found.append((words[0], words[1:5], None))
        elif kind in "crlvie":
            found.append((words[0], words[1:3], None))
    return found


def read_subcircuits(text, into):
    """Add every subcircuit of a netlist text to into, by name: its ports and elements."""
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
            body = []
            index += 1
            while not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            into[name] = (ports, elements(body))
        index += 1
    return into


def top_level(text):
    """Elements of a deck outside its subcircuits and control block."""
    lines, inside = [], False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith((".subckt", ".control")):
            inside = True
        elif lowered.startswith((".ends", ".endc")):
            inside = False
        elif not inside:
            lines.append(line)
    return elements(lines)


def extracted(config, cells):
    """Extract the drawn cells of a configuration and return their netlists' subcircuits."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the drawn cells can't be extracted")
    subprocess.run(["make", "-s", "layout"], cwd=ROOT, check=True)
    run = subprocess.run(["signoff", "extract", config, *sorted(cells)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        pytest.fail(f"signoff extract {config} failed:\n{run.stdout}{run.stderr}")
    found = {}
    for cell in cells:
        read_subcircuits((ROOT / "build" / "extracted" / f"{cell}.spice").read_text(), found)
    return found


def netlists(config):
    """Every subcircuit that the configuration's benches read, drawn cells from their extraction."""
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    found = {}
    for path in sorted((ROOT / "netlist").glob("*.sp")) + [ROOT / "build" / "rtl" / "aurt_ctrl.sp"]:
        read_subcircuits(path.read_text(), found)
    drawn = benches.drawn_cells(config)
    if drawn:
        found.update(extracted(config, drawn))
    return found


def missing(path, top, subcircuits):
    """Why a hierarchical node does not exist, or None where it does."""
    parts = path.split(".")
    nets = {node for _, nodes, _ in top for node in nodes}
    scope = top
    for depth, instance in enumerate(parts[:-1]):
        cells = {name.lower(): cell for name, _, cell in scope}
        cell = cells.get(instance.lower())
        if cell is None:
            return f"no instance {'.'.join(parts[:depth + 1])}"
        if cell not in subcircuits:
            return f"{'.'.join(parts[:depth + 1])} is a {cell}, whose netlist is not read here"
        ports, scope = subcircuits[cell]
        nets = set(ports) | {node for _, nodes, _ in scope for node in nodes}
    if parts[-1] not in nets:
        return f"no net {parts[-1]} in {'.'.join(parts[:-1]) or 'the deck'}"
    return None


def probed(text):
    """Nodes that a deck saves, measures or sets an initial condition on."""
    nodes, inside = set(), False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            inside = True
        elif lowered.startswith(".endc"):
            inside = False
        elif inside and lowered.startswith("save "):
            nodes |= {word for word in line.split()[1:] if "(" not in word}
        if inside or lowered.startswith(".ic"):
            nodes |= set(PROBE.findall(line))
    return nodes


@pytest.fixture(scope="module")
def configurations():
    return {config: netlists(config) for config in sorted(set(DECKS.values()))}


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_every_probed_node_exists(deck, configurations):
    text = (ROOT / "bench" / deck).read_text()
    top = top_level(text)
    subcircuits = configurations[DECKS[deck]]
    nodes = probed(text)
    print(f"checking {len(nodes)} probed nodes of {deck} against {DECKS[deck]}")
    assert nodes
    faults = {node: missing(node, top, subcircuits) for node in sorted(nodes)}
    assert {node: why for node, why in faults.items() if why} == {}


def test_missing_nodes_are_found():
    print("checking the node search on a made-up deck")
    subcircuits = read_subcircuits(".subckt inner a b\nm1 a b mid mid nfet\n.ends\n"
                                   ".subckt outer p\nx1 p q inner\n.ends\n", {})
    top = top_level("title\nx0 n0 outer\nc0 n0 0 1f\n")
    assert missing("x0.x1.mid", top, subcircuits) is None
    assert missing("x0.q", top, subcircuits) is None
    assert missing("n0", top, subcircuits) is None
    assert missing("x0.x1.sa", top, subcircuits) == "no net sa in x0.x1"
    assert missing("x0.x2.mid", top, subcircuits) == "no instance x0.x2"
    assert missing("x0.x1_mid", top, subcircuits) == "no net x1_mid in x0"
