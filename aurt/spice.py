"""ngspice runs and tables"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

# A failed ngspice run often exits 0, so its log is read as well.
FAILURE = re.compile(
    r"^\s*error\b|not a valid|ignored|could not find|no such vector|aborted|interrupted"
    r"|too small|doanalyses|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def signoff_corner(environ=os.environ):
    """The corner and files that signoff hands a command bench."""
    try:
        return Corner(
            name=environ["SIGNOFF_CORNER"],
            vdd=float(environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            seed=environ.get("SIGNOFF_SEED", ""),
            header=Path(environ["SIGNOFF_HEADER"]),
            netlist=Path(environ["SIGNOFF_NETLIST"]),
            folder=Path(environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SpiceError(f"signoff variable {missing} is not set") from None


def run(deck, timeout=300):
    """Run a deck in batch mode in its own folder and return the log."""
    deck = Path(deck)
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = deck.with_suffix(".log")

    # run ngspice
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck} did not finish in {timeout} s") from None
    log_path.write_text(result.stdout)

    # check exit code and log
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {log_path}")
    failure = FAILURE.search(result.stdout)
    if failure:
        start = result.stdout.rfind("\n", 0, failure.start()) + 1
        end = result.stdout.find("\n", failure.end())
        line = result.stdout[start : end if end >= 0 else None].strip()
        raise SpiceError(f"ngspice reported '{line}', see {log_path}")
    return result.stdout


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} has no data rows")

    # parse rows
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}:{number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    if len(set(names)) != len(names):
        raise SpiceError(f"{path} repeats a column name")
    return {name: data[:, column] for column, name in enumerate(names)}
