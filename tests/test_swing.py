import math
import shutil

import pytest

from ruddertune import linearity, margin, rf, swing

WINDOW = (1e-9, 4e-9)
CASCODE = "v(xdut.xcore.xamp.cas)"


def device(name):
    return margin.Device(f"xdut.xcore.{name}", "sg13_lv_nmos", ("d", "g", "s", "gnd"), True)


# M2's smaller margin is on its first device, M1's on its second. xc's values carry the
# v() around their names that ngspice writes after a reset.
GROUPS = margin.Groups(m1=[device("xc"), device("xd")], m2=[device("xa"), device("xb")], bias=[])


def table(path):
    levels = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        dbm, gain, trough, m2, m1 = (float(word) for word in line.split())
        levels.append(swing.Level(dbm, gain, trough, m2 / 1e3, m1 / 1e3))
    return levels


def level_plot(cases, name="swing_level.raw.txt"):
    return rf.find_plot(rf.read_raw(cases / name), rf.TRAN_PLOT)


# drive

def test_emf_of_the_available_power():
    assert swing.emf_amplitude(-10) == pytest.approx(0.2, rel=1e-12)
    for dbm in swing.LEVELS_DBM:
        assert linearity.available_dbm(swing.emf_amplitude(dbm)) == pytest.approx(dbm, abs=1e-9)


def test_levels_run_from_minus_26_to_minus_10_dbm():
    assert swing.LEVELS_DBM == (-26, -24, -22, -20, -18, -16, -14, -12, -10)


# compression

def test_p1db_of_a_cubic_stage(cases):
    result = swing.compression(table(cases / "swing_compression.txt"))

    # the curve's own P1dB against its gain at -26 dBm lies at -13.76 dBm
    assert result.p1db_dbm == pytest.approx(-13.76, abs=0.15)
    assert result.small_signal_db == pytest.approx(16.940195)
    assert result.m2_margin_v == pytest.approx(0.3552, abs=0.003)
    assert result.m1_margin_v == pytest.approx(0.0988, abs=0.001)
    assert result.tank_trough_v == pytest.approx(0.8052, abs=0.003)


def test_levels_in_any_order_give_the_same_p1db(cases):
    levels = table(cases / "swing_compression.txt")
    assert swing.compression(levels[::-1]) == swing.compression(levels)


def test_a_curve_that_never_compresses_by_1_db_fails(cases):
    with pytest.raises(swing.SwingError, match="no P1dB"):
        swing.compression(table(cases / "swing_flat.txt"))


def test_a_lowest_level_near_p1db_fails(cases):
    levels = [level for level in table(cases / "swing_compression.txt") if level.dbm >= -18]
    with pytest.raises(swing.SwingError, match="less than 6 dB"):
        swing.compression(levels)


# one level

def test_one_level_reads_gain_trough_and_the_smallest_margins(cases):
    level = swing.read_level(level_plot(cases), -20, GROUPS, CASCODE, WINDOW)
    assert level.gain_db == pytest.approx(20 * math.log10(8), abs=1e-6)
    assert level.tank_trough_v == pytest.approx(0.7, abs=2e-3)
    assert level.m2_margin_v == pytest.approx(0.35, abs=2e-3)
    assert level.m1_margin_v == pytest.approx(0.09, abs=2e-3)
    assert level.cascode_trough_v == pytest.approx(0.25, abs=2e-3)


def test_the_smallest_margin_in_either_order(cases):
    plot = level_plot(cases)
    for devices, least in (([device("xa"), device("xb")], "xa"), ([device("xb"), device("xa")], "xa"),
                           ([device("xc"), device("xd")], "xd"), ([device("xd"), device("xc")], "xd")):
        assert swing.least_margin(plot, devices, WINDOW)[1].path == f"xdut.xcore.{least}"


def test_margins_before_the_window_are_left_out(cases):
    # xb dips to -50 mV before 0.9 ns
    assert swing.least_margin(level_plot(cases), [device("xb")], (0, 4e-9))[0] == pytest.approx(-0.05)
    assert swing.least_margin(level_plot(cases), [device("xb")], WINDOW)[0] == pytest.approx(0.45, abs=2e-3)


def test_a_drive_other_than_the_level_fails(cases):
    with pytest.raises(swing.SwingError, match="not the"):
        swing.read_level(level_plot(cases), -22, GROUPS, CASCODE, WINDOW)


def test_an_operating_point_of_zeros_fails(cases):
    with pytest.raises(swing.SwingError, match="zero throughout"):
        swing.least_margin(level_plot(cases), [device("xa"), device("xz")], WINDOW)


def test_a_missing_vector_fails(cases):
    with pytest.raises(rf.MeasurementError, match="no vector"):
        swing.least_margin(level_plot(cases), [device("xa"), device("xm2")], WINDOW)


# run folder

def folder_with(tmp_path, cases, log, raw):
    shutil.copy(cases / log, tmp_path / "swing.log")
    if raw:
        shutil.copy(cases / raw, tmp_path / swing.raw_file(0))
    return tmp_path


def test_a_clean_folder_reads(tmp_path, cases):
    folder = folder_with(tmp_path, cases, "swing_clean.log", "swing_level.raw.txt")
    levels = swing.load(folder, GROUPS, CASCODE, (-20,), WINDOW)
    assert [level.dbm for level in levels] == [-20]


@pytest.mark.parametrize("log, raw, error, message", [
    ("swing_clean.log", "swing_garbled.raw.txt", rf.RawFileError, "fields where"),
    ("swing_clean.log", None, rf.RawFileError, "cannot read"),
    ("swing_failed.log", "swing_level.raw.txt", rf.MeasurementError, "Timestep too small"),
])
def test_a_garbled_or_missing_file_or_a_failed_run_fails(tmp_path, cases, log, raw, error, message):
    folder = folder_with(tmp_path, cases, log, raw)
    with pytest.raises(error, match=message):
        swing.load(folder, GROUPS, CASCODE, (-20,), WINDOW)


def test_a_missing_cascode_node_fails(cases):
    with pytest.raises(rf.MeasurementError, match="no vector v\\(xdut.xcore.cas\\)"):
        swing.read_level(level_plot(cases), -20, GROUPS, "v(xdut.xcore.cas)", WINDOW)


def test_a_missing_log_fails(tmp_path, cases):
    shutil.copy(cases / "swing_level.raw.txt", tmp_path / swing.raw_file(0))
    with pytest.raises(swing.SwingError, match="swing.log"):
        swing.load(tmp_path, GROUPS, CASCODE, (-20,), WINDOW)


def test_too_few_levels_for_the_log_fail(tmp_path, cases):
    folder = folder_with(tmp_path, cases, "swing_clean.log", "swing_level.raw.txt")
    with pytest.raises(ValueError, match="1 transient solutions, not 2"):
        swing.load(folder, GROUPS, CASCODE, (-20, -18), WINDOW)


# nets

def test_cascode_node_on_the_schematic_and_the_extraction():
    schematic = margin.Device("xdut.xcore.xamp.xm2", "sg13_lv_nmos", ("tank", "vcas", "xamp_cas", "gnd"), True)
    extracted = margin.Device("xdut.xcore.x1", "sg13_lv_nmos", ("xamp_cas", "vcas", "tank", "gnd"), True)
    assert swing.cascode_node(margin.Groups([], [schematic], [])) == "v(xdut.xcore.xamp.cas)"
    assert swing.cascode_node(margin.Groups([], [extracted], [])) == "v(xdut.xcore.xamp_cas)"


# record

def test_a_corner_with_no_run_is_recorded_as_failed(tmp_path, capsys):
    assert swing.main(["swing", "--record", str(tmp_path), "typical"]) == 1
    text = capsys.readouterr().out
    assert "| typical | failed | failed |" in text
    assert "typical: no codes" in text
