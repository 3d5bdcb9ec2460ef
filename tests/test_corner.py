import shutil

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


def test_ngspice_log_keeps_printed_lines_whole(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* log order\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n"
                    + "".join(f"echo \"value_{index} = {index}.25\"\n" for index in range(400))
                    + "let broken = v(nowhere)\n.endc\n.end\n")
    log = tmp_path / "run.log"
    assert corner.ngspice(deck, log) == 0
    lines = log.read_text().splitlines()
    printed = [line for line in lines if line.startswith("value_")]
    assert printed == [f"value_{index} = {index}.25" for index in range(400)]
    errors = [number for number, line in enumerate(lines) if "nowhere" in line]
    assert errors and min(errors) > lines.index("value_399 = 399.25")
