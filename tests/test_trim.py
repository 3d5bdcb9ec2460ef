import pytest

from ruddertune import figures, rf, trim


# tank code by nearest peak

@pytest.mark.parametrize("peaks, chosen", [
    ({3: 2.430e9, 4: 2.476e9}, 3),
    ({3: 2.424e9, 4: 2.470e9}, 4),
])
def test_nearest_peak_in_both_orders(peaks, chosen):
    assert trim.nearest_peak(peaks) == chosen


def test_nearest_peak_is_not_the_largest_gain():
    # code 2 lies 10 MHz below 2.45 GHz and code 3 lies 12 MHz above it
    assert trim.nearest_peak({2: 2.440e9, 3: 2.462e9, 4: 2.505e9}) == 2


def test_nearest_peak_tie_takes_the_lower_code():
    assert trim.nearest_peak({5: 2.47e9, 4: 2.43e9}) == 4


def test_nearest_peak_needs_a_scan():
    with pytest.raises(trim.TrimError):
        trim.nearest_peak({})


# bias code by gain floor

@pytest.mark.parametrize("gains, chosen", [
    ({0: 15.2, 1: 16.1, 2: 16.9, 3: 17.5}, 1),
    ({0: 17.5, 1: 16.9, 2: 16.1, 3: 15.2}, 0),
    ({0: 15.9, 1: 15.99, 2: 16.0, 3: 16.4}, 2),
])
def test_lowest_bias_in_both_orders(gains, chosen):
    assert trim.lowest_bias(gains) == chosen


def test_lowest_bias_none_reaches_the_floor():
    assert trim.lowest_bias({code: 14.0 + 0.1 * code for code in range(16)}) is None


# whole procedure

def scanners(peaks_by_bias, gains):
    calls = []

    def scan_tank(bias_code):
        calls.append(("tank", bias_code))
        return peaks_by_bias[bias_code]

    def scan_bias(tank_code):
        calls.append(("bias", tank_code))
        return gains

    return scan_tank, scan_bias, calls


def test_choose_rescans_at_the_chosen_bias():
    peaks = {0: {3: 2.44e9, 4: 2.49e9}, 2: {3: 2.425e9, 4: 2.468e9}}
    scan_tank, scan_bias, calls = scanners(peaks, {0: 15.0, 1: 15.8, 2: 16.2})
    result = trim.choose(scan_tank, scan_bias)
    assert (result.tank_code, result.bias_code) == (4, 2)
    assert calls == [("tank", 0), ("bias", 3), ("tank", 2)]
    assert result.notes == []


def test_choose_without_a_passing_bias_code_keeps_the_top_code():
    peaks = {0: {3: 2.45e9}, 15: {3: 2.455e9}}
    scan_tank, scan_bias, _ = scanners(peaks, {code: 12.0 for code in range(16)})
    result = trim.choose(scan_tank, scan_bias)
    assert result.bias_code == 15
    assert any("no bias code" in note for note in result.notes)


@pytest.mark.parametrize("edge", [0, 7])
def test_choose_reports_an_edge_code(edge):
    peaks = {0: {edge: 2.45e9, 3: 2.6e9}}
    scan_tank, scan_bias, _ = scanners(peaks, {0: 20.0})
    result = trim.choose(scan_tank, scan_bias)
    assert result.tank_code == edge
    assert any("edge" in note for note in result.notes)


# decks and header

def test_deck_body_sets_the_codes():
    body = trim.deck_body("ac", 6, 11)
    assert ".param tank_code=6 bias_code=11" in body
    assert not body.startswith("*")


def test_deck_body_without_a_code_line_fails(tmp_path, monkeypatch):
    (tmp_path / "ac.sp").write_text("* deck\n.param tank_code=4\n.end\n")
    monkeypatch.setattr(trim, "BENCHES", tmp_path)
    with pytest.raises(trim.TrimError, match="ac.sp"):
        trim.deck_body("ac", 1, 1)


def test_trim_header_moves_supply_and_temperature():
    header = "* slow_hot\n.lib x mos_ss\n.temp 85\n.param vdd=1.08\n"
    moved = trim.trim_header(header)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved
    assert ".lib x mos_ss" in moved


def test_trim_header_without_temperature_fails():
    with pytest.raises(trim.TrimError):
        trim.trim_header(".lib x mos_tt\n.param vdd=1.2\n")


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_mw = 7.25\n")
    assert figures.printed(log, "power_mw") == 7.25
    for garbled in ("power_mw = nan\n", "power_mw = 7.25 mW?\n", "power_mw = seven\n", "other = 1\n",
                    "power_mw = 7.25\npower_mw = 7.30\n"):
        log.write_text(garbled)
        with pytest.raises(rf.MeasurementError):
            figures.printed(log, "power_mw")
    with pytest.raises(OSError):
        figures.printed(tmp_path / "missing.log", "power_mw")


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    netlist.write_text("* empty netlist\n")
    sim = trim.Simulator(header, netlist, tmp_path / "runs")
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        sim.run("broken", "v1 a 0 dc 1\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("order", [0, 1])
def test_bias_shift_takes_the_largest_move(tmp_path, order):
    reference = tmp_path / "ac"
    runs = [tmp_path / "sparam", tmp_path / "stability"]
    for folder in [reference] + runs:
        folder.mkdir()
    (reference / "run.log").write_text("vout_dc_v = 0.5\nisup_ma = 6.0\n")
    moved = ["vout_dc_v = 0.505\nisup_ma = 6.0\n", "vout_dc_v = 0.5\nisup_ma = 5.88\n"]
    if order:
        moved.reverse()
    for folder, text in zip(runs, moved):
        (folder / "run.log").write_text(text)
    assert trim.bias_shift_pct(reference, runs) == pytest.approx(2.0)
