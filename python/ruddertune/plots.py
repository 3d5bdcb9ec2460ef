"""Datasheet plots from a trim run folder: gain against the tank code, and the input match."""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import rf, trim  # noqa: E402


def gain_curves(run: Path, target: Path) -> None:
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in trim.TANK_CODES:
        plot = rf.find_plot(rf.read_raw(run / "01_tank_scan" / f"scan_{code}"), rf.AC_PLOT)
        gain = 20 * np.log10(2 * np.abs(rf.transfer(plot, source="vsrc")))
        axes.plot(plot.frequency / 1e9, gain, label=f"T = {code}")
    axes.axvline(rf.CARRIER / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(2.0, 2.9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("voltage gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def input_match(run: Path, target: Path) -> None:
    runs = sorted(run.glob("*_sparam"))
    if len(runs) < 2:
        raise ValueError(f"{run}: expected the sparam runs at the chosen bias code and at code 15")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder, label in ((runs[0], "chosen codes"), (runs[-1], "bias code 15")):
        network = rf.s_network(rf.find_plot(rf.read_raw(folder / "sparam.raw"), rf.SP_PLOT))
        axes.plot(network.f / 1e9, network.s_db[:, 0, 0], label=label)
    axes.axhline(-8, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python -m ruddertune.plots TRIM_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        gain_curves(run, output / "gain_tank_codes.png")
        input_match(run, output / "input_match.png")
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
