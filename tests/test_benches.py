"""Macro bench writer: stimulus timing, expected data and committed decks."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as benches  # noqa: E402


def play(cycles, address_map=lambda address: address, data_map=lambda value: value, stored=None):
    """Run the cycles through a 64-word memory, optionally miswired; return it and the read mismatches."""
    memory = dict(stored or {})
    mismatches = []
    for index, cycle in enumerate(cycles):
        if not cycle.select:
            continue
        address = address_map(cycle.address)
        if cycle.write:
            memory[address] = data_map(cycle.data)
        elif memory.get(address) != cycle.expect:
            mismatches.append(index)
    return memory, mismatches


def replay(cycles, **wiring):
    """The read mismatches of play()."""
    return play(cycles, **wiring)[1]


def test_checkerboard_words():
    print("checking the physical checkerboard mapping")
    for address in range(64):
        row, column = address >> 2, address & 3
        word = benches.checkerboard(address)
        for bit in range(4):
            cell = (row + 4 * bit + column) % 2
            assert (word >> bit) & 1 == cell


def test_pattern_expectations_follow_a_memory():
    cycles = benches.pattern_cycles()
    print(f"replaying {len(cycles)} pattern cycles")
    assert replay(cycles) == []
    reads = [c for c in cycles if c.select and not c.write]
    assert len(reads) == 64 + 64 + 4
    assert any(not c.select and c.write for c in cycles)


def test_pattern_catches_aliased_rows():
    print("replaying the pattern on a memory whose upper row bits are lost")
    assert replay(benches.pattern_cycles(), address_map=lambda address: address & 0b001111)


def test_pattern_catches_crossed_bits():
    print("replaying the pattern with data bits 0 and 1 crossed")

    def crossed(value):
        return (value & 0b1100) | ((value & 1) << 1) | ((value >> 1) & 1)

    assert replay(benches.pattern_cycles(), data_map=crossed)


def test_read_cycles_keep_the_opposite_background():
    print("replaying the read cycles on the stored words")
    stored = benches.read_stored()
    cycles = benches.read_cycles()
    memory, mismatches = play(cycles, stored=stored)
    assert mismatches == []
    for column, value in ((3, 0b0000), (2, 0b1111)):
        assert memory[benches.address_of(15, column)] == value
        for row in range(15):
            if row not in (benches.MOVE_ROW, benches.SAME_ROW):
                assert memory[benches.address_of(row, column)] == 0b1111 ^ value
    reads = [c for c in cycles if c.select and not c.write]
    assert [c.expect for c in reads[:3]] == [0b1111, 0b0000, 0b1111]


def test_column_change_reads_take_both_values_after_each_move():
    print("checking the reads after a change of column")
    cycles = benches.read_cycles()
    reads = [c for c in cycles if c.select and not c.write]
    moves = {}
    for before, read in zip(reads, reads[1:]):
        if read.address >> 2 != benches.MOVE_ROW:
            continue
        move = (before.address & 3, read.address & 3)
        assert move[0] != move[1]
        # every read changes q, and takes 0 and 1 in two bits each
        assert read.expect != before.expect
        assert sorted(benches.word_bits(read.expect)) == [0, 0, 1, 1]
        moves[move] = read.expect
    assert {(0, 2), (2, 0), (1, 2), (2, 1), (3, 2), (2, 3)} <= set(moves)
    index = next(i for i, c in enumerate(cycles) if c.address >> 2 == benches.MOVE_ROW)
    assert all(c.select and not c.write for c in cycles[index - 1:])


def test_last_read_finds_its_word_in_every_column():
    print("checking the read of the row that holds one word")
    stored = benches.read_stored()
    reads = [c for c in benches.read_cycles() if c.select and not c.write]
    before, read = reads[-2], reads[-1]
    assert read.address >> 2 == benches.SAME_ROW
    assert before.address & 3 != read.address & 3
    assert sorted(benches.word_bits(read.expect)) == [0, 0, 1, 1]
    assert [stored[benches.address_of(benches.SAME_ROW, c)] for c in range(4)] == [read.expect] * 4


def test_timed_reads_follow_an_opposite_write_in_their_row():
    print("checking the cycle before each far-row read")
    cycles = benches.read_cycles()
    timed = [i for i, c in enumerate(cycles) if c.select and not c.write and c.address >> 2 == 15]
    assert len(timed) == 2
    for index in timed:
        read, write = cycles[index], cycles[index - 1]
        assert write.select and write.write
        assert write.address >> 2 == read.address >> 2
        assert write.address & 3 != read.address & 3
        assert write.data == 0b1111 ^ read.expect


def test_stored_words_reach_their_cells():
    print("checking the initial conditions of the read bench")
    stored = {address: 0 for address in range(64)}
    stored[benches.address_of(15, 2)] = 0b0101
    lines = [line for line in benches.stored_conditions(stored) if line.startswith(".ic")]
    assert len(lines) == 16
    row = lines[15]
    assert "v(xmacro.xarray.xc15_2.q)={vdd} v(xmacro.xarray.xc15_2.qb)=0" in row
    assert "v(xmacro.xarray.xc15_6.q)=0 v(xmacro.xarray.xc15_6.qb)={vdd}" in row
    assert "v(xmacro.xarray.xc15_10.q)={vdd}" in row
    assert "v(xmacro.xarray.xc15_14.q)=0" in row
    assert row.count("v(") == 2 * 16


def test_stored_conditions_need_every_word():
    stored = {address: 0 for address in range(63)}
    with pytest.raises(KeyError):
        benches.stored_conditions(stored)


@pytest.mark.parametrize("levels, expected", [
    ([0, 1], "pwl(0.000n 0 15.000n 0 15.150n {vdd})"),
    ([1, 0], "pwl(0.000n {vdd} 15.000n {vdd} 15.150n 0)"),
])
def test_pwl_edges_in_both_directions(levels, expected):
    assert benches.pwl(levels, [0.0, 15.0]) == expected


def test_pwl_holds_a_level_without_edges():
    assert benches.pwl([1, 1, 1], [0.0, 15.0, 35.0]) == "pwl(0.000n {vdd})"


@pytest.mark.parametrize("levels, times", [
    ([0, 2], [0.0, 15.0]),
    ([0, 1], [0.0]),
    ([0, 1], [15.0, 15.0]),
    ([], []),
])
def test_pwl_refuses_garbled_input(levels, times):
    with pytest.raises(ValueError):
        benches.pwl(levels, times)


def test_clock_edges():
    text = benches.clock_wave(2)
    assert "20.000n 0 20.150n {vdd}" in text
    assert "30.000n {vdd} 30.150n 0" in text
    assert "40.000n 0 40.150n {vdd}" in text


def test_committed_decks_match_the_writer(tmp_path):
    print("writing the decks afresh and comparing them with bench/")
    benches.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert written == sorted(path.name for path in (ROOT / "bench").glob("*.sp") if "written by" in path.read_text())
    for deck in written:
        assert (tmp_path / deck).read_text() == (ROOT / "bench" / deck).read_text(), deck
