"""Figures of each bench deck, read from the raw files it leaves in its run folder."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rf

CARRIER_MHZ = rf.CARRIER / 1e6


def printed(log: Path, name: str) -> float:
    """A figure that a deck or command printed once as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise rf.MeasurementError(f"{log}: expected one line '{name} = value', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise rf.MeasurementError(f"{log}: '{name} = {found[0]}' is not a number")
    return value


FAILURES = re.compile(
    r"error|failed|transient op started|iteration limit|timestep too small|checkvalid|no such|aborted|interrupted",
    re.IGNORECASE)
SOLUTION = "Initial Transient Solution"


def check_log(text: str, runs: int, origin: str = "ngspice") -> None:
    """Fails on any error or operating-point fall-back in an ngspice log, and unless `runs` transients ran.

    Gmin stepping that completes is a clean DC solution and stays. Every run of
    the macro needs it, on the schematic as on the extraction.
    """
    lines = text.splitlines()
    for line in lines:
        if not line.startswith("OSDI(debug)") and FAILURES.search(line):
            raise rf.MeasurementError(f"{origin}: {line.strip()}")
    found = sum(line.strip() == SOLUTION for line in lines)
    if found != runs:
        raise rf.MeasurementError(f"{origin}: the log shows {found} transient solutions, not {runs}")


def _log(folder: Path, runs: int) -> None:
    path = folder / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise rf.MeasurementError(f"{path}: {error}") from None
    check_log(text, runs, str(path))


def _plot(folder: Path, name: str, kind: str) -> rf.Plot:
    return rf.find_plot(rf.read_raw(folder / name), kind)


def ac(folder: Path) -> dict[str, float]:
    plot = _plot(folder, "ac.raw", rf.AC_PLOT)
    gain = rf.voltage_gain_db(plot, source="vsrc")
    tank = rf.voltage_gain_db(plot, out="v(xdut.tank)", source="vsrc")
    return {
        "gain_db": gain,
        "fpeak_mhz": rf.peak_frequency(plot, source="vsrc") / 1e6,
        "buffer_gain_db": gain - tank,
    }


def tran(folder: Path) -> dict[str, float]:
    plot = _plot(folder, "tran.raw", rf.TRAN_PLOT)
    return {"gain_db": rf.tone_gain_db(plot, source="vs")}


def startup(folder: Path) -> dict[str, float]:
    plot = _plot(folder, "startup.raw", rf.TRAN_PLOT)
    return {"settle_us": rf.settling_time(plot, "v(xdut.xcore.gate)") * 1e6}


def wake_time(plot: rf.Plot, final: float, vector: str = "v(xdut.xcore.gate)", pin: str = "v(pd)",
              tolerance: float = 0.01) -> float:
    """Seconds from PD's fall through half its level to the last moment the vector lies outside the band."""
    time = np.real(plot["time"])
    values = np.real(plot[vector])
    level = np.real(plot[pin])
    if time.size < 2:
        raise rf.MeasurementError(f"{plot.origin}: too few points")
    if not (math.isfinite(final) and final != 0):
        raise rf.MeasurementError(f"{plot.origin}: the final value {final} gives no relative band")

    half = level[0] / 2
    low = np.nonzero(level < half)[0]
    if level[0] <= 0 or low.size == 0:
        raise rf.MeasurementError(f"{plot.origin}: {pin} never falls from high")
    fall = low[0]
    edge = float(time[fall - 1] + (level[fall - 1] - half) / (level[fall - 1] - level[fall])
                 * (time[fall] - time[fall - 1]))

    excess = np.abs(values - final) - tolerance * abs(final)
    after = time >= edge
    outside = np.nonzero((excess > 0) & after)[0]
    if outside.size == 0:
        raise rf.MeasurementError(f"{plot.origin}: {vector} was already within the band when PD fell")
    last = outside[-1]
    if last == time.size - 1:
        raise rf.MeasurementError(f"{plot.origin}: {vector} has not settled by {time[-1] * 1e6:g} us")

    # the band's edge between the last sample outside and the first inside
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last])) - edge


def wakeup(folder: Path) -> dict[str, float]:
    _log(folder, 2)
    plot = _plot(folder, "wakeup.raw", rf.TRAN_PLOT)
    settled = _plot(folder, "wakeup_final.raw", rf.TRAN_PLOT)
    final = float(np.real(settled["v(xdut.xcore.gate)"])[-1])
    return {"wake_us": wake_time(plot, final) * 1e6}


def offstate(folder: Path) -> dict[str, float]:
    """The deck prints its own figures, and this says that they come from a clean run."""
    _log(folder, 1)
    return {"converged": 1.0}


def noise(folder: Path) -> dict[str, float]:
    spectrum = _plot(folder, "noise.raw", rf.NOISE_PLOT)
    gain = _plot(folder, "noise_gain.raw", rf.AC_PLOT)
    return {"nf_db": rf.noise_figure_db(spectrum, gain, source="vsrc")}


def sparam(folder: Path) -> dict[str, float]:
    network = rf.s_network(_plot(folder, "sparam.raw", rf.SP_PLOT))
    return {"s11_db": rf.worst_s11_db(network), "s21_db": rf.s21_db(network)}


def supply(folder: Path) -> dict[str, float]:
    signal = _plot(folder, "supply_rf.raw", rf.AC_PLOT)
    leak = _plot(folder, "supply_vdd.raw", rf.AC_PLOT)
    return {"rejection_db": rf.supply_rejection_db(signal, leak, source="vsrc")}


def stability(folder: Path) -> dict[str, float]:
    network = rf.s_network(_plot(folder, "stability.raw", rf.SP_PLOT))
    return {"mu_min": rf.least_mu(network)}


BENCHES = {
    "ac": ac,
    "tran": tran,
    "startup": startup,
    "wakeup": wakeup,
    "offstate": offstate,
    "noise": noise,
    "sparam": sparam,
    "supply": supply,
    "stability": stability,
}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m ruddertune.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1

    show(figures)
    return 0


def show(values: dict[str, float]) -> None:
    """Figures as the 'name = value' lines that signoff reads."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
