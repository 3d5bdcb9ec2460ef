"""Model card of ruddertune from block benches on the core, at one set of conditions.

Every bench instantiates lna_core whole with its real neighbours and the board's
source (benches/surroundings.spice) and reads the core's pins at 2.45 GHz. The
input and tank benches drive each code twice, once from the RF port (state A)
and once with 1 A into the tank (state B). With i the current into RFIN, the
model's loop and tank obey

    v(rfin) = Z_loop i + k v(tank)          (the tank's voltage fed back through M1's Cgd)
    1 A (B) or 0 (A) = v(tank) / Z_open + beta i

so the two states give, exactly at w0,

    Z_open = v_B(tank) - v_A(tank) i_B / i_A
    beta = -v_A(tank) / (Z_open i_A)
    [Z_loop, k] from the 2 x 2 system of the first line in both states

input bench (bias codes 0, 8 and 15, tank code 4)
    R_in = Re Z_loop, and 1 / C_in = w0^2 l_in - Im Z_loop, with l_in Ls's lumped model
    gm + j w0 tau_gm = j w0 C_in beta, and k_r + j w0 tau_k = k
    X(B) = X(0) ((N + B) / N)^p with p = ln(X(15) / X(0)) / ln((N + 15) / N), for every bias-dependent part,
        with N = DAC_BASE the DAC's fixed base in steps
    c_bias + g_bias / (j w0) = (1 / Z_open(15) - 1 / Z_open(0)) / (j w0), the tank's move over the DAC
    r_vddf = Re Z_f and g_vddf = |v(tank) / (v(vddf) Z_B)|, with 1 A into VDDF and Z_B = v_B(tank)
    gamma = (S / (4kT |Z_B|^2) - Re(1 / Z_open) - |v_A(tank) / (i_A Z_B)|^2 R_loop - g_vddf^2 r_vddf) / gm,
        with S the noise at the tank and R_loop the noise resistance of Ls and Lg in the input loop
    r_iref = V(IREF) / 100 uA

tank bench (tank codes 0 to 7, bias code 0)
    Y = 1 / Z_open - Y_coil, with Y_coil = 1 / (r_load + j w0 l_load) + j w0 cw_load, the load coil's model
    C(T) = Im Y / w0 and G(T) = Re Y; the card keeps code 0 and bits 1, 2 and 4 as C(T) - C(0)

buffer bench (nominal codes, 1 A into the tank)
    a_buf = |v(out) / v(tank)|

compression bench (the chosen codes, one 2.45 GHz tone of EMF amplitude A at two levels, transistors)
    A memoryless cubic i = gm v + gm3 v^3 gives the fundamental a gain G(A) = G0 (1 + 3/4 r a^2), with
    r = gm3 / gm and a = |H| A the amplitude on C_in, where H is the card's own transfer from the EMF to
    the voltage on C_in at 2.45 GHz. The gains G1 and G2 at A1 and A2, with rho = G2 / G1, give
        r = (rho - 1) / (3/4 |H|^2 (A2^2 - rho A1^2))
        gm3 = r gm(B), with gm(B) the card's gm at the chosen bias code
    and from them, in the source's available power A^2 / (8 * 50 ohm),
        IIP3 at a^2 = 4/3 |1 / r|, the two-tone intercept of the cubic
        P1dB at a^2 = (1 - 10^(-1/20)) / (3/4 |r|) for r < 0, where the fundamental's gain is 1 dB down
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from . import figures, rf

W0 = 2 * math.pi * rf.CARRIER
DAC_BASE = 16
INPUT_CODES = (0, 8, 15)
TANK_CODES = tuple(range(8))
IREF = 100e-6

# the lumped coils of circuits/coils.spice, at Q = 10 and 2.45 GHz; Ls with the source strap
LOAD_COIL = {"l_load": 1.2e-9, "r_load": 15.394e9 * 1.2e-9 / 10, "cw_load": 30e-15}
LS_LOSS = 15.394e9 * 1.5e-9 / 10
LS = 1.5e-9 + 2.4e-12

# the bench board's source as benches/surroundings.spice repeats it: 50 ohm port, Lg at Q = 30, pad
BOARD = {"lg": 14.7e-9, "r_lg": 15.394e9 * 14.7e-9 / 30, "pad": 50e-15}

BIAS_PARTS = ("r_in", "c_in", "k_r", "tau_k", "gm", "tau_gm", "i_dd")
CARD_ORDER = (
    *(f"{part}{suffix}" for part in BIAS_PARTS[:-1] for suffix in ("0", "_exp")), "l_in", "r_ls", "gamma",
    "c_t0", "c_t1", "c_t2", "c_t4", "g_t0", "g_t1", "g_t2", "g_t4", "c_bias", "g_bias",
    "l_load", "r_load", "cw_load", "r_vddf", "g_vddf", "a_buf", "i_dd0", "i_dd_exp", "r_iref", "dac_base",
)

# only the corner's own card carries the third-order term; the model's default is 0
OPTIONAL = ("gm3",)

# OSDI names an internal node after its instance: the board's xdut, then the card's own
MODEL_INSTANCE = "nmodel"
MODEL_GATE = f"n.xdut.{MODEL_INSTANCE}#gate"


class FitError(ValueError):
    """A bench result that cannot give a card."""


@dataclass
class Card:
    parameters: dict[str, float]
    checks: dict[str, float] = field(default_factory=dict)

    def text(self, title: str) -> str:
        missing = [name for name in CARD_ORDER if name not in self.parameters]
        if missing:
            raise FitError(f"card lacks {', '.join(missing)}")
        names = CARD_ORDER + tuple(name for name in OPTIONAL if name in self.parameters)
        values = "\n".join(f"+ {name}={self.parameters[name]:.8g}" for name in names)
        return (
            f"* ruddertune model card, {title}\n"
            "* written by python/ruddertune/fit.py from the block benches beside it\n"
            f".model ruddertune_card ruddertune\n{values}\n\n"
            ".subckt ruddertune rfin out iref t0 t1 t2 b0 b1 b2 b3 pd vdd gnd\n"
            f"{MODEL_INSTANCE} rfin out iref pd vdd gnd ruddertune_card tank_code={{tank_code}} bias_code={{bias_code}}\n"
            ".ends ruddertune\n")


# equations

def at_carrier(plot: rf.Plot, name: str) -> complex:
    """One vector's value at exactly 2.45 GHz."""
    hits = np.flatnonzero(np.isclose(plot.frequency, rf.CARRIER, rtol=1e-9, atol=0))
    if len(hits) != 1:
        raise FitError(f"{plot.origin}: no single point at 2.45 GHz")
    value = complex(plot[name][hits[0]])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise FitError(f"{plot.origin}: {name} is not a number at 2.45 GHz")
    return value


def series_capacitance(x0: float, inductance: float = LS) -> float:
    """C in series with the given L for the reactance x0 at 2.45 GHz."""
    inverse = W0**2 * inductance - W0 * x0
    if inverse <= 0:
        raise FitError(f"reactance {x0:.4g} ohm at 2.45 GHz leaves no series capacitance with {inductance:.4g} H")
    return 1 / inverse


def coil_admittance(l_load: float, r_load: float, cw_load: float, w: float = W0) -> complex:
    return 1 / (r_load + 1j * w * l_load) + 1j * w * cw_load


def tank_rest(z_open: complex) -> tuple[float, float]:
    """Capacitance and conductance beside the load coil, from the tank's open-loop impedance."""
    rest = 1 / z_open - coil_admittance(**LOAD_COIL)
    return rest.imag / W0, rest.real


@dataclass
class TwoStates:
    """One code driven from the RF port (A) and with 1 A into the tank (B), at 2.45 GHz."""
    v_a: complex
    i_a: complex
    t_a: complex
    v_b: complex
    i_b: complex
    t_b: complex

    def open_tank(self) -> complex:
        return self.t_b - self.t_a * self.i_b / self.i_a

    def beta(self) -> complex:
        return -self.t_a / (self.open_tank() * self.i_a)

    def loop(self) -> tuple[complex, complex]:
        """Z_loop and k from v = Z_loop i + k v(tank) in both states."""
        determinant = self.i_a * self.t_b - self.i_b * self.t_a
        if determinant == 0:
            raise FitError("the two states do not separate the loop from the feedback")
        return ((self.v_a * self.t_b - self.v_b * self.t_a) / determinant,
                (self.i_a * self.v_b - self.i_b * self.v_a) / determinant)


def two_states(drive: rf.Plot, probe: rf.Plot) -> TwoStates:
    states = TwoStates(*(at_carrier(plot, name) for plot in (drive, probe)
                         for name in ("v(rfin)", "i(vin)", "v(tank)")))
    if states.i_a == 0:
        raise FitError(f"{drive.origin}: no input current")
    return states


def dac_ratio(code: int) -> float:
    return (DAC_BASE + code) / DAC_BASE


def exponent(at_zero: float, at_top: float, top: int = 15) -> float:
    """p in X(B) = X(0) ((N + B) / N)^p through codes 0 and top."""
    if at_zero == 0 or at_top == 0 or (at_zero > 0) != (at_top > 0):
        raise FitError(f"a power of the DAC ratio needs two values of one sign, not {at_zero:.4g} and {at_top:.4g}")
    return math.log(at_top / at_zero) / math.log(dac_ratio(top))


def power_law(at_zero: float, power: float, code: int) -> float:
    return at_zero * dac_ratio(code) ** power


def input_loop_noise(z_in: complex) -> float:
    """Noise resistance of Ls and Lg in the input loop, referred to the macro's input current.

    The port is noiseless. Lg's loss reaches RFIN through the pad's divider, and
    both see the loop impedance Z_in + Z_source, with the source's Thevenin at RFIN.
    """
    series = 50 + BOARD["r_lg"] + 1j * W0 * BOARD["lg"]
    pad = 1 / (1j * W0 * BOARD["pad"])
    source = series * pad / (series + pad)
    divider = pad / (series + pad)
    return (LS_LOSS + BOARD["r_lg"] * abs(divider) ** 2) / abs(z_in + source) ** 2


def channel_gamma(noise_v2: float, states: TwoStates, gm: float, r_vddf: float, g_vddf: float,
                  temperature_c: float) -> float:
    """M1's channel noise factor that closes the tank's noise budget."""
    four_kt = 4 * rf.BOLTZMANN * (temperature_c + 273.15)
    referred = noise_v2 / (four_kt * abs(states.t_b) ** 2)
    current_gain = abs(states.t_a / (states.i_a * states.t_b)) ** 2
    z_in = states.v_a / states.i_a
    others = (1 / states.open_tank()).real + current_gain * input_loop_noise(z_in) + g_vddf**2 * r_vddf
    return (referred - others) / gm


# benches

def _plot(folder: Path, name: str, kind: str = rf.AC_PLOT) -> rf.Plot:
    return rf.find_plot(rf.read_raw(folder / name), kind)


def input_stage(folder: Path, temperature_c: float) -> tuple[dict[str, float], dict[str, float]]:
    """Card parameters and checks from the input bench's run folder."""
    found: dict[int, dict[str, float]] = {}
    states = {}
    for code in INPUT_CODES:
        states[code] = two_states(_plot(folder, f"input_rf_{code}"), _plot(folder, f"input_tank_{code}"))
        loop, feedback = states[code].loop()
        c_in = series_capacitance(loop.imag)
        stage = 1j * W0 * c_in * states[code].beta()
        if loop.real <= LS_LOSS:
            raise FitError(f"{folder}: R_in {loop.real:.4g} ohm at bias code {code} is not above Ls's own loss")
        found[code] = {
            "r_in": loop.real, "c_in": c_in, "k_r": feedback.real, "tau_k": feedback.imag / W0,
            "gm": stage.real, "tau_gm": stage.imag / W0,
            "i_dd": figures.printed(folder / "run.log", f"isup_ma_{code}") * 1e-3,
        }

    top = INPUT_CODES[-1]
    moved = (1 / states[top].open_tank() - 1 / states[0].open_tank())
    parameters = {"l_in": LS, "r_ls": LS_LOSS, "c_bias": moved.imag / W0, "g_bias": moved.real,
                  "r_iref": figures.printed(folder / "run.log", "viref_v_0") / IREF}
    checks = {}
    for name in BIAS_PARTS:
        power = exponent(found[0][name], found[top][name], top)
        parameters[f"{name}0"] = found[0][name]
        parameters[f"{name}_exp"] = power
        middle = power_law(found[0][name], power, 8)
        checks[f"{name}_b8_error_pct"] = (middle / found[8][name] - 1) * 100

    filter_run = _plot(folder, "input_vddf_0")
    z_filter = at_carrier(filter_run, "v(vddf)")
    parameters["r_vddf"] = max(z_filter.real, 0.0)
    parameters["g_vddf"] = abs(at_carrier(filter_run, "v(tank)") / (z_filter * states[0].t_b))

    noise = _plot(folder, "input_noise_0", rf.NOISE_PLOT)
    parameters["gamma"] = channel_gamma(abs(at_carrier(noise, "onoise_spectrum")) ** 2, states[0],
                                        found[0]["gm"], parameters["r_vddf"], parameters["g_vddf"], temperature_c)
    return parameters, checks


def tank(folder: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Card parameters and checks from the tank bench's run folder."""
    capacitance, conductance = {}, {}
    for code in TANK_CODES:
        states = two_states(_plot(folder, f"tank_rf_{code}"), _plot(folder, f"tank_probe_{code}"))
        capacitance[code], conductance[code] = tank_rest(states.open_tank())
    if capacitance[0] <= 0:
        raise FitError(f"{folder}: tank capacitance at code 0 is {capacitance[0]:.4g} F")

    parameters = dict(LOAD_COIL, c_t0=capacitance[0], g_t0=conductance[0])
    for bit in (1, 2, 4):
        parameters[f"c_t{bit}"] = capacitance[bit] - capacitance[0]
        parameters[f"g_t{bit}"] = conductance[bit] - conductance[0]

    # codes that are sums of bits
    worst = 0.0
    for code in TANK_CODES:
        summed = capacitance[0] + sum(parameters[f"c_t{bit}"] for bit in (1, 2, 4) if code & bit)
        worst = max(worst, abs(summed - capacitance[code]))
    return parameters, {"tank_bit_sum_error_ff": worst * 1e15}


def buffer(folder: Path) -> tuple[dict[str, float], dict[str, float]]:
    plot = _plot(folder, "buffer")
    tank_voltage = at_carrier(plot, "v(tank)")
    if tank_voltage == 0:
        raise FitError(f"{plot.origin}: no tank voltage")
    return {"a_buf": abs(at_carrier(plot, "v(out)") / tank_voltage)}, {}


# third order

COMPRESSION_RUNS = ("compression_low.raw", "compression_high.raw")
LEVEL_SPREAD_DB = 10.0
SOURCE_OHMS = 50.0


def _tone(plot: rf.Plot, name: str) -> float:
    values = np.real(plot[name])
    amplitude = rf.tone_amplitude(np.real(plot["time"]), values, rf.CARRIER, rf.TONE_WINDOW, plot.origin)
    if amplitude <= 1e-9 * np.max(np.abs(values)):
        raise FitError(f"{plot.origin}: {name} holds no tone at 2.45 GHz")
    return amplitude


def compression_levels(folder: Path) -> list[tuple[float, float]]:
    """(EMF amplitude, voltage gain as a ratio) at each level of the compression bench's run folder."""
    levels = []
    for name in COMPRESSION_RUNS:
        plot = _plot(folder, name, rf.TRAN_PLOT)
        emf = _tone(plot, "vs")
        levels.append((emf, 2 * _tone(plot, "v(out)") / emf))
    return levels


def cubic_ratio(levels: list[tuple[float, float]], transfer: float) -> float:
    """gm3 / gm in 1/V^2 from the gains at two EMF amplitudes and |H|, the EMF's transfer onto C_in."""
    if len(levels) != 2:
        raise FitError(f"the third-order term needs two levels, not {len(levels)}")
    (first, gain_first), (second, gain_second) = levels
    if not all(math.isfinite(value) and value > 0 for value in (first, gain_first, second, gain_second, transfer)):
        raise FitError("the levels, their gains and the input transfer must be positive numbers")
    spread = abs(20 * math.log10(second / first))
    if spread < LEVEL_SPREAD_DB:
        raise FitError(f"the two levels lie {spread:.3g} dB apart, under {LEVEL_SPREAD_DB:g} dB")
    rho = gain_second / gain_first
    return (rho - 1) / (0.75 * transfer**2 * (second**2 - rho * first**2))


def available_dbm(emf: float) -> float:
    """The source's available power in dBm for an EMF amplitude in volts."""
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHMS) / 1e-3)


def iip3_dbm(ratio: float, transfer: float) -> float | None:
    """Two-tone input intercept of the cubic, or None when there is no third-order term."""
    if ratio == 0:
        return None
    return available_dbm(math.sqrt(4 / (3 * abs(ratio))) / transfer)


def p1db_dbm(ratio: float, transfer: float) -> float | None:
    """Input 1 dB compression point, or None when the cubic expands the gain instead."""
    if ratio >= 0:
        return None
    return available_dbm(math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(ratio))) / transfer)


def temperature(header: str) -> float:
    found = re.findall(r"^\.temp\s+(\S+)$", header, re.MULTILINE)
    if len(found) != 1:
        raise FitError("the header has no single .temp line")
    return float(found[0])


def fit(run: Callable[[str, str, Path], Path], header: Path, benches: Path) -> Card:
    """Runs the three block benches under the given header and fits one card.

    run(name, body, header) simulates a deck body and returns its run folder.
    """
    def body(name: str) -> str:
        return (benches / f"{name}.sp").read_text().split("\n", 1)[1]

    parameters: dict[str, float] = {"dac_base": DAC_BASE}
    checks: dict[str, float] = {}
    for found in (input_stage(run("fit_input", body("fit_input"), header), temperature(header.read_text())),
                  tank(run("fit_tank", body("fit_tank"), header)),
                  buffer(run("fit_buffer", body("fit_buffer"), header))):
        parameters.update(found[0])
        checks.update(found[1])
    return Card(parameters, checks)
