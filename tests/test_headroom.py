import pytest

from cocshaper import headroom
from cocshaper.headroom import HeadroomError, listed_devices, read_lines, read_margins, subcircuits

from pathlib import Path

CASES = Path(__file__).parent / "cases"
SWITCHES = {"stage": {"xms": "switch"}}


def devices(monkeypatch, left_out_by_name=SWITCHES):
    monkeypatch.setattr(headroom, "NOT_SATURATED", left_out_by_name)
    cells = subcircuits(read_lines(CASES / "headroom_cells.spice"))
    return listed_devices(cells)


# Netlist reading

def test_include_and_continuation_are_read():
    cells = subcircuits(read_lines(CASES / "headroom_cells.spice"))
    assert set(cells) == {"stage", "drawn", "cocshaper", "pull"}
    assert [name for name, _, _ in cells["drawn"]["instances"]] == ["x0", "x1", "x2", "x3"]
    assert cells["drawn"]["instances"][1][1] == "sg13_lv_nmos"


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text(".include nowhere.spice\n")
    with pytest.raises(HeadroomError, match="missing"):
        read_lines(deck)


# Devices judged and left out

def test_listed_devices_and_reasons(monkeypatch):
    listed, left_out = devices(monkeypatch)
    paths = [entry[0] for entry in listed]
    assert paths == [
        "@n.xdut.xs.xm1.nsg13_lv_nmos[vsat]",
        "@n.xdut.xd.x1.nsg13_lv_nmos[vsat]",
        "@n.xdut.xd.x3.nsg13_lv_pmos[vsat]",
        "@n.xdut.xp.xmp.nsg13_lv_pmos[vsat]",
    ]
    reasons = {(cell, name): reason for _, cell, name, _, reason in left_out}
    assert reasons == {
        ("stage", "xmd"): "diode",
        ("stage", "xms"): "switch",
        ("drawn", "x0"): "diode",
        ("drawn", "x2"): "dummy or capacitor",
    }


def test_stale_name_fails(monkeypatch):
    with pytest.raises(HeadroomError, match="stage.xmgone"):
        devices(monkeypatch, {"stage": {"xms": "switch", "xmgone": "removed"}})


def test_port_count_mismatch_fails(monkeypatch, tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text(".subckt leaf a b\nXM1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n"
                    ".subckt cocshaper a\nXl a leaf\n.ends\n")
    monkeypatch.setattr(headroom, "NOT_SATURATED", {})
    with pytest.raises(HeadroomError, match="1 nets for 2 ports"):
        listed_devices(subcircuits(read_lines(deck)))


def test_no_device_fails(monkeypatch, tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text(".subckt cocshaper a\nXR a a rppd\n.ends\n")
    monkeypatch.setattr(headroom, "NOT_SATURATED", {})
    with pytest.raises(HeadroomError, match="no device"):
        listed_devices(subcircuits(read_lines(deck)))


# Margins printed by the deck

def test_read_margins():
    listed = [("a",), ("b",)]
    text = "margin 0 0.12 0.05\nsomething else\nmargin 1 -0.02 0.3\n"
    assert read_margins(text, listed) == [(0.12, 0.05), (-0.02, 0.3)]


@pytest.mark.parametrize("text, message", [
    ("margin 0 0.12 0.05\n", "no margin printed for 1"),
    ("margin 0 0.12 0.05\nmargin 1 nan 0.1\n", "not a number"),
    ("margin 0 0.12 0.05\nmargin 1 0.1x 0.1\n", "unreadable"),
])
def test_read_margins_fails(text, message):
    with pytest.raises(HeadroomError, match=message):
        read_margins(text, [("a",), ("b",)])
