import re

import pytest

from gileak import cells
from gileak.kit import KITS, Corner, Kit, KitError, read_header, read_lef_areas, read_subckts

DFRTP = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def header_text(kit):
    text = kit.header_path.read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def write_header(path, text, old, new):
    assert text.count(old) == 1
    path.write_text(text.replace(old, new) + 'cell ("x") {\n}\n}\n')
    return path


# shipped header

def test_header_units(kit):
    scale = kit.header.scale
    assert scale["leakage_power_unit"] == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert scale["capacitive_load_unit"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert scale["time_unit"] == pytest.approx(1e-9, rel=1e-9, abs=0)


def test_header_thresholds_and_supplies(kit):
    assert kit.header.thresholds["input_threshold_pct_rise"] == 50
    assert {"VPWR", "VGND", "VPB", "VNB"} <= set(kit.header.voltage_map)


def test_corner_names(kit):
    names = [corner.name for corner in kit.corners()]
    assert names == ["tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80", "tt_150C_1v80"]
    assert kit.header.library_name("tt_150C_1v80") == "sky130_fd_sc_hd__tt_150C_1v80"


def test_extrapolated_corners(kit):
    assert kit.corner("tt_150C_1v80").extrapolated
    assert not kit.corner("tt_125C_1v80").extrapolated
    assert not Corner("edge", 125.0, 1.8, "tt").extrapolated
    assert Corner("past", 126.0, 1.8, "tt").extrapolated


def test_corner_name_single_digit_below_zero(kit):
    name = kit.header.corner_name(-5)
    match = re.fullmatch(r"tt_n(\d+)C_1v80", name)
    assert match and int(match.group(1)) == 5


# garbled headers

def test_header_without_leakage_unit(tmp_path, header_text):
    path = write_header(tmp_path / "h.lib", header_text, 'leakage_power_unit : "1nW";', "")
    with pytest.raises(KitError, match="leakage_power_unit"):
        read_header(path)


@pytest.mark.parametrize("unit", ["1qW", "1nA", "1.0.0nW", "0nW", "1nw", "2nW", "1e-9W"])
def test_header_unit_that_liberty_does_not_allow(tmp_path, header_text, unit):
    path = write_header(tmp_path / "h.lib", header_text, '"1nW"', f'"{unit}"')
    with pytest.raises(KitError, match="leakage_power_unit .* is not one of Liberty's values"):
        read_header(path)


@pytest.mark.parametrize("value", ["0", "-1", "x", "1.0.0"])
def test_header_capacitive_unit_that_is_no_number(tmp_path, header_text, value):
    path = write_header(tmp_path / "h.lib", header_text, 'capacitive_load_unit(1.0000000000, "pf")',
                        f'capacitive_load_unit({value}, "pf")')
    with pytest.raises(KitError, match="capacitive_load_unit value"):
        read_header(path)


def test_every_liberty_unit_reads_back_in_verify():
    # each unit the writer may write is one that the independent check reads
    from gileak import verify
    from gileak.kit import LIBERTY_UNITS, unit_scale
    for text in LIBERTY_UNITS["leakage_power_unit"]:
        assert verify.power_unit(text)[0] == pytest.approx(unit_scale("leakage_power_unit", text), rel=1e-12, abs=0)


@pytest.mark.parametrize("name, text, scale", [("leakage_power_unit", "1nW", 1e-9), ("leakage_power_unit", "100uW", 1e-4),
                                               ("time_unit", "10ps", 1e-11), ("current_unit", "1mA", 1e-3),
                                               ("pulling_resistance_unit", "1kohm", 1e3), ("voltage_unit", "1V", 1.0)])
def test_unit_scale_hand_calculation(name, text, scale):
    from gileak.kit import unit_scale
    assert unit_scale(name, text) == pytest.approx(scale, rel=1e-12, abs=0)


def test_header_without_capacitive_unit(tmp_path, header_text):
    path = write_header(tmp_path / "h.lib", header_text,
                        'capacitive_load_unit(1.0000000000, "pf");', "")
    with pytest.raises(KitError, match="capacitive_load_unit"):
        read_header(path)


def test_header_corner_disagrees_with_group(tmp_path, header_text):
    path = write_header(tmp_path / "h.lib", header_text,
                        " temperature : 25.000000000;", " temperature : 26.000000000;")
    with pytest.raises(KitError, match="disagrees"):
        read_header(path)


def test_header_missing(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_header(tmp_path / "none.lib")


# finding the kit

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_empty_pdk_root(tmp_path):
    spec = KITS["sky130_fd_sc_hd"]
    missing = tmp_path / spec["pdk"] / spec["models"]
    with pytest.raises(KitError, match=re.escape(str(missing))):
        Kit(pdk_root=tmp_path)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


# netlist and LEF

def test_dfrtp_subckt(kit):
    subckt = read_subckts(kit.netlist)[DFRTP]
    assert subckt.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(subckt.devices) == 28


@pytest.mark.parametrize("name", cells.available())
def test_storage_net_is_internal(kit, name):
    cell = cells.load(name)
    assert cell.storage_net in kit.subckt(cell.name).internal_nets


def test_continuation_line(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text("* inverter\n"
                    ".subckt inv A Y\n"
                    "+ VPWR VGND\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8\n"
                    "+ w=650000u l=150000u\n"
                    ".ends\n")
    subckt = read_subckts(path)["inv"]
    assert subckt.ports == ["A", "Y", "VPWR", "VGND"]
    device = subckt.devices[0]
    assert device["nets"] == ["Y", "A", "VGND", "VGND"]
    assert device["model"] == "sky130_fd_pr__nfet_01v8"
    assert device["w"] == pytest.approx(0.65)
    assert device["l"] == pytest.approx(0.15)


def test_dfrtp_area(kit):
    assert read_lef_areas(kit.lef)[DFRTP] == pytest.approx(9.2 * 2.72)
    assert kit.area(DFRTP) == pytest.approx(25.024)
