import dataclasses

import numpy
import pytest
from liberty.parser import parse_liberty

from gileak import cap
from gileak.cap import CapacitanceError, ramp_time, threshold_fraction, window_capacitance
from gileak.kit import Corner
from gileak.leak import StateError, check_levels, state_row
from gileak.liberty import LibertyError, write_library
from gileak.stimulus import Instance

VDD = 1.8
CORNER = Corner("tt_025C_1v80", 25.0, VDD, "tt")


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow femtofarads."""
    return pytest.approx(expected, rel=rel, abs=0)


def held_state(cell, stored):
    """A state that holds `stored` with no input forcing it."""
    for state in cell.states():
        if state.stored == stored and cell.forced(state.inputs) is None:
            return state
    raise AssertionError(f"{cell.name} has no held state with IQ={stored}")


def inward(level, offset):
    return level * VDD + offset if level == 0 else level * VDD - offset


def level_vectors(cell, instance, output_offset=0.0, storage_offset=0.0):
    """Output and storage net at the rail the state gives, moved `offset` volts towards mid-rail."""
    vectors = {}
    for pin, level in cell.output_levels(instance.state).items():
        vectors[instance.node(pin)] = numpy.array([VDD / 2, inward(level, output_offset)])
    storage = f"{instance.name}.{cell.storage_net}".lower()
    level = cell.storage_level(instance.state)
    vectors[storage] = numpy.array([VDD / 2, inward(level, storage_offset)])
    return vectors


# output and storage levels

def test_node_names(dfrtp):
    instance = Instance(0, held_state(dfrtp, 1), [])
    assert set(level_vectors(dfrtp, instance)) == {"q_0", "xs0.a_1283_21#"}


@pytest.mark.parametrize("stored", [0, 1])
def test_output_at_rail_bound_passes(dfrtp, stored):
    instance = Instance(0, held_state(dfrtp, stored), [])
    vectors = level_vectors(dfrtp, instance, output_offset=0.18, storage_offset=0.18)
    levels = check_levels(dfrtp, instance, vectors, VDD, "here")
    assert levels["output Q"] == near(inward(stored, 0.18))


@pytest.mark.parametrize("stored", [0, 1])
def test_output_past_rail_bound_fails(dfrtp, stored):
    instance = Instance(0, held_state(dfrtp, stored), [])
    vectors = level_vectors(dfrtp, instance, output_offset=0.1801)
    with pytest.raises(StateError, match="output Q"):
        check_levels(dfrtp, instance, vectors, VDD, "here")


@pytest.mark.parametrize("stored", [0, 1])
def test_storage_past_rail_bound_fails(dfrtp, stored):
    instance = Instance(0, held_state(dfrtp, stored), [])
    vectors = level_vectors(dfrtp, instance, storage_offset=0.1801)
    with pytest.raises(StateError, match="storage net"):
        check_levels(dfrtp, instance, vectors, VDD, "here")


@pytest.mark.parametrize("stored", [0, 1])
def test_storage_at_stored_value_of_inverted_net_fails(dfrtp, stored):
    instance = Instance(0, held_state(dfrtp, stored), [])
    vectors = level_vectors(dfrtp, instance)
    vectors["xs0.a_1283_21#"] = numpy.array([stored * VDD])
    with pytest.raises(StateError, match="storage net"):
        check_levels(dfrtp, instance, vectors, VDD, "here")


@pytest.mark.parametrize("node", ["q_0", "xs0.a_1283_21#"])
def test_missing_level_vector_fails(dfrtp, node):
    instance = Instance(0, held_state(dfrtp, 1), [])
    vectors = level_vectors(dfrtp, instance)
    del vectors[node]
    with pytest.raises(StateError, match="no vector"):
        check_levels(dfrtp, instance, vectors, VDD, "here")


def test_nan_level_fails(dfrtp):
    instance = Instance(0, held_state(dfrtp, 1), [])
    vectors = level_vectors(dfrtp, instance)
    vectors["q_0"] = numpy.array([numpy.nan])
    with pytest.raises(StateError):
        check_levels(dfrtp, instance, vectors, VDD, "here")


# supply balance and power

def branch_vectors(cell, instance, vpwr, vpb, vgnd, vnb):
    vectors = level_vectors(cell, instance)
    k = instance.index
    for pin, amps in {"VPWR": vpwr, "VPB": vpb, "VGND": vgnd, "VNB": vnb}.items():
        vectors[f"v{pin.lower()}_{k}#branch"] = numpy.array([amps])
    for pin in cell.inputs:
        vectors[f"vin_{pin.lower()}_{k}#branch"] = numpy.array([0.0])
    return vectors


def returning(cell, instance, ratio):
    """Supplies draw 3 pA; the returns carry `ratio` times that."""
    return branch_vectors(cell, instance, -1e-12, -2e-12, 2.7e-12 * ratio, 0.3e-12 * ratio)


def test_power_per_supply(dfrtp):
    instance = Instance(0, held_state(dfrtp, 1), [])
    row = state_row(dfrtp, CORNER, instance, returning(dfrtp, instance, 1.0), VDD)

    # hand calculation: -1.8 V * -1 pA and -1.8 V * -2 pA
    assert float(row["power_VPWR_W"]) == near(1.8e-12)
    assert float(row["power_VPB_W"]) == near(3.6e-12)
    assert float(row["power_total_W"]) == near(5.4e-12)
    assert float(row["balance_pct"]) == 0.0


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_balance_inside_bound_passes(dfrtp, ratio):
    instance = Instance(0, held_state(dfrtp, 0), [])
    row = state_row(dfrtp, CORNER, instance, returning(dfrtp, instance, ratio), VDD)
    assert float(row["balance_pct"]) == pytest.approx(0.99, abs=1e-3)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_balance_past_bound_fails(dfrtp, ratio):
    instance = Instance(0, held_state(dfrtp, 0), [])
    with pytest.raises(StateError, match="supplies draw"):
        state_row(dfrtp, CORNER, instance, returning(dfrtp, instance, ratio), VDD)


@pytest.mark.parametrize("vgnd", [0.0, 1e-12])
def test_no_supply_current_fails(dfrtp, vgnd):
    instance = Instance(0, held_state(dfrtp, 0), [])
    vectors = branch_vectors(dfrtp, instance, 0.0, 0.0, vgnd, 0.0)
    with pytest.raises(StateError):
        state_row(dfrtp, CORNER, instance, vectors, VDD)


@pytest.mark.parametrize("currents", [(1e-12, 2e-12, -2.7e-12, -0.3e-12),
                                      (numpy.nan, -2e-12, 2.7e-12, 0.3e-12)])
def test_garbled_supply_current_fails(dfrtp, currents):
    instance = Instance(0, held_state(dfrtp, 0), [])
    with pytest.raises(StateError):
        state_row(dfrtp, CORNER, instance, branch_vectors(dfrtp, instance, *currents), VDD)


# window capacitance

START = 100e-12
RAMP = 200e-12


def capacitor_edge(farads, rising):
    """Source voltage and branch current of an edge on an ideal capacitor."""
    time = numpy.arange(0.0, 500e-12, 0.1e-12)
    x = numpy.clip((time - START) / RAMP, 0.0, 1.0)

    # smooth at both ends, so the current has no step for the trapezoid rule to miss
    shape = x - numpy.sin(2 * numpy.pi * x) / (2 * numpy.pi)
    slope = VDD * (1 - numpy.cos(2 * numpy.pi * x)) / RAMP
    if rising:
        return time, VDD * shape, -farads * slope
    return time, VDD * (1 - shape), farads * slope


@pytest.mark.parametrize("farads", [2e-15, 4e-15])
@pytest.mark.parametrize("rising, fraction", [(True, 0.5), (False, 0.5), (True, 0.3), (False, 0.3)])
def test_window_capacitance_of_capacitor(farads, rising, fraction):
    time, volts, current = capacitor_edge(farads, rising)
    found = window_capacitance(time, volts, current, START, VDD, fraction, rising)
    assert found == near(farads, rel=1e-3)


def test_window_capacitance_never_crossing():
    time, volts, current = capacitor_edge(2e-15, True)
    with pytest.raises(CapacitanceError, match="never crosses"):
        window_capacitance(time, 0.4 * volts, 0.4 * current, START, VDD, 0.5, True)


def test_window_capacitance_unequal_lengths():
    time, volts, current = capacitor_edge(2e-15, True)
    with pytest.raises(CapacitanceError, match="unequal"):
        window_capacitance(time, volts, current[:-1], START, VDD, 0.5, True)


def test_window_capacitance_start_after_data():
    time, volts, current = capacitor_edge(2e-15, True)
    with pytest.raises(CapacitanceError, match="after the edge start"):
        window_capacitance(time, volts, current, time[-1] + 1e-12, VDD, 0.5, True)


# capacitance summary and thresholds

def cap_row(pin, edge, farads):
    return {"pin": pin, "edge": edge, "capacitance_F": f"{farads:.6e}"}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_largest_edge(order):
    rows = [cap_row("D", "rise", 1.1e-15), cap_row("D", "fall", 0.9e-15),
            cap_row("D", "rise", 1.3e-15), cap_row("D", "fall", 0.8e-15)]
    found = cap.summary(rows[::order])
    assert found["D"]["rise"] == near(1.3e-15)
    assert found["D"]["fall"] == near(0.9e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_summary_pin_with_one_edge_fails(edge):
    rows = [cap_row("D", "rise", 1e-15), cap_row("D", "fall", 1e-15), cap_row("CLK", edge, 1e-15)]
    with pytest.raises(CapacitanceError, match="CLK"):
        cap.summary(rows)


def with_thresholds(header, **values):
    return dataclasses.replace(header, thresholds={**header.thresholds, **values})


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_time_from_slew_thresholds(kit, rising):
    # hand calculation: 100 ps over 60 % of the swing
    assert ramp_time(kit.header, rising) == near(166.67e-12, rel=1e-4)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(80, 80), (80, 20), (-10, 80), (20, 110)])
def test_ramp_time_garbled_thresholds(kit, sense, lower, upper):
    header = with_thresholds(kit.header, **{f"slew_lower_threshold_pct_{sense}": lower,
                                             f"slew_upper_threshold_pct_{sense}": upper})
    with pytest.raises(CapacitanceError, match="cannot define a ramp"):
        ramp_time(header, sense == "rise")


@pytest.mark.parametrize("pct", [0, 100])
def test_threshold_fraction_outside_swing(kit, pct):
    assert threshold_fraction(kit.header, True) == 0.5
    header = with_thresholds(kit.header, input_threshold_pct_rise=pct, input_threshold_pct_fall=pct)
    for rising in (True, False):
        with pytest.raises(CapacitanceError, match="not inside"):
            threshold_fraction(header, rising)


# Liberty writer

LIBRARY = "gileak_checks"

# D has the larger rise, GATE_N the larger fall
CAPACITANCE = {"D": {"rise": 1.2e-15, "fall": 0.8e-15},
               "GATE_N": {"rise": 1.0e-15, "fall": 1.6e-15}}


def leakage_rows(cell):
    """VPWR from 2.5 pW and VPB from 0.2 pW, rising by 1 pW and 0.2 pW a state, at 1.8 V.

    The branch currents follow ngspice's sign: a supply source that delivers current reads negative."""
    rows = []
    for k, state in enumerate(cell.states()):
        vpwr, vpb = (2.5 + k) * 1e-12, 0.2 * (k + 1) * 1e-12
        rows.append({"when": cell.when(state), "power_VPWR_W": f"{vpwr:.6e}", "power_VPB_W": f"{vpb:.6e}",
                     "current_VPWR_A": f"{-vpwr / VDD:.6e}", "current_VPB_A": f"{-vpb / VDD:.6e}",
                     "current_VGND_A": f"{0.9 * (vpwr + vpb) / VDD:.6e}",
                     "current_VNB_A": f"{0.1 * (vpwr + vpb) / VDD:.6e}"})
    return rows


def plain(value):
    """A parsed quoted string without its quotes."""
    return getattr(value, "value", value)


def written(tmp_path, kit, cell, corner_name, rows=None, capacitance=CAPACITANCE):
    rows = leakage_rows(cell) if rows is None else rows
    path = write_library(tmp_path / f"{corner_name}.lib", kit.header, kit.corner(corner_name),
                         LIBRARY, [(cell, kit.area(cell.name), rows, capacitance)])
    text = path.read_text()
    return text, parse_liberty(text)


def test_leakage_power_values(tmp_path, kit, dlxtn):
    text, library = written(tmp_path, kit, dlxtn, "tt_150C_1v80")
    cell = library.get_group("cell", dlxtn.name)
    groups = cell.get_groups("leakage_power")
    values = {plain(group["when"]): group["value"] for group in groups}
    first = dlxtn.when(dlxtn.states()[0])

    # hand calculation: 2.5e-12 W plus 0.2e-12 W in 1 nW units, under the primary power pin alone
    assert values[first] == near(0.0027)
    assert len(groups) == len(dlxtn.states())
    assert {plain(group["related_pg_pin"]) for group in groups} == {"VPWR"}
    assert set(values) == {dlxtn.when(state) for state in dlxtn.states()}

    # hand calculation: six states, mean of 2.5..7.5 pW plus mean of 0.2..1.2 pW
    assert cell["cell_leakage_power"] == near(0.0057)


def test_leakage_current_values(tmp_path, kit, dlxtn):
    text, library = written(tmp_path, kit, dlxtn, "tt_150C_1v80")
    cell = library.get_group("cell", dlxtn.name)
    groups = cell.get_groups("leakage_current")
    assert [plain(group["when"]) for group in groups] == [dlxtn.when(state) for state in dlxtn.states()]
    first = {plain(current.args[0]): current["value"] for current in groups[0].get_groups("pg_current")}

    # hand calculation in 1 mA units, positive into the cell: 2.5 pW / 1.8 V = 1.3889 pA at VPWR,
    # 0.2 pW / 1.8 V at VPB, and 0.9 and 0.1 of the 1.5 pA total out through VGND and VNB
    assert first["VPWR"] == near(2.5e-12 / 1.8 / 1e-3)
    assert first["VPB"] == near(0.2e-12 / 1.8 / 1e-3)
    assert first["VGND"] == near(-0.9 * 2.7e-12 / 1.8 / 1e-3)
    assert first["VNB"] == near(-0.1 * 2.7e-12 / 1.8 / 1e-3)
    assert sum(first.values()) == pytest.approx(0.0, abs=1e-6 * first["VPWR"])


def test_pin_capacitance(tmp_path, kit, dlxtn):
    text, library = written(tmp_path, kit, dlxtn, "tt_150C_1v80")
    cell = library.get_group("cell", dlxtn.name)
    data = cell.get_group("pin", "D")
    gate = cell.get_group("pin", "GATE_N")

    # hand calculation: 1.2e-15 F in 1 pF units
    assert data["rise_capacitance"] == near(0.0012)
    assert data["fall_capacitance"] == near(0.0008)
    assert data["capacitance"] == near(0.0012)
    assert gate["capacitance"] == near(0.0016)


@pytest.mark.parametrize("corner_name, flag", [("tt_150C_1v80", "true"), ("tt_125C_1v80", "false")])
def test_library_extrapolation_flag(tmp_path, kit, dlxtn, corner_name, flag):
    text, library = written(tmp_path, kit, dlxtn, corner_name)
    comments = [line for line in text.splitlines() if line.startswith("/*")]
    assert plain(library.args[0]) == LIBRARY
    assert plain(library["gileak_models_extrapolated"]) == flag
    assert any("extrapolated" in line for line in comments) == (flag == "true")


def test_library_missing_state_fails(tmp_path, kit, dlxtn):
    rows = leakage_rows(dlxtn)[:-1]
    with pytest.raises(LibertyError, match="missing"):
        written(tmp_path, kit, dlxtn, "tt_025C_1v80", rows=rows)


def test_library_missing_pin_capacitance_fails(tmp_path, kit, dlxtn):
    capacitance = {"D": CAPACITANCE["D"]}
    with pytest.raises(LibertyError, match="GATE_N"):
        written(tmp_path, kit, dlxtn, "tt_025C_1v80", capacitance=capacitance)


@pytest.mark.parametrize("unit", ["1nw", "1.0.0nW", "0nW"])
def test_writer_refuses_a_unit_its_reader_cannot_read(tmp_path, kit, dlxtn, unit):
    header = dataclasses.replace(kit.header, units={**kit.header.units, "leakage_power_unit": unit})
    with pytest.raises(LibertyError, match="leakage_power_unit"):
        write_library(tmp_path / "x.lib", header, kit.corner("tt_025C_1v80"), LIBRARY,
                      [(dlxtn, kit.area(dlxtn.name), leakage_rows(dlxtn), CAPACITANCE)])
    assert not (tmp_path / "x.lib").exists()


# A capacitor with a conductance beside it, on a ramp that began before the window opens and
# sampled on a 10 ps grid: the window's start falls inside a step while the source carries a
# current that changes along the step, so the charge depends on the current interpolated there.
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("start", [104e-12, 137e-12])
def test_window_opens_under_edge_current(rising, start):
    farads, siemens = 2e-15, 1.3e-5
    time = numpy.arange(0.0, 500e-12, 10e-12)
    begin, ramp = 55e-12, 300e-12
    shape = numpy.clip((time - begin) / ramp, 0.0, 1.0)
    slope = numpy.where((time > begin) & (time < begin + ramp), VDD / ramp, 0.0)
    volts = VDD * shape if rising else VDD * (1 - shape)
    current = -(farads * slope + siemens * volts) if rising else farads * slope - siemens * volts
    assert abs(numpy.interp(start, time, current)) > 0

    # hand calculation: C plus G times the mean voltage over the window, times its length, over the swing
    at_start = VDD * (start - begin) / ramp if rising else VDD * (1 - (start - begin) / ramp)
    target = 0.5 * VDD
    crossing = begin + ramp * (target / VDD if rising else 1 - target / VDD)
    expected = farads + siemens * (at_start + target) / 2 * (crossing - start) / (target - at_start)

    found = window_capacitance(time, volts, current, start, VDD, 0.5, rising)
    assert found == near(expected, rel=1e-9)
