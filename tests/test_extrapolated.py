"""Every figure at a corner above the models' qualified range carries the mark, in each table and report."""

import csv
import re

import pytest

from gileak import cap, cells, cli, estimate, power, report
from gileak.kit import MODEL_MAX_TEMP, Corner, Kit
from standin import tables
from test_estimate import FITS

QUALIFIED = "tt_025C_1v80"
HOT = "tt_150C_1v80"
HDLL = "sky130_fd_sc_hdll"

_RULE = re.compile(r"^=+( +=+)*\s*$")


def rst_tables(text):
    """(table lines, the first line after the table that is not blank) of each rst table in the text."""
    lines = text.splitlines()
    found, k = [], 0
    while k < len(lines):
        if not _RULE.match(lines[k]):
            k += 1
            continue
        rules, end = 0, k
        while end < len(lines) and rules < 3:
            rules += bool(_RULE.match(lines[end]))
            end += 1
        following = next((line for line in lines[end:] if line.strip()), "")
        found.append((lines[k:end], following))
        k = end
    return found


def problems(text, marked=(HOT,), unmarked=(QUALIFIED,)):
    """Where a corner above the qualified range is named without its mark, a qualified one carries it,
    or a table of a marked corner lacks its note."""
    found = []
    for name in marked:
        found += [f"{name} unmarked: {line}" for line in text.splitlines()
                  if re.search(rf"{name}(?! \*)", line)]
    for name in unmarked:
        found += [f"{name} marked: {line}" for line in text.splitlines() if f"{name} *" in line]
    for table, following in rst_tables(text):
        if any(name in line for line in table for name in marked) and following != report.EXTRAPOLATED_NOTE:
            found.append(f"a table of {', '.join(marked)} without its note: {table[1].strip()}")
    return found


# the mark and its note

@pytest.mark.parametrize("temperature, marked", [(MODEL_MAX_TEMP, False), (MODEL_MAX_TEMP + 1, True),
                                                 (-40, False), (150, True)])
def test_the_mark_starts_just_above_the_qualified_range(temperature, marked):
    corner = Corner(f"tt_{temperature}C_1v80", float(temperature), 1.8, "tt")
    assert report.label(corner) == (f"{corner.name} *" if marked else corner.name)
    assert report.note([corner.extrapolated]) == ([report.EXTRAPOLATED_NOTE, ""] if marked else [])


@pytest.mark.parametrize("flags", [(False, True), (True, False)])
def test_one_extrapolated_corner_in_either_place_brings_the_note(flags):
    assert report.note(flags) == [report.EXTRAPOLATED_NOTE, ""]
    assert report.note((False, False)) == []


def test_the_checker_finds_each_kind_of_unmarked_figure():
    table = report.rst_table(["Pin", f"{QUALIFIED} rise / fall", f"{HOT} * rise / fall"], [["D", "1 / 1", "2 / 2"]])
    assert problems(table + "\n\n" + report.EXTRAPOLATED_NOTE + "\n") == []
    assert len(problems(table + "\n")) == 1
    assert len(problems(table.replace(f"{HOT} *", f"{HOT}  ") + "\n\n" + report.EXTRAPOLATED_NOTE)) == 1
    assert len(problems(table.replace(QUALIFIED, f"{QUALIFIED} *") + "\n\n" + report.EXTRAPOLATED_NOTE)) == 1


# tables.rst

def test_report_marks_every_figure_of_the_hot_corner(tmp_path, kit, dlxtn, unconfirmed, capsys):
    build = tmp_path / "build"
    tables(build, kit, dlxtn, 0.1, corners=(QUALIFIED, HOT))
    assert cli.main(["report", "--build", str(build), "--cell", "dlxtn_1", "--corner", QUALIFIED,
                     "--corner", HOT]) == 0
    text = (build / "report" / "tables.rst").read_text()
    assert f"{HOT} * VPWR / VPB" in text and f"{HOT} * rise / fall" in text
    assert problems(text) == []


def test_report_of_the_qualified_corner_alone_has_no_mark(tmp_path, kit, dlxtn, unconfirmed, capsys):
    build = tmp_path / "build"
    tables(build, kit, dlxtn, 0.1, corners=(QUALIFIED,))
    assert cli.main(["report", "--build", str(build), "--cell", "dlxtn_1", "--corner", QUALIFIED]) == 0
    text = (build / "report" / "tables.rst").read_text()
    assert "*" not in text and report.EXTRAPOLATED_NOTE not in text


def test_stress_table_of_a_converted_kit_is_marked(tmp_path):
    hdll = Kit(HDLL, build=tmp_path / "kit")
    cell = cells.load("sky130_fd_sc_hdll__dlxtn_1", cells.CELL_DIR / "hdll")
    build = tmp_path / "build"
    for folder in (build, build / "bare"):
        tables(folder, hdll, cell, 0.1, corners=(QUALIFIED, HOT))
    text = "\n".join(report.cell_section(hdll, cell, build, [hdll.corner(QUALIFIED), hdll.corner(HOT)], True))
    assert f"{HOT} * with / without (pW), ratio" in text
    assert len(rst_tables(text)) == 3 and problems(text) == []


def test_verify_summary_marks_the_hot_column(tmp_path, kit, dlxtn):
    build = tmp_path / "build"
    (build / "compare").mkdir(parents=True)
    (build / "compare" / "cells.csv").write_text(
        "cell,median_error_pct,result,median_iq0_pct,median_iq1_pct\n"
        f"{dlxtn.name},26.4,pass,31.9,2.1\n")
    for corner in (QUALIFIED, HOT):
        (build / "verify" / corner).mkdir(parents=True)
        (build / "verify" / corner / f"{dlxtn.name}.csv").write_text("kind,error_pct\nleakage,0.01\n")
    header, lines = report.summary_table(build, [dlxtn.name], [kit.corner(QUALIFIED), kit.corner(HOT)])
    assert header[1:3] == [f"{QUALIFIED} total / currents / cap", f"{HOT} * total / currents / cap"]


# the capacitance table

def test_capacitance_rows_carry_the_corner_flag(tmp_path, kit, dlxtn):
    state = dlxtn.states()[0]
    rows = {name: [cap.edge_row(dlxtn, corner, pin, state, True, 1e-15) for pin in dlxtn.inputs]
            for name, corner in ((QUALIFIED, kit.corner(QUALIFIED)), (HOT, kit.corner(HOT)),
                                 ("tt_125C_1v80", kit.corner("tt_125C_1v80")))}
    for name, expected in ((QUALIFIED, "no"), (HOT, "yes"), ("tt_125C_1v80", "no")):
        path = tmp_path / name / f"{dlxtn.name}.csv"
        cap.write_csv(rows[name], path)
        written = cap.read_csv(path)
        assert [row["extrapolated"] for row in written] == [expected] * len(dlxtn.inputs)
        assert {row["corner"] for row in written} == {name}


# the estimator's tables and report

@pytest.fixture(scope="module")
def outcomes(kit, dlxtn, tmp_path_factory):
    """dlxtn_1 estimated at 25 and 150 C against stand-in leak tables, each row's playback its estimate."""
    build = tmp_path_factory.mktemp("estimate")
    tables(build, kit, dlxtn, 0.0, corners=(QUALIFIED, HOT))
    models = {path.stem: estimate.read_model(kit, path.stem, FITS) for path in sorted(FITS.glob("*.json"))}
    found = [estimate.estimate_cell(kit, dlxtn, kit.corner(name), models, build) for name in (QUALIFIED, HOT)]
    for outcome in found:
        for row in outcome.rows:
            row.playback = dict(row.power)
    return found


def test_estimate_outcome_takes_the_corner_flag(outcomes):
    assert [(outcome.corner, outcome.extrapolated) for outcome in outcomes] == [(QUALIFIED, False), (HOT, True)]
    assert all(outcome.rows for outcome in outcomes)


def test_estimate_tables_carry_the_corner_flag(tmp_path, outcomes):
    for outcome, expected in zip(outcomes, ("no", "yes")):
        for writer, name in ((estimate.write_csv, "state.csv"), (estimate.write_devices_csv, "devices.csv")):
            path = tmp_path / outcome.corner / name
            writer(outcome, path)
            with path.open(newline="") as handle:
                rows = list(csv.DictReader(handle))
            assert rows and {row["extrapolated"] for row in rows} == {expected}, name


def test_estimate_report_marks_the_hot_rows(tmp_path, outcomes):
    written = estimate.report(outcomes, tmp_path, "a test label")[0].read_text()
    assert [line.split()[1:3] for line in written.splitlines() if line.startswith("dlxtn_1")] == [
        [QUALIFIED, "6"], [HOT, "*"]]
    assert problems(written) == []


# the OpenSTA power summary

def _result(corner, extrapolated, folder="lib"):
    return power.Result(f"build/{folder}/{corner}/sky130_fd_sc_hd__dlxtn_1.lib", "sky130_fd_sc_hd__dlxtn_1", "D",
                        9.9e-12, 9.9e-12, "IQ 1, !IQ 0", 9.9e-12, extrapolated=extrapolated)


@pytest.mark.parametrize("order", [0, 1])
def test_power_summary_marks_the_hot_rows(order):
    results = [_result(QUALIFIED, False), _result(HOT, True)][::1 if order == 0 else -1]
    text = power.summary_rst(results, "a test label")
    assert problems(text) == [] and f"{HOT} *" in text


def test_power_summary_of_a_qualified_corner_has_no_note():
    assert report.EXTRAPOLATED_NOTE not in power.summary_rst([_result(QUALIFIED, False)], "a test label")


def test_power_csv_carries_the_flag(tmp_path):
    power.write_csv([_result(QUALIFIED, False), _result(HOT, True)], tmp_path / "power.csv")
    with (tmp_path / "power.csv").open(newline="") as handle:
        assert [row["extrapolated"] for row in csv.DictReader(handle)] == ["no", "yes"]


@pytest.mark.parametrize("line, expected", [('  gileak_models_extrapolated : "true";', True),
                                            ('  gileak_models_extrapolated : "false";', False)])
def test_power_reads_the_library_flag(tmp_path, line, expected):
    path = tmp_path / "x.lib"
    path.write_text(f"library (x) {{\n{line}\n}}\n")
    assert power.library_extrapolated(path) is expected


@pytest.mark.parametrize("body", ["", '  gileak_models_extrapolated : "maybe";',
                                  '  gileak_models_extrapolated : "true";\n  gileak_models_extrapolated : "true";'])
def test_power_refuses_a_library_without_one_clear_flag(tmp_path, body):
    path = tmp_path / "x.lib"
    path.write_text(f"library (x) {{\n{body}\n}}\n")
    with pytest.raises(power.PowerError, match="gileak_models_extrapolated"):
        power.library_extrapolated(path)
