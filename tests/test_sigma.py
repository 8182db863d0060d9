import json
import math

import numpy
import pytest

from gileak.devices import DeviceError, geometry, sigma
from gileak.devices.geometry import Geometry

VT25 = sigma.thermal(25.0)


def _curve(vgs, n, start=-30.0, temperature=25.0):
    """ln id of a curve whose slope factor is n(Vgs), from ln id = start at the first gate voltage."""
    slope = 1.0 / (numpy.asarray(n) * sigma.thermal(temperature))
    steps = (slope[1:] + slope[:-1]) / 2 * numpy.diff(vgs)
    return start + numpy.concatenate([[0.0], numpy.cumsum(steps)])


def _instances(vgs, shifts, n=1.4, start=-30.0):
    """ln id of instances that differ by a pure threshold shift, in a swing of constant n."""
    return numpy.array([start + (vgs - shift - vgs[0]) / (n * VT25) for shift in shifts])


VGS = numpy.round(numpy.arange(0, 0.61, 0.01), 9)


# the bound of the card reference

def test_card_bound_is_three_standard_errors_of_a_sample_sigma():
    assert sigma.card_bound(400) == pytest.approx(3 / math.sqrt(798), rel=1e-12)
    assert sigma.card_bound(400) == pytest.approx(0.1062, abs=5e-5)


# the read window

def _flat_then_rising(knee):
    n = numpy.where(VGS <= knee, 1.4, 1.4 * (1 + 0.5 * (VGS - knee)))
    return n


def test_window_ends_where_the_swing_leaves_its_span():
    n = _flat_then_rising(0.40)
    median = _curve(VGS, n)
    first, last = sigma.read_window(VGS, median, numpy.exp(median), 1.0, 25.0)
    # n past the knee is 1.4 (1 + 0.5 dV); the span of 2 % ends 40 mV past it, the gradient's reach aside
    assert VGS[first] == 0.0
    assert 0.42 <= VGS[last] <= 0.44


@pytest.mark.parametrize("share, last", [(1 - 1e-9, 7), (1 + 1e-9, 6)])
def test_window_point_just_inside_and_just_past_the_swing_span(share, last):
    n = numpy.array([1.5, 1.41, 1.4, 1.4, 1.401, 1.41, 1.42, 1.4 * (1 + sigma.SWING_SPAN * share), 1.5])
    assert sigma.swing_window(n, numpy.ones(n.size, bool)) == (1, last)


@pytest.mark.parametrize("order", [1, -1])
def test_window_is_the_run_about_the_least_slope_factor(order):
    n = numpy.array([1.40, 1.40, 1.40, 1.60, 1.39, 1.39, 1.39, 1.39])[::order]
    first, last = sigma.swing_window(n, numpy.ones(n.size, bool))
    assert (first, last) == ((4, 7) if order == 1 else (0, 3))


def test_window_leaves_out_points_that_do_not_qualify():
    n = numpy.full(8, 1.4)
    qualifies = numpy.array([True, True, False, True, True, True, True, False])
    n[4] = 1.39
    assert sigma.swing_window(n, qualifies) == (3, 6)


def test_window_stops_a_decade_below_the_threshold_current():
    median = _curve(VGS, numpy.full(VGS.size, 1.4))
    threshold = 10 * math.exp(median[40])
    first, last = sigma.read_window(VGS, median, numpy.exp(median), threshold * (1 + 1e-9), 25.0)
    assert last == 40
    first, last = sigma.read_window(VGS, median, numpy.exp(median), threshold * (1 - 1e-9), 25.0)
    assert last == 39


def test_window_starts_where_every_instance_is_above_the_floor():
    median = _curve(VGS, numpy.full(VGS.size, 1.4))
    least = numpy.exp(median - 2.0)
    k = int(numpy.argmax(least >= sigma.FLOOR))
    first, last = sigma.read_window(VGS, median, least, 1.0, 25.0)
    assert first == k
    least[k] = sigma.FLOOR * (1 - 1e-9)
    first, last = sigma.read_window(VGS, median, least, 1.0, 25.0)
    assert first == k + 1


def test_no_qualifying_point_is_an_error():
    median = _curve(VGS, numpy.full(VGS.size, 1.4))
    with pytest.raises(DeviceError, match="no gate voltage"):
        sigma.read_window(VGS, median, numpy.full(VGS.size, 1e-17), 1.0, 25.0)


def test_window_of_two_points_is_an_error():
    median = _curve(VGS, numpy.full(VGS.size, 1.4))
    threshold = 10 * math.exp(median[1])
    with pytest.raises(DeviceError, match="2 gate points"):
        sigma.read_window(VGS, median, numpy.exp(median), threshold, 25.0)


# the log form and eq. 28

def test_log_form_returns_the_threshold_shifts_of_a_pure_shift():
    shifts = numpy.random.default_rng(7).normal(0, 0.05, 400)
    logs = _instances(VGS, shifts)
    pointwise, spread = sigma.log_form(logs, VGS, 10, 40)
    assert pointwise == pytest.approx(numpy.full(31, shifts.std(ddof=1)), rel=1e-9)
    assert spread == pytest.approx(numpy.full(31, shifts.std(ddof=1) / (1.4 * VT25)), rel=1e-9)


def test_first_order_form_is_n_vt_times_the_relative_spread():
    shifts = numpy.random.default_rng(8).normal(0, 0.03, 400)
    logs = _instances(VGS, shifts)
    currents = numpy.exp(logs)
    found = sigma.first_order_form(currents, VGS, 20, 20)[0]
    by_hand = 1.4 * VT25 * currents[:, 20].std(ddof=1) / currents[:, 20].mean()
    assert found == pytest.approx(by_hand, rel=1e-9)
    # a lognormal spread of 0.83 in ln id reads 20 % high in eq. 28
    spread = 0.03 / (1.4 * VT25)
    assert math.sqrt(math.exp(spread ** 2) - 1) / spread == pytest.approx(1.20, abs=0.005)


# the constant-current method

def test_constant_current_threshold_of_each_instance():
    shifts = numpy.array([0.02, -0.013, 0.0])
    logs = _instances(VGS, shifts)
    level = logs[2, 30] + 0.3
    found = sigma.constant_current_thresholds(logs, VGS, level)
    crossing = VGS[30] + 0.3 * 1.4 * VT25
    assert found == pytest.approx(crossing + shifts, abs=1e-12)


def test_constant_current_threshold_in_the_last_interval():
    shifts = numpy.array([0.0, 0.004])
    logs = _instances(VGS, shifts)
    level = logs[1, -1] - 0.25 * (logs[1, -1] - logs[1, -2])
    found = sigma.constant_current_thresholds(logs, VGS, level)
    assert VGS[-2] < found[1] < VGS[-1]
    assert found[1] == pytest.approx(VGS[-1] - 0.25 * 0.01, abs=1e-12)
    assert found[0] == pytest.approx(found[1] - 0.004, abs=1e-12)


@pytest.mark.parametrize("level, message", [(-100.0, "does not cross"), (100.0, "does not cross")])
def test_curve_that_does_not_reach_the_constant_current_is_an_error(level, message):
    logs = _instances(VGS, [0.0, 0.01])
    with pytest.raises(DeviceError, match=message):
        sigma.constant_current_thresholds(logs, VGS, level)


def test_curve_that_falls_is_an_error():
    logs = _instances(VGS, [0.0, 0.01])
    logs[1, 33] = logs[1, 31]
    with pytest.raises(DeviceError, match="instance 1: its channel current does not rise"):
        sigma.constant_current_thresholds(logs, VGS, logs[0, 20])


# the card reference

def _card(parts):
    nominal = _instances(VGS, [0.0])[0]
    card = {"nominal": numpy.exp(nominal)}
    for draw, shift in parts.items():
        card[f"{draw}+"] = numpy.exp(_instances(VGS, [shift])[0])
        card[f"{draw}-"] = numpy.exp(_instances(VGS, [-shift])[0])
    return card


def test_card_parts_are_the_threshold_shift_of_one_draw():
    parts = sigma.card_parts(_card({"vth0": 0.0144, "voff": -0.0301}), VGS, 5, 50)
    assert parts["vth0"] == pytest.approx(numpy.full(46, 0.0144), rel=1e-9)
    assert parts["voff"] == pytest.approx(numpy.full(46, 0.0301), rel=1e-9)
    total = numpy.sqrt(sum(part ** 2 for part in parts.values()))
    assert total[0] == pytest.approx(math.hypot(0.0144, 0.0301), rel=1e-9)


def test_card_copy_without_its_minus_draw_is_an_error():
    card = _card({"vth0": 0.01})
    del card["vth0-"]
    with pytest.raises(DeviceError, match="vth0- is missing"):
        sigma.card_parts(card, VGS, 5, 50)


def test_card_without_a_draw_is_an_error():
    with pytest.raises(DeviceError, match="no card copy with a draw"):
        sigma.card_parts(_card({}), VGS, 5, 50)


# verdicts

def _set(sigma_vth=0.05, card=0.05, constant=0.05, se=0.001, temperature=25.0, vds=0.05):
    return sigma.SetResult(
        temperature=temperature, vds=vds, window=(0.0, 0.3), points=31, n_least=1.4, n_most=1.42,
        threshold_current=1e-7, middle=15, constant_current=1e-12, sigma_ln=1.4, sigma_vth=sigma_vth,
        sigma_vth_span=(sigma_vth, sigma_vth), first_order=0.1, card=card, card_parts={"delvto": card},
        constant_current_sigma=constant, paired_se=se, card_bound=sigma.card_bound(400),
        paired_bound=sigma.STANDARD_ERRORS * se + sigma.METHOD_ALLOWANCE)


@pytest.mark.parametrize("share, passes", [(1 - 1e-6, True), (1 + 1e-6, False), (-(1 - 1e-6), True),
                                           (-(1 + 1e-6), False)])
def test_card_reference_just_inside_and_just_past_its_bound(share, passes):
    bound = sigma.card_bound(400)
    assert _set(sigma_vth=0.05 * (1 + share * bound)).card_pass is passes


@pytest.mark.parametrize("share, passes", [(1 - 1e-6, True), (1 + 1e-6, False), (-(1 - 1e-6), True),
                                           (-(1 + 1e-6), False)])
def test_paired_reference_just_inside_and_just_past_its_bound(share, passes):
    bound = 3 * 0.004 + 0.02
    assert _set(sigma_vth=0.05 * (1 + share * bound), se=0.004).paired_pass is passes


def test_paired_bound_grows_with_the_bootstrap_error():
    assert _set(se=0.0).paired_bound == pytest.approx(0.02)
    assert _set(se=0.01).paired_bound == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_set_is_the_largest_share_of_its_bound(order):
    sets = [_set(sigma_vth=0.05 * 1.2, temperature=-40.0), _set(sigma_vth=0.05 * 0.85, temperature=150.0)]
    sets = [sets[k] for k in order]
    assert sigma.worst(sets, "card").temperature == -40.0
    sets = [_set(constant=0.05 / 1.03, temperature=25.0), _set(constant=0.05 / 0.95, temperature=125.0)]
    sets = [sets[k] for k in order]
    assert sigma.worst(sets, "paired").temperature == 125.0


def _result(sets, w=0.42, l=0.15):
    return sigma.GeometryResult("nfet_01v8", w, l, True, 5, 400, sets)


def test_miss_reason_names_each_reference_and_its_worst_set():
    missed = _result([_set(sigma_vth=0.058, card=0.05, constant=0.058),
                      _set(sigma_vth=0.058, card=0.05, constant=0.0554, temperature=150.0, vds=1.8)])
    assert not missed.passed
    reason = sigma.miss_reason(missed)
    assert "card reference missed in 2 of 2 sets, worst at 25 C" in reason
    assert "ratio 1.1600 outside 1 +- 0.1062" in reason
    assert "paired reference missed in 1 of 2 sets, worst at 150 C, Vds 1.8 V" in reason


def test_miss_just_past_the_bound_prints_six_decimals():
    ratio = 1 + sigma.card_bound(400) + 1e-4
    reason = sigma.miss_reason(_result([_set(sigma_vth=0.05 * ratio)]))
    assert f"ratio {ratio:.6f} outside 1 +- 0.1062" in reason


def test_headline_set_is_25_c_at_the_low_drain_voltage():
    result = _result([_set(temperature=-40.0), _set(sigma_vth=0.051), _set(temperature=25.0, vds=1.8)])
    assert result.headline().sigma_vth == 0.051
    with pytest.raises(DeviceError, match="no set at 25 C"):
        _result([_set(temperature=-40.0)]).headline()


# pending rows

def _outcome(results):
    outcome = sigma.Outcome("nfet_01v8", "sky130_fd_pr__nfet_01v8", "tt_mm", ("swx_vth",), results, {})
    outcome.misses = {sigma.pending_key(r.flavour, r.w, r.l): sigma.miss_reason(r) for r in results
                      if not r.passed}
    return {"nfet_01v8": outcome}


def test_missed_geometry_must_stand_in_the_list():
    outcomes = _outcome([_result([_set(sigma_vth=0.06)]), _result([_set()], w=1.0)])
    problems = sigma.check_pending(outcomes, [])
    assert len(problems) == 1 and "own:sigma:nfet_01v8:W0.42_L0.15 misses" in problems[0]
    rows = [("own:sigma:nfet_01v8:W0.42_L0.15", "listed")]
    assert sigma.check_pending(outcomes, rows) == []


def test_row_of_a_geometry_that_now_passes_must_go_and_others_stay():
    outcomes = _outcome([_result([_set()])])
    rows = [("own:sigma:nfet_01v8:W0.42_L0.15", "old"), ("own:sigma:pfet_01v8:W1_L1", "not run now")]
    problems = sigma.check_pending(outcomes, rows)
    assert problems == ["own:sigma:nfet_01v8:W0.42_L0.15 stands in the pending list but nothing under it "
                        "misses: remove the row"]


# the seed table

def _plans(*pairs):
    return {"nfet_01v8": [Geometry(w, l, cell=False) for w, l in pairs]}


def test_committed_seed_table_covers_every_planned_geometry(kit):
    flavours = geometry.stage_flavours(kit)
    _, plans = sigma.plans_for(kit, flavours, None, sigma.cells.CELL_DIR)
    seeds = sigma.seeds_for(sigma.read_seeds(), plans)
    assert len(seeds) == sum(len(g) for g in plans.values())
    assert len(set(seeds.values())) == len(seeds)


def test_geometry_without_a_seed_is_named(tmp_path):
    path = tmp_path / "seeds.toml"
    path.write_text('[nfet_01v8]\n"W0.42_L0.15" = 11\n')
    with pytest.raises(DeviceError, match=r"no seed for nfet_01v8 W1_L0\.15"):
        sigma.seeds_for(sigma.read_seeds(path), _plans((0.42, 0.15), (1.0, 0.15)), path)


@pytest.mark.parametrize("text, message", [
    ('[nfet_01v8\n"W0.42_L0.15" = 11\n', "not a seed table"),
    ('[nfet_01v8]\nW0.42_L0.15 = 11\n', "names no geometry"),
    ('[nfet_01v8]\n"W0.42_L0.15" = "11"\n', "is no seed"),
    ('[nfet_01v8]\n"W0.42_L0.15" = 0\n', "is no seed"),
    ('[nfet_01v8]\n"W0.42_L0.15" = 2147483648\n', "is no seed"),
    ('[nfet_01v8]\n"W0.42_L0.15" = 11\n"W1_L0.15" = 11\n', "one seed"),
    ('nfet_01v8 = 11\n', "no table of geometries"),
])
def test_garbled_seed_table_is_refused(tmp_path, text, message):
    path = tmp_path / "seeds.toml"
    path.write_text(text)
    with pytest.raises(DeviceError, match=message):
        sigma.read_seeds(path)


def test_missing_seed_table(tmp_path):
    with pytest.raises(DeviceError, match="seed table missing"):
        sigma.read_seeds(tmp_path / "none.toml")


def test_new_seeds_keep_the_written_ones(tmp_path):
    grown = sigma.add_seeds({"nfet_01v8": {"W0.42_L0.15": 11}}, _plans((0.42, 0.15), (1.0, 0.15)))
    assert grown["nfet_01v8"]["W0.42_L0.15"] == 11
    assert grown["nfet_01v8"]["W1_L0.15"] == sigma.new_seed("nfet_01v8", 1.0, 0.15)
    path = tmp_path / "seeds.toml"
    path.write_text(sigma.seed_table_text(grown))
    assert sigma.read_seeds(path) == grown


def test_geometry_names_on_the_command_line():
    assert sigma.parse_geometry("pfet_01v8_hvt:W0.42_L0.15") == ("pfet_01v8_hvt", 0.42, 0.15)
    for text in ("pfet_01v8_hvt", "pfet_01v8_hvt:0.42x0.15", ":W1_L1", "Bad Name:W1_L1"):
        with pytest.raises(DeviceError):
            sigma.parse_geometry(text)


def test_geometry_outside_the_plan_is_refused(kit):
    with pytest.raises(DeviceError, match="nfet_01v8 W0.5_L0.15 is no geometry of the device sweep"):
        sigma.plans_for(kit, ["nfet_01v8"], [("nfet_01v8", 0.5, 0.15)], sigma.cells.CELL_DIR)


# draws of two geometries

def test_independent_draws_pass_and_a_repeated_sample_fails():
    generator = numpy.random.default_rng(3)
    first, second = generator.normal(size=400), generator.normal(size=400)
    found = sigma.correlation_check({"A": first, "B": second})
    assert found["problems"] == [] and found["pairs"] == 1
    assert found["bound"] == pytest.approx(3.0 / math.sqrt(397), rel=1e-3)
    repeated = sigma.correlation_check({"A": first, "B": 2 * first + 1, "C": second})
    assert len(repeated["problems"]) == 1 and "A and B correlate at r = 1.0000" in repeated["problems"][0]
    assert repeated["largest"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_largest_correlation_in_either_order(order):
    generator = numpy.random.default_rng(4)
    base = generator.normal(size=400)
    samples = {"A": base, "B": base + 4 * generator.normal(size=400), "C": generator.normal(size=400)}
    found = sigma.correlation_check({name: samples[name] for name in order})
    assert found["largest"] == pytest.approx(abs(numpy.corrcoef(samples["A"], samples["B"])[0, 1]), rel=1e-12)


def test_correlation_bound_widens_with_the_number_of_pairs():
    assert sigma.correlation_bound(400, 78) > sigma.correlation_bound(400, 1)


def test_samples_of_unequal_size_cannot_be_paired():
    with pytest.raises(DeviceError, match="differ in size"):
        sigma.correlation_check({"A": numpy.zeros(4), "B": numpy.zeros(5)})


# Pelgrom fit

def test_pelgrom_fit_by_hand():
    points = [(0.42, 0.15, 0.0568), (1.0, 1.0, 0.0101)]
    found = sigma.pelgrom(points)
    x = [1 / math.sqrt(0.063), 1.0]
    a = (x[0] * 0.0568 + x[1] * 0.0101) / (x[0] ** 2 + x[1] ** 2)
    assert found["a_vt"] == pytest.approx(a, rel=1e-12)
    shares = [0.0568 / (a * x[0]) - 1, 0.0101 / (a * x[1]) - 1]
    assert found["scatter"] == pytest.approx(math.sqrt((shares[0] ** 2 + shares[1] ** 2) / 2), rel=1e-12)


def test_pelgrom_fit_of_one_geometry_has_no_scatter():
    found = sigma.pelgrom([(0.36, 0.15, 0.0353)])
    assert found["a_vt"] == pytest.approx(0.0353 * math.sqrt(0.054))
    assert found["scatter"] is None


# the card copy

LINES = [
    ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1",
    ".param l = 1 w = 1 swx_vth = {0.01+sw_mm*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
    "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} delvto = {swx_vth*2}",
    ".model nshort_model.1 nmos toxe = {4e-9+MC_MM_SWITCH*AGAUSS(0, 1, 1)*1e-11} lmin = 1e-7",
    ".ends",
]


def test_card_copy_sets_each_draw_by_a_parameter():
    card = sigma.card_copy(LINES, "nfet_01v8")
    assert card.draws == ("swx_vth", "toxe")
    assert card.element == "msky130_fd_pr__nfet_01v8"
    assert "agauss" not in card.text.lower()
    assert card.text.splitlines()[0] == (".subckt gileak_card_nfet_01v8 d g s b mult=1 gileak_draw_swx_vth=0 "
                                         "gileak_draw_toxe=0")
    assert "swx_vth = {0.01+sw_mm*gileak_draw_swx_vth/sqrt(l*w*mult)}" in card.text
    assert [label for label, _ in sigma.card_instances(card)] == ["nominal", "swx_vth+", "swx_vth-", "toxe+",
                                                                 "toxe-"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + [lines[1].replace("/sqrt", "*AGAUSS(0,1.0,1)/sqrt")] + lines[2:], "two draws"),
    (lambda lines: lines[:1] + [lines[1].replace("AGAUSS(0,1.0,1)", "AGAUSS(0,2,1)")] + lines[2:], "cannot set"),
    (lambda lines: lines[:1] + [lines[1].replace("AGAUSS(0,1.0,1)", "gauss(0,1,1)")] + lines[2:], "cannot set"),
    (lambda lines: lines[:1] + [lines[1].replace("AGAUSS(0,1.0,1)", "1")] + lines[2:3]
     + [lines[3].replace("AGAUSS(0, 1, 1)", "1")] + lines[4:], "draws no mismatch"),
    (lambda lines: lines[:3] + ["Mextra d g s b nshort_model"] + lines[3:], "one transistor"),
    (lambda lines: [], "holds 0 subcircuits"),
    (lambda lines: lines + lines, "holds 2 subcircuits"),
])
def test_card_that_the_stage_cannot_copy_is_refused(change, message):
    with pytest.raises(DeviceError, match=message):
        sigma.card_copy(change(list(LINES)), "nfet_01v8")


def test_draws_of_the_kit_cards(kit):
    lines = geometry.library_lines(kit.models, kit.mismatch_section)
    draws = {flavour: sigma.card_copy(lines, flavour).draws for flavour in
             ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8")}
    assert draws == {"nfet_01v8": ("swx_vth",), "nfet_01v8_lvt": ("delvto",), "pfet_01v8": ("delvto",),
                     "pfet_01v8_hvt": ("delvto",), "special_nfet_01v8": ("toxe", "vth0", "voff")}


# results from ngspice

@pytest.fixture(scope="module")
def nfet(kit):
    return geometry.flavours(kit, ["nfet_01v8"])["nfet_01v8"]


def _plots(record, card, count, drop=None, length=None, value=None):
    gates = sigma.gate_values()
    text, instances, copies = sigma.deck(sigma_kit(), record, card, 0.42, 0.15, 5, count)
    plots = []
    for temperature in (-40.0, 25.0, 125.0, 150.0):
        for vds in sigma.VDS:
            plot = {"v-sweep": gates.copy()}
            for k, name in enumerate(instances + list(copies.values())):
                plot[name.lower()] = numpy.exp(-30 + gates / 0.036 + 0.01 * k)
            plots.append(plot)
    if drop:
        del plots[3][drop.lower()]
    if length:
        plots[3][instances[1].lower()] = plots[3][instances[1].lower()][:length]
    if value is not None:
        plots[3][instances[1].lower()][7] = value
    places = [(t, v) for t in (-40.0, 25.0, 125.0, 150.0) for v in sigma.VDS]
    return plots, instances, copies, places


def sigma_kit():
    from gileak.kit import Kit
    return Kit()


def test_assemble_reads_every_vector(kit, nfet):
    card = sigma.card_copy(LINES, "nfet_01v8")
    plots, instances, copies, places = _plots(nfet, card, 3)
    curves = sigma.assemble(nfet, plots, instances, copies, places, "nfet_01v8 W0.42_L0.15")
    assert len(curves) == 8 and curves[3].currents.shape == (3, sigma.gate_values().size)
    assert set(curves[3].card) == {"nominal", "swx_vth+", "swx_vth-", "toxe+", "toxe-"}


@pytest.mark.parametrize("kind, message", [
    ("drop", "ngspice gave no vector"), ("length", "has 5 points"), ("zero", "is not positive"),
    ("negative", "is not positive"), ("plots", "7 sweeps came back"), ("axis", "does not match the axis"),
])
def test_missing_or_garbled_deck_result_is_an_error(nfet, kind, message):
    card = sigma.card_copy(LINES, "nfet_01v8")
    plots, instances, copies, places = _plots(
        nfet, card, 3, drop=instances_name(1) if kind == "drop" else None, length=5 if kind == "length" else None,
        value={"zero": 0.0, "negative": -1e-15}.get(kind))
    if kind == "plots":
        plots = plots[:7]
    if kind == "axis":
        plots[2]["v-sweep"] = plots[2]["v-sweep"] + 0.005
    with pytest.raises(DeviceError, match=message):
        sigma.assemble(nfet, plots, instances, copies, places, "nfet_01v8 W0.42_L0.15")


def instances_name(k):
    return sigma.vector(f"x{k}", "msky130_fd_pr__nfet_01v8")


def test_deck_of_one_geometry(kit, nfet):
    card = sigma.card_copy(LINES, "nfet_01v8")
    text, instances, copies = sigma.deck(kit, nfet, card, 0.42, 0.15, 541620854, 2)
    assert ".option seed=541620854" in text
    assert f'.lib "{kit.models}" tt_mm' in text
    assert "x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text and "vd1 d d1 0" in text
    assert "xc2 dc2 g 0 0 gileak_card_nfet_01v8 w=0.42 l=0.15 gileak_draw_swx_vth=-1" in text
    assert instances == ["@m.x0.msky130_fd_pr__nfet_01v8[id]", "@m.x1.msky130_fd_pr__nfet_01v8[id]"]
    assert copies["toxe+"] == "@m.xc3.msky130_fd_pr__nfet_01v8[id]"
    listed, places = sigma.commands(nfet, kit)
    assert listed[:3] == ["option temp=-40", "alter vds dc=0.05", "dc vgs -1 1 0.02"]
    assert places[-1] == (150.0, 1.8)


def test_pfet_deck_sweeps_negative_voltages(kit):
    record = geometry.flavours(kit, ["pfet_01v8_hvt"])["pfet_01v8_hvt"]
    listed, places = sigma.commands(record, kit)
    assert listed[1:3] == ["alter vds dc=-0.05", "dc vgs 1 -1 -0.02"]


# the gate of make check

def _record(path, missed=()):
    record = {"flavour": "nfet_01v8", "geometries": [{"w_um": 1.0, "l_um": 1.0}],
              "missed": [{"w_um": 0.42, "l_um": 0.15, "reason": "left out"} for _ in missed]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def test_gate_passes_records_without_a_miss(tmp_path):
    _record(tmp_path / "sigma" / "nfet_01v8.json")
    assert sigma.gate(tmp_path) == []


def test_gate_fails_on_a_listed_miss(tmp_path):
    _record(tmp_path / "sigma" / "nfet_01v8.json", missed=[1])
    assert sigma.gate(tmp_path) == ["nfet_01v8 W0.42_L0.15: left out"]


def test_gate_without_records_fails(tmp_path):
    assert sigma.gate(tmp_path) == [f"no sigma record in {tmp_path / 'sigma'}: run gileak sigma"]


def test_gate_on_a_garbled_record_fails(tmp_path):
    (tmp_path / "sigma").mkdir()
    (tmp_path / "sigma" / "nfet_01v8.json").write_text("{\"flavour\": ")
    with pytest.raises(DeviceError, match="not a sigma record"):
        sigma.gate(tmp_path)
    (tmp_path / "sigma" / "nfet_01v8.json").write_text("{\"flavour\": \"nfet_01v8\"}")
    with pytest.raises(DeviceError, match="no flavour, geometries and missed"):
        sigma.gate(tmp_path)
    assert sigma.main(["gate", str(tmp_path)]) == 1


# ngspice runs

def _run(kit, made, tmp_path, name="run"):
    from gileak import spice
    return spice.run_jobs([m[0] for m in made], kit, tmp_path / name, cache=tmp_path / f"{name}-cache")


def _gate_index(value):
    return int(numpy.argmin(numpy.abs(sigma.gate_values() - value)))


@pytest.mark.sim
def test_deck_without_mismatch_shows_no_spread(kit, tmp_path):
    record = geometry.flavours(kit, ["nfet_01v8"])["nfet_01v8"]
    card = sigma.card_copy(geometry.library_lines(kit.models, kit.mismatch_section), "nfet_01v8")
    made = sigma.job(kit, record, card, 0.42, 0.15, 541620854, count=20, section=kit.section)
    [result] = _run(kit, [made], tmp_path)
    for curves in sigma.assemble(record, result.plots, made[1], made[2], made[3], "tt"):
        logs = numpy.log(curves.currents)
        assert logs.std(axis=0, ddof=1).max() <= 1e-9
        # the copy of the card at zero draws is the kit's own device, and tt draws nothing
        for values in curves.card.values():
            assert values == pytest.approx(curves.currents[0], rel=1e-9)


# Each draw's threshold shift by hand from the card's expression as the kit file writes it. The copy's
# figure is the shift of the subthreshold current, which also moves with the mobility's dependence on
# Vth (mobmod 0), so the two differ by a few per cent: 1.5 % for nfet_01v8 and 4 % for pfet_01v8_hvt in
# the probe that set the tolerance.
def _hand(w, l):
    size = math.sqrt(w * l)
    return {
        "nfet_01v8": {"swx_vth": 3.356e-3 / size * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                      * (0.001 * 56 / (w * l) + 0.999)},
        "nfet_01v8_lvt": {"delvto": 5.456e-3 / size},
        "pfet_01v8": {"delvto": 5.856e-3 / size},
        "pfet_01v8_hvt": {"delvto": 5.5e-3 / size},
    }


@pytest.mark.sim
def test_card_copies_against_the_card_expressions_by_hand(kit, tmp_path):
    from gileak import spice
    flavours = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8")
    records = geometry.flavours(kit, list(flavours))
    lines = geometry.library_lines(kit.models, kit.mismatch_section)
    sizes = {name: (0.42, 0.15) for name in flavours}
    sizes["special_nfet_01v8"] = (0.36, 0.15)

    # every flavour's copies in one deck, so that the library loads once; the pfets' gate and drain
    # follow the nfets' mirrored
    body = ["vg gn 0 0", "eg gp 0 gn 0 -1", "vd dn 0 0.05", "vdp dp 0 -0.05"]
    names, cards = {}, {}
    for name in flavours:
        card = cards[name] = sigma.card_copy(lines, name)
        side = "n" if records[name].polarity > 0 else "p"
        body.append(card.text)
        for j, (label, values) in enumerate(sigma.card_instances(card)):
            settings = " ".join(f"gileak_draw_{draw}={value}" for draw, value in values.items())
            body += [f"x{name}{j} {name}{j} g{side} 0 0 {card.name} w={sizes[name][0]} l={sizes[name][1]} {settings}",
                     f"v{name}{j} d{side} {name}{j} 0"]
            names[(name, label)] = sigma.vector(f"x{name}{j}", card.element)
    deck = "\n".join(["* card copies", f'.lib "{kit.models}" {kit.mismatch_section}', spice.options_line(),
                      ".temp 25", ".option scale=1.0u", *body, ".save " + " ".join(names.values()), ".end", ""])
    [result] = spice.run_jobs([spice.Job("cards", deck, ["dc vg -0.04 0.04 0.02"])], kit, tmp_path / "run")
    plot, gates, k = result.plots[0], numpy.array([-0.04, -0.02, 0.0, 0.02, 0.04]), 2
    found = {}
    for name in flavours:
        copies = {label: plot[vector.lower()] for (owner, label), vector in names.items() if owner == name}
        found[name] = {draw: float(part[0]) for draw, part in sigma.card_parts(copies, gates, k, k).items()}

    for name, parts in _hand(0.42, 0.15).items():
        for draw, value in parts.items():
            assert found[name][draw] == pytest.approx(value, rel=0.06), (name, draw)
    assert found["nfet_01v8"]["swx_vth"] == pytest.approx(0.05545, rel=0.03)

    # special_nfet_01v8 draws vth0 and voff directly, and toxe moves the threshold through K1ox = K1 toxe /
    # toxm: dVth / dln(toxe) = K1 sqrt(Phi) (sqrt(1 + lpe0 / Leff) + sqrt(1 + lpeb / Leff) - 1), with Leff
    # = L - 2 lint and Phi = 0.8226 V from ndep 1.7e17 at tnom 30 C
    size = math.sqrt(0.36 * 0.15)
    special = found["special_nfet_01v8"]
    assert special["vth0"] == pytest.approx(3.356e-3 / size, rel=0.03)
    assert special["voff"] == pytest.approx(0.007 / size, rel=0.03)
    leff = 0.15e-6 - 2 * 1.1932e-8
    route = 0.90707349 * math.sqrt(0.8226) * (math.sqrt(1 + 1.0325e-7 / leff) + math.sqrt(1 - 7.082e-8 / leff) - 1)
    assert special["toxe"] == pytest.approx(3.443e-3 / size * route, rel=0.10)


@pytest.mark.sim
def test_seed_fixes_the_draws_and_each_geometry_draws_its_own(kit, tmp_path):
    record = geometry.flavours(kit, ["nfet_01v8"])["nfet_01v8"]
    card = sigma.card_copy(geometry.library_lines(kit.models, kit.mismatch_section), "nfet_01v8")
    seeds = sigma.read_seeds()["nfet_01v8"]
    made = [sigma.job(kit, record, card, 0.42, 0.15, seeds["W0.42_L0.15"], count=100),
            sigma.job(kit, record, card, 0.65, 0.15, seeds["W0.65_L0.15"], count=100),
            sigma.job(kit, record, card, 0.65, 0.15, seeds["W0.42_L0.15"], count=100)]
    # the draws are made at the parse, so one sweep at 25 C shows them
    for m in made:
        m[0].commands = ["option temp=25", *m[0].commands[1:3]]
        m[3][:] = [(25.0, 0.05)]
    results = _run(kit, made, tmp_path)
    again = _run(kit, made[:1], tmp_path, "again")
    k = _gate_index(0.1)

    def sample(m, result):
        [curves] = sigma.assemble(record, result.plots, m[1], m[2], m[3], "nfet_01v8")
        return numpy.log(curves.currents[:, k])

    first, second, shared = (sample(m, r) for m, r in zip(made, results))
    assert sample(made[0], again[0]) == pytest.approx(first, rel=1e-12)
    assert sigma.correlation_check({"W0.42": first, "W0.65": second})["problems"] == []
    assert numpy.corrcoef(first, shared)[0, 1] > 0.999
    assert len(sigma.correlation_check({"W0.42": first, "W0.65 on W0.42's seed": shared})["problems"]) == 1
