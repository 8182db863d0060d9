"""Stack estimator: the per-supply parts, the report, the playback and the stage as a user runs it."""

import csv
import json
import math
import shutil

import pytest

from gileak import cli, estimate, spice
from standin import CORNER, tables
from test_estimate import FITS, VDD


def fitted_flavours():
    return sorted(path.stem for path in FITS.glob("*.json"))


@pytest.fixture(scope="module")
def fitted(kit):
    return {flavour: estimate.read_model(kit, flavour, FITS) for flavour in fitted_flavours()}


def reset_state_of(cell):
    return [state for state in cell.states()
            if state.inputs == {"CLK": 0, "D": 0, "RESET_B": 1} and state.stored == 0][0]


@pytest.fixture(scope="module")
def solved(kit, dfrtp, fitted):
    """dfrtp_1 !CLK&!D&RESET_B&!IQ at 25 C: GIDL, GISL and junction in the n-well, junction on VNB."""
    corner = kit.corner(CORNER)
    transistors = estimate.devices(kit.subckt(dfrtp.name))
    solution = estimate.estimate_state(fitted, transistors, dfrtp, reset_state_of(dfrtp), corner.temperature, VDD)
    power, shares = estimate.split(transistors, solution.devices, solution.supplies, VDD)
    return transistors, solution, power, shares


def row_of(cell, state, solution, power, shares):
    """A state's row beside stand-in leak figures equal to its estimate."""
    measured = dict(power, total=power["VPWR"] + power["VPB"])
    return estimate.Row(cell.name, CORNER, state.key, cell.when(state), power, shares, measured, 0.01,
                        solution.iterations, voltages=solution.voltages, devices=solution.devices)


# the per-supply split

def expected_shares(transistors, parts, vdd):
    """Each supply's parts from the devices' own currents.

    VPB draws the bulk parts of the devices in the n-well and the channel current at any diffusion
    on it; VPWR draws the channel current at its diffusions, which also feeds the bulk parts of the
    devices on VNB, so its channel part is that current less those parts."""
    pairs = list(zip(transistors, parts))
    bulk = {"VPB": [part for device, part in pairs if device.bulk == "VPB"],
            "VPWR": [part for device, part in pairs if device.bulk != "VPB"]}
    expected = {}
    for supply, members in bulk.items():
        expected[supply] = {name: vdd * sum(part[name] for part in members)
                            for name in ("gidl", "gisl", "junction", "gate")}
        drawn = sum(part["signed"]["channel"] * ((device.drain == supply) - (device.source == supply))
                    for device, part in pairs)
        fed = sum(expected[supply].values()) if supply == "VPWR" else 0.0
        expected[supply]["channel"] = vdd * drawn - fed
    return expected


@pytest.mark.parametrize("supply", ("VPWR", "VPB"))
@pytest.mark.parametrize("part", estimate.PARTS)
def test_each_part_of_each_supply_is_vdd_times_its_device_currents(solved, supply, part):
    transistors, solution, power, shares = solved
    expected = expected_shares(transistors, solution.devices, VDD)[supply][part]
    assert shares[supply][part] == pytest.approx(expected, rel=1e-9, abs=1e-9 * power[supply])


def test_the_parts_of_each_supply_add_up_to_its_total(solved):
    transistors, solution, power, shares = solved
    expected = expected_shares(transistors, solution.devices, VDD)
    for supply in ("VPWR", "VPB"):
        assert power[supply] == pytest.approx(VDD * solution.supplies[supply], rel=1e-12)
        assert sum(expected[supply].values()) == pytest.approx(power[supply], rel=1e-9)
        assert sum(shares[supply].values()) == pytest.approx(power[supply], rel=1e-9)
    # the state carries every part that a fitted card gives: no GIDL on VNB, whose cards have none
    assert all(expected["VPB"][name] > 1e-13 for name in ("gidl", "gisl", "junction"))
    assert expected["VPWR"]["junction"] > 1e-13 and expected["VPWR"]["channel"] > 1e-13


# report

def test_report_writes_its_table_and_histogram(tmp_path, dfrtp, dlxtn, solved):
    transistors, solution, power, shares = solved
    row = row_of(dfrtp, reset_state_of(dfrtp), solution, power, shares)
    # the leak figures 2 % above the estimate, a worst error of 1.96 %
    row.measured = {name: 1.02 * watts for name, watts in row.measured.items()}
    row.playback = dict(power)
    row.parts_measured = {"gidl": shares["VPB"]["gidl"] + shares["VPB"]["gisl"], "junction": 1e-13}
    estimated = estimate.CellOutcome(dfrtp.name, CORNER, extrapolated=False, rows=[row])
    left_out = estimate.CellOutcome(dlxtn.name, CORNER, extrapolated=False,
                                    skipped=["pfet_01v8_hvt W 0.64 um, L 0.15 um"])

    written = estimate.report([estimated, left_out], tmp_path / "report", "a test label")
    assert written == (tmp_path / "report" / "estimate.rst", tmp_path / "report" / "estimate_errors.png")
    assert sorted(path.name for path in (tmp_path / "report").iterdir()) == ["estimate.rst", "estimate_errors.png"]
    text = written[0].read_text()
    assert "(a test label)" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("dfrtp_1", "dlxtn_1"))}
    assert lines["dfrtp_1"][1:4] == [CORNER, "1", "1.96"]
    assert lines["dlxtn_1"][1:3] == [CORNER, "0"] and "left" in lines["dlxtn_1"]
    assert written[1].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert written[1].stat().st_size > 1000


# playback

def estimated_cell(kit, cell, models):
    """Every state of a cell at 25 C, estimated without a leak table."""
    corner = kit.corner(CORNER)
    transistors = estimate.devices(kit.subckt(cell.name))
    outcome = estimate.CellOutcome(cell.name, CORNER, extrapolated=False)
    for state in cell.states():
        solution = estimate.estimate_state(models, transistors, cell, state, corner.temperature, VDD)
        power, shares = estimate.split(transistors, solution.devices, solution.supplies, VDD)
        outcome.rows.append(row_of(cell, state, solution, power, shares))
    return outcome


@pytest.mark.sim
def test_playback_fills_every_row_and_passes_over_a_cell_left_out(kit, dlxtn, dfrtp, fitted, tmp_path,
                                                                   monkeypatch):
    monkeypatch.setenv("GILEAK_WORKERS", "1")
    outcome = estimated_cell(kit, dlxtn, fitted)
    left_out = estimate.CellOutcome(dfrtp.name, CORNER, extrapolated=False,
                                    skipped=["pfet_01v8_hvt W 0.64 um, L 0.15 um"])
    estimate.play(kit, [dlxtn], [left_out, outcome], fitted, tmp_path)
    assert len(outcome.rows) == len(dlxtn.states())
    for row in outcome.rows:
        assert sorted(row.playback) == ["VPB", "VPWR"]
        assert all(math.isfinite(watts) and watts > 0 for watts in row.playback.values()), row.when
        assert math.isfinite(row.playback_seconds)
    assert outcome.worst_playback()[4] <= 1
    assert left_out.rows == []


def test_playback_of_a_selection_without_rows_runs_nothing(kit, dfrtp, fitted, tmp_path):
    left_out = estimate.CellOutcome(dfrtp.name, CORNER, extrapolated=False,
                                    skipped=["pfet_01v8_hvt W 0.64 um, L 0.15 um"])
    tally = dict(spice.TALLY)
    estimate.play(kit, [dfrtp], [left_out], fitted, tmp_path)
    assert spice.TALLY == tally
    assert list(tmp_path.iterdir()) == []


# the stage

def stage(build, listed, *cells):
    words = [word for name in cells for word in ("--cell", name)]
    return cli.main(["estimate", "--build", str(build), "--pending", str(listed), *words, "--corner", CORNER])


def prepared(tmp_path, kit, cell):
    """A build folder with the committed fit records and a stand-in leak table at twice the shipped
    figures, which the estimate misses, and an empty pending list."""
    build = tmp_path / "build"
    shutil.copytree(FITS, build / "fit")
    tables(build, kit, cell, 1.0)
    (tmp_path / "pending").write_text("")
    return build, tmp_path / "pending"


def test_the_stage_refuses_fit_records_and_a_leak_table_that_no_job_confirms(tmp_path, kit, dlxtn, monkeypatch,
                                                                             capsys):
    build, listed = prepared(tmp_path, kit, dlxtn)
    assert stage(build, listed, "dlxtn_1") == 1
    assert "the fit record of nfet_01v8 cannot be confirmed: device table missing" in capsys.readouterr().err

    monkeypatch.setattr(estimate, "confirm", lambda kit, models, build, cell_dir: None)
    assert stage(build, listed, "dlxtn_1") == 1
    assert "no job record" in capsys.readouterr().err
    assert not (build / "estimate").exists() and not (build / "report").exists()


def test_the_stage_fails_on_a_missing_fit_record(tmp_path, kit, dlxtn, unconfirmed, capsys):
    build, listed = prepared(tmp_path, kit, dlxtn)
    (build / "fit" / "special_nfet_01v8.json").unlink()
    assert stage(build, listed, "dlxtn_1") == 1
    assert unconfirmed == [("fit", "nfet_01v8"), ("fit", "pfet_01v8_hvt"), ("leak", dlxtn.name)]
    assert f"{dlxtn.name} cannot be estimated: no fit record of special_nfet_01v8" in capsys.readouterr().err
    assert not (build / "estimate").exists()


@pytest.mark.sim
def test_the_stage_writes_its_tables_and_report_and_holds_misses_to_the_list(tmp_path, kit, dlxtn, unconfirmed,
                                                                            monkeypatch, capsys):
    monkeypatch.setenv("GILEAK_WORKERS", "1")
    build, listed = prepared(tmp_path, kit, dlxtn)
    key = estimate.pending_key(dlxtn.name, CORNER)
    listed.write_text(f"{key}   the leak table is a stand-in\n")

    assert stage(build, listed, "dlxtn_1") == 0
    assert unconfirmed == [("fit", flavour) for flavour in fitted_flavours()] + [("leak", dlxtn.name)]
    out = capsys.readouterr().out
    assert f"estimate: {dlxtn.name} at {CORNER} missed, {len(dlxtn.states())} states" in out
    assert f"estimate: {key}  estimate misses" in out
    with (build / "estimate" / CORNER / f"{dlxtn.name}.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert sorted(row["state"] for row in rows) == sorted(state.key for state in dlxtn.states())
    assert all(math.isfinite(float(row[f"playback_{supply}_W"])) for row in rows for supply in ("VPWR", "VPB"))
    assert (build / "estimate" / CORNER / f"{dlxtn.name}.devices.csv").is_file()
    assert "dlxtn_1" in (build / "report" / "estimate.rst").read_text()
    assert (build / "report" / "estimate_errors.png").stat().st_size > 1000

    # the same miss without its row
    listed.write_text("")
    assert stage(build, listed, "dlxtn_1") == 1
    assert f"{key} misses and is not in the pending list" in capsys.readouterr().err


@pytest.mark.sim
def test_a_cell_of_a_size_the_records_lack_is_named_and_the_rest_is_estimated(tmp_path, kit, dfrtp, dlxtn,
                                                                               unconfirmed, monkeypatch, capsys):
    monkeypatch.setenv("GILEAK_WORKERS", "1")
    build, listed = prepared(tmp_path, kit, dlxtn)
    tables(build, kit, dfrtp, 1.0)
    record = json.loads((build / "fit" / "pfet_01v8_hvt.json").read_text())
    record["geometries"] = [item for item in record["geometries"] if (item["w_um"], item["l_um"]) != (0.84, 0.15)]
    (build / "fit" / "pfet_01v8_hvt.json").write_text(json.dumps(record))
    listed.write_text(f"{estimate.pending_key(dlxtn.name, CORNER)}   the leak table is a stand-in\n")

    assert stage(build, listed, "dfrtp_1", "dlxtn_1") == 1
    err = capsys.readouterr().err
    assert f"{dfrtp.name} cannot be estimated: pfet_01v8_hvt: the fit holds no geometry W 0.84 um, L 0.15 um" in err
    assert "--cells" in err and dlxtn.name not in err
    assert (build / "estimate" / CORNER / f"{dlxtn.name}.csv").is_file()
    assert not (build / "estimate" / CORNER / f"{dfrtp.name}.csv").exists()


@pytest.mark.sim
def test_a_cell_of_a_flavour_without_a_record_is_named_and_the_rest_is_estimated(tmp_path, kit, dfrtp, dlxtn,
                                                                                unconfirmed, monkeypatch, capsys):
    monkeypatch.setenv("GILEAK_WORKERS", "1")
    build, listed = prepared(tmp_path, kit, dlxtn)
    tables(build, kit, dfrtp, 1.0)
    listed.write_text(f"{estimate.pending_key(dlxtn.name, CORNER)}   the leak table is a stand-in\n")
    report = build / "report" / "estimate.rst"
    report.parent.mkdir(parents=True)
    report.write_text("the whole library's report\n")
    real = estimate.devices

    def one_more_flavour(subckt):
        found = real(subckt)
        if subckt.name == dfrtp.name:
            found[0] = estimate.Device(found[0].name, "special_pfet_01v8_hvt", found[0].drain, found[0].gate,
                                       found[0].source, found[0].bulk, 0.36, 0.15)
        return found

    monkeypatch.setattr(estimate, "devices", one_more_flavour)
    assert stage(build, listed, "dfrtp_1", "dlxtn_1") == 1
    err = capsys.readouterr().err
    assert (f"{dfrtp.name} cannot be estimated: no fit record of special_pfet_01v8_hvt (run gileak fit --flavour "
            f"special_pfet_01v8_hvt)") in err
    assert (build / "estimate" / CORNER / f"{dlxtn.name}.csv").is_file()
    assert not (build / "estimate" / CORNER / f"{dfrtp.name}.csv").exists()
    assert report.read_text() == "the whole library's report\n"


def test_a_kit_device_names_its_flavour_and_another_model_fails():
    class Subckt:
        name = "cell"
        devices = [{"name": "M1", "model": "sky130_fd_pr__special_pfet_01v8_hvt", "nets": ["a", "b", "c", "d"],
                    "w": 0.36, "l": 0.15, "params": {}}]

    assert estimate.devices(Subckt())[0].flavour == "special_pfet_01v8_hvt"
    Subckt.devices = [dict(Subckt.devices[0], model="nomodel")]
    with pytest.raises(estimate.EstimateError, match="device model nomodel is no sky130_fd_pr__ transistor"):
        estimate.devices(Subckt())


@pytest.mark.sim
def test_a_missing_fit_record_leaves_the_report_as_it_was(tmp_path, kit, dlxtn, unconfirmed, monkeypatch, capsys):
    monkeypatch.setenv("GILEAK_WORKERS", "1")
    build, listed = prepared(tmp_path, kit, dlxtn)
    (build / "fit" / "nfet_01v8.json").unlink()
    report = build / "report" / "estimate.rst"
    report.parent.mkdir(parents=True)
    report.write_text("the whole library's report\n")
    assert stage(build, listed, "dlxtn_1") == 1
    assert f"{dlxtn.name} cannot be estimated: no fit record of nfet_01v8" in capsys.readouterr().err
    assert report.read_text() == "the whole library's report\n"
    assert not (build / "report" / "estimate_errors.png").exists()
