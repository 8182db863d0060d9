import itertools
from pathlib import Path

import pytest

from gileak import cells, leak, liberty, spice, verify
from gileak.cells import Cell, CellError, Expression, shown
from gileak.stimulus import write_sequence

HERE = Path(__file__).parent
CLEAR_PRESET = HERE / "cases" / "clear_preset"
DFBBP_TEXT = (CLEAR_PRESET / "dfbbp_1.toml").read_text()
DLRTP_TEXT = (CLEAR_PRESET / "dlrtp_1.toml").read_text()
CORNER = "tt_025C_1v80"

# every described cell: the shipped ones and the two with clear, preset or both
DESCRIBED = [(cells.CELL_DIR, name) for name in cells.available()] + \
            [(CLEAR_PRESET, "dfbbp_1"), (CLEAR_PRESET, "dlrtp_1")]
DESCRIBED_IDS = [name.split("__")[-1] for folder, name in DESCRIBED]

# the hd library has no latch with both clear and preset, so this one is read for its logic alone
BOTH_LATCH = '''cell = "nokit__dlbbp_1"
inputs = ["D", "GATE", "RESET_B", "SET_B"]

[outputs]
Q = "IQ"

[latch]
enable = "GATE"
data_in = "D"
clear = "!RESET_B"
preset = "!SET_B"
dominant = "DOMINANT"

[storage]
net = "a_1_1#"
inverted = false
'''


def described(folder, name):
    return cells.load(name, folder)


def written(folder, text, name="dfbbp_1.toml"):
    path = folder / name
    path.write_text(text)
    return path


def dfbbp_variant(folder, old, new):
    assert DFBBP_TEXT.count(old) == 1
    return Cell(written(folder, DFBBP_TEXT.replace(old, new)))


def both_latch(folder, dominant):
    return Cell(written(folder, BOTH_LATCH.replace("DOMINANT", dominant), "dlbbp_1.toml"))


def faults_of(path):
    with pytest.raises(CellError) as caught:
        Cell(path)
    return caught.value.faults


def combinations(cell):
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, levels))


def holds(cell, when, inputs, stored):
    """The when of a state, evaluated at these inputs and stored value."""
    values = dict(inputs, IQ=stored, IQ_N=1 - stored)
    values.update(cell.output_levels(cells.State(inputs, stored)))
    return Expression(when)(values)


def replay(cell, levels):
    """Stored values that a write sequence can leave, by the cell's logic."""
    held = {0, 1}
    if cell.forced(levels[0]) is not None:
        held = {cell.forced(levels[0])}
    control = cell.control_pin
    for before, after in zip(levels, levels[1:]):
        if cell.kind == "ff" and before[control] == 0 and after[control] == 1 and cell.forced(after) is None:
            held = {cell.next_state(before, value) for value in held}
        if cell.forced(after) is not None:
            held = {cell.forced(after)}
    return held


def asserted_at(cell, levels, key):
    """The first step at which the clear or preset is asserted, or None."""
    function = Expression(cell.group[key])
    return next((step for step, inputs in enumerate(levels) if function(inputs)), None)


# states

@pytest.mark.parametrize("folder, name", DESCRIBED, ids=DESCRIBED_IDS)
def test_every_input_combination_gives_its_states(folder, name):
    cell = described(folder, name)
    states = cell.states()
    for inputs in combinations(cell):
        stored = [state.stored for state in states if state.inputs == inputs]
        forced = cell.forced(inputs)
        assert stored == ([forced] if forced is not None else [0, 1]), inputs


@pytest.mark.parametrize("folder, name", DESCRIBED, ids=DESCRIBED_IDS)
def test_every_input_combination_and_stored_value_has_one_when(folder, name):
    cell = described(folder, name)
    whens = [cell.when(state) for state in cell.states()]
    assert len(set(whens)) == len(whens)
    for inputs in combinations(cell):
        for stored in (0, 1):
            matched = [when for when in whens if holds(cell, when, inputs, stored)]
            assert len(matched) == 1, (inputs, stored, matched)


def test_state_counts_of_the_new_cells():
    assert len(described(CLEAR_PRESET, "dfbbp_1").states()) == 20
    assert len(described(CLEAR_PRESET, "dlrtp_1").states()) == 10


@pytest.mark.parametrize("dominant, both", [("preset", 1), ("clear", 0)])
def test_dominant_decides_the_stored_value_with_both_asserted(tmp_path, dominant, both):
    cell = dfbbp_variant(tmp_path, 'dominant = "preset"', f'dominant = "{dominant}"')
    for clock, data in itertools.product((0, 1), repeat=2):
        inputs = {"CLK": clock, "D": data}
        assert cell.forced(dict(inputs, RESET_B=0, SET_B=0)) == both
        assert cell.forced(dict(inputs, RESET_B=0, SET_B=1)) == 0
        assert cell.forced(dict(inputs, RESET_B=1, SET_B=0)) == 1
        assert cell.forced(dict(inputs, RESET_B=1, SET_B=1)) is None
    both_low = [s for s in cell.states() if s.inputs["RESET_B"] == s.inputs["SET_B"] == 0]
    assert [s.stored for s in both_low] == [both] * 4
    assert [cell.when(s) for s in both_low] == ["!CLK&!D&!RESET_B&!SET_B", "!CLK&D&!RESET_B&!SET_B",
                                                "CLK&!D&!RESET_B&!SET_B", "CLK&D&!RESET_B&!SET_B"]


def test_dominant_ahead_of_the_clear_gives_the_same_cell(tmp_path):
    first = dfbbp_variant(tmp_path, 'clear = "!RESET_B"\npreset = "!SET_B"\ndominant = "preset"',
                          'dominant = "preset"\nclear = "!RESET_B"\npreset = "!SET_B"')
    assert [(s.key, first.when(s)) for s in first.states()] == \
           [(s.key, first.when(s)) for s in described(CLEAR_PRESET, "dfbbp_1").states()]


def test_open_latch_with_clear_asserted_and_data_high_stores_0():
    cell = described(CLEAR_PRESET, "dlrtp_1")
    inputs = {"D": 1, "GATE": 1, "RESET_B": 0}
    assert cell.forced(inputs) == 0
    [state] = [s for s in cell.states() if s.inputs == inputs]
    assert state.stored == 0
    assert cell.when(state) == "D&GATE&!RESET_B"
    assert cell.output_levels(state) == {"Q": 0}
    assert cell.storage_level(state) == 1


def test_open_latch_without_clear_stores_its_data():
    cell = described(CLEAR_PRESET, "dlrtp_1")
    assert cell.forced({"D": 1, "GATE": 1, "RESET_B": 1}) == 1
    assert cell.forced({"D": 0, "GATE": 1, "RESET_B": 1}) == 0
    assert cell.forced({"D": 1, "GATE": 0, "RESET_B": 1}) is None


@pytest.mark.parametrize("dominant, both", [("preset", 1), ("clear", 0)])
def test_latch_with_both_follows_dominant_whatever_the_enable(tmp_path, dominant, both):
    cell = both_latch(tmp_path, dominant)
    for data, gate in itertools.product((0, 1), repeat=2):
        inputs = {"D": data, "GATE": gate}
        assert cell.forced(dict(inputs, RESET_B=0, SET_B=0)) == both
        assert cell.forced(dict(inputs, RESET_B=0, SET_B=1)) == 0
        assert cell.forced(dict(inputs, RESET_B=1, SET_B=0)) == 1
    assert len(cell.states()) == 18


# schema of dominant

@pytest.mark.parametrize("value, fault", [
    ('"Preset"', "must be clear or preset, not 'Preset'"),
    ('"set"', "must be clear or preset, not 'set'"),
    ('"reset"', "must be clear or preset, not 'reset'"),
    ('" preset"', "must be clear or preset, not ' preset'"),
    ('"clear|preset"', "must be clear or preset, not 'clear|preset'"),
    ('""', "must be clear or preset, not ''"),
    ('1', "must be a string, not an integer"),
    ('true', "must be a string, not a boolean"),
    ('["preset"]', "must be a string, not an array"),
])
def test_garbled_dominant_names_file_and_key(tmp_path, value, fault):
    path = written(tmp_path, DFBBP_TEXT.replace('dominant = "preset"', f"dominant = {value}"))
    assert f"{shown(path)}: [ff] dominant: {fault}" in faults_of(path)


def test_garbled_dominant_of_a_latch_names_file_and_key(tmp_path):
    path = written(tmp_path, BOTH_LATCH.replace("DOMINANT", "set"), "dlbbp_1.toml")
    assert faults_of(path) == [f"{shown(path)}: [latch] dominant: must be clear or preset, not 'set'"]


def test_dominant_missing_with_both(tmp_path):
    path = written(tmp_path, DFBBP_TEXT.replace('dominant = "preset"\n', ""))
    assert faults_of(path) == [
        f"{shown(path)}: [ff] dominant: missing (required where clear and preset are both given)"]


@pytest.mark.parametrize("dropped", ['clear = "!RESET_B"\n', 'preset = "!SET_B"\n'])
def test_dominant_with_one_of_clear_and_preset(tmp_path, dropped):
    path = written(tmp_path, DFBBP_TEXT.replace(dropped, ""))
    assert f"{shown(path)}: [ff] dominant: names the winner of clear and preset, so it needs both" \
        in faults_of(path)


def test_dominant_on_a_latch_with_clear_alone(tmp_path):
    path = written(tmp_path, DLRTP_TEXT.replace('clear = "!RESET_B"', 'clear = "!RESET_B"\ndominant = "clear"'),
                   "dlrtp_1.toml")
    assert faults_of(path) == [
        f"{shown(path)}: [latch] dominant: names the winner of clear and preset, so it needs both"]


def test_latch_clear_names_inputs_only(tmp_path):
    path = written(tmp_path, DLRTP_TEXT.replace('clear = "!RESET_B"', 'clear = "!RESET_B&IQ"'), "dlrtp_1.toml")
    assert any(line.startswith(f"{shown(path)}: [latch] clear: unknown pin IQ") for line in faults_of(path))


def test_latch_clear_is_a_known_key():
    assert described(CLEAR_PRESET, "dlrtp_1").async_pins == ["RESET_B"]


# Liberty group

@pytest.mark.parametrize("dominant, first, second", [("preset", "H", "L"), ("clear", "L", "H")])
def test_flop_group_carries_clear_preset_vars(tmp_path, dominant, first, second):
    cell = dfbbp_variant(tmp_path, 'dominant = "preset"', f'dominant = "{dominant}"')
    assert liberty.group_lines(cell) == [
        '    ff ("IQ", "IQ_N") {',
        '      clocked_on : "CLK";',
        '      next_state : "D";',
        '      clear : "!RESET_B";',
        '      preset : "!SET_B";',
        f'      clear_preset_var1 : "{first}";',
        f'      clear_preset_var2 : "{second}";',
        "    }",
    ]


@pytest.mark.parametrize("dominant, first, second", [("preset", "H", "L"), ("clear", "L", "H")])
def test_latch_group_carries_clear_preset_vars(tmp_path, dominant, first, second):
    lines = liberty.group_lines(both_latch(tmp_path, dominant))
    assert lines[0] == '    latch ("IQ", "IQ_N") {'
    assert lines[-3:] == [f'      clear_preset_var1 : "{first}";', f'      clear_preset_var2 : "{second}";', "    }"]
    assert not any("dominant" in line for line in lines)


@pytest.mark.parametrize("folder, name", DESCRIBED, ids=DESCRIBED_IDS)
def test_group_without_both_has_no_clear_preset_vars(folder, name):
    cell = described(folder, name)
    lines = liberty.group_lines(cell)
    has_both = "clear" in cell.group and "preset" in cell.group
    assert any("clear_preset_var1" in line for line in lines) == has_both
    assert any("clear_preset_var2" in line for line in lines) == has_both


def test_latch_group_with_clear():
    assert liberty.group_lines(described(CLEAR_PRESET, "dlrtp_1")) == [
        '    latch ("IQ", "IQ_N") {',
        '      enable : "GATE";',
        '      data_in : "D";',
        '      clear : "!RESET_B";',
        "    }",
    ]


def test_library_text_carries_clear_preset_vars(kit):
    # synthetic rows: the test reads the group, no figure of the text is used
    cell = described(CLEAR_PRESET, "dfbbp_1")
    rows = [{"when": cell.when(state), "power_VPWR_W": "1e-12", "power_VPB_W": "1e-12",
             "current_VPWR_A": "-1e-12", "current_VPB_A": "-1e-12", "current_VGND_A": "1e-12",
             "current_VNB_A": "1e-12"} for state in cell.states()]
    capacitance = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs}
    text = liberty.library_text(kit.header, kit.corner(CORNER), "clear_preset",
                                [(cell, kit.area(cell.name), rows, capacitance)])
    assert '      preset : "!SET_B";\n      clear_preset_var1 : "H";\n      clear_preset_var2 : "L";\n    }\n' in text
    assert "dominant" not in text
    assert text.count("leakage_power ()") == 20


# write sequences

@pytest.mark.parametrize("folder, name", DESCRIBED, ids=DESCRIBED_IDS)
def test_write_sequence_leaves_the_stored_value(folder, name):
    cell = described(folder, name)
    for state in cell.states():
        levels = write_sequence(cell, state)
        assert levels[-1] == state.inputs, state.key
        assert cell.asserted(levels[0]) is None, state.key
        assert replay(cell, levels) == {state.stored}, state.key


@pytest.mark.parametrize("dominant", ["preset", "clear"])
def test_dominant_is_asserted_before_the_other(tmp_path, dominant):
    cell = dfbbp_variant(tmp_path, 'dominant = "preset"', f'dominant = "{dominant}"')
    other = "clear" if dominant == "preset" else "preset"
    both = [s for s in cell.states() if s.inputs["RESET_B"] == s.inputs["SET_B"] == 0]
    assert len(both) == 4
    for state in both:
        levels = write_sequence(cell, state)
        assert asserted_at(cell, levels, dominant) < asserted_at(cell, levels, other), state.key


def test_latch_clear_overrides_an_open_latch_in_the_write():
    cell = described(CLEAR_PRESET, "dlrtp_1")
    state = next(s for s in cell.states() if s.inputs == {"D": 1, "GATE": 1, "RESET_B": 0})
    levels = write_sequence(cell, state)
    # the latch opens on D high before RESET_B falls, so the clear must pull the stored 1 down
    cleared = asserted_at(cell, levels, "clear")
    assert levels[cleared - 1] == {"D": 1, "GATE": 1, "RESET_B": 1}
    assert cleared == len(levels) - 1


def test_write_needs_levels_that_release_clear_and_preset(tmp_path):
    cell = dfbbp_variant(tmp_path, 'preset = "!SET_B"', 'preset = "RESET_B"')
    state = cell.states()[0]
    with pytest.raises(CellError, match="no levels of RESET_B release the stored value"):
        write_sequence(cell, state)
    with pytest.raises(verify.VerifyError, match="no levels of RESET_B release the stored value"):
        verify.write_events(cell, state)


@pytest.mark.parametrize("name", ["dfbbp_1", "dlrtp_1"])
def test_independent_write_events_end_in_each_state(name):
    cell = described(CLEAR_PRESET, name)
    for state in cell.states():
        events = verify.write_events(cell, state)
        assert events[-1] == state.inputs
        assert cell.asserted(events[0]) is None, state.key


# the leak stage's write check on the kit netlist

def write_failures(kit, cell, run_root):
    """The write check's fault for every state that it refuses."""
    instances = leak.instances_for(cell)
    corner = kit.corner(CORNER)
    [result] = spice.run_jobs([leak.write_job(kit, cell, instances, corner.voltage, leak.Settings())],
                              kit, run_root)
    failures = {}
    for instance in instances:
        try:
            leak.check_levels(cell, instance, result.plots[0], corner.voltage, "after the write")
        except leak.StateError as error:
            failures[instance.state.key] = str(error)
    return failures


@pytest.mark.sim
@pytest.mark.parametrize("name", ["dfbbp_1", "dlrtp_1"])
def test_described_cells_pass_the_write_check(kit, tmp_path, name):
    cell = cells.load_checked([name], kit, CLEAR_PRESET)[0]
    assert write_failures(kit, cell, tmp_path / "run") == {}


@pytest.mark.sim
def test_clear_winning_dfbbp_fails_the_write_check_with_both_asserted(kit, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    dfbbp_variant(folder, 'dominant = "preset"', 'dominant = "clear"')
    cell = cells.load_checked(["dfbbp_1"], kit, folder)[0]
    failures = write_failures(kit, cell, tmp_path / "run")
    both = {s.key: cell.when(s) for s in cell.states() if s.inputs["RESET_B"] == s.inputs["SET_B"] == 0}
    assert set(failures) == set(both)
    for key, when in both.items():
        assert failures[key] == (f"sky130_fd_sc_hd__dfbbp_1 state {when} after the write: "
                                 f"output Q at 1.800 V, expected 0.00 V")

    with pytest.raises(leak.StateError, match=r"state !CLK&!D&!RESET_B&!SET_B after the write: output Q at 1\.800 V"):
        leak.measure(kit, [cell], [kit.corner(CORNER)], run_root=tmp_path / "run")
