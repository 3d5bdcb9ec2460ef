import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ruddertune import linearity, rf

ROOT = Path(__file__).resolve().parents[1]
GATE = "v(xdut.xcore.gate)"
LOW_DBM, HIGH_DBM = -45.0, -35.0


def emf_amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def samples(span=(19e-9, 70e-9), step=2e-12):
    return np.arange(span[0], span[1] + step / 2, step)


def tran(time, out, emf, gate=None):
    gate = np.full_like(time, 0.55) if gate is None else gate
    return rf.Plot(rf.TRAN_PLOT, {"time": time, "v(out)": out, "emf": emf, GATE: gate})


def cubic(dbm, a1=10.0, a3=-10.0, tones=linearity.TONES, span=(19e-9, 70e-9), step=2e-12, a5=0.0):
    """Output of y = 0.5 + a1 x + a3 x^3 + a5 x^5 for two equal tones of EMF x."""
    time = samples(span, step)
    x = emf_amplitude(dbm) * (np.sin(2 * np.pi * tones[0] * time) + np.sin(2 * np.pi * tones[1] * time))
    return tran(time, 0.5 + a1 * x + a3 * x ** 3 + a5 * x ** 5, x)


def spectrum(dbm, lower, upper, order_lower=3.0, order_upper=3.0, gain=10.0):
    """Two tones and their products with chosen strengths and orders of growth.

    Each product's amplitude is its coefficient times the tone's EMF to its order.
    """
    time = samples()
    amplitude = emf_amplitude(dbm)
    low, high = linearity.TONES
    emf = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    out = (0.5 + gain * emf
           + lower * amplitude ** order_lower * np.cos(2 * np.pi * (2 * low - high) * time + 0.3)
           + upper * amplitude ** order_upper * np.cos(2 * np.pi * (2 * high - low) * time - 1.1))
    return tran(time, out, emf)


def closed_form_dbm(a1, a3):
    # Each product is (3/4) a3 A^3 against a1 A, so they meet at A^2 = (4/3) |a1 / a3|.
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (8 * 50) / 1e-3)


def read(low_plot, high_plot, tones=linearity.TONES, window=linearity.WINDOW):
    levels = [linearity.read_level(plot, tones, window) for plot in (low_plot, high_plot)]
    return linearity.intercept(levels)


# raw files as ngspice writes them

def write_raw(path, plot):
    names = list(plot.vectors)
    points = plot.vectors["time"].size
    lines = ["Title: two_tone", f"Plotname: {plot.name}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [plot.vectors[name] for name in names]
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path):
    """A run folder with both levels of a cubic of IIP3 -10 dBm."""
    a3 = -(4 / 3) * 10.0 / (8 * 50 * 1e-3 * 0.1)
    write_raw(tmp_path / "two_tone_low.raw", cubic(LOW_DBM, a3=a3))
    write_raw(tmp_path / "two_tone_high.raw", cubic(HIGH_DBM, a3=a3))
    return tmp_path


# known intercepts

@pytest.mark.parametrize("a3", [-333.3, 333.3, -40.0])
def test_cubic_reads_its_closed_form(a3):
    results = read(cubic(LOW_DBM, a3=a3), cubic(HIGH_DBM, a3=a3))
    intercept = closed_form_dbm(10.0, a3)
    assert results["iip3_dbm"] == pytest.approx(intercept, abs=0.05)
    assert results["im3_at_low_dbc"] == pytest.approx(2 * (LOW_DBM - intercept), abs=0.1)
    assert results["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert results["level_low_dbm"] == pytest.approx(LOW_DBM, abs=1e-6)
    assert results["level_high_dbm"] == pytest.approx(HIGH_DBM, abs=1e-6)


def test_levels_in_either_order():
    forward = read(cubic(LOW_DBM), cubic(HIGH_DBM))
    backward = read(cubic(HIGH_DBM), cubic(LOW_DBM))
    assert backward == pytest.approx(forward, abs=1e-9)


def test_available_power_of_a_known_emf():
    # 1 V peak behind 50 ohm delivers 2.5 mW into a matched load.
    assert linearity.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-12)


def test_folder_reading_and_command_line(run_folder, capsys):
    assert linearity.read_folder(run_folder)["iip3_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert linearity.main(["linearity", str(run_folder)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert set(printed) >= {"iip3_dbm", "im3_slope", "gate_drift_mv", "level_low_dbm", "level_high_dbm"}
    assert float(printed["iip3_dbm"]) == pytest.approx(-10.0, abs=0.05)


# the worse side, in both orders

@pytest.mark.parametrize("lower, upper", [(4.0, 1.0), (1.0, 4.0)])
def test_intercept_takes_the_larger_product(lower, upper):
    results = read(spectrum(LOW_DBM, lower, upper), spectrum(HIGH_DBM, lower, upper))

    # IIP3 = P - (product - tone) / 2 with the product 4 A^3 against the tone 10 A
    amplitude = emf_amplitude(LOW_DBM)
    expected = LOW_DBM - 20 * math.log10(4 * amplitude ** 2 / 10) / 2
    assert results["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_tones_given_in_either_order():
    low, high = linearity.TONES
    plots = spectrum(LOW_DBM, 4.0, 1.0), spectrum(HIGH_DBM, 4.0, 1.0)
    assert read(*plots, tones=(high, low)) == pytest.approx(read(*plots, tones=(low, high)), abs=1e-9)


@pytest.mark.parametrize("order_lower, order_upper", [(2.9, 3.2), (3.2, 2.9)])
def test_slope_printed_is_the_one_farther_from_three(order_lower, order_upper):
    results = read(spectrum(LOW_DBM, 1.0, 1.0, order_lower, order_upper),
                   spectrum(HIGH_DBM, 1.0, 1.0, order_lower, order_upper))
    assert results["im3_slope"] == pytest.approx(3.2, abs=0.01)
    linearity.judge_slope(results)


@pytest.mark.parametrize("start, end", [(0.4e-3, -0.2e-3), (-0.2e-3, 0.4e-3)])
def test_gate_drift_takes_the_larger_move(start, end):
    def with_drift(plot, move):
        time = plot.vectors["time"]
        ramp = np.clip((time - 20e-9) / 50e-9, 0, 1)
        plot.vectors[GATE] = 0.55 + move * ramp + 0.01 * plot.vectors["emf"]
        return plot

    results = read(with_drift(cubic(LOW_DBM), start), with_drift(cubic(HIGH_DBM), end))

    # the first and last 10 ns are 40 ns apart on the 50 ns ramp
    assert results["gate_drift_mv"] == pytest.approx(0.4 * 0.8, abs=0.005)


# tones off the window's grid

def test_tones_half_a_bin_off_the_grid():
    tones = (2.445e9, 2.455e9)
    window = (20e-9, 120e-9)
    plots = [cubic(dbm, a3=-333.3, tones=tones, span=(19e-9, 120e-9), step=4e-12) for dbm in (LOW_DBM, HIGH_DBM)]
    results = read(*plots, tones=tones, window=window)
    assert results["iip3_dbm"] == pytest.approx(closed_form_dbm(10.0, -333.3), abs=0.05)
    assert results["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_off_grid_tone_alone_reads_its_amplitude():
    time = samples((0, 100e-9), 4e-12)
    values = 0.5 + 0.2 * np.cos(2 * np.pi * 2.445e9 * time + 0.7) + 1e-4 * np.sin(2 * np.pi * 2.435e9 * time)
    found = linearity.amplitudes(time, values, [2.445e9, 2.435e9], (0, 100e-9), "memory")
    assert found == pytest.approx([0.2, 1e-4], rel=1e-6)


# slopes outside 3 +/- 0.3

def test_fifth_order_fails():
    plots = cubic(LOW_DBM, a3=0.0, a5=-3e6), cubic(HIGH_DBM, a3=0.0, a5=-3e6)
    results = read(*plots)
    assert results["im3_slope"] == pytest.approx(5.0, abs=0.05)
    with pytest.raises(linearity.LinearityError, match="slope 5.0"):
        linearity.judge_slope(results)


@pytest.mark.parametrize("order, fails", [(2.0, True), (2.65, True), (2.75, False), (3.25, False), (3.35, True)])
def test_slope_bounds(order, fails):
    results = read(spectrum(LOW_DBM, 1.0, 1.0, order, order), spectrum(HIGH_DBM, 1.0, 1.0, order, order))
    assert results["im3_slope"] == pytest.approx(order, abs=0.01)
    if fails:
        with pytest.raises(linearity.LinearityError, match="outside 3"):
            linearity.judge_slope(results)
    else:
        linearity.judge_slope(results)


def test_quadratic_alone_has_no_third_order_product():
    time = samples()
    x = emf_amplitude(HIGH_DBM) * (np.sin(2 * np.pi * 2.44e9 * time) + np.sin(2 * np.pi * 2.46e9 * time))
    with pytest.raises(linearity.LinearityError, match="no third-order product"):
        linearity.read_level(tran(time, 0.5 + 10 * x + 50 * x ** 2, x))


def test_slope_outside_fails_the_folder(tmp_path):
    write_raw(tmp_path / "two_tone_low.raw", spectrum(LOW_DBM, 1.0, 1.0, 2.0, 2.0))
    write_raw(tmp_path / "two_tone_high.raw", spectrum(HIGH_DBM, 1.0, 1.0, 2.0, 2.0))
    with pytest.raises(linearity.LinearityError, match="outside 3"):
        linearity.read_folder(tmp_path)
    assert linearity.main(["linearity", str(tmp_path)]) == 1


# bad input

def test_missing_level_fails(run_folder, capsys):
    (run_folder / "two_tone_high.raw").unlink()
    with pytest.raises(rf.RawFileError, match="two_tone_high.raw"):
        linearity.read_folder(run_folder)
    assert linearity.main(["linearity", str(run_folder)]) == 1
    assert "two_tone_high.raw" in capsys.readouterr().err


def test_truncated_raw_file_fails(run_folder):
    path = run_folder / "two_tone_low.raw"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(rf.RawFileError, match="fields"):
        linearity.read_folder(run_folder)


def test_run_that_stops_before_the_window_ends_fails():
    short = cubic(LOW_DBM, span=(19e-9, 60e-9))
    with pytest.raises(linearity.LinearityError, match="does not cover"):
        linearity.read_level(short)


def test_levels_too_close_fail():
    with pytest.raises(linearity.LinearityError, match="apart"):
        read(cubic(-40.0), cubic(-37.0))


def test_unequal_tones_fail():
    plot = cubic(LOW_DBM)
    time = plot.vectors["time"]
    plot.vectors["emf"] = plot.vectors["emf"] + 0.05 * emf_amplitude(LOW_DBM) * np.sin(2 * np.pi * 2.46e9 * time)
    with pytest.raises(linearity.LinearityError, match="differ"):
        linearity.read_level(plot)


def test_missing_output_vector_fails():
    plot = cubic(LOW_DBM)
    del plot.vectors["v(out)"]
    with pytest.raises(rf.MeasurementError, match="no vector v\\(out\\)"):
        linearity.read_level(plot)


# the deck

def deck():
    return (ROOT / "benches" / "two_tone.sp").read_text()


def test_deck_matches_the_reader():
    text = deck()
    assert re.search(r"^\s*tran 2p 70n 19n 2p$", text, re.MULTILINE)
    assert linearity.WINDOW == (20e-9, 70e-9)
    assert "sin(2*pi*2.44e9*time) + sin(2*pi*2.46e9*time)" in text
    assert linearity.TONES == (2.44e9, 2.46e9)
    for level in linearity.LEVELS:
        assert f"two_tone_{{$level}}.raw" in text and level in text


def test_norton_tone_equals_a_series_emf(tmp_path):
    """The deck's second source, on the real board, drives RFIN as the port's own sine does."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, and the deck tests need it")
    norton = [line for line in deck().splitlines() if line.startswith("irf2 ")]
    assert len(norton) == 1

    # every pin of a stand-in macro loaded, RFIN matched
    (tmp_path / "norton.sp").write_text(
        "* Norton tone against the port's sine\n"
        ".param vdd=1.2 tank_code=4 bias_code=0\n"
        ".subckt ruddertune rfin out iref t0 t1 t2 b0 b1 b2 b3 pd vdd gnd\n"
        "rin rfin gnd 50\n"
        + "".join(f"r{pin} {pin} gnd 1k\n" for pin in ("out", "iref", "t0", "t1", "t2", "b0", "b1", "b2", "b3", "pd", "vdd"))
        + ".ends\n"
        f".include {ROOT / 'benches' / 'board.spice'}\n"
        f"{norton[0]}\n"
        ".control\n"
        "alter @vrf[sin] = [ 0 10m 2.46e9 ]\n"
        "tran 2p 3n 0 2p\n"
        "alter @vrf[sin] = [ 0 0 2.46e9 ]\n"
        "alter @irf2[sin] = [ 0 0.2m 2.46e9 ]\n"
        "tran 2p 3n 0 2p\n"
        "let series_peak = maximum(abs(tran1.v(rfin)))\n"
        "let difference = maximum(abs(tran1.v(rfin) - tran2.v(rfin)))\n"
        "echo \"series_peak = $&series_peak\"\n"
        "echo \"difference = $&difference\"\n"
        ".endc\n"
        ".end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "norton.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))

    assert float(printed["series_peak"]) > 1e-3
    assert float(printed["difference"]) < 1e-6 * float(printed["series_peak"])


# the record

def trim_log(folder, corner, extra=""):
    log = folder / "trim" / "spec" / "trim" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"fit check, trim card: gm 0.01\ntank_code = 3\nbias_code = 0\ngain_db = 26.9\n{extra}")
    return log


def two_tone_run(folder, corner, orders=(3.0, 3.0)):
    run = folder / corner / "spec" / "two_tone" / f"{corner}_bias_code_0.0_tank_code_3.0"
    run.mkdir(parents=True)
    for name, dbm in zip(linearity.LEVELS, (LOW_DBM, HIGH_DBM)):
        write_raw(run / f"two_tone_{name}.raw", spectrum(dbm, 1.0, 1.0, *orders))
    return run


def test_codes_as_signoff_options(tmp_path, capsys):
    log = trim_log(tmp_path, "typical")
    assert linearity.main(["linearity", "--codes", str(log)]) == 0
    assert capsys.readouterr().out == "--at tank_code=3 --at bias_code=0\n"


def test_codes_missing_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tank_code = 3\n")
    assert linearity.main(["linearity", "--codes", str(log)]) == 1
    assert linearity.main(["linearity", "--codes", str(tmp_path / "none.log")]) == 1


def test_record_keeps_every_corner(tmp_path):
    trim_log(tmp_path, "typical", "iip3_dbm = -12.5\np1db_dbm = -22.75\n")
    two_tone_run(tmp_path, "typical")
    trim_log(tmp_path, "slow_hot")
    two_tone_run(tmp_path, "slow_hot", orders=(2.0, 2.0))
    trim_log(tmp_path, "slow_cold")

    text, held = linearity.record(tmp_path, ["typical", "slow_hot", "slow_cold", "fast_cold"])
    rows = {line.split(" | ")[0].strip("| "): line.strip("| ").split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")}
    assert not held
    assert list(rows) == ["typical", "slow_hot", "slow_cold", "fast_cold"]

    assert rows["typical"][1] == "3, 0"
    assert rows["typical"][5:] == ["-12.50", "-22.75"]
    assert rows["slow_hot"][2] == "failed" and rows["slow_hot"][3].startswith("2.000")
    assert rows["slow_hot"][5] == linearity.NOT_PRINTED
    assert rows["slow_cold"][2] == "failed"
    assert rows["fast_cold"][1] == "failed"
    assert "slow_hot: the reading fails: third-order slope 2.00" in text
    assert "slow_cold: 0 two-tone run folders" in text
    assert "fast_cold: the trim failed" in text


def test_record_of_corners_that_held(tmp_path):
    trim_log(tmp_path, "typical")
    two_tone_run(tmp_path, "typical")
    text, held = linearity.record(tmp_path, ["typical"])
    assert held
    row = [line for line in text.splitlines() if line.startswith("| typical")][0].strip("| ").split(" | ")
    assert float(row[2]) == pytest.approx(LOW_DBM - 20 * math.log10(emf_amplitude(LOW_DBM) ** 2 / 10) / 2, abs=0.01)
    assert row[5:] == [linearity.NOT_PRINTED] * 2
