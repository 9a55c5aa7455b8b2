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


def test_nine_charge_record_needs_the_transistor_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "LINEARITY_LOG", tmp_path / "linearity_{corner}" / "run.log")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(records.RecordError, match="make plots"):
        records.record_inl_nine(tmp_path / "records", tmp_path / "cocshaper.osdi")


def test_nine_charge_deck_has_the_linearity_charges():
    deck = (records.ROOT / "benches" / "model" / "records_inl_nine.spice").read_text()
    bench = (records.ROOT / "benches" / "linearity.spice").read_text()
    charges = [line.split()[2:] for line in deck.splitlines() if line.startswith("foreach q")]
    expected = [line.split()[2:] for line in bench.splitlines() if line.startswith("foreach q")]
    assert charges == expected
    assert len(charges[0]) == 9
