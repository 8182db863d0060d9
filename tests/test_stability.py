"""Stability check of the device fit: perturbation, comparison, conditioning, records and pending rows."""

import json
import math
from dataclasses import replace
from types import SimpleNamespace

import numpy
import pytest

from gileak import cli, estimate
from gileak.devices import DeviceError, fit, stability, table, thesis
from gileak.devices.table import FIT

from test_fit import DEVICE, TRUE, _table

FORMS = ("classical",)


class NoGidl:
    """Cards of a flavour without GIDL, as gidl.fit reads them."""
    flavour = "nfet_01v8"
    absent = True


@pytest.fixture(scope="module")
def nominal():
    """The exact table's fit and its record."""
    data = _table()
    found = fit.fit_table(data, [DEVICE], NoGidl(), forms=FORMS)
    record = fit.make_record(data, found, fit.check_headroom(found.counts))
    return data, found, record


# the perturbation

def test_the_moved_table_repeats_by_seed_and_stays_within_one_part_in_a_million():
    data = _table()
    first, again, other = (stability.moved(data, seed) for seed in (11, 11, 12))
    ratio = first.currents[data.currents != 0] / data.currents[data.currents != 0] - 1
    assert numpy.abs(ratio).max() <= stability.SCALE
    assert numpy.abs(ratio).max() > 0.9 * stability.SCALE
    assert numpy.array_equal(first.currents, again.currents)
    assert not numpy.array_equal(first.currents, other.currents)
    assert stability.SEEDS[0] != stability.SEEDS[1]


# the comparison's limits

def _check(**kwargs):
    check = stability.Check("nfet_01v8", 1, "classical", "classical", count=fit.Count("a", 10, 4000),
                            error=stability.Change(0.0, "x"), parameter=stability.Change(0.0, "y"))
    for name, value in kwargs.items():
        setattr(check, name, value)
    return check


@pytest.mark.parametrize("factor, held", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_a_validation_error_moved_just_under_or_past_its_limit(factor, held):
    check = _check(error=stability.Change(stability.ERROR_SHIFT * factor, "id at somewhere"))
    assert check.passed == held
    if not held:
        assert "a validation error moved by 0.01 (id at somewhere) of its bound, past 0.01" in check.problems()[0]


def _fitted(data, found, counts=None, form=None, scale=1.0):
    """A Fitted whose channel prediction is the nominal one times scale."""
    fitted = found.fitted * scale
    choice = replace(found.choice, form=form or found.choice.form)
    parts = fit.validation_parts(data, fitted, found.gidl)
    verdicts = fit.channel_verdicts(data, fitted) + fit.gidl_verdicts(found.gidl, data)
    return fit.Fitted(choice, found.fits, found.gidl, found.count, counts or found.counts, fitted, verdicts, parts)


def _compare(nominal, other):
    data, found, record = nominal
    return stability.compare("nfet_01v8", 7, found.choice.form, stability.verdict_keys(found.verdicts),
                             stability.gated_shares(found.parts), found.fits, 1, other)


@pytest.mark.parametrize("used, held", [(2000, True), (2001, False)])
def test_a_count_just_under_or_past_half_the_limit_in_a_refit(nominal, used, held):
    data, found, record = nominal
    counts = [fit.Count("small", 10, fit.EVALUATIONS), fit.Count("edge", used, fit.EVALUATIONS)]
    check = _compare(nominal, _fitted(data, found, counts))
    assert check.passed == held
    assert check.count.label == "edge"
    if not held:
        assert check.problems() == [f"1 fit past 50% of the limit: {used} of 4000 evaluations, edge"]


def test_another_form_or_a_flipped_verdict_fails(nominal):
    data, found, record = nominal
    assert _compare(nominal, _fitted(data, found)).passed
    other_form = "coupling"
    assert f"form {other_form} where the nominal fit chose" in _compare(nominal, _fitted(data, found,
                                                                                          form=other_form)).problems()[0]
    # 10 % high misses every hot corner's gate, which the exact fit passes
    check = _compare(nominal, _fitted(data, found, scale=1.1))
    assert any("verdicts changed" in problem and "passed then missed" in problem for problem in check.problems())
    assert check.error.value == pytest.approx(2.0, rel=1e-6)


def test_changes_are_picked_largest_first_in_both_orders():
    small, large = stability.Change(0.2, "small"), stability.Change(0.7, "large")
    assert stability.largest([small, large]) is large
    assert stability.largest([large, small]) is large
    assert stability.largest([]) is None
    for first, second in ((0.3, 0.6), (0.6, 0.3)):
        nominal = {"id": numpy.zeros(3), "igidl": numpy.zeros(2)}
        other = {"id": numpy.array([0.0, first, 0.1]), "igidl": numpy.array([second, 0.0])}
        change = stability.error_change(nominal, other)
        assert change.value == max(first, second)
        assert change.where == ("id" if first > second else "igidl")


def test_the_largest_parameter_change_is_over_its_bound_range_in_both_orders():
    bounds = fit.parameters("classical", DEVICE, 1)
    values = dict(TRUE)
    for first, second in ((0.1, 0.4), (0.4, 0.1)):
        moved = dict(values, vfb=values["vfb"] + first, gamma=values["gamma"] + second)
        before = [SimpleNamespace(form="classical", device=DEVICE, values=values)]
        after = [SimpleNamespace(form="classical", device=DEVICE, values=moved)]
        change = stability.parameter_change(before, after, 1)
        spans = {"vfb": bounds["vfb"].max - bounds["vfb"].min, "gamma": bounds["gamma"].max - bounds["gamma"].min}
        expected = max(first / spans["vfb"], second / spans["gamma"])
        assert change.value == pytest.approx(expected, rel=1e-9)
        assert change.where.startswith("vfb" if first / spans["vfb"] > second / spans["gamma"] else "gamma")
    # decades for the doping
    moved = dict(values, nsub=values["nsub"] * 10)
    change = stability.parameter_change([SimpleNamespace(form="classical", device=DEVICE, values=values)],
                                        [SimpleNamespace(form="classical", device=DEVICE, values=moved)], 1)
    assert change.value == pytest.approx(1 / (bounds["log_nsub"].max - bounds["log_nsub"].min), rel=1e-9)


def test_a_verdict_that_flips_either_way_or_goes_missing_is_named():
    key = (0.42, 0.15, 125.0, "channel")
    assert stability.flipped({key: True}, {key: True}) == []
    assert stability.flipped({key: True}, {key: False}) == ["W 0.42 um, L 0.15 um at 125 C, channel passed then missed"]
    assert stability.flipped({key: False}, {key: True}) == ["W 0.42 um, L 0.15 um at 125 C, channel missed then passed"]
    assert stability.flipped({key: True}, {}) == ["W 0.42 um, L 0.15 um at 125 C, channel passed then absent"]


# refits

def test_an_exact_table_holds_at_both_seeds(nominal):
    data, found, record = nominal
    for seed in stability.SEEDS:
        check = stability.refit(data, NoGidl(), [DEVICE], record, seed)
        assert check.passed, check.problems()
        assert check.error.value < 1e-3 * stability.ERROR_SHIFT * 100


def test_a_candidate_that_stops_converging_only_when_moved_fails_the_flavour(nominal, monkeypatch):
    data, found, record = nominal
    real = fit.fit_channel

    def stops_when_moved(flavour, polarity, form, device, at, *args, **kwargs):
        if not numpy.isin(at.measured, data.currents).all():
            raise fit.ConvergenceError(f"{flavour} {device.label()}: the channel fit of the classical form did not "
                                       f"converge within 4000 evaluations")
        return real(flavour, polarity, form, device, at, *args, **kwargs)

    monkeypatch.setattr(fit, "fit_channel", stops_when_moved)
    # the nominal table still fits, and the moved one is the flavour's failure, not an error of the stage
    fit.fit_table(data, [DEVICE], NoGidl(), forms=FORMS)
    check = stability.refit(data, NoGidl(), [DEVICE], record, stability.SEEDS[0])
    assert not check.passed
    assert check.problems() == [f"the refit stopped: the form choice of nfet_01v8 is undecided: nfet_01v8 W 0.42 um, "
                                f"L 0.15 um: the channel fit of the classical form did not converge within 4000 "
                                f"evaluations"]
    assert check.summary()["form"] is None


# the table behind a record

def test_a_table_whose_contents_changed_under_the_same_job_key_is_refused(nominal):
    data, found, record = nominal
    fit.confirm_record(record, data, "record.json")
    doubled = replace(data, currents=data.currents * 2)
    assert doubled.job_key == data.job_key
    with pytest.raises(DeviceError, match="fitted to other contents of the nfet_01v8 device table"):
        fit.confirm_record(record, doubled, "record.json")
    with pytest.raises(DeviceError, match="holds no digest"):
        fit.confirm_record({k: v for k, v in record.items() if k != "table_sha256"}, data, "record.json")
    # the digest sees one changed entry, and not a copy
    one = replace(data, currents=data.currents.copy())
    assert table.digest(one) == table.digest(data)
    place = (0, 0, 0, 0, 0, table.QUANTITIES.index("id"))
    one.currents[place] = numpy.nextafter(one.currents[place], 1.0)
    assert table.digest(one) != table.digest(data)


def test_the_estimator_refuses_a_record_of_changed_table_contents(kit, monkeypatch):
    from gileak.devices import sweep
    data = replace(_table(), job_key="sweep job")
    model = estimate.Model("nfet_01v8", 1, "classical", (), {}, data.job_key, "r.json", table.digest(data), True)
    monkeypatch.setattr(sweep, "confirm", lambda kit, flavour, build, cell_dir=None: data)
    estimate.confirm(kit, {"nfet_01v8": model}, "build")
    monkeypatch.setattr(sweep, "confirm", lambda kit, flavour, build, cell_dir=None: replace(
        data, currents=data.currents * 2))
    with pytest.raises(estimate.EstimateError, match="fitted to other contents of the nfet_01v8 device table"):
        estimate.confirm(kit, {"nfet_01v8": model}, "build")


# records

def test_a_missing_garbled_or_damaged_record_fails_and_names_its_file(nominal, tmp_path):
    data, found, record = nominal
    with pytest.raises(DeviceError, match="fit record missing: .*nfet_01v8.json"):
        fit.read_record(tmp_path, "nfet_01v8")
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "nfet_01v8.json").write_text("{not json")
    with pytest.raises(DeviceError, match="nfet_01v8.json cannot be read"):
        fit.read_record(tmp_path, "nfet_01v8")
    (tmp_path / "fit" / "nfet_01v8.json").write_text(json.dumps(dict(record, flavour="pfet_01v8")))
    with pytest.raises(DeviceError, match="is not of nfet_01v8"):
        fit.read_record(tmp_path, "nfet_01v8")
    damaged = json.loads(json.dumps(record))
    damaged["geometries"][0]["parameters"]["vfb"] = math.nan
    with pytest.raises(DeviceError, match="fit record r.json cannot be read.*vfb is not finite"):
        stability.recorded(damaged, data, [DEVICE], "r.json")
    del damaged["geometries"][0]["parameters"]["vfb"]
    with pytest.raises(DeviceError, match="fit record r.json cannot be read: .*no parameter vfb"):
        stability.refit(data, NoGidl(), [DEVICE], damaged, 1, "r.json")


def test_the_record_holds_what_the_check_reads(nominal):
    data, found, record = nominal
    fits, gidl_fit, verdicts, forms = stability.recorded(json.loads(json.dumps(record)), data, [DEVICE])
    assert forms == FORMS
    assert verdicts == stability.verdict_keys(found.verdicts)
    # the record's values give the nominal prediction to the last digit
    assert numpy.array_equal(fit.predict(data, fits), found.fitted)
    assert record["table_sha256"] == table.digest(data)


# conditioning

def test_the_jacobian_column_of_output_by_hand_and_the_pull_on_its_partner():
    at = fit.Points(numpy.array([125.0]), numpy.array([0.8]), numpy.array([1.8]), numpy.array([-0.1]),
                    numpy.array([20e-12]))
    values = dict(TRUE, output=0.0, output_body=0.3)
    p = fit.parameters("classical", DEVICE, 1, start=values)
    names, matrix = stability.jacobian("classical", DEVICE, 1, at, p)
    # d/d output of OFF_WEIGHT (I - table) / max(table, 11.2 pA), with I = I0 (1 + output (1 + ob Vsb) beyond / Vt)
    temperature = thesis.kelvin(125.0)
    without = fit.current("classical", dict(values, output=0.0), DEVICE, at)[0]
    # Abulk with its body term at Vsb 0.8 V, phiF held at the nominal temperature
    band = 2 * thesis.fermi_potential(values["nsub"], thesis.NOMINAL)
    abulk = 1 + (values["abulk"] - 1) * math.sqrt(band / (band + 0.8))
    beyond = 1.8 - thesis.effective_drain(1.8, temperature, abulk, values["smoothing"])
    by_hand = fit.OFF_WEIGHT * without * (1 + 0.3 * 0.8) * beyond / thesis.thermal_voltage(temperature) / 20e-12
    pulled = [name for name in fit.PULLED if name in p and p[name].vary]
    assert pulled == ["output_body"]
    assert matrix.shape == (1 + len(pulled), len(names))
    assert matrix[0, names.index("output")] == pytest.approx(by_hand, rel=1e-6)
    # with output at its bound of 0, output_body moves no point, and only its pull holds it
    assert matrix[0, names.index("output_body")] == 0
    assert matrix[1, names.index("output_body")] == pytest.approx(fit.PULLED["output_body"], rel=1e-9)


def test_a_zero_column_gives_an_infinite_condition_number_named_by_its_parameter(monkeypatch):
    data = _table().only(FIT)
    at = fit.points(data, 0, fit.fit_gates(data.vgs))
    # coupling_body of 0 would leave coupling_depth dead too
    values = dict(TRUE, coupling_body=0.05)
    number, weakest = stability.condition("classical", DEVICE, 1, dict(values, output=0.0), at)
    assert math.isfinite(number) and number > 1
    monkeypatch.setattr(fit, "PULLED", {})
    number, weakest = stability.condition("classical", DEVICE, 1, dict(values, output=0.0), at)
    assert number == math.inf and weakest == "output_body"
    number, weakest = stability.condition("classical", DEVICE, 1, dict(values, output=0.01), at)
    assert math.isfinite(number) and number > 1


def test_the_pull_adds_its_weight_times_the_distance_from_the_fixed_start():
    at = fit.Points(numpy.array([125.0]), numpy.array([0.8]), numpy.array([1.8]), numpy.array([-0.1]),
                    numpy.array([20e-12]))
    start = dict(TRUE, output_body=1.5)
    p = fit.parameters("classical", DEVICE, 1, start=start)
    residual = fit.objective("classical", DEVICE, 1, at, p)(p)
    assert len(residual) == 2
    assert residual[-1] == pytest.approx(fit.PULLED["output_body"] * (1.5 - 0.0), rel=1e-12)
    assert residual[0] == pytest.approx(fit.residuals("classical", fit.model_values(p), DEVICE, at)[0], rel=1e-12)
    # etaf0 of the improved form is pulled towards its fixed start of 1 as well, and only while it varies
    start = dict(TRUE, output_body=0.0, fudge=12.0, fudge_slope=0.1)
    p = fit.parameters("improved", DEVICE, 1, start=start)
    residual = fit.objective("improved", DEVICE, 1, at, p)(p)
    assert list(residual[-2:]) == pytest.approx([0.0, fit.PULLED["fudge"] * (12.0 - 1.0)], rel=1e-12)
    held = fit.parameters("improved", DEVICE, 1, start=start, held=fit.PROCESS_PARAMETERS)
    assert len(fit.objective("improved", DEVICE, 1, at, held)(held)) == 2


# pending rows and the stage

def _outcome(flavour, passed):
    check = _check() if passed else _check(error=stability.Change(0.5, "id at a point"))
    rows = [{"w_um": 0.42, "l_um": 0.15, "condition_number": 10.0, "weakest": "vfb"}]
    return stability.Outcome(flavour, {"form": "classical"}, [check], rows)


def test_a_failed_flavour_needs_its_row_and_a_row_that_held_must_go():
    outcomes = {"pfet_01v8": _outcome("pfet_01v8", False), "nfet_01v8": _outcome("nfet_01v8", True)}
    assert list(stability.failed(outcomes)) == ["own:stability:pfet_01v8"]
    missing = stability.check_pending(outcomes, [])
    assert len(missing) == 1 and "own:stability:pfet_01v8 misses and is not in the pending list" in missing[0]
    assert stability.check_pending(outcomes, [("own:stability:pfet_01v8", "moved")]) == []
    stale = stability.check_pending(outcomes, [("own:stability:pfet_01v8", "moved"), ("own:stability:nfet_01v8", "x")])
    assert stale == ["own:stability:nfet_01v8 stands in the pending list but its fit held: remove the row"]
    # a flavour the run did not check keeps its row
    assert stability.check_pending({"nfet_01v8": outcomes["nfet_01v8"]}, [("own:stability:pfet_01v8", "x")]) == []


def test_the_condition_number_picked_is_the_largest_in_both_orders():
    rows = [{"w_um": 0.42, "l_um": 0.15, "condition_number": 1e3, "weakest": "vfb"},
            {"w_um": 1.0, "l_um": 0.15, "condition_number": "inf", "weakest": "output_body"}]
    for order in (rows, rows[::-1]):
        outcome = stability.Outcome("pfet_01v8", {"form": "classical"}, [_check()], order)
        assert outcome.condition()["weakest"] == "output_body"
    rows[1]["condition_number"] = 10.0
    for order in (rows, rows[::-1]):
        outcome = stability.Outcome("pfet_01v8", {"form": "classical"}, [_check()], order)
        assert outcome.condition()["weakest"] == "vfb"


def test_a_disagreeing_pending_list_leaves_the_records_unwritten(tmp_path, monkeypatch, capsys):
    (tmp_path / "fit").mkdir()
    record = tmp_path / "fit" / "pfet_01v8.json"
    record.write_text("{}")
    pending = tmp_path / "pending"
    pending.write_text("own:other:row  kept\n")
    monkeypatch.setattr(stability, "run", lambda kit, flavours, build, cell_dir=None: {
        "pfet_01v8": _outcome("pfet_01v8", False)})
    code = cli.main(["stability", "--build", str(tmp_path), "--pending", str(pending), "--flavour", "pfet_01v8"])
    assert code == 1
    assert "own:stability:pfet_01v8 misses and is not in the pending list" in capsys.readouterr().err
    assert record.read_text() == "{}"
    assert not (tmp_path / "report" / "fit_stability.rst").exists()


def test_an_unstable_flavour_is_left_out_of_the_estimator(kit):
    from test_estimate import FITS, _nfet
    models = {"nfet_01v8": estimate.read_model(kit, "nfet_01v8", FITS)}
    assert estimate.unfit(models, [_nfet("N", "A", "B", "VGND")], 125.0) == []
    models["nfet_01v8"] = replace(models["nfet_01v8"], stable=False)
    assert estimate.unfit(models, [_nfet("N", "A", "B", "VGND")], 125.0) == [
        "the fit of nfet_01v8 moved under the stability check (own:stability row)"]


def test_a_record_without_the_stability_check_is_refused(kit, tmp_path):
    from test_estimate import FITS
    record = json.loads((FITS / "nfet_01v8.json").read_text())
    del record["stability"]
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(record))
    with pytest.raises(estimate.EstimateError, match="holds no stability check: run gileak stability"):
        estimate.read_model(kit, "nfet_01v8", tmp_path)


def test_the_refits_come_back_in_the_order_of_their_calls_from_the_worker_pool():
    calls = [(math.sqrt, (value,)) for value in (16.0, 4.0, 9.0)]
    assert stability._pool_run(calls, workers=2) == [4.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="math domain error"):
        stability._pool_run([(math.sqrt, (4.0,)), (math.sqrt, (-1.0,))], workers=2)
