import pytest

from gileak import cells, compare, pending
from gileak.cells import Expression
from standin import tables

pytestmark = pytest.mark.usefixtures("unconfirmed")


def _rows(cell, totals, gidl_share=0.95):
    return [{"when": cell.when(state), "power_total_W": f"{total:.6e}",
             "power_gidl_W": f"{total * gidl_share:.6e}"}
            for state, total in zip(cell.states(), totals)]


def _entries(cell, kit_totals):
    # shipped groups name the output, not IQ
    entries = []
    for state, watts in zip(cell.states(), kit_totals):
        terms = [pin if state.inputs[pin] else f"!{pin}" for pin in cell.inputs]
        terms.append("Q" if cell.output_levels(state)["Q"] else "!Q")
        entries.append((Expression("&".join(terms)), watts))
    return entries


def _result(cell, errors, gidl_share=0.95):
    kit = [10e-12] * len(errors)
    ours = [k * (1 + e) for k, e in zip(kit, errors)]
    return compare.cell_result(cell, _rows(cell, ours, gidl_share), _entries(cell, kit))


# median of the error magnitudes

def test_median_hand_calculation(dlxtn):
    result = _result(dlxtn, [0.10, -0.20, 0.30, 0.05, -0.40, 0.60])
    assert result.median == pytest.approx(0.25, rel=1e-6, abs=0)


@pytest.mark.parametrize("errors", [[0.1, 0.2, 0.9, 0.9, 0.9, 0.3], [0.3, 0.9, 0.9, 0.9, 0.2, 0.1]])
def test_median_in_both_orders(dlxtn, errors):
    assert _result(dlxtn, errors).median == pytest.approx(0.6, rel=1e-6, abs=0)


# bounds just inside and just past

def test_narrow_bound_just_past(dlxtn):
    inside = _result(dlxtn, [0.2499] * 6, gidl_share=0.5)
    past = _result(dlxtn, [0.2501] * 6, gidl_share=0.5)
    bound, reason, missed = compare.judge([inside])
    assert reason is None and bound == compare.BOUND and not missed
    bound, reason, missed = compare.judge([past])
    assert [result.cell for result in missed] == [dlxtn.name]


def test_class_bound_just_past(dlxtn):
    inside = _result(dlxtn, [0.4999] * 6)
    past = _result(dlxtn, [0.5001] * 6)
    bound, reason, missed = compare.judge([inside])
    assert bound == compare.CLASS_BOUND and reason and not missed
    bound, reason, missed = compare.judge([inside, past])
    assert [result for result in missed] == [past]


def test_class_reason_needs_gidl_share(dlxtn):
    low = _result(dlxtn, [0.3] * 6, gidl_share=0.49)
    high = _result(dlxtn, [0.3] * 6, gidl_share=0.51)
    assert compare.class_reason([high]) is not None
    assert compare.class_reason([high, low]) is None
    assert compare.class_reason([low, high]) is None


def test_class_reason_needs_shipped_figure_inside_the_gidl(dlxtn):
    # ours above the kit by more than its GIDL: the GIDL cannot explain the gap
    result = _result(dlxtn, [30.0] * 6)
    assert compare.class_reason([result]) is None


# missing and unmatched input

def test_missing_state_row_fails(dlxtn):
    rows = _rows(dlxtn, [1e-11] * 6)[1:]
    with pytest.raises(compare.CompareError, match="no tt_025C_1v80 row"):
        compare.cell_result(dlxtn, rows, _entries(dlxtn, [1e-11] * 6))


def test_no_matching_shipped_state_fails(dlxtn):
    entries = [(Expression("D&!D"), 1e-11)]
    with pytest.raises(compare.CompareError, match="no state matches"):
        compare.cell_result(dlxtn, _rows(dlxtn, [1e-11] * 6), entries)


def test_zero_shipped_figure_fails(dlxtn):
    with pytest.raises(compare.CompareError, match="cannot be compared"):
        compare.cell_result(dlxtn, _rows(dlxtn, [1e-11] * 6), _entries(dlxtn, [0.0] * 6))


def test_left_out_cell_must_be_listed(dlxtn):
    missed = [_result(dlxtn, [0.9] * 6)]
    assert compare.left_out_listed(missed, []) == [dlxtn.name]
    assert compare.left_out_listed(missed, [(f"own:cell:{dlxtn.name}", "kit median 90 %")]) == []


# per stored value

def test_median_per_stored_value_hand_calculation(dlxtn):
    # dlxtn_1 states alternate IQ=0 and IQ=1 in the order cell.states() gives
    errors = [0.10, -0.20, 0.30, 0.05, -0.40, 0.60]
    result = _result(dlxtn, errors)
    by_value = {0: [], 1: []}
    for state, error in zip(dlxtn.states(), errors):
        by_value[state.stored].append(abs(error))
    for stored in (0, 1):
        values = sorted(by_value[stored])
        assert result.median_of(stored) == pytest.approx(values[len(values) // 2], rel=1e-6, abs=0)
    assert result.median_of(0) != result.median_of(1)


def test_median_per_stored_value_in_both_orders(dlxtn):
    stored = [state.stored for state in dlxtn.states()]
    low = [0.1 if value == 0 else 0.9 for value in stored]
    high = [0.9 if value == 0 else 0.1 for value in stored]
    assert _result(dlxtn, low).median_of(0) == pytest.approx(0.1)
    assert _result(dlxtn, low).median_of(1) == pytest.approx(0.9)
    assert _result(dlxtn, high).median_of(0) == pytest.approx(0.9)
    assert _result(dlxtn, high).median_of(1) == pytest.approx(0.1)


# library-wide tables

def pending_list(tmp_path, *names):
    path = tmp_path / "pending"
    path.write_text("".join(f"own:cell:{name}   left out\n" for name in names) or "own:part:x   not built yet\n")
    return path


def test_partial_run_keeps_the_other_verdicts(tmp_path, kit, dfrtp, dlxtn):
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.9)
    tables(build, kit, dlxtn, 0.1)
    listed = pending_list(tmp_path, dfrtp.name)
    described = [dfrtp.name, dlxtn.name]
    compare.run(kit, [dfrtp, dlxtn], build, described, listed)
    assert compare.current_verdict(build, dfrtp.name) == compare.LEFT_OUT

    # a run on the passing cell alone must not forget the one that misses
    compare.run(kit, [dlxtn], build, described, listed)
    assert compare.current_verdict(build, dfrtp.name) == compare.LEFT_OUT
    assert compare.current_verdict(build, dlxtn.name) == compare.PASS
    assert set(compare.verdicts(build)) == set(described)
    assert compare.passing(build, described) == [dlxtn.name]


def test_class_reason_names_every_current_cell(tmp_path, kit, dfrtp, dlxtn):
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.3)
    tables(build, kit, dlxtn, 0.3)
    described = [dfrtp.name, dlxtn.name]
    compare.run(kit, [dfrtp, dlxtn], build, described, pending_list(tmp_path))
    results, bound, reason, missed = compare.run(kit, [dlxtn], build, described, pending_list(tmp_path))
    assert bound == compare.CLASS_BOUND and not missed
    assert "dfrtp_1" in reason and "dlxtn_1" in reason
    assert (build / "compare" / "reason.txt").read_text().strip() == reason


def test_changed_table_drops_its_row(tmp_path, kit, dfrtp, dlxtn):
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.1)
    tables(build, kit, dlxtn, 0.1)
    described = [dfrtp.name, dlxtn.name]
    compare.run(kit, [dfrtp, dlxtn], build, described, pending_list(tmp_path))
    tables(build, kit, dfrtp, 0.2)
    with pytest.raises(compare.CompareError, match="not from the present"):
        compare.current_verdict(build, dfrtp.name)
    compare.run(kit, [dlxtn], build, described, pending_list(tmp_path))
    with pytest.raises(compare.CompareError, match="no row"):
        compare.current_verdict(build, dfrtp.name)


def test_missed_cell_of_an_earlier_run_must_stay_listed(tmp_path, kit, dfrtp, dlxtn):
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.9)
    tables(build, kit, dlxtn, 0.1)
    described = [dfrtp.name, dlxtn.name]
    compare.run(kit, [dfrtp, dlxtn], build, described, pending_list(tmp_path, dfrtp.name))
    before = {path.name: path.read_bytes() for path in (build / "compare").iterdir()}
    with pytest.raises(compare.CompareError, match="not in .*nothing was written: .*dfrtp_1"):
        compare.run(kit, [dlxtn], build, described, pending_list(tmp_path))
    assert {path.name: path.read_bytes() for path in (build / "compare").iterdir()} == before


def test_a_garbled_pending_list_fails_before_any_table_is_read(tmp_path, kit, dlxtn):
    listed = tmp_path / "pending"
    listed.write_bytes(b"own:a  one\nown:a  two\n")
    with pytest.raises(pending.PendingError, match="stands twice"):
        compare.run(kit, [dlxtn], tmp_path / "build", [dlxtn.name], listed)


def test_per_value_medians_in_the_table(tmp_path, kit, dlxtn):
    build = tmp_path / "build"
    tables(build, kit, dlxtn, 0.2)
    compare.run(kit, [dlxtn], build, [dlxtn.name], pending_list(tmp_path))
    row = compare.verdicts(build)[dlxtn.name]
    assert row["median_iq0_pct"] == row["median_iq1_pct"] == row["median_error_pct"] == "20.0"


@pytest.mark.parametrize("garble", ["columns", "count", "number", "orphan"])
def test_garbled_stored_table_fails(tmp_path, kit, dlxtn, garble):
    build = tmp_path / "build"
    tables(build, kit, dlxtn, 0.2)
    compare.run(kit, [dlxtn], build, [dlxtn.name], pending_list(tmp_path))
    folder = build / "compare"
    states = (folder / "states.csv").read_text().splitlines()
    if garble == "columns":
        (folder / "cells.csv").write_text("cell,result\nx,pass\n")
    elif garble == "count":
        (folder / "states.csv").write_text("\n".join(states[:-1]) + "\n")
    elif garble == "number":
        (folder / "states.csv").write_text("\n".join(states[:-1] + [states[-1].replace("e-", "x-", 1)]) + "\n")
    else:
        (folder / "states.csv").write_text("\n".join(states + [states[-1].replace(dlxtn.name, "other")]) + "\n")
    with pytest.raises(compare.CompareError):
        compare.stored_results(folder)


def test_the_stage_holds_its_misses_against_the_list_it_is_given(tmp_path, kit, dfrtp, dlxtn, unconfirmed, capsys):
    from gileak import cli
    build = tmp_path / "build"
    tables(build, kit, dfrtp, 0.9)
    tables(build, kit, dlxtn, 0.1)
    own = pending_list(tmp_path, dfrtp.name)
    words = ["compare", "--build", str(build), "--cell", "dfrtp_1", "--cell", "dlxtn_1"]
    assert cli.main([*words, "--pending", str(own)]) == 0
    assert compare.current_verdict(build, dfrtp.name) == compare.LEFT_OUT
    empty = tmp_path / "empty"
    empty.write_text("own:part:x   not built yet\n")
    assert cli.main([*words, "--pending", str(empty)]) == 1
    assert f"{dfrtp.name}" in capsys.readouterr().err
    assert cli.main([*words, "--pending", str(tmp_path / "absent")]) == 1
    assert "pending list missing" in capsys.readouterr().err
