import shutil
from pathlib import Path

import pytest

from gileak import cells, reads
from gileak.reads import ReadError, find_libraries, main, sta_check, yosys_check

CASES = Path(__file__).parent / "cases"
LATCH_LIBRARY = CASES / "sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80.lib"
CLOCK_GATE_LIBRARY = CASES / "sky130_fd_sc_hd__dlclkp_4__tt_025C_1v80.lib"
SCAN_LIBRARY = CASES / "sky130_fd_sc_hd__sdfxtp_2__tt_025C_1v80.lib"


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


# design table

def test_every_described_cell_has_a_design():
    for name in cells.available():
        cell = cells.load(name).name
        assert cell in reads.DESIGNS, cell
        assert (reads.DESIGN_DIR / f"{reads.DESIGNS[cell].module}.v").is_file()


def test_every_design_is_mapped_or_says_why():
    for cell, design in reads.DESIGNS.items():
        assert set(design.passes) <= {"clockgate", "dfflibmap"}, cell
        assert design.passes or design.fallback, cell
        assert not (design.passes and design.fallback), cell


def test_instantiated_designs_are_the_fallbacks():
    instantiating = {cell for cell in reads.DESIGNS
                     if cell in (reads.DESIGN_DIR / f"{reads.DESIGNS[cell].module}.v").read_text()}
    assert instantiating == {cell for cell, design in reads.DESIGNS.items() if design.fallback}


def test_fallback_needs_a_reason(tmp_path, monkeypatch):
    scan = reads.DESIGNS["sky130_fd_sc_hd__sdfxtp_2"]
    monkeypatch.setitem(reads.DESIGNS, "sky130_fd_sc_hd__sdfxtp_2", scan._replace(fallback=""))
    with pytest.raises(ReadError, match="no Yosys pass maps sky130_fd_sc_hd__sdfxtp_2 and DESIGNS lists no fallback"):
        yosys_check(SCAN_LIBRARY)


def test_sample_is_written_by_gileak():
    assert LATCH_LIBRARY.read_text().splitlines()[0].startswith("/* Written by gileak")
    assert reads.library_cells(LATCH_LIBRARY) == ["sky130_fd_sc_hd__dlxtn_1"]
    assert reads.library_cells(CLOCK_GATE_LIBRARY) == ["sky130_fd_sc_hd__dlclkp_4"]
    assert reads.library_cells(SCAN_LIBRARY) == ["sky130_fd_sc_hd__sdfxtp_2"]


def test_cell_without_design(tmp_path):
    path = garble(tmp_path, 'cell ("sky130_fd_sc_hd__dlxtn_1")', 'cell ("sky130_fd_sc_hd__dlxtp_1")')
    with pytest.raises(ReadError, match="no design .* sky130_fd_sc_hd__dlxtp_1"):
        yosys_check(path)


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
    path = garble(tmp_path, 'when : "!D&!GATE_N&!IQ";', 'when : "!D&!GATE&!IQ";')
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
    assert yosys_check(LATCH_LIBRARY) == "latch_enable_low -> sky130_fd_sc_hd__dlxtn_1 x1"


@pytest.mark.sim
def test_latch_library_cannot_map_flop():
    need("yosys")
    with pytest.raises(ReadError, match=r"could not map flop_reset_low: .*\$_DFF_PN0_"):
        yosys_check(LATCH_LIBRARY, ["flop_reset_low"])


@pytest.mark.sim
def test_latch_library_cannot_map_enable_flop():
    need("yosys")
    with pytest.raises(ReadError, match=r"could not map flop_enable: .*\$_DFFE_PP_"):
        yosys_check(LATCH_LIBRARY, ["flop_enable"])


@pytest.mark.sim
def test_clock_gate_library_keeps_flops():
    need("yosys")
    assert yosys_check(CLOCK_GATE_LIBRARY) == (
        "register_bank_enable -> sky130_fd_sc_hd__dlclkp_4 x1"
        " (clockgate only, $_DFF_P_ x4 left: the library has no flop)")


@pytest.mark.sim
def test_clock_gate_without_enable_pin(tmp_path):
    need("yosys")
    path = garble(tmp_path, "clock_gate_enable_pin : true;", "", CLOCK_GATE_LIBRARY)
    with pytest.raises(ReadError, match="register_bank_enable does not use sky130_fd_sc_hd__dlclkp_4"):
        yosys_check(path)


@pytest.mark.sim
def test_clock_gate_beside_latch_must_map_flops(tmp_path):
    need("yosys")
    path = merge(tmp_path, LATCH_LIBRARY, CLOCK_GATE_LIBRARY)
    with pytest.raises(ReadError, match=r"could not map register_bank_enable: .*\$_DFF_P_"):
        yosys_check(path)


@pytest.mark.sim
def test_scan_flop_is_instantiated():
    need("yosys")
    assert yosys_check(SCAN_LIBRARY) == (
        "flop_scan -> sky130_fd_sc_hd__sdfxtp_2 x1 (instantiated, no Yosys pass maps a scan flop)")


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
    with pytest.raises(ReadError, match=r"could not map flop_enable: .*\$_DFFE_PP_"):
        yosys_check(SCAN_LIBRARY, ["flop_enable"])
