import shutil
from pathlib import Path

import pytest

from gileak import cells, reads
from gileak.kit import Kit
from gileak.liberty import write_library
from gileak.reads import ReadError, describe, design_for, find_libraries, main, sta_check, yosys_check

CASES = Path(__file__).parent / "cases"
YOSYS_CELLS = CASES / "yosys_cells"
LATCH_LIBRARY = CASES / "sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80.lib"
CLOCK_GATE_LIBRARY = CASES / "sky130_fd_sc_hd__dlclkp_4__tt_025C_1v80.lib"
SCAN_LIBRARY = CASES / "sky130_fd_sc_hd__sdfxtp_2__tt_025C_1v80.lib"
PRESET_FLOP = "sky130_fd_sc_hd__dfstp_1"
LATCH_HIGH = "sky130_fd_sc_hd__dlxtp_1"


def garble(tmp_path, old, new, library=LATCH_LIBRARY):
    text = library.read_text()
    assert text.count(old) >= 1
    path = tmp_path / library.name
    path.write_text(text.replace(old, new, 1))
    return path


def cell_group(library):
    lines = library.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("  cell ("))
    end = max(number for number, line in enumerate(lines) if line == "  }")
    return lines[start:end + 1]


def merge(tmp_path, *libraries):
    lines = library_head(libraries[0])
    for library in libraries:
        lines += cell_group(library)
    path = tmp_path / "merged.lib"
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


def library_head(library):
    lines = library.read_text().splitlines()
    return lines[:next(number for number, line in enumerate(lines) if line.startswith("  cell ("))]


def need(tool):
    assert shutil.which(tool), f"{tool} not found on PATH"


def rewrite(tmp_path, name, *changes):
    """A copy of a shipped description in tmp_path, with text replaced."""
    source = cells.CELL_DIR / f"{name.split('__')[-1]}.toml"
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    (tmp_path / source.name).write_text(text)


def variant(tmp_path, name, *changes):
    rewrite(tmp_path, name, *changes)
    return cells.load(name, tmp_path)


def design(name, directory=cells.CELL_DIR):
    return design_for(describe(name, directory))


def written(folder, names, library="yosys_cells__tt_025C_1v80", directory=YOSYS_CELLS):
    """A Liberty file of described cells, for the mapping only.

    The leakage rows and capacitance are synthetic mapping inputs, not measurements: Yosys
    reads the functions and pins, and no figure of this file is reported anywhere.
    """
    kit = Kit()
    entries = []
    for name in names:
        cell = cells.load(name, directory)
        rows = [{"when": cell.when(state), "power_VPWR_W": f"{(2 + number) * 1e-12:.6e}",
                 "power_VPB_W": f"{(1 + number) * 1e-13:.6e}", "current_VPWR_A": "-1e-12",
                 "current_VPB_A": "-1e-13", "current_VGND_A": "1e-12", "current_VNB_A": "1e-13"}
                for number, state in enumerate(cell.states())]
        capacitance = {pin: {"rise": 1.0e-15, "fall": 1.2e-15} for pin in cell.inputs}
        entries.append((cell, kit.area(cell.name), rows, capacitance))
    return write_library(Path(folder) / f"{library}.lib", kit.header, kit.corner("tt_025C_1v80"),
                         library, entries)


# designs written from the descriptions

def test_every_described_cell_has_a_design():
    for name in cells.available():
        found = design(name)
        assert found.cell == name
        assert set(found.passes) <= {"clockgate", "dfflibmap"}, name
        assert bool(found.passes) != bool(found.fallback), name
        assert (f"{name} storage (" in found.verilog) == bool(found.fallback), name


def test_flop_with_reset_low():
    found = design("sky130_fd_sc_hd__dfrtp_1")
    assert found.module == "design_dfrtp_1"
    assert found.passes == ("dfflibmap",)
    assert "module design_dfrtp_1 (\n  input CLK,\n  input D,\n  input RESET_B,\n  output Q\n);" in found.verilog
    assert "always @(posedge CLK or negedge RESET_B)\n" in found.verilog
    assert "    if (!RESET_B)\n      iq <= 1'b0;\n    else\n      iq <= D;\n" in found.verilog
    assert "assign Q = iq;" in found.verilog


def test_flop_with_reset_high(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dfrtp_1", ('clear = "!RESET_B"', 'clear = "RESET_B"'))
    found = design_for(cell)
    assert "always @(posedge CLK or posedge RESET_B)\n    if (RESET_B)\n      iq <= 1'b0;" in found.verilog


def test_flop_with_preset():
    found = design(PRESET_FLOP, YOSYS_CELLS)
    assert "always @(posedge CLK or negedge SET_B)\n" in found.verilog
    assert "    if (!SET_B)\n      iq <= 1'b1;\n    else\n      iq <= D;\n" in found.verilog


def test_flop_with_clear_and_preset(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dfrtp_1",
                   ('"RESET_B"]', '"RESET_B", "SET_B"]'),
                   ('clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!SET_B"\ndominant = "clear"'))
    found = design_for(cell)
    assert "always @(posedge CLK or negedge RESET_B or negedge SET_B)\n" in found.verilog
    assert ("    if (!RESET_B)\n      iq <= 1'b0;\n    else if (!SET_B)\n      iq <= 1'b1;\n"
            "    else\n      iq <= D;\n") in found.verilog
    # the dominant input leads
    cell = variant(tmp_path, "sky130_fd_sc_hd__dfrtp_1",
                   ('"RESET_B"]', '"RESET_B", "SET_B"]'),
                   ('clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!SET_B"\ndominant = "preset"'))
    found = design_for(cell)
    assert ("    if (!SET_B)\n      iq <= 1'b1;\n    else if (!RESET_B)\n      iq <= 1'b0;\n"
            "    else\n      iq <= D;\n") in found.verilog


@pytest.mark.parametrize("asynchronous, reason", [
    ('clear = "!RESET_B&!D"', "the generator writes a clear on one pin, not !RESET_B&!D"),
    ('clear = "!RESET_B"\npreset = "RESET_B"\ndominant = "clear"',
     "preset RESET_B shares its pin with the clock or the other asynchronous input"),
])
def test_asynchronous_inputs_past_the_generator(tmp_path, asynchronous, reason):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dfrtp_1", ('clear = "!RESET_B"', asynchronous))
    found = design_for(cell)
    assert found.passes == ()
    assert found.fallback == reason
    assert "sky130_fd_sc_hd__dfrtp_1 storage (\n    .CLK(CLK),\n    .D(D),\n" in found.verilog


def test_flop_with_enable():
    found = design("sky130_fd_sc_hd__edfxtp_1")
    assert "always @(posedge CLK)\n    if (DE)\n      iq <= D;\n\n" in found.verilog
    assert "else" not in found.verilog


@pytest.mark.parametrize("next_state, branch", [
    ("(D&!DE) | (IQ&DE)", "if (!DE)\n      iq <= D;"),
    ("(!D&DE) | (IQ&!DE)", "if (DE)\n      iq <= !D;"),
    ("(IQ&!DE) | (DE&D) | (IQ&D)", "if (DE)\n      iq <= D;"),
])
def test_enable_form_is_found_by_function(tmp_path, next_state, branch):
    cell = variant(tmp_path, "sky130_fd_sc_hd__edfxtp_1", ('"(D&DE) | (IQ&!DE)"', f'"{next_state}"'))
    found = design_for(cell)
    assert found.passes == ("dfflibmap",)
    assert branch in found.verilog


@pytest.mark.parametrize("next_state, reason", [
    ("(D&DE) | IQ", "next_state keeps IQ other than through one enable pin: (D&DE) | IQ"),
    ("D&DE", "next_state is not one pin or its complement: D&DE"),
    ("(D&DE&CLK) | (IQ&!DE)", "next_state is not one pin or its complement: (D&DE&CLK) | (IQ&!DE)"),
])
def test_next_state_past_the_enable_form(tmp_path, next_state, reason):
    cell = variant(tmp_path, "sky130_fd_sc_hd__edfxtp_1", ('"(D&DE) | (IQ&!DE)"', f'"{next_state}"'))
    found = design_for(cell)
    assert found.passes == ()
    assert found.fallback == "no Yosys pass maps a flop whose " + reason


def test_scan_flop_is_instantiated_with_its_reason():
    found = design("sky130_fd_sc_hd__sdfxtp_2")
    assert found.passes == ()
    assert found.fallback == ("no Yosys pass maps a flop whose next_state is not one pin "
                              "or its complement: (D&!SCE) | (SCD&SCE)")
    assert ("  sky130_fd_sc_hd__sdfxtp_2 storage (\n    .CLK(CLK),\n    .D(D),\n    .SCD(SCD),\n"
            "    .SCE(SCE),\n    .Q(Q)\n  );") in found.verilog


def test_latch_open_while_low():
    found = design("sky130_fd_sc_hd__dlxtn_1")
    assert found.latch == "iq"
    assert "  always @*\n    if (!GATE_N)\n      iq = D;\n" in found.verilog


def test_latch_open_while_high():
    found = design(LATCH_HIGH, YOSYS_CELLS)
    assert "  always @*\n    if (GATE)\n      iq = D;\n" in found.verilog


@pytest.mark.parametrize("old, new, reason", [
    ('data_in = "D"', 'data_in = "D|GATE_N"',
     "no Yosys pass maps a latch whose data_in is not one pin or its complement: D|GATE_N"),
    ('enable = "!GATE_N"', 'enable = "GATE_N&!GATE_N"',
     "the generator writes a latch enable on one pin, not GATE_N&!GATE_N"),
    ('Q = "IQ"', 'Q = "IQ&D"', "the generator writes outputs of IQ alone, not Q = IQ&D"),
])
def test_latch_past_the_generator(tmp_path, old, new, reason):
    found = design_for(variant(tmp_path, "sky130_fd_sc_hd__dlxtn_1", (old, new)))
    assert found.fallback == reason
    assert found.latch == ""


def test_inverted_output(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dlxtn_1", ('Q = "IQ"', 'Q = "IQ"\nQ_N = "!IQ"'))
    assert "  assign Q = iq;\n  assign Q_N = ~iq;\n" in design_for(cell).verilog


def test_clock_gate_bank():
    found = design("sky130_fd_sc_hd__sdlclkp_1")
    assert found.passes == ("clockgate", "dfflibmap")
    assert found.leftover == ("$_DFF_P_",)
    assert ("  input CLK,\n  input GATE,\n  input [3:0] D,\n  output reg [3:0] Q\n);\n"
            "  always @(posedge CLK)\n    if (GATE)\n      Q <= D;\n") in found.verilog
    assert "SCE" not in found.verilog


def test_clock_gate_on_the_falling_edge(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dlclkp_4", ('"latch_posedge"', '"latch_negedge"'))
    found = design_for(cell)
    assert found.leftover == ("$_DFF_N_",)
    assert "always @(negedge CLK)" in found.verilog


def test_clock_gate_without_edge(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dlclkp_4", ('"latch_posedge"', '"latch"'))
    assert design_for(cell).fallback == "integrated latch names no clock edge for the register bank"


def test_clock_gate_without_enable(tmp_path):
    rewrite(tmp_path, "sky130_fd_sc_hd__dlclkp_4", ('enable = "GATE"\n', ""))
    with pytest.raises(ReadError, match=r"dlclkp_4.toml: \[clock_gate\] enable: missing"):
        describe("sky130_fd_sc_hd__dlclkp_4", tmp_path)


# garbled descriptions

def test_function_that_does_not_parse(tmp_path):
    rewrite(tmp_path, "sky130_fd_sc_hd__dlxtn_1", ('data_in = "D"', 'data_in = "D&"'))
    with pytest.raises(ReadError, match=r"dlxtn_1__tt_025C_1v80.lib: no usable description of "
                                        r"sky130_fd_sc_hd__dlxtn_1: .*dlxtn_1.toml: \[latch\] data_in: "
                                        r"cannot parse 'D&'"):
        yosys_check(LATCH_LIBRARY, directory=tmp_path)


# The description format takes any word character in a pin name, Verilog only ASCII.
def test_pin_that_is_no_verilog_identifier(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dlxtn_1", ('"D", "GATE_N"', '"DÉ", "GATE_N"'),
                   ('data_in = "D"', 'data_in = "DÉ"'))
    with pytest.raises(ReadError, match="'DÉ' is not a Verilog identifier"):
        design_for(cell)
    with pytest.raises(ReadError, match="'DÉ' is not a Verilog identifier"):
        yosys_check(LATCH_LIBRARY, directory=tmp_path)


def test_library_cell_without_description(tmp_path):
    path = garble(tmp_path, 'cell ("sky130_fd_sc_hd__dlxtn_1")', f'cell ("{LATCH_HIGH}")')
    with pytest.raises(ReadError, match=f"no usable description of {LATCH_HIGH}: "
                                        f".*dlxtp_1.toml: no description of {LATCH_HIGH}"):
        yosys_check(path)


def test_description_of_another_cell(tmp_path):
    rewrite(tmp_path, "sky130_fd_sc_hd__dlxtn_1", ('"sky130_fd_sc_hd__dlxtn_1"', f'"{LATCH_HIGH}"'))
    with pytest.raises(ReadError, match=f"describes {LATCH_HIGH}, not sky130_fd_sc_hd__dlxtn_1"):
        yosys_check(LATCH_LIBRARY, directory=tmp_path)


def test_missing_description_folder(tmp_path, capsys):
    with pytest.raises(ReadError, match="absent: no such folder of cell descriptions"):
        yosys_check(LATCH_LIBRARY, directory=tmp_path / "absent")
    shutil.copy(LATCH_LIBRARY, tmp_path)
    assert main(["yosys", str(tmp_path), "--cells", str(tmp_path / "absent")]) == 1
    assert "no such folder of cell descriptions" in capsys.readouterr().out


def test_fallback_needs_a_reason(monkeypatch):
    generate = reads.design_for
    monkeypatch.setattr(reads, "design_for", lambda cell: generate(cell)._replace(fallback=""))
    with pytest.raises(ReadError, match="no Yosys pass maps sky130_fd_sc_hd__sdfxtp_2 and its design gives no reason"):
        yosys_check(SCAN_LIBRARY)


def test_sample_is_written_by_gileak():
    assert LATCH_LIBRARY.read_text().splitlines()[0].startswith("/* Written by gileak")
    assert reads.library_cells(LATCH_LIBRARY) == ["sky130_fd_sc_hd__dlxtn_1"]
    assert reads.library_cells(CLOCK_GATE_LIBRARY) == ["sky130_fd_sc_hd__dlclkp_4"]
    assert reads.library_cells(SCAN_LIBRARY) == ["sky130_fd_sc_hd__sdfxtp_2"]


def test_test_descriptions_are_not_shipped():
    assert cells.available(YOSYS_CELLS) == [PRESET_FLOP, LATCH_HIGH]
    assert not set(cells.available(YOSYS_CELLS)) & set(cells.available())


def test_test_descriptions_match_the_kit():
    assert [cell.name for cell in cells.load_checked([PRESET_FLOP, LATCH_HIGH], Kit(), YOSYS_CELLS)] == [
        PRESET_FLOP, LATCH_HIGH]


# folders and tools

def test_missing_folder(tmp_path, capsys):
    with pytest.raises(ReadError, match="no such folder"):
        find_libraries(tmp_path / "absent")
    assert main(["sta", str(tmp_path / "absent")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_empty_folder(tmp_path, capsys):
    (tmp_path / "tt_025C_1v80").mkdir()
    with pytest.raises(ReadError, match="no .lib file"):
        find_libraries(tmp_path)
    assert main(["yosys", str(tmp_path)]) == 1
    assert "no .lib file" in capsys.readouterr().out


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReadError, match="sta not found"):
        sta_check(LATCH_LIBRARY)
    with pytest.raises(ReadError, match="yosys not found"):
        yosys_check(LATCH_LIBRARY)


# OpenSTA

@pytest.mark.sim
def test_sta_reads_clean_library():
    need("sta")
    assert sta_check(LATCH_LIBRARY) == "library sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80, cells 1"


@pytest.mark.sim
def test_sta_syntax_error(tmp_path):
    need("sta")
    path = garble(tmp_path, "area : 15.0144;", "area : 15.0144 {")
    with pytest.raises(ReadError, match=r"dlxtn_1__tt_025C_1v80.lib: sta: .*line 35, syntax error"):
        sta_check(path)


@pytest.mark.sim
def test_sta_when_with_unknown_pin(tmp_path):
    need("sta")
    path = garble(tmp_path, 'when : "!D&!GATE_N";', 'when : "!D&!GATE";')
    with pytest.raises(ReadError, match=r"Warning 1130: .* line 61, when references unknown port GATE"):
        sta_check(path)


@pytest.mark.sim
def test_sta_over_folder(tmp_path, capsys):
    need("sta")
    shutil.copy(LATCH_LIBRARY, tmp_path)
    assert main(["sta", str(tmp_path)]) == 0
    assert "sta: 1 libraries, 1 passed, 0 failed" in capsys.readouterr().out


# Yosys

@pytest.mark.sim
def test_yosys_maps_clean_library():
    need("yosys")
    assert yosys_check(LATCH_LIBRARY) == "design_dlxtn_1 -> sky130_fd_sc_hd__dlxtn_1 x1"


# The latch warning is accepted for the latch signal of the design only.
@pytest.mark.sim
def test_latch_warning_of_another_signal(monkeypatch):
    need("yosys")
    generate = reads.design_for
    monkeypatch.setattr(reads, "design_for", lambda cell: generate(cell)._replace(latch="q"))
    assert yosys_check(LATCH_LIBRARY).startswith(
        "design_dlxtn_1 -> sky130_fd_sc_hd__dlxtn_1 x1"
        r" (warnings: Warning: Latch inferred for signal `\design_dlxtn_1.\iq'")


@pytest.mark.sim
def test_latch_library_cannot_map_flop():
    need("yosys")
    with pytest.raises(ReadError, match=r"could not map design_dfrtp_1: .*\$_DFF_PN0_"):
        yosys_check(LATCH_LIBRARY, ["sky130_fd_sc_hd__dfrtp_1"])


@pytest.mark.sim
def test_latch_library_cannot_map_enable_flop():
    need("yosys")
    with pytest.raises(ReadError, match=r"could not map design_edfxtp_1: .*\$_DFFE_PP_"):
        yosys_check(LATCH_LIBRARY, ["sky130_fd_sc_hd__edfxtp_1"])


@pytest.mark.sim
def test_clock_gate_library_keeps_flops():
    need("yosys")
    assert yosys_check(CLOCK_GATE_LIBRARY) == (
        "design_dlclkp_4 -> sky130_fd_sc_hd__dlclkp_4 x1"
        " (clockgate only, $_DFF_P_ x4 left: the library has no flop)")


@pytest.mark.sim
def test_clock_gate_without_enable_pin(tmp_path):
    need("yosys")
    path = garble(tmp_path, "clock_gate_enable_pin : true;", "", CLOCK_GATE_LIBRARY)
    with pytest.raises(ReadError, match="design_dlclkp_4 does not use sky130_fd_sc_hd__dlclkp_4"):
        yosys_check(path)


@pytest.mark.sim
def test_clock_gate_beside_latch_must_map_flops(tmp_path):
    need("yosys")
    path = merge(tmp_path, LATCH_LIBRARY, CLOCK_GATE_LIBRARY)
    with pytest.raises(ReadError, match=r"could not map design_dlclkp_4: .*\$_DFF_P_"):
        yosys_check(path)


@pytest.mark.sim
def test_scan_flop_is_instantiated():
    need("yosys")
    assert yosys_check(SCAN_LIBRARY) == (
        "design_sdfxtp_2 -> sky130_fd_sc_hd__sdfxtp_2 x1 (instantiated, no Yosys pass maps a flop"
        " whose next_state is not one pin or its complement: (D&!SCE) | (SCD&SCE))")


@pytest.mark.sim
def test_scan_flop_pins_are_read(tmp_path):
    need("yosys")
    path = garble(tmp_path, 'pin ("SCD")', 'pin ("SCAN_D")', SCAN_LIBRARY)
    with pytest.raises(ReadError, match="does not have a port named 'SCD'"):
        yosys_check(path)


# If this starts to pass, Yosys maps onto scan flops and the fallback can go.
@pytest.mark.sim
def test_dfflibmap_cannot_use_scan_flop():
    need("yosys")
    with pytest.raises(ReadError, match=r"could not map design_edfxtp_1: .*\$_DFFE_PP_"):
        yosys_check(SCAN_LIBRARY, ["sky130_fd_sc_hd__edfxtp_1"])


# Every shipped description gives a design that maps, as in the merged library of a corner.
@pytest.mark.sim
def test_every_shipped_cell_maps_in_one_library(tmp_path):
    need("yosys")
    path = written(tmp_path, cells.available(), "shipped__tt_025C_1v80", cells.CELL_DIR)
    summary = yosys_check(path)
    for name in cells.available():
        module = "design_" + name.split("__")[-1]
        assert f"{module} -> " in summary, name
        assert f"{name} x1" in summary.split(f"{module} -> ")[1].split(";")[0], name
    assert "warnings" not in summary


# cells described in tests/cases only

@pytest.mark.sim
def test_preset_flop_and_latch_open_high_map(tmp_path):
    need("yosys")
    path = written(tmp_path, [PRESET_FLOP, LATCH_HIGH])
    assert yosys_check(path, directory=YOSYS_CELLS) == (
        "design_dfstp_1 -> sky130_fd_sc_hd__dfstp_1 x1; design_dlxtp_1 -> sky130_fd_sc_hd__dlxtp_1 x1")


@pytest.mark.sim
def test_cells_folder_on_the_command_line(tmp_path, capsys):
    need("yosys")
    written(tmp_path, [PRESET_FLOP], "dfstp_1__tt_025C_1v80")
    written(tmp_path, [LATCH_HIGH], "dlxtp_1__tt_025C_1v80")
    assert main(["yosys", str(tmp_path), "--cells", str(YOSYS_CELLS)]) == 0
    assert "yosys: 2 libraries, 2 passed, 0 failed" in capsys.readouterr().out

    # the package's own descriptions do not hold them
    assert main(["yosys", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"no usable description of {PRESET_FLOP}" in out
    assert "yosys: 2 libraries, 0 passed, 2 failed" in out


@pytest.mark.sim
def test_latch_open_high_cannot_map_preset_flop(tmp_path):
    need("yosys")
    path = written(tmp_path, [LATCH_HIGH])
    with pytest.raises(ReadError, match=r"could not map design_dfstp_1: .*\$_DFF_PN1_"):
        yosys_check(path, [PRESET_FLOP], directory=YOSYS_CELLS)


def test_latch_with_clear():
    found = design("sky130_fd_sc_hd__dlrtp_1", Path(__file__).parent / "cases" / "clear_preset")
    assert "  always @*\n    if (!RESET_B)\n      iq = 1'b0;\n    else if (GATE)\n      iq = D;\n" in found.verilog
    assert found.passes == ("dfflibmap",)


def test_a_latch_clear_on_its_enable_pin_is_past_the_generator(tmp_path):
    cell = variant(tmp_path, "sky130_fd_sc_hd__dlxtn_1", ('data_in = "D"', 'data_in = "D"\nclear = "GATE_N"'))
    found = design_for(cell)
    assert found.fallback == "clear GATE_N shares its pin with the enable or the other asynchronous input"
