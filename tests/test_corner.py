import pytest

from ruddertune import corner, trim


def test_typical_header():
    text = corner.header("typical")
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert "cornerRES.lib res_typ\n" in text and "cornerCAP.lib cap_typ\n" in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text


def test_slow_hot_header():
    text = corner.header("slow_hot")
    assert "mos_ss\n" in text and "res_wcs\n" in text and "cap_wcs\n" in text
    assert ".temp 85\n" in text and ".param vdd=1.08\n" in text


def test_unknown_corner_fails():
    with pytest.raises(corner.CornerError, match="nocorner"):
        corner.header("nocorner")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(corner.CornerError, match="nokit"):
        corner.header("typical")


def test_netlist_holds_every_block():
    text = corner.netlist()
    for cell in ("lna_core", "lna_buffer", "lna_filter", "lna_decap"):
        assert f".subckt {cell} " in text


def test_drawn_core_comes_extracted():
    text = corner.netlist()
    assert "extracted by Magic" in text or "xamp_cas" in text
    assert ".subckt lna_amp " not in text


def test_drawn_cell_without_extraction_fails(monkeypatch):
    config = {"library": {"cells": ["nocell"], "schematic": "circuits/{cell}.spice"},
              "cell": [{"name": "nocell", "layout": "build/layout/nocell.gds"}]}
    monkeypatch.setattr(corner, "_configuration", lambda: config)
    with pytest.raises(corner.CornerError, match="extracted/nocell.spice"):
        corner.netlist()


def test_trim_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main(["trim"]) == 2
    assert trim.main(["trim", "--corner", "nocorner"]) == 2
    assert "nocorner" in capsys.readouterr().err
