from pathlib import Path

import pytest

from cocshaper import area
from cocshaper.area import AreaError, netlist_devices, read_devices, spice_number

CASES = Path(__file__).parent / "cases"

# XM1 4 x 2 x 3 = 24, XM2 1.5 x 0.5 x 2 = 1.5, XM3 10 x 1 = 10 (w is the total over ng),
# XC1 10 x 20 x 2 = 400, XR1 0.5 x 100 = 50; CW1, Rfloat0 and the other cell add nothing
BLOCK_UM2 = 24 + 1.5 + 10 + 400 + 50


def block(body):
    return f".subckt area_block a b vdd vss\n{body}\n.ends\n"


def test_known_block():
    devices = netlist_devices(CASES / "area_block.spice", "area_block")
    assert [device.name for device in devices] == ["XM1", "XM2", "XM3", "XC1", "XR1"]
    assert area.device_area(devices) == pytest.approx(BLOCK_UM2, rel=1e-9)


@pytest.mark.parametrize("line, model, width, length, count, area_um2", [
    ("XM1 d g s b sg13_lv_nmos w=4u l=2u ng=2 m=3", "sg13_lv_nmos", 4, 2, 3, 24),
    ("XM1 d g s b sg13_lv_pmos w=240u l=8u ng=24 m=1", "sg13_lv_pmos", 240, 8, 1, 1920),
    ("XM1 d g s b sg13_lv_nmos l=0.13u w=300n", "sg13_lv_nmos", 0.3, 0.13, 1, 0.039),
    ("XC1 t b cap_cmim w=28.85u l=28.85u m=4", "cap_cmim", 28.85, 28.85, 4, 3329.29),
    ("XR1 p n bn rppd w=0.5u l=973u m=1 b=0", "rppd", 0.5, 973, 1, 486.5),
    ("X3 p n bn rppd l=56.25u w=0.5u", "rppd", 0.5, 56.25, 1, 28.125),
])
def test_device_kinds(line, model, width, length, count, area_um2):
    device, = read_devices(block(line), "area_block")
    assert device.model == model
    assert (device.width_um, device.length_um, device.count) == pytest.approx((width, length, count))
    assert device.area_um2 == pytest.approx(area_um2, rel=1e-9)


def test_numbers():
    assert spice_number("2.12u") == pytest.approx(2.12e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("10f") == pytest.approx(1e-14)
    assert spice_number("3") == 3


@pytest.mark.parametrize("text", [
    block("XM1 d g s b sg13_lv_nmos w=4u ng=1 m=1"),
    block("XM1 d g s b sg13_lv_nmos w=4u l=2u m=0"),
    block("XM1 d g s b sg13_lv_nmos w=4u l=2u m=1.5"),
    block("XM1 d g s b sg13_lv_nmos w=4u l=2u ng=0"),
    block("XM1 d g s b sg13_hv_nmos w=4u l=2u"),
    block("XD1 a b area_block_leaf"),
    block("M1 d g s b nmos w=4u l=2u"),
    block("XC1 t b cap_cmim w=-1u l=2u"),
    block(""),
    ".subckt area_block a b\nXM1 d g s b sg13_lv_nmos w=4u l=2u\n",
    ".subckt elsewhere a b\nXM1 d g s b sg13_lv_nmos w=4u l=2u\n.ends\n",
    "+ w=1u\n" + block("XM1 d g s b sg13_lv_nmos w=4u l=2u"),
])
def test_bad_netlist_fails(text):
    with pytest.raises(AreaError):
        read_devices(text, "area_block")


@pytest.mark.parametrize("name", ["area_garbled.spice", "area_missing.spice"])
def test_bad_file_fails(name):
    with pytest.raises(AreaError, match=name):
        netlist_devices(CASES / name, "area_block")


def test_channel_needs_every_block(tmp_path, capsys):
    (tmp_path / "netlist").mkdir()
    assert area.main([str(tmp_path / "netlist"), str(tmp_path)]) == 1
    assert "cdta_second" in capsys.readouterr().err


def test_channel_known_answer(tmp_path, capsys):
    import klayout.db

    netlists = tmp_path / "netlist"
    layouts = tmp_path / "layout"
    netlists.mkdir()
    layouts.mkdir()

    # drawn: 100 x 50 um over 1000 um2 of devices, 200 x 100 um over 4000 um2, factor 5
    for cell, device_length, width, height in (("cdta_second", 100, 100, 50),
                                               ("cdta_third", 400, 200, 100)):
        (netlists / f"{cell}.spice").write_text(
            f".subckt {cell} a\nXC1 a 0 cap_cmim w=10u l={device_length}u\n.ends\n")
        layout = klayout.db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(klayout.db.Box(0, 0, width * 1000, height * 1000))
        layout.write(str(layouts / f"{cell}.gds"))

    # undrawn: 100 um2 each, so 500 um2 estimated
    for cell in area.UNDRAWN:
        (netlists / f"{cell}.spice").write_text(
            f".subckt {cell} a\nXM1 a a 0 0 sg13_lv_nmos w=10u l=10u ng=2\n.ends\n")

    blocks, factor = area.channel_areas(netlists, layouts)
    assert factor == pytest.approx(5.0)
    assert {block.name: block.area_um2 for block in blocks} == pytest.approx(
        {"cdta_second": 5000, "cdta_third": 20000, "bias_dac": 500, "cdta_input": 500,
         "output_stage": 500, "baseline_holder": 500})
    assert [block.estimated for block in blocks] == [False, False, True, True, True, True]

    assert area.main([str(netlists), str(layouts)]) == 0
    assert "channel_area_um2 = 27000" in capsys.readouterr().out
