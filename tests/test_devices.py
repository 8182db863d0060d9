"""Device sweeps, from the model bins and the table file to the summary figures and the sweeps in ngspice."""

import copy
import subprocess
from pathlib import Path
from dataclasses import replace

import numpy
import pytest

from gileak import cells, spice
from gileak.devices import FLAVOURS, DeviceError, geometry, report, summary, sweep, table
from gileak.kit import Kit, KitError
from gileak.verify import read_raw


@pytest.fixture(scope="module")
def records(kit):
    return geometry.flavours(kit, FLAVOURS)


def _geometries(*pairs):
    return [geometry.Geometry(w, l, cell=False) for w, l in pairs]


# model bins

def test_special_nfet_has_two_bins(records):
    bins = sorted((b.wmin, b.wmax, b.lmin, b.lmax) for b in records["special_nfet_01v8"].bins)
    assert bins == [(0.36, 0.39, 0.15, 0.18), (0.39, 0.42, 0.15, 0.18)]


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.359999, 0.15), (0.36, 0.18), (0.38, 0.149999)],
                         ids=["upper width edge", "below lower width edge", "upper length edge",
                              "below lower length edge"])
def test_geometry_outside_the_bins_is_refused(records, w, l):
    with pytest.raises(DeviceError, match=rf"special_nfet_01v8: W {w:g} um, L {l:g} um lies in no model bin"):
        geometry.check(records["special_nfet_01v8"], _geometries((w, l)))


@pytest.mark.parametrize("w, l", [(0.36, 0.15), (0.39, 0.15), (0.419999, 0.179999)],
                         ids=["lower width edge", "edge between bins", "just inside both upper edges"])
def test_geometry_inside_the_bins_is_kept(records, w, l):
    kept = _geometries((w, l))
    assert geometry.check(records["special_nfet_01v8"], kept) == kept


def test_every_refused_geometry_is_named(records):
    with pytest.raises(DeviceError) as raised:
        geometry.check(records["nfet_01v8"], _geometries((0.42, 0.15), (0.42, 0.1), (0.2, 0.5)))
    assert "W 0.42 um, L 0.1 um" in str(raised.value) and "W 0.2 um, L 0.5 um" in str(raised.value)
    assert "L 0.15 um" not in str(raised.value)


def test_polarity_from_the_cards(records):
    assert {name: record.polarity for name, record in records.items()} == {
        "nfet_01v8": 1, "pfet_01v8": -1, "nfet_01v8_lvt": 1, "pfet_01v8_hvt": -1, "special_nfet_01v8": 1}


def test_plan_keeps_cell_geometries_and_ladder_inside_bins(kit, records):
    special = geometry.plan(kit, records["special_nfet_01v8"])
    assert [(g.w, g.l, g.cell) for g in special] == [(0.36, 0.15, True)]
    hvt = geometry.plan(kit, records["pfet_01v8_hvt"])
    assert sorted((g.w, g.l) for g in hvt if g.cell) == [(0.42, 0.15), (0.64, 0.15), (0.75, 0.15),
                                                          (0.84, 0.15), (1.0, 0.15)]
    assert len(hvt) == 13
    pfet = geometry.plan(kit, records["pfet_01v8"])
    assert not any(g.cell for g in pfet) and len(pfet) == 10


def test_requested_geometry_checked_before_any_run(kit, tmp_path):
    with pytest.raises(DeviceError, match="special_nfet_01v8: W 0.42 um, L 0.15 um lies in no model bin"):
        sweep.run(kit, ["special_nfet_01v8"], tmp_path / "build", tmp_path / "run",
                  geometries={"special_nfet_01v8": [(0.42, 0.15)]})
    assert not (tmp_path / "run").exists() and not (tmp_path / "build").exists()


def test_unknown_flavour(kit):
    with pytest.raises(DeviceError, match=r"the kit's models have no device flavour nfet_03v3 \(no subcircuit "):
        geometry.flavours(kit, ["nfet_03v3"])


def test_wrong_kit_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_model_file(kit, tmp_path):
    other = copy.copy(kit)
    other.models = tmp_path / "sky130.lib.spice"
    with pytest.raises(DeviceError, match=f"model file missing: {tmp_path}"):
        geometry.flavours(other, ["nfet_01v8"])


def test_missing_included_model_file(kit, tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text('* models\n.lib tt\n.include "fets.spice"\n.endl tt\n')
    other = copy.copy(kit)
    other.models = library
    with pytest.raises(DeviceError, match="included model file missing: .*fets.spice"):
        geometry.flavours(other, ["nfet_01v8"])


def test_missing_section(kit, tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text("* models\n.lib ff\n.endl ff\n")
    other = copy.copy(kit)
    other.models = library
    with pytest.raises(DeviceError, match="no section 'tt'"):
        geometry.flavours(other, ["nfet_01v8"])


def _small_library(folder, card):
    (folder / "fets.spice").write_text(
        "* fets\n.subckt sky130_fd_pr__nfet_01v8 d g s b\n"
        "msky130_fd_pr__nfet_01v8 d g s b nmodel l=1 w=1\n.ends\n" + card)
    library = folder / "models.lib.spice"
    library.write_text('* models\n.lib ff\n.include "missing.spice"\n.endl ff\n'
                       '.lib tt\n.include "fets.spice"\n.endl tt\n')
    return library


def test_small_library_bins(kit, tmp_path):
    other = copy.copy(kit)
    other.models = _small_library(tmp_path, ".model nmodel.0 nmos\n+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7\n"
                                             "+ rdswmin = 0 wmax = 1e-5\n.model other.0 pmos lmin = 0\n")
    record = geometry.flavours(other, ["nfet_01v8"])["nfet_01v8"]
    assert record.polarity == 1 and len(record.bins) == 1
    assert geometry.inside(record, 0.42, 0.15) and not geometry.inside(record, 10, 0.15)
    assert not geometry.inside(record, 0.42, 1.0) and geometry.inside(record, 0.42, 0.999999)


def test_card_without_a_numeric_edge(kit, tmp_path):
    other = copy.copy(kit)
    other.models = _small_library(tmp_path, ".model nmodel.0 nmos\n+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7\n"
                                             "+ wmax = {wlimit}\n")
    with pytest.raises(DeviceError, match="card nmodel.0 has no numeric wmax"):
        geometry.flavours(other, ["nfet_01v8"])


def test_model_files_that_include_each_other(kit, tmp_path):
    other = copy.copy(kit)
    other.models = _small_library(tmp_path, '.include "fets.spice"\n')
    with pytest.raises(DeviceError, match="include each other in a loop"):
        geometry.flavours(other, ["nfet_01v8"])


# axes, deck and commands

def test_axis_of_no_whole_number_of_steps():
    with pytest.raises(DeviceError, match="no whole number"):
        sweep.grid(0.0, 1.8, 0.07)
    assert len(sweep.grid(-0.4, 1.8, 0.01)) == 221


def test_temperature_in_both_sets_is_refused():
    with pytest.raises(DeviceError, match="25 C stands in both"):
        sweep.Axes(fit_temperatures=(0, 25), validation_temperatures=(25,)).check()


def test_deck_and_commands_of_a_pfet(kit, records):
    flavour = records["pfet_01v8_hvt"]
    axes = sweep.Axes(vds=(0.05, 1.8), vsb=(0.0, 0.4), fit_temperatures=(0,), validation_temperatures=(125,))
    job, places = sweep.job(kit, flavour, _geometries((0.42, 0.15), (1.0, 0.5)), axes)
    assert job.deck.startswith("* gileak device sweep: sky130_fd_pr__pfet_01v8_hvt")
    assert ".temp 0\n" in job.deck
    assert "x1 d1 g1 s1 b1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5" in job.deck
    assert "vs1 s s1 0" in job.deck and "vb1 0 b1 0" in job.deck
    assert "vgs g s " in job.deck and "vds d s " in job.deck
    assert job.commands[0] == "alter vsb dc=0"
    assert job.commands.count("option temp=125") == 1
    assert "alter vsb dc=-0.4" in job.commands and "alter vds dc=-1.8" in job.commands
    assert job.commands.count("dc vgs 0.4 -1.8 -0.01") == 8
    assert job.commands.count("dc vgs 0 1.8 0.01") == 4
    assert len(places) == 12


def test_nfet_source_above_the_grounded_bulk(kit, records):
    axes = sweep.Axes(vds=(1.8,), vsb=(0.4,), fit_temperatures=(25,), validation_temperatures=(125,))
    job, places = sweep.job(kit, records["nfet_01v8"], _geometries((0.42, 0.15)), axes)
    assert "vb0 0 b0 0" in job.deck
    assert "alter vsb dc=0.4" in job.commands and "dc vgs -0.4 1.8 0.01" in job.commands
    assert "dc vgs 0 -1.8 -0.01" in job.commands


def _fake_plots(flavour, axes, count, places):
    plots = []
    gates, off = axes.gate_values(), axes.off_values()
    for place in places:
        swept = flavour.polarity * gates if place[0] == "main" else -flavour.polarity * off
        plot = {"v-sweep": swept}
        for k in range(count):
            for name in sweep.vector_names(flavour, k).values():
                plot[name] = numpy.full(len(swept), 1e-12)
        plots.append(plot)
    return plots


def test_missing_vector_is_an_error(kit, records):
    flavour = records["nfet_01v8"]
    axes = sweep.Axes(vds=(1.8,), vsb=(0.0,), fit_temperatures=(25,), validation_temperatures=(125,))
    job, places = sweep.job(kit, flavour, _geometries((0.42, 0.15)), axes)
    plots = _fake_plots(flavour, axes, 1, places)
    built = sweep.assemble(flavour, _geometries((0.42, 0.15)), axes, plots, places, "ngspice", 1e-18, 1e-18)
    assert numpy.all(built.currents == 1e-12)
    del plots[3]["@m.x0.msky130_fd_pr__nfet_01v8[igisl]"]
    with pytest.raises(DeviceError, match=r"ngspice gave no vector @m.x0.msky130_fd_pr__nfet_01v8\[igisl\]"):
        sweep.assemble(flavour, _geometries((0.42, 0.15)), axes, plots, places, "ngspice", 1e-18, 1e-18)


def test_sweep_off_its_axis_is_an_error(kit, records):
    flavour = records["nfet_01v8"]
    axes = sweep.Axes(vds=(1.8,), vsb=(0.0,), fit_temperatures=(25,), validation_temperatures=(125,))
    job, places = sweep.job(kit, flavour, _geometries((0.42, 0.15)), axes)
    plots = _fake_plots(flavour, axes, 1, places)
    plots[0]["v-sweep"] = -plots[0]["v-sweep"]
    with pytest.raises(DeviceError, match="the gate sweep does not match the axis"):
        sweep.assemble(flavour, _geometries((0.42, 0.15)), axes, plots, places, "ngspice", 1e-18, 1e-18)


# summary figures on a synthetic table

WIDTH, LENGTH = 0.5, 0.25
THRESHOLDS = {0.01: 0.531, 0.05: 0.523, 1.2: 0.4655, 1.8: 0.4512}
SWINGS = {0.01: 0.070, 0.05: 0.080, 1.2: 0.090, 1.8: 0.095}   # V per decade


def synthetic(polarity=1):
    """A table whose id is exponential in Vgs, with a threshold and swing of its own at each Vds."""
    vgs = sweep.grid(-0.4, 1.8, 0.01)
    vds = numpy.array(sorted(THRESHOLDS))
    vsb = numpy.array([0.0, 0.4])
    off = sweep.grid(0.0, 1.8, 0.1)
    target = summary.THRESHOLD_CURRENT * WIDTH / LENGTH
    currents = numpy.zeros((1, 2, len(vsb), len(vds), len(vgs), len(table.QUANTITIES)))
    for si, body in enumerate(vsb):
        for di, drain in enumerate(vds):
            # the body effect moves every threshold by 0.1 V at Vsb 0.4 V
            channel = target * 10 ** ((vgs - THRESHOLDS[drain] - 0.25 * body) / SWINGS[drain])
            currents[0, :, si, di, :, table.QUANTITIES.index("id")] = channel
            currents[0, :, si, di, :, table.QUANTITIES.index("igidl")] = 1e-12 * (1 + drain) * (1 + si)
            currents[0, :, si, di, :, table.QUANTITIES.index("i_drain")] = polarity * (channel + 2e-12 * (1 + drain))
    currents[0, 1] *= 3
    return table.DeviceTable(
        flavour="nfet_01v8" if polarity > 0 else "pfet_01v8", model="synthetic", polarity=polarity,
        w_um=numpy.array([WIDTH]), l_um=numpy.array([LENGTH]), cell=numpy.array([True]),
        temperature_c=numpy.array([25.0, 125.0]), temperature_set=numpy.array(["validation", "fit"]),
        extrapolated=numpy.array([False, False]), vsb=vsb, vds=vds, vgs=vgs, off_gate=off,
        currents=currents, slice=numpy.zeros((1, 2, len(vsb), len(off), len(table.QUANTITIES))),
        ngspice="synthetic", gmin=1e-18, abstol=1e-18)


def _by_hand_swing(data, vds):
    first, second = (data.value(0, 25.0, 0.0, vds, gate, "id") for gate in (0.0, 0.1))
    return 100 / numpy.log10(second / first)


def _by_hand_threshold(data, vds):
    currents = data.curve(0, 25.0, 0.0, vds, "id")
    target = 100e-9 * WIDTH / LENGTH
    k = int(numpy.flatnonzero(currents >= target)[0])
    low, high = numpy.log10(currents[k - 1]), numpy.log10(currents[k])
    return data.vgs[k - 1] + 0.01 * (numpy.log10(target) - low) / (high - low)


@pytest.mark.parametrize("vds", [0.05, 1.8])
def test_swing_against_two_table_points(vds):
    data = synthetic()
    assert summary.swing(data, 0, 25.0, vds) == pytest.approx(_by_hand_swing(data, vds), rel=1e-9)
    assert summary.swing(data, 0, 25.0, vds) == pytest.approx(1000 * SWINGS[vds], rel=1e-9)


@pytest.mark.parametrize("vds", [0.05, 1.8])
def test_threshold_against_two_table_points(vds):
    data = synthetic()
    assert summary.threshold(data, 0, 25.0, vds) == pytest.approx(_by_hand_threshold(data, vds), abs=1e-9)
    assert summary.threshold(data, 0, 25.0, vds) == pytest.approx(THRESHOLDS[vds], abs=1e-9)


def test_dibl_against_the_thresholds():
    data = synthetic()
    by_hand = 1000 * (_by_hand_threshold(data, 0.05) - _by_hand_threshold(data, 1.8)) / 1.75
    assert summary.dibl(data, 0, 25.0) == pytest.approx(by_hand, rel=1e-9)
    assert summary.dibl(data, 0, 25.0) == pytest.approx(1000 * (0.523 - 0.4512) / 1.75, rel=1e-9)


def test_threshold_takes_the_first_crossing():
    data = synthetic()
    curve = data.currents[0, 0, 0, 1, :, table.QUANTITIES.index("id")]
    target = 100e-9 * WIDTH / LENGTH
    k = int(numpy.flatnonzero(curve >= target)[0])
    curve[k - 30] = 2 * target
    assert data.vgs[k - 31] < summary.threshold(data, 0, 25.0, 0.05) < data.vgs[k - 30]


def test_threshold_reached_at_the_last_point_only():
    data = synthetic()
    curve = data.currents[0, 0, 0, 1, :, table.QUANTITIES.index("id")]
    target = 100e-9 * WIDTH / LENGTH
    curve[:] = numpy.linspace(target / 100, target, len(curve))
    assert summary.threshold(data, 0, 25.0, 0.05) == pytest.approx(1.8, abs=1e-9)
    curve[-1] = target * (1 - 1e-9)
    with pytest.raises(DeviceError, match="stays below"):
        summary.threshold(data, 0, 25.0, 0.05)


def test_threshold_current_already_reached_at_the_first_point():
    data = synthetic()
    curve = data.currents[0, 0, 0, 1, :, table.QUANTITIES.index("id")]
    curve[0] = 100e-9 * WIDTH / LENGTH
    with pytest.raises(DeviceError, match="already"):
        summary.threshold(data, 0, 25.0, 0.05)


def test_swing_of_a_falling_current_is_an_error():
    data = synthetic()
    curve = data.currents[0, 0, 0, 1, :, table.QUANTITIES.index("id")]
    curve[data.index("vgs", 0.1)] = curve[data.index("vgs", 0.0)]
    with pytest.raises(DeviceError, match="do not rise"):
        summary.swing(data, 0, 25.0, 0.05)


@pytest.mark.parametrize("threshold, fails", [(0.101, False), (0.1, True), (0.099, True)])
def test_swing_points_must_lie_below_the_threshold(threshold, fails):
    data = synthetic()
    target = 100e-9 * WIDTH / LENGTH
    data.currents[0, 0, 0, 1, :, table.QUANTITIES.index("id")] = target * 10 ** ((data.vgs - threshold) / 0.08)
    if fails:
        with pytest.raises(DeviceError, match="not above Vgs 0.1 V"):
            summary.swing(data, 0, 25.0, 0.05)
    else:
        assert summary.swing(data, 0, 25.0, 0.05) == pytest.approx(80, rel=1e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_off_current_and_gidl(polarity):
    data = synthetic(polarity)
    channel = 100e-9 * WIDTH / LENGTH * 10 ** (-0.4512 / 0.095)
    assert summary.off_current(data, 0, 25.0) == pytest.approx(channel + 2e-12 * 2.8, rel=1e-12, abs=0)
    assert summary.gidl(data, 0, 25.0) == pytest.approx(2.8e-12, rel=1e-12, abs=0)
    assert summary.off_current(data, 0, 125.0) == pytest.approx(3 * (channel + 2e-12 * 2.8), rel=1e-12, abs=0)


@pytest.mark.parametrize("polarity", [1, -1])
def test_off_current_against_the_bias_is_an_error(polarity):
    data = synthetic(polarity)
    place = (0, 0, 0, data.index("vds", 1.8), data.index("vgs", 0.0), table.QUANTITIES.index("i_drain"))
    data.currents[place] = 0.0
    with pytest.raises(DeviceError, match="flows against the bias"):
        summary.off_current(data, 0, 25.0)
    data.currents[place] = -polarity * 1e-15
    with pytest.raises(DeviceError, match="flows against the bias"):
        summary.off_current(data, 0, 25.0)


def test_summary_rows_are_the_corners():
    rows = summary.rows(synthetic())
    assert [row["temperature_c"] for row in rows] == ["25"]
    assert rows[0]["swing_linear_mV_dec"] == "80.00" and rows[0]["swing_saturated_mV_dec"] == "95.00"


# table file

def test_table_round_trip_and_fit_set(tmp_path):
    data = synthetic()
    path = table.write(data, tmp_path / "devices" / "nfet_01v8.npz")
    assert [p.name for p in path.parent.iterdir()] == ["nfet_01v8.npz"]
    back = table.read(path)
    assert numpy.array_equal(back.currents, data.currents)
    assert back.quantities == table.QUANTITIES and back.polarity == 1
    fit = table.read(path, "fit")
    assert list(fit.temperature_c) == [125.0] and fit.currents.shape[1] == 1
    assert numpy.array_equal(fit.currents[:, 0], data.currents[:, 1])
    validation = table.read(path, "validation")
    assert list(validation.temperature_c) == [25.0]


def test_missing_table(tmp_path):
    with pytest.raises(DeviceError, match="device table missing"):
        table.read(tmp_path / "nfet_01v8.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "nfet_01v8.npz"
    path.write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(DeviceError, match="cannot be read"):
        table.read(path)


def test_truncated_table(tmp_path):
    path = table.write(synthetic(), tmp_path / "nfet_01v8.npz")
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(DeviceError, match="cannot be read"):
        table.read(path)


def test_table_with_a_key_missing(tmp_path):
    path = tmp_path / "nfet_01v8.npz"
    data = synthetic()
    arrays = {name: getattr(data, name) for name in ("w_um", "l_um", "cell", "vsb", "vds", "vgs")}
    numpy.savez(path, **arrays)
    with pytest.raises(DeviceError, match="no temperature_c"):
        table.read(path)


def test_table_of_mismatched_shape(tmp_path):
    data = synthetic()
    data = replace(data, currents=data.currents[:, :, :, :1])
    path = table.write(data, tmp_path / "nfet_01v8.npz")
    with pytest.raises(DeviceError, match="do not match the axes"):
        table.read(path)


def test_unknown_temperature_set(tmp_path):
    path = table.write(synthetic(), tmp_path / "nfet_01v8.npz")
    with pytest.raises(DeviceError, match="neither fit nor validation"):
        table.read(path, "corners")


# sweeps through ngspice

REDUCED = sweep.Axes(vds=(0.05, 1.8), vsb=(0.0, 0.4), fit_temperatures=(25,), validation_temperatures=(125,),
                     off_gate=(0.0, 1.8, 0.1))
ONE_GEOMETRY = {name: [(0.36, 0.15)] if name == "special_nfet_01v8" else [(0.42, 0.15)] for name in FLAVOURS}


@pytest.fixture(scope="module")
def swept(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    paths = sweep.run(kit, FLAVOURS, build, tmp_path_factory.mktemp("run"), REDUCED, ONE_GEOMETRY, workers=2)
    return build, {name: table.read(path) for name, path in paths.items()}


def _ngspice(folder, kit, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.worker_init(kit))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return read_raw(folder / "point.raw")


def _fresh_deck(kit, model, polarity, temperature, points):
    """One instance a bias point (vgs, vds, vsb as magnitudes), each with sources of its own."""
    lines = ["* fresh deck at single bias points", f'.lib "{kit.models}" {kit.section}', spice.options_line(),
             f".temp {temperature:g}"]
    vectors = []
    for k, (vgs, vds, vsb) in enumerate(points):
        t = polarity
        lines += [f"x{k} d{k} g{k} 0 b{k} {model} w=0.42 l=0.15", f"vgate{k} g{k} 0 {t * vgs:g}",
                  f"vdrain{k} d{k} 0 {t * vds:g}", f"vbulk{k} b{k} 0 {-t * vsb:g}"]
        vectors += [f"@m.x{k}.m{model}[{name}]" for name in ("id", "igidl", "igisl")]
    lines += [".control", "set filetype=ascii", "set num_threads=1", "op", f"write point.raw {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.sim
@pytest.mark.parametrize("flavour", ["pfet_01v8", "pfet_01v8_hvt"])
def test_table_point_against_the_ngspice_executable(swept, kit, flavour, tmp_path):
    data = swept[1][flavour]
    deck = _fresh_deck(kit, data.model, data.polarity, 25, [(0.2, 1.8, 0.4), (-1.8, 0.0, 0.4)])
    fresh = _ngspice(tmp_path, kit, deck)
    element = f"@m.x{{}}.m{data.model}[{{}}]"
    main = {name: data.value(0, 25, 0.4, 1.8, 0.2, name) for name in ("id", "igidl")}
    off = data.index("off_gate", 1.8)
    edge = {name: data.slice[0, data.index("temperature_c", 25), data.index("vsb", 0.4), off, data.quantity(name)]
            for name in ("igidl", "igisl")}
    for name, value in main.items():
        assert abs(value) > 1e-16
        assert value == pytest.approx(float(fresh[element.format(0, name)][0]), rel=0.005, abs=0)
    for name, value in edge.items():
        assert abs(value) > 1e-16
        assert value == pytest.approx(float(fresh[element.format(1, name)][0]), rel=0.005, abs=0)


@pytest.mark.sim
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_terminal_currents_are_the_sum_of_the_parts(swept, flavour):
    data = swept[1][flavour]
    t = data.polarity
    # GIDL needs a drain-to-bulk voltage in BSIM4, so the slice point sits at Vsb 0.4 V
    points = [data.currents[0, 0, 0, data.index("vds", 1.8), data.index("vgs", 0.0)],
              data.slice[0, 0, data.index("vsb", 0.4), data.index("off_gate", 1.8)]]
    for point in points:
        part = {name: point[data.quantity(name)] for name in data.quantities}
        assert abs(part["i_drain"]) > 1e-15 and abs(part["i_source"]) > 1e-15
        drain = t * (part["id"] + part["igidl"] + part["isub"] - part["ibd"])
        source = t * (part["igisl"] - part["id"] - part["ibs"])
        assert part["i_drain"] == pytest.approx(drain, rel=0.001, abs=0)
        assert part["i_source"] == pytest.approx(source, rel=0.001, abs=0)
        bulk = t * (part["ibd"] + part["ibs"] - part["igidl"] - part["igisl"] - part["isub"])
        assert part["i_bulk"] == pytest.approx(bulk, rel=0.001, abs=0)
        assert part["i_gate"] == 0


@pytest.mark.sim
def test_alter_and_option_temp_equal_a_fresh_deck(swept, kit, records, tmp_path):
    data = swept[1]["pfet_01v8_hvt"]
    flavour = records["pfet_01v8_hvt"]
    deck = sweep.deck(kit, flavour, _geometries((0.42, 0.15)), 125, vds=1.8, vsb=0.4)
    commands = [sweep.dc_command(flavour, *REDUCED.vgs)]
    fresh = spice.run_jobs([spice.Job("fresh", deck, commands)],
                           kit, tmp_path / "run", workers=1)[0].plots[0]
    names = sweep.vector_names(flavour, 0)
    for quantity in data.quantities:
        after = data.curve(0, 125, 0.4, 1.8, quantity)
        written = fresh[names[quantity]]
        assert numpy.allclose(after, written, rtol=0.001, atol=0), quantity


@pytest.mark.sim
def test_smaller_abstol_moves_no_entry(swept, kit, tmp_path):
    base = swept[1]["pfet_01v8_hvt"]
    axes = replace(REDUCED, validation_temperatures=(), fit_temperatures=(25,))
    path = sweep.run(kit, ["pfet_01v8_hvt"], tmp_path / "build", tmp_path / "run", axes,
                     {"pfet_01v8_hvt": [(0.42, 0.15)]}, abstol=spice.ABSTOL / 100, workers=1)["pfet_01v8_hvt"]
    finer = table.read(path)
    assert finer.abstol == pytest.approx(1e-20, rel=1e-9, abs=0)
    at = base.index("temperature_c", 25)
    for reference, other in ((base.currents[:, at], finer.currents[:, 0]), (base.slice[:, at], finer.slice[:, 0])):
        large = numpy.abs(reference) > 1e-16
        assert large.sum() > 100
        assert numpy.max(numpy.abs(other[large] / reference[large] - 1)) < 0.005


# A geometry's table must not depend on the other instances of its deck. With the body held at -Vsb
# the bulk current moved by 0.24 % at Vsb 1.8 V when pfet_01v8_hvt W 0.54 um joined the deck.
NEIGHBOURS = sweep.Axes(vds=(0.05, 1.8), vsb=(0.0, 1.8), fit_temperatures=(-55,), validation_temperatures=(150,),
                        off_gate=(0.0, 1.8, 0.1))


@pytest.mark.sim
def test_a_geometry_alone_and_among_neighbours_gives_one_table(kit, tmp_path):
    crowd = [(0.42, 0.15), (0.54, 0.15), (1.0, 0.15), (0.42, 1.0)]
    tables = {}
    for name, pairs in (("alone", crowd[:1]), ("crowd", crowd)):
        path = sweep.run(kit, ["pfet_01v8_hvt"], tmp_path / name, tmp_path / f"run_{name}", NEIGHBOURS,
                         {"pfet_01v8_hvt": pairs}, workers=1)["pfet_01v8_hvt"]
        tables[name] = table.read(path)
    alone, crowd = tables["alone"], tables["crowd"]
    assert crowd.geometry_index(0.42, 0.15) == 0
    bulk = alone.quantity("i_bulk")
    assert (numpy.abs(alone.currents[0, :, alone.index("vsb", 1.8), ..., bulk]) > 1e-16).sum() > 100
    for reference, other in ((alone.currents[0], crowd.currents[0]), (alone.slice[0], crowd.slice[0])):
        large = numpy.abs(reference) > 1e-16
        assert large.sum() > 200
        assert numpy.max(numpy.abs(other[large] / reference[large] - 1)) < 1e-4


@pytest.mark.sim
def test_report_files(swept):
    build, tables = swept
    written = report.write(build, ["pfet_01v8_hvt", "nfet_01v8"])
    assert [path.name for path in written] == ["devices_pfet_01v8_hvt.png", "devices_pfet_01v8_hvt.rst",
                                               "devices_nfet_01v8.png", "devices_nfet_01v8.rst"]
    assert all(path.stat().st_size > 0 for path in written)
    text = (build / "report" / "devices_pfet_01v8_hvt.rst").read_text()
    assert text.count("\n0.42    0.15    yes   125") == 1
    rows = (build / "devices" / "pfet_01v8_hvt.csv").read_text().splitlines()
    assert len(rows) == 2 and rows[1].startswith("pfet_01v8_hvt,0.42,0.15,yes,125,no,")


# make check runs the whole sweep, so the fit always has its fit set
def test_ci_sweep_holds_every_temperature_for_the_cell_geometries(kit, records):
    axes = sweep.Axes()
    temperatures = {temperature for temperature, label in axes.temperatures()}
    assert temperatures >= {-55.0, 0.0, 50.0, 100.0, 175.0, -40.0, 25.0, 125.0, 150.0}
    drawn = {}
    for name in cells.available():
        for device in kit.subckt(name).devices:
            drawn.setdefault(device["model"], set()).add((round(device["w"], 6), round(device["l"], 6)))
    for model, geometries in drawn.items():
        flavour = model.replace("sky130_fd_pr__", "")
        planned = {(round(g.w, 6), round(g.l, 6)) for g in geometry.plan(kit, records[flavour]) if g.cell}
        assert planned == geometries, flavour


# a table is confirmed by the key of the sweep job that the plan of today would run
def test_table_of_todays_sweep_is_confirmed_and_another_is_stale(kit, records, tmp_path):
    flavour = records["special_nfet_01v8"]
    plan = geometry.plan(kit, flavour)
    today = spice.job_key(sweep.job(kit, flavour, plan, sweep.Axes())[0], kit)
    data = replace(synthetic(), flavour="special_nfet_01v8", job_key=today)
    path = tmp_path / "devices" / "special_nfet_01v8.npz"
    table.write(data, path)
    assert table.read(path).job_key == today
    assert sweep.confirm(kit, "special_nfet_01v8", tmp_path).job_key == today
    table.write(replace(data, job_key="0" * 64), path)
    with pytest.raises(DeviceError, match="stale"):
        sweep.confirm(kit, "special_nfet_01v8", tmp_path)


# flavours the stages cover

def test_a_flavour_the_kit_lacks_stops_the_device_stages_by_name(kit, tmp_path, capsys):
    from gileak import cli
    with pytest.raises(DeviceError, match=r"the kit's models have no device flavour nofet \(no subcircuit "
                                          r"sky130_fd_pr__nofet\)"):
        geometry.stage_flavours(kit, ["nfet_01v8", "nofet"])
    (tmp_path / "pending").write_text("")
    for stage, more in (("sweep", []), ("fit", ["--pending", str(tmp_path / "pending")]),
                        ("stability", ["--pending", str(tmp_path / "pending")])):
        assert cli.main([stage, "--build", str(tmp_path / "build"), "--flavour", "nofet", *more]) == 1
        assert "no device flavour nofet" in capsys.readouterr().err
    assert not (tmp_path / "build" / "devices").exists()
    with pytest.raises(DeviceError, match="is no device flavour name"):
        geometry.stage_flavours(kit, ["Nfet 01v8"])


def test_every_flavour_a_described_cell_draws_joins_the_named_ones(kit, monkeypatch):
    assert geometry.drawn(kit) == ["nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8"]
    assert geometry.stage_flavours(kit) == list(FLAVOURS)
    assert geometry.stage_flavours(kit, ["pfet_01v8"]) == ["pfet_01v8"]
    # the folder of dfbbp_1 and dlrtp_1, a latch of the kit that draws special_pfet_01v8_hvt
    folder = Path(__file__).parent / "cases" / "clear_preset"
    assert geometry.stage_flavours(kit, cell_dir=folder) == [*FLAVOURS, "special_pfet_01v8_hvt"]
    assert geometry.cell_geometries(kit, "special_pfet_01v8_hvt", folder) == [(0.36, 0.15)]
    monkeypatch.setattr(cells, "available", lambda directory: ["sky130_fd_sc_hd__dlrtp_1"])
    assert geometry.drawn(kit, "folder") == ["nfet_01v8", "pfet_01v8_hvt", "special_pfet_01v8_hvt"]
    assert geometry.stage_flavours(kit, cell_dir="folder") == [*FLAVOURS, "special_pfet_01v8_hvt"]


def test_a_flavour_outside_the_specification_has_its_bins_read_from_its_cards(kit):
    found = geometry.flavours(kit, ["special_pfet_01v8_hvt"])["special_pfet_01v8_hvt"]
    assert found.polarity == -1
    assert geometry.inside(found, 0.36, 0.15)
    plan = geometry.requested(kit, found, [(0.36, 0.15)])
    assert [(g.w, g.l) for g in plan] == [(0.36, 0.15)]
