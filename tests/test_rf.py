import math

import numpy as np
import pytest
import skrf

from ruddertune import rf

LOSS = 10 ** 0.3


def ac_plot(frequency, out, source=1.0, name=rf.AC_PLOT, source_name="v(src)"):
    frequency = np.asarray(frequency, dtype=float)
    shape = np.ones_like(frequency, dtype=complex)
    return rf.Plot(name, {"frequency": frequency, "v(out)": out * shape, source_name: source * shape})


def two_port(frequency, s11=0, s12=0, s21=0, s22=0):
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


# noise figure of a matched pad

def test_pad_noise_figure(run_deck):
    plots = rf.read_raw(run_deck("pad.sp") / "pad.raw")
    assert [plot.name for plot in plots] == [rf.AC_PLOT, rf.NOISE_PLOT] * 2

    ac_cold, ac_hot = rf.find_plot(plots, rf.AC_PLOT, 0), rf.find_plot(plots, rf.AC_PLOT, 1)
    noise_cold, noise_hot = rf.find_plot(plots, rf.NOISE_PLOT, 0), rf.find_plot(plots, rf.NOISE_PLOT, 1)
    assert rf.voltage_gain_db(ac_cold) == pytest.approx(-3.0, abs=1e-6)

    assert rf.noise_figure_db(noise_cold, ac_cold) == pytest.approx(3.00, abs=0.02)
    hot = 10 * math.log10(1 + (LOSS - 1) * 358.15 / rf.T0)
    assert rf.noise_figure_db(noise_hot, ac_hot) == pytest.approx(hot, abs=0.02)


def test_noise_figure_reads_squared_spectrum():
    ac = ac_plot([2.4e9, 2.5e9], 0.25)
    density = 4 * rf.BOLTZMANN * rf.T0 * 50 * 0.25 ** 2
    noise = rf.Plot(rf.NOISE_PLOT, {"frequency": np.array([2.4e9, 2.5e9]), "onoise_spectrum": np.full(2, density)},
                    {"frequency": "frequency", "onoise_spectrum": "voltage^2-density"})
    assert rf.noise_figure_db(noise, ac) == pytest.approx(10 * math.log10(2), abs=1e-9)


# S-parameters

def deck_s(frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None, None]
    coupling = 1 / 50 + 1j * omega * 1.5e-12
    admittance = np.empty(omega.shape[:1] + (2, 2), dtype=complex)
    admittance[:, 0, 0] = 1 / 100 + coupling[:, 0, 0]
    admittance[:, 0, 1] = -coupling[:, 0, 0]
    admittance[:, 1, 0] = -coupling[:, 0, 0] + 10e-3
    admittance[:, 1, 1] = 1 / 200 + coupling[:, 0, 0]
    unit = np.eye(2)
    return (unit - 50 * admittance) @ np.linalg.inv(unit + 50 * admittance)


def test_swapped_ports_exchange_s21_and_s12(run_deck):
    plots = rf.read_raw(run_deck("twoport.sp") / "twoport.raw")
    forward = rf.s_network(rf.find_plot(plots, rf.SP_PLOT, 0))
    swapped = rf.s_network(rf.find_plot(plots, rf.SP_PLOT, 1))

    assert forward.nports == 2
    np.testing.assert_allclose(forward.f, [1e9, 2e9, 3e9])
    np.testing.assert_allclose(forward.s, deck_s(forward.f), atol=1e-9)
    assert np.all(np.abs(forward.s[:, 1, 0] - forward.s[:, 0, 1]) > 0.1)
    assert np.all(np.abs(forward.s[:, 0, 0] - forward.s[:, 1, 1]) > 0.05)

    np.testing.assert_allclose(swapped.s[:, 0, 1], forward.s[:, 1, 0], atol=1e-12)
    np.testing.assert_allclose(swapped.s[:, 1, 0], forward.s[:, 0, 1], atol=1e-12)
    np.testing.assert_allclose(swapped.s[:, 0, 0], forward.s[:, 1, 1], atol=1e-12)
    np.testing.assert_allclose(swapped.s[:, 1, 1], forward.s[:, 0, 0], atol=1e-12)


def test_attenuator_s21():
    plot = rf.Plot(rf.SP_PLOT, {"frequency": np.array([1e9, 2e9]), "s_1_1": np.zeros(2, complex),
                                "s_1_2": np.full(2, 0.5 + 0j), "s_2_1": np.full(2, 0.5 + 0j),
                                "s_2_2": np.zeros(2, complex)})
    network = rf.s_network(plot)
    np.testing.assert_allclose(network.s_mag[:, 1, 0], 0.5)
    np.testing.assert_allclose(network.z0, 50)
    assert rf.stability_mu(network) == pytest.approx([4.0, 4.0])


# worst cases over a band

S11_SWEEP = np.arange(238, 253) * 1e7


@pytest.mark.parametrize("worst, other", [(2.41e9, 2.49e9), (2.49e9, 2.41e9)])
def test_worst_s11(worst, other):
    magnitude = np.full(S11_SWEEP.size, 0.1)
    magnitude[S11_SWEEP == worst] = 0.3
    magnitude[S11_SWEEP == other] = 0.2
    magnitude[(S11_SWEEP == 2.39e9) | (S11_SWEEP == 2.51e9)] = 0.9
    network = two_port(S11_SWEEP, s11=magnitude * np.exp(1j * np.arange(S11_SWEEP.size)))
    assert rf.worst_s11_db(network) == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_worst_s11_at_a_band_edge_between_points():
    sweep = np.array([2.30e9, 2.42e9, 2.48e9, 2.60e9])
    magnitude = 0.1 + 2e-9 * (sweep - 2.30e9)
    assert rf.worst_s11_db(two_port(sweep, s11=magnitude)) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_worst_s11_needs_the_whole_band():
    with pytest.raises(rf.MeasurementError):
        rf.worst_s11_db(two_port(S11_SWEEP), band=(2.3e9, 2.5e9))


MU_SWEEP = np.array([0.05, 0.1, 0.5, 1, 2, 4, 6, 8, 9.5, 10, 10.5]) * 1e9


@pytest.mark.parametrize("least, other", [(0.5e9, 9.5e9), (9.5e9, 0.5e9)])
def test_least_mu(least, other):
    # With S11 = S22 = 0 and S12 = S21 = t, mu is 1 / t^2.
    through = np.full(MU_SWEEP.size, 0.5)
    through[MU_SWEEP == least] = 0.8
    through[MU_SWEEP == other] = 0.7
    through[(MU_SWEEP == 0.05e9) | (MU_SWEEP == 10.5e9)] = 0.95
    network = two_port(MU_SWEEP, s12=through, s21=through)
    assert rf.least_mu(network) == pytest.approx(1 / 0.8 ** 2, abs=1e-9)


def test_mu_known_value():
    # Dropping the conjugate on S11 would read 1.052.
    network = two_port([1e9], s11=0.5j, s12=0.1, s21=2, s22=0.3 + 0.2j)
    assert rf.stability_mu(network)[0] == pytest.approx(1.74221, abs=1e-5)


# gain and peak

def test_voltage_gain():
    sweep = [2.4e9, 2.5e9]
    assert rf.voltage_gain_db(ac_plot(sweep, 0.5)) == pytest.approx(0.0, abs=1e-9)
    assert rf.voltage_gain_db(ac_plot(sweep, 2.0)) == pytest.approx(12.04, abs=0.005)
    assert rf.voltage_gain_db(ac_plot(sweep, 1.5j, source=-0.75)) == pytest.approx(20 * math.log10(4), abs=1e-9)

    ramp = ac_plot(sweep, 1.0)
    ramp.vectors["v(out)"] = np.array([0.5, 1.5])
    assert rf.voltage_gain_db(ramp, 2.45e9) == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    with pytest.raises(rf.MeasurementError):
        rf.voltage_gain_db(ramp, 2.51e9)


def resonance(sweep, center=2.45e9, quality=8.0):
    sweep = np.asarray(sweep, dtype=float)
    return ac_plot(sweep, 1 / (1 + 1j * quality * (sweep / center - center / sweep)))


def test_peak_frequency():
    sweep = np.arange(2.0e9, 2.9e9, 20e6)
    assert np.min(np.abs(sweep - 2.45e9)) > 9e6
    assert rf.peak_frequency(resonance(sweep)) == pytest.approx(2.45e9, abs=2e6)


@pytest.mark.parametrize("start, stop", [(1.0e9, 2.0e9), (3.0e9, 4.0e9)])
def test_peak_on_the_sweep_edge_fails(start, stop):
    with pytest.raises(rf.MeasurementError, match="edge"):
        rf.peak_frequency(resonance(np.linspace(start, stop, 21)))


# raw files

def test_read_two_plots(cases):
    ac, noise = rf.read_raw(cases / "two_plots.raw.txt")
    assert ac.name == rf.AC_PLOT and noise.name == rf.NOISE_PLOT
    assert ac.vectors["frequency"].dtype == float
    np.testing.assert_array_equal(ac.frequency, [2.4e9, 2.45e9, 2.5e9])
    np.testing.assert_array_equal(ac["v(out)"], [0.5 + 0.25j, -1 + 2j, 0.25 - 0.5j])
    np.testing.assert_array_equal(noise["onoise_spectrum"], [3e-10, 4e-10])
    assert noise.types["onoise_spectrum"] == "voltage-density"


@pytest.mark.parametrize("name, reason", [("missing.raw.txt", "cannot read"), ("empty.raw.txt", "empty"),
                                          ("truncated.raw.txt", "fields"), ("extra_value.raw.txt", "fields"),
                                          ("not_a_number.raw.txt", "not a number"), ("bad_index.raw.txt", "index"),
                                          ("bad_header.raw.txt", "bad count")])
def test_bad_raw_file_names_the_file(cases, name, reason):
    path = cases / name
    with pytest.raises(rf.RawFileError, match=reason) as error:
        rf.read_raw(path)
    assert str(path) in str(error.value)


# supply rejection

def test_supply_rejection():
    signal = ac_plot([2.4e9, 2.5e9], 3.0)
    supply = ac_plot([2.4e9, 2.5e9], 0.01, source=0.5, source_name="v(sup)")
    assert rf.supply_rejection_db(signal, supply) == pytest.approx(20 * math.log10(6 / 0.02), abs=1e-9)


# transient tone and settling

def tran_plot(time, **vectors):
    time = np.asarray(time, dtype=float)
    return rf.Plot(rf.TRAN_PLOT, {"time": time, **{name: np.asarray(values, dtype=float)
                                                    for name, values in vectors.items()}})


def test_tone_gain():
    # output 3 mV at 2.45 GHz with a phase and an offset, EMF 1 mV: 2 * 3 = 15.56 dB
    time = np.linspace(0, 25e-9, 12501)
    emf = 1e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    out = 0.5 + 3e-3 * np.cos(2 * np.pi * 2.45e9 * time + 0.7) + 1e-3 * np.sin(2 * np.pi * 4.9e9 * time)
    plot = tran_plot(time, **{"v(out)": out, "vs": emf})
    assert rf.tone_gain_db(plot) == pytest.approx(20 * math.log10(6), abs=0.01)


def test_tone_gain_needs_the_window():
    time = np.arange(0, 20e-9, 2e-12)
    plot = tran_plot(time, **{"v(out)": np.sin(time), "vs": np.sin(time)})
    with pytest.raises(rf.MeasurementError, match="does not cover"):
        rf.tone_gain_db(plot)


def test_settling_time():
    # a 150 ns exponential reaches 1 % after 150 ns * ln(100) = 690.8 ns
    time = np.linspace(0, 3e-6, 30001)
    rising = 0.5 * (1 - np.exp(-time / 150e-9))
    falling = 0.5 + 0.5 * np.exp(-time / 150e-9)
    assert rf.settling_time(tran_plot(time, gate=rising), "gate") == pytest.approx(690.8e-9, abs=1e-9)
    assert rf.settling_time(tran_plot(time, gate=falling), "gate") == pytest.approx(690.8e-9, abs=1e-9)


def test_settling_time_fails_when_unsettled():
    time = np.linspace(0, 1e-6, 1001)
    plot = tran_plot(time, gate=0.5 * (1 - np.exp(-time / 2e-6)))
    with pytest.raises(rf.MeasurementError, match="not settled"):
        rf.settling_time(plot, "gate")


def test_s21_db():
    network = two_port([2.4e9, 2.5e9], s11=0.1, s12=0.01, s21=-3.0, s22=0.2)
    assert rf.s21_db(network) == pytest.approx(20 * math.log10(3), abs=1e-9)
