import pytest

from gileak import cells, compare
from gileak.cells import Expression


@pytest.fixture(scope="module")
def dlxtn():
    return cells.load("dlxtn_1")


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
