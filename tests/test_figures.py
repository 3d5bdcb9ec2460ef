import math
import shutil

import numpy as np
import pytest

from ruddertune import figures, rf

GATE = "v(xdut.xcore.gate)"
EDGE = 100.5e-9
TAU = 150e-9


def write_raw(path, time, **vectors):
    names = ["time", *vectors]
    columns = [np.asarray(time, dtype=float), *(np.asarray(values, dtype=float) for values in vectors.values())]
    lines = ["Title: * written for the tests", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def pin(time):
    """PD at 1.2 V falling over 1 ns from 100 ns, so it crosses half its level at 100.5 ns."""
    return np.interp(time, [0, 100e-9, 101e-9, 1], [1.2, 1.2, 0.0, 0.0])


def gate(time, tau=TAU, final=0.567):
    return np.where(time < EDGE, 0.0, final * (1 - np.exp(-(time - EDGE) / tau)))


def wake_plot(time, values):
    return rf.Plot(rf.TRAN_PLOT, {"time": time, GATE: values, "v(pd)": pin(time)})


TIME = np.linspace(0, 2.1e-6, 21001)


# wake-up time

def test_wake_time_of_an_exponential():
    # 1 % of a 150 ns exponential is reached 150 ns * ln(100) = 690.8 ns after the edge
    assert figures.wake_time(wake_plot(TIME, gate(TIME)), 0.567) == pytest.approx(TAU * math.log(100), abs=0.2e-9)


def test_wake_time_from_above():
    values = np.where(TIME < EDGE, 0.0, 0.567 * (1 + np.exp(-(TIME - EDGE) / TAU)))
    assert figures.wake_time(wake_plot(TIME, values), 0.567) == pytest.approx(TAU * math.log(100), abs=0.2e-9)


def test_a_gate_still_moving_at_the_end_fails():
    with pytest.raises(rf.MeasurementError, match="not settled"):
        figures.wake_time(wake_plot(TIME, gate(TIME, tau=2e-6)), 0.567)


def test_a_gate_already_settled_at_the_edge_fails():
    with pytest.raises(rf.MeasurementError, match="already within"):
        figures.wake_time(wake_plot(TIME, np.full_like(TIME, 0.567)), 0.567)


def test_a_pd_that_never_falls_fails():
    plot = rf.Plot(rf.TRAN_PLOT, {"time": TIME, GATE: gate(TIME), "v(pd)": np.full_like(TIME, 1.2)})
    with pytest.raises(rf.MeasurementError, match="never falls"):
        figures.wake_time(plot, 0.567)


# run folders

@pytest.fixture
def wake_folder(cases, tmp_path):
    shutil.copy(cases / "margin_clean.log", tmp_path / "run.log")
    write_raw(tmp_path / "wakeup.raw", TIME, **{GATE: gate(TIME), "v(pd)": pin(TIME)})
    short = np.linspace(0, 2e-9, 201)
    write_raw(tmp_path / "wakeup_final.raw", short, **{GATE: np.full_like(short, 0.567), "v(pd)": 0 * short})
    return tmp_path


def test_wakeup_folder(wake_folder):
    assert figures.wakeup(wake_folder)["wake_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=1e-3)


def test_a_garbled_wakeup_file_fails(cases, wake_folder, monkeypatch, capsys):
    shutil.copy(cases / "wakeup_garbled.raw.txt", wake_folder / "wakeup.raw")
    with pytest.raises(rf.RawFileError):
        figures.wakeup(wake_folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(wake_folder))
    assert figures.main(["figures", "wakeup"]) == 1
    assert "wake_us" not in capsys.readouterr().out


@pytest.mark.parametrize("log, message", [
    ("margin_fallback.log", "failed"),
    ("margin_error.log", "no such device"),
    ("margin_one_run.log", "1 transient solutions"),
])
def test_a_wakeup_run_with_a_bad_log_fails(cases, wake_folder, log, message):
    shutil.copy(cases / log, wake_folder / "run.log")
    with pytest.raises(rf.MeasurementError, match=message):
        figures.wakeup(wake_folder)


# off state

def test_offstate_run_is_clean(cases, tmp_path):
    shutil.copy(cases / "margin_one_run.log", tmp_path / "run.log")
    assert figures.offstate(tmp_path) == {"converged": 1.0}


@pytest.mark.parametrize("log", ["margin_fallback.log", "margin_error.log", None])
def test_offstate_run_with_a_bad_or_missing_log_fails(cases, tmp_path, log):
    if log:
        shutil.copy(cases / log, tmp_path / "run.log")
    with pytest.raises(rf.MeasurementError):
        figures.offstate(tmp_path)
