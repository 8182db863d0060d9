"""The stages as a user runs them, on small tables written here, with no simulation."""

import os
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gileak import cells, cli, compare, spice, verify
from gileak.kit import Kit, KitError
from gileak.lock import LOCK_NAME
from standin import tables

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"

pytestmark = pytest.mark.usefixtures("unconfirmed")


def compared(tmp_path, kit, errors, corners=(CORNER,)):
    """A build folder whose compare stage has run on the cells of `errors`."""
    build = tmp_path / "build"
    for cell, error in errors.items():
        tables(build, kit, cell, error, corners)
    listed = tmp_path / "pending"
    listed.write_text("".join(f"own:cell:{cell.name}   left out\n" for cell in errors))
    compare.run(kit, list(errors), build, cells.available(), listed)
    return build


def gileak(build, *words):
    return cli.main([words[0], "--build", str(build), *words[1:]])


def library_cells(path):
    return [str(getattr(group.args[0], "value", group.args[0]))
            for group in parse_liberty(Path(path).read_text()).get_groups("cell")]


# lib after partial compare runs

def test_lib_refuses_a_cell_without_compare_row(tmp_path, kit, dfrtp, capsys):
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.1)
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--corner", CORNER) == 1
    assert "no row" in capsys.readouterr().err
    assert not (build / "lib").exists()


def test_lib_refuses_a_stale_compare_row(tmp_path, kit, dfrtp, capsys):
    build = compared(tmp_path, kit, {dfrtp: 0.1})
    tables(build, kit, dfrtp, 0.2)
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--corner", CORNER) == 1
    assert "not from the present" in capsys.readouterr().err


def test_lib_leaves_out_a_missed_cell_after_a_partial_compare(tmp_path, kit, dfrtp, dlxtn):
    build = compared(tmp_path, kit, {dfrtp: 0.9, dlxtn: 0.1})
    listed = tmp_path / "pending"
    compare.run(kit, [dlxtn], build, cells.available(), listed)
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--cell", "dlxtn_1", "--corner", CORNER) == 0
    assert not (build / "lib" / CORNER / f"{dfrtp.name}.lib").exists()
    assert library_cells(build / "lib" / f"{CORNER}.lib") == [dlxtn.name]


def test_merged_library_holds_each_passing_cell_once(tmp_path, kit, dfrtp, dlxtn, unconfirmed):
    build = compared(tmp_path, kit, {dfrtp: 0.1, dlxtn: 0.1})
    assert gileak(build, "lib", "--cell", "dlxtn_1", "--cell", "dlxtn_1", "--corner", CORNER) == 0
    assert set(unconfirmed) == {(stage, cell.name) for stage in ("leak", "cap") for cell in (dfrtp, dlxtn)}
    merged = build / "lib" / f"{CORNER}.lib"
    assert library_cells(merged) == [dfrtp.name, dlxtn.name]

    # a second run on one cell keeps the other in the merged library
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--corner", CORNER) == 0
    assert library_cells(merged) == [dfrtp.name, dlxtn.name]
    assert sorted(path.stem for path in (build / "lib" / CORNER).glob("*.lib")) == [dfrtp.name, dlxtn.name]


def test_verdict_change_renews_every_merged_library(tmp_path, kit, dfrtp, dlxtn):
    hot = "tt_150C_1v80"
    build = compared(tmp_path, kit, {dfrtp: 0.1, dlxtn: 0.1}, corners=(CORNER, hot))
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--cell", "dlxtn_1", "--corner", CORNER, "--corner", hot) == 0
    tables(build, kit, dfrtp, 0.9, corners=(CORNER,))
    compare.run(kit, [dfrtp], build, cells.available(), tmp_path / "pending")
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--corner", CORNER) == 0
    for corner in (CORNER, hot):
        assert library_cells(build / "lib" / f"{corner}.lib") == [dlxtn.name]
        assert not (build / "lib" / corner / f"{dfrtp.name}.lib").exists()


def test_failed_cell_writes_no_library(tmp_path, kit, dfrtp, dlxtn, capsys):
    build = compared(tmp_path, kit, {dfrtp: 0.1, dlxtn: 0.1})
    (build / "cap" / CORNER / f"{dlxtn.name}.csv").unlink()
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--cell", "dlxtn_1", "--corner", CORNER) == 1
    assert "capacitance table missing" in capsys.readouterr().err
    assert not list((build).glob("lib/**/*.lib"))


# verify reads every written file

def test_verify_names_a_left_out_cell(tmp_path, kit, dfrtp, dlxtn, capsys):
    build = compared(tmp_path, kit, {dfrtp: 0.9, dlxtn: 0.1})
    assert verify.main(["--cell", "dfrtp_1", "--corner", CORNER, "--build", str(build)]) == 1
    captured = capsys.readouterr()
    assert "left out of the written libraries" in captured.out
    assert "nothing to compare" in captured.err
    assert "Liberty file missing" not in captured.err


@pytest.fixture
def written(tmp_path, kit, dfrtp, dlxtn):
    build = compared(tmp_path, kit, {dfrtp: 0.1, dlxtn: 0.1})
    assert gileak(build, "lib", "--cell", "dfrtp_1", "--cell", "dlxtn_1", "--corner", CORNER) == 0
    return build


def merged_problems(build, chosen=()):
    corner = verify.corner_from_name(CORNER)
    held, problems = verify.merged_library(build, corner, chosen, verify.compare_results(build), cells.CELL_DIR)
    return held, problems


def test_merged_library_as_written_has_no_problem(written, dfrtp):
    held, problems = merged_problems(written, [dfrtp])
    assert problems == []
    assert list(held) == [dfrtp.name]


def test_merged_unit_slip_is_found(written):
    merged = written / "lib" / f"{CORNER}.lib"
    merged.write_text(merged.read_text().replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"'))
    held, problems = merged_problems(written)
    assert problems and all("the per-cell file" in line or "cell_leakage_power" in line for line in problems)


def test_merged_value_slip_is_found_for_one_state(written, dlxtn):
    merged = written / "lib" / f"{CORNER}.lib"
    text = merged.read_text()
    start = text.index(f'cell ("{dlxtn.name}")')
    index = text.index("value : ", start)
    end = text.index(";", index)
    merged.write_text(text[:index] + f"value : {2 * float(text[index + 8:end])}" + text[end:])
    held, problems = merged_problems(written)
    assert len([line for line in problems if "of state" in line]) == 1


def test_merged_cell_twice_is_found(written, dlxtn):
    merged = written / "lib" / f"{CORNER}.lib"
    text = merged.read_text()
    start = text.index(f'  cell ("{dlxtn.name}")')
    end = text.rindex("\n}")
    merged.write_text(text[:end] + "\n" + text[start:end] + text[end:])
    held, problems = merged_problems(written)
    assert any("2 times" in line for line in problems)


def test_merged_cell_without_own_file_is_found(written, dlxtn):
    (written / "lib" / CORNER / f"{dlxtn.name}.lib").unlink()
    held, problems = merged_problems(written)
    assert any("no per-cell file" in line for line in problems)


def test_merged_library_missing_is_found(written):
    (written / "lib" / f"{CORNER}.lib").unlink()
    held, problems = merged_problems(written)
    assert any("merged library" in line and "missing" in line for line in problems)


def test_merged_left_out_cell_is_found(written, kit, dfrtp):
    tables(written, kit, dfrtp, 0.9)
    compare.run(kit, [dfrtp], written, cells.available(), written.parent / "pending")
    held, problems = merged_problems(written)
    assert any("leaves out" in line for line in problems)


# bad input

@pytest.mark.parametrize("count", ["abc", "2.5", "0", "-1", "", "\u00b2"])
def test_garbled_worker_count_fails_every_stage(tmp_path, monkeypatch, count, capsys):
    monkeypatch.setenv("GILEAK_WORKERS", count)
    with pytest.raises(spice.SimulationError, match="GILEAK_WORKERS"):
        spice.worker_count()
    with pytest.raises(verify.VerifyError, match="GILEAK_WORKERS"):
        verify.worker_count(4)
    for stage in ("leak", "cap", "verify"):
        assert gileak(tmp_path / "build", stage, "--cell", "dlxtn_1", "--corner", CORNER) == 1
        assert "no worker count" in capsys.readouterr().err


@pytest.mark.parametrize("count, expected", [("1", 1), ("3", 3)])
def test_worker_count(monkeypatch, count, expected):
    monkeypatch.setenv("GILEAK_WORKERS", count)
    assert spice.worker_count() == expected
    assert verify.worker_count(8) == min(expected, os.cpu_count())


def test_unknown_corner_lists_the_known(kit, capsys, tmp_path):
    with pytest.raises(KitError, match="known: tt_n40C_1v80, tt_025C_1v80, tt_125C_1v80, tt_150C_1v80"):
        kit.corner("tt_100C_1v80")
    with pytest.raises(verify.VerifyError, match="known: tt_n40C_1v80, tt_025C_1v80"):
        verify.corner_from_name("tt_100C_1v80")
    assert gileak(tmp_path, "leak", "--corner", "nokit_025C_1v80") == 1
    assert "known:" in capsys.readouterr().err


def test_every_stage_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()
    with pytest.raises(verify.VerifyError, match="PDK_ROOT"):
        verify.kit_files("sky130_fd_sc_hd")


# one stage at a time

HOLD = """
import sys, time
sys.path.insert(0, sys.argv[1])
from gileak.lock import build_lock
with build_lock(sys.argv[2], "gileak leak --cell dfrtp_1"):
    print("held", flush=True)
    time.sleep(60)
"""


def test_second_stage_on_a_busy_build_stops(tmp_path, capsys):
    build = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", HOLD, str(ROOT), str(build)], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert gileak(build, "compare", "--cell", "dlxtn_1") == 1
        error = capsys.readouterr().err
        assert f"pid {holder.pid}" in error and "gileak leak --cell dfrtp_1" in error
    finally:
        holder.kill()
        holder.wait()

    # the lock goes with its holder, however it ended
    assert gileak(build, "compare", "--cell", "dlxtn_1") == 1
    assert "in use" not in capsys.readouterr().err
    assert (build / LOCK_NAME).is_file()


# a cell described outside the package

def test_cell_described_in_a_folder_of_its_own(tmp_path, kit, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "dfrbp_1.toml").write_text((ROOT / "tests" / "cases" / "desc_dfrbp_1.toml").read_text())
    cell = cells.load("dfrbp_1", folder)
    build = tmp_path / "build"
    tables(build, kit, cell, 0.1)
    assert gileak(build, "compare", "--cell", "dfrbp_1") == 1
    assert "no description of dfrbp_1" in capsys.readouterr().err
    assert gileak(build, "compare", "--cells", str(folder)) == 0
    assert gileak(build, "lib", "--cells", str(folder), "--corner", CORNER) == 0
    assert library_cells(build / "lib" / f"{CORNER}.lib") == [cell.name]


# the leak table holds figures only; the CPU time of each operating point is kept beside it

def test_a_rerun_that_moves_no_figure_leaves_the_leak_table_as_it_was(tmp_path, kit, dfrtp, monkeypatch):
    from gileak import leak
    rows = [{"state": "a", "power_total_W": "1e-12"}, {"state": "b", "power_total_W": "2e-12"}]
    spent = iter([0.011, 0.012, 0.027, 0.031])

    def measure(kit, chosen, corners, run_root, manifests, timings):
        manifests[dfrtp.name] = leak.manifest("leak", corners, ["0" * 64])
        timings[dfrtp.name] = {CORNER: [{"state": row["state"], "op_cpu_s": f"{next(spent):.6f}"} for row in rows]}
        return {dfrtp.name: {CORNER: [dict(row) for row in rows]}}

    monkeypatch.setattr(leak, "measure", measure)
    build = tmp_path / "build"
    table = build / "leak" / CORNER / f"{dfrtp.name}.csv"
    timing = leak.timing_path(build / "leak", CORNER, dfrtp)
    assert gileak(build, "leak", "--cell", "dfrtp_1", "--corner", CORNER) == 0
    first = table.read_bytes()
    assert b"op_cpu_s" not in first
    assert leak.read_timings(timing) == {"a": 0.011, "b": 0.012}
    assert gileak(build, "leak", "--cell", "dfrtp_1", "--corner", CORNER) == 0
    assert table.read_bytes() == first
    assert leak.read_timings(timing) == {"a": 0.027, "b": 0.031}


def test_a_missing_timing_file_is_not_timed_and_a_garbled_one_fails(tmp_path):
    from gileak import leak
    assert leak.read_timings(tmp_path / "none.timing.csv") == {}
    garbled = tmp_path / "cell.timing.csv"
    garbled.write_text("state,op_cpu_s\na,fast\n")
    with pytest.raises(leak.StateError, match="timing file .* cannot be read"):
        leak.read_timings(garbled)


# no capacitance for a cell that no library carries

def test_cap_measures_no_cell_that_compare_leaves_out(tmp_path, kit, dfrtp, dlxtn, capsys):
    build = compared(tmp_path, kit, {dfrtp: 0.9, dlxtn: 0.9})
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in (dfrtp, dlxtn):
        (folder / cell.path.name).write_text(cell.path.read_text())
    assert gileak(build, "cap", "--cells", str(folder)) == 0
    out = capsys.readouterr().out
    assert f"cap: {dfrtp.name} not measured, it misses the kit median" in out
    assert "every described cell is left out, so nothing was measured" in out


def test_report_says_why_a_left_out_cell_has_no_capacitance(tmp_path, kit, dfrtp, dlxtn):
    build = compared(tmp_path, kit, {dfrtp: 0.9, dlxtn: 0.1})
    for path in build.glob(f"cap/*/{dfrtp.name}.csv"):
        path.unlink()
    assert gileak(build, "report", "--cell", "dfrtp_1", "--cell", "dlxtn_1", "--corner", CORNER) == 0
    text = (build / "report" / "tables.rst").read_text()
    assert text.count("Pin capacitance not measured: the cell misses the kit median") == 1
    assert text.count("Pin capacitance in fF") == 1
