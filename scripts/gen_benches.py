#!/usr/bin/env python3
"""Macro bench writer: stimulus, loads and checks for the read, pattern and power decks."""
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_array  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PERIOD_NS = 20.0
FIRST_EDGE_NS = 20.0
# Inputs change on the falling clock edge. Their breakpoints then coincide with the
# clock's, and the solver restarts its time step twice a cycle instead of three times.
SETUP_NS = 10.0
EDGE_NS = 0.15
WORDS = 64
BLOCKS = ("control", "decoder", "precharge", "sense", "write", "replica", "selftime")

# Sense windows, from the clock edge: every read's wordline, trip and sae fall inside.
WINDOW_NS = (0.5, 4.0)
WINDOW_STEP_PS = 20
# The pattern bench checks data alone, so it runs at trtol=20 and holds its sense windows to
# steps of about 80 ps with a sine pair of 3.6 GHz. Its halved deck runs at trtol=5, which
# halves the steps outside the windows, with 3.2 GHz, which holds the window steps to 35 ps.
PATTERN_WINDOW_NS = (0.5, 3.6)
PATTERN_WINDOW_GHZ = 3.6
PATTERN_TRTOL = 20
PATTERN_HALVED_GHZ = 3.2
PATTERN_HALVED_TRTOL = 5
# Outside its sense windows the pattern bench lets the solver take up to 2 ns, a fifth
# less CPU than 1 ns at tt.
PATTERN_MAX_STEP_NS = 2.0


@dataclass
class Cycle:
    select: bool
    write: bool
    address: int
    data: int
    expect: int | None = None


def word_bits(value):
    return [(value >> bit) & 1 for bit in range(4)]


def checkerboard(address):
    row, column = address >> 2, address & 3
    return 0b1111 if (row + column) % 2 else 0b0000


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def pwl(levels, times):
    """Piecewise-linear source text from (time, level) changes, levels 0 or 1."""
    if len(levels) != len(times) or not levels:
        raise ValueError("one level is needed for each time")
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"levels must be 0 or 1, got {levels}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must rise")
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE_NS, level))
    text = []
    for time, level in points:
        text.append(f"{time:.3f}n {'{vdd}' if level else '0'}")
    return "pwl(" + " ".join(text) + ")"


def input_waves(cycles):
    """Per-pin levels, changed SETUP_NS before each rising edge."""
    times = [0.0] + [edge_ns(i) - SETUP_NS for i in range(len(cycles))]
    idle = Cycle(False, False, 0, 0)
    waves = {}
    sequence = [idle] + list(cycles)
    waves["csn"] = [0 if c.select else 1 for c in sequence]
    waves["wen"] = [0 if c.write else 1 for c in sequence]
    for bit in range(6):
        waves[f"a{bit}"] = [(c.address >> bit) & 1 for c in sequence]
    for bit in range(4):
        waves[f"d{bit}"] = [(c.data >> bit) & 1 for c in sequence]
    return times, waves


def clock_wave(count):
    points = ["0n 0"]
    for i in range(count):
        rise = edge_ns(i)
        fall = rise + PERIOD_NS / 2
        points.append(f"{rise:.3f}n 0 {rise + EDGE_NS:.3f}n {{vdd}}")
        points.append(f"{fall:.3f}n {{vdd}} {fall + EDGE_NS:.3f}n 0")
    return "pwl(" + " ".join(points) + ")"


def deck_head(title, cycles, stored=None, split=False):
    """Sources, macro and loads; stored maps addresses to words held in the array from the start.

    With split, each periphery block is fed through its own 0 V source, named v<block>.
    """
    times, waves = input_waves(cycles)
    lines = [title, ""]
    lines.append(".include $ROOT/netlist/aurt_macro.sp")
    lines.append(".include $ROOT/build/rtl/aurt_ctrl.sp")
    lines.append("")
    if stored is None:
        lines.append("* supplies, ramped so that every latch starts from a real power-up")
        array_supply = "pwl(0 0 2n {vdd})"
    else:
        lines.append("* supplies")
        lines.append("* The array supply is on from the start, so that the stored words hold while the")
        lines.append("* periphery ramps up.")
        array_supply = "{vdd}"
    lines.append("vvdd vdd 0 pwl(0 0 2n {vdd})")
    lines.append(f"vvdda vdda 0 {array_supply}")
    lines.append("vvddio vddio 0 pwl(0 0 2n {vdd})")
    lines.append("")
    if stored is not None:
        lines += stored_conditions(stored)
    lines.append("* inputs through kit buffers")
    lines.append(f"vclk clk_src 0 {clock_wave(len(cycles))}")
    lines.append("xbclk clk_src 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2")
    for pin, levels in waves.items():
        lines.append(f"v{pin} {pin}_src 0 {pwl(levels, times)}")
        lines.append(f"xb{pin} {pin}_src 0 0 vddio vddio {pin} sky130_fd_sc_hd__buf_2")
    lines.append("")
    if split:
        lines.append("* one ammeter a block supply")
        for block in BLOCKS:
            lines.append(f"v{block} vdd vdd_{block} 0")
        supplies = " ".join(f"vdd_{block}" for block in BLOCKS)
    else:
        supplies = " ".join("vdd" for block in BLOCKS)
    lines.append("")
    lines.append("* macro")
    pins = "clk csn wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3"
    lines.append(f"xmacro {pins} {supplies} vdda 0 aurt_macro")
    lines.append("")
    lines.append("* outputs into a kit flop and 5 fF each")
    for bit in range(4):
        lines.append(f"xload{bit} 0 q{bit} 0 0 vddio vddio qload{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} q{bit} 0 5f")
    lines.append("")
    return lines


def stored_conditions(stored):
    """Initial conditions that put each stored word into its cells, one row a line."""
    lines = ["* words stored before the run"]
    for row in range(16):
        points = []
        for column in range(4):
            word = stored[address_of(row, column)]
            for bit, value in enumerate(word_bits(word)):
                cell = f"xmacro.xarray.xc{row}_{4 * bit + column}"
                high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
                points.append(f"v({cell}.q)={high} v({cell}.qb)={low}")
        lines.append(".ic " + " ".join(points))
    lines.append("")
    return lines


def tran_line(cycles, extra_ns=2.0, trtol=None, max_step_ns=1.0):
    """Transient over every cycle, with KLU and device bypass to shorten the run."""
    stop = edge_ns(len(cycles)) + extra_ns
    options = "option klu bypass=1" + (f" trtol={trtol}" if trtol else "")
    return f"{options}\ntran 0.1n {stop:.1f}n 0 {max_step_ns:g}n uic"


def data_checks(cycles):
    """Control lines that count the q bits of every read that differ from the expected word."""
    lines = ["let errors = 0", "let reads = 0", "* sample q just before the next rising edge"]
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        sample = edge_ns(index) + PERIOD_NS - 0.5
        for bit, value in enumerate(word_bits(cycle.expect)):
            name = f"q{index}_{bit}"
            lines.append(f"meas tran {name} find v(q{bit}) at={sample:.3f}n")
            lines.append(f"if {name} {'lt' if value else 'gt'} half")
            lines.append("let errors = errors + 1")
            lines.append("end")
        lines.append("let reads = reads + 1")
    return lines


def pattern_cycles():
    """Checkerboard, read-and-invert, inverse, then crossed-bit words."""
    cycles = []
    for address in range(WORDS):
        cycles.append(Cycle(True, True, address, checkerboard(address)))
        # deselected cycle after some writes, with a conflicting write on the pins
        if address % 8 == 7:
            cycles.append(Cycle(False, False, (address + 5) % WORDS, 0b1111 ^ checkerboard((address + 5) % WORDS)))
            cycles[-1].write = True
    for address in range(WORDS):
        cycles.append(Cycle(True, False, address, 0, checkerboard(address)))
        cycles.append(Cycle(True, True, address, 0b1111 ^ checkerboard(address)))
    for address in range(WORDS):
        cycles.append(Cycle(True, False, address, 0, 0b1111 ^ checkerboard(address)))
    words = {5: 0b0011, 22: 0b0101, 41: 0b1010, 63: 0b1100}
    for address, value in words.items():
        cycles.append(Cycle(True, True, address, value))
    cycles.append(Cycle(False, True, 5, 0b1111))
    for address, value in words.items():
        cycles.append(Cycle(True, False, address, 0, value))
    return cycles


def pattern_deck(ghz=PATTERN_WINDOW_GHZ, trtol=PATTERN_TRTOL):
    cycles = pattern_cycles()
    lines = deck_head("AURT pattern bench (written by scripts/gen_benches.py)", cycles)
    reads = [edge_ns(i) for i, c in enumerate(cycles) if c.select and not c.write]
    lines += sine_window(reads, ghz, PATTERN_WINDOW_NS)
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save clk q0 q1 q2 q3 vdd")
    lines.append(tran_line(cycles, trtol=trtol, max_step_ns=PATTERN_MAX_STEP_NS))
    lines.append("let half = v(vdd)[length(v(vdd)) - 1] / 2")
    lines.append("")
    lines += data_checks(cycles)
    lines.append('echo "errors = $&errors"')
    lines.append('echo "reads = $&reads"')
    lines.append("rusage time traniter tranpoints accept rejected trantime")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def address_of(row, column):
    return (row << 2) | column


# Reads after a change of column: row 14, the columns in the order read, from column 2, and its words
# Each word holds 0 in two bits and 1 in the other two, so that one read takes both values
# after its change of column, and every word differs from the one read before it.
MOVE_ROW = 14
MOVE_COLUMNS = (0, 2, 1, 2, 3, 2)
MOVE_WORDS = (0b0101, 0b0101, 0b1010, 0b0101)
# Row 13 holds one word in every column and is read last, after a change of column, so that
# every unselected column holds the bit that is read
SAME_ROW = 13
SAME_WORD = 0b0101
TIMED_ROWS = (MOVE_ROW, SAME_ROW, 15)


def read_stored():
    """Words held from the start: row 15 of columns 2 and 3 against the opposite in every other row
    but the two that the column-change reads take."""
    stored = {}
    for row in range(16):
        for column in range(4):
            address = address_of(row, column)
            if row == MOVE_ROW:
                stored[address] = MOVE_WORDS[column]
            elif row == SAME_ROW:
                stored[address] = SAME_WORD
            elif column == 2:
                stored[address] = 0b1111 if row == 15 else 0b0000
            elif column == 3:
                stored[address] = 0b0000 if row == 15 else 0b1111
            else:
                stored[address] = checkerboard(address)
    return stored


def read_cycles():
    """A write and a read that time the decoder and the write path, then the timed far-row reads.

    The first two timed reads each follow a write of the opposite word to the other column of
    their row, and each write repeats the stored word, so that the background stays opposite.
    Reads alone then move from column 2 to each other column and back, and on to column 0 of
    the row that holds one word throughout.
    """
    stored = read_stored()
    cycles = [Cycle(False, False, 0, 0)]
    cycles.append(Cycle(True, True, address_of(3, 3), stored[address_of(3, 3)]))
    cycles.append(Cycle(True, False, address_of(4, 3), 0, stored[address_of(4, 3)]))
    for column in (3, 2):
        other = 5 - column
        cycles.append(Cycle(True, True, address_of(15, other), stored[address_of(15, other)]))
        cycles.append(Cycle(True, False, address_of(15, column), 0, stored[address_of(15, column)]))
    for column in MOVE_COLUMNS:
        address = address_of(MOVE_ROW, column)
        cycles.append(Cycle(True, False, address, 0, stored[address]))
    address = address_of(SAME_ROW, 0)
    cycles.append(Cycle(True, False, address, 0, stored[address]))
    return cycles


# Cells of the instances that the decks probe through
INSTANCE_CELLS = {"xbit0": "aurt_bit", "xbit1": "aurt_bit", "xbit2": "aurt_bit", "xbit3": "aurt_bit",
                  "xbit": "aurt_bit", "xreplica": "aurt_replica", "xslice": "aurt_slice"}


def drawn_cells(config):
    """Cells that a sign-off configuration simulates from their extracted layout."""
    data = tomllib.loads((ROOT / config).read_text())
    library = data.get("library", {})
    drawn = {cell for cell in library.get("cells", []) if library.get("layout")}
    for cell in data.get("cell", []):
        if cell.get("layout", library.get("layout")):
            drawn.add(cell["name"])
        else:
            drawn.discard(cell["name"])
    return drawn


MACRO_DRAWN = drawn_cells("signoff/aurt.toml")
SLICE_DRAWN = drawn_cells("signoff/aurt_slice.toml")


def node(path, drawn):
    """A node by its hierarchical path, flattened below a drawn cell as its extraction names it.

    The extraction of a drawn cell is flat, so x1.n inside it becomes x1_n.
    """
    parts = path.split(".")
    for index, instance in enumerate(parts[:-1]):
        if INSTANCE_CELLS.get(instance) in drawn:
            return ".".join(parts[:index + 1] + ["_".join(parts[index + 1:])])
    return path


def sense_node(bit, net, drawn=MACRO_DRAWN):
    """A net of a bit's sense amplifier in the macro."""
    return node(f"xmacro.xbit{bit}.xsense.{net}", drawn)


def data_line(bit, side="", drawn=MACRO_DRAWN):
    return node(f"xmacro.xbit{bit}.dl{side}", drawn)


def meas_time(name, node, direction, after_ns, level="half"):
    """A crossing searched within one period, so that a missing edge never takes the next cycle's."""
    before_ns = after_ns + PERIOD_NS
    return [f"let {name} = -1",
            f"meas tran {name} when v({node})=$&{level} {direction}=1 from={after_ns:.3f}n to={before_ns:.3f}n"]


def meas_value(name, node, at):
    return [f"let {name} = -1", f"meas tran {name} find v({node}) at=$&{at}"]


def echo(figure, name, expression):
    """A named result and its printed figure."""
    return [f"let {name} = {expression}", f'echo "{figure} = $&{name}"']


def differential(tag, bit, place, node, complement, one):
    """Lines that take a node pair at the time named place; one gives the sign of the read."""
    high, low = (node, complement) if one else (complement, node)
    lines = meas_value(f"{tag}_{place}_hi{bit}", high, f"{tag}_{place}")
    lines += meas_value(f"{tag}_{place}_lo{bit}", low, f"{tag}_{place}")
    return lines, f"({tag}_{place}_hi{bit} - {tag}_{place}_lo{bit}) * 1e3"


def read_measures(tag, edge, expect, column, row=15, previous=None):
    """Measurement lines of one read of the word expect from a row at the clock edge edge (ns).

    Access is timed on the bits whose q changes from the word previous read before, or on every
    bit without it."""
    lines = []
    wordline = f"xmacro.wl{row}"
    lines += meas_time(f"{tag}_clk", "clk", "rise", edge - 1)
    lines += meas_time(f"{tag}_pre", "xmacro.pre_n", "rise", edge - 1)
    for event, node, direction in (("rwl", "xmacro.rwl", "rise"), ("wl", wordline, "rise"),
                                   ("trip", "xmacro.trip", "rise"), ("sae", "xmacro.sae", "rise"),
                                   ("wloff", wordline, "fall"), ("saeoff", "xmacro.sae", "fall"),
                                   ("preon", "xmacro.pre_n", "fall")):
        lines += meas_time(f"{tag}_{event}", node, direction, edge)
    lines += meas_time(f"{tag}_wl10", wordline, "rise", edge, "low10")
    lines += meas_time(f"{tag}_wl90", wordline, "rise", edge, "high90")
    before = word_bits(previous) if previous is not None else [None] * 4
    for bit, one in enumerate(word_bits(expect)):
        b = f"{bit}"
        if before[bit] != one:
            lines += meas_time(f"{tag}_q{b}", f"q{bit}", "rise" if one else "fall", edge)
            lines += echo("access_ns", f"{tag}_access{b}", f"({tag}_q{b} - {tag}_clk) * 1e9")
        bitline = f"xmacro.bl{4 * bit + column}"
        complement = f"xmacro.blb{4 * bit + column}"
        pairs = (("vdiff_mv", "bitline_at_trip_mv", bitline, complement, "bl"),
                 ("dataline_mv", "dataline_at_trip_mv", data_line(bit), data_line(bit, "b"), "dl"),
                 ("latch_mv", "latch_at_trip_mv", sense_node(bit, "sa"), sense_node(bit, "sab"), "sa"))
        for at_sae, at_trip, node, other, short in pairs:
            for place, figure in (("sae", at_sae), ("trip", at_trip)):
                taken, expression = differential(tag, f"{short}{b}", place, node, other, one)
                lines += taken
                lines += echo(figure, f"{tag}_{place}_{short}{b}", expression)
        lines += meas_time(f"{tag}_tail{b}", sense_node(bit, "saed"), "rise", edge)
        lines += echo("margin_tail_after_sae_ps", f"{tag}_tailgap{b}", f"({tag}_tail{b} - {tag}_sae) * 1e12")
    figures = (
        ("margin_wordline_after_precharge_off_ps", "wlpre", f"({tag}_wl - {tag}_pre) * 1e12"),
        ("margin_rwl_after_precharge_off_ps", "rwlpre", f"({tag}_rwl - {tag}_pre) * 1e12"),
        ("lead_minus_trip_to_sae_ps", "skew", f"(({tag}_wl - {tag}_rwl) - ({tag}_sae - {tag}_trip)) * 1e12"),
        ("margin_wordline_fall_after_sae_ps", "wlsae", f"({tag}_wloff - {tag}_sae) * 1e12"),
        ("margin_precharge_after_wordline_ps", "prewl", f"({tag}_preon - {tag}_wloff) * 1e12"),
        ("margin_precharge_after_sae_ps", "presae", f"({tag}_preon - {tag}_saeoff) * 1e12"),
        ("wordline_rise_ps", "wlrise", f"({tag}_wl90 - {tag}_wl10) * 1e12"),
        ("rwl_after_clk_ns", "rwlclk", f"({tag}_rwl - {tag}_clk) * 1e9"),
        ("wordline_after_clk_ns", "wlclk", f"({tag}_wl - {tag}_clk) * 1e9"),
        ("trip_after_wordline_ps", "tripwl", f"({tag}_trip - {tag}_wl) * 1e12"),
        ("sae_after_wordline_ps", "saewl", f"({tag}_sae - {tag}_wl) * 1e12"),
    )
    for figure, name, expression in figures:
        lines += echo(figure, f"{tag}_{name}", expression)
    return lines


def pwl_lines(source, points):
    """A PWL source's lines, eight points to a continuation line."""
    lines = [f"{source} pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines[-1] += ")"
    return lines


def window_source(edges, step_ps, window=WINDOW_NS):
    """A source with a breakpoint every step_ps in each sense window.

    ngspice cuts its step to a tenth of the gap after each breakpoint and doubles it back, so
    the steps in a window average about a quarter of step_ps.
    """
    points = ["0 0"]
    for edge in edges:
        start, stop = edge + window[0], edge + window[1]
        count = int(round((stop - start) * 1000 / step_ps))
        for index in range(count + 1):
            time = start + index * step_ps / 1000
            points.append(f"{time:.3f}n {'1m' if index % 2 else '0'}")
    lines = ["* time-step bound in each sense window"] + pwl_lines("vwindow window 0", points)
    return lines + ["rwindow window 0 1k", ""]


def sine_window(edges, ghz, window=WINDOW_NS):
    """Sources whose truncation error holds the time step in each sense window.

    A PWL envelope switches a sine and a cosine of ghz on in each window, each across 1 pF.
    The solver keeps the charge of both within its truncation error, which bounds the step to
    a near-constant fraction of the period. Only the envelope's corners are breakpoints. A
    breakpoint every step instead cuts the step tenfold after each one, to a quarter of the
    bound on average.
    """
    points = ["0 0"]
    for edge in edges:
        start, stop = edge + window[0], edge + window[1]
        points += [f"{start - 0.1:.3f}n 0", f"{start:.3f}n 1", f"{stop:.3f}n 1", f"{stop + 0.1:.3f}n 0"]
    lines = ["* time-step bound in each sense window"] + pwl_lines("venvelope envelope 0", points)
    lines.append(f"bsine sine 0 v = v(envelope) * sin(2 * pi * {ghz:g}e9 * time)")
    lines.append(f"bcosine cosine 0 v = v(envelope) * cos(2 * pi * {ghz:g}e9 * time)")
    lines.append("csine sine 0 1p")
    lines.append("ccosine cosine 0 1p")
    return lines + [""]


def read_deck(step_ps=WINDOW_STEP_PS):
    cycles = read_cycles()
    lines = deck_head("AURT read bench (written by scripts/gen_benches.py)", cycles, read_stored())
    reads = [i for i, c in enumerate(cycles) if c.select and not c.write]
    lines += window_source([edge_ns(i) for i in reads], step_ps)
    nodes = ["clk", "q0", "q1", "q2", "q3", "vdd", "xmacro.pre_n", "xmacro.rwl", f"xmacro.wl{MOVE_ROW}", f"xmacro.wl{SAME_ROW}",
             "xmacro.wl15", "xmacro.wl3", "xmacro.wl4", "xmacro.trip", "xmacro.sae", "xmacro.wr",
             "xmacro.xdec.wen", "xmacro.xdec.pa0", "xmacro.xdec.pa3", "xmacro.xdec.pb0",
             "xmacro.xdec.pb1"]
    nodes += [f"xmacro.bl{column}" for column in range(16)]
    nodes += [f"xmacro.blb{column}" for column in range(16)]
    nodes += [data_line(bit, side) for bit in range(4) for side in ("", "b")]
    nodes += [sense_node(bit, net) for bit in range(4) for net in ("sa", "sab", "saed")]
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(nodes))
    lines.append("* Tighten the truncation error to time the read")
    lines.append("* With the default trtol of 7, access at ss came out 269 ps late against a run")
    lines.append("* held to 12.5 ps steps. trtol=1 agrees with it within 10 ps, at twice the cost.")
    lines.append(tran_line(cycles, trtol=1))
    lines.append("let half = v(vdd)[length(v(vdd)) - 1] / 2")
    lines.append("let low10 = half * 0.2")
    lines.append("let high90 = half * 1.8")
    lines.append("")

    lines.append("* wordline enable behind the predecode, row 3 to row 4")
    index = next(i for i, c in enumerate(cycles) if c.select and c.address == address_of(4, 3))
    edge = edge_ns(index)
    lines += meas_time("en_on", "xmacro.xdec.wen", "rise", edge)
    for node, direction in (("pa0", "rise"), ("pa3", "fall"), ("pb1", "rise"), ("pb0", "fall")):
        lines += meas_time(f"pre_{node}", f"xmacro.xdec.{node}", direction, edge)
    lines.append("let settled = max(max(pre_pa0, pre_pa3), max(pre_pb1, pre_pb0))")
    lines += echo("margin_enable_after_predecode_ps", "en_margin", "(en_on - settled) * 1e12")
    lines.append("")

    lines.append("* write cycle, row 15: write driver and wordline off before precharge")
    index = next(i for i, c in enumerate(cycles) if c.write and c.address == address_of(15, 2))
    edge = edge_ns(index)
    lines += meas_time("w_wr_off", "xmacro.wr", "fall", edge)
    lines += meas_time("w_wl_off", "xmacro.wl15", "fall", edge)
    lines += meas_time("w_pre_on", "xmacro.pre_n", "fall", edge)
    lines += echo("margin_precharge_after_write_driver_ps", "w_margin_wr", "(w_pre_on - w_wr_off) * 1e12")
    lines += echo("margin_precharge_after_wordline_ps", "w_margin_wl", "(w_pre_on - w_wl_off) * 1e12")
    lines.append("")

    for previous, index in zip(reads, reads[1:]):
        cycle, before = cycles[index], cycles[index - 1]
        row, column = cycle.address >> 2, cycle.address & 3
        if row not in TIMED_ROWS:
            continue
        access = "a write to" if before.write else "a read of"
        lines.append(f"* read {cycle.expect:04b}, row {row}, column {column}, after {access} column {before.address & 3}")
        lines += read_measures(f"r{index}", edge_ns(index), cycle.expect, column, row, cycles[previous].expect)
        lines.append("")
    lines.append("rusage time traniter tranpoints accept rejected trantime")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def power_cycles():
    """Alternating writes and reads of changing data, two warm-up cycles first."""
    cycles = [Cycle(False, False, 0, 0), Cycle(False, False, 0, 0)]
    for step in range(8):
        address = (step * 21 + 7) % WORDS
        value = (0b0101, 0b1010, 0b0011, 0b1100)[step % 4]
        cycles.append(Cycle(True, True, address, value))
        cycles.append(Cycle(True, False, address, 0, value))
    return cycles


POWER_WARMUP = 4


def power_deck():
    cycles = power_cycles()
    lines = deck_head("AURT power bench (written by scripts/gen_benches.py)", cycles, split=True)
    start = edge_ns(POWER_WARMUP) - 1.0
    stop = edge_ns(len(cycles)) - 1.0
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save vdd q0 q1 q2 q3 i(vvdd) i(vvdda) " + " ".join(f"i(v{block})" for block in BLOCKS))
    lines.append(tran_line(cycles))
    lines.append("let supply = v(vdd)[length(v(vdd)) - 1]")
    lines.append(f"meas tran core_a avg i(vvdd) from={start:.3f}n to={stop:.3f}n")
    lines.append(f"meas tran array_a avg i(vvdda) from={start:.3f}n to={stop:.3f}n")
    lines.append("let power = -(core_a + array_a) * supply * 1e6")
    lines.append('echo "power_uw = $&power"')
    lines.append("* power of each block")
    lines.append("let array_uw = -array_a * supply * 1e6")
    lines.append('echo "array_supply_uw = $&array_uw"')
    for block in BLOCKS:
        lines.append(f"meas tran {block}_a avg i(v{block}) from={start:.3f}n to={stop:.3f}n")
        lines.append(f"let {block}_uw = {block}_a * supply * 1e6")
        lines.append(f'echo "{block}_uw = $&{block}_uw"')
    lines.append("let half = supply / 2")
    lines += data_checks(cycles)
    lines.append('echo "read_errors = $&errors"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_deck():
    """Array standby: cells hold the checkerboard, bitlines precharged, wordlines held low."""
    lines = ["AURT standby array leakage bench (written by scripts/gen_benches.py)", ""]
    for block in ("bitcell", "array", "precharge", "decoder"):
        lines.append(f".include $ROOT/netlist/aurt_{block}.sp")
    lines.append("")
    lines.append("* supplies; the precharge has its own so that the bitline current is seen")
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvdda vdda 0 {vdd}")
    lines.append("vvpre vpre 0 {vdd}")
    lines.append("")
    lines.append("* standby controls through kit buffers: precharge on, no access")
    lines.append("xbpre 0 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2")
    lines.append("xbacc 0 0 0 vdd vdd acc sky130_fd_sc_hd__buf_2")
    lines.append("xbrd 0 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2")
    lines.append("xbtrip 0 0 0 vdd vdd trip sky130_fd_sc_hd__buf_2")
    for bit in range(4):
        lines.append(f"xbra{bit} 0 0 0 vdd vdd ra{bit} sky130_fd_sc_hd__buf_2")
    lines.append("")
    lines.append("* array with its precharge and row decoder")
    bitlines = " ".join(f"bl{c}" for c in range(16)) + " " + " ".join(f"blb{c}" for c in range(16))
    wordlines = " ".join(f"wl{r}" for r in range(16))
    lines.append(f"xarray {bitlines} {wordlines} vdda 0 aurt_array")
    for column in range(16):
        lines.append(f"xpre{column} bl{column} blb{column} pre_n vpre aurt_precharge")
    lines.append(f"xdec ra0 ra1 ra2 ra3 acc rd trip rwl {wordlines} vdd 0 aurt_decoder")
    lines.append("")
    lines.append("* start in the checkerboard with the wordline drivers off")
    for row in range(16):
        for column in range(16):
            value = (row + column) % 2
            lines.append(f".ic v(xarray.xc{row}_{column}.q)={'{vdd}' if value else '0'} "
                         f"v(xarray.xc{row}_{column}.qb)={'0' if value else '{vdd}'}")
    lines.append(".ic " + " ".join(f"v(xdec.wln{r})={{vdd}}" for r in range(16)) + " v(xdec.rwln)={vdd}")
    lines.append(".ic " + " ".join(f"v(bl{c})={{vdd}} v(blb{c})={{vdd}}" for c in range(16)))
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save i(vvdda) i(vvpre) vdd")
    lines.append("tran 1n 220n 0 2n uic")
    lines.append("meas tran array_a avg i(vvdda) from=200n to=220n")
    lines.append("meas tran bitline_a avg i(vvpre) from=200n to=220n")
    lines.append("let leak = -(array_a + bitline_a) * 1e9")
    lines.append('echo "array_na = $&leak"')
    lines.append("let leak = -bitline_a * 1e9")
    lines.append('echo "bitline_na = $&leak"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Slice bench: a write of 1 to column 2 of row 15, then a timed read of 0 from column 3, in both bits
SLICE_WRITE_NS = 5.0
SLICE_READ_NS = 25.0
SLICE_STOP_NS = 36.0
SLICE_LEAD_PS = 125
SLICE_SEARCH_STEPS = 6
SLICE_SEARCH_SPAN_PS = 600
SLICE_BITS = 2
SLICE_COLUMNS = 4 * SLICE_BITS
# The slice draws the row next to the periphery; the bench hangs the other fifteen on its bitlines.
SLICE_ROWS = 16
# Cells on the accessed wordline and on rwl, as in the macro: a row of 16 and the decoder's dummy row of 9
WORDLINE_CELLS = 16
RWL_DUMMY_CELLS = 9


def slice_sources():
    """Control levels of the slice bench as (pin, [(time_ns, level)]), levels 0 or 1."""
    write, read = SLICE_WRITE_NS, SLICE_READ_NS
    return {
        "pre_n": [(0, 0), (write, 1), (write + 10, 0), (read, 1), (read + 10, 0)],
        "wr": [(0, 0), (write + 0.5, 1), (write + 9, 0)],
        "din": [(0, 1)],
        "rd": [(0, 0), (read + 0.3, 1), (read + 9, 0)],
        "cs2": [(0, 1), (read, 0)],
        "cs3": [(0, 0), (read, 1)],
        "en_n": [(0, 1), (write + 0.7, 0), (write + 9.5, 1), (read + 1.0, 0), (read + 9.5, 1)],
    }


def level_pwl(changes, shift=None):
    """PWL text from (time_ns, level) changes with 150 ps edges; shift names a param (s) taken off each time after the first."""
    points = []
    for index, (time, level) in enumerate(changes):
        value = "{vdd}" if level else "0"
        if index == 0:
            points.append(f"0 {value}")
            continue
        start = f"{time:.3f}n" if shift is None else f"{{{time:.3f}n-{shift}}}"
        end = f"{time + EDGE_NS:.3f}n" if shift is None else f"{{{time + EDGE_NS:.3f}n-{shift}}}"
        previous = "{vdd}" if changes[index - 1][1] else "0"
        points.append(f"{start} {previous} {end} {value}")
    return "pwl(" + " ".join(points) + ")"


def slice_value(row, column):
    """The word held in a cell of the slice bench: the read and written columns hold 1 but in row 15."""
    if column % 4 in (2, 3):
        return 0 if row == 15 else 1
    return (row + column) % 2


def slice_deck(drawn):
    """The slice read bench, its probes named for a configuration whose drawn cells are drawn."""
    lines = ["AURT column slice read bench (written by scripts/gen_benches.py)", ""]
    for block in ("bitcell", "precharge", "colmux", "sense", "write", "bit", "replica", "slice",
                  "selftime", "decoder"):
        lines.append(f".include $ROOT/netlist/aurt_{block}.sp")
    lines.append("")
    lines.append("* supplies; the cells hold their words while the periphery ramps up")
    lines.append("vvdd vdd 0 pwl(0 0 1n {vdd})")
    lines.append("vvdda vdda 0 {vdd}")
    lines.append("vvddio vddio 0 pwl(0 0 1n {vdd})")
    lines.append("")
    lines.append("* rwl lead over the wordline")
    lines.append("* Kit drivers raise both lines here in place of the decoder, so the lead is set to give")
    lines.append("* the latch input of the macro's read bench at fs, 1.55 V, 70 C.")
    lines.append(f".param lead={SLICE_LEAD_PS}p")
    lines.append("")
    lines.append("* controls through kit buffers")
    sources = slice_sources()
    for pin, changes in sources.items():
        lines.append(f"v{pin} {pin}_src 0 {level_pwl(changes)}")
        if pin == "din":
            for bit in range(SLICE_BITS):
                lines.append(f"xbdin{bit} din_src 0 0 vddio vddio din{bit} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(f"xb{pin} {pin}_src 0 0 vddio vddio {pin} sky130_fd_sc_hd__buf_2")
    # the replica wordline runs in reads only, as in the decoder
    read_enable = [(0, 1)] + [change for change in sources["en_n"] if change[0] >= SLICE_READ_NS]
    lines.append(f"vren ren_src 0 {level_pwl(read_enable, 'lead')}")
    lines.append("xbren ren_src 0 0 vddio vddio ren_n sky130_fd_sc_hd__buf_2")
    lines.append("xbcs0 0 0 0 vddio vddio cs0 sky130_fd_sc_hd__buf_2")
    lines.append("xbcs1 0 0 0 vddio vddio cs1 sky130_fd_sc_hd__buf_2")
    for column in range(4):
        source = "0" if column < 2 else f"cs{column}"
        lines.append(f"xicsb{column} {source} 0 0 vddio vddio csb{column} sky130_fd_sc_hd__inv_2")
    lines.append("")

    # Array wire: a drawn bit cell carries its own, a schematic one takes the array's per-cell figures
    cell_wire = "aurt_bitcell" not in drawn
    lines.append("* wordline and replica wordline from kit drivers, each with its row's other cells")
    lines.append("* The trip ends the read wordline, as in the decoder.")
    lines.append("xdwl en_n trip 0 0 vddio vddio wl15 sky130_fd_sc_hd__nor2_4")
    for index in range(WORDLINE_CELLS - SLICE_COLUMNS):
        lines.append(f"xwdummy{index} wdbl{index} wdblb{index} wl15 vdda 0 aurt_bitcell")
    lines.append("xdrwl ren_n 0 0 0 vddio vddio rwl sky130_fd_sc_hd__nor2_4")
    for index in range(RWL_DUMMY_CELLS):
        lines.append(f"xrdummy{index} rdbl{index} rdblb{index} rwl vdda 0 aurt_bitcell")
    if cell_wire:
        lines.append("* wordline wire of the schematic cells, from scripts/gen_array.py")
        lines.append(f"cwl wl15 0 {WORDLINE_CELLS * gen_array.WORDLINE_PER_CELL:.2f}f")
        lines.append(f"crwl rwl 0 {RWL_DUMMY_CELLS * gen_array.WORDLINE_PER_CELL:.2f}f")
    lines.append("")
    lines.append(f"* rows 1 to 15 of {SLICE_COLUMNS} columns on the slice's bitlines, row 15 accessed, the others held off")
    for row in range(1, SLICE_ROWS):
        for column in range(SLICE_COLUMNS):
            wordline = "wl15" if row == 15 else "0"
            lines.append(f"xc{row}_{column} bl{column} blb{column} {wordline} vdda 0 aurt_bitcell")
    if cell_wire:
        lines.append("* bitline wire of the schematic cells, from scripts/gen_array.py")
        for column in range(SLICE_COLUMNS):
            for side in ("bl", "blb"):
                wire = (SLICE_ROWS - 1) * gen_array.BITLINE_PER_CELL[side]
                lines.append(f"c{side}{column} {side}{column} 0 {wire:.2f}f")
    lines.append("")
    lines.append("* slice, its row 0 held off, self-timing and the sae load of two more bits")
    bitlines = " ".join(f"bl{column}" for column in range(SLICE_COLUMNS))
    bitlines_bar = " ".join(f"blb{column}" for column in range(SLICE_COLUMNS))
    lines.append("xslice din0 din1 wr rd pre_n cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae "
                 f"{bitlines} {bitlines_bar} q0 q1 0 rwl trip vdd vdd vdda 0 aurt_slice")
    lines.append("xselftime trip rd sae vdd 0 aurt_selftime")
    for index in range(4 - SLICE_BITS):
        lines.append(f"xsaeload{index} sae vdd 0 aurt_dec_saeload")
    lines.append("csae sae 0 8f")
    lines.append("ctrip trip 0 8f")
    for bit in range(SLICE_BITS):
        lines.append(f"xload{bit} 0 q{bit} 0 0 vddio vddio qload{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} q{bit} 0 5f")
    lines.append("")
    lines.append("* words held from the start, q at 1")
    points = []
    for row in range(SLICE_ROWS):
        for column in range(SLICE_COLUMNS):
            high, low = ("{vdd}", "0") if slice_value(row, column) else ("0", "{vdd}")
            cell = f"xslice.xcell{column}" if row == 0 else f"xc{row}_{column}"
            points.append(f"v({node(cell + '.q', drawn)})={high} v({node(cell + '.qb', drawn)})={low}")
    for start in range(0, len(points), 8):
        lines.append(".ic " + " ".join(points[start:start + 8]))
    for bit in range(SLICE_BITS):
        lines.append(f".ic v({node(f'xslice.xbit{bit}.xsense.qi', drawn)})={{vdd}} "
                     f"v({node(f'xslice.xbit{bit}.xsense.qbi', drawn)})=0")
    lines.append("")
    lines += window_source([SLICE_READ_NS], WINDOW_STEP_PS)
    read = SLICE_READ_NS
    latch, latch_bar = node("xslice.xbit0.xsense.sa", drawn), node("xslice.xbit0.xsense.sab", drawn)
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"save q0 q1 sae trip wl15 rwl bl3 blb3 {latch} {latch_bar} vdd")
    lines.append("option klu trtol=1")

    def read_lines(tag):
        body = [f"tran 0.1n {SLICE_STOP_NS:.1f}n 0 0.5n uic",
                "let half = v(vdd)[length(v(vdd)) - 1] / 2"]
        body += meas_time(f"{tag}_sae", "sae", "rise", read)
        body += meas_value(f"{tag}_bl", "bl3", f"{tag}_sae") + meas_value(f"{tag}_blb", "blb3", f"{tag}_sae")
        body += meas_value(f"{tag}_sa", latch, f"{tag}_sae") + meas_value(f"{tag}_sab", latch_bar, f"{tag}_sae")
        body += [f"let {tag}_q = 1", f"meas tran {tag}_q find v(q0) at={read + 8:.3f}n"]
        return body

    lines.append("")
    lines.append("* read at the nominal lead")
    lines += read_lines("nom")
    lines += echo("latch_mv", "nom_latch", "(nom_sab - nom_sa) * 1e3")
    lines += echo("vdiff_mv", "nom_vdiff", "(nom_blb - nom_bl) * 1e3")
    lines += meas_time("nom_wl", "wl15", "rise", read)
    lines += echo("sae_after_wordline_ps", "nom_saewl", "(nom_sae - nom_wl) * 1e12")
    lines.append("let errors = 0")
    lines.append("if nom_q gt half")
    lines.append("let errors = 1")
    lines.append("end")
    lines.append('echo "errors = $&errors"')
    lines.append("")
    lines.append("* smallest latch differential this sample still reads")
    lines.append("* Each step moves rwl earlier, so sae fires with less on the latch, until the read")
    lines.append("* fails. reset starts a new plot, so the search keeps its state in variables.")
    lines.append('set nominal = "$&nom_latch"')
    lines.append('set needed = "$&nom_latch"')
    lines.append(f"set low = {SLICE_LEAD_PS}e-12")
    lines.append(f"set high = {SLICE_LEAD_PS + SLICE_SEARCH_SPAN_PS}e-12")
    lines.append(f"repeat {SLICE_SEARCH_STEPS}")
    lines.append("let middle = ($low + $high) / 2")
    lines.append('set middle = "$&middle"')
    lines.append("alterparam lead = $middle")
    lines.append("reset")
    lines += read_lines("try")
    lines.append("if try_q lt half")
    lines.append('set low = "$middle"')
    lines.append("let try_latch = (try_sab - try_sa) * 1e3")
    lines.append('set needed = "$&try_latch"')
    lines.append("else")
    lines.append('set high = "$middle"')
    lines.append("end")
    lines.append("end")
    lines.append('echo "needed_mv = $needed"')
    lines.append("let margin = $nominal - $needed")
    lines.append('echo "margin_mv = $&margin"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main(folder, halved=False):
    """Write the decks; halved writes them with every step bound halved."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if halved:
        pattern, read = pattern_deck(PATTERN_HALVED_GHZ, PATTERN_HALVED_TRTOL), read_deck(WINDOW_STEP_PS / 2)
    else:
        pattern, read = pattern_deck(), read_deck()
    decks = (("pattern.sp", pattern), ("read.sp", read),
             ("power.sp", power_deck()), ("leakage.sp", leakage_deck()), ("slice.sp", slice_deck(MACRO_DRAWN)),
             ("slice_drawn.sp", slice_deck(SLICE_DRAWN)))
    for name, text in decks:
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--halved"]
    main(arguments[0] if arguments else "bench", halved="--halved" in sys.argv[1:])
