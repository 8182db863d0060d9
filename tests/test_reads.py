import shutil
from pathlib import Path

import pytest

from gileak import cells, reads
from gileak.reads import ReadError, find_libraries, main, sta_check, yosys_check

CASES = Path(__file__).parent / "cases"
LATCH_LIBRARY = CASES / "sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80.lib"


def garble(tmp_path, old, new):
    text = LATCH_LIBRARY.read_text()
    assert text.count(old) >= 1
    path = tmp_path / LATCH_LIBRARY.name
    path.write_text(text.replace(old, new, 1))
    return path


def need(tool):
    assert shutil.which(tool), f"{tool} not found on PATH"


# design table

def test_every_described_cell_has_a_design():
    for name in cells.available():
        cell = cells.load(name).name
        assert cell in reads.DESIGNS, cell
        assert (reads.DESIGN_DIR / f"{reads.DESIGNS[cell]}.v").is_file()


def test_sample_is_written_by_gileak():
    assert LATCH_LIBRARY.read_text().splitlines()[0].startswith("/* Written by gileak")
    assert reads.library_cells(LATCH_LIBRARY) == ["sky130_fd_sc_hd__dlxtn_1"]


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
