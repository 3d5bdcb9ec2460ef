"""Figures of each bench deck, read from the raw files it leaves in its run folder."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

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
