"""M2's and M1's saturation margins at the tank's trough, read at the transistors' input P1dB."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corner, figures, linearity, margin, rf

LEVELS_DBM = tuple(range(-26, -8, 2))
SOURCE_OHMS = 50.0
COMPRESSION_DB = 1.0
BACKOFF_DB = 6.0
WINDOW = rf.TONE_WINDOW

CORE_PATH = "xdut.xcore"
TANK = "v(xdut.tank)"
OUT = "v(out)"
SOURCE = "vs"


class SwingError(rf.MeasurementError):
    """A run or a reading that gives no margin at P1dB."""


def emf_amplitude(dbm: float, resistance: float = SOURCE_OHMS) -> float:
    """Peak EMF of a sine whose available power into a matched load is `dbm`."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


# nets and vectors

def node(device: margin.Device, net: str) -> str:
    """ngspice's name of a core net on one of the device's terminals.

    The flat names join the hierarchy with underscores (xamp_cas), so on the
    schematic we put the dot back where the device's own subcircuit begins.
    """
    local = device.path[len(CORE_PATH) + 1:]
    parent = local.rpartition(".")[0]
    if parent and net.startswith(parent.replace(".", "_") + "_"):
        return f"v({CORE_PATH}.{parent}.{net[len(parent) + 1:]})"
    return f"v({CORE_PATH}.{net})"


def cascode_node(groups: margin.Groups) -> str:
    """The net between M1 and M2, which must be the same on every M2 finger."""
    nodes = {node(device, device.source if device.drain == "tank" else device.drain) for device in groups.m2}
    if len(nodes) != 1:
        raise SwingError(f"the M2 fingers do not share one cascode net ({', '.join(sorted(nodes))})")
    return nodes.pop()


def device_vectors(devices: list[margin.Device]) -> list[str]:
    return [device.vector(name) for device in devices for name in ("vds", "vdss")]


# deck

def raw_file(index: int) -> str:
    return f"swing_{index}.raw"


def deck(header: Path, netlist: Path, cascode: str, devices: list[margin.Device],
         levels: tuple[float, ...] = LEVELS_DBM) -> str:
    vectors = " ".join([OUT, TANK, cascode] + device_vectors(devices))
    lines = [
        "* ruddertune swing: M2's margin at the tank's trough over input level",
        f".include {header}",
        f".include {netlist}",
        f".include {margin.TOP_LEVEL}",
        f".include {margin.BOARD}",
        "",
        ".control",
        "set filetype=ascii",
        "",
        "* reset drops the saved operating-point values, so save them again after each one",
    ]
    for index, dbm in enumerate(levels):
        amplitude = emf_amplitude(dbm)
        lines += [
            "",
            f"* {dbm:g} dBm",
            f"alterparam rf_amp = {amplitude:.6e}",
            "reset",
            f"save {vectors}",
            "tran 2p 25n 0 2p",
            f"let {SOURCE} = {amplitude:.6e}*sin(2*pi*{rf.CARRIER:g}*time)",
            f"write {raw_file(index)} time {SOURCE} {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# one level

@dataclass(frozen=True)
class Level:
    dbm: float
    gain_db: float
    tank_trough_v: float
    m2_margin_v: float
    m1_margin_v: float
    cascode_trough_v: float = math.nan

    def describe(self) -> str:
        return (f"{self.dbm:6.1f} dBm: gain {self.gain_db:.3f} dB, tank trough {self.tank_trough_v:.4f} V, "
                f"cascode trough {self.cascode_trough_v:.4f} V, "
                f"M2 margin {1e3 * self.m2_margin_v:.1f} mV, M1 margin {1e3 * self.m1_margin_v:.1f} mV")


def _inside(plot: rf.Plot, window: tuple[float, float]) -> np.ndarray:
    return rf.window_mask(np.real(plot["time"]), window, plot.origin)


def _finite(plot: rf.Plot, vector: str, inside: np.ndarray) -> np.ndarray:
    values = np.real(plot[vector])[inside]
    if not np.all(np.isfinite(values)):
        raise SwingError(f"{plot.origin}: {vector} is not a number everywhere in the window")
    return values


def _operating(plot: rf.Plot, vector: str, inside: np.ndarray) -> np.ndarray:
    # ngspice writes a device value saved after a reset as v(@n...), and one saved
    # before it as @n... full of zeros rather than as an error.
    if f"v({vector})" in plot:
        vector = f"v({vector})"
    values = _finite(plot, vector, inside)
    if not np.any(values):
        raise SwingError(f"{plot.origin}: {vector} is zero throughout the window, so it was not saved")
    return values


def least_margin(plot: rf.Plot, devices: list[margin.Device],
                 window: tuple[float, float] = WINDOW) -> tuple[float, margin.Device]:
    """The smallest vds - vdss of any of the devices in the window, and the device."""
    if not devices:
        raise SwingError(f"{plot.origin}: no devices to judge")
    inside = _inside(plot, window)
    found = []
    for device in devices:
        values = _operating(plot, device.vector("vds"), inside) - _operating(plot, device.vector("vdss"), inside)
        found.append((float(np.min(values)), device.path, device))
    least, _, device = min(found)
    return least, device


def read_level(plot: rf.Plot, dbm: float, groups: margin.Groups, cascode: str,
               window: tuple[float, float] = WINDOW) -> Level:
    inside = _inside(plot, window)
    emf = rf.tone_amplitude(np.real(plot["time"]), plot[SOURCE], rf.CARRIER, window, plot.origin)
    if not math.isclose(emf, emf_amplitude(dbm), rel_tol=1e-3):
        raise SwingError(f"{plot.origin}: {SOURCE} carries {emf:.4g} V, not the {emf_amplitude(dbm):.4g} V "
                         f"of {dbm:g} dBm")
    return Level(
        dbm=dbm,
        gain_db=rf.tone_gain_db(plot, source=SOURCE, window=window),
        tank_trough_v=float(np.min(_finite(plot, TANK, inside))),
        m2_margin_v=least_margin(plot, groups.m2, window)[0],
        m1_margin_v=least_margin(plot, groups.m1, window)[0],
        cascode_trough_v=float(np.min(_finite(plot, cascode, inside))),
    )


def load(folder: Path, groups: margin.Groups, cascode: str, levels: tuple[float, ...] = LEVELS_DBM,
         window: tuple[float, float] = WINDOW) -> list[Level]:
    """Every level's reading from a run folder, once its log shows a clean run."""
    log = folder / "swing.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SwingError(f"{log}: {error}") from None
    figures.check_log(text, len(levels), str(log))
    levels_read = []
    for index, dbm in enumerate(levels):
        plot = rf.find_plot(rf.read_raw(folder / raw_file(index)), rf.TRAN_PLOT)
        levels_read.append(read_level(plot, dbm, groups, cascode, window))
    return levels_read


# compression

@dataclass(frozen=True)
class Compression:
    p1db_dbm: float
    small_signal_db: float
    m2_margin_v: float
    m1_margin_v: float
    tank_trough_v: float


def compression(levels: list[Level]) -> Compression:
    """P1dB against the lowest level's gain, and the readings interpolated there."""
    levels = sorted(levels, key=lambda level: level.dbm)
    if len(levels) < 2:
        raise SwingError(f"{len(levels)} levels give no compression curve")
    if len({level.dbm for level in levels}) != len(levels):
        raise SwingError("two readings at one level")
    reference = levels[0].gain_db
    target = reference - COMPRESSION_DB

    above = next((index for index, level in enumerate(levels) if level.gain_db <= target), None)
    if above is None:
        least = min(levels, key=lambda level: level.gain_db)
        raise SwingError(f"the gain falls at most {reference - least.gain_db:.2f} dB from {reference:.2f} dB "
                         f"by {levels[-1].dbm:g} dBm, so there is no P1dB")
    low, high = levels[above - 1], levels[above]
    fraction = (low.gain_db - target) / (low.gain_db - high.gain_db)
    p1db = low.dbm + fraction * (high.dbm - low.dbm)
    if p1db - levels[0].dbm < BACKOFF_DB:
        raise SwingError(f"the lowest level, {levels[0].dbm:g} dBm, lies only {p1db - levels[0].dbm:.2f} dB "
                         f"under P1dB ({p1db:.2f} dBm), less than {BACKOFF_DB:g} dB")

    def at(name: str) -> float:
        return getattr(low, name) + fraction * (getattr(high, name) - getattr(low, name))

    return Compression(p1db, reference, at("m2_margin_v"), at("m1_margin_v"), at("tank_trough_v"))


# run

def run(header: Path, netlist: Path, folder: Path) -> tuple[Compression, list[Level], margin.Groups]:
    devices = margin.flatten(margin.read_library([margin.TOP_LEVEL, margin.BOARD, netlist]))
    groups = margin.classify(devices)
    cascode = cascode_node(groups)

    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(LEVELS_DBM)):
        (folder / raw_file(index)).unlink(missing_ok=True)
    path = folder / "swing.sp"
    path.write_text(deck(header, netlist, cascode, groups.m2 + groups.m1))
    log = folder / "swing.log"
    try:
        returncode = corner.ngspice(path, log)
    except FileNotFoundError:
        raise SwingError("ngspice is not installed") from None
    if returncode != 0:
        raise SwingError(f"{path}: ngspice exit {returncode}")

    levels = load(folder, groups, cascode)
    return compression(levels), levels, groups


def report(result: Compression, levels: list[Level], groups: margin.Groups) -> list[str]:
    lines = [f"{len(groups.m2)} M2 and {len(groups.m1)} M1 devices, window {WINDOW[0] * 1e9:g} to "
             f"{WINDOW[1] * 1e9:g} ns"]
    lines += [level.describe() for level in levels]
    lines += [
        f"small_signal_gain_db = {result.small_signal_db:.4g}",
        f"p1db_dbm = {result.p1db_dbm:.4g}",
        f"m2_trough_margin_mv = {1e3 * result.m2_margin_v:.4g}",
        f"m1_trough_margin_mv = {1e3 * result.m1_margin_v:.4g}",
        f"tank_trough_v = {result.tank_trough_v:.4g}",
    ]
    return lines


# the record of make swing

FIGURES = ("p1db_dbm", "m2_trough_margin_mv", "m1_trough_margin_mv", "tank_trough_v")
RECORD_COLUMNS = ("Corner", "Codes (tank, bias)", "P1dB (dBm)", "M2 margin (mV)", "M1 margin (mV)",
                  "Tank trough (V)")
READING = ("P1dB is the 50 ohm source's available power at which the voltage gain of the 2.45 GHz tone lies "
           f"1 dB under its gain at {LEVELS_DBM[0]} dBm, between levels {LEVELS_DBM[1] - LEVELS_DBM[0]} dB apart. "
           "The margins are the smallest Vds - Vdsat of any M2 or M1 finger from PSP's own vds and vdss, "
           f"and the trough is the tank's lowest voltage, each over {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns "
           "of the run and interpolated at P1dB.")


def trim_log(folder: Path, corner: str) -> Path:
    """The trim log whose codes the corner ran at, as the make target chose it."""
    note = folder / f"swing_{corner}.txt"
    if note.is_file():
        first = note.read_text(errors="replace").splitlines()[:1]
        if first and first[0].startswith("trim log: "):
            return Path(first[0][len("trim log: "):].strip())
    return folder / "trim" / "spec" / "trim" / corner / "command.log"


def signoff_said(folder: Path, corner: str) -> str:
    """The first line that signoff printed for the corner's run, which carries a failure's reason."""
    output = folder / f"swing_{corner}.txt"
    if not output.is_file():
        return ""
    for line in output.read_text(errors="replace").splitlines():
        if line.strip() and not line.startswith(("trim log: ", "Not a sign-off")):
            return f"; signoff said: {line.strip()}"
    return ""


def corner_record(folder: Path, corner: str) -> tuple[list[str], list[str], bool]:
    """One corner's row of the record, its notes, and whether the reading held."""
    row = [corner] + ["failed"] * (len(RECORD_COLUMNS) - 1)
    log = trim_log(folder, corner)
    try:
        tank, bias = linearity.trim_codes(log)
    except ValueError as error:
        return row, [f"{corner}: no codes ({error})"], False
    row[1] = f"{tank}, {bias}"
    notes = [f"{corner}: codes from {log}"]

    runs = sorted(path for path in (folder / corner / "spec" / "swing").glob("*") if path.is_dir())
    if len(runs) != 1:
        notes.append(f"{corner}: {len(runs)} swing run folders where one was expected{signoff_said(folder, corner)}")
        return row, notes, False

    command = runs[0] / "command.log"
    try:
        values = [figures.printed(command, name) for name in FIGURES]
    except (OSError, ValueError) as error:
        notes.append(f"{corner}: the swing run gave no figures ({error}){signoff_said(folder, corner)}")
        return row, notes, False

    p1db, m2, m1, trough = values
    row[2:] = [f"{p1db:.2f}", f"{m2:.1f}", f"{m1:.1f}", f"{trough:.3f}"]
    notes.append(f"{corner}: run {runs[0]}")
    return row, notes, True


def record(folder: Path, corners: list[str]) -> tuple[str, bool]:
    """The table of every corner, failures included, and whether all held."""
    return linearity.record(folder, corners, corner_record, READING, RECORD_COLUMNS)


def main(argv: list[str]) -> int:
    """Runs under signoff, whose header carries the codes; --record FOLDER CORNER... prints make swing's record."""
    if len(argv) >= 3 and argv[1] == "--record":
        text, held = record(Path(argv[2]), argv[3:])
        print(text, end="")
        return 0 if held else 1

    if len(argv) != 1 or "SIGNOFF_HEADER" not in os.environ:
        print("usage: python -m ruddertune.swing (through signoff) | --record FOLDER CORNER...", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TANK_CODE", "SIGNOFF_BIAS_CODE")
               if name not in os.environ]
    if missing:
        # the board has no default codes, so the bench runs only at codes given with --at
        print(f"swing: {', '.join(missing)} not set; give the codes with --at tank_code=T --at bias_code=B",
              file=sys.stderr)
        return 2

    try:
        result, levels, groups = run(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                                     Path(os.environ["SIGNOFF_DIR"]))
    except (margin.MarginError, ValueError, OSError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    for line in report(result, levels, groups):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
