import pytest

from gileak import cdl, spice
from gileak.devices import geometry

CASES = "tests/cases/cdl"
HDLL = "/opt/pdk/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
HDLL_CELLS = ("sky130_fd_sc_hdll__dfrtp_1", "sky130_fd_sc_hdll__sdfxtp_2", "sky130_fd_sc_hdll__dlxtn_1",
              "sky130_fd_sc_hdll__sdlclkp_1")


@pytest.fixture(scope="module")
def records(kit):
    return geometry.flavours(kit, ["nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8"])


def test_device_line_with_every_cdl_parameter(records):
    line = ("MI1 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28 "
            "topography=normal area=0.063 perim=1.14")
    device = cdl.place(cdl.parse_device(line, "here"), records, "here")
    assert cdl.device_line(device) == ("XI1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=180000u m=1 "
                                       "mult=1 sa=265000u sb=265000u sd=280000u")


def test_continuation_lines_join_the_device(kit):
    text, mapped = cdl.convert(f"{CASES}/two_cells.cdl", ["cell_a", "cell_b"], kit)
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_a A VGND VNB VPB VPWR Y"
    assert lines[2] == ("XI2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=2 mult=1 sa=265000u "
                        "sb=265000u sd=280000u")
    assert "XI1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=1 mult=1 sa=0u sb=0u sd=0u" in lines


def test_narrow_nfet_is_drawn_as_special_nfet_01v8(kit):
    text, mapped = cdl.convert(f"{CASES}/two_cells.cdl", ["cell_a"], kit)
    assert "XI3 net1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u" in text
    assert [(cell, device.name, device.mapped_from) for cell, device in mapped] == [("cell_a", "MI3", "nfet_01v8")]


def test_bare_model_the_kit_lacks_is_refused(records):
    device = cdl.parse_device("MI1 Y A VGND VNB nofet_01v8 w=0.42 l=0.15", "here")
    with pytest.raises(cdl.ConversionError, match="model nofet_01v8 is no flavour"):
        cdl.place(device, records, "here")


@pytest.mark.parametrize("line, message", [
    ("MI1 Y A VGND VNB nfet_01v8 w=0.3 l=0.15", r"nfet_01v8 W 0.3 um, L 0.15 um lies in no model bin, nor in "
                                                r"those of special_nfet_01v8"),
    ("MI1 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.1", r"pfet_01v8_hvt W 0.42 um, L 0.1 um lies in no model bin$"),
])
def test_device_outside_every_bin_is_named(records, line, message):
    with pytest.raises(cdl.ConversionError, match=message):
        cdl.place(cdl.parse_device(line, "here"), records, "here")


@pytest.mark.parametrize("line, message", [
    ("MI1 Y A VGND nfet_01v8 w=0.42 l=0.15", "expected four nets and a model"),
    ("MI1 Y A VGND VNB nfet_01v8 w=0.42", "no l"),
    ("MI1 Y A VGND VNB nfet_01v8 w=0.4x2 l=0.15", "'0.4x2' is no number"),
    ("MI1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1.5", "no whole count"),
    ("MI1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 nrd=3", "parameter nrd is neither converted nor dropped"),
    ("MI1 Y A VGND VNB nfet_01v8 w= l=0.15", "'w=' is no parameter"),
    ("XI1 Y A VGND VNB inv", "only M elements are converted"),
    ("MI1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "already names a kit subcircuit"),
])
def test_garbled_device_line_is_refused(line, message):
    with pytest.raises(cdl.ConversionError, match=message):
        cdl.parse_device(line, "here")


def test_every_bad_device_is_named_at_once(kit, tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(".SUBCKT bad A Y VGND VNB\nMI1 Y A VGND VNB nfet_01v8 w=0.3 l=0.15\n"
                    "MI2 Y A VGND VNB nfet_01v8 w=0.42 l=0.1\n.ENDS bad\n")
    with pytest.raises(cdl.ConversionError, match=r"bad MI1\).*; .*bad MI2\)"):
        cdl.convert(path, ["bad"], kit)


def test_missing_cell_file_and_stray_continuation(kit, tmp_path):
    with pytest.raises(cdl.ConversionError, match="has no subcircuit cell_c"):
        cdl.convert(f"{CASES}/two_cells.cdl", ["cell_a", "cell_c"], kit)
    with pytest.raises(cdl.ConversionError, match="CDL file missing"):
        cdl.convert(tmp_path / "none.cdl", ["cell_a"], kit)
    path = tmp_path / "stray.cdl"
    path.write_text("+ w=0.42\n")
    with pytest.raises(cdl.ConversionError, match="a continuation with no line before it"):
        cdl.convert(path, ["cell_a"], kit)


def _op_deck(kit, netlist, body, saves):
    return (f"* converted netlist\n.lib \"{kit.models}\" {kit.section}\n.include \"{netlist}\"\n"
            f"{spice.options_line()}\n.temp 25\n.option scale=1e-6\n{body}\n.save {' '.join(saves)}\n.end\n")


@pytest.mark.sim
def test_every_converted_hdll_netlist_loads(kit, tmp_path):
    path, mapped = cdl.write(HDLL, list(HDLL_CELLS), kit, tmp_path / "hdll.spice")
    assert len(mapped) == 12 and {device.flavour for cell, device in mapped} == {"special_nfet_01v8"}
    body = ["vdd vpwr 0 1.8"]
    for k, cell in enumerate(HDLL_CELLS):
        ports = cdl.read(HDLL, [cell])[cell][0]
        # every signal pin low, so that no net floats
        nets = ["vpwr" if port in ("VPWR", "VPB") else "0" for port in ports]
        body.append(f"x{k} {' '.join(nets)} {cell}")
    deck = _op_deck(kit, path, "\n".join(body), ["vdd#branch"])
    [result] = spice.run_jobs([spice.Job("hdll", deck, ["op"])], kit, tmp_path / "run")
    assert result.plots[0]["vdd#branch"][0] < 0


@pytest.mark.sim
def test_two_devices_in_parallel_draw_twice_the_current_of_one(kit, tmp_path):
    cells = tmp_path / "m.cdl"
    cells.write_text(".SUBCKT one D G S B\nMI1 D G S B nfet_01v8 m=1 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28\n"
                     ".ENDS one\n.SUBCKT two D G S B\nMI1 D G S B nfet_01v8 m=2 w=0.42 l=0.15 sa=0.265 sb=0.265 "
                     "sd=0.28\n.ENDS two\n.SUBCKT bare D G S B\nMI1 D G S B nfet_01v8 m=1 w=0.42 l=0.15\n.ENDS bare\n")
    path, mapped = cdl.write(cells, ["one", "two", "bare"], kit, tmp_path / "m.spice")
    body = "\n".join(["vd d 0 1.8", "vg g 0 0.3", "vone d d1 0", "vtwo d d2 0", "vbare d d3 0", "x1 d1 g 0 0 one",
                      "x2 d2 g 0 0 two", "x3 d3 g 0 0 bare"])
    deck = _op_deck(kit, path, body, ["vone#branch", "vtwo#branch", "vbare#branch"])
    [result] = spice.run_jobs([spice.Job("m", deck, ["op"])], kit, tmp_path / "run")
    one, two, bare = (result.plots[0][f"{name}#branch"][0] for name in ("vone", "vtwo", "vbare"))
    assert two == pytest.approx(2 * one, rel=1e-6)
    # the stress distances reach the cards: with them this device conducts less
    assert one < 0.9 * bare
