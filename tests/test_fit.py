"""Device fit stage: channel fit, form choice and the gate, on tables made from the model itself."""

import json
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from gileak.devices import DeviceError, fit, gidl, model_name, table, thesis
from gileak.devices.table import FIT, QUANTITIES, VALIDATION, DeviceTable

FLAVOUR = "nfet_01v8"
DEVICE = fit.Device(0.42, 0.15, 0.42e-6, 0.15e-6, 4.148e-9, 1e26)
TRUE = {"vfb": -0.55, "threshold_tc": -0.25, "nsub": 10 ** 23.3, "gamma": 0.35, "nonuniform": 0.01,
        "dibl_root": 0.06, "dibl_linear": 0.0, "mobility": 10 ** -1.4, "mobility_exponent": -1.4,
        "tox": DEVICE.tox, "ndiff": DEVICE.ndiff, "slope_gamma": 0.35, "slope_nonuniform": 0.02,
        "coupling_drain": 0.03, "dibl_square": 0.005, "output": 0.001, "output_body": 0.2, "threshold_tc_body": 0.03,
        "abulk": 1.2, "smoothing": 0.01, "theta_linear": 0.5, "theta_square": 0.5, "threshold_tc_square": 0.05,
        "coupling_body": 0.0, "coupling_depth": 0.0}
TEMPERATURES = numpy.array([-55.0, -40.0, 0.0, 25.0, 50.0, 100.0, 125.0, 150.0, 175.0])
SETS = numpy.array([FIT, VALIDATION, FIT, VALIDATION, FIT, FIT, VALIDATION, VALIDATION, FIT])
EDGE = gidl.Edge(agidl=3.658e-9, bgidl=1e9, cgidl=300, egidl=0.1, toxe=4.23e-9, width=0.42e-6)


def _table(flavour=FLAVOUR, polarity=1):
    """One geometry whose id is the classical form with every addition, and whose GIDL follows EDGE."""
    vgs = numpy.round(numpy.concatenate([numpy.arange(-0.4, 0.6001, 0.05), fit.ABOVE_THRESHOLD]), 9)
    vds = numpy.array([0.05, 0.4, 1.8])
    vsb = numpy.array([0.0, 0.8, 1.8])
    off = numpy.array([0.0, 0.9, 1.8])
    currents = numpy.zeros((1, len(TEMPERATURES), len(vsb), len(vds), len(vgs), len(QUANTITIES)))
    slices = numpy.zeros((1, len(TEMPERATURES), len(vsb), len(off), len(QUANTITIES)))
    t, s, d, g = numpy.meshgrid(TEMPERATURES, vsb, vds, vgs, indexing="ij")
    currents[0, ..., QUANTITIES.index("id")] = thesis.channel_current(
        "classical", TRUE, g, d, s, thesis.kelvin(t), DEVICE.width, DEVICE.length, fit.ADDITIONS)
    if polarity < 0:
        currents[0, ..., QUANTITIES.index("igidl")] = EDGE.drain(g, d, s)
        currents[0, ..., QUANTITIES.index("igisl")] = EDGE.source(g, d, s)
        s, o = numpy.meshgrid(vsb, off, indexing="ij")
        slices[0, ..., QUANTITIES.index("igisl")] = EDGE.source(-o, 0, s)
    return DeviceTable(flavour=flavour, model=model_name(flavour), polarity=polarity, w_um=numpy.array([0.42]),
                       l_um=numpy.array([0.15]), cell=numpy.array([True]), temperature_c=TEMPERATURES,
                       temperature_set=SETS, extrapolated=TEMPERATURES > 125, vsb=vsb, vds=vds, vgs=vgs,
                       off_gate=off, currents=currents, slice=slices, ngspice="ngspice-45", gmin=1e-18,
                       abstol=1e-18)


def _measured(data):
    """id of the validation set over the validated gates, the shape that channel_verdicts takes."""
    data = data.only(VALIDATION)
    return data.currents[..., fit.region_gates(data.vgs), data.quantity("id")].copy()


def _place(data, vsb, vds, vgs, temperature=125.0):
    data = data.only(VALIDATION)
    gates = fit.region_gates(data.vgs)
    return (0, data.index("temperature_c", temperature), data.index("vsb", vsb), data.index("vds", vds),
            int(numpy.flatnonzero(numpy.isclose(data.vgs[gates], vgs, rtol=0, atol=1e-9))[0]))


@pytest.fixture(scope="module")
def fitted():
    """The classical form on the exact table, on the same table with its validation rows scaled by 7, and on
    the fit set alone."""
    data = _table()
    moved = _table()
    moved.currents[:, SETS == VALIDATION] *= 7
    return {name: fit.fit_flavour(table, [DEVICE], forms=("classical", "coupling"))
            for name, table in (("exact", data), ("moved", moved), ("fit set", data.only(FIT)))}


# channel gate

@pytest.mark.parametrize("current, excess, passed", [
    (100e-12, 1.05 * (1 + 1e-6), False), (100e-12, 1.05 * (1 - 1e-6), True),
    (1e-12, None, False), (1e-12, None, True)],
    ids=["past the bound", "inside the bound", "past the floor", "inside the floor"])
def test_channel_gate_at_its_bound_and_floor(current, excess, passed):
    data = _table()
    place = _place(data, 0.8, 0.4, -0.2)
    validation = data.only(VALIDATION)
    validation.currents[place[:4] + (fit.region_gates(validation.vgs)[place[4]], validation.quantity("id"))] = current
    model = _measured(validation)
    if excess is None:
        model[place] = current + fit.ABSOLUTE_BOUND * (1 - 1e-6 if passed else 1 + 1e-6)
    else:
        model[place] = current * excess
    verdicts = fit.channel_verdicts(validation, model)
    at = [verdict for verdict in verdicts if verdict.temperature == 125.0][0]
    assert at.passed is passed
    assert (at.vsb, at.vds, at.vgs) == (0.8, 0.4, -0.2)
    assert at.measured == pytest.approx(current, rel=1e-12, abs=0)
    assert all(verdict.passed for verdict in verdicts if verdict.temperature != 125.0)


def test_a_point_just_outside_the_off_region_is_not_judged():
    data = _table()
    model = _measured(data)
    model[_place(data, 0.0, 1.8, 0.05)] *= 10
    assert all(verdict.passed for verdict in fit.channel_verdicts(data, model))
    model[_place(data, 0.0, 1.8, 0.0)] *= 10
    assert not all(verdict.passed for verdict in fit.channel_verdicts(data, model))


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_channel_gate_picks_the_larger_of_unequal_errors(first, second):
    data = _table()
    model = _measured(data)
    for vgs, times in ((-0.3, first), (-0.1, second)):
        place = _place(data, 1.8, 1.8, vgs)
        bound = fit.channel_bound(model[place])
        model[place] += times * bound
    at = [verdict for verdict in fit.channel_verdicts(data, model) if verdict.temperature == 125.0][0]
    assert at.ratio == pytest.approx(3.0, rel=1e-9)
    assert at.vgs == (-0.3 if first > second else -0.1)


def test_fitted_currents_of_the_wrong_shape_fail():
    data = _table()
    with pytest.raises(DeviceError, match="do not match the table"):
        fit.channel_verdicts(data, _measured(data)[..., :-1])


# GIDL gate

def _gidl(data, quantity, select, value):
    """The table with one validation point of igidl (main array) or igisl (slice) replaced."""
    data = replace(data, currents=data.currents.copy(), slice=data.slice.copy())
    t = data.index("temperature_c", 125.0)
    if quantity == "igidl":
        gates = numpy.flatnonzero((data.vgs >= -0.4 - 1e-9) & (data.vgs <= 1e-9))
        block = data.currents[0, t][:, :, gates, data.quantity("igidl")]
        k = numpy.unravel_index(select(block), block.shape)
        data.currents[0, t, k[0], k[1], gates[k[2]], data.quantity("igidl")] = value(block[k])
    else:
        block = data.slice[0, t][:, :, data.quantity("igisl")]
        k = numpy.unravel_index(select(block), block.shape)
        data.slice[0, t, k[0], k[1], data.quantity("igisl")] = value(block[k])
    return data


@pytest.mark.parametrize("quantity", ["igidl", "igisl"])
@pytest.mark.parametrize("kind, past", [("bound", True), ("bound", False), ("floor", True), ("floor", False)])
def test_gidl_gate_at_its_bound_and_floor(quantity, kind, past):
    law = gidl.Law("pfet_01v8_hvt", 0.42, 0.15, EDGE, EDGE, 0, 0, (), 0.0)
    fitted = gidl.Fit("pfet_01v8_hvt", False, (law,))
    data = _table("pfet_01v8_hvt", -1)
    factor = 1 + 1e-6 if past else 1 - 1e-6
    if kind == "bound":
        # the largest law current, far above 1 pA, and a table value 1 % of itself below the law
        data = _gidl(data, quantity, lambda block: int(numpy.argmax(block)),
                     lambda law_value: law_value / (1 + gidl.RELATIVE_BOUND * factor))
        assert data.slice.max() > 1e-12 or quantity == "igidl"
    else:
        # a point where the law gives 0, and a table value at the floor
        data = _gidl(data, quantity, lambda block: int(numpy.argmin(block)),
                     lambda law_value: law_value + gidl.ABSOLUTE_BOUND * factor)
    verdicts = fit.gidl_verdicts(fitted, data)
    at = [verdict for verdict in verdicts if verdict.temperature == 125.0][0]
    assert at.passed is not past
    assert at.quantity == quantity and at.part == "gidl"
    assert all(verdict.passed for verdict in verdicts if verdict.temperature != 125.0)


# fit

def test_an_exact_table_is_fitted_and_passes_the_gate(fitted):
    choice, fits, count = fitted["exact"]
    assert count == 12
    assert choice.fits["classical"].rms_log < 1e-3
    data = _table()
    verdicts = fit.channel_verdicts(data, fit.predict(data, fits))
    assert len(verdicts) == 4 and all(verdict.passed for verdict in verdicts)
    assert max(verdict.ratio for verdict in verdicts) < 0.1


def test_the_fit_reads_no_validation_temperature(fitted):
    for name in ("moved", "fit set"):
        choice, fits, count = fitted[name]
        assert fits[0].values == fitted["exact"][1][0].values, name
        assert fits[0].temperatures == (-55.0, 0.0, 50.0, 100.0, 175.0)


def test_the_form_choice_uses_only_fit_temperatures(fitted):
    exact = fitted["exact"][0]
    for form in ("classical", "coupling"):
        assert list(exact.scores[form]) == [-55.0, 0.0, 50.0, 100.0, 175.0]
    for name in ("moved", "fit set"):
        assert fitted[name][0].scores == exact.scores, name
        assert fitted[name][0].form == exact.form
    # coupling replaces classical only where its mean score is lower by the margin
    better = exact.mean("coupling") < (1 - fit.MARGIN) * exact.mean("classical")
    assert exact.form == ("coupling" if better else "classical")


def test_a_fit_that_does_not_converge_is_an_error():
    data = _table().only(FIT)
    at = fit.points(data, 0, fit.fit_gates(data.vgs))
    with pytest.raises(DeviceError, match=r"nfet_01v8 W 0\.42 um, L 0\.15 um: the channel fit of the classical "
                                          r"form \(first stage\) did not converge within 5 evaluations"):
        fit.fit_channel(FLAVOUR, 1, "classical", DEVICE, at, evaluations=5)
    start = {name: value * 1.2 for name, value in TRUE.items()}
    with pytest.raises(DeviceError, match=r"nfet_01v8 W 0\.42 um, L 0\.15 um: the channel fit of the classical "
                                          r"form did not converge within 5 evaluations"):
        fit.fit_channel(FLAVOUR, 1, "classical", DEVICE, at, evaluations=5, start=start)


def test_a_fit_from_the_fixed_values_moves_the_first_stage_alone_first():
    data = _table().only(FIT)
    at = fit.points(data, 0, fit.fit_gates(data.vgs))
    fixed = fit.fit_channel(FLAVOUR, 1, "classical", DEVICE, at)
    assert fixed.first_stage > 0
    assert fixed.summary()["first_stage_evaluations"] == fixed.first_stage
    warm = fit.fit_channel(FLAVOUR, 1, "classical", DEVICE, at, start=fixed.values)
    assert warm.first_stage == 0
    assert warm.rms_log < 1e-3 and fixed.rms_log < 1e-3


def test_a_table_without_a_gate_above_threshold_that_the_fit_takes_fails(monkeypatch):
    monkeypatch.setattr(fit, "ABOVE_THRESHOLD", (0.8,))
    vgs = numpy.round(numpy.arange(-0.4, 0.6001, 0.05), 9)
    with pytest.raises(DeviceError, match="no Vgs 0.8 V"):
        fit.fit_gates(vgs)
    assert len(fit.fit_gates(numpy.append(vgs, 0.8))) == len(vgs) + 1


def test_residual_of_an_off_and_a_conducting_point_by_hand():
    celsius, vsb, vds = numpy.array([175.0, 125.0, 125.0]), numpy.array([0.0, 0.8, 0.0]), numpy.array([1.8, 0.4, 0.05])
    vgs = numpy.array([0.0, -0.2, 0.3])
    model = fit.current("classical", TRUE, DEVICE, fit.Points(celsius, vsb, vds, vgs, None))
    # an off point above the floor's scale, one under it, and a conducting point
    measured = numpy.array([model[0] / 1.03, model[1] - 1e-13, model[2] * 1.2])
    assert measured[0] > 11.2e-12 > measured[1]
    got = fit.residuals("classical", TRUE, DEVICE, fit.Points(celsius, vsb, vds, vgs, measured))
    assert got[0] == pytest.approx(fit.OFF_WEIGHT * 0.03, rel=1e-9)
    assert got[1] == pytest.approx(fit.OFF_WEIGHT * 1e-13 / (fit.ABSOLUTE_BOUND / fit.RELATIVE_BOUND), rel=1e-9)
    assert got[2] == pytest.approx(-numpy.log(1.2), rel=1e-9)


def test_off_share_is_the_worst_off_point_over_its_bound():
    celsius, vsb, vds = numpy.full(4, 150.0), numpy.zeros(4), numpy.full(4, 1.8)
    vgs = numpy.array([-0.3, -0.1, 0.0, 0.2])
    model = fit.current("classical", TRUE, DEVICE, fit.Points(celsius, vsb, vds, vgs, None))
    for first, second in ((1.5, 2.5), (2.5, 1.5)):
        measured = model.copy()
        measured[1] = model[1] - first * fit.channel_bound(model[1])
        measured[2] = model[2] / (1 + second * fit.RELATIVE_BOUND)
        measured[3] = model[3] * 10      # conducting: not judged
        share = fit.off_share("classical", TRUE, DEVICE, fit.Points(celsius, vsb, vds, vgs, measured))
        expected = max(first * fit.channel_bound(model[1]) / fit.channel_bound(measured[1]),
                       second * fit.RELATIVE_BOUND * measured[2] / fit.channel_bound(measured[2]))
        assert share == pytest.approx(expected, rel=1e-9)


def test_a_form_that_does_not_converge_leaves_the_choice_undecided(monkeypatch):
    real = fit.fit_channel

    def failing(flavour, polarity, form, *args, **kwargs):
        if form == "coupling":
            raise fit.ConvergenceError(f"{flavour} W 0.42 um, L 0.15 um: the coupling form did not converge")
        return real(flavour, polarity, form, *args, **kwargs)

    monkeypatch.setattr(fit, "fit_channel", failing)
    # the classical form alone would be chosen, but a candidate without a score leaves no choice
    assert fit.choose_form(_table(), DEVICE, 0, forms=("classical",)).form == "classical"
    with pytest.raises(fit.ConvergenceError, match=r"the form choice of nfet_01v8 is undecided: nfet_01v8 W 0\.42 "
                                                   r"um, L 0\.15 um: the coupling form did not converge"):
        fit.choose_form(_table(), DEVICE, 0, forms=("classical", "coupling"))
    with pytest.raises(fit.ConvergenceError, match="undecided"):
        fit.fit_flavour(_table(), [DEVICE], forms=("classical", "coupling"))


def test_a_geometry_whose_warm_start_fails_is_fitted_from_the_fixed_values(monkeypatch):
    real = fit.fit_channel
    starts = []

    def warm_fails(flavour, polarity, form, device, at, evaluations=fit.EVALUATIONS, start=None, held=()):
        fixed = start is None or set(start) <= set(fit.PROCESS_PARAMETERS)
        starts.append((device.w, fixed))
        if device.w == 0.5 and not fixed:
            raise fit.ConvergenceError("warm start")
        return real(flavour, polarity, form, device, at, evaluations, start, held)

    monkeypatch.setattr(fit, "fit_channel", warm_fails)
    data = _table()
    two = replace(data, w_um=numpy.array([0.42, 0.5]), l_um=numpy.array([0.15, 0.15]), cell=numpy.array([True, True]),
                  currents=numpy.concatenate([data.currents, data.currents]),
                  slice=numpy.concatenate([data.slice, data.slice]))
    other = replace(DEVICE, w=0.5)
    choice, fits, count = fit.fit_flavour(two, [DEVICE, other], forms=("classical",))
    assert [fit_.device.w for fit_ in fits] == [0.42, 0.5]
    assert starts[-2:] == [(0.5, False), (0.5, True)]
    assert count == 6 + 2


# tables

def test_a_missing_or_garbled_table_fails(kit, tmp_path):
    with pytest.raises(DeviceError, match="device table missing"):
        fit.run(kit, [FLAVOUR], tmp_path)
    (tmp_path / "devices").mkdir()
    (tmp_path / "devices" / f"{FLAVOUR}.npz").write_bytes(b"not a table")
    with pytest.raises(DeviceError, match="cannot be read"):
        fit.run(kit, [FLAVOUR], tmp_path)
    assert not (tmp_path / "fit").exists()


# pending list

def _outcome(flavour, *misses):
    verdicts = [fit.Verdict(flavour, w, l, t, "channel", "id", 0.0, 1.8, 0.0, 1e-11 * (1 + share * 0.05), 1e-11,
                            0.05e-11) for w, l, t, share in misses]
    verdicts.append(fit.Verdict(flavour, 1.0, 1.0, 125.0, "channel", "id", 0.0, 1.8, 0.0, 1e-11, 1e-11, 0.05e-11))
    return fit.Outcome(flavour, "capacitive", 1, 0.0, verdicts, largest=fit.Count(f"{flavour} fit", 10, 3000))


def test_a_miss_just_past_the_bound_does_not_read_as_one_times_it():
    rows = fit.missed_geometries({"nfet_01v8": _outcome("nfet_01v8", (0.42, 0.15, 125.0, 1.001))})
    assert "channel 1.00100 times its bound at 125 C" in rows["own:fit:nfet_01v8:W0.42_L0.15"]


def test_each_missed_geometry_needs_its_row_and_a_row_without_a_miss_must_go():
    outcomes = {"pfet_01v8_hvt": _outcome("pfet_01v8_hvt", (0.64, 0.15, 150.0, 1.3), (0.64, 0.15, 125.0, 1.1))}
    rows = fit.missed_geometries(outcomes)
    assert list(rows) == ["own:fit:pfet_01v8_hvt:W0.64_L0.15"]
    reason = rows["own:fit:pfet_01v8_hvt:W0.64_L0.15"]
    assert reason.index("1.1 times its bound at 125 C") < reason.index("1.3 times its bound at 150 C")
    assert "fitted 10.65 pA, table 10 pA" in reason
    assert fit.check_pending(outcomes, [("own:fit:pfet_01v8_hvt:W0.64_L0.15", reason)]) == []
    missing = fit.check_pending(outcomes, [("own:cell:x", "y")])
    assert len(missing) == 1 and "own:fit:pfet_01v8_hvt:W0.64_L0.15 misses and is not in the pending list" in missing[0]
    stale = fit.check_pending(outcomes, [("own:fit:pfet_01v8_hvt:W0.64_L0.15", reason),
                                         ("own:fit:pfet_01v8_hvt:W1_L1", "old")])
    assert stale == ["own:fit:pfet_01v8_hvt:W1_L1 stands in the pending list but nothing under it misses: "
                     "remove the row"]
    # a row of a flavour that this run did not fit stays
    assert fit.check_pending(outcomes, [("own:fit:pfet_01v8_hvt:W0.64_L0.15", reason),
                                        ("own:fit:nfet_01v8_lvt:W1_L1", "other run")]) == []


def test_a_verdict_just_inside_its_bound_needs_no_row():
    outcomes = {"nfet_01v8": _outcome("nfet_01v8", (0.42, 0.15, 150.0, 1 - 1e-9))}
    assert fit.missed_geometries(outcomes) == {}
    outcomes = {"nfet_01v8": _outcome("nfet_01v8", (0.42, 0.15, 150.0, 1 + 1e-9))}
    assert list(fit.missed_geometries(outcomes)) == ["own:fit:nfet_01v8:W0.42_L0.15"]


def test_the_stage_fails_on_a_garbled_pending_list(tmp_path, monkeypatch, capsys):
    from gileak import cli
    monkeypatch.setattr(fit, "run", lambda kit, flavours, build, cell_dir: {"nfet_01v8": _outcome("nfet_01v8")})
    monkeypatch.setattr(fit, "summary_rst", lambda records, build, label: "summary\n")
    monkeypatch.setattr(fit, "bias_rst", lambda records, build, label: "bias\n")
    garbled = tmp_path / "pending"
    garbled.write_text("no-colon-here\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(garbled)]) == 1
    assert "a row is a key and its reason" in capsys.readouterr().err
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(tmp_path / "absent")]) == 1
    assert "pending list missing" in capsys.readouterr().err
    listed = tmp_path / "listed"
    listed.write_text("own:cell:x  y\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed)]) == 0
    assert (tmp_path / "report" / "fit_summary.rst").read_text() == "summary\n"
    listed.write_text("own:fit:nfet_01v8:W1_L1  old\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed)]) == 1
    assert "own:fit:nfet_01v8:W1_L1 stands in the pending list but nothing under it misses" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [(b"own:a  one\nown:a  two\n", "own:a stands twice"),
                                        (b"own:a  caf\xe9\n", "pending:1: not UTF-8 text")],
                         ids=["repeated", "not utf-8"])
def test_the_pending_list_is_read_before_any_fit(tmp_path, monkeypatch, capsys, text, says):
    from gileak import cli
    called = []
    monkeypatch.setattr(fit, "run", lambda *args, **kwargs: called.append(args) or {})
    listed = tmp_path / "pending"
    listed.write_bytes(text)
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed)]) == 1
    assert says in capsys.readouterr().err
    assert called == []


def test_a_disagreeing_pending_list_leaves_the_outputs_unwritten(tmp_path, monkeypatch, capsys):
    from gileak import cli
    written = tmp_path / "fit" / "nfet_01v8.json"
    outcome = _outcome("nfet_01v8", (0.42, 0.15, 150.0, 1.5))
    outcome.outputs = [lambda: written.parent.mkdir(parents=True, exist_ok=True) or written.write_text("{}")
                       or written]
    monkeypatch.setattr(fit, "run", lambda kit, flavours, build, cell_dir: {"nfet_01v8": outcome})
    monkeypatch.setattr(fit, "summary_rst", lambda records, build, label: "summary\n")
    monkeypatch.setattr(fit, "bias_rst", lambda records, build, label: "bias\n")
    listed = tmp_path / "pending"
    listed.write_text("own:cell:x  y\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed)]) == 1
    assert "nothing was written" in capsys.readouterr().err
    assert not written.exists() and not (tmp_path / "report" / "fit_summary.rst").exists()
    listed.write_text("own:fit:nfet_01v8:W0.42_L0.15  misses\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed)]) == 0
    assert written.read_text() == "{}"


def test_a_partial_fit_keeps_the_other_flavours_in_the_summary(tmp_path, monkeypatch):
    from gileak import cli
    outcome = _outcome("nfet_01v8")
    outcome.record = {"flavour": "nfet_01v8"}
    monkeypatch.setattr(fit, "run", lambda kit, flavours, build, cell_dir: {"nfet_01v8": outcome})
    monkeypatch.setattr(fit, "read_confirmed", lambda kit, flavour, build, cell_dir: {"flavour": flavour})
    summarised = []
    monkeypatch.setattr(fit, "summary_rst", lambda records, build, label: summarised.append(records) or "s\n")
    monkeypatch.setattr(fit, "bias_rst", lambda records, build, label: "bias\n")
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "pfet_01v8_hvt.json").write_text("{}")
    listed = tmp_path / "pending"
    listed.write_text("own:cell:x  y\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed), "--flavour", "nfet_01v8"]) == 0
    assert summarised == [[{"flavour": "nfet_01v8"}, {"flavour": "pfet_01v8_hvt"}]]


def test_a_partial_fit_on_a_record_without_bias_rows_writes_nothing(tmp_path, monkeypatch, capsys):
    from gileak import cli
    outcome = _outcome("nfet_01v8")
    written = tmp_path / "fit" / "nfet_01v8.json"
    outcome.outputs = [lambda: written.write_text("new") or written]
    outcome.record = {"flavour": "nfet_01v8", "bias": [], "validation": [], "geometries": [],
                      "gidl": {"absent": True}, "form": "classical"}
    monkeypatch.setattr(fit, "run", lambda kit, flavours, build, cell_dir: {"nfet_01v8": outcome})
    monkeypatch.setattr(fit, "read_confirmed", lambda kit, flavour, build, cell_dir: {
        "flavour": flavour, "validation": [], "geometries": [], "gidl": {"absent": False}, "form": "classical"})
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "pfet_01v8_hvt.json").write_text("{}")
    written.write_text("old")
    listed = tmp_path / "pending"
    listed.write_text("own:cell:x  y\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed), "--flavour", "nfet_01v8"]) == 1
    assert "fit record of pfet_01v8_hvt holds no bias rows: run gileak fit --flavour pfet_01v8_hvt again" in \
        capsys.readouterr().err
    assert written.read_text() == "old"
    assert not (tmp_path / "report").exists()


def test_a_partial_fit_beside_a_record_of_another_table_writes_nothing(tmp_path, monkeypatch, capsys):
    from gileak import cli
    from gileak.devices import sweep
    data = _table()
    (tmp_path / "fit").mkdir()
    record = {"flavour": "nfet_01v8", "table_sha256": table.digest(data)}
    (tmp_path / "fit" / "nfet_01v8.json").write_text(json.dumps(record))
    monkeypatch.setattr(sweep, "confirm", lambda kit, flavour, build, cell_dir: replace(data, currents=data.currents * 2))
    called = []
    monkeypatch.setattr(fit, "run", lambda *args, **kwargs: called.append(args) or {})
    listed = tmp_path / "pending"
    listed.write_text("own:cell:x  y\n")
    assert cli.main(["fit", "--build", str(tmp_path), "--pending", str(listed), "--flavour", "pfet_01v8"]) == 1
    assert "was fitted to other contents of the nfet_01v8 device table" in capsys.readouterr().err
    assert called == []
    monkeypatch.setattr(sweep, "confirm", lambda kit, flavour, build, cell_dir: data)
    assert fit.read_confirmed(None, "nfet_01v8", tmp_path, None) == record


@pytest.mark.parametrize("stage", ["sweep", "fit", "stability"])
@pytest.mark.parametrize("option", [["--cell", "dfrtp_1"], ["--corner", "tt_025C_1v80"]])
def test_the_device_stages_refuse_a_cell_or_corner(stage, option, tmp_path):
    from gileak import cli
    with pytest.raises(SystemExit) as stop:
        cli.main([stage, "--build", str(tmp_path), *option])
    assert stop.value.code == 2


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(DeviceError, match="fit record missing: .*nfet_01v8.json"):
        fit.read_record(tmp_path, "nfet_01v8")
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "nfet_01v8.json").write_text("{not json")
    with pytest.raises(DeviceError, match="fit record .*nfet_01v8.json cannot be read"):
        fit.read_record(tmp_path, "nfet_01v8")


# form choice margin

@pytest.mark.parametrize("earlier, later", [(1.0, 0.5), (0.5, 1.0)])
def test_the_lower_score_wins_only_past_the_margin_in_both_orders(earlier, later):
    means = {"classical": earlier, "capacitive": later}
    assert fit.pick(means) == ("capacitive" if later < (1 - fit.MARGIN) * earlier else "classical")


@pytest.mark.parametrize("past, chosen", [(1 - 1e-9, "capacitive"), (1 + 1e-9, "classical")])
def test_a_later_form_just_past_the_margin_replaces_an_earlier_one(past, chosen):
    assert fit.pick({"classical": 2.0, "capacitive": 2.0 * (1 - fit.MARGIN) * past}) == chosen


def test_the_pick_of_three_forms_follows_the_order():
    means = {"classical": 1.0, "coupling": 0.95, "capacitive": 0.91}
    assert fit.pick(means) == "classical"
    means["capacitive"] = 0.89
    assert fit.pick(means) == "capacitive"
    means["coupling"] = 0.5
    assert fit.pick(means) == "coupling"
    assert fit.pick({"classical": float("inf"), "coupling": 3.0}) == "coupling"
    assert fit.pick({"classical": float("nan")}) is None
    assert fit.pick({}) is None


def test_the_process_parameters_are_held_at_their_start_for_the_other_geometries():
    start = dict(TRUE, fudge=0.3, fudge_slope=0.1)
    held = fit.parameters("capacitive", DEVICE, 1, start, fit.PROCESS_PARAMETERS)
    assert (held["fudge"].value, held["fudge"].vary) == (0.3, False)
    assert (held["fudge_slope"].value, held["fudge_slope"].vary) == (0.1, False)
    assert held["vfb"].vary and held["vfb"].value == TRUE["vfb"]
    free = fit.parameters("capacitive", DEVICE, 1, start)
    assert free["fudge"].vary and free["fudge_slope"].vary
    # from the fixed starting values nothing is held
    assert fit.parameters("capacitive", DEVICE, 1, None, fit.PROCESS_PARAMETERS)["fudge"].vary


def test_the_body_coupling_is_fitted_only_where_cdscb_raises_the_slope_with_vsb(kit):
    from gileak.devices import table
    lvt = fit.devices(gidl.read(kit, "nfet_01v8_lvt"), table.read(SAMPLES / "nfet_01v8.npz"))[0]
    assert lvt.body_coupling
    assert fit.parameters("classical", lvt, 1)["coupling_body"].vary
    nfet = fit.devices(gidl.read(kit, "nfet_01v8"), table.read(SAMPLES / "nfet_01v8.npz"))[0]
    assert not nfet.body_coupling
    # pfet_01v8's cdscb is positive, so its term falls with Vsb as the body terms do
    assert not fit.devices(gidl.read(kit, "pfet_01v8"), table.read(SAMPLES / "pfet_01v8.npz"))[0].body_coupling
    held = fit.parameters("classical", nfet, 1, dict(TRUE, coupling_body=0.3, coupling_depth=0.2))
    for name in ("coupling_body", "coupling_depth"):
        assert (held[name].vary, held[name].value) == (False, 0.0)
    # every flavour fits the drain coupling
    assert (held["coupling_drain"].vary, held["coupling_drain"].value) == (True, TRUE["coupling_drain"])


# fit headroom

def test_a_fit_past_half_its_limit_is_an_error_and_the_largest_count_is_named():
    # exactly half passes; the largest share is named whatever the order
    found = [fit.Count("a", 1500, 3000), fit.Count("b", 990, 2000), fit.Count("c", 1499, 3000)]
    assert fit.check_headroom(found).label == "a"
    assert fit.check_headroom(list(reversed(found))).label == "a"
    assert fit.check_headroom(found[1:]).label == "c"
    assert fit.check_headroom(list(reversed(found[1:]))).label == "c"
    found.append(fit.Count("d", 1501, 3000))
    with pytest.raises(DeviceError, match=r"1 fit converged only past 50% of the limit.*1501 of 3000 evaluations, d"):
        fit.check_headroom(found)
    with pytest.raises(DeviceError, match="no fit to count"):
        fit.check_headroom([])


# a committed table, refitted as it is and moved by one part in a million

SAMPLES = Path(__file__).parent / "cases" / "devices"
SAMPLED = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


def _refit(kit, data):
    cards = gidl.read(kit, data.flavour)
    devices = fit.devices(cards, data)
    choice, fits, count = fit.fit_flavour(data, devices)
    gidl_fit = gidl.fit(data, cards)
    verdicts = fit.channel_verdicts(data, fit.predict(data, fits)) + fit.gidl_verdicts(gidl_fit, data)
    return choice, verdicts, fit.counts(data.flavour, choice, fits, gidl_fit)


@pytest.fixture(scope="module")
def refitted(kit):
    random = numpy.random.default_rng(20261220)
    found = {}
    for flavour in SAMPLED:
        data = table.read(SAMPLES / f"{flavour}.npz")
        moved = replace(data, currents=data.currents * (1 + 1e-6 * random.uniform(-1, 1, data.currents.shape)),
                        slice=data.slice * (1 + 1e-6 * random.uniform(-1, 1, data.slice.shape)))
        found[flavour] = {}
        for which, refitted_table in (("committed", data), ("moved", moved)):
            try:
                found[flavour][which] = (refitted_table, *_refit(kit, refitted_table))
            except fit.ConvergenceError as problem:
                # an undecided form choice fails the tests of this sample, not the whole module
                found[flavour][which] = problem
    return found


# A listed miss (own:test:fit-sample-nfet_01v8 in signoff/pending): on nfet_01v8's trimmed table one fold
# of the improved form ends near its limit, on the committed table or the moved one depending on the processor.
SAMPLE_MISSES = {("nfet_01v8", "committed"): "a fold of nfet_01v8's improved form ends past half its limit",
                 ("nfet_01v8", "moved"): "a fold of nfet_01v8's improved form does not converge within its limit"}


def _sample(refitted, flavour, which):
    found = refitted[flavour][which]
    if isinstance(found, Exception):
        pytest.fail(f"the {which} {flavour} sample was not fitted: {found}")
    return found


@pytest.mark.parametrize("flavour", SAMPLED)
def test_one_part_in_a_million_moves_neither_the_form_nor_a_verdict(refitted, flavour, request):
    if (flavour, "moved") in SAMPLE_MISSES:
        request.applymarker(pytest.mark.xfail(reason=SAMPLE_MISSES[flavour, "moved"], strict=False))
    data, choice, verdicts, found = _sample(refitted, flavour, "committed")
    moved, other, other_verdicts, other_found = _sample(refitted, flavour, "moved")
    assert other.form == choice.form
    assert [(v.temperature, v.part, v.passed) for v in other_verdicts] == \
        [(v.temperature, v.part, v.passed) for v in verdicts]
    # the scores move far less than the margin would absorb
    for form in choice.scores:
        assert abs(other.mean(form) / choice.mean(form) - 1) < fit.MARGIN / 10, form


@pytest.mark.parametrize("flavour", SAMPLED)
@pytest.mark.parametrize("which", ["committed", "moved"])
def test_every_fit_of_a_sample_finishes_within_half_its_limit(refitted, flavour, which, request):
    if (flavour, which) in SAMPLE_MISSES:
        request.applymarker(pytest.mark.xfail(reason=SAMPLE_MISSES[flavour, which], strict=False))
    found = _sample(refitted, flavour, which)[3]
    largest = fit.check_headroom(found)
    assert largest.used <= fit.HEADROOM * largest.limit
    assert len(found) >= 4 * 6


@pytest.mark.parametrize("flavour", SAMPLED)
def test_a_score_change_just_past_the_margin_still_moves_the_choice(refitted, flavour):
    choice = _sample(refitted, flavour, "committed")[1]
    means = {form: choice.mean(form) for form in choice.scores}
    assert fit.pick(means) == choice.form
    # the best rival of the chosen form, and the score it would need to take its place
    rivals = [form for form in means if form != choice.form]
    rival = min(rivals, key=lambda form: means[form])
    if thesis.FORMS.index(rival) > thesis.FORMS.index(choice.form):
        edge = (1 - fit.MARGIN) * means[choice.form] / means[rival]
        scaled = rival
    else:
        edge = means[rival] * (1 - fit.MARGIN) / means[choice.form]
        scaled = choice.form
    for past, expected in ((1 - 1e-3, rival), (1 + 1e-3, choice.form)):
        factor = edge * past if scaled == rival else edge / past
        moved = dict(means, **{scaled: means[scaled] * factor})
        assert fit.pick({form: moved[form] for form in (rival, choice.form)},
                        [form for form in thesis.FORMS if form in (rival, choice.form)]) == expected


# bias of the off current

@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_the_bias_is_the_signed_off_current_error_of_each_drawn_geometry(scale):
    data = _table()
    fitted = _measured(data) * scale
    rows = fit.bias(data, fitted)
    assert [row["temperature_c"] for row in rows] == [-40.0, 25.0, 125.0, 150.0]
    for row in rows:
        place = _place(data, 0.0, 1.8, 0.0, row["temperature_c"])
        assert row["table_A"] == _measured(data)[place]
        assert row["error_pct"] == pytest.approx(100 * (scale - 1), rel=1e-9)
    assert fit.bias(replace(data, cell=numpy.array([False])), fitted) == []


def test_the_bias_table_needs_its_rows():
    record = {"flavour": "nfet_01v8", "bias": [{"w_um": 0.42, "l_um": 0.15, "temperature_c": 25.0,
                                                "error_pct": 5.5}]}
    text = fit.bias_rst([record], "build", "label")
    assert "nfet_01v8  0.42    0.15    +5.50" in text
    with pytest.raises(DeviceError, match="holds no bias rows: run gileak fit --flavour nfet_01v8 again"):
        fit.bias_rst([{"flavour": "nfet_01v8"}], "build", "label")


# counts and the order of the geometries

def _law(w, l, edge):
    return gidl.Law("pfet_01v8_hvt", w, l, edge, edge, 37, 10, (), 0.1)


def test_an_absent_gidl_law_gives_no_count():
    data = _table()
    choice = fit.Choice(DEVICE, "classical", {}, {}, 0)
    present = gidl.Fit("pfet_01v8_hvt", False, (_law(0.42, 0.15, EDGE), _law(1.0, 0.15, None)))
    labels = [count.label for count in fit.counts("pfet_01v8_hvt", choice, [], present)]
    assert labels == ["pfet_01v8_hvt W 0.42 um, L 0.15 um, GIDL law"]
    absent = gidl.Fit("nfet_01v8", True, (_law(0.42, 0.15, None),))
    assert fit.counts("nfet_01v8", choice, [], absent) == []
    assert data.flavour == "nfet_01v8"


def test_the_distance_is_zero_to_itself_the_same_both_ways_and_length_first():
    short, long_, wide = DEVICE, replace(DEVICE, l=0.5), replace(DEVICE, w=1.0)
    assert fit._distance(short, short) == (0.0, 0.0)
    assert fit._distance(short, long_) == fit._distance(long_, short)
    assert fit._distance(short, wide) == fit._distance(wide, short)
    assert fit._distance(short, long_) == pytest.approx((numpy.log10(0.5 / 0.15), 0.0), rel=1e-12)
    # a length step weighs before any width step
    assert fit._distance(short, wide) < fit._distance(short, replace(DEVICE, l=0.18))


def test_each_geometry_starts_from_the_nearest_one_fitted_before_it(monkeypatch):
    places = [(0.42, 0.15), (1.0, 0.5), (0.42, 0.5), (1.0, 0.15)]
    devices = [replace(DEVICE, w=w, l=l) for w, l in places]
    data = _table()
    table_ = replace(data, w_um=numpy.array([w for w, l in places]), l_um=numpy.array([l for w, l in places]),
                     cell=numpy.array([True] * 4), currents=numpy.concatenate([data.currents] * 4),
                     slice=numpy.concatenate([data.slice] * 4))

    def tagged(device, start=None):
        return fit.ChannelFit("nfet_01v8", device, "classical", {"fudge": 1.0, "tag": (device.w, device.l),
                                                                  "from": None if start is None else start["tag"]},
                              1, 1, (), 0.0, 0.0)

    monkeypatch.setattr(fit, "choose_form", lambda data, device, index, forms, evaluations: fit.Choice(
        device, "classical", {"classical": tagged(device)}, {"classical": {0.0: 0.1}}, 1))
    monkeypatch.setattr(fit, "fit_channel", lambda flavour, polarity, form, device, at, evaluations, start, held:
                        tagged(device, start))
    choice, fits, count = fit.fit_flavour(table_, devices, forms=("classical",))
    started = {fit_.values["tag"]: fit_.values["from"] for fit_ in fits}
    # W 1 um, L 0.15 um is a width step from the cells' geometry, W 0.42 um, L 0.5 um a length step, and
    # W 1 um, L 0.5 um is a width step from the latter
    assert started == {(0.42, 0.15): None, (1.0, 0.15): (0.42, 0.15), (0.42, 0.5): (0.42, 0.15),
                       (1.0, 0.5): (0.42, 0.5)}
