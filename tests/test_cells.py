import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gileak import cells, leak
from gileak.cells import Cell, CellError, Expression, kit_problems, load_checked, shown
from gileak.stimulus import write_sequence

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NAMES = cells.available()
DFRTP_TEXT = (cells.CELL_DIR / "dfrtp_1.toml").read_text()


def find_state(cell, stored, **inputs):
    for state in cell.states():
        if state.inputs == inputs and state.stored == stored:
            return state
    raise AssertionError(f"no legal state {inputs} with IQ={stored}")


def rising_edges(levels, pin):
    return [step for step in range(1, len(levels))
            if levels[step - 1][pin] == 0 and levels[step][pin] == 1]


def faults_of(path):
    with pytest.raises(CellError) as caught:
        Cell(path)
    return caught.value.faults


def dfrtp_variant(folder, old, new, name="dfrtp_1.toml"):
    """The shipped dfrtp_1 description with one line changed."""
    assert DFRTP_TEXT.count(old) == 1
    path = folder / name
    path.write_text(DFRTP_TEXT.replace(old, new))
    return path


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


# description schema

SCHEMA_CASES = [
    ("desc_misspelled_key", "[ff] claer: unknown key (allowed: clocked_on, next_state, clear, preset, dominant)"),
    ("desc_inverted_string", "[storage] inverted: must be a boolean, not a string ('false')"),
    ("desc_inputs_string", "inputs: must be a list of strings, not a string ('CLK')"),
    ("desc_input_entry", "inputs: entry 2 must be a string, not an integer"),
    ("desc_input_entry", "inputs: D is named twice"),
    ("desc_garbled_function", "[ff] next_state: cannot parse 'D &'"),
    ("desc_clock_gate_no_pin", "[clock_gate] enable: EN is no input (inputs: CLK, GATE)"),
    ("desc_clock_gate_no_pin", "[clock_gate] out: ECLK is no output (outputs: GCLK)"),
    ("desc_neither", "ff, latch: a cell has either an ff or a latch group, and this one has neither"),
    ("ff_and_latch", "ff, latch: a cell has either an ff or a latch group, not both"),
    ("ff_without_clock", "[ff] clocked_on: missing (required)"),
    ("unknown_pin", "[ff] next_state: unknown pin DATA in 'DATA' (allowed: CLK, D, RESET_B, IQ, IQ_N)"),
]


@pytest.mark.parametrize("case, fault", SCHEMA_CASES)
def test_schema_fault_names_file_and_key(case, fault):
    path = CASES / f"{case}.toml"
    assert f"{shown(path)}: {fault}" in faults_of(path)


def test_toml_syntax_names_file():
    path = CASES / "desc_toml_syntax.toml"
    [fault] = faults_of(path)
    assert fault.startswith(f"{shown(path)}: TOML syntax: Expected ']'")


def test_missing_cell_file(tmp_path):
    with pytest.raises(CellError, match="none.toml: cell description missing"):
        Cell(tmp_path / "none.toml")


def test_every_fault_is_reported_together():
    path = CASES / "desc_several_faults.toml"
    with pytest.raises(CellError) as caught:
        Cell(path)
    where = shown(path)
    assert caught.value.faults == [
        f"{where}: [ff] claer: unknown key (allowed: clocked_on, next_state, clear, preset, dominant)",
        f"{where}: flop: unknown key (allowed: cell, kit, inputs, outputs, ff, latch, clock_gate, storage)",
        f"{where}: [storage] inverted: must be a boolean, not a string ('true')",
        f"{where}: [ff] next_state: cannot parse 'D |'",
    ]
    assert str(caught.value).splitlines() == caught.value.faults


@pytest.mark.parametrize("old, new, fault", [
    ('inverted = true', 'inverted = 1', "[storage] inverted: must be a boolean, not an integer"),
    ('net = "a_1283_21#"', 'net = ["a_1283_21#"]', "[storage] net: must be a string, not an array"),
    ('net = "a_1283_21#"\n', '', "[storage] net: missing (required)"),
    ('cell = "sky130_fd_sc_hd__dfrtp_1"\n', '', "cell: missing (required)"),
    ('[ff]', '[ff.group]', "[ff] group: unknown key"),
    ('Q = "IQ"', 'Q = 1', "[outputs] Q: must be a string, not an integer"),
    ('Q = "IQ"\n', '', "outputs: names no pin"),
    ('Q = "IQ"', 'D = "IQ"', "[outputs] D: D is an input as well"),
    ('Q = "IQ"', 'IQ = "IQ"', "[outputs] IQ: IQ is reserved"),
    ('"RESET_B"]', '"VPWR"]', "inputs: VPWR is reserved"),
    ('"RESET_B"]', '"1RESET"]', "inputs: '1RESET' is no pin name"),
    ('["CLK", "D", "RESET_B"]', '[]', "inputs: names no pin"),
    ('clocked_on = "CLK"', 'clocked_on = "!CLK"', "[ff] clocked_on: only a rising clock on one pin"),
    ('clocked_on = "CLK"', 'clocked_on = "CLK&D"', "[ff] clocked_on: only a rising clock on one pin"),
    ('clear = "!RESET_B"', 'clear = "!RESET_B&IQ"', "[ff] clear: unknown pin IQ"),
    ('clear = "!RESET_B"', 'clear = ""', "[ff] clear: cannot parse ''"),
])
def test_schema_limit(tmp_path, old, new, fault):
    path = dfrtp_variant(tmp_path, old, new)
    assert any(line.startswith(f"{shown(path)}: {fault}") for line in faults_of(path))


@pytest.mark.parametrize("old, new", [
    ('inverted = true', 'inverted = false'),
    ('next_state = "D"', 'next_state = "D&IQ | D&IQ_N"'),
    ('clear = "!RESET_B"\n', ''),
    ('clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!D&!RESET_B"\ndominant = "clear"'),
])
def test_schema_accepts_variant(tmp_path, old, new):
    assert Cell(dfrtp_variant(tmp_path, old, new)).name == "sky130_fd_sc_hd__dfrtp_1"


def test_latch_enable_on_two_pins(tmp_path):
    path = tmp_path / "dlxtn_1.toml"
    path.write_text((cells.CELL_DIR / "dlxtn_1.toml").read_text().replace('"!GATE_N"', '"!GATE_N&D"'))
    assert f"{shown(path)}: [latch] enable: only an enable on one pin is handled, not '!GATE_N&D'" \
        in faults_of(path)


# description against the kit subcircuit

KIT_CASES = [
    ("desc_phantom_input", "inputs: SCE is no port of sky130_fd_sc_hd__dfrtp_1 (ports: CLK, D, RESET_B, Q)"),
    ("desc_phantom_output", "[outputs] Q_N: Q_N is no port of sky130_fd_sc_hd__dfrtp_1 (ports: CLK, D, RESET_B, Q)"),
    ("desc_storage_outside", "[storage] net: a_1283_47# is no net of sky130_fd_sc_hd__dfrtp_1"),
    ("desc_storage_port", "[storage] net: Q is a port of sky130_fd_sc_hd__dfrtp_1, not an internal net"),
    ("desc_undescribed_port", "inputs, outputs: port RESET_B of sky130_fd_sc_hd__dfrtp_1 is neither an input "
                              "nor an output, so it would float in the deck"),
]


@pytest.mark.parametrize("case, fault", KIT_CASES)
def test_kit_fault_names_file_and_key(kit, case, fault):
    path = CASES / f"{case}.toml"
    cell = Cell(path)
    assert kit_problems(cell, kit.subckt(cell.name)) == [f"{shown(path)}: {fault}"]


@pytest.mark.parametrize("name", NAMES + ["desc_dfrbp_1"])
def test_description_passes_both_checks(kit, name):
    cell = Cell(CASES / f"{name}.toml") if name.startswith("desc_") else cells.load(name)
    assert kit_problems(cell, kit.subckt(cell.name)) == []


def test_shipped_descriptions_load_checked(kit):
    assert [cell.name for cell in load_checked(NAMES, kit)] == NAMES
    assert len(NAMES) == 6


def test_repeated_names_count_once(kit):
    chosen = load_checked(["dlxtn_1", "dfrtp_1", "sky130_fd_sc_hd__dlxtn_1", "dlxtn_1"], kit)
    assert [cell.name for cell in chosen] == ["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dfrtp_1"]


def test_name_without_description(kit):
    with pytest.raises(CellError) as caught:
        load_checked(["dfrtp_1", "dfxtp_1"], kit)
    where = shown(cells.CELL_DIR / "dfxtp_1.toml")
    assert caught.value.faults == [f"{where}: no description of dfxtp_1 (described: dfrtp_1, dlclkp_4, "
                                   f"dlxtn_1, edfxtp_1, sdfxtp_2, sdlclkp_1)"]


def test_full_name_of_another_kit(kit):
    with pytest.raises(CellError, match="dfrtp_1.toml: cell: describes sky130_fd_sc_hd__dfrtp_1, not nokit__dfrtp_1"):
        load_checked(["nokit__dfrtp_1"], kit)


def test_no_name(kit):
    with pytest.raises(CellError, match="no cell named"):
        load_checked([], kit)


def test_cell_missing_from_kit(kit, tmp_path):
    path = dfrtp_variant(tmp_path, 'sky130_fd_sc_hd__dfrtp_1', 'sky130_fd_sc_hd__dfrtp_9', "dfrtp_9.toml")
    with pytest.raises(CellError, match=f"{path.name}: cell: cell sky130_fd_sc_hd__dfrtp_9 not found"):
        load_checked(["dfrtp_9"], kit, tmp_path)


@pytest.fixture
def broken_folder(tmp_path):
    """Three descriptions under their short names: a kit fault, a schema fault, a file named for another cell."""
    shutil.copy(CASES / "desc_phantom_input.toml", tmp_path / "dfrtp_1.toml")
    shutil.copy(CASES / "desc_inputs_string.toml", tmp_path / "dlxtn_1.toml")
    shutil.copy(cells.CELL_DIR / "dfrtp_1.toml", tmp_path / "edfxtp_1.toml")
    return tmp_path


def test_load_checked_lists_every_description(kit, broken_folder):
    with pytest.raises(CellError) as caught:
        load_checked(["dfrtp_1", "dlxtn_1", "edfxtp_1", "sdfxtp_2"], kit, broken_folder)
    faults = caught.value.faults
    assert len(faults) == 4
    assert faults[0].endswith("dfrtp_1.toml: inputs: SCE is no port of sky130_fd_sc_hd__dfrtp_1 "
                              "(ports: CLK, D, RESET_B, Q)")
    assert faults[1].endswith("dlxtn_1.toml: inputs: must be a list of strings, not a string ('CLK')")
    assert faults[2].endswith("edfxtp_1.toml: cell: sky130_fd_sc_hd__dfrtp_1 must be described in "
                              "dfrtp_1.toml, the file that its short name finds")
    assert faults[3].endswith("sdfxtp_2.toml: no description of sdfxtp_2 (described: dfrtp_1, dlxtn_1, edfxtp_1)")


def test_available_hides_no_broken_description(broken_folder):
    with pytest.raises(CellError) as caught:
        cells.available(broken_folder)
    faults = caught.value.faults
    assert len(faults) == 2
    assert "dlxtn_1.toml: inputs: must be a list of strings" in faults[0]
    assert "edfxtp_1.toml: cell: sky130_fd_sc_hd__dfrtp_1 must be described in dfrtp_1.toml" in faults[1]


def test_available_needs_a_folder_of_descriptions(tmp_path):
    with pytest.raises(CellError, match="no cell description"):
        cells.available(tmp_path)
    with pytest.raises(CellError, match="no folder of cell descriptions"):
        cells.available(tmp_path / "none")


def test_load_of_file_named_for_another_cell(broken_folder):
    with pytest.raises(CellError, match="must be described in dfrtp_1.toml"):
        cells.load("edfxtp_1", broken_folder)


# key reference

def test_reference_is_committed():
    assert (ROOT / "doc" / "cells.rst").read_text() == cells.reference()


def test_reference_command():
    result = subprocess.run([sys.executable, "-m", "gileak.cells", "reference"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout == cells.reference()
    assert result.stdout.startswith(".. Generated by python -m gileak.cells reference")


def test_reference_has_a_row_per_key():
    text = cells.reference()
    for table, keys in cells.SCHEMA.items():
        for key in keys:
            if key != cells.ANY_PIN:
                assert f"``{key}``" in text, (table, key)
    assert text.count("\n[ff]  ") == 5
    assert text.count("\n[latch]  ") == 5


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
    assert dfrtp.when(find_state(dfrtp, 1, CLK=0, D=1, RESET_B=1)) == "!CLK&D&RESET_B&Q"
    assert dlxtn.when(find_state(dlxtn, 0, D=1, GATE_N=1)) == "D&GATE_N&!Q"


def test_when_of_a_forced_state_leaves_out_the_stored_value(dfrtp, dlxtn):
    assert dfrtp.when(find_state(dfrtp, 0, CLK=1, D=1, RESET_B=0)) == "CLK&D&!RESET_B"
    assert dlxtn.when(find_state(dlxtn, 1, D=1, GATE_N=0)) == "D&!GATE_N"


def test_when_names_the_output_that_shows_the_stored_value():
    gate = cells.load("dlclkp_4")
    # GCLK shows the latch while CLK is high; while CLK is low the open latch follows GATE
    assert [gate.when(state) for state in gate.states()] == [
        "!CLK&!GATE", "!CLK&GATE", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]


def test_when_falls_back_to_iq_where_no_output_shows_it():
    cell = Cell(CASES / "desc_dfrbp_1.toml")
    state = next(s for s in cell.states() if cell.forced(s.inputs) is None and s.stored == 1)
    assert cell.when(state).endswith("&Q")
    cell.outputs = {}
    assert cell.when(state).endswith("&IQ")


def test_edge_changes_output(dfrtp):
    state = find_state(dfrtp, 0, CLK=0, D=1, RESET_B=1)
    assert dfrtp.edge_changes_output(state, "CLK")
    assert not dfrtp.edge_changes_output(state, "D")


def storage_relation(cell, pin):
    """Storage net level XOR output level in each state where the output shows the stored value.

    The relation must be one fixed polarity over those states, or no storage net can follow the
    output."""
    relations = {}
    for state in cell.states():
        other = cells.State(state.inputs, 1 - state.stored)
        level = cell.output_levels(state)[pin]
        if cell.output_levels(other)[pin] == level:
            continue
        relations[state.key] = cell.storage_level(state) ^ level
    if len(set(relations.values())) > 1:
        raise AssertionError(f"{cell.name} {pin}: storage net against output changes polarity: {relations}")
    return relations


STORAGE_CASES = [(name, None) for name in NAMES] + [(None, "desc_dfrbp_1")]


@pytest.mark.parametrize("name, case", STORAGE_CASES, ids=[n or c for n, c in STORAGE_CASES])
def test_storage_level_follows_output(name, case):
    cell = cells.load(name) if name else Cell(CASES / f"{case}.toml")
    shown_pins = 0
    for pin, function in cell.outputs.items():
        relations = storage_relation(cell, pin)
        for key, relation in relations.items():
            state = next(s for s in cell.states() if s.key == key)
            # 1 where the output shows IQ, 0 where it shows IQ_N
            shows_iq = function(dict(state.inputs, IQ=1, IQ_N=0))
            assert relation == int(cell.storage_inverted) ^ (1 - shows_iq), (key, pin)
        shown_pins += bool(relations)
    assert shown_pins


def test_dfrbp_q_and_q_n_have_opposite_relations():
    cell = Cell(CASES / "desc_dfrbp_1.toml")
    assert set(storage_relation(cell, "Q").values()) == {1}
    assert set(storage_relation(cell, "Q_N").values()) == {0}


def test_output_of_both_polarities_has_no_storage_net():
    cell = Cell(CASES / "desc_mixed_polarity.toml")
    with pytest.raises(AssertionError, match="changes polarity"):
        storage_relation(cell, "Q")


@pytest.mark.sim
def test_dfrbp_states_settle(kit, tmp_path):
    cell = Cell(CASES / "desc_dfrbp_1.toml")
    table = leak.measure(kit, [cell], [kit.corner("tt_025C_1v80")], run_root=tmp_path)
    rows = table[cell.name]["tt_025C_1v80"]
    assert len(rows) == len(cell.states()) == 12
    for row in rows:
        q, q_n, storage = (float(row[column]) > 0.9 for column in ("v_Q", "v_Q_N", "v_storage_net"))
        assert q == bool(row["IQ"]) and q_n != q and storage == q_n, row["when"]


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
