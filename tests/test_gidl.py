"""GIDL, GISL and junction parts: the card's law, the fitted edge law and its gate."""

import math
from dataclasses import replace

import numpy
import pytest

from gileak.devices import DeviceError, gidl, model_name, sweep, table
from gileak.devices.table import FIT, QUANTITIES, VALIDATION, DeviceTable

HVT = "pfet_01v8_hvt"
EDGE = gidl.Edge(agidl=3.658e-9, bgidl=1e9, cgidl=300, egidl=0.1, toxe=4.23e-9, width=0.42e-6)


@pytest.fixture(scope="module")
def hvt(kit):
    return gidl.read(kit, HVT)


def _table(edge, flavour=HVT):
    """One geometry whose igidl and igisl follow the given law exactly."""
    vgs = numpy.array([-0.4, -0.3, -0.2, -0.1, 0.0, 0.01, 0.5])
    vds = numpy.array([0.01, 0.4, 1.2, 1.8])
    vsb = numpy.array([0.0, 0.4, 1.8])
    off = numpy.array([0.0, 0.9, 1.8])
    temperatures = numpy.array([-55.0, 25.0, 50.0, 150.0])
    currents = numpy.zeros((1, 4, len(vsb), len(vds), len(vgs), len(QUANTITIES)))
    slices = numpy.zeros((1, 4, len(vsb), len(off), len(QUANTITIES)))
    s, d, g = numpy.meshgrid(vsb, vds, vgs, indexing="ij")
    currents[..., QUANTITIES.index("igidl")] = edge.drain(g, d, s)
    currents[..., QUANTITIES.index("igisl")] = edge.source(g, d, s)
    s, o = numpy.meshgrid(vsb, off, indexing="ij")
    slices[..., QUANTITIES.index("igidl")] = edge.drain(-o, 0, s)
    slices[..., QUANTITIES.index("igisl")] = edge.source(-o, 0, s)
    return DeviceTable(flavour=flavour, model=model_name(flavour), polarity=-1, w_um=numpy.array([0.42]),
                       l_um=numpy.array([0.15]), cell=numpy.array([True]), temperature_c=temperatures,
                       temperature_set=numpy.array([FIT, VALIDATION, FIT, VALIDATION]),
                       extrapolated=temperatures > 125, vsb=vsb, vds=vds, vgs=vgs, off_gate=off,
                       currents=currents, slice=slices, ngspice="ngspice-45", gmin=1e-18, abstol=1e-18)


def _exact_fit(flavour=HVT):
    law = gidl.Law(flavour, 0.42, 0.15, EDGE, EDGE, 0, 0, (), 0.0)
    return gidl.Fit(flavour, False, (law,))


# model cards

def test_agidl_from_its_size_terms_per_metre(hvt):
    raw = {name: hvt.raw(0.42, 0.15, name) for name in ("agidl", "lagidl", "wagidl", "pagidl", "lint", "wint")}
    assert hvt.raw(0.42, 0.15, "binunit") == 2
    leff, weff = 0.15e-6 - 2 * raw["lint"], 0.42e-6 - 2 * raw["wint"]
    per_metre = raw["agidl"] + raw["lagidl"] / leff + raw["wagidl"] / weff + raw["pagidl"] / (leff * weff)
    per_micron = (raw["agidl"] + raw["lagidl"] * 1e-6 / leff + raw["wagidl"] * 1e-6 / weff
                  + raw["pagidl"] * 1e-12 / (leff * weff))
    card = hvt.at(0.42, 0.15)
    assert card.edge.agidl == pytest.approx(per_metre, rel=1e-12, abs=0)
    assert card.edge.agidl == pytest.approx(3.658e-9, rel=1e-3, abs=0)
    assert per_micron / per_metre > 2.5


def test_gidl_at_one_point_against_the_formula_written_out(hvt):
    card = hvt.at(0.42, 0.15)
    edge = card.edge

    def formula(width, gate=1.8, bulk=1.8):
        field = (gate - edge.egidl) / (3 * edge.toxe)
        return edge.agidl * width * field * math.exp(-edge.bgidl / field) * bulk ** 3 / (edge.cgidl + bulk ** 3)

    assert float(edge.drain(0.0, 1.8, 0.0)) == pytest.approx(formula(0.42e-6), rel=1e-12, abs=0)
    assert formula(0.42e-6) == pytest.approx(2.2486e-12, rel=1e-4, abs=0)
    assert formula(card.weff) / formula(0.42e-6) == pytest.approx(0.955, abs=0.002)
    assert float(edge.drain(-0.3, 0.4, 1.2)) == pytest.approx(formula(0.42e-6, 0.7, 1.6), rel=1e-12, abs=0)
    assert float(edge.source(-1.0, 0.4, 1.2)) == pytest.approx(formula(0.42e-6, 1.0, 1.2), rel=1e-12, abs=0)
    assert float(edge.source(-1.8, 0.0, 0.0)) == 0
    assert float(edge.drain(0.0, 0.4, -1.0)) == 0

    # past an exponent of 100 the code keeps the field and replaces the exponential by a constant
    field = (0.15 - edge.egidl) / (3 * edge.toxe)
    assert edge.bgidl / field > 100
    floor = edge.agidl * 0.42e-6 * field * 3.720075976e-44 * 1.8 ** 3 / (edge.cgidl + 1.8 ** 3)
    assert float(edge.drain(-0.15, 0.0, 1.8)) == pytest.approx(floor, rel=1e-12, abs=0)


def test_nfet_flavours_report_gidl_absent(kit):
    for flavour, w in (("nfet_01v8", 0.42), ("nfet_01v8_lvt", 0.42), ("special_nfet_01v8", 0.36)):
        cards = gidl.read(kit, flavour)
        assert cards.absent and cards.at(w, 0.15).edge is None, flavour
    assert not gidl.read(kit, "pfet_01v8").absent


def test_library_expressions():
    scope = gidl.Scope({"switch": "0", "polycd": "{0.0+1*0.0} + 1*switch*AGAUSS(0,1.5e-09,1)", "w": "1.0u",
                        "random": "agauss(0, 1e-9, 1)"})
    assert scope.fixed("{2*w}", "x") == pytest.approx(2e-6, rel=1e-12, abs=0)
    assert scope.fixed("polycd", "lint") == 0
    with pytest.raises(DeviceError, match="depends on a Monte Carlo term"):
        scope.fixed("random", "wint")
    with pytest.raises(DeviceError, match="parameter sw_missing is not defined"):
        scope.fixed("2*sw_missing", "toxe")


# junction

def test_junction_forward_knee_against_the_diode_formula(hvt):
    card = hvt.at(0.42, 0.15)
    thermal = card.njs * 8.617087e-5 * (25 + 273.15)
    knee = thermal * math.log(card.ijthsfwd / 1e-14 + 1)
    below = float(gidl.junction(card, 0.5, 25, "source"))
    above = float(gidl.junction(card, knee + 0.1, 25, "source"))
    assert below == pytest.approx(1e-14 * (math.exp(0.5 / thermal) - 1), rel=1e-12, abs=0)
    slope = (card.ijthsfwd + 1e-14) / thermal
    assert above == pytest.approx(card.ijthsfwd + slope * 0.1, rel=1e-12, abs=0)
    with pytest.raises(DeviceError, match="neither drain nor source"):
        gidl.junction(card, 0.5, 25, "bulk")
    assert card.tunnelling == 0 and card.diomod == 1
    with pytest.raises(DeviceError, match="trap-assisted tunnelling, which is not modelled"):
        gidl.junction(replace(card, tunnelling=1e-12), -1.8, 25)
    with pytest.raises(DeviceError, match="diomod 2, only diomod 1 is modelled"):
        gidl.junction(replace(card, diomod=2), -1.8, 25)


# against ngspice

SWEPT = sweep.Axes(vds=(0.01, 0.05, 0.4, 1.8), vsb=(0.0, 0.4, 1.8), fit_temperatures=(-55, 50),
                   validation_temperatures=(25, 150), off_gate=(0.0, 1.8, 0.1))


@pytest.fixture(scope="module")
def swept(kit, tmp_path_factory):
    flavours = [HVT, "nfet_01v8"]
    paths = sweep.run(kit, flavours, tmp_path_factory.mktemp("build"), tmp_path_factory.mktemp("run"), SWEPT,
                      {name: [(0.42, 0.15)] for name in flavours}, workers=2)
    return {name: table.read(path) for name, path in paths.items()}


@pytest.mark.sim
def test_card_gidl_against_the_table(swept, hvt):
    data = swept[HVT]
    edge = hvt.at(0.42, 0.15).edge
    assert float(edge.drain(0.0, 1.8, 0.0)) == pytest.approx(data.value(0, 25, 0.0, 1.8, 0.0, "igidl"),
                                                              rel=1e-6, abs=0)
    s, d, g = numpy.meshgrid(data.vsb, data.vds, data.vgs[data.vgs <= 0], indexing="ij")
    main = data.currents[0][:, :, :, data.vgs <= 0, data.quantity("igidl")]
    assert numpy.max(numpy.abs(edge.drain(g, d, s) - main) / gidl.allowed(main)) < 0.01
    # Below 1e-40 A the main array's igisl is left over from source-to-bulk voltages of picovolts.
    s, d, g = numpy.meshgrid(data.vsb, data.vds, data.vgs, indexing="ij")
    main = data.currents[0][..., data.quantity("igisl")]
    judged = numpy.abs(main) > 1e-40
    assert numpy.count_nonzero(judged) > 100
    law = numpy.broadcast_to(edge.source(g, d, s), main.shape)
    assert numpy.max(numpy.abs(law - main)[judged] / main[judged]) < 1e-6
    s, o = numpy.meshgrid(data.vsb, data.off_gate, indexing="ij")
    edges = data.slice[0][..., data.quantity("igisl")]
    assert numpy.max(edges) > 1e-12
    assert numpy.max(numpy.abs(edge.source(-o, 0.0, s) - edges) / gidl.allowed(edges)) < 0.01


@pytest.mark.sim
def test_junction_floor_against_the_table(swept, hvt):
    data = swept[HVT]
    card = hvt.at(0.42, 0.15)
    for temperature, vds in ((25, 1.8), (-55, 0.01)):
        thermal = card.njd * 8.617087e-5 * (temperature + 273.15)
        expected = -1e-14 * (1 - math.exp(-vds / thermal)) - data.gmin * vds
        measured = data.value(0, temperature, 0.0, vds, 0.0, "ibd")
        law = float(gidl.junction(card, -vds, temperature, gmin=data.gmin))
        assert law == pytest.approx(expected, rel=1e-12, abs=0)
        assert measured == pytest.approx(expected, rel=1e-6, abs=0)
    assert data.value(0, 25, 0.0, 1.8, 0.0, "ibd") == pytest.approx(-1.00018e-14, rel=1e-6, abs=0)


@pytest.mark.sim
def test_fit_and_gate_of_the_swept_tables(swept, kit, hvt):
    fitted = gidl.fit(swept[HVT], hvt)
    assert not fitted.absent and len(fitted.laws) == 1
    verdicts = gidl.gate(fitted, swept[HVT])
    assert [v.temperature for v in verdicts] == [25, 150]
    assert all(v.passed for v in verdicts), [v.describe() for v in verdicts]

    nfet = gidl.fit(swept["nfet_01v8"], gidl.read(kit, "nfet_01v8"))
    assert nfet.absent and nfet.laws == ()
    assert all(v.passed for v in gidl.gate(nfet, swept["nfet_01v8"]))


# fit

def test_fit_follows_the_table(hvt):
    card = hvt.at(0.42, 0.15)
    moved = replace(card.edge, agidl=card.edge.agidl * 1.3, bgidl=card.edge.bgidl * 1.05,
                    cgidl=card.edge.cgidl * 0.9, egidl=card.edge.egidl + 0.03)
    fitted = gidl.fit(_table(moved), hvt)
    law = fitted.law(0.42, 0.15)
    for name in ("agidl", "bgidl", "cgidl", "egidl"):
        assert getattr(law.edge, name) == pytest.approx(getattr(moved, name), rel=1e-6, abs=0), name
    assert law.temperatures == (-55.0, 50.0) and law.start == card.edge
    with pytest.raises(DeviceError, match="no GIDL law for W 1 um"):
        fitted.law(1.0, 0.15)


def test_fit_reads_no_validation_temperature(hvt):
    card = hvt.at(0.42, 0.15)
    data = _table(replace(card.edge, agidl=card.edge.agidl * 1.2))
    scaled = replace(data, currents=data.currents.copy())
    scaled.currents[:, data.temperature_set == VALIDATION] *= 3
    laws = [gidl.fit(version, hvt).laws[0] for version in (data, data.only(FIT), scaled)]
    laws += [gidl.fit_geometry(version, card) for version in (data, scaled)]
    assert all(law.edge == laws[1].edge and law.evaluations == laws[1].evaluations for law in laws)


def test_fit_that_does_not_converge_is_an_error(hvt):
    data = _table(replace(hvt.at(0.42, 0.15).edge, egidl=0.2))
    with pytest.raises(DeviceError, match="pfet_01v8_hvt W 0.42 um, L 0.15 um: the GIDL fit did not converge "
                                          "within 3 evaluations"):
        gidl.fit(data, hvt, evaluations=3)


def test_card_without_gidl_but_table_with_it_is_an_error(kit):
    cards = gidl.read(kit, "nfet_01v8")
    data = _table(EDGE, "nfet_01v8")
    with pytest.raises(DeviceError, match="nfet_01v8: every card has agidl = 0, but the table's GIDL reaches"):
        gidl.fit(data, cards)

    # GIDL at the validation temperatures alone is the gate's to find, not the fit's
    unseen = replace(data, currents=data.currents.copy(), slice=data.slice.copy())
    unseen.currents[:, data.temperature_set == FIT] = 0
    unseen.slice[:, data.temperature_set == FIT] = 0
    fitted = gidl.fit(unseen, cards)
    assert fitted.absent
    assert not any(v.passed for v in gidl.gate(fitted, unseen))


# gate

# the table value whose error against the law is ratio times 1 % of itself, or ratio times 0.01 pA

def _relative(law, ratio):
    return law / (1 - 0.01 * ratio)


def _floor(law, ratio):
    assert law == 0
    return 1e-14 * ratio


# each place as the array, the index into it and how the table value moves there
PLACES = {
    "igidl past 1 %": ("currents", (0, 3, 0, 3, 4), _relative),
    "igisl past 1 %": ("slice", (0, 3, 2, 2), _relative),
    "igidl past the floor": ("currents", (0, 3, 0, 0, 4), _floor),
    "igisl past the floor": ("slice", (0, 3, 2, 0), _floor),
}


def _moved(data, array, index, value):
    moved = replace(data, currents=data.currents.copy(), slice=data.slice.copy())
    quantity = QUANTITIES.index("igidl" if array == "currents" else "igisl")
    getattr(moved, array)[index + (quantity,)] = value
    return moved


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("ratio, passed", [(1.0001, False), (0.9999, True)])
def test_gate_bounds(place, ratio, passed):
    array, index, move = PLACES[place]
    data = _table(EDGE)
    law = getattr(data, array)[index + (QUANTITIES.index("igidl" if array == "currents" else "igisl"),)]
    verdicts = gidl.gate(_exact_fit(), _moved(data, array, index, move(law, ratio)))
    assert [v.temperature for v in verdicts] == [25, 150]
    assert verdicts[0].passed
    assert verdicts[1].passed is passed
    assert verdicts[1].worst.ratio == pytest.approx(ratio, rel=1e-9, abs=0)


def test_point_outside_the_off_region_is_not_judged():
    data = _table(EDGE)
    for gate in (5, 6):
        verdicts = gidl.gate(_exact_fit(), _moved(data, "currents", (0, 3, 0, 3, gate), 1e-9))
        assert all(v.passed for v in verdicts), data.vgs[gate]
    at_fit_temperature = _moved(data, "currents", (0, 2, 0, 3, 4), 1e-9)
    assert all(v.passed for v in gidl.gate(_exact_fit(), at_fit_temperature))
    inside = gidl.gate(_exact_fit(), _moved(data, "currents", (0, 3, 0, 3, 0), 1e-9))
    assert not inside[1].passed and inside[1].worst.vgs == -0.4


@pytest.mark.parametrize("larger", ["first", "second"])
def test_gate_picks_the_larger_error_in_both_orders(larger):
    data = _table(EDGE)
    first, second = (3.0, 2.0) if larger == "first" else (2.0, 3.0)
    moved = _moved(data, "currents", (0, 1, 0, 0, 4), _floor(0.0, first))
    moved = _moved(moved, "currents", (0, 1, 2, 0, 2), _floor(0.0, second))
    drain = gidl.gate(_exact_fit(), moved)[0].drain
    assert drain.ratio == pytest.approx(3.0, rel=1e-9, abs=0)
    assert (drain.vsb, drain.vgs) == ((0.0, 0.0) if larger == "first" else (1.8, -0.2))

    edges = _moved(data, "currents", (0, 1, 0, 0, 4), _floor(0.0, first))
    edges = _moved(edges, "slice", (0, 1, 2, 0), _floor(0.0, second))
    verdict = gidl.gate(_exact_fit(), edges)[0]
    assert verdict.worst.ratio == pytest.approx(3.0, rel=1e-9, abs=0)
    assert verdict.worst.quantity == ("igidl" if larger == "first" else "igisl")


# inputs

def test_missing_table(kit, tmp_path):
    with pytest.raises(DeviceError, match="device table missing"):
        gidl.validate(kit, tmp_path / "pfet_01v8_hvt.npz")


def test_garbled_table(kit, tmp_path):
    path = tmp_path / "pfet_01v8_hvt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(DeviceError, match="cannot be read"):
        gidl.validate(kit, path)


def test_table_without_igidl(kit, tmp_path):
    data = _table(EDGE)
    keep = [QUANTITIES.index(name) for name in QUANTITIES if name != "igidl"]
    cut = replace(data, quantities=tuple(QUANTITIES[k] for k in keep), currents=data.currents[..., keep],
                  slice=data.slice[..., keep])
    path = table.write(cut, tmp_path / "pfet_01v8_hvt.npz")
    with pytest.raises(DeviceError, match="pfet_01v8_hvt: no quantity igidl"):
        gidl.validate(kit, path)
