"""Two-tone IIP3 of the transistors, read from the two_tone deck's raw files."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import figures, rf

TONES = (2.44e9, 2.46e9)
WINDOW = (20e-9, 70e-9)
SOURCE_OHMS = 50.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
GATE_SPAN = 10e-9
LEVELS = ("low", "high")
LEVEL_SPACING_DB = 6.0
TONE_BALANCE_DB = 0.1

# A product this far under its tone is only the fit's rounding.
PRODUCT_FLOOR = 1e-8


class LinearityError(rf.MeasurementError):
    """A two-tone reading that cannot give IIP3."""


@dataclass
class Level:
    """One drive level: available power per tone, and output amplitudes by side.

    The lower side pairs the lower tone with 2 f_low - f_high, the upper side
    the upper tone with 2 f_high - f_low.
    """

    source_dbm: float
    tones: tuple[float, float]
    products: tuple[float, float]
    gate_drift_v: float
    origin: str = ""

    def im3_db(self, side: int) -> float:
        return 20 * math.log10(self.products[side] / self.tones[side])


# least-squares tones

def _weights(time: np.ndarray) -> np.ndarray:
    # ngspice steps unevenly, so each sample counts for the time around it (trapezoid rule).
    step = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return weights


def _clip(time: np.ndarray, values: np.ndarray, window: tuple[float, float]) -> tuple[np.ndarray, np.ndarray]:
    # Points interpolated onto both edges make the window exactly as long as asked, whatever
    # ngspice's steps; a window one step long would leak every unfitted tone by one part in 25,000.
    start, stop = window
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[edges[0]], values[inside], [edges[1]]]))


def amplitudes(time: np.ndarray, values: np.ndarray, frequencies: list[float], window: tuple[float, float],
               origin: str, nuisance: list[float] = ()) -> np.ndarray:
    """Amplitude at each frequency by one weighted least-squares fit with an offset.

    Every frequency is fitted together, so a tone off the window's grid does not
    leak into its neighbours; `nuisance` adds frequencies that are fitted and not returned.
    """
    time = np.real(np.asarray(time, dtype=float))
    values = np.real(np.asarray(values))
    start, stop = window
    if time.size < 2 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise LinearityError(f"{origin}: the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    if np.any(np.diff(time) <= 0):
        raise LinearityError(f"{origin}: time does not rise along the run")

    time, values = _clip(time, values, window)
    highest = max(list(frequencies) + list(nuisance))
    if time.size < 8 or np.max(np.diff(time)) > 0.1 / highest:
        raise LinearityError(f"{origin}: the window's samples are too sparse for {highest / 1e9:g} GHz")

    every = sorted(set(frequencies) | set(nuisance))
    if len(every) > 1 and min(np.diff(every)) * (stop - start) < 1 - 1e-6:
        raise LinearityError(f"{origin}: the window is too short to tell the frequencies apart")

    # offset, then a cosine and a sine for each frequency
    columns = [np.ones_like(time)]
    for frequency in every:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    weight = np.sqrt(_weights(time))
    basis = np.column_stack(columns) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, values * weight, rcond=None)

    found = {frequency: math.hypot(solution[1 + 2 * index], solution[2 + 2 * index])
             for index, frequency in enumerate(every)}
    return np.array([found[frequency] for frequency in frequencies])


def products(tones: tuple[float, float]) -> tuple[float, float]:
    """Third-order products beside the lower and the upper tone."""
    low, high = sorted(tones)
    return 2 * low - high, 2 * high - low


def available_dbm(emf_amplitude: float, resistance: float = SOURCE_OHMS) -> float:
    """Available power of a sine EMF of this amplitude behind the resistance, in dBm."""
    return 10 * math.log10(emf_amplitude ** 2 / (8 * resistance) / 1e-3)


# one level

def gate_drift(time: np.ndarray, gate: np.ndarray, tones: tuple[float, float], window: tuple[float, float],
               origin: str) -> float:
    """Move of the gate's DC level from the window's first 10 ns to its last 10 ns, in volts."""
    start, stop = window
    levels = []
    for span in ((start, start + GATE_SPAN), (stop - GATE_SPAN, stop)):
        if np.count_nonzero((time >= span[0]) & (time <= span[1])) < 8:
            raise LinearityError(f"{origin}: too few gate samples in {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")

        # the tones on the gate are fitted out with the offset
        span_time, span_gate = _clip(time, np.real(gate), span)
        columns = [np.ones_like(span_time)]
        for frequency in tones:
            phase = 2 * np.pi * frequency * span_time
            columns += [np.cos(phase), np.sin(phase)]
        weight = np.sqrt(_weights(span_time))
        solution, *_ = np.linalg.lstsq(np.column_stack(columns) * weight[:, None], span_gate * weight, rcond=None)
        levels.append(solution[0])
    return float(levels[1] - levels[0])


def read_level(plot: rf.Plot, tones: tuple[float, float] = TONES, window: tuple[float, float] = WINDOW,
               out: str = "v(out)", source: str = "emf", gate: str = "v(xdut.xcore.gate)") -> Level:
    """Drive and output of one two-tone run."""
    low, high = sorted(tones)
    if low == high:
        raise LinearityError(f"{plot.origin}: the two tones are both at {low / 1e9:g} GHz")
    lower, upper = products(tones)
    time = np.real(plot["time"])

    emf = amplitudes(time, plot[source], [low, high], window, plot.origin)
    if np.any(emf <= 0):
        raise LinearityError(f"{plot.origin}: {source} carries no tone")
    drive = [available_dbm(value) for value in emf]
    if abs(drive[0] - drive[1]) > TONE_BALANCE_DB:
        raise LinearityError(
            f"{plot.origin}: the tones differ by {abs(drive[0] - drive[1]):.2f} dB at the source, "
            f"more than {TONE_BALANCE_DB:g} dB")

    # the other products up to fifth order near the band and up to third order above it are fitted too
    beat = high - low
    nuisance = [beat, 2 * beat, 3 * low - 2 * high, 3 * high - 2 * low, 2 * low, low + high, 2 * high,
                3 * low, 2 * low + high, low + 2 * high, 3 * high]
    output = amplitudes(time, plot[out], [low, high, lower, upper], window, plot.origin, nuisance)
    for side, (tone, product) in enumerate(((low, lower), (high, upper))):
        if output[side] <= 0:
            raise LinearityError(f"{plot.origin}: {out} carries no tone at {tone / 1e9:g} GHz")
        if output[2 + side] <= PRODUCT_FLOOR * output[side]:
            raise LinearityError(
                f"{plot.origin}: no third-order product at {product / 1e9:g} GHz "
                f"(under {20 * math.log10(PRODUCT_FLOOR):g} dBc)")

    drift = gate_drift(time, plot[gate], (low, high), window, plot.origin)
    return Level(float(np.mean(drive)), (float(output[0]), float(output[1])),
                 (float(output[2]), float(output[3])), drift, plot.origin)


# two levels

def intercept(levels: list[Level]) -> dict[str, float]:
    """IIP3 at the lower level, the third-order slope between the levels and the gate's drift.

    IIP3 is the source's available power per tone plus half the output's tone
    over its product, on the side where it is lower. The slope printed is the
    one of the two products that lies farther from 3 dB per dB.
    """
    if len(levels) != 2:
        raise LinearityError(f"two levels are needed, found {len(levels)}")
    low, high = sorted(levels, key=lambda level: level.source_dbm)
    spacing = high.source_dbm - low.source_dbm
    if spacing < LEVEL_SPACING_DB:
        raise LinearityError(
            f"{low.origin} and {high.origin}: the levels lie {spacing:.2f} dB apart, "
            f"less than {LEVEL_SPACING_DB:g} dB")

    intercepts = [low.source_dbm - low.im3_db(side) / 2 for side in (0, 1)]
    slopes = [20 * math.log10(high.products[side] / low.products[side]) / spacing for side in (0, 1)]
    drift = max((low.gate_drift_v, high.gate_drift_v), key=abs)
    return {
        "level_low_dbm": low.source_dbm,
        "level_high_dbm": high.source_dbm,
        "im3_at_low_dbc": max(low.im3_db(side) for side in (0, 1)),
        "im3_at_high_dbc": max(high.im3_db(side) for side in (0, 1)),
        "iip3_dbm": min(intercepts),
        "im3_slope": max(slopes, key=lambda slope: abs(slope - SLOPE)),
        "gate_drift_mv": 1000 * drift,
    }


def judge_slope(results: dict[str, float]) -> None:
    """Fails a reading whose levels are not where third order rules."""
    slope = results["im3_slope"]
    if not abs(slope - SLOPE) <= SLOPE_TOLERANCE:
        raise LinearityError(
            f"third-order slope {slope:.2f} dB/dB lies outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g} between "
            f"{results['level_low_dbm']:.1f} and {results['level_high_dbm']:.1f} dBm, so IIP3 "
            f"({results['iip3_dbm']:.2f} dBm as read) does not stand")


def read_folder(folder: Path) -> dict[str, float]:
    """The two_tone deck's figures from its run folder."""
    levels = []
    for name in LEVELS:
        plot = rf.find_plot(rf.read_raw(folder / f"two_tone_{name}.raw"), rf.TRAN_PLOT)
        levels.append(read_level(plot))
    results = intercept(levels)
    judge_slope(results)
    return results


# the record of make linearity

NOT_PRINTED = "not printed by the trim bench"
READING = ("Power is the 50 ohm source's available power per tone, tones at 2.44 and 2.46 GHz. "
           "IIP3 is read at the lower level on the side whose product is larger. The slope is that of the "
           "product whose slope between the levels lies farther from 3 dB per dB, and the gate drift is the "
           "larger move of the gate's DC level between the window's first and last 10 ns.")
RECORD_COLUMNS = ("Corner", "Codes (tank, bias)", "Transistors' IIP3 (dBm)", "Third-order slope (dB/dB)",
                  "Gate drift (mV)", "Model's IIP3 (dBm)", "Model's P1dB (dBm)")


def trim_codes(log: Path) -> tuple[int, int]:
    """The tank and bias codes that a trim bench's log printed."""
    if not log.is_file():
        raise LinearityError(f"{log}: no trim log, so the trim did not run")
    codes = tuple(figures.printed(log, name) for name in ("tank_code", "bias_code"))
    if not all(code == int(code) for code in codes):
        raise LinearityError(f"{log}: the codes {codes} are not whole numbers")
    return int(codes[0]), int(codes[1])


def model_figure(log: Path, name: str) -> float | None:
    """A figure of the model that the trim bench prints, or None while it prints none."""
    if not re.search(rf"^{re.escape(name)}\s*=", log.read_text(errors="replace"), re.MULTILINE):
        return None
    return figures.printed(log, name)


def corner_record(folder: Path, corner: str) -> tuple[list[str], list[str], bool]:
    """One corner's row of the record, its notes, and whether every reading held."""
    log = folder / "trim" / "spec" / "trim" / corner / "command.log"
    row = [corner] + ["failed"] * 6
    try:
        tank, bias = trim_codes(log)
    except ValueError as error:
        return row, [f"{corner}: the trim failed ({error}); signoff's output is in {folder / 'trim.txt'}"], False
    row[1] = f"{tank}, {bias}"

    notes, held = [], True
    for column, name in ((5, "iip3_dbm"), (6, "p1db_dbm")):
        try:
            value = model_figure(log, name)
            row[column] = NOT_PRINTED if value is None else f"{value:.2f}"
        except ValueError as error:
            row[column] = "unreadable"
            notes.append(f"{corner}: the model's {name} is unreadable ({error})")
            held = False

    runs = sorted(path for path in (folder / corner / "spec" / "two_tone").glob("*") if path.is_dir())
    if len(runs) != 1:
        output = folder / f"two_tone_{corner}.txt"
        said = output.read_text(errors="replace").strip().splitlines()[-1:] if output.is_file() else []
        notes.append(f"{corner}: {len(runs)} two-tone run folders where one was expected"
                     + (f"; signoff said: {said[0]}" if said else ""))
        return row, notes, False

    run = runs[0]
    try:
        levels = [read_level(rf.find_plot(rf.read_raw(run / f"two_tone_{name}.raw"), rf.TRAN_PLOT))
                  for name in LEVELS]
        results = intercept(levels)
    except ValueError as error:
        notes.append(f"{corner}: the two-tone reading failed ({error})")
        return row, notes, False

    row[2] = f"{results['iip3_dbm']:.2f}"
    row[3] = f"{results['im3_slope']:.3f}"
    row[4] = f"{results['gate_drift_mv']:.3f}"
    notes.append(f"{corner}: run {run}, {results['level_low_dbm']:.1f} and {results['level_high_dbm']:.1f} dBm "
                 f"per tone, IM3 {results['im3_at_low_dbc']:.1f} and {results['im3_at_high_dbc']:.1f} dBc")
    try:
        judge_slope(results)
    except LinearityError as error:
        row[2] = "failed"
        row[3] += ", outside"
        notes.append(f"{corner}: the reading fails: {error}")
        return row, notes, False
    return row, notes, held


def record(folder: Path, corners: list[str], read=None, reading: str = READING,
           columns: tuple[str, ...] | list[str] = RECORD_COLUMNS) -> tuple[str, bool]:
    """The table of every corner, failures included, and whether all held.

    read(folder, corner) gives a corner's row, notes and whether it held; make
    swing's record passes its own.
    """
    read = read or corner_record
    lines = [reading, "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    notes, held = [], True
    for corner in corners:
        row, corner_notes, corner_held = read(folder, corner)
        lines.append("| " + " | ".join(row) + " |")
        notes += corner_notes
        held = held and corner_held
    return "\n".join(lines + [""] + notes) + "\n", held


def main(argv: list[str]) -> int:
    """python -m ruddertune.linearity [RUNFOLDER]; under signoff's post the folder is SIGNOFF_DIR.

    make linearity also uses --codes TRIMLOG, which prints the trim's codes as
    signoff sim's --at options, and --record FOLDER CORNER..., which prints the record.
    """
    if len(argv) == 3 and argv[1] == "--codes":
        try:
            tank, bias = trim_codes(Path(argv[2]))
        except ValueError as error:
            print(f"two_tone: {error}", file=sys.stderr)
            return 1
        print(f"--at tank_code={tank} --at bias_code={bias}")
        return 0

    if len(argv) >= 4 and argv[1] == "--record":
        text, held = record(Path(argv[2]), argv[3:])
        print(text, end="")
        return 0 if held else 1

    if len(argv) > 2 or (len(argv) == 1 and "SIGNOFF_DIR" not in os.environ):
        print("usage: python -m ruddertune.linearity RUNFOLDER | --codes TRIMLOG | --record FOLDER CORNER...",
              file=sys.stderr)
        return 2

    folder = Path(argv[1] if len(argv) == 2 else os.environ["SIGNOFF_DIR"])
    try:
        results = read_folder(folder)
    except ValueError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1

    figures.show(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
