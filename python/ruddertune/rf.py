"""Amplifier figures from ngspice ASCII raw files."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
CARRIER = 2.45e9
S11_BAND = (2.40e9, 2.50e9)
MU_BAND = (0.1e9, 10e9)

AC_PLOT = "AC Analysis"
NOISE_PLOT = "Noise Spectral Density Curves"
SP_PLOT = "SP Analysis"
TRAN_PLOT = "Transient Analysis"
TONE_WINDOW = (5e-9, 25e-9)


class RawFileError(ValueError):
    """A raw file that is missing, empty or not laid out as ngspice writes it."""


class MeasurementError(ValueError):
    """A figure that the simulated data cannot give."""


@dataclass
class Plot:
    name: str
    vectors: dict[str, np.ndarray]
    types: dict[str, str] = field(default_factory=dict)
    path: str = ""

    @property
    def origin(self) -> str:
        return f"{self.path or '<memory>'}, plot '{self.name}'"

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.vectors[name.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise MeasurementError(f"{self.origin}: no vector {name} (has {known})") from None

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors

    @property
    def frequency(self) -> np.ndarray:
        return np.real(self["frequency"])


# raw file reader

def read_raw(path: str | Path, repeats: bool = False) -> list[Plot]:
    """Every plot of an ngspice ASCII raw file, in file order.

    ngspice writes some per-device noise sources twice under one name; with
    repeats the second and later copies are kept as NAME#2, NAME#3 and so on.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: cannot read raw file ({error})") from error

    lines = text.splitlines()
    plots = []
    row = 0
    while row < len(lines):
        if not lines[row].strip():
            row += 1
            continue
        plot, row = _read_plot(lines, row, path, repeats)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: raw file is empty")
    return plots


def _read_plot(lines: list[str], row: int, path: Path, repeats: bool = False) -> tuple[Plot, int]:
    def fail(message: str, line: int | None = None) -> RawFileError:
        return RawFileError(f"{path}, line {line or row}: {message}")

    # header
    header, header_rows = {}, {}
    while True:
        if row >= len(lines):
            raise fail("file ends inside a plot header")
        line = lines[row]
        row += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise fail(f"expected a header line, found {line.strip()!r}")
        if key == "variables":
            break
        if key in header:
            raise fail(f"header line {key!r} repeated before the values")
        header[key] = value.strip()
        header_rows[key] = row

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise fail(f"plot header lacks {key!r}")
    name = header["plotname"]
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise fail(f"plot '{name}' has unknown flags {header['flags']!r}")
    for key in ("no. variables", "no. points"):
        if not header[key].isdigit():
            raise fail(f"plot '{name}' has a bad count {header[key]!r}", header_rows[key])
    count = int(header["no. variables"])
    points = int(header["no. points"])
    if count < 1 or points < 1:
        raise fail(f"plot '{name}' holds no data ({count} variables, {points} points)")

    # variables
    names, types = [], []
    for index in range(count):
        if row >= len(lines):
            raise fail(f"plot '{name}' ends inside its variable list")
        fields = lines[row].split()
        row += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise fail(f"plot '{name}' has a bad variable line {lines[row - 1].strip()!r}")
        vector = fields[1].lower()
        if vector in names:
            if not repeats:
                raise fail(f"plot '{name}' repeats variable {fields[1]}")
            vector = f"{vector}#{sum(1 for known in names if known.split('#')[0] == vector) + 1}"
        names.append(vector)
        types.append(fields[2])

    if row >= len(lines):
        raise fail(f"plot '{name}' has no values")
    marker = lines[row].strip()
    row += 1
    if marker == "Binary:":
        raise fail(f"plot '{name}' is binary, and only ASCII raw files are read (filetype=ascii)")
    if marker != "Values:":
        raise fail(f"expected 'Values:', found {marker!r}")

    # values up to the next header line
    tokens = []
    while row < len(lines) and not lines[row][:1].isalpha():
        tokens.extend((token, row + 1) for token in lines[row].split())
        row += 1
    if len(tokens) != points * (count + 1):
        raise RawFileError(
            f"{path}: plot '{name}' holds {len(tokens)} fields where {points} points "
            f"of {count} variables need {points * (count + 1)}")

    data = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        base = point * (count + 1)
        token, line_number = tokens[base]
        if token != str(point):
            raise RawFileError(f"{path}, line {line_number}: expected point index {point}, found {token!r}")
        for index in range(count):
            token, line_number = tokens[base + 1 + index]
            data[point, index] = _number(token, is_complex, f"{path}, line {line_number}")

    vectors = {}
    for index, vector in enumerate(names):
        values = data[:, index]
        if types[index] == "frequency" and is_complex and not np.any(values.imag):
            values = values.real
        vectors[vector] = values.copy()
    return Plot(name, vectors, dict(zip(names, types)), str(path)), row


def _number(token: str, is_complex: bool, where: str) -> float | complex:
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        kind = "a complex pair" if is_complex else "a real number"
        raise RawFileError(f"{where}: expected {kind}, found {token!r}")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise RawFileError(f"{where}: {token!r} is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise RawFileError(f"{where}: non-finite value {token!r}")
    return complex(*values) if is_complex else values[0]


def find_plot(plots: list[Plot], name: str, occurrence: int = 0) -> Plot:
    """The plot whose name starts with `name`, counting from 0 in file order."""
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if occurrence >= len(matches):
        found = ", ".join(repr(plot.name) for plot in plots)
        where = plots[0].path if plots else "<memory>"
        raise MeasurementError(f"{where}: no plot '{name}' number {occurrence} (has {found})")
    return matches[occurrence]


# sweep helpers

def _check_sweep(sweep: np.ndarray, origin: str) -> None:
    if sweep.size == 0:
        raise MeasurementError(f"{origin}: empty sweep")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{origin}: frequency does not rise along the sweep")


def _within(sweep: np.ndarray, low: float, high: float, origin: str) -> tuple[float, float]:
    # ngspice builds sweeps by repeated steps, so the last written point can
    # miss the requested stop by a few parts in 1e15. Allow a little slack.
    slack = 1e-9 * max(abs(low), abs(high))
    if low < sweep[0] - slack or high > sweep[-1] + slack:
        raise MeasurementError(
            f"{origin}: {low / 1e9:.6g} to {high / 1e9:.6g} GHz is not inside the sweep "
            f"({sweep[0] / 1e9:.6g} to {sweep[-1] / 1e9:.6g} GHz)")
    return max(low, sweep[0]), min(high, sweep[-1])


def _at(sweep: np.ndarray, values: np.ndarray, frequency: float, origin: str) -> float:
    _check_sweep(sweep, origin)
    frequency, _ = _within(sweep, frequency, frequency, origin)
    return float(np.interp(frequency, sweep, values))


def _over_band(sweep: np.ndarray, values: np.ndarray, band: tuple[float, float], origin: str) -> np.ndarray:
    low, high = band
    if not low < high:
        raise MeasurementError(f"{origin}: band {low:g} to {high:g} Hz does not rise")
    _check_sweep(sweep, origin)
    low, high = _within(sweep, low, high, origin)

    # The band's edges are interpolated so that a coarse sweep cannot step over them.
    inside = (sweep >= low) & (sweep <= high)
    edges = np.interp([low, high], sweep, values)
    return np.concatenate([values[inside], edges])


# gain

def transfer(plot: Plot, out: str = "v(out)", source: str = "v(src)") -> np.ndarray:
    """Complex transfer from the source's EMF to the output."""
    emf = plot[source]
    if np.any(emf == 0):
        raise MeasurementError(f"{plot.origin}: {source} is zero, so it cannot be the source")
    return plot[out] / emf


def voltage_gain_db(plot: Plot, frequency: float = CARRIER, out: str = "v(out)", source: str = "v(src)") -> float:
    """2 |v(out)| / |v_s| in dB, with v_s the source's EMF."""
    magnitude = 2 * np.abs(transfer(plot, out, source))
    return 20 * math.log10(_at(plot.frequency, magnitude, frequency, plot.origin))


def peak_frequency(plot: Plot, out: str = "v(out)", source: str = "v(src)") -> float:
    """Frequency of the largest gain, from a parabola through the top three points in dB."""
    sweep = plot.frequency
    _check_sweep(sweep, plot.origin)
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(transfer(plot, out, source)))

    top = int(np.argmax(gain))
    if top == 0 or top == sweep.size - 1:
        raise MeasurementError(
            f"{plot.origin}: gain peaks on the sweep's edge at {sweep[top] / 1e9:.6g} GHz")

    x0, x1, x2 = sweep[top - 1:top + 2]
    y0, y1, y2 = gain[top - 1:top + 2]
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        return float(x1)
    return float(x1 - 0.5 * numerator / denominator)


def window_mask(time: np.ndarray, window: tuple[float, float], origin: str) -> np.ndarray:
    """The samples of a transient inside the window, which the run must cover with at least 8 points."""
    start, stop = window
    if time.size < 2 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"{origin}: the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(f"{origin}: too few points in the window")
    return inside


def tone_amplitude(time: np.ndarray, values: np.ndarray, frequency: float, window: tuple[float, float],
                   origin: str) -> float:
    """Amplitude of one tone, by a least-squares fit of cosine, sine and offset over the window."""
    inside = window_mask(time, window, origin)

    phase = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, np.real(values[inside]), rcond=None)
    return float(np.hypot(cosine, sine))


def tone_gain_db(plot: Plot, frequency: float = CARRIER, out: str = "v(out)", source: str = "vs",
                 window: tuple[float, float] = TONE_WINDOW) -> float:
    """Voltage gain of a transient tone, 2 |v(out)| / |v_s| at the tone's frequency, in dB."""
    time = np.real(plot["time"])
    emf = tone_amplitude(time, plot[source], frequency, window, plot.origin)
    if emf == 0:
        raise MeasurementError(f"{plot.origin}: {source} carries no tone")
    output = tone_amplitude(time, plot[out], frequency, window, plot.origin)
    return 20 * math.log10(2 * output / emf)


def settling_time(plot: Plot, vector: str, tolerance: float = 0.01) -> float:
    """Time after which the vector stays within the tolerance of its final value.

    The final value is the last sample, so the run must end well settled: a
    vector still outside the band in the last tenth of the run fails.
    """
    time = np.real(plot["time"])
    values = np.real(plot[vector])
    if time.size < 2:
        raise MeasurementError(f"{plot.origin}: too few points to settle")
    final = values[-1]
    if final == 0:
        raise MeasurementError(f"{plot.origin}: {vector} ends at zero, so no relative band exists")

    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    settled = float(time[outside[-1] + 1])
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasurementError(f"{plot.origin}: {vector} has not settled by {time[-1] * 1e6:g} us")
    return settled


def supply_rejection_db(signal: Plot, supply: Plot, frequency: float = CARRIER, out: str = "v(out)",
                        source: str = "v(src)", bench: str = "v(sup)") -> float:
    """Voltage gain less the supply-to-output gain, both in dB.

    `signal` is the run driven from the input source and `supply` the run
    driven from the bench end of the supply lead (`bench`).
    """
    gain = voltage_gain_db(signal, frequency, out, source)
    leak = np.abs(transfer(supply, out, bench))
    return gain - 20 * math.log10(_at(supply.frequency, leak, frequency, supply.origin))


# noise

def noise_figure_db(noise: Plot, ac: Plot, frequency: float = CARRIER, source_resistance: float = 50.0,
                    out: str = "v(out)", source: str = "v(src)") -> float:
    """Noise figure from a .noise run whose source resistance makes no noise.

    The decks drive the input from an ngspice port (a voltage source with
    portnum and z0), whose 50 ohm is noiseless in .noise, so the output
    spectrum holds every other contribution. `ac` gives the transfer from the
    source's EMF to the same output.
    """
    spectrum = np.real(noise["onoise_spectrum"])
    kind = noise.types.get("onoise_spectrum", "voltage-density")
    if kind == "voltage-density":
        density = spectrum ** 2
    elif kind == "voltage^2-density":
        density = spectrum
    else:
        raise MeasurementError(f"{noise.origin}: onoise_spectrum has unknown type {kind!r}")

    # F is referred to T0 whatever the simulated temperature of the source.
    output_noise = _at(noise.frequency, density, frequency, noise.origin)
    gain = _at(ac.frequency, np.abs(transfer(ac, out, source)), frequency, ac.origin)
    factor = 1 + output_noise / (4 * BOLTZMANN * T0 * source_resistance * gain ** 2)
    return 10 * math.log10(factor)


# S-parameters

def s_network(plot: Plot, z0: float = 50.0) -> skrf.Network:
    """N-port network from the S_i_j vectors of an ngspice .sp run."""
    ports = 0
    while f"s_{ports + 1}_{ports + 1}" in plot:
        ports += 1
    if ports == 0:
        raise MeasurementError(f"{plot.origin}: no S-parameters (s_1_1 is missing)")

    sweep = plot.frequency
    _check_sweep(sweep, plot.origin)
    s = np.empty((sweep.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    frequency = skrf.Frequency.from_f(sweep, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=plot.origin)


def worst_s11_db(network: skrf.Network, band: tuple[float, float] = S11_BAND) -> float:
    """Largest |S11| over the band, in dB."""
    magnitude = _over_band(network.f, network.s_mag[:, 0, 0], band, network.name or "<network>")
    return 20 * math.log10(float(np.max(magnitude)))


def s21_db(network: skrf.Network, frequency: float = CARRIER) -> float:
    """|S21| at one frequency, in dB."""
    magnitude = _at(network.f, network.s_mag[:, 1, 0], frequency, network.name or "<network>")
    return 20 * math.log10(magnitude)


def stability_mu(network: skrf.Network) -> np.ndarray:
    """Edwards-Sinsky stability factor mu at every point of the sweep."""
    if network.nports != 2:
        raise MeasurementError(f"{network.name or '<network>'}: mu needs a two-port")

    # skrf's own stability property is Rollett's K, not mu.
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_mu(network: skrf.Network, band: tuple[float, float] = MU_BAND) -> float:
    """Least mu over the band."""
    values = _over_band(network.f, stability_mu(network), band, network.name or "<network>")
    return float(np.min(values))
