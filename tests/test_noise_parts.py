import math

import numpy as np
import pytest

from ruddertune import noise_parts, rf

LOSS = 10 ** 0.3
SERIES = 50 * (math.sqrt(LOSS) - 1) / (math.sqrt(LOSS) + 1)


def pad_shares(folder):
    noise = rf.find_plot(rf.read_raw(folder / "parts.raw", repeats=True), rf.NOISE_PLOT)
    gain = rf.find_plot(rf.read_raw(folder / "gain.raw"), rf.AC_PLOT)
    return noise_parts.shares(noise, gain, source="v(src)")


# shares of a matched pad

def test_pad_shares_add_up_to_its_loss(run_deck):
    shares = pad_shares(run_deck("pad_parts.sp"))
    assert set(shares) == {"rseries1", "rseries2", "rshunt"}
    assert sum(shares.values()) == pytest.approx(LOSS - 1, rel=0.01)


def test_pad_shares_tell_the_input_side_from_the_output_side(run_deck):
    # The input resistor sees the source's own transfer, the output one L times more.
    shares = pad_shares(run_deck("pad_parts.sp"))
    assert shares["rseries1"] == pytest.approx(SERIES / 50, rel=0.01)
    assert shares["rseries2"] == pytest.approx(SERIES * LOSS / 50, rel=0.01)
    assert shares["rshunt"] == pytest.approx(LOSS - 1 - SERIES * (1 + LOSS) / 50, rel=0.01)


# densities

def noise_plot(vectors, kind="voltage-density"):
    vectors = {"frequency": np.array([2.44e9, 2.45e9, 2.46e9]), **{name: np.full(3, value) for name, value in vectors.items()}}
    return rf.Plot(rf.NOISE_PLOT, vectors, {name: kind for name in vectors})


def test_device_density_keeps_the_device_and_drops_its_sources():
    plot = noise_plot({"onoise_spectrum": 5.0, "onoise_rlg": 3.0, "onoise_rlg_thermal": 3.0,
                       "onoise_n.xdut.xm1.nmos": 4.0, "onoise_n.xdut.xm1.nmos_idid": 3.9,
                       "onoise_n.xdut.xm1.nmos_flicker": 0.1, "onoise_n.xdut.xm1.nmos_flicker#2": 0.1})
    densities = noise_parts.device_densities(plot)
    assert densities == {"rlg": pytest.approx(9.0), "n.xdut.xm1.nmos": pytest.approx(16.0)}
    noise_parts.check_total(plot, densities)


def test_a_device_written_twice_fails():
    plot = noise_plot({"onoise_spectrum": 5.0, "onoise_rlg": 3.0, "onoise_rlg#2": 3.0})
    with pytest.raises(rf.MeasurementError, match="written twice"):
        noise_parts.device_densities(plot)


def test_devices_that_miss_the_total_fail():
    plot = noise_plot({"onoise_spectrum": 5.0, "onoise_rlg": 3.0})
    with pytest.raises(rf.MeasurementError, match="adds to"):
        noise_parts.check_total(plot, noise_parts.device_densities(plot))


def test_a_run_without_device_noise_fails():
    with pytest.raises(rf.MeasurementError, match="points-per-summary"):
        noise_parts.device_densities(noise_plot({"onoise_spectrum": 5.0}))


def test_a_repeated_variable_still_fails_by_default(tmp_path, run_deck):
    folder = run_deck("pad_parts.sp")
    text = (folder / "parts.raw").read_text()
    assert rf.read_raw(folder / "parts.raw", repeats=True)
    lines = text.splitlines()
    at = lines.index("Variables:")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
    # the last variable renamed as the first device
    last = lines[at + count].split()
    first = lines[at + 2].split()
    lines[at + count] = f"\t{last[0]}\t{first[1]}\t{last[2]}"
    (tmp_path / "repeated.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.RawFileError, match="repeats variable"):
        rf.read_raw(tmp_path / "repeated.raw")


def test_a_truncated_parts_file_fails(tmp_path, run_deck):
    text = (run_deck("pad_parts.sp") / "parts.raw").read_text()
    (tmp_path / "parts.raw").write_text(text[: len(text) // 2])
    with pytest.raises(rf.RawFileError):
        rf.read_raw(tmp_path / "parts.raw", repeats=True)


# blocks of the macro

CORE = """\
.subckt lna_core rfin src tank iref b0 b1 b2 b3 t0 t1 t2 pd vbn vddf vdd gnd
X0 xamp_cas gate src gnd sg13_lv_nmos w=4u l=0.13u ng=1
X1 tank xamp_vcas xamp_cas gnd sg13_lv_nmos w=4u l=0.13u ng=1
X2 xbias_riso_c gate gnd rppd w=0.5u l=44u
X3 xbias_drep xbias_rep xbias_srep gnd sg13_lv_nmos w=4u l=0.13u ng=1
X4 xbank_xunit0_bottom t0 vdd vdd sg13_lv_pmos w=264u l=0.13u ng=24
X10 xbias_vpwr pd vddf vddf sg13_lv_pmos w=12u l=0.2u ng=1
X11 xbias_pcas iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1
X12 xbias_pcas xbias_pcas xbias_vpwr vddf sg13_lv_pmos w=16u l=0.3u ng=1
X13 vcas xbias_pcas xbias_vpwr vddf sg13_lv_pmos w=16u l=0.3u ng=1
X14 vcas vcas gnd gnd sg13_lv_nmos w=0.32u l=0.13u ng=1
X15 xbias_rep pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
X16 vcas pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
X17 vbn pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
Rfloat0 net_3_2_21_4 0 1e15
.ends lna_core
"""


@pytest.mark.parametrize("device, expected", [
    ("rlg", "lg"), ("r.xdut.rgate", "gate_resistance"), ("r.xdut.xls.x1.rloss", "ls"),
    ("n.xdut.xcore.x0.nsg13_lv_nmos", "m1"), ("n.xdut.xcore.x1.nsg13_lv_nmos", "cascode"),
    ("n.xdut.xcore.x2.nr1", "r_iso"), ("n.xdut.xcore.x3.nsg13_lv_nmos", "bias"),
    ("n.xdut.xcore.x4.nsg13_lv_pmos", "tank"), ("r.xdut.xcore.rfloat0", "bias"), ("r.xdut.xload.x1.rloss", "tank"),
    ("n.xdut.xbuffer.xm3.nsg13_lv_nmos", "follower"), ("n.xdut.xbuffer.xm4.nsg13_lv_nmos", "sink"),
    ("n.xdut.xcore.xamp.xm1.nsg13_lv_nmos", "m1"), ("n.xdut.xcore.xbias.xriso2.nr1", "r_iso"),
    ("n.xdut.xcore.xamp.xm2.nsg13_lv_nmos", "cascode"), ("rpd", "trim_pins"), ("rb3", "trim_pins"), ("n.xdut.xcore.xbank.xunit0.xswitch.nsg13_lv_pmos", "tank"),
])
def test_devices_fall_in_their_blocks(device, expected):
    assert noise_parts.block(device, noise_parts.core_devices(CORE)) == expected


# the power-down switch, the vcas feed and diode, and the three pull-downs
POWER_DOWN_AND_CASCODE_BIAS = ("xpdon", "xncas", "xpcasd", "xpcas", "xmcas", "xpdrep", "xpdcas", "xpdvbn")


@pytest.mark.parametrize("device", [f"n.xdut.xcore.x{number}.nsg13_lv_nmos" for number in range(10, 18)]
                         + [f"n.xdut.xcore.xbias.{name}.nsg13_lv_nmos" for name in POWER_DOWN_AND_CASCODE_BIAS])
def test_power_down_and_cascode_bias_devices_fall_in_the_bias(device):
    assert noise_parts.block(device, noise_parts.core_devices(CORE)) == "bias"


def test_by_block_adds_each_blocks_devices():
    parts = {"rlg": 0.2, "n.xdut.xcore.x0.nsg13_lv_nmos": 0.3, "n.xdut.xcore.x1.nsg13_lv_nmos": 0.05,
             "n.xdut.xbuffer.xm3.nsg13_lv_nmos": 0.1, "n.xdut.xbuffer.xm4.nsg13_lv_nmos": 0.07}
    totals = noise_parts.by_block(parts, CORE)
    assert totals["lg"] == pytest.approx(0.2)
    assert totals["m1"] == pytest.approx(0.3)
    assert totals["follower"] == pytest.approx(0.1)
    assert totals["sink"] == pytest.approx(0.07)
    assert sum(totals.values()) == pytest.approx(0.72)


def test_a_device_outside_the_macro_fails():
    with pytest.raises(rf.MeasurementError, match="no block"):
        noise_parts.block("r.xstray.r1", noise_parts.core_devices(CORE))


def test_an_instance_missing_from_the_core_fails():
    with pytest.raises(rf.MeasurementError, match="no instance x9"):
        noise_parts.block("n.xdut.xcore.x9.nsg13_lv_nmos", noise_parts.core_devices(CORE))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(rf.MeasurementError, match="no lna_core"):
        noise_parts.core_devices(".subckt lna_buffer tank out vbn vdd gnd\n.ends lna_buffer\n")
