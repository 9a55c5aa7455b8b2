"""LU.b and wide-metal spacing on small layouts typed out here."""

import klayout.db as db
import pytest

from cocshaper import ihp_rules

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


class Sheet:
    """A one-cell layout drawn in um, written to GDS."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y, contacted=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        if contacted:
            self.box(CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)
        self.box(METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)

    def write(self, path):
        self.layout.write(str(path))
        return path


def findings(path):
    _, result = ihp_rules.check(path)
    return {finding.rule: finding.count for finding in result}


# LU.b

def test_n_plus_near_a_tie_passes(tmp_path):
    sheet = Sheet()
    sheet.tie(0, 0)
    sheet.box(ACTIV, 10, 0, 12, 2)
    assert findings(sheet.write(tmp_path / "near.gds"))["LU.b"] == 0


def test_n_plus_strip_reaching_past_20_um_fails(tmp_path):
    sheet = Sheet()
    sheet.tie(0, 0)
    sheet.box(ACTIV, 2, 0, 30, 1)
    path = sheet.write(tmp_path / "strip.gds")
    assert findings(path)["LU.b"] == 1

    # the far part starts 20 um beyond the tie's right edge
    _, result = ihp_rules.check(path)
    place = result[0].places[0]
    left = float(place.strip("(").split(",")[0])
    assert left == pytest.approx(21.0, abs=0.01)


def test_uncontacted_tie_does_not_count(tmp_path):
    sheet = Sheet()
    sheet.tie(0, 0, contacted=False)
    sheet.tie(100, 100)
    sheet.box(ACTIV, 5, 0, 7, 2)
    assert findings(sheet.write(tmp_path / "open_tie.gds"))["LU.b"] == 1


def test_tie_inside_nwell_does_not_count(tmp_path):
    sheet = Sheet()
    sheet.tie(100, 100)
    sheet.tie(0, 0)
    sheet.box(NWELL, -1, -1, 2, 2)
    sheet.box(ACTIV, 5, 0, 7, 2)
    assert findings(sheet.write(tmp_path / "well_tie.gds"))["LU.b"] == 1


def test_n_plus_inside_nwell_is_not_judged(tmp_path):
    sheet = Sheet()
    sheet.tie(0, 0)
    sheet.box(NWELL, 40, 0, 60, 10)
    sheet.box(ACTIV, 45, 2, 50, 4)
    assert findings(sheet.write(tmp_path / "ntap.gds"))["LU.b"] == 0


# wide-metal spacing

def wide_pair(layer, width, space, run, thin=0.2):
    sheet = Sheet()
    sheet.tie(-50, -50)
    sheet.box(layer, 0, 0, run, width)
    sheet.box(layer, 0, width + space, run, width + space + thin)
    return sheet


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected):
    path = wide_pair(METAL1, 0.5, space, 5).write(tmp_path / "m1e.gds")
    assert findings(path)["M1.e"] == expected


def test_metal1_short_run_is_exempt(tmp_path):
    path = wide_pair(METAL1, 0.5, 0.21, 0.9).write(tmp_path / "m1e_short.gds")
    assert findings(path)["M1.e"] == 0


def test_metal1_narrow_lines_are_exempt(tmp_path):
    path = wide_pair(METAL1, 0.28, 0.21, 5).write(tmp_path / "m1e_narrow.gds")
    assert findings(path)["M1.e"] == 0


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.61, 0)])
def test_metal1_beside_a_very_wide_line(tmp_path, space, expected):
    path = wide_pair(METAL1, 12, space, 12).write(tmp_path / "m1f.gds")
    assert findings(path)["M1.f"] == expected


@pytest.mark.parametrize("width, expected", [(0.4, 1), (0.38, 0)])
def test_metal2_width_threshold(tmp_path, width, expected):
    path = wide_pair(METAL2, width, 0.23, 5).write(tmp_path / "m2e.gds")
    assert findings(path)["M2.e"] == expected


@pytest.mark.parametrize("run, expected", [(60, 1), (40, 0)])
def test_topmetal2_run_threshold(tmp_path, run, expected):
    path = wide_pair(TOPMETAL2, 6, 4.9, run, thin=2).write(tmp_path / "tm2.gds")
    assert findings(path)["TM2.bR"] == expected


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert ihp_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_missing_layer_fails(tmp_path, capsys):
    sheet = Sheet()
    sheet.box(ACTIV, 0, 0, 1, 1)
    sheet.box(METAL1, 0, 0, 1, 1)
    path = sheet.write(tmp_path / "no_cont.gds")
    assert ihp_rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "Cont" in out and "pSD" in out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert ihp_rules.main([str(path)]) == 1
    assert "could not be read" in capsys.readouterr().out


def test_clean_layout_passes_main(tmp_path, capsys):
    sheet = Sheet()
    sheet.tie(0, 0)
    path = sheet.write(tmp_path / "clean.gds")
    assert ihp_rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().endswith("ihp rules PASS")
