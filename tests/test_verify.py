import csv
from pathlib import Path

import numpy
import pytest

from gileak import cells, verify
from gileak.verify import Figure, VerifyError

ROOT = Path(__file__).parent.parent
CORNER = verify.corner_from_name("tt_025C_1v80")


def liberty_text(cell, power=0.004, farads=0.0012, amps=2e-9):
    """A written library of one cell at tt_025C_1v80, every figure the same."""
    lines = ['library ("gileak_verify_case") {',
             '  leakage_power_unit : "1nW";',
             '  current_unit : "1mA";',
             '  capacitive_load_unit (1, "pf");']
    for name in verify.THRESHOLDS:
        lines.append(f"  {name} : {50 if name.startswith('input') else 20 if 'lower' in name else 80};")
    lines += ['  operating_conditions ("tt_025C_1v80") {',
              "    process : 1;", "    temperature : 25;", "    voltage : 1.8;", "  }",
              f'  cell ("{cell.name}") {{',
              f"    cell_leakage_power : {power};"]
    for state in cell.states():
        lines += ["    leakage_power () {", f'      when : "{cell.when(state)}";',
                  '      related_pg_pin : "VPWR";', f"      value : {power};", "    }"]
    for state in cell.states():
        lines += ["    leakage_current () {", f'      when : "{cell.when(state)}";']
        for pin, sign in (("VPWR", 1), ("VPB", 1), ("VGND", -1), ("VNB", -1)):
            lines += [f'      pg_current ("{pin}") {{', f"        value : {sign * amps};", "      }"]
        lines.append("    }")
    for pin in cell.inputs:
        lines += [f'    pin ("{pin}") {{', "      direction : input;",
                  f"      capacitance : {farads};", f"      rise_capacitance : {farads};",
                  f"      fall_capacitance : {farads};", "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def written(tmp_path, text, cell):
    path = tmp_path / "lib" / CORNER.name / f"{cell.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def leakage(liberty_nw, independent_w):
    return Figure("cell", CORNER.name, "state VPWR", "leakage", "nW", 1e-9, liberty_nw, independent_w)


def capacitance(liberty_pf, independent_f):
    return Figure("cell", CORNER.name, "D rise_capacitance", "capacitance", "pf", 1e-12,
                  liberty_pf, independent_f)


# bounds

# 5 % of 40 pW is 2 pW, above the 1 pW floor

@pytest.mark.parametrize("liberty_pw", [41.98, 38.02])
def test_leakage_inside_five_percent_passes(liberty_pw):
    assert leakage(liberty_pw * 1e-3, 40e-12).passes


@pytest.mark.parametrize("liberty_pw", [42.02, 37.98])
def test_leakage_past_five_percent_fails(liberty_pw):
    assert not leakage(liberty_pw * 1e-3, 40e-12).passes


@pytest.mark.parametrize("liberty_pw", [4.99, 3.01])
def test_leakage_inside_one_picowatt_passes(liberty_pw):
    # 5 % of 4 pW is 0.2 pW, so the 1 pW floor holds
    figure = leakage(liberty_pw * 1e-3, 4e-12)
    assert figure.passes
    assert figure.error_pct > 5


@pytest.mark.parametrize("liberty_pw", [5.01, 2.99])
def test_leakage_past_one_picowatt_fails(liberty_pw):
    assert not leakage(liberty_pw * 1e-3, 4e-12).passes


@pytest.mark.parametrize("liberty_ff", [1.5299, 1.4701])
def test_capacitance_inside_two_percent_passes(liberty_ff):
    assert capacitance(liberty_ff * 1e-3, 1.5e-15).passes


@pytest.mark.parametrize("liberty_ff", [1.5301, 1.4699])
def test_capacitance_past_two_percent_fails(liberty_ff):
    assert not capacitance(liberty_ff * 1e-3, 1.5e-15).passes


def current(liberty_pa, independent_pa):
    return Figure("cell", CORNER.name, "state VGND current", "current", "mA", 1e-3, liberty_pa * 1e-9,
                  independent_pa * 1e-12, "cell", 1.8)


# 5 % of 40 pA is 2 pA, above the 1 pW / 1.8 V = 0.5556 pA floor; currents of either sign
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("liberty_pa, passes", [(41.99, True), (38.01, True), (42.01, False), (37.99, False)])
def test_current_five_percent(sign, liberty_pa, passes):
    assert current(sign * liberty_pa, sign * 40.0).passes == passes


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("liberty_pa, passes", [(4.555, True), (3.445, True), (4.557, False), (3.443, False)])
def test_current_floor(sign, liberty_pa, passes):
    assert current(sign * liberty_pa, sign * 4.0).passes == passes


def test_current_of_the_wrong_sign_fails():
    assert not current(-40.0, 40.0).passes


def test_capacitance_has_no_floor():
    assert not capacitance(0.0001, 0.05e-15).passes


def test_figure_line_names_the_values():
    figure = Figure("sky130_fd_sc_hd__dfrtp_1", CORNER.name, "CLK&D&RESET_B&IQ VPB", "leakage", "nW", 1e-9,
                    0.0423, 0.0232e-9)
    assert figure.line() == ("sky130_fd_sc_hd__dfrtp_1 tt_025C_1v80 CLK&D&RESET_B&IQ VPB: "
                             "Liberty 0.0423 nW, independent 0.0232 nW, 82.3 % off")


@pytest.mark.parametrize("liberty_pw", [float("nan"), float("inf")])
def test_non_finite_figure_fails(liberty_pw):
    assert not leakage(liberty_pw, 4e-12).passes


# worst pick

def test_worst_takes_largest_share_in_both_orders():
    near = leakage(20.8e-3, 20e-12)     # 4 % off, 0.8 pW of its 1 pW
    far = leakage(0.6e-3, 0.4e-12)      # 50 % off, 0.2 pW of its 1 pW
    for figures in ([near, far], [far, near]):
        assert verify.worst(figures) is near
        assert verify.worst(figures, by="error_pct") is far


def test_worst_of_capacitance_in_both_orders():
    small = capacitance(1.01e-3, 1e-15)
    large = capacitance(1.015e-3, 1e-15)
    assert verify.worst([small, large]) is large
    assert verify.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(VerifyError):
        verify.worst([])


# units: hand calculation

def test_supply_current_to_liberty_units():
    # hand calculation: -1.8 V * -1e-12 A = 1.8e-12 W = 0.0018 nW
    watts = verify.supply_power(-1e-12, 1.8)
    assert watts == pytest.approx(1.8e-12, rel=1e-12, abs=0)
    scale, label = verify.power_unit("1nW")
    assert (scale, label) == (1e-9, "nW")
    assert watts / scale == pytest.approx(0.0018, rel=1e-12, abs=0)
    figure = leakage(0.0018, watts)
    assert figure.error_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text, scale", [("1nW", 1e-9), ("1pW", 1e-12), ("10uW", 1e-5)])
def test_power_unit(text, scale):
    assert verify.power_unit(text)[0] == pytest.approx(scale, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, scale", [([1, "pf"], 1e-12), ([1, "ff"], 1e-15), ([10, "ff"], 1e-14)])
def test_capacitance_unit(value, scale):
    assert verify.capacitance_unit(value)[0] == pytest.approx(scale, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1nA", "nW", "1 xW", ""])
def test_garbled_power_unit_fails(text):
    with pytest.raises(VerifyError, match="leakage_power_unit"):
        verify.power_unit(text)


# reading the written Liberty

def test_liberty_read_back(tmp_path, dlxtn):
    found = verify.read_liberty(written(tmp_path, liberty_text(dlxtn), dlxtn), dlxtn, CORNER)
    assert found.power_scale == 1e-9
    assert found.cap_scale == 1e-12
    assert found.current_scale == 1e-3
    assert len(found.leakage) == len(dlxtn.states())
    assert len(found.currents) == 4 * len(dlxtn.states())
    assert found.pins["D"]["rise_capacitance"] == 0.0012
    assert not found.problems


def test_when_in_another_order_finds_its_state(dlxtn):
    state = verify.state_of(dlxtn, "IQ&GATE_N&D", "here")
    assert dlxtn.when(state) == "D&GATE_N&Q"


def test_missing_liberty_fails(tmp_path, dlxtn):
    with pytest.raises(VerifyError, match="Liberty file missing"):
        verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path)


@pytest.mark.parametrize("old, new", [
    (None, None),
    ('related_pg_pin : "VPWR";', 'related_pg_pin : "VPWR;'),
    ('pg_current ("VGND") {', 'pg_current ("VGND" {'),
    ("value : 0.004;", "value 0.004;"),
    ("leakage_power () {", "leakage_power ( {"),
])
def test_garbled_liberty_fails(tmp_path, dlxtn, old, new):
    text = liberty_text(dlxtn)
    text = text[: len(text) // 2] if old is None else text.replace(old, new, 1)
    written(tmp_path, text, dlxtn)
    with pytest.raises(VerifyError, match="cannot be parsed"):
        verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path)


def test_garbled_merged_library_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn)
    written(tmp_path, text, dlxtn)
    (tmp_path / "lib" / f"{CORNER.name}.lib").write_text(text[: len(text) // 2])
    with pytest.raises(VerifyError, match=f"{CORNER.name}.lib: cannot be parsed"):
        verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path)


def test_empty_value_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace("value : 0.004;", "value : ;", 1)
    with pytest.raises(VerifyError, match="is not a number"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


@pytest.mark.parametrize("group, message", [
    ('    leakage_power () {\n      when : "D&GATE_N&Q";\n', "0 leakage_power groups for when 'D&GATE_N&Q'"),
    ('    leakage_current () {\n      when : "D&GATE_N&Q";\n', "0 pg_current VPWR for when 'D&GATE_N&Q'"),
])
def test_state_missing_from_liberty_fails(tmp_path, dlxtn, group, message):
    text = liberty_text(dlxtn)
    assert group in text
    text = text.replace(group, group.replace("leakage_", "gileak_dropped_"))
    library = verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)
    assert [p for p in library.problems if message in p]


def test_pg_current_missing_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn)
    start = text.index('when : "D&GATE_N&Q";', text.index("leakage_current"))
    index = text.index('pg_current ("VNB")', start)
    text = text[:index] + text[index:].replace('pg_current ("VNB")', 'gileak_dropped ("VNB")', 1)
    library = verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)
    assert library.problems == [f"{dlxtn.name} {CORNER.name}: 0 pg_current VNB for when 'D&GATE_N&Q', expected one"]


def test_unknown_pg_current_pin_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace('pg_current ("VNB")', 'pg_current ("VDD")', 1)
    with pytest.raises(VerifyError, match="pg_current of 'VDD'"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


def test_when_of_no_legal_state_fails(tmp_path, dlxtn):
    # an open latch holds its data, so D high with the latch open cannot store 0
    text = liberty_text(dlxtn).replace('when : "D&!GATE_N"', 'when : "D&!GATE_N&!IQ"', 1)
    with pytest.raises(VerifyError, match="matches no legal state"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


def test_when_of_several_states_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace('when : "D&GATE_N&Q"', 'when : "D&GATE_N"', 1)
    with pytest.raises(VerifyError, match="matches 2 legal states"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


def test_duplicate_when_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace('when : "D&GATE_N&!Q"', 'when : "GATE_N&D&!Q"', 1)
    text = text.replace('when : "D&GATE_N&Q"', 'when : "GATE_N&D&!Q"', 1)
    library = verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)
    assert len(library.leakage[dlxtn.states()[-2].key]) == 2
    assert any("2 leakage_power groups" in problem for problem in library.problems)
    assert any("0 leakage_power groups" in problem for problem in library.problems)


def test_total_under_another_pg_pin_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace('related_pg_pin : "VPWR"', 'related_pg_pin : "VPB"', 1)
    with pytest.raises(VerifyError, match="related_pg_pin VPB, expected VPWR"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


def test_liberty_at_another_temperature_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace("temperature : 25;", "temperature : 125;")
    with pytest.raises(VerifyError, match="disagree with the corner name"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


def test_pin_without_rise_capacitance_fails(tmp_path, dlxtn):
    text = liberty_text(dlxtn).replace("      rise_capacitance : 0.0012;\n", "", 1)
    with pytest.raises(VerifyError, match="0 rise_capacitance attributes"):
        verify.read_liberty(written(tmp_path, text, dlxtn), dlxtn, CORNER)


# kit netlist

SUBCKT = """* two inverters
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 a_560_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q a_560_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u
+ l=150000u
.ends
"""


def test_netlist_read(tmp_path, dlxtn):
    path = tmp_path / "cells.spice"
    path.write_text(SUBCKT)
    found = verify.read_subcircuit(path, dlxtn)
    assert found.ports == ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert found.nets == ["a_560_47#"]


def test_missing_netlist_fails(tmp_path, dlxtn):
    with pytest.raises(VerifyError, match="kit netlist missing"):
        verify.read_subcircuit(tmp_path / "cells.spice", dlxtn)


@pytest.mark.parametrize("text, message", [
    ("\x00\x17garbage bytes\n", "no .subckt"),
    (SUBCKT.replace(".ends\n", ""), "no .ends"),
    (SUBCKT.replace("X1 Q", "R1 Q"), "cannot read"),
    (SUBCKT.replace("a_560_47#", "a_1_1#"), "storage net"),
])
def test_garbled_netlist_fails(tmp_path, dlxtn, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(VerifyError, match=message):
        verify.read_subcircuit(path, dlxtn)


def fake_kit(tmp_path, netlist=None):
    root = tmp_path / "pdk"
    spec = verify.KITS["sky130_fd_sc_hd"]
    for key in ("models", "spinit", "netlist"):
        if key == "netlist" and netlist is None:
            continue
        path = root / spec["pdk"] / spec[key]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist if key == "netlist" else "* stand-in\n")
    return root


def test_check_without_netlist_fails(tmp_path, dlxtn):
    written(tmp_path, liberty_text(dlxtn), dlxtn)
    with pytest.raises(VerifyError, match="kit file missing: .*sky130_fd_sc_hd.spice"):
        verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path, pdk_root=fake_kit(tmp_path))


def test_check_with_garbled_netlist_fails(tmp_path, dlxtn):
    written(tmp_path, liberty_text(dlxtn), dlxtn)
    root = fake_kit(tmp_path, netlist="this is no netlist\n")
    with pytest.raises(VerifyError, match="no .subckt"):
        verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path, pdk_root=root)


def test_unknown_kit_fails():
    with pytest.raises(VerifyError, match="unknown kit .nokit."):
        verify.kit_files("nokit")


# write plans

@pytest.mark.parametrize("name", cells.available())
def test_every_state_written_from_its_opposite(name):
    cell = cells.load(name)
    for state in cell.states():
        events = verify.write_events(cell, state)
        assert events[-1] == state.inputs
        verify.replay(cell, state, events)


def test_replay_without_opposite_fails(dlxtn):
    state = dlxtn.states()[0]
    events = verify.write_events(dlxtn, state)
    with pytest.raises(VerifyError, match="opposite"):
        verify.replay(dlxtn, state, events[3:])


# capacitance window

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("fraction", [0.5, 0.3])
def test_edge_capacitance_of_linear_charge(rising, fraction):
    farads = 1.7e-15
    time_points = numpy.linspace(0.0, 600e-12, 601)
    shape = numpy.clip((time_points - 100e-12) / 167e-12, 0.0, 1.0)
    volts = 1.8 * (shape if rising else 1 - shape)
    found = verify.edge_capacitance(time_points, volts, farads * volts, 100e-12, fraction * 1.8)
    assert found == pytest.approx(farads, rel=1e-9, abs=0)


def test_edge_never_crossing_fails():
    time_points = numpy.linspace(0.0, 600e-12, 601)
    volts = numpy.full_like(time_points, 0.2)
    with pytest.raises(VerifyError, match="never crosses"):
        verify.edge_capacitance(time_points, volts, volts * 1e-15, 100e-12, 0.9)


def test_largest_takes_each_edge_and_misses_none(dlxtn):
    values = [("D", "rise", 1.1e-15), ("D", "rise", 1.3e-15), ("D", "fall", 0.9e-15),
              ("GATE_N", "rise", 1.2e-15), ("GATE_N", "fall", 1.0e-15)]
    for order in (values, values[::-1]):
        assert verify.largest(dlxtn, order)["D"] == {"rise": 1.3e-15, "fall": 0.9e-15}
    with pytest.raises(VerifyError, match="GATE_N has no fall"):
        verify.largest(dlxtn, values[:4])


# ngspice runs that fail

RAW = """Title: stand-in
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\ti(vrail_vpwr_s0)\tcurrent
Values:
 0\t1.800000000000000e+00
\t-1.000000000000000e-12
"""


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def stand_in_deck():
    return verify.Deck("stand_in.settle", "* stand-in\n.end\n", ["settle_0.raw"], [25.0])


def stand_in_kit(tmp_path):
    spinit = tmp_path / "spinit"
    spinit.write_text("set ngbehavior=hsa\n")
    return verify.KitFiles("sky130_fd_sc_hd", spinit, spinit, spinit)


def test_stand_in_run_reads_its_raw(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"cat > settle_0.raw <<'EOF'\n{RAW}EOF\n"
                                        "echo 'Doing analysis at TEMP = 25.000000 and TNOM = 27.000000'\n")
    vectors = verify.run_deck(stand_in_deck(), stand_in_kit(tmp_path), tmp_path / "run")[0]
    assert vectors["i(vrail_vpwr_s0)"][0] == -1e-12
    assert (tmp_path / "run" / "stand_in.settle" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such device'\nexit 1\n", "exit 1: Error: no such device"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
    ("echo 'Doing analysis at TEMP = 25.000000'\n", "rawfile missing"),
    ("echo 'Doing analysis at TEMP = 125.000000'\n", "analyses ran at"),
    (f"cat > settle_0.raw <<'EOF'\n{RAW[:-30]}\nEOF\necho 'Doing analysis at TEMP = 25.0'\n", "numbers for"),
])
def test_failed_run_names_its_deck(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(VerifyError, match=f"deck .*stand_in.settle.*{message}"):
        verify.run_deck(stand_in_deck(), stand_in_kit(tmp_path), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VerifyError, match="not on PATH"):
        verify.run_deck(stand_in_deck(), stand_in_kit(tmp_path), tmp_path / "run")


def test_garbled_worker_count_fails(monkeypatch):
    monkeypatch.setenv("GILEAK_WORKERS", "six")
    with pytest.raises(VerifyError, match="GILEAK_WORKERS"):
        verify.worker_count(4)


# against a library the flow wrote

def sample_build(tmp_path, cell, merged_text=None):
    """The committed sample as the per-cell file, and as the merged library unless given one."""
    sample = (ROOT / "tests" / "cases" / f"{cell.name}__{CORNER.name}.lib").read_text()
    written(tmp_path, sample, cell)
    (tmp_path / "lib" / f"{CORNER.name}.lib").write_text(merged_text or sample)
    return sample


@pytest.mark.sim
def test_dlxtn_matches_written_sample(tmp_path, dlxtn):
    sample_build(tmp_path, dlxtn)
    assert verify.main(["--cell", "dlxtn_1", "--corner", CORNER.name, "--build", str(tmp_path)]) == 0
    with (tmp_path / "verify" / CORNER.name / f"{dlxtn.name}.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    # each state's total and four currents, cell_leakage_power, and three capacitances a pin
    per_library = 5 * len(dlxtn.states()) + 1 + 3 * len(dlxtn.inputs)
    assert len(rows) == 2 * per_library
    assert {row["library"] for row in rows} == {"cell", "merged"}
    assert {row["result"] for row in rows} == {"pass"}


# A merged library whose unit was changed to 1uW once read without a fault; its figures are now
# compared with the independent run like the per-cell file's.
@pytest.mark.sim
def test_merged_unit_slip_fails_on_its_values(tmp_path, dlxtn):
    sample = (ROOT / "tests" / "cases" / f"{dlxtn.name}__{CORNER.name}.lib").read_text()
    assert 'leakage_power_unit : "1nW";' in sample
    sample_build(tmp_path, dlxtn, sample.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1uW";'))
    figures, problems = verify.check("sky130_fd_sc_hd", [dlxtn.name], [CORNER.name], tmp_path)
    cell_file = [figure for figure in figures if figure.library == "cell"]
    merged = [figure for figure in figures if figure.library == "merged" and figure.kind == "leakage"]
    assert cell_file and all(figure.passes for figure in cell_file)
    assert merged and not any(figure.passes for figure in merged)
    assert all(figure.error_pct > 99000 for figure in merged)
    assert verify.main(["--cell", "dlxtn_1", "--corner", CORNER.name, "--build", str(tmp_path)]) == 1


def test_the_table_is_written_whole_or_not_at_all(tmp_path):
    from types import SimpleNamespace
    figure = SimpleNamespace(cell="c", corner="k", library="l", kind="leakage", subject="s", unit="pW", liberty=1.0,
                             independent=1.0, scale=1.0, error_pct=0.0, share=0.0, passes=True)
    path = tmp_path / "verify" / "c.csv"
    verify.write_csv([figure], path)
    first = path.read_text()
    assert first.splitlines()[0] == ",".join(verify.CSV_FIELDS) and len(first.splitlines()) == 2
    broken = SimpleNamespace(**{**vars(figure), "scale": None})
    with pytest.raises(TypeError):
        verify.write_csv([figure, broken], path)
    assert path.read_text() == first
    assert [item.name for item in path.parent.iterdir()] == ["c.csv"]
