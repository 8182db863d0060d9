"""Simulation tests of the leakage and capacitance methods on the kit's dfrtp_1."""

import pytest

from gileak import cap, cells, leak, spice, stimulus

pytestmark = pytest.mark.sim


def _powers(table, cell, corner):
    return {row["when"]: (float(row["power_VPWR_W"]), float(row["power_VPB_W"]))
            for row in table[cell.name][corner]}


def _largest_shift(reference, other):
    worst = 0.0
    for when, pair in reference.items():
        for base, value in zip(pair, other[when]):
            worst = max(worst, abs(value - base) / abs(base))
    return worst


@pytest.fixture(scope="module")
def baseline(kit, dfrtp, tmp_path_factory):
    corners = [kit.corner("tt_n40C_1v80"), kit.corner("tt_025C_1v80"), kit.corner("tt_150C_1v80")]
    return leak.measure(kit, [dfrtp], corners, run_root=tmp_path_factory.mktemp("run"))


# reset held: the n-well carries the GIDL of the off pfets
def test_reset_state_draws_from_the_nwell(baseline, dfrtp):
    powers = _powers(baseline, dfrtp, "tt_025C_1v80")
    vpwr, vpb = powers["!CLK&!D&!RESET_B"]
    assert vpb > 0
    assert vpb > 10 * vpwr


def test_storage_net_agrees_with_output(baseline, dfrtp):
    for rows in baseline[dfrtp.name].values():
        for row in rows:
            q = float(row["v_Q"]) > 0.9
            storage = float(row["v_storage_net"]) > 0.9
            assert q == (storage != dfrtp.storage_inverted)


@pytest.mark.parametrize("settings", [leak.Settings(gmin=spice.GMIN / 10), leak.Settings(abstol=spice.ABSTOL / 100)],
                         ids=["tenfold smaller gmin", "hundredfold smaller abstol"])
def test_smaller_tolerance_moves_no_figure(kit, dfrtp, baseline, settings, tmp_path):
    corner = kit.corner("tt_n40C_1v80")
    other = leak.measure(kit, [dfrtp], [corner], settings, run_root=tmp_path)
    shift = _largest_shift(_powers(baseline, dfrtp, corner.name), _powers(other, dfrtp, corner.name))
    assert shift < 0.005


# option temp on a loaded circuit against a deck written at that temperature
def test_option_temp_equals_fresh_deck(kit, dfrtp, baseline, tmp_path):
    corner = kit.corner("tt_150C_1v80")
    fresh = leak.measure(kit, [dfrtp], [corner], run_root=tmp_path)
    shift = _largest_shift(_powers(fresh, dfrtp, corner.name), _powers(baseline, dfrtp, corner.name))
    assert shift < 0.001


def test_wrong_write_fails_the_state_check(kit, dfrtp, monkeypatch, tmp_path):
    state = next(s for s in dfrtp.states() if s.inputs["RESET_B"] == 1 and s.stored == 1)
    flipped = cells.State(dict(state.inputs), 0)
    monkeypatch.setattr(leak, "write_sequence", lambda cell, wanted: stimulus.write_sequence(cell, flipped))
    with pytest.raises(leak.StateError, match="expected"):
        leak.measure(kit, [dfrtp], [kit.corner("tt_025C_1v80")], states=[state], run_root=tmp_path)


# a lone capacitor through the same source, ramp and window
def test_window_on_a_linear_capacitor(kit, tmp_path):
    farads = 2e-15
    vdd = 1.8
    results = {}
    for rising in (True, False):
        ramp = cap.ramp_time(kit.header, rising)
        start_level, end_level = (0.0, vdd) if rising else (vdd, 0.0)
        deck = "\n".join([
            "* lone capacitor",
            spice.options_line(abstol=cap.EDGE_ABSTOL),
            f"vin in 0 PWL(0 {start_level} {cap.EDGE_START} {start_level} {cap.EDGE_START + ramp} {end_level})",
            f"c1 in 0 {farads}",
            ".end",
        ])
        job = spice.Job(f"capacitor_{rising}", deck, [f"tran 1p 500p 0 {cap.MAX_STEP}"], keep=["in", "vin#branch"])
        vectors = spice.run_jobs([job], kit, tmp_path, workers=1)[0].plots[0]
        results[rising] = cap.window_capacitance(vectors["time"], vectors["in"], vectors["vin#branch"],
                                                 cap.EDGE_START, vdd, cap.threshold_fraction(kit.header, rising),
                                                 rising)
    for value in results.values():
        assert value == pytest.approx(farads, rel=0.005, abs=0)


# two cells in one call, the latch first, so that a row of one can never come from the other
def test_two_cells_in_one_call(kit, dfrtp, baseline, tmp_path):
    dlxtn = cells.load("dlxtn_1")
    corner = kit.corner("tt_025C_1v80")
    both = leak.measure(kit, [dlxtn, dfrtp], [corner], run_root=tmp_path)
    assert [row["when"] for row in both[dlxtn.name][corner.name]] == [dlxtn.when(s) for s in dlxtn.states()]
    assert all("GATE_N" in row and "CLK" not in row for row in both[dlxtn.name][corner.name])
    assert _largest_shift(_powers(baseline, dfrtp, corner.name), _powers(both, dfrtp, corner.name)) < 0.001


# edfxtp_1 needs the second abstol rung at -40 C; a coarser ladder must give the same figures
def test_abstol_rungs_agree_where_the_first_fails(kit, tmp_path):
    edfxtp = cells.load("edfxtp_1")
    corner = kit.corner("tt_n40C_1v80")
    fine = leak.measure(kit, [edfxtp], [corner], run_root=tmp_path / "fine")
    rungs = {float(row["abstol_A"]) for row in fine[edfxtp.name][corner.name]}
    assert 1e-17 in rungs
    coarse = leak.measure(kit, [edfxtp], [corner], leak.Settings(abstol=1e-15), run_root=tmp_path / "coarse")
    assert {float(row["abstol_A"]) for row in coarse[edfxtp.name][corner.name]} == {1e-15}
    assert _largest_shift(_powers(fine, edfxtp, corner.name), _powers(coarse, edfxtp, corner.name)) < 0.005
