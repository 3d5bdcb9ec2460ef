import shutil

import pytest

from ruddertune import margin


def library(cases, core):
    return margin.read_library([cases / "margin_board.spice", cases / core])


def by_path(devices):
    return {device.path: device for device in devices}


# flattening

def test_hierarchical_core_flattens_to_the_extraction_names(cases):
    devices = by_path(margin.flatten(library(cases, "margin_core.spice")))
    assert len(devices) == 14
    assert devices["xdut.xcore.xamp.xm1"].nets == ("xamp_cas", "gate", "src", "gnd")
    assert devices["xdut.xcore.xamp.xm2"].nets == ("tank", "vcas", "xamp_cas", "gnd")
    assert devices["xdut.xcore.xbias.xrepc"].nets == ("xbias_rep", "vcas", "xbias_drep", "gnd")
    assert devices["xdut.xcore.xbias.xpdon"].nets == ("xbias_vpwr", "pd", "vddf", "vddf")
    assert devices["xdut.xcore.xbias.xpdon"].kind == "pmos"
    assert devices["xdut.xcore.xbias.xpdon"].vector("ids") == "@n.xdut.xcore.xbias.xpdon.nsg13_lv_pmos[ids]"


def test_devices_outside_the_core_keep_the_top_level_names(cases):
    device = by_path(margin.flatten(library(cases, "margin_core.spice")))["xdut.xm3"]
    assert device.nets == ("vdd", "tank", "out", "gnd")
    assert not device.in_core


def test_flat_extraction_keeps_its_numbered_fingers(cases):
    devices = by_path(margin.flatten(library(cases, "margin_flat.spice")))
    assert sorted(devices) == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x3",
                               "xdut.xcore.x4", "xdut.xcore.x5", "xdut.xcore.x6", "xdut.xm3"]
    assert devices["xdut.xcore.x0"].nets == ("xamp_cas", "gate", "src", "gnd")
    assert devices["xdut.xcore.x1"].nets == ("src", "gate", "xamp_cas", "gnd")
    assert devices["xdut.xcore.x5"].nets == ("xbias_vpwr", "pd", "vddf", "vddf")
    assert devices["xdut.xcore.x5"].vector("vds") == "@n.xdut.xcore.x5.nsg13_lv_pmos[vds]"


def test_a_wrong_port_count_fails(cases, tmp_path):
    text = (cases / "margin_board.spice").read_text().replace("xdut rfin out iref b0 pd vdd 0 top",
                                                             "xdut rfin out iref b0 vdd 0 top")
    (tmp_path / "board.spice").write_text(text)
    with pytest.raises(margin.MarginError, match="6 nets on top, which has 7 ports"):
        margin.flatten(margin.read_library([tmp_path / "board.spice", cases / "margin_core.spice"]))


def test_an_unknown_subcircuit_fails(cases):
    with pytest.raises(margin.MarginError, match="no subcircuit lna_core"):
        margin.flatten(margin.read_library([cases / "margin_board.spice"]))


def test_a_missing_include_fails(cases, tmp_path):
    shutil.copy(cases / "margin_core.spice", tmp_path)
    with pytest.raises(margin.MarginError, match="margin_blocks.spice"):
        margin.read_library([tmp_path / "margin_core.spice"])


# classification

def test_classes_of_the_hierarchical_core(cases):
    groups = margin.classify(margin.flatten(library(cases, "margin_core.spice")))
    assert [device.path for device in groups.m1] == ["xdut.xcore.xamp.xm1"]
    assert [device.path for device in groups.m2] == ["xdut.xcore.xamp.xm2"]
    assert sorted(device.path.split(".")[-1] for device in groups.bias) == [
        "xn0", "xnref", "xpcode", "xpdon", "xpdrep", "xprep", "xrep", "xrepc", "xs0", "xsref"]


def test_m1_and_m2_take_reversed_fingers(cases):
    groups = margin.classify(margin.flatten(library(cases, "margin_flat.spice")))
    assert [device.path for device in groups.m1] == ["xdut.xcore.x0", "xdut.xcore.x1"]
    assert [device.path for device in groups.m2] == ["xdut.xcore.x2", "xdut.xcore.x3"]
    # the all-gnd dummy sits on bias nets, so its current decides
    assert [device.path for device in groups.bias] == ["xdut.xcore.x4", "xdut.xcore.x5", "xdut.xcore.x6"]


def test_a_core_without_m1_fails(cases):
    devices = [device for device in margin.flatten(library(cases, "margin_core.spice"))
               if not device.path.endswith(".xm1")]
    with pytest.raises(margin.MarginError, match="M1"):
        margin.classify(devices)


def device(path, nets, model="sg13_lv_nmos"):
    return margin.Device(path, model, nets, True)


def test_switches_and_off_devices_are_left_out():
    mirror = device("p1", ("xbias_pcode", "xbias_pcode", "xbias_vpwr", "vddf"), "sg13_lv_pmos")
    switch = device("s1", ("xbias_pcode", "b0", "xbias_n0", "gnd"))
    leg = device("n1", ("xbias_n0", "iref", "gnd", "gnd"))
    points = {"p1": margin.Point(0.3, 0.2, 50e-6), "s1": margin.Point(0.01, 0.1, 6e-6),
              "n1": margin.Point(0.0, 0.1, 0.05e-6)}
    judged = margin.judge([mirror, switch, leg], points)
    assert judged.devices == [mirror]
    assert judged.switches == [switch]
    assert judged.off == [leg]


# margins

def test_margin_is_vds_less_vdss():
    assert margin.Point(0.30, 0.12, 1e-3).margin == pytest.approx(0.18)
    assert margin.Point(0.08, 0.19, 1e-3).margin == pytest.approx(-0.11)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_both_orders(order):
    low = (0.070, 0, device("a", ("xbias_rep", "vcas", "xbias_drep", "gnd")))
    high = (0.075, 15, device("b", ("xbias_drep", "xbias_rep", "xbias_srep", "gnd")))
    assert margin.smallest([low, high][::order]) is low


def test_figures_of_the_hierarchical_core(cases):
    devices = margin.flatten(library(cases, "margin_core.spice"))
    core = [device for device in devices if device.in_core]
    points = {code: margin.read_points((cases / f"margin_points_b{code}.txt").read_text(), core)
              for code in margin.CODES}
    results, lines = margin.margins(margin.classify(devices), points)
    assert results == pytest.approx({"m1_margin_mv_b0": 180, "m1_margin_mv_b15": 120, "bias_margin_min_mv": 70,
                                     "m2_margin_mv_b15": 770})
    assert lines == [
        "bias code 0: 5 bias devices judged, 2 switches left out, 3 left out under 0.1 uA",
        "bias code 15: 6 bias devices judged, 3 switches left out, 1 left out under 0.1 uA",
        "smallest bias margin: xdut.xcore.xbias.xrepc (d xbias_rep, g vcas, s xbias_drep) at bias code 0",
    ]


# logs

@pytest.fixture
def run_folder(cases, tmp_path):
    def make(log):
        if log:
            shutil.copy(cases / log, tmp_path / "margin.log")
        for code in margin.CODES:
            shutil.copy(cases / f"margin_points_b{code}.txt", tmp_path / margin.points_file(code))
        return tmp_path

    return make


def core_devices(cases):
    return [device for device in margin.flatten(library(cases, "margin_core.spice")) if device.in_core]


def test_clean_log_loads(cases, run_folder):
    points = margin.load(run_folder("margin_clean.log"), core_devices(cases))
    assert points[15]["xdut.xcore.xamp.xm1"] == margin.Point(0.32, 0.20, 1.55e-3)


@pytest.mark.parametrize("log, message", [
    (None, "margin.log"),
    ("margin_fallback.log", "failed"),
    ("margin_error.log", "no such device"),
    ("margin_one_run.log", "1 transient solutions"),
])
def test_a_bad_log_fails(cases, run_folder, log, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.load(run_folder(log), core_devices(cases))


def test_garbled_points_fail(cases):
    with pytest.raises(margin.MarginError, match="not a number"):
        margin.read_points((cases / "margin_garbled_points.txt").read_text(), core_devices(cases))


def test_missing_points_fail(cases, run_folder):
    folder = run_folder("margin_clean.log")
    lines = (folder / margin.points_file(15)).read_text().splitlines()
    (folder / margin.points_file(15)).write_text("\n".join(line for line in lines if "xrepc" not in line))
    with pytest.raises(margin.MarginError, match="no operating point of 1 devices, xdut.xcore.xbias.xrepc"):
        margin.load(folder, core_devices(cases))


def test_a_device_of_no_netlist_fails(cases):
    text = "@n.xdut.xcore.x99.nsg13_lv_nmos[vds] = 1.0\n"
    with pytest.raises(margin.MarginError, match="no device of the netlist"):
        margin.read_points(text, core_devices(cases))
