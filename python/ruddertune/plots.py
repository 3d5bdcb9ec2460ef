"""Datasheet plots from the runs that make plots leaves under one folder.

tank_codes/  the ac deck at every tank code, typical corner
bias_codes/  the ac and noise decks at every bias code, typical corner
corners/     the ac deck at the nominal codes and the trim bench, at each corner

The two-tone plot reads the runs of make linearity (build/linearity).
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import figures, linearity, rf, trim  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
SIZE = (6, 3.4)


def _run(folder: Path) -> Path:
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run")
    return folder


def _gain_db(plot: rf.Plot) -> np.ndarray:
    return 20 * np.log10(2 * np.abs(rf.transfer(plot, source="vsrc")))


def _save(figure, axes, target: Path) -> None:
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def _one(folder: Path, pattern: str) -> Path:
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise ValueError(f"{folder}: expected one run {pattern}, found {len(found)}")
    return found[0]


def gain_curves(runs: Path, target: Path) -> None:
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for code in trim.TANK_CODES:
        plot = rf.find_plot(rf.read_raw(_run(runs / f"typical_tank_code_{code}.0") / "ac.raw"), rf.AC_PLOT)
        axes.plot(plot.frequency / 1e9, _gain_db(plot), label=f"T = {code}")
    axes.axvline(rf.CARRIER / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(2.0, 2.9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("voltage gain (dB)")
    axes.legend(fontsize=7, ncol=2)
    _save(figure, axes, target)


def input_match(run: Path, target: Path) -> None:
    """S11 at both ends of the DAC and at the chosen code; the trim bench runs sparam in that order."""
    runs = sorted(run.glob("*_sparam"))
    chosen = int(figures.printed(run / "command.log", "bias_code"))
    codes = sorted({chosen, trim.BIAS_CODES[0], trim.BIAS_CODES[-1]})
    if len(runs) != len(codes):
        raise ValueError(f"{run}: expected {len(codes)} sparam runs for bias codes {codes}, found {len(runs)}")
    order = [chosen] + [code for code in (trim.BIAS_CODES[0], trim.BIAS_CODES[-1]) if code != chosen]
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for folder, code in zip(runs, order):
        network = rf.s_network(rf.find_plot(rf.read_raw(folder / "sparam.raw"), rf.SP_PLOT))
        label = f"bias code {code}" + (" (chosen)" if code == chosen else "")
        axes.plot(network.f / 1e9, network.s_db[:, 0, 0], label=label)
    axes.axhline(-8, color="grey", linewidth=0.8)
    axes.axvspan(*(band / 1e9 for band in rf.S11_BAND), color="grey", alpha=0.1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    _save(figure, axes, target)


def gain_noise_bias_codes(runs: Path, target: Path) -> None:
    gain = [figures.ac(_run(runs / "ac" / f"typical_bias_code_{code}.0"))["gain_db"] for code in trim.BIAS_CODES]
    noise = [figures.noise(_run(runs / "noise" / f"typical_bias_code_{code}.0"))["nf_db"] for code in trim.BIAS_CODES]
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(trim.BIAS_CODES, gain, marker="o", color="C0")
    axes.set_xlabel("bias code")
    axes.set_ylabel("voltage gain at 2.45 GHz (dB)", color="C0")
    other = axes.twinx()
    other.plot(trim.BIAS_CODES, noise, marker="s", color="C1")
    other.set_ylabel("noise figure at 2.45 GHz (dB)", color="C1")
    _save(figure, axes, target)


def peak_spread(runs: Path, target: Path) -> None:
    before, after = [], []
    for corner in CORNERS:
        before.append(figures.ac(_run(runs / "ac" / corner))["fpeak_mhz"])
        after.append(figures.printed(_run(runs / "trim" / corner) / "command.log", "fpeak_mhz"))
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    places = np.arange(len(CORNERS))
    axes.axhspan(2400, 2500, color="grey", alpha=0.15)
    axes.axhline(rf.CARRIER / 1e6, color="grey", linewidth=0.8)
    axes.plot(places, before, "o", label="nominal codes")
    axes.plot(places, after, "s", label="after trim")
    axes.set_xticks(places, [corner.replace("_", " ") for corner in CORNERS])
    axes.set_ylabel("peak-gain frequency (MHz)")
    axes.legend(fontsize=8)
    _save(figure, axes, target)


def model_against_transistors(runs: Path, target: Path) -> None:
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2", "C3")):
        run = _run(runs / "trim" / corner)
        bias = int(figures.printed(run / "command.log", "bias_code"))
        transistors = rf.find_plot(rf.read_raw(sorted(run.glob("*_ac"))[0] / "ac.raw"), rf.AC_PLOT)
        model = rf.find_plot(rf.read_raw(_one(run, "*_model_check") / f"scan_{bias}"), rf.AC_PLOT)
        axes.plot(transistors.frequency / 1e9, _gain_db(transistors), color=colour, label=corner.replace("_", " "))
        axes.plot(model.frequency / 1e9, _gain_db(model), color=colour, linestyle="--")
    axes.axvline(rf.CARRIER / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(2.0, 2.9)
    axes.set_ylim(10, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("voltage gain (dB)")
    axes.set_title("after trim: transistors (solid) and model (dashed)", fontsize=9)
    axes.legend(fontsize=7)
    _save(figure, axes, target)


def two_tone(folder: Path, target: Path, corner: str = "typical") -> None:
    """The model's fundamental and third-order product per tone, referred to the input, with the transistors' points."""
    log = _run(folder / "trim" / "spec" / "trim" / corner) / "command.log"
    iip3 = figures.printed(log, "iip3_dbm")
    p1db = figures.printed(log, "p1db_dbm")
    results = linearity.read_folder(_one(_run(folder / corner / "spec" / "two_tone"), f"{corner}_*"))
    levels = np.linspace(-60, -5, 56)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(levels, levels, color="C0", label="tone, model")
    axes.plot(levels, 3 * levels - 2 * iip3, color="C1", label="third-order product, model")
    points = [results["level_low_dbm"], results["level_high_dbm"]]
    products = [points[0] + results["im3_at_low_dbc"], points[1] + results["im3_at_high_dbc"]]
    axes.plot(points, products, "s", color="C1", label="third-order product, transistors")
    axes.axvline(p1db, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"model IIP3 {iip3:.1f} dBm", (iip3, iip3), xytext=(-40, -15), fontsize=8,
                  arrowprops={"arrowstyle": "->"})
    axes.set_ylim(-140, 0)
    axes.set_xlabel("available power per tone (dBm)")
    axes.set_ylabel("output referred to the input (dBm)")
    axes.set_title(f"{corner}, codes as trimmed; dashed: model P1dB", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    _save(figure, axes, target)


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print("usage: python -m ruddertune.plots RUNS_FOLDER LINEARITY_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    runs, two_tones, output = Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        gain_curves(runs / "tank_codes" / "spec" / "ac", output / "gain_tank_codes.png")
        input_match(runs / "corners" / "spec" / "trim" / "typical", output / "input_match.png")
        gain_noise_bias_codes(runs / "bias_codes" / "spec", output / "bias_codes.png")
        peak_spread(runs / "corners" / "spec", output / "fpeak_corners.png")
        model_against_transistors(runs / "corners" / "spec", output / "model_against_transistors.png")
        two_tone(two_tones, output / "two_tone.png", "slow_hot")
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
