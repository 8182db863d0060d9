import pytest

from gileak import cells, cli, compare, power, reads, verify
from gileak.kit import Kit, KitError
from standin import tables

HDLL = "sky130_fd_sc_hdll"
HDLL_CELLS = cells.CELL_DIR / "hdll"
CORNER = "tt_025C_1v80"

pytestmark = pytest.mark.usefixtures("unconfirmed")


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    return Kit(HDLL, build=tmp_path_factory.mktemp("build"))


def test_hdll_kit_reads_its_gzip_liberty_and_merged_lef(hdll):
    assert hdll.header.library == "sky130_fd_sc_hdll__tt_025C_1v80"
    assert [corner.name for corner in hdll.corners()] == ["tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80",
                                                          "tt_150C_1v80"]
    assert hdll.area("sky130_fd_sc_hdll__dfrtp_1") > 0
    assert hdll.netlist.name == "sky130_fd_sc_hdll.spice" and hdll.netlist.parent.name == "kit"


def test_hdll_cell_is_read_as_converted(hdll):
    subckt = hdll.subckt("sky130_fd_sc_hdll__dlxtn_1")
    narrow = [device for device in subckt.devices if device["w"] == 0.36]
    assert {device["model"] for device in narrow} == {"sky130_fd_pr__special_nfet_01v8"}
    assert {device["params"]["sa"] for device in subckt.devices} == {"265000u"}
    with pytest.raises(KitError, match="has no subcircuit sky130_fd_sc_hdll__nocell"):
        hdll.subckt("sky130_fd_sc_hdll__nocell")


def test_hdll_descriptions_name_their_kit_and_storage_nets(hdll):
    assert cells.folder_kit(HDLL_CELLS) == HDLL and cells.folder_kit() == "sky130_fd_sc_hd"
    chosen = cells.load_checked(cells.available(HDLL_CELLS), hdll, HDLL_CELLS)
    assert {cell.storage_net for cell in chosen} == {"net82", "M0", "S1", "m1"}


def test_description_of_an_unknown_kit_is_refused(tmp_path):
    text = (cells.CELL_DIR / "dlxtn_1.toml").read_text().replace('inputs =', 'kit = "nokit"\ninputs =')
    (tmp_path / "dlxtn_1.toml").write_text(text)
    with pytest.raises(cells.CellError, match="kit: unknown kit 'nokit'"):
        cells.load("dlxtn_1", tmp_path)


def test_folder_of_two_kits_is_refused(tmp_path):
    for path in (cells.CELL_DIR / "dlxtn_1.toml", HDLL_CELLS / "dfrtp_1.toml"):
        (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(cells.CellError, match="belong to the kits sky130_fd_sc_hd, sky130_fd_sc_hdll"):
        cells.folder_kit(tmp_path)


def test_kit_that_differs_from_the_described_cells_stops_the_stage(tmp_path, capsys):
    assert cli.main(["report", "--kit", HDLL, "--cells", str(cells.CELL_DIR), "--build", str(tmp_path)]) == 1
    assert f"--kit {HDLL}: the cells described in" in capsys.readouterr().err


def test_hdll_cell_stage_writes_below_its_own_folder(tmp_path, capsys):
    assert cli.main(["convert", "--kit", HDLL, "--build", str(tmp_path)]) == 0
    assert (tmp_path / "kit" / f"{HDLL}.spice").is_file()
    assert "12 devices drawn as another flavour" in capsys.readouterr().out


# every cell left out

def _left_out(tmp_path, kit, dfrtp, dlxtn, passing=()):
    build = tmp_path / "build"
    for cell in (dfrtp, dlxtn):
        tables(build, kit, cell, 0.1 if cell in passing else 0.9)
    listed = tmp_path / "pending"
    listed.write_text("".join(f"own:cell:{cell.name}   left out\n" for cell in (dfrtp, dlxtn)))
    compare.run(kit, [dfrtp, dlxtn], build, [dfrtp.name, dlxtn.name], listed)
    return build


def test_all_left_out_only_where_no_cell_passes_and_no_library_is_written(tmp_path, kit, dfrtp, dlxtn):
    assert compare.all_left_out(tmp_path / "none") is None
    build = _left_out(tmp_path, kit, dfrtp, dlxtn)
    assert compare.all_left_out(build) == [dfrtp.name, dlxtn.name]
    (build / "lib").mkdir()
    (build / "lib" / f"{CORNER}.lib").write_text("library (x) { }\n")
    assert compare.all_left_out(build) is None


def test_all_left_out_is_none_where_one_cell_passes(tmp_path, kit, dfrtp, dlxtn):
    assert compare.all_left_out(_left_out(tmp_path, kit, dfrtp, dlxtn, passing=(dlxtn,))) is None


def test_checks_of_the_written_libraries_say_that_none_is_written(tmp_path, kit, dfrtp, dlxtn, capsys):
    build = _left_out(tmp_path, kit, dfrtp, dlxtn)
    assert reads.main(["sta", str(build / "lib")]) == 0
    assert power.main(["--build", str(build)]) == 0
    out = capsys.readouterr().out
    assert out.count("since every compared cell misses the kit median") == 2
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in (dfrtp, dlxtn):
        (folder / cell.path.name).write_text(cell.path.read_text())
    figures, problems = verify.check("sky130_fd_sc_hd", None, [CORNER], build, directory=folder)
    assert figures == [] and problems == []
    assert "no library is written, since every described cell misses the kit median" in capsys.readouterr().out
    with pytest.raises(verify.VerifyError, match="nothing to compare"):
        verify.check("sky130_fd_sc_hd", ["dfrtp_1"], [CORNER], build, directory=folder)


def test_checks_still_fail_on_a_missing_library_of_a_passing_cell(tmp_path, kit, dfrtp, dlxtn, capsys):
    build = _left_out(tmp_path, kit, dfrtp, dlxtn, passing=(dlxtn,))
    assert reads.main(["sta", str(build / "lib")]) == 1
    assert power.main(["--build", str(build)]) == 1


# the report's comparison with and without the stress distances

def test_bare_netlist_lacks_only_the_stress_distances(hdll):
    from gileak import cdl
    names = ["sky130_fd_sc_hdll__dlxtn_1"]
    stressed, _ = cdl.convert(hdll.cdl, names, hdll)
    bare, _ = cdl.convert(hdll.cdl, names, hdll, stress=False)
    assert "sa=265000u" in stressed and "sa=265000u" not in bare
    assert bare == stressed.replace("sa=265000u sb=265000u sd=280000u", "sa=0u sb=0u sd=0u")


def test_bare_variant_only_for_a_converted_kit(tmp_path):
    assert Kit(HDLL, build=tmp_path, bare=True).netlist.name == f"{HDLL}.bare.spice"
    with pytest.raises(KitError, match="no converted variant"):
        Kit("sky130_fd_sc_hd", bare=True)


def _totals(folder, cell, corner, scale):
    from gileak import leak
    rows = [{"state": state.key, "when": cell.when(state), "power_total_W": f"{scale * (k + 1) * 1e-12:.6e}"}
            for k, state in enumerate(cell.states())]
    leak.write_csv(rows, folder / "leak" / corner / f"{cell.name}.csv")


@pytest.mark.parametrize("order", [0, 1])
def test_stress_table_against_the_two_tables_by_hand(tmp_path, hdll, dlxtn, order):
    from gileak import report
    build, bare = tmp_path / "with", tmp_path / "without"
    scales = {"tt_025C_1v80": (1.0, 1.25), "tt_150C_1v80": (3.0, 1.5)}
    for corner, (with_scale, without_scale) in scales.items():
        first, second = (with_scale, without_scale) if order == 0 else (without_scale, with_scale)
        _totals(build, dlxtn, corner, first)
        _totals(bare, dlxtn, corner, second)
    header, lines = report.stress_table(dlxtn, build, bare, [hdll.corner(name) for name in scales])
    assert header[1] == "tt_025C_1v80 with / without (pW), ratio"
    ratio_25, ratio_150 = (0.8, 2.0) if order == 0 else (1.25, 0.5)
    assert lines[1][1].endswith(f", {ratio_25:.3f}") and lines[1][2].endswith(f", {ratio_150:.3f}")
    assert lines[1][1].startswith("2.000 / 2.500" if order == 0 else "2.500 / 2.000")


def test_stress_table_without_the_bare_run_is_an_error(tmp_path, hdll, dlxtn):
    from gileak import report
    _totals(tmp_path / "with", dlxtn, "tt_025C_1v80", 1.0)
    with pytest.raises(report.ReportError, match="leakage table missing"):
        report.stress_table(dlxtn, tmp_path / "with", tmp_path / "without", [hdll.corner("tt_025C_1v80")])
