from pathlib import Path

import pytest

from gileak import cells
from gileak.cells import Cell, CellError, Expression
from gileak.stimulus import write_sequence

CASES = Path(__file__).parent / "cases"
NAMES = cells.available()


def find_state(cell, stored, **inputs):
    for state in cell.states():
        if state.inputs == inputs and state.stored == stored:
            return state
    raise AssertionError(f"no legal state {inputs} with IQ={stored}")


def rising_edges(levels, pin):
    return [step for step in range(1, len(levels))
            if levels[step - 1][pin] == 0 and levels[step][pin] == 1]


@pytest.fixture(scope="module")
def dfrtp():
    return cells.load("sky130_fd_sc_hd__dfrtp_1")


@pytest.fixture(scope="module")
def dlxtn():
    return cells.load("sky130_fd_sc_hd__dlxtn_1")


# expressions

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A*B", {"A": 1, "B": 0}, 0),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("A&1", {"A": 1}, 1),
    ("A|0", {"A": 0}, 0),
    ("0", {}, 0),
    ("1", {}, 1),
])
def test_expression(text, values, expected):
    assert Expression(text)(values) == expected


def test_expression_names():
    assert Expression("!CLK&D&RESET_B&IQ").names == ["CLK", "D", "RESET_B", "IQ"]


def test_expression_xor_binds_tighter_than_and():
    assert Expression("A^B&C")({"A": 1, "B": 0, "C": 0}) == 0


@pytest.mark.parametrize("text", ["", "A&", "!", "(A|B", "A)", "A&&B", "A#B"])
def test_garbled_expression(text):
    with pytest.raises(CellError):
        Expression(text)


# cell descriptions

def test_unknown_pin():
    with pytest.raises(CellError, match="unknown pin DATA"):
        Cell(CASES / "unknown_pin.toml")


def test_missing_cell_file(tmp_path):
    with pytest.raises(CellError, match="missing"):
        Cell(tmp_path / "none.toml")


def test_ff_and_latch():
    with pytest.raises(CellError, match="either an ff or a latch"):
        Cell(CASES / "ff_and_latch.toml")


def test_ff_without_clock():
    with pytest.raises(CellError, match="clocked_on"):
        Cell(CASES / "ff_without_clock.toml")


# legal states

def test_dfrtp_states(dfrtp):
    states = dfrtp.states()
    assert len(states) == 12
    assert not [s for s in states if s.inputs["RESET_B"] == 0 and s.stored == 1]


def test_dlxtn_states(dlxtn):
    states = dlxtn.states()
    assert len(states) == 6
    for state in states:
        if state.inputs["GATE_N"] == 0:
            assert state.stored == state.inputs["D"]


def test_when(dfrtp, dlxtn):
    assert dfrtp.when(find_state(dfrtp, 1, CLK=0, D=1, RESET_B=1)) == "!CLK&D&RESET_B&IQ"
    assert dlxtn.when(find_state(dlxtn, 0, D=1, GATE_N=1)) == "D&GATE_N&!IQ"


def test_edge_changes_output(dfrtp):
    state = find_state(dfrtp, 0, CLK=0, D=1, RESET_B=1)
    assert dfrtp.edge_changes_output(state, "CLK")
    assert not dfrtp.edge_changes_output(state, "D")


@pytest.mark.parametrize("name", NAMES)
def test_storage_level_follows_output(name):
    cell = cells.load(name)
    shown = 0
    for state in cell.states():
        other = cells.State(state.inputs, 1 - state.stored)
        for pin, level in cell.output_levels(state).items():
            # the output shows the stored value where flipping it flips the output
            if cell.output_levels(other)[pin] == level:
                continue
            shown += 1
            storage = cell.storage_level(state) ^ int(cell.storage_inverted)
            assert storage == level, (state.key, pin)
    assert shown


# write sequences

@pytest.mark.parametrize("name", NAMES)
def test_sequence_ends_on_state(name):
    cell = cells.load(name)
    for state in cell.states():
        assert write_sequence(cell, state)[-1] == state.inputs, state.key


def test_dfrtp_sequence_clocks_once(dfrtp):
    for state in dfrtp.states():
        levels = write_sequence(dfrtp, state)
        assert rising_edges(levels, "CLK") == [1], state.key

        capture = levels[1]
        assert dfrtp.forced(capture) is None, state.key
        for held in (0, 1):
            assert dfrtp.next_state(capture, held) == state.stored, state.key


def test_dlxtn_sequence_closes_after_data(dlxtn):
    is_open = Expression(dlxtn.latch["enable"])

    for state in dlxtn.states():
        levels = write_sequence(dlxtn, state)
        assert is_open(levels[0]) and levels[0]["D"] == state.stored, state.key
        assert not is_open(levels[1]) and levels[1]["D"] == levels[0]["D"], state.key

        # an open latch after the write must see the stored value
        for later in levels[2:]:
            if is_open(later):
                assert later["D"] == state.stored, state.key
