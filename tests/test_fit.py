import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ruddertune import corner, fit, rf, trim

ROOT = Path(__file__).resolve().parents[1]
W0 = fit.W0
FREQUENCIES = (2.40e9, 2.45e9, 2.50e9)


# equations on synthetic networks with known answers

def test_tank_rest_recovers_capacitance_and_conductance():
    capacitance, conductance = 0.9e-12, 0.5e-3
    z_tank = 1 / (fit.coil_admittance(**fit.LOAD_COIL) + conductance + 1j * W0 * capacitance)
    found = fit.tank_rest(z_tank)
    assert found[0] == pytest.approx(capacitance, rel=1e-9)
    assert found[1] == pytest.approx(conductance, rel=1e-9)


def test_tank_rest_at_the_coil_resonance():
    # the rest that resonates with the load coil at exactly 2.45 GHz leaves a real tank
    coil = fit.coil_admittance(**fit.LOAD_COIL)
    capacitance = -coil.imag / W0
    z_tank = 1 / (coil + 1j * W0 * capacitance + 1e-3)
    assert abs(z_tank.imag) < 1e-9 * abs(z_tank)
    assert fit.tank_rest(z_tank)[0] == pytest.approx(capacitance, rel=1e-9)


def test_series_capacitance_with_ls():
    capacitance = 0.4e-12
    reactance = W0 * fit.LS - 1 / (W0 * capacitance)
    assert fit.series_capacitance(reactance) == pytest.approx(capacitance, rel=1e-9)


def _states(z_loop, feedback, beta, z_open, z_source=60 + 90j):
    """Both drive states of a known loop, feedback, stage and tank behind a source impedance."""
    denominator = z_source + z_loop - feedback * z_open * beta
    i_a = 1 / denominator
    t_a = -z_open * beta * i_a
    i_b = -feedback * z_open / denominator
    t_b = z_open * (1 - beta * i_b)
    return fit.TwoStates(1 - z_source * i_a, i_a, t_a, -z_source * i_b, i_b, t_b)


@pytest.mark.parametrize("feedback", [0.015 + 0.007j, -0.015 - 0.007j])
def test_two_states_recover_a_known_network(feedback):
    z_loop, beta, z_open = 49 - 150j, -2.0 - 3.6j, 350 - 60j
    states = _states(z_loop, feedback, beta, z_open)
    assert states.open_tank() == pytest.approx(z_open, rel=1e-9)
    assert states.beta() == pytest.approx(beta, rel=1e-9)
    found_loop, found_feedback = states.loop()
    assert found_loop == pytest.approx(z_loop, rel=1e-9)
    assert found_feedback == pytest.approx(feedback, rel=1e-9)


def test_two_states_without_feedback_read_the_tank_directly():
    states = _states(49 - 150j, 0, -2.0 - 3.6j, 350 - 60j)
    assert states.i_b == 0
    assert states.open_tank() == states.t_b
    assert states.loop()[0] == pytest.approx(states.v_a / states.i_a, rel=1e-9)


def test_series_capacitance_needs_a_capacitive_remainder():
    with pytest.raises(fit.FitError):
        fit.series_capacitance(W0 * 2e-9, 1e-9)


def test_two_states_without_input_current_fail():
    plot = _plot(FREQUENCIES, **{"v(rfin)": [1, 1, 1], "i(vin)": [0, 0, 0], "v(tank)": [1, 1, 1]})
    with pytest.raises(fit.FitError, match="no input current"):
        fit.two_states(plot, plot)


TOP_RATIO = (fit.DAC_BASE + 15) / fit.DAC_BASE


@pytest.mark.parametrize("zero, top", [(10.0, 10.0 * TOP_RATIO ** 0.5), (10.0 * TOP_RATIO ** 0.5, 10.0)])
def test_power_law_in_both_directions(zero, top):
    power = fit.exponent(zero, top)
    assert fit.exponent(-zero, -top) == pytest.approx(power, rel=1e-9)
    assert abs(power) == pytest.approx(0.5, rel=1e-9)
    assert math.copysign(1, power) == (1 if top > zero else -1)
    assert fit.power_law(zero, power, 15) == pytest.approx(top, rel=1e-9)
    middle = (fit.DAC_BASE + 8) / fit.DAC_BASE
    assert fit.power_law(zero, power, 8) == pytest.approx(zero * middle ** power, rel=1e-9)


def test_dac_ratio_of_a_sixteen_step_base():
    # the base as drawn today; a different DAC_BASE moves the ends of the range
    if fit.DAC_BASE != 16:
        pytest.skip("DAC_BASE is not 16")
    assert fit.dac_ratio(0) == 1.0
    assert fit.dac_ratio(15) == pytest.approx(31 / 16)


def test_power_law_needs_two_values_of_one_sign():
    with pytest.raises(fit.FitError):
        fit.exponent(0.0, 1.0)
    with pytest.raises(fit.FitError):
        fit.exponent(1.0, -1.0)
    with pytest.raises(fit.FitError):
        fit.exponent(-1.0, 1.0)


def test_channel_gamma_closes_a_known_budget():
    temperature = 27.0
    four_kt = 4 * rf.BOLTZMANN * (temperature + 273.15)
    states = _states(49 - 150j, 0.015 + 0.007j, -2.0 - 3.6j, 350 - 60j)
    gm, r_vddf, g_vddf, gamma = 0.03, 0.2, 3e-3, 0.7
    current_gain = abs(states.t_a / (states.i_a * states.t_b)) ** 2
    budget = ((1 / states.open_tank()).real + current_gain * fit.input_loop_noise(states.v_a / states.i_a)
              + g_vddf**2 * r_vddf + gamma * gm)
    noise = four_kt * abs(states.t_b) ** 2 * budget
    assert fit.channel_gamma(noise, states, gm, r_vddf, g_vddf, temperature) == pytest.approx(gamma, rel=1e-9)
    # the same noise read at -20 C leaves more for the channel
    assert fit.channel_gamma(noise, states, gm, r_vddf, g_vddf, -20.0) > gamma
    # twice the noise is not the same gamma
    assert fit.channel_gamma(2 * noise, states, gm, r_vddf, g_vddf, temperature) > 1.5 * gamma


# bench results that cannot give a card

def _plot(frequencies, **vectors):
    columns = {"frequency": np.asarray(frequencies, dtype=complex)}
    columns.update((name, np.asarray(values, dtype=complex)) for name, values in vectors.items())
    return rf.Plot("AC Analysis", columns)


def test_value_at_the_carrier():
    plot = _plot(FREQUENCIES, **{"v(tank)": [1, 2 + 1j, 3]})
    assert fit.at_carrier(plot, "v(tank)") == 2 + 1j


def test_value_off_the_grid_fails():
    plot = _plot((2.40e9, 2.44e9, 2.50e9), **{"v(tank)": [1, 2, 3]})
    with pytest.raises(fit.FitError):
        fit.at_carrier(plot, "v(tank)")


def test_value_that_is_not_a_number_fails():
    plot = _plot(FREQUENCIES, **{"v(tank)": [1, math.nan, 3]})
    with pytest.raises(fit.FitError):
        fit.at_carrier(plot, "v(tank)")


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(ValueError):
        fit.tank(tmp_path)
    with pytest.raises(ValueError):
        fit.buffer(tmp_path)


def test_card_lacking_a_parameter_fails():
    card = fit.Card({name: 1.0 for name in fit.CARD_ORDER if name != "gamma"})
    with pytest.raises(fit.FitError, match="gamma"):
        card.text("test")


# third-order term

def _write_tran(path: Path, time: np.ndarray, **vectors: np.ndarray) -> None:
    """An ngspice ASCII raw file of one transient plot."""
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


LEVELS_DBM = (-40.0, -28.0)


def _emf(dbm: float) -> float:
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def _cubic_runs(folder: Path, ratio: float, transfer: float, levels_dbm=LEVELS_DBM) -> None:
    """Compression runs of a memoryless cubic i = gm v + gm3 v^3 into 300 ohm, v = transfer * EMF."""
    gm = 0.03
    time = np.arange(0, 25e-9 + 1e-15, 2e-12)
    for name, dbm in zip(fit.COMPRESSION_RUNS, levels_dbm):
        source = _emf(dbm) * np.sin(2 * np.pi * rf.CARRIER * time)
        voltage = transfer * source
        output = 0.6 + 300 * (gm * voltage + ratio * gm * voltage**3)
        _write_tran(folder / name, time, **{"v(out)": output, "vs": source})


@pytest.mark.parametrize("ratio", [-25.0, 12.0])
def test_cubic_gives_back_its_known_gm3(tmp_path, ratio):
    _cubic_runs(tmp_path, ratio, 1.6)
    levels = fit.compression_levels(tmp_path)
    assert [emf for emf, _ in levels] == pytest.approx([_emf(dbm) for dbm in LEVELS_DBM], rel=1e-6)
    assert fit.cubic_ratio(levels, 1.6) == pytest.approx(ratio, rel=1e-3)
    # twice the transfer onto C_in is a quarter of the ratio, so |H| enters squared
    assert fit.cubic_ratio(levels, 3.2) == pytest.approx(ratio / 4, rel=1e-3)


def test_cubic_ratio_is_the_same_in_both_orders(tmp_path):
    _cubic_runs(tmp_path, -25.0, 1.6)
    levels = fit.compression_levels(tmp_path)
    assert fit.cubic_ratio(levels[::-1], 1.6) == pytest.approx(fit.cubic_ratio(levels, 1.6), rel=1e-9)


def test_cubic_ratio_needs_two_levels_10_db_apart():
    levels = [(_emf(-40.0), 10.0), (_emf(-31.0), 9.9)]
    with pytest.raises(fit.FitError, match="apart"):
        fit.cubic_ratio(levels, 1.6)
    with pytest.raises(fit.FitError, match="two levels"):
        fit.cubic_ratio(levels[:1], 1.6)
    with pytest.raises(fit.FitError):
        fit.cubic_ratio([(_emf(-40.0), 10.0), (_emf(-28.0), math.nan)], 1.6)


def test_iip3_and_p1db_of_a_known_cubic():
    # gm3 / gm = -25 per V^2 and 1.6 V on C_in per volt of EMF, worked by hand:
    # IIP3 at a^2 = 4 / 75, EMF 0.1443 V, 52.1 uW; P1dB at a^2 = 0.10875 / 18.75, EMF 0.04760 V, 5.66 uW
    assert fit.iip3_dbm(-25.0, 1.6) == pytest.approx(-12.83, abs=0.01)
    assert fit.p1db_dbm(-25.0, 1.6) == pytest.approx(-22.47, abs=0.01)
    assert fit.iip3_dbm(-25.0, 1.6) - fit.p1db_dbm(-25.0, 1.6) == pytest.approx(9.64, abs=0.01)
    # an expanding cubic has the same intercept and no compression point; no cubic has neither
    assert fit.iip3_dbm(25.0, 1.6) == pytest.approx(fit.iip3_dbm(-25.0, 1.6))
    assert fit.p1db_dbm(25.0, 1.6) is None
    assert fit.iip3_dbm(0.0, 1.6) is None


def test_available_power_of_the_port():
    # 20 mV of EMF behind 50 ohm: 1 uW available
    assert fit.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)


def test_missing_compression_output_fails(tmp_path):
    with pytest.raises(ValueError):
        fit.compression_levels(tmp_path)
    _cubic_runs(tmp_path, -25.0, 1.6)
    (tmp_path / fit.COMPRESSION_RUNS[1]).unlink()
    with pytest.raises(ValueError):
        fit.compression_levels(tmp_path)


@pytest.mark.parametrize("case", ["truncated.raw.txt", "not_a_number.raw.txt", "two_plots.raw.txt"])
def test_garbled_compression_output_fails(tmp_path, cases, case):
    _cubic_runs(tmp_path, -25.0, 1.6)
    shutil.copy(cases / case, tmp_path / fit.COMPRESSION_RUNS[0])
    with pytest.raises(ValueError):
        fit.compression_levels(tmp_path)


def test_compression_output_without_its_vectors_or_tone_fails(tmp_path):
    time = np.arange(0, 25e-9 + 1e-15, 2e-12)
    tone = 0.01 * np.sin(2 * np.pi * rf.CARRIER * time)
    _write_tran(tmp_path / fit.COMPRESSION_RUNS[0], time, **{"v(out)": tone})
    _write_tran(tmp_path / fit.COMPRESSION_RUNS[1], time, **{"v(out)": tone, "vs": tone})
    with pytest.raises(rf.MeasurementError, match="vs"):
        fit.compression_levels(tmp_path)
    _write_tran(tmp_path / fit.COMPRESSION_RUNS[0], time, **{"v(out)": 0 * tone + 0.6, "vs": tone})
    with pytest.raises(fit.FitError, match="no tone"):
        fit.compression_levels(tmp_path)
    _write_tran(tmp_path / fit.COMPRESSION_RUNS[0], time[time < 20e-9], **{"v(out)": tone[time < 20e-9],
                                                                            "vs": tone[time < 20e-9]})
    with pytest.raises(rf.MeasurementError, match="cover"):
        fit.compression_levels(tmp_path)


# the model's comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_compare_in_both_orders(sign):
    results = {"gain_db": 26.0, "fpeak_mhz": 2440.0, "gain_db_b15": 28.0,
               "model_gain_db": 26.0 + sign * 0.6, "model_fpeak_mhz": 2440.0 + sign * 7.0,
               "model_gain_db_b15": 28.0 - sign * 0.3}
    errors = trim.compare(results)
    assert errors["model_error_db"] == pytest.approx(0.6)
    assert errors["model_fpeak_error_mhz"] == pytest.approx(7.0)
    assert errors["model_b15_error_db"] == pytest.approx(0.3)


# constants that repeat the circuits and benches

def _nano(pattern: str, text: str) -> float:
    found = re.findall(pattern, text, re.MULTILINE)
    assert len(found) == 1, pattern
    return float(found[0]) * 1e-9


def test_coil_constants_match_the_coil_models():
    coils = (ROOT / "circuits" / "coils.spice").read_text()
    load = _nano(r"^x1 p n coil l=(\S+)n q=10 cw=30f$", coils)
    ls = _nano(r"^x1 strap n coil l=(\S+)n q=10 cw=5f$", coils)
    strap = _nano(r"^lstrap p strap (\S+)n$", coils)
    assert fit.LOAD_COIL["l_load"] == pytest.approx(load)
    assert fit.LOAD_COIL["r_load"] == pytest.approx(15.394e9 * load / 10)
    assert fit.LS_LOSS == pytest.approx(15.394e9 * ls / 10)
    assert fit.LS == pytest.approx(ls + strap)


def test_board_constants_match_the_benches():
    values = []
    for path in (ROOT / "benches" / "board.spice", ROOT / "benches" / "surroundings.spice"):
        text = path.read_text()
        lg = _nano(r"^lg rfs lg_mid (\S+)n$", text)
        assert re.search(rf"^rlg lg_mid \S+ {{15\.394e9\*{lg * 1e9:g}n/30}}$", text, re.MULTILINE), path
        assert re.search(r"^cpad \S+ 0 50f$", text, re.MULTILINE), path
        values.append(lg)
    assert values[0] == values[1] == pytest.approx(fit.BOARD["lg"])
    assert fit.BOARD["r_lg"] == pytest.approx(15.394e9 * fit.BOARD["lg"] / 30)
    board = (ROOT / "benches" / "board.spice").read_text()
    assert re.search(rf"^vrf rfs 0 .* portnum 1 z0 {fit.SOURCE_OHMS:g}$", board, re.MULTILINE)


# codes on the compiled model

def _model_card(**changes: float) -> fit.Card:
    return fit.Card({name: 0.0 for name in fit.CARD_ORDER}
                    | {"r_in0": 50.0, "r_ls": 1.8, "c_in0": 0.4e-12, "l_in": 1.2e-9, "gm0": 0.04, "l_load": 3e-9,
                       "r_load": 4.6, "c_t0": 1e-12, "a_buf": 0.7, "r_iref": 4e3, "dac_base": fit.DAC_BASE}
                    | changes)


def _model_deck(tmp_path: Path, codes: str, card: fit.Card | None = None) -> tuple[trim.Simulator, Path]:
    if not corner.MODEL_OSDI.is_file():
        pytest.fail(f"{corner.MODEL_OSDI} is missing; make model builds it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "card.spice").write_text((card or _model_card()).text("test"))
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {corner.MODEL_OSDI}\n"
                                         f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    sim = trim.Simulator(tmp_path / "header.spice", tmp_path / "card.spice", tmp_path / "runs")
    body = (".include benches/board.spice\n"
            f"{codes}\n"
            ".param rf_ac=1\n"
            ".control\nac lin 3 2.40g 2.50g\nprint vdb(out)\n.endc\n.end\n")
    return sim, body


def test_model_runs_at_codes_in_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    sim, body = _model_deck(tmp_path, ".param tank_code=7 bias_code=15")
    folder = sim.run("in_range", body)
    assert "vdb(out)" in (folder / "run.log").read_text()


def _gain_and_supply(folder: Path) -> tuple[float, float]:
    text = (folder / "run.log").read_text()
    gain = float(re.search(r"^gain = (\S+)$", text, re.MULTILINE).group(1))
    supply = float(re.search(r"^supply_ma = (\S+)$", text, re.MULTILINE).group(1))
    return gain, supply


@pytest.mark.parametrize("pd, on", [(0, True), (1, False)])
def test_model_power_down_pin(tmp_path, monkeypatch, pd, on):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    sim, _ = _model_deck(tmp_path, "", _model_card(i_dd0=2e-3))
    body = (".include benches/board.spice\n"
            f".param tank_code=4 bias_code=5 pd={pd} rf_ac=1\n"
            ".control\nop\nlet supply_ma = -1000*i(vsup)\necho \"supply_ma = $&supply_ma\"\n"
            "ac lin 1 2.45g 2.45g\nlet gain = 2*mag(v(out))\necho \"gain = $&gain\"\n.endc\n.end\n")
    gain, supply = _gain_and_supply(sim.run(f"pd_{pd}", body))

    # The bench supply also feeds IREF's 100 uA, which the reference keeps in power-down.
    if on:
        assert supply == pytest.approx(2.1, abs=0.01)
        assert gain > 1
    else:
        assert supply == pytest.approx(0.1, abs=0.01)
        assert gain < 1e-9


@pytest.mark.parametrize("codes", [".param tank_code=8 bias_code=0", ".param tank_code=0 bias_code=16",
                                   ".param tank_code=3 bias_code=-1", ".param bias_code=0"])
def test_model_refuses_a_code_out_of_range_or_missing(tmp_path, monkeypatch, codes):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    sim, body = _model_deck(tmp_path, codes)
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        sim.run("out_of_range", body)


@pytest.mark.parametrize("ratio", [-25.0, 10.0])
def test_model_cubic_is_read_back_by_the_compression_bench(tmp_path, monkeypatch, ratio):
    # The card's loop has no feedback from the tank, so its stage is a memoryless cubic on C_in.
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    gm_exp = 0.4
    gm = 0.04 * fit.dac_ratio(5) ** gm_exp
    card = _model_card(gm_exp=gm_exp, gm3=ratio * gm)
    sim, _ = _model_deck(tmp_path, "", card)
    folder = sim.deck("compression", 4, 5, tmp_path / "card.spice")
    levels = fit.compression_levels(folder)
    transfer = trim.input_transfer(sim, tmp_path / "card.spice", 4, 5)
    assert 1.0 < transfer < 3.0
    assert fit.cubic_ratio(levels, transfer) == pytest.approx(ratio, rel=0.02)


def test_card_carries_the_dac_base_and_gm3_only_when_fitted():
    assert "+ dac_base=16\n" in _model_card(dac_base=16).text("test")
    assert "gm3" not in _model_card().text("test")
    assert "+ gm3=-0.5\n" in _model_card(gm3=-0.5).text("test")


def test_gate_resistance_matches_the_top_level():
    pattern = r"^rgate rfin rfin_core (\S+)$"
    top = re.findall(pattern, (ROOT / "circuits" / "ruddertune.spice").read_text(), re.MULTILINE)
    fit_benches = re.findall(pattern, (ROOT / "benches" / "surroundings.spice").read_text(), re.MULTILINE)
    assert len(top) == len(fit_benches) == 1
    assert float(top[0]) == float(fit_benches[0])
