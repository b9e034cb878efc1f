"""Column slice schematic."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist"


def subcircuits(path):
    text = (NETLIST / path).read_text()
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S):
        lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
        found[name] = (ports.split(), lines)
    return found


def test_slice_holds_no_wire_capacitor():
    print("looking for capacitors under aurt_slice")
    found = {}
    for path in ["aurt_slice.sp", "aurt_bit.sp", "aurt_replica.sp", "aurt_precharge.sp", "aurt_colmux.sp",
                 "aurt_sense.sp", "aurt_write.sp"]:
        found |= subcircuits(path)
    pending, seen = ["aurt_slice"], set()
    while pending:
        name = pending.pop()
        seen.add(name)
        for line in found[name][1]:
            assert not line.lower().startswith("c"), f"{name}: {line}"
            if line.lower().startswith("x") and (model := line.split()[-1]) in found and model not in seen:
                pending.append(model)
    assert {"aurt_bit", "aurt_replica", "aurt_sense"} <= seen
