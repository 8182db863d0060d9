"""Stack estimator: switch levels, device orientation, the solve, the gate and its pending rows.

The fit records in tests/cases/fit are written by ``python -m gileak.estimate trim`` from a fit run
(their note says which); the simulation tests hold the estimator to fresh ngspice runs."""

import json
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from gileak import estimate, leak, spice

FITS = Path(__file__).parent / "cases" / "fit"
VDD = 1.8


def _nfet(name, drain, gate, source, w=0.42, l=0.15):
    return estimate.Device(name, "nfet_01v8", drain, gate, source, "VNB", w, l)


def _pfet(name, drain, gate, source, w=0.42, l=0.15):
    return estimate.Device(name, "pfet_01v8_hvt", drain, gate, source, "VPB", w, l)


SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


@pytest.fixture(scope="module")
def models(kit):
    return {flavour: estimate.read_model(kit, flavour, FITS) for flavour in ("nfet_01v8", "pfet_01v8_hvt")}


# switch level

def test_an_inverter_and_a_floating_net_at_switch_level():
    inverter = [_pfet("P", "Y", "A", "VPWR"), _nfet("N", "Y", "A", "VGND"),
                _nfet("OFF1", "VPWR", "VGND", "F"), _nfet("OFF2", "F", "VGND", "VGND")]
    for a, y in ((1, 0), (0, 1)):
        levels = estimate.switch_step(inverter, {**SUPPLIES, "A": a}, {})
        assert levels["Y"] == y
        assert levels["F"] is None


def test_a_pass_gate_keeps_its_charge_when_it_opens():
    gate = [_nfet("T", "D", "G", "S")]
    sequence = [{"D": 1, "G": 1}, {"D": 0, "G": 0}]
    assert estimate.switch_levels(gate, sequence, SUPPLIES)["S"] == 1
    assert estimate.switch_levels(gate, [{"D": 0, "G": 1}, {"D": 1, "G": 0}], SUPPLIES)["S"] == 0


def test_a_net_driven_to_both_levels_fails():
    fight = [_pfet("P", "Y", "A", "VPWR"), _nfet("N", "Y", "B", "VGND")]
    with pytest.raises(estimate.EstimateError, match="driven to both levels"):
        estimate.switch_step(fight, {**SUPPLIES, "A": 0, "B": 1}, {})


@pytest.mark.sim
def test_switch_levels_of_every_state_against_the_leak_stage(kit, dlxtn, tmp_path):
    """Output and storage levels of every state of dlxtn_1 against the leak stage's settled voltages.

    The leak stage keeps only these two nets of each state, so the other nets are not compared."""
    corner = kit.corner("tt_025C_1v80")
    transistors = estimate.devices(kit.subckt(dlxtn.name))
    rows = {row["state"]: row for row in leak.measure(kit, [dlxtn], [corner], run_root=tmp_path)[dlxtn.name][corner.name]}
    assert len(rows) == len(dlxtn.states())
    for state in dlxtn.states():
        levels = estimate.levels_of(transistors, dlxtn, state)
        row = rows[state.key]
        assert abs(float(row["v_storage_net"]) - VDD * levels[dlxtn.storage_net]) < 0.1 * VDD
        assert abs(float(row["v_Q"]) - VDD * levels["Q"]) < 0.1 * VDD


# devices

def test_channel_current_follows_the_terminal_voltages_not_the_pin_order(models):
    nfet, pfet = models["nfet_01v8"], models["pfet_01v8_hvt"]
    n, p = nfet.at(0.42, 0.15), pfet.at(0.42, 0.15)
    forward = float(estimate.channel(nfet, n, 1.8, 0.0, 0.0, 0.0, 150.0))
    assert forward > 0
    assert float(estimate.channel(nfet, n, 0.0, 1.8, 0.0, 0.0, 150.0)) == pytest.approx(-forward, rel=1e-12)
    # a pfet with its gate at the high diffusion carries current from the high pin to the low one
    down = float(estimate.channel(pfet, p, 1.8, 0.0, 1.8, 1.8, 150.0))
    assert down > 0
    assert float(estimate.channel(pfet, p, 0.0, 1.8, 1.8, 1.8, 150.0)) == pytest.approx(-down, rel=1e-12)
    assert float(estimate.channel(nfet, n, 0.7, 0.7, 0.0, 0.0, 150.0)) == 0.0


def test_gidl_sits_at_the_edge_its_voltages_turn_on(models):
    """A pfet with its drain pin on VPWR and its source pin low: GIDL at the source pin's edge only."""
    pfet = models["pfet_01v8_hvt"]
    geometry = pfet.at(0.42, 0.15)
    on_vpwr = float(estimate.edge_gidl(pfet, geometry, 1.8, 1.8, 1.8))
    low = float(estimate.edge_gidl(pfet, geometry, 0.0, 1.8, 1.8))
    assert on_vpwr == 0.0
    # the edge law of the record at the gate-to-diffusion and bulk-to-diffusion magnitudes
    edge = geometry.edge
    assert low == pytest.approx(-float(edge.current(1.8, 1.8)), rel=1e-12)
    assert -low == pytest.approx(2.2486e-12, rel=0.01)


# the solve

@pytest.mark.sim
def test_series_stack_against_a_fresh_ngspice_deck(kit, models, tmp_path):
    """S1: two nfet_01v8 (W 0.42 um, L 0.15 um) in series at 150 C, upper gate high, lower gate low."""
    stack = [_nfet("XU", "top", "high", "mid"), _nfet("XL", "mid", "low", "VGND")]
    fixed = {"top": VDD, "high": VDD, "low": 0.0, "VGND": 0.0, "VNB": 0.0}
    voltages, steps = estimate.solve(models, stack, fixed, {"mid": VDD}, 150.0, VDD)
    rows = estimate._terminal_currents(models, stack, voltages, 150.0)
    deck = (f'* S1\n.lib "{kit.models}" {kit.section}\n{spice.options_line()}\n.option scale=1.0u\n.temp 150\n'
            "vtop top 0 1.8\nvhigh high 0 1.8\n"
            "xu top high mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "xl mid 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".control\nop\nprint v(mid) @m.xu.msky130_fd_pr__nfet_01v8[id]\n.endc\n.end\n")
    (tmp_path / "s1.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(Path(kit.spinit).read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "s1.sp"], cwd=tmp_path, capture_output=True, text=True)
    middle = float(re.search(r"v\(mid\) = (\S+)", done.stdout).group(1))
    channel = float(re.search(r"\[id\] = (\S+)", done.stdout).group(1))
    assert middle == pytest.approx(1.493, abs=0.001)
    assert voltages["mid"] == pytest.approx(middle, abs=0.005)
    assert rows[0]["channel"] == pytest.approx(channel, rel=0.05)
    # the rail assumption, the lower device at the full supply, is 26 % higher than ngspice
    at_rail = float(estimate.channel(models["nfet_01v8"], models["nfet_01v8"].at(0.42, 0.15), VDD, 0.0, 0.0, 0.0,
                                     150.0))
    assert at_rail > 1.2 * channel


@pytest.mark.sim
def test_reset_state_vpb_and_parts_against_the_leak_stage(kit, dfrtp, models, tmp_path):
    """D2: dfrtp_1 !CLK&!D&RESET_B&!IQ at 25 C, whose VPB is mostly source-edge GIDL."""
    models = dict(models, special_nfet_01v8=estimate.read_model(kit, "special_nfet_01v8", FITS))
    corner = kit.corner("tt_025C_1v80")
    state = [s for s in dfrtp.states() if s.inputs == {"CLK": 0, "D": 0, "RESET_B": 1} and s.stored == 0][0]
    row = leak.measure(kit, [dfrtp], [corner], states=[state], run_root=tmp_path)[dfrtp.name][corner.name][0]
    transistors = estimate.devices(kit.subckt(dfrtp.name))
    solution = estimate.estimate_state(models, transistors, dfrtp, state, corner.temperature, VDD)
    power, shares = estimate.split(transistors, solution.devices, solution.supplies, VDD)
    measured = float(row["power_VPB_W"])
    assert measured == pytest.approx(16.28e-12, rel=0.01)
    assert abs(power["VPB"] - measured) < 1e-12
    # the parts against a hand sum of the settle's own per-device currents
    gidl = VDD * sum(part["gidl"] + part["gisl"] for part in solution.devices)
    junction = VDD * sum(part["junction"] for part in solution.devices)
    assert gidl == pytest.approx(float(row["power_gidl_W"]), rel=0.02)
    assert junction == pytest.approx(float(row["power_junction_W"]), rel=0.02)
    # X25 has its gate high and both diffusions low, so both its edges carry GIDL; X1, X19 and X20 have
    # their drain pin on VPWR, and their GIDL sits at the low diffusion, the drain by voltage
    parts = {part["device"]: part for part in solution.devices}
    assert parts["X25"]["gidl"] == pytest.approx(2.249e-12, rel=0.01)
    assert parts["X25"]["gisl"] == pytest.approx(2.249e-12, rel=0.01)
    assert sum(part["gidl"] + part["gisl"] for part in solution.devices) == pytest.approx(8.97e-12, rel=0.01)


# the gate

def _row(vpwr, vpb, measured_vpwr, measured_vpb):
    """A state whose playback agrees with its estimate exactly."""
    return estimate.Row("c", "k", "s", "w", {"VPWR": vpwr, "VPB": vpb}, {}, {
        "VPWR": measured_vpwr, "VPB": measured_vpb, "total": measured_vpwr + measured_vpb}, 0.0, 1,
        playback={"VPWR": vpwr, "VPB": vpb})


@pytest.mark.parametrize("factor, passed", [(1.05 * (1 + 1e-6), False), (1.05 * (1 - 1e-6), True)])
def test_gate_just_past_and_inside_five_percent(factor, passed):
    row = _row(100e-12 * factor, 50e-12, 100e-12, 50e-12)
    assert (row.errors()["VPWR"][2] <= 1) is passed


@pytest.mark.parametrize("excess, passed", [(1e-12 * (1 + 1e-6), False), (1e-12 * (1 - 1e-6), True)])
def test_gate_just_past_and_inside_one_picowatt(excess, passed):
    row = _row(2e-12, 3e-12 + excess, 2e-12, 3e-12)
    assert (row.errors()["VPB"][2] <= 1) is passed


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_the_worst_of_unequal_errors_in_both_orders(first, second):
    outcome = estimate.CellOutcome("c", "k", extrapolated=False, rows=[_row(100e-12 * first, 0.0, 100e-12, 0.0),
                                                   _row(100e-12 * second, 0.0, 100e-12, 0.0)])
    outcome.rows[1].when = "second"
    name, when, estimate_, measured, share = outcome.worst()
    assert share == pytest.approx(max(first, second) * 100 / 5 - 100 / 5, rel=1e-9)
    assert when == ("second" if second > first else "w")
    assert not outcome.passed


def test_missing_and_garbled_fit_records_fail(kit, tmp_path):
    with pytest.raises(estimate.EstimateError, match="fit record missing"):
        estimate.read_model(kit, "nfet_01v8", tmp_path)
    (tmp_path / "nfet_01v8.json").write_text("{not json")
    with pytest.raises(estimate.EstimateError, match="cannot be read"):
        estimate.read_model(kit, "nfet_01v8", tmp_path)
    record = json.loads((FITS / "nfet_01v8.json").read_text())
    record["form"] = "nokit"
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(record))
    with pytest.raises(estimate.EstimateError, match="cannot be read"):
        estimate.read_model(kit, "nfet_01v8", tmp_path)


@pytest.mark.parametrize("damage, says", [("removed", "no parameter vfb"), ("not finite", "parameter vfb must be "
                                                                                           "finite")])
def test_a_record_with_a_parameter_removed_or_not_finite_names_its_file(kit, tmp_path, damage, says):
    record = json.loads((FITS / "nfet_01v8.json").read_text())
    parameters = record["geometries"][1]["parameters"]
    if damage == "removed":
        del parameters["vfb"]
    else:
        parameters["vfb"] = float("nan")
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(record))
    with pytest.raises(estimate.EstimateError) as failure:
        estimate.read_model(kit, "nfet_01v8", tmp_path)
    assert str(tmp_path / "nfet_01v8.json") in str(failure.value)
    assert says in str(failure.value)
    assert f"W {record['geometries'][1]['w_um']:g} um" in str(failure.value)


def test_a_geometry_the_fit_left_out_is_named(models):
    with pytest.raises(estimate.EstimateError, match="no geometry W 0.5 um, L 0.15 um"):
        models["nfet_01v8"].at(0.5, 0.15)
    geometry = models["pfet_01v8_hvt"].at(0.42, 0.15)
    geometry_passed = dict(geometry.passed)
    try:
        geometry.passed[125.0] = False
        assert estimate.unfit(models, [_pfet("P", "A", "B", "VPWR")], 125.0) == [
            "pfet_01v8_hvt W 0.42 um, L 0.15 um misses the fit's gate at 125 C (own:fit row)"]
        assert estimate.unfit(models, [_pfet("P", "A", "B", "VPWR")], 150.0) == []
        # no verdict at a temperature is no pass, and is named as such
        reasons = estimate.unfit(models, [_pfet("P", "A", "B", "VPWR")], 100.0)
        assert len(reasons) == 1 and "has no fit verdict at 100 C" in reasons[0]
        assert "run gileak sweep and gileak fit" in reasons[0] and "misses" not in reasons[0]
    finally:
        geometry.passed.clear()
        geometry.passed.update(geometry_passed)


def test_a_geometry_or_flavour_without_a_record_names_the_cell_and_the_way_on(models):
    known = _pfet("P", "A", "B", "VPWR")
    unknown = estimate.Device("Q", "pfet_01v8_hvt", "A", "B", "VPWR", "VPB", 0.54, 0.15)
    lvt = estimate.Device("R", "nfet_01v8_lvt", "A", "B", "VGND", "VNB", 0.42, 0.15)
    assert estimate.not_estimable(models, [known]) == []
    reasons = estimate.not_estimable(models, [known, unknown, lvt, unknown])
    assert len(reasons) == 2
    assert "no geometry W 0.54 um, L 0.15 um" in reasons[0] and "--cells" in reasons[0]
    assert reasons[1] == "no fit record of nfet_01v8_lvt (run gileak fit --flavour nfet_01v8_lvt)"


def test_a_record_of_another_flavour_is_refused(kit, tmp_path):
    (tmp_path / "pfet_01v8_hvt.json").write_text((FITS / "nfet_01v8.json").read_text())
    with pytest.raises(estimate.EstimateError, match=r"is of 'nfet_01v8' \('sky130_fd_pr__nfet_01v8'\), not of "
                                                     r"pfet_01v8_hvt"):
        estimate.read_model(kit, "pfet_01v8_hvt", tmp_path)
    record = json.loads((FITS / "pfet_01v8_hvt.json").read_text())
    record["model"] = "sky130_fd_pr__nfet_01v8"
    (tmp_path / "pfet_01v8_hvt.json").write_text(json.dumps(record))
    with pytest.raises(estimate.EstimateError, match="not of pfet_01v8_hvt"):
        estimate.read_model(kit, "pfet_01v8_hvt", tmp_path)


def test_a_fit_of_another_device_table_is_stale(kit, models, monkeypatch, tmp_path):
    from types import SimpleNamespace
    from gileak.devices import DeviceError, sweep
    keys = {flavour: model.job_key for flavour, model in models.items()}
    assert all(keys.values())
    from gileak.devices import table
    monkeypatch.setattr(sweep, "confirm", lambda kit, flavour, build, cell_dir: SimpleNamespace(
        job_key=keys[flavour], flavour=flavour))
    # the contents match; tests/test_stability.py changes them
    monkeypatch.setattr(table, "digest", lambda data: models[data.flavour].digest)
    estimate.confirm(kit, models, tmp_path)
    keys["pfet_01v8_hvt"] = "0" * 64
    with pytest.raises(estimate.EstimateError, match="another device table of pfet_01v8_hvt than the present one: "
                                                     "run gileak fit --flavour pfet_01v8_hvt again"):
        estimate.confirm(kit, models, tmp_path)

    def stale(kit, flavour, build, cell_dir):
        raise DeviceError(f"the device table of {flavour} is stale")

    monkeypatch.setattr(sweep, "confirm", stale)
    with pytest.raises(estimate.EstimateError, match="cannot be confirmed: the device table of nfet_01v8 is stale"):
        estimate.confirm(kit, models, tmp_path)


def test_a_garbled_netlist_device_fails():
    class Subckt:
        name = "cell"
        devices = [{"name": "X0", "nets": ["A", "B", "C"], "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}]

    with pytest.raises(estimate.EstimateError, match="X0: a transistor has four nets, not 3"):
        estimate.devices(Subckt)
    # a flavour that no record holds is the estimator's to name (not_estimable), not the netlist's
    Subckt.devices = [{"name": "X0", "nets": ["A", "B", "C", "D"], "model": "sky130_fd_pr__nofet", "w": 1, "l": 1}]
    assert estimate.devices(Subckt)[0].flavour == "nofet"
    Subckt.devices = [{"name": "X0", "nets": ["A", "B", "C", "D"], "model": "nofet", "w": 1, "l": 1}]
    with pytest.raises(estimate.EstimateError, match="device model nofet is no sky130_fd_pr__ transistor"):
        estimate.devices(Subckt)
    Subckt.devices = [{"name": "X0", "nets": ["A", "B", "C", "D"], "model": "sky130_fd_pr__nfet_01v8", "w": "x",
                       "l": 1}]
    with pytest.raises(estimate.EstimateError, match="no numeric W and L"):
        estimate.devices(Subckt)
    Subckt.devices = [{"name": "X0", "nets": ["A", "B", "C", "D"], "model": "sky130_fd_pr__nfet_01v8", "w": 0.42,
                       "l": 0.15, "params": {"w": "420000u", "l": "150000u", "ad": "0.1p"}}]
    with pytest.raises(estimate.EstimateError, match="X0: the netlist gives ad, a diffusion area"):
        estimate.devices(Subckt)


def test_each_miss_needs_its_row_and_a_passing_row_must_go():
    missed = estimate.CellOutcome("c", "k", extrapolated=False, rows=[_row(110e-12, 1e-15, 100e-12, 1e-15)])
    skipped = estimate.CellOutcome("d", "k", extrapolated=False, skipped=["pfet_01v8_hvt W 0.64 um, L 0.15 um"])
    passing = estimate.CellOutcome("e", "k", extrapolated=False, rows=[_row(100e-12, 1e-15, 100e-12, 1e-15)])
    played = estimate.CellOutcome("f", "k", extrapolated=False, rows=[_row(100e-12, 1e-15, 100e-12, 1e-15)])
    played.rows[0].playback = {"VPWR": 98e-12, "VPB": 1e-15}
    assert "playback differs: VPWR" in estimate.missed([played])["own:estimate:f:k"]
    assert "estimate misses" not in estimate.missed([played])["own:estimate:f:k"]
    rows = estimate.missed([missed, skipped, passing])
    assert list(rows) == ["own:estimate:c:k", "own:estimate:d:k"]
    assert "2 times its bound" in rows["own:estimate:c:k"]
    assert "pfet_01v8_hvt W 0.64 um" in rows["own:estimate:d:k"]
    listed = [(key, reason) for key, reason in rows.items()]
    assert estimate.check_pending([missed, skipped, passing], listed) == []
    problems = estimate.check_pending([missed, skipped, passing], listed[:1] + [("own:estimate:e:k", "old")])
    assert any("own:estimate:d:k misses and is not in the pending list" in p for p in problems)
    assert any("own:estimate:e:k stands in the pending list but passes" in p for p in problems)
    # a row of a cell this run did not estimate stays
    assert estimate.check_pending([passing], [("own:estimate:z:k", "other run")]) == []


# playback

@pytest.mark.sim
def test_playback_devices_against_the_estimator(kit, models, tmp_path):
    """Each fitted subcircuit in ngspice at fixed terminal voltages against the estimator's own device
    currents: a second computation of the same equations, with the pfet mirrored and both pin orders."""
    from gileak import playback
    # the last case lifts the source, at Vds 0.05 V, where Abulk's body term and the drain coupling act
    cases = [(1.8, 0.0, 1.8, 1.8), (0.0, 1.8, 1.8, 1.8), (0.3, 0.0, 1.8, 1.8), (1.8, 1.2, 1.8, 1.8),
             (0.0, 0.0, 1.8, 1.8), (1.8, 0.5, 0.9, 1.8), (0.35, 0.3, 0.5, 1.8)]
    for flavour, mirror in (("pfet_01v8_hvt", False), ("nfet_01v8", True)):
        model = models[flavour]
        geometry = model.at(0.42, 0.15)
        name = playback.subckt_name(flavour, 0.42, 0.15, 150.0)
        lines = ["* devices", ".option gmin=1e-18 abstol=1e-18", ".temp 150", playback.subckt(model, geometry, 150.0)]
        biases = [tuple(VDD - v for v in case) if mirror else case for case in cases]
        for k, (vd, vs, vg, vb) in enumerate(biases):
            lines += [f"vd{k} d{k} 0 {vd}", f"vs{k} s{k} 0 {vs}", f"vg{k} g{k} 0 {vg}", f"vb{k} b{k} 0 {vb}",
                      f"x{k} d{k} g{k} s{k} b{k} {name}"]
        lines += [".control", "op", "print " + " ".join(f"i(vd{k}) i(vs{k}) i(vb{k})" for k in range(len(biases))),
                  ".endc", ".end"]
        (tmp_path / f"{flavour}.sp").write_text("\n".join(lines) + "\n")
        (tmp_path / ".spiceinit").write_text(spice.ONE_THREAD)
        done = subprocess.run(["ngspice", "-b", f"{flavour}.sp"], cwd=tmp_path, capture_output=True, text=True)
        values = {name_: float(value) for name_, value in re.findall(r"(i\(v\w+\)) = (\S+)", done.stdout)}
        assert len(values) == 3 * len(biases), done.stdout[-500:]
        for k, (vd, vs, vg, vb) in enumerate(biases):
            channel = float(estimate.channel(model, geometry, vd, vs, vg, vb, 150.0))
            gidl_d, gidl_s = (float(estimate.edge_gidl(model, geometry, v, vg, vb)) for v in (vd, vs))
            junction_d = float(estimate.edge_junction(model, geometry, vd, vb, 150.0, "drain"))
            junction_s = float(estimate.edge_junction(model, geometry, vs, vb, 150.0, "source"))
            expected = {"d": channel + gidl_d - junction_d, "s": -channel + gidl_s - junction_s,
                        "b": -gidl_d - gidl_s + junction_d + junction_s}
            for pin, current in expected.items():
                # ngspice's branch current flows into the source's positive node, out of the device
                assert -values[f"i(v{pin}{k})"] == pytest.approx(current, rel=1e-5, abs=1e-22), (flavour, k, pin)


def test_playback_gate_just_past_and_inside_one_percent():
    for factor, passed in ((1.01 * (1 + 1e-6), False), (1.01 * (1 - 1e-6), True)):
        row = _row(100e-12, 50e-12, 100e-12, 50e-12)
        row.playback = {"VPWR": 100e-12 / factor, "VPB": 50e-12}
        assert (row.playback_errors()["VPWR"][2] <= 1) is passed
    row = _row(1e-12, 1e-12, 1e-12, 1e-12)
    row.playback = {}
    with pytest.raises(estimate.EstimateError, match="no playback figures"):
        row.playback_errors()


@pytest.mark.parametrize("first, second", [(1.002, 1.03), (1.03, 1.002)])
def test_the_worst_playback_difference_in_both_orders(first, second):
    rows = [_row(100e-12, 0.0, 100e-12, 0.0), _row(100e-12, 0.0, 100e-12, 0.0)]
    rows[1].when = "second"
    rows[0].playback = {"VPWR": 100e-12 / first, "VPB": 1e-15}
    rows[1].playback = {"VPWR": 100e-12 / second, "VPB": 1e-15}
    outcome = estimate.CellOutcome("c", "k", extrapolated=False, rows=rows)
    rows[0].power["VPB"] = rows[1].power["VPB"] = 1e-15
    name, when, value, reference, share = outcome.worst_playback()
    assert when == ("second" if second > first else "w")
    assert share == pytest.approx(100 * (max(first, second) - 1), rel=1e-6)
    assert not outcome.passed


def test_playback_writes_only_the_fits_additions(models):
    from dataclasses import replace
    from gileak import playback
    model = replace(models["nfet_01v8"], additions=("joining",))
    with pytest.raises(playback.PlaybackError, match="the playback writes the fit's additions"):
        playback.subckt(model, model.at(0.42, 0.15), 25.0)


@pytest.mark.sim
def test_playback_follows_the_body_coupling_term(models, tmp_path):
    from dataclasses import replace
    from gileak import playback
    from gileak.devices import thesis
    base = models["nfet_01v8"]
    geometry = base.at(0.42, 0.15)
    coupled = replace(geometry, values=dict(geometry.values, coupling_body=0.08, coupling_depth=-0.15))
    model = replace(base, additions=tuple(thesis.ADDITIONS), geometries={(0.42, 0.15): coupled})
    # the term moves the channel current where Vsb is above 0, and the playback must follow it
    biases = [(1.8, 0.6, 0.3, 0.0), (1.2, 1.0, 0.9, 0.0), (0.4, 0.2, 0.0, 0.0)]
    plain = [float(estimate.channel(replace(base, geometries={(0.42, 0.15): geometry}), geometry, vd, vs, vg, vb,
                                    125.0)) for vd, vs, vg, vb in biases]
    name = playback.subckt_name("nfet_01v8", 0.42, 0.15, 125.0)
    lines = ["* body coupling", ".option gmin=1e-18 abstol=1e-18", ".temp 125", playback.subckt(model, coupled, 125.0)]
    for k, (vd, vs, vg, vb) in enumerate(biases):
        lines += [f"vd{k} d{k} 0 {vd}", f"vs{k} s{k} 0 {vs}", f"vg{k} g{k} 0 {vg}", f"vb{k} b{k} 0 {vb}",
                  f"x{k} d{k} g{k} s{k} b{k} {name}"]
    lines += [".control", "op", "print " + " ".join(f"i(vd{k})" for k in range(len(biases))), ".endc", ".end"]
    (tmp_path / "coupled.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(spice.ONE_THREAD)
    done = subprocess.run(["ngspice", "-b", "coupled.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {name_: float(value) for name_, value in re.findall(r"(i\(v\w+\)) = (\S+)", done.stdout)}
    assert len(values) == len(biases), done.stdout[-500:]
    for k, (vd, vs, vg, vb) in enumerate(biases):
        channel = float(estimate.channel(model, coupled, vd, vs, vg, vb, 125.0))
        junction = float(estimate.edge_junction(model, coupled, vd, vb, 125.0, "drain"))
        assert abs(channel / plain[k] - 1) > 0.01, k
        assert -values[f"i(vd{k})"] == pytest.approx(channel - junction, rel=1e-5, abs=1e-22), k


def test_guarded_square_roots_nest():
    from gileak import playback
    assert playback._guarded("b i={sq(1+sq(v(a)))*sq(2)}") == \
        "b i={sqrt(max(1+sqrt(max(v(a),1e-30)),1e-30))*sqrt(max(2,1e-30))}"
