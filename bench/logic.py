#!/usr/bin/env python3
"""Cycle control benches in Icarus, on the RTL and on the gate netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = {
    "rtl": ROOT / "rtl" / "aurt_ctrl.sv",
    "gate": ROOT / "build" / "rtl" / "aurt_ctrl.v",
}
BENCHES = {
    "tb_ctrl": "failures",
    "tb_reset": "unknown_outputs",
}
TOOLS = ("make", "yosys", "iverilog", "vvp")
TIME_LIMIT_S = 600


class BenchError(Exception):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} is missing")
    return models


def run(command, log, cwd=ROOT):
    try:
        result = subprocess.run(
            command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=TIME_LIMIT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIME_LIMIT_S} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed, see {log}")
    return result.stdout


def read_figure(text, name, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log} has {len(values)} lines '{name} = N', expected one")
    return int(values[0])


def main():
    # Check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    models = kit_models()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Build the gate netlist
    print("logic: synthesising the gate netlist", flush=True)
    run(["make", "rtl"], work / "make.log")

    # Compile and run each bench on each design
    totals = dict.fromkeys(BENCHES.values(), 0)
    for design, source in DESIGNS.items():
        for bench, figure in BENCHES.items():
            name = f"{design}_{bench}"
            image = work / f"{name}.vvp"
            run(
                ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", image,
                 ROOT / "tests" / "logic" / f"{bench}.sv", source, *models],
                work / f"{name}.compile.log",
            )
            log = work / f"{name}.log"
            value = read_figure(run(["vvp", "-n", image], log), figure, log)
            totals[figure] += value
            print(f"logic: {design} {bench}: {value} {figure.replace('_', ' ')}", flush=True)

    # Report
    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
