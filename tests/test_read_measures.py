"""Read bench measures on known waveforms."""
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as benches  # noqa: E402

VDD = 1.8

# Event times in ns after the clock edge, and pair differentials in mV at trip and at sae.
# Every figure of LARGE differs from the same figure of SMALL.
LARGE = {"clk": 0.2, "pre": 0.5, "rwl": 0.8, "wl": 1.0, "ramp": 0.25, "trip": 1.6, "sae": 1.9,
         "tail": 2.05, "wloff": 2.6, "saeoff": 3.4, "q": 3.6, "preon": 3.8,
         "bl": (150, 420), "dl": (120, 380), "sa": (60, 900)}
SMALL = {"clk": 0.2, "pre": 0.45, "rwl": 0.6, "wl": 0.9, "ramp": 0.15, "trip": 1.3, "sae": 1.5,
         "tail": 1.6, "wloff": 2.0, "saeoff": 2.6, "q": 2.5, "preon": 2.9,
         "bl": (100, 250), "dl": (80, 220), "sa": (40, 700)}

PAIRS = (("bl", "vdiff_mv", "bitline_at_trip_mv"),
         ("dl", "dataline_mv", "dataline_at_trip_mv"),
         ("sa", "latch_mv", "latch_at_trip_mv"))

# The lines preset every measured time to -1 s.
SENTINEL_NS = -1e9


@dataclass
class Read:
    tag: str
    edge: float
    expect: int
    column: int
    timing: dict
    sae_rises: bool = True
    row: int = 15
    previous: int | None = None

    def bit(self, bit):
        return (self.expect >> bit) & 1

    def changes(self, bit):
        """Whether q of the bit changes in this read, so that its access is timed."""
        return self.previous is None or (self.previous >> bit) & 1 != self.bit(bit)


class Wave:
    """Node voltage as piecewise-linear points in time order."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def at(self, time, level):
        self.points.append((time, level))
        self.level = level

    def ramp(self, center, level, width=0.1):
        self.at(center - width / 2, self.level)
        self.at(center + width / 2, level)

    def source(self):
        return "pwl(" + " ".join(f"{time:.4f}n {level:.4f}" for time, level in self.points) + ")"


def pair_nodes(bit, column):
    return {"bl": (f"xmacro.bl{4 * bit + column}", f"xmacro.blb{4 * bit + column}"),
            "dl": (benches.data_line(bit), benches.data_line(bit, "b")),
            "sa": (benches.sense_node(bit, "sa"), benches.sense_node(bit, "sab"))}


def drive(reads):
    """Waveforms of every node the measures use, read after read."""
    waves = {}

    def wave(node, level=0.0):
        return waves.setdefault(node, Wave(level))

    for read in reads:
        edge, timing = read.edge, read.timing

        # drive the clock and control lines
        wave("clk").ramp(edge + timing["clk"], VDD)
        wave("clk").ramp(edge + 10, 0)
        wave("xmacro.pre_n").ramp(edge + timing["pre"], VDD)
        wave("xmacro.pre_n").ramp(edge + timing["preon"], 0)
        wave("xmacro.rwl").ramp(edge + timing["rwl"], VDD)
        wave("xmacro.rwl").ramp(edge + timing["wloff"], 0)
        wave(f"xmacro.wl{read.row}").ramp(edge + timing["wl"], VDD, timing["ramp"])
        wave(f"xmacro.wl{read.row}").ramp(edge + timing["wloff"], 0)
        wave("xmacro.trip").ramp(edge + timing["trip"], VDD)
        wave("xmacro.trip").ramp(edge + timing["preon"], 0)
        sae = wave("xmacro.sae")
        if read.sae_rises:
            sae.ramp(edge + timing["sae"], VDD)
            sae.ramp(edge + timing["saeoff"], 0)

        for bit in range(4):
            # start each output from the level before, the opposite one without a word before
            one = read.bit(bit)
            q = wave(f"q{bit}", VDD * (not one))
            q.ramp(edge - 5, VDD * (one if not read.changes(bit) else not one))
            q.ramp(edge + timing["q"], VDD * one)

            # The high side droops by 20 mV and 40 mV, so that a pair taken at the wrong time is seen.
            for key, (node, complement) in pair_nodes(bit, read.column).items():
                high, low = (node, complement) if one else (complement, node)
                at_trip, at_sae = (value + 10 * bit for value in timing[key])
                for name, drop_trip, drop_sae in ((high, 20, 40), (low, 20 + at_trip, 40 + at_sae)):
                    pair = wave(name, VDD)
                    pair.at(edge + 0.5, VDD)
                    pair.at(edge + timing["trip"], VDD - drop_trip / 1e3)
                    pair.at(edge + timing["sae"], VDD - drop_sae / 1e3)
                    pair.at(edge + timing["preon"], VDD - drop_sae / 1e3)
                    pair.at(edge + timing["preon"] + 0.3, VDD)

            tail = wave(benches.sense_node(bit, "saed"))
            tail.ramp(edge + timing["tail"], VDD)
            tail.ramp(edge + timing["saeoff"] + 0.1, 0)
    return waves


def deck(reads):
    bench = benches.read_deck().splitlines()
    lines = ["read measures on known waveforms", "", "vsupply vdd 0 1.8", "rsupply vdd 0 1k"]
    for index, (node, wave) in enumerate(drive(reads).items()):
        lines.append(f"vnode{index} {node} 0 {wave.source()}")
        lines.append(f"rnode{index} {node} 0 1k")
    lines += benches.window_source([read.edge for read in reads], benches.WINDOW_STEP_PS)

    # copy the solver options and level presets of the read bench
    lines += [".control", "set num_threads=1"]
    lines += [line for line in bench if line.startswith(("option ", "tran "))]
    lines += [line for line in bench if line.startswith(("let half", "let low10", "let high90"))]
    for read in reads:
        lines += benches.read_measures(read.tag, read.edge, read.expect, read.column, read.row, read.previous)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, reads):
    """Run the deck and return the printed figures in order and the log."""
    return run_deck(folder, deck(reads))


def run_deck(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "read.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = [(name, float(value)) for name, value in
               re.findall(r"^([a-z_]+) = (\S+)$", result.stdout, re.MULTILINE)]
    assert figures, f"ngspice printed no figure:\n{log[-3000:]}"
    return figures, log


def expected(read):
    """Figures of one read in print order, from its own waveforms."""
    timing = read.timing

    def time(event):
        if event in ("sae", "saeoff") and not read.sae_rises:
            return SENTINEL_NS
        return read.edge + timing[event]

    def ps(later, earlier):
        return (time(later) - time(earlier)) * 1e3

    figures = []
    for bit in range(4):
        if read.changes(bit):
            figures.append(("access_ns", time("q") - time("clk")))
        for key, at_sae, at_trip in PAIRS:
            trip_mv, sae_mv = (value + 10 * bit for value in timing[key])
            # Both sides of a pair stay at the -1 preset when sae is missing.
            figures.append((at_sae, sae_mv if read.sae_rises else 0.0))
            figures.append((at_trip, trip_mv))
        figures.append(("margin_tail_after_sae_ps", ps("tail", "sae")))
    lead = (time("wl") - time("rwl")) - (time("sae") - time("trip"))
    figures += [
        ("margin_wordline_after_precharge_off_ps", ps("wl", "pre")),
        ("margin_rwl_after_precharge_off_ps", ps("rwl", "pre")),
        ("lead_minus_trip_to_sae_ps", lead * 1e3),
        ("margin_wordline_fall_after_sae_ps", ps("wloff", "sae")),
        ("margin_precharge_after_wordline_ps", ps("preon", "wloff")),
        ("margin_precharge_after_sae_ps", ps("preon", "saeoff")),
        ("wordline_rise_ps", timing["ramp"] * 0.8 * 1e3),
        ("rwl_after_clk_ns", time("rwl") - time("clk")),
        ("wordline_after_clk_ns", time("wl") - time("clk")),
        ("trip_after_wordline_ps", ps("trip", "wl")),
        ("sae_after_wordline_ps", ps("sae", "wl")),
    ]
    return figures


def split(figures, reads):
    """Printed figures cut into one list a read."""
    sizes = [len(expected(read)) for read in reads]
    assert len(figures) == sum(sizes), f"{len(figures)} figures printed for {sizes}"
    parts, start = [], 0
    for size in sizes:
        parts.append(figures[start:start + size])
        start += size
    return parts


def check(printed, read):
    want = expected(read)
    assert [name for name, _ in printed] == [name for name, _ in want]
    for index, ((name, value), (_, target)) in enumerate(zip(printed, want)):
        assert value == pytest.approx(target, rel=2e-3, abs=1e-3), f"{read.tag} figure {index} {name}"


def failed_measures(log):
    return re.findall(r"^\s*meas tran (\S+) .*failed!\s*$", log, re.MULTILINE)


def test_known_timing(tmp_path):
    print("timing one read of 1111 on known waveforms")
    reads = [Read("r5", 100.0, 0b1111, 2, LARGE)]
    figures, log = simulate(tmp_path, reads)
    check(split(figures, reads)[0], reads[0])
    assert figures[0] == ("access_ns", pytest.approx(3.4, rel=2e-3))
    assert figures[1] == ("vdiff_mv", pytest.approx(420, rel=2e-3))
    assert failed_measures(log) == []


@pytest.mark.parametrize("first, second", [(LARGE, SMALL), (SMALL, LARGE)], ids=["large_first", "small_first"])
def test_reads_keep_their_own_figures(tmp_path, first, second):
    print("timing two reads of unequal figures on one column")
    reads = [Read("r5", 100.0, 0b1111, 2, first), Read("r6", 120.0, 0b1111, 2, second)]
    figures, log = simulate(tmp_path, reads)
    for printed, read in zip(split(figures, reads), reads):
        check(printed, read)
    assert failed_measures(log) == []


def test_sign_follows_the_data(tmp_path):
    print("timing a read of 0000 and a read of 1111")
    reads = [Read("r4", 100.0, 0b0000, 3, LARGE), Read("r6", 120.0, 0b1111, 2, SMALL)]
    figures, log = simulate(tmp_path, reads)
    differentials = {figure for _, at_sae, at_trip in PAIRS for figure in (at_sae, at_trip)}
    for printed, read in zip(split(figures, reads), reads):
        check(printed, read)
        assert all(value > 0 for name, value in printed if name in differentials)
    assert failed_measures(log) == []


@pytest.mark.parametrize("word, previous", [(0b0101, 0b1111), (0b1010, 0b0101)], ids=["two_bits_change", "every_bit_changes"])
def test_mixed_word_after_another_word(tmp_path, word, previous):
    print(f"timing a read of {word:04b} from row 14 after a read of {previous:04b}")
    reads = [Read("r9", 100.0, word, 1, LARGE, row=14, previous=previous)]
    figures, log = simulate(tmp_path, reads)
    check(split(figures, reads)[0], reads[0])
    changed = sum(reads[0].changes(bit) for bit in range(4))
    assert [name for name, _ in figures].count("access_ns") == changed
    differentials = {figure for _, at_sae, at_trip in PAIRS for figure in (at_sae, at_trip)}
    assert all(value > 0 for name, value in figures if name in differentials)
    assert failed_measures(log) == []


def check_missing_sae(tmp_path, broken_first):
    first, second = ("r5", 100.0), ("r6", 120.0)
    good_place, broken_place = (second, first) if broken_first else (first, second)
    good = Read(*good_place, 0b1111, 2, LARGE)
    broken = Read(*broken_place, 0b1111, 2, SMALL, sae_rises=False)
    reads = sorted((good, broken), key=lambda read: read.edge)
    figures, log = simulate(tmp_path, reads)
    parts = dict(zip((read.tag for read in reads), split(figures, reads)))

    # compare both reads with their own figures
    check(parts[good.tag], good)
    check(parts[broken.tag], broken)
    for (name, value), (_, other) in zip(parts[broken.tag], parts[good.tag]):
        assert value != pytest.approx(other, rel=2e-3), f"{broken.tag} {name} copies {good.tag}"

    # expect failed measures for sae, its fall and the 24 values taken at sae
    failed = failed_measures(log)
    assert f"{broken.tag}_sae" in failed and f"{broken.tag}_saeoff" in failed
    assert len(failed) == 26
    assert all(name.startswith(f"{broken.tag}_sae") for name in failed)


def test_missing_sae_in_the_last_read(tmp_path):
    print("timing a good read, then a read whose sae never rises")
    check_missing_sae(tmp_path, broken_first=False)


def test_missing_sae_ahead_of_another_read(tmp_path):
    print("timing a read whose sae never rises, then a good read")
    check_missing_sae(tmp_path, broken_first=True)


# wordline enable behind the predecode

# Row 3 to row 4 raises pa0 and pb1 and drops pa3 and pb0.
PREDECODE = (("xmacro.xdec.pa0", 0), ("xmacro.xdec.pa3", VDD), ("xmacro.xdec.pb1", 0), ("xmacro.xdec.pb0", VDD))


def predecode_lines():
    """The read deck's lines that time the enable behind the predecode, and their clock edge (ns)."""
    bench = benches.read_deck().splitlines()
    start = next(index for index, line in enumerate(bench) if "predecode" in line and line.startswith("*"))
    stop = bench.index("", start)
    lines = bench[start:stop]
    edges = {float(edge) for edge in re.findall(r"from=([-\d.]+)n", "\n".join(lines))}
    assert len(edges) == 1, f"the predecode lines search from {sorted(edges)}"
    return lines, edges.pop()


def predecode_deck(enable_ns, settle_ns):
    """Enable rising enable_ns after the edge, each predecode line switching at its settle_ns."""
    bench = benches.read_deck().splitlines()
    lines, edge = predecode_lines()
    waves = {"xmacro.xdec.wen": (0.0, enable_ns)}
    waves.update({node: (start, settle) for (node, start), settle in zip(PREDECODE, settle_ns)})
    deck = ["predecode margin on known waveforms", "", "vsupply vdd 0 1.8", "rsupply vdd 0 1k"]
    for index, (node, (start, time)) in enumerate(waves.items()):
        wave = Wave(start)
        wave.at(edge + 0.2, start)
        wave.ramp(edge + time, VDD - start)
        deck += [f"vnode{index} {node} 0 {wave.source()}", f"rnode{index} {node} 0 1k"]
    deck += [".control", "set num_threads=1"]
    deck += [line for line in bench if line.startswith(("option ", "tran ", "let half"))]
    deck += lines + [".endc", ".end"]
    return "\n".join(deck) + "\n"


# Each line is the latest once with the others rising in time, and once with them falling.
SETTLE_NS = (0.9, 1.05, 1.2, 1.35)
ROTATIONS = [[SETTLE_NS[(index + shift) % 4] for index in range(4)] for shift in range(4)]
ORDERS = ROTATIONS + [order[::-1] for order in ROTATIONS]


def order_name(index, settle_ns):
    latest = PREDECODE[settle_ns.index(max(settle_ns))][0].rsplit(".", 1)[1]
    return f"latest_{latest}_" + ("forward" if index < len(ROTATIONS) else "reversed")


@pytest.mark.parametrize("settle_ns", ORDERS, ids=[order_name(index, order) for index, order in enumerate(ORDERS)])
@pytest.mark.parametrize("enable_ns, margin_ps", [(1.6, 250.0), (1.25, -100.0)], ids=["after", "before"])
def test_enable_behind_the_latest_predecode(tmp_path, settle_ns, enable_ns, margin_ps):
    print(f"timing the enable at {enable_ns} ns against predecode lines at {settle_ns} ns")
    figures, log = run_deck(tmp_path, predecode_deck(enable_ns, settle_ns))
    assert figures == [("margin_enable_after_predecode_ps", pytest.approx(margin_ps, abs=2.0))]
    assert failed_measures(log) == []
