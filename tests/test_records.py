import pytest

from cocshaper import records


def test_headers_follow_the_specification_corners():
    corners = records.corners()
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    slow = records.header_text(corners["ss_cold"])
    assert "cornerMOSlv.lib mos_ss" in slow
    assert "cornerRES.lib res_wcs" in slow and "cornerCAP.lib cap_wcs" in slow
    assert ".temp -20" in slow and ".param vdd=1.08" in slow
    typical = records.header_text(corners["tt"])
    assert "res_typ" in typical and "mos_tt" in typical and ".param vdd=1.2" in typical


def test_missing_netlists_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(records.RecordError, match="make netlists extracted"):
        records.netlist_text()


def test_unknown_record_is_refused(capsys):
    assert records.main(["everything", "build/records"]) == 2
