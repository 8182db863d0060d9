"""The OpenSTA report_power check on written libraries and on garbled ones."""

import shutil
from pathlib import Path

import pytest

from gileak import power

CASES = Path(__file__).parent / "cases" / "power"
CORNER = "tt_025C_1v80"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
SAMPLE = CASES / f"{DFRTP}__{CORNER}.lib"
TABLE = CASES / f"leak_{DFRTP}__{CORNER}.csv"


def build_with(tmp_path, library_text, table=TABLE):
    build = tmp_path / "build"
    path = build / "lib" / CORNER / f"{DFRTP}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(library_text)
    leak = build / "leak" / CORNER / f"{DFRTP}.csv"
    leak.parent.mkdir(parents=True)
    shutil.copy(table, leak)
    return build, path


def worst(results):
    return max(results, key=lambda result: abs(result.error))


# parsing, no tool needed

def debug_lines(cell, weights):
    """A report as OpenSTA prints it with sta::set_debug power 2, one group a state."""
    lines = ["gileak design power_dfrtp_1", "gileak levels !D&!RESET_B"]
    total = 0.0
    for k, state in enumerate(cell.states()):
        weight = weights.get(state.key, 0.0)
        watts = 1e-12 * (k + 1)
        total += weight * watts
        when = cell.when(state).replace("&", "*")
        lines.append(f"power: leakage {cell.name} VPWR {when} {watts:.3e} * {weight:.2f}")
    lines.append(f"power: leakage {cell.name}/VPWR {total:.3e}")
    lines.append(f"Total                0.00000000e+00 0.00000000e+00 {total:.8e} {total:.8e} 100.0%")
    return lines


@pytest.fixture
def reset_held(dfrtp):
    return debug_lines(dfrtp, {"000_0": 0.5, "100_0": 0.5})


def test_report_read(reset_held):
    report = power.parse_report(reset_held)
    entry = report[("power_dfrtp_1", "!D&!RESET_B")]
    assert entry["total"] == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert [group[2] for group in entry["groups"]][:2] == ["!CLK*!D*!RESET_B", "!CLK*!D*RESET_B*!Q"]


@pytest.mark.parametrize("number, line", [
    (2, "power: leakage sky130_fd_sc_hd__dfrtp_1 VPWR (!CLK*!D)*!RESET_B 1.658e-11 x 0.50"),
    (-1, "Total                0.00000000e+00 0.00000000e+00 1.44843651e-11 100.0%"),
    (-1, "Warning: something the tool did not like"),
])
def test_unread_report_line_fails(reset_held, number, line):
    reset_held[number] = line
    with pytest.raises(power.PowerError):
        power.parse_report(reset_held)


def test_report_without_total_fails(reset_held):
    with pytest.raises(power.PowerError, match="0 Total lines"):
        power.parse_report(reset_held[:-1])


# expected figure, hand calculation

def test_expected_leakage_hand_calculation(dfrtp, reset_held):
    totals = {state.key: 1e-12 * (k + 1) for k, state in enumerate(dfrtp.states())}
    groups = power.parse_report(reset_held)[("power_dfrtp_1", "!D&!RESET_B")]["groups"]
    found, shares = power.expected_leakage(dfrtp, {"D": 0, "RESET_B": 0}, groups, totals)
    # the states with CLK low and high, D and RESET_B low, are the first and the seventh: 1 and 7 pW
    keys = [state.key for state in dfrtp.states()]
    assert keys.index("000_0") == 0 and keys.index("100_0") == 6
    assert found == pytest.approx(0.5 * 1e-12 + 0.5 * 7e-12, rel=1e-9, abs=0)
    assert shares == "forced"


def test_unclaimed_share_goes_to_the_mean(dfrtp):
    # OpenSTA gives the IQ of D high with RESET_B high a share of 0.5 in place of 1 here
    lines = debug_lines(dfrtp, {"011_1": 0.25, "111_1": 0.25})
    totals = {state.key: 1e-12 * (k + 1) for k, state in enumerate(dfrtp.states())}
    groups = power.parse_report(lines)[("power_dfrtp_1", "!D&!RESET_B")]["groups"]
    found, shares = power.expected_leakage(dfrtp, {"D": 1, "RESET_B": 1}, groups, totals)
    keys = [state.key for state in dfrtp.states()]
    held = 0.25 * totals["011_1"] + 0.25 * totals["111_1"]
    mean = sum(totals.values()) / len(totals)
    assert (keys.index("011_1"), keys.index("111_1")) == (5, 11)
    assert found == pytest.approx(held + 0.5 * mean, rel=1e-9, abs=0)
    assert shares == "IQ 0.5, !IQ 0"


def test_forced_state_weighted_off_its_inputs_fails(dfrtp):
    lines = debug_lines(dfrtp, {"000_0": 0.4, "100_0": 0.5})
    groups = power.parse_report(lines)[("power_dfrtp_1", "!D&!RESET_B")]["groups"]
    with pytest.raises(power.PowerError, match="by 0.40, its inputs give 0.50"):
        power.expected_leakage(dfrtp, {"D": 0, "RESET_B": 0}, groups, {s.key: 1e-12 for s in dfrtp.states()})


def test_state_that_opensta_does_not_read_fails(dfrtp, reset_held):
    groups = power.parse_report(reset_held)[("power_dfrtp_1", "!D&!RESET_B")]["groups"]
    with pytest.raises(power.PowerError, match="no leakage group for !CLK&!D&RESET_B&Q"):
        power.expected_leakage(dfrtp, {"D": 0, "RESET_B": 0}, [g for g in groups if "RESET_B*Q" not in g[2]],
                               {s.key: 1e-12 for s in dfrtp.states()})


def test_logic_weighting_hand_calculation(dfrtp):
    totals = {state.key: 1e-12 * (k + 1) for k, state in enumerate(dfrtp.states())}
    # D high, RESET_B high: the clock writes 1, so the states that store 1 at CLK low and high
    assert power.logic_leakage(dfrtp, {"D": 1, "RESET_B": 1}, totals) == pytest.approx(0.5 * 6e-12 + 0.5 * 12e-12, abs=0)


# against OpenSTA

@pytest.mark.sim
def test_written_sample_passes(tmp_path):
    build, path = build_with(tmp_path, SAMPLE.read_text())
    results = power.check_library(path, build)
    assert len(results) == 4
    assert all(result.passes for result in results)
    reset = next(result for result in results if result.levels == "!D&!RESET_B")
    # the two reset states at CLK low and high, half the time each
    assert reset.reported == pytest.approx(reset.expected, rel=1e-4, abs=0)


@pytest.mark.sim
def test_two_groups_a_state_misses_by_far(tmp_path):
    build, path = build_with(tmp_path, (CASES / "two_groups_a_state.lib").read_text())
    results = {result.levels: result for result in power.check_library(path, build)}
    assert not any(result.passes for result in results.values())
    # OpenSTA sums the VPWR groups alone, which hold some 2 % of each state at 25 C
    reset = results["!D&!RESET_B"]
    assert reset.expected / reset.reported == pytest.approx(47, rel=0.02)
    # IQ in a forced state's when takes OpenSTA's share of IQ, here none
    assert "its inputs give 0.50" in results["D&!RESET_B"].problem


@pytest.mark.sim
def test_group_written_twice_fails(tmp_path):
    text = SAMPLE.read_text()
    start = text.index("    leakage_power () {")
    end = text.index("    }\n", start) + len("    }\n")
    build, path = build_with(tmp_path, text[:end] + text[start:end] + text[end:])
    results = power.check_library(path, build)
    assert not any(result.passes for result in results)
    assert all("two groups for state !CLK&!D&!RESET_B" in result.problem for result in results)


@pytest.mark.sim
def test_unit_slip_fails(tmp_path):
    text = SAMPLE.read_text()
    assert 'leakage_power_unit : "1nW";' in text
    build, path = build_with(tmp_path, text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'))
    results = power.check_library(path, build)
    assert all(result.reported == pytest.approx(result.expected / 1000, rel=0.01, abs=0) for result in results)
    assert not any(result.passes for result in results)


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_one_percent_bound(factor, passes):
    result = power.Result("x", DFRTP, "!D&!RESET_B", 14.48e-12 * factor, 14.48e-12, "forced", extrapolated=False)
    assert result.passes == passes


def test_missing_library_fails(tmp_path):
    with pytest.raises(power.PowerError, match="Liberty file missing"):
        power.check_library(tmp_path / "none.lib", tmp_path)


@pytest.mark.sim
def test_missing_table_fails(tmp_path):
    build, path = build_with(tmp_path, SAMPLE.read_text())
    (build / "leak" / CORNER / f"{DFRTP}.csv").unlink()
    with pytest.raises(power.PowerError, match="leakage table missing"):
        power.check_library(path, build)


def test_empty_build_fails(tmp_path, capsys):
    (tmp_path / "lib").mkdir()
    assert power.main(["--build", str(tmp_path)]) == 1
    assert "no .lib file" in capsys.readouterr().out


def test_build_without_libraries_fails(tmp_path, capsys):
    assert power.main(["--build", str(tmp_path)]) == 1
    assert "no such folder" in capsys.readouterr().out
