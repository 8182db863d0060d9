"""The result cache of the ngspice layer and the job records beside each table."""

import json

import numpy
import pytest

from gileak import cap, cells, leak, spice
from gileak.files import FileWriteError

pytestmark = pytest.mark.sim

DIODE = """* cache case: a diode across a source
.include "{include}"
{options}
vd a 0 0.5
d1 a 0 dcache
.end
"""


def diode_job(tmp_path, commands, name="diode"):
    include = tmp_path / "diode.model"
    if not include.exists():
        include.write_text(".model dcache d is=1e-14 n=1.05\n")
    deck = DIODE.format(include=include, options=spice.options_line())
    return spice.Job(name, deck, commands)


def run(tmp_path, kit, jobs):
    before = dict(spice.TALLY)
    results = spice.run_jobs(jobs, kit, tmp_path / "run", workers=1)
    return results, {key: spice.TALLY[key] - before[key] for key in before}


def current(result):
    return float(result.plots[0]["vd#branch"][0])


def entries(tmp_path):
    return sorted((tmp_path / "cache").rglob("*.npz"))


def test_same_job_is_served_from_the_cache(tmp_path, kit):
    job = diode_job(tmp_path, ["option temp=25", "op"])
    first, counts = run(tmp_path, kit, [job])
    assert counts == {"cached": 0, "run": 1}
    second, counts = run(tmp_path, kit, [job])
    assert counts == {"cached": 1, "run": 0}
    assert second[0].cached and second[0].key == first[0].key
    assert current(second[0]) == current(first[0])
    # the time of the analysis, kept with the entry
    assert len(first[0].seconds) == 1 and first[0].seconds[0] >= 0
    assert second[0].seconds == first[0].seconds


def test_another_temperature_is_never_served_from_an_entry(tmp_path, kit):
    cold = diode_job(tmp_path, ["option temp=-55", "op"])
    run(tmp_path, kit, [cold])
    zero = diode_job(tmp_path, ["option temp=0", "op"])
    results, counts = run(tmp_path, kit, [zero])
    assert counts == {"cached": 0, "run": 1}
    assert spice.job_key(cold, kit) != spice.job_key(zero, kit)
    # a diode at 0 C draws decades more than at -55 C
    assert abs(current(results[0])) > 100 * abs(current(spice.Cache(tmp_path / "cache").load(
        spice.job_key(cold, kit))))


def test_changed_include_misses(tmp_path, kit):
    job = diode_job(tmp_path, ["op"])
    run(tmp_path, kit, [job])
    (tmp_path / "diode.model").write_text(".model dcache d is=2e-14 n=1.05\n")
    results, counts = run(tmp_path, kit, [job])
    assert counts == {"cached": 0, "run": 1}
    assert len(entries(tmp_path)) == 2


def test_failed_run_leaves_no_entry(tmp_path, kit):
    job = diode_job(tmp_path, ["op", "alter nothere=1"])
    with pytest.raises(spice.SimulationError):
        run(tmp_path, kit, [job])
    assert entries(tmp_path) == []


def test_unwritable_run_folder_is_named(tmp_path, kit):
    (tmp_path / "run").write_text("a file where the run folder belongs\n")
    with pytest.raises(FileWriteError, match=f"cannot write {tmp_path / 'run' / 'worker0'}: Not a directory"):
        run(tmp_path, kit, [diode_job(tmp_path, ["op"])])


@pytest.mark.parametrize("garble", ["truncate", "text", "other key"])
def test_garbled_entry_runs_again(tmp_path, kit, capsys, garble):
    job = diode_job(tmp_path, ["op"])
    first, counts = run(tmp_path, kit, [job])
    path = entries(tmp_path)[0]
    if garble == "truncate":
        path.write_bytes(path.read_bytes()[:200])
    elif garble == "text":
        path.write_text("not a cache entry\n")
    else:
        other = diode_job(tmp_path, ["option temp=30", "op"])
        run(tmp_path, kit, [other])
        path.write_bytes(spice.Cache(tmp_path / "cache").path(spice.job_key(other, kit)).read_bytes())
    results, counts = run(tmp_path, kit, [job])
    assert counts == {"cached": 0, "run": 1}
    assert "cannot be read" in capsys.readouterr().err
    assert current(results[0]) == current(first[0])
    assert spice.Cache(tmp_path / "cache").load(first[0].key) is not None


# job records beside the tables

@pytest.fixture(scope="module")
def measured(tmp_path_factory, kit):
    """dlxtn_1 at 25 C, written as the leak and cap stages write it."""
    build = tmp_path_factory.mktemp("build")
    cell = cells.load("dlxtn_1")
    corner = kit.corner("tt_025C_1v80")
    for stage, module in (("leak", leak), ("cap", cap)):
        manifests = {}
        table = module.measure(kit, [cell], [corner], run_root=build / "run", manifests=manifests)
        module.write_csv(table[cell.name][corner.name], build / stage / corner.name / f"{cell.name}.csv")
        leak.write_manifest(manifests[cell.name], leak.manifest_path(build / stage, corner.name, cell))
    return build, cell, corner


def record(build, stage, cell, corner):
    return leak.manifest_path(build / stage, corner.name, cell)


def test_tables_as_measured_are_confirmed(measured, kit):
    build, cell, corner = measured
    assert leak.confirm(kit, cell, build, corner.name)["keys"]
    assert cap.confirm(kit, cell, build, corner.name)["keys"]


@pytest.mark.parametrize("module", [leak, cap], ids=["leak", "cap"])
def test_changed_deck_makes_a_table_stale(measured, kit, module, monkeypatch):
    build, cell, corner = measured
    leak._confirmed.clear()
    original = spice.options_line
    monkeypatch.setattr(spice, "options_line", lambda *args: original(*args) + " reltol=1e-4")
    with pytest.raises(leak.StateError, match="stale"):
        module.confirm(kit, cell, build, corner.name)


def test_table_without_its_cached_write_cannot_be_confirmed(measured, kit, tmp_path):
    build, cell, corner = measured
    leak._confirmed.clear()
    copy = tmp_path / "copy"
    (copy / "leak" / corner.name).mkdir(parents=True)
    source = record(build, "leak", cell, corner)
    (copy / "leak" / corner.name / source.name).write_text(source.read_text())
    with pytest.raises(leak.StateError, match="not in .*cache"):
        leak.confirm(kit, cell, copy, corner.name)


@pytest.mark.parametrize("garble", ["missing", "text", "short key", "other stage"])
def test_garbled_job_record_fails(measured, kit, tmp_path, garble):
    build, cell, corner = measured
    path = tmp_path / "leak" / corner.name / f"{cell.name}.jobs.json"
    path.parent.mkdir(parents=True)
    data = json.loads(record(build, "leak", cell, corner).read_text())
    if garble == "text":
        path.write_text("{ not json")
    elif garble == "short key":
        path.write_text(json.dumps(dict(data, keys=["abc"])))
    elif garble == "other stage":
        path.write_text(json.dumps(dict(data, stage="cap")))
    with pytest.raises(leak.StateError, match="run gileak leak"):
        leak.confirm(kit, cell, tmp_path, corner.name)


def test_cached_result_equals_the_run(measured, kit):
    build, cell, corner = measured
    recorded = json.loads(record(build, "leak", cell, corner).read_text())
    cached = spice.Cache(build / "cache").load(recorded["keys"][1])
    rows = leak.read_csv(build / "leak" / corner.name / f"{cell.name}.csv")
    first = rows[0]
    assert float(cached.plots[0]["vvpwr_0#branch"][0]) == pytest.approx(float(first["current_VPWR_A"]), rel=1e-6, abs=0)
    assert numpy.isfinite(cached.plots[0]["vvpb_0#branch"]).all()
