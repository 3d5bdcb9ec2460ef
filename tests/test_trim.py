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

TRIM_LABEL = "the trim card (1.2 V, 27 C)"
HOT_LABEL = "the hot card (1.08 V, 85 C)"


def card(label, peaks_by_bias, gains, calls):
    """An evaluator that answers from tables and records which scan ran on it."""
    def peaks(bias_code):
        calls.append((label, "tank", bias_code))
        return peaks_by_bias[bias_code]

    def gains_at(tank_code):
        calls.append((label, "bias", tank_code))
        return gains

    return trim.Evaluator(label, peaks, gains_at)


def test_choose_rescans_at_the_chosen_bias():
    calls = []
    peaks = {15: {3: 2.44e9, 4: 2.49e9}, 2: {3: 2.425e9, 4: 2.468e9}}
    trim_card = card(TRIM_LABEL, peaks, {}, calls)
    hot_card = card(HOT_LABEL, {}, {0: 15.0, 1: 15.8, 2: 16.2}, calls)
    result = trim.choose(trim_card, hot_card)
    assert (result.tank_code, result.bias_code) == (4, 2)
    assert calls == [(TRIM_LABEL, "tank", 15), (HOT_LABEL, "bias", 3), (TRIM_LABEL, "tank", 2),
                     (HOT_LABEL, "bias", 4)]
    assert result.choices == [f"tank code 3 chosen on {TRIM_LABEL} at bias code 15",
                              f"bias code 2 chosen on {HOT_LABEL} at tank code 3",
                              f"tank code 4 chosen again on {TRIM_LABEL} at bias code 2",
                              f"bias code 2 chosen again on {HOT_LABEL} at tank code 4"]
    assert result.peaks_hz == peaks[2]
    assert result.notes == []


def hot_card_by_tank(gains_by_tank, calls):
    """A hot card whose gains at 2.45 GHz depend on the tank code."""
    def gains_at(tank_code):
        calls.append((HOT_LABEL, "bias", tank_code))
        return gains_by_tank[tank_code]

    return trim.Evaluator(HOT_LABEL, lambda bias_code: {}, gains_at)


# The trim bench's scans at typical with the tank's wire load at 18 fF, a die whose
# peaks sit about 1 MHz below the typical die's. Lowering the bias code pulls every
# peak up, so code 4 wins at bias code 15 and code 3 at bias codes 1 and 3.
LOW_DIE_PEAKS = {15: {3: 2.42784e9, 4: 2.47189e9}, 1: {3: 2.43197e9, 4: 2.47585e9},
                 3: {3: 2.43129e9, 4: 2.47522e9}}
LOW_DIE_HOT = {4: {0: 15.762, 1: 16.006}, 3: {0: 15.431, 1: 15.671, 2: 15.895, 3: 16.107}}


def test_choose_holds_the_margin_when_the_rescan_moves_the_tank():
    calls = []
    result = trim.choose(card(TRIM_LABEL, LOW_DIE_PEAKS, {}, calls), hot_card_by_tank(LOW_DIE_HOT, calls))
    assert LOW_DIE_HOT[result.tank_code][result.bias_code] >= trim.GAIN_FLOOR_DB
    assert (result.tank_code, result.bias_code) == (3, 3)
    assert result.hot_gain_db == 16.107
    assert calls == [(TRIM_LABEL, "tank", 15), (HOT_LABEL, "bias", 4), (TRIM_LABEL, "tank", 1),
                     (HOT_LABEL, "bias", 3), (TRIM_LABEL, "tank", 3)]
    assert result.choices[-1] == f"bias code 3 chosen again on {HOT_LABEL} at tank code 3"
    assert result.notes == []


def test_choose_stops_a_tank_code_that_keeps_moving():
    # code 4 wins at bias codes 15 and 3, code 3 at bias code 1, so the pair never settles
    peaks = {15: {3: 2.4278e9, 4: 2.4719e9}, 3: {3: 2.4270e9, 4: 2.4720e9}, 1: {3: 2.4320e9, 4: 2.4759e9}}
    calls = []
    result = trim.choose(card(TRIM_LABEL, peaks, {}, calls), hot_card_by_tank(LOW_DIE_HOT, calls))
    assert [call for call in calls if call[1] == "tank"] == [(TRIM_LABEL, "tank", bias)
                                                              for bias in (15, 1, 3, 1, 3)]
    assert (result.tank_code, result.bias_code) == (4, 1)
    assert result.hot_gain_db == LOW_DIE_HOT[4][1]
    assert any(f"after {trim.TANK_ROUNDS} rescans" in note and "bias code 3" in note for note in result.notes)


@pytest.mark.parametrize("gains, hot_gain", [({0: 15.762, 1: 16.006}, 16.006), ({0: 16.006, 1: 15.762}, 15.762)])
def test_hot_gain_is_read_at_the_chosen_bias_code(gains, hot_gain):
    assert trim.Trim(4, 1, {}, gains).hot_gain_db == hot_gain


def test_hot_gain_without_a_scan_at_the_chosen_code_fails():
    with pytest.raises(trim.TrimError, match="bias code 3"):
        trim.Trim(4, 3, {}, {0: 15.762, 1: 16.006}).hot_gain_db


def test_the_hot_card_forces_a_higher_bias_code():
    # the trim card would pass at code 3, the hot card only at code 9
    trim_gains = {code: 15.1 + 0.3 * code for code in range(16)}
    hot_gains = {code: 13.4 + 0.3 * code for code in range(16)}
    assert trim.lowest_bias(trim_gains) == 3
    calls = []
    peaks = {15: {3: 2.452e9, 4: 2.49e9}, 9: {3: 2.447e9, 4: 2.486e9}}
    result = trim.choose(card(TRIM_LABEL, peaks, trim_gains, calls), card(HOT_LABEL, {}, hot_gains, calls))
    assert result.bias_code == 9
    assert result.gains_db == hot_gains
    assert (HOT_LABEL, "bias", 3) in calls and (TRIM_LABEL, "bias", 3) not in calls
    assert f"bias code 9 chosen on {HOT_LABEL} at tank code 3" in result.choices


def test_choose_without_a_passing_bias_code_keeps_the_top_code():
    calls = []
    peaks = {15: {3: 2.45e9, 4: 2.49e9}}
    result = trim.choose(card(TRIM_LABEL, peaks, {}, calls),
                         card(HOT_LABEL, {}, {code: 12.0 + 0.2 * code for code in range(16)}, calls))
    assert (result.tank_code, result.bias_code) == (3, 15)
    assert any("no bias code reaches 16 dB" in note and HOT_LABEL in note for note in result.notes)
    # the nominal code's scan stands, so the tank is not scanned twice
    assert [call for call in calls if call[1] == "tank"] == [(TRIM_LABEL, "tank", 15)]


@pytest.mark.parametrize("edge", [0, 7])
def test_choose_reports_an_edge_code(edge):
    calls = []
    peaks = {15: {edge: 2.45e9, 3: 2.6e9}, 0: {edge: 2.45e9, 3: 2.6e9}}
    result = trim.choose(card(TRIM_LABEL, peaks, {}, calls), card(HOT_LABEL, {}, {0: 20.0}, calls))
    assert result.tank_code == edge
    assert any("edge" in note for note in result.notes)


# cards at their conditions

def fake_fit(fitted):
    def fit(run, header, benches):
        fitted.append(trim.conditions(header.read_text()))
        return trim.fit.Card({name: 1.0 for name in trim.fit.CARD_ORDER})
    return fit


@pytest.mark.parametrize("vdd, temp, fits, shared", [
    (1.08, 85.0, [(1.08, 85.0), (1.2, 27.0)], "hot"),
    (1.2, 27.0, [(1.2, 27.0), (1.08, 85.0)], "trim"),
    (1.32, -20.0, [(1.32, -20.0), (1.2, 27.0), (1.08, 85.0)], None),
])
def test_a_card_at_the_corner_own_conditions_is_fitted_once(tmp_path, monkeypatch, capsys, vdd, temp, fits,
                                                             shared):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.lib x mos_ss\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    fitted = []
    monkeypatch.setattr(trim.fit, "fit", fake_fit(fitted))
    sim = trim.Simulator(header, tmp_path / "cells.spice", tmp_path / "runs")
    cards = trim.fit_cards(sim, header, tmp_path)
    assert fitted == fits
    for name in ("trim", "hot"):
        assert (cards[name].path == cards["corner"].path) == (name == shared)
        assert ("the corner's own" in cards[name].label) == (name == shared)
    assert cards["hot"].label.startswith("the hot card (1.08 V, 85 C")
    assert ".lib x mos_ss" in cards["hot"].header.read_text()


def test_deck_body_sets_the_codes():
    body = trim.deck_body("ac", 6, 11)
    assert ".param tank_code=6 bias_code=11" in body
    assert not body.startswith("*")


def test_deck_body_without_a_code_line_fails(tmp_path, monkeypatch):
    (tmp_path / "ac.sp").write_text("* deck\n.param tank_code=4\n.end\n")
    monkeypatch.setattr(trim, "BENCHES", tmp_path)
    with pytest.raises(trim.TrimError, match="ac.sp"):
        trim.deck_body("ac", 1, 1)


def test_moved_header_keeps_the_process():
    header = "* slow_hot\n.lib x mos_ss\n.temp 85\n.param vdd=1.08\n"
    moved = trim.moved_header(header, 1.2, 27.0)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved
    assert ".lib x mos_ss" in moved
    assert trim.conditions(moved) == (1.2, 27.0)
    assert trim.conditions(header) == (1.08, 85.0)


@pytest.mark.parametrize("header", [".lib x mos_tt\n.param vdd=1.2\n", ".temp 27\n.lib x mos_tt\n",
                                    ".temp 27\n.temp 85\n.param vdd=1.2\n", ".temp hot\n.param vdd=1.2\n"])
def test_header_without_one_supply_and_temperature_fails(header):
    with pytest.raises(trim.TrimError):
        trim.conditions(header)
    with pytest.raises(trim.TrimError):
        trim.moved_header(header, 1.08, 85.0)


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


# power-down pin

def no_simulation(*args, **kwargs):
    raise AssertionError("the trim simulated with PD high")


@pytest.mark.parametrize("level", ["1.0", "1", "0.5"])
def test_pd_high_is_refused_before_any_simulation(tmp_path, monkeypatch, capsys, level):
    monkeypatch.setenv("SIGNOFF_PD", level)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim.corner, "ngspice", no_simulation)
    monkeypatch.setattr(trim, "fit_cards", no_simulation)
    assert trim.main(["trim"]) == 2
    assert "PD is high" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_pd_level_that_is_no_number_is_refused(monkeypatch):
    monkeypatch.setattr(trim.corner, "ngspice", no_simulation)
    assert "not a number" in trim.power_down({"SIGNOFF_PD": "high"})


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_PD": "0"}, {"SIGNOFF_PD": "0.0"}])
def test_pd_low_or_unset_passes(environ):
    assert trim.power_down(environ) is None


def test_pd_low_goes_on_to_the_fit(tmp_path, monkeypatch, capsys):
    def stop(*args, **kwargs):
        raise trim.TrimError("reached the fit")

    monkeypatch.setenv("SIGNOFF_PD", "0.0")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "fit_cards", stop)
    assert trim.main(["trim"]) == 1
    assert "reached the fit" in capsys.readouterr().err
