"""Kit header, cell netlist and ngspice start-up for one corner, for runs outside sign-off."""

from __future__ import annotations

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "ruddertune.toml"
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MODEL_OSDI = ROOT / "build" / "model" / "ruddertune.osdi"


class CornerError(ValueError):
    """A corner or kit that the set-up cannot find."""


def _read(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None


def _configuration() -> dict:
    config = _read(CONFIG)
    limits = _read(ROOT / config["include"])
    return {**limits, **config}


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise CornerError(f"{models}: no ihp-sg13g2 ngspice models there")
    return models


def header(name: str) -> str:
    config = _configuration()
    corners = {corner["name"]: corner for corner in config["corner"]}
    if name not in corners:
        raise CornerError(f"no corner {name!r} in {CONFIG} (has {', '.join(corners)})")
    corner = corners[name]
    models = kit_models() / "models"
    options = config.get("spice", {}).get("options", "")
    return (
        f"* {name}\n"
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}\n"
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}\n"
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}\n"
        f".option {options}\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']}\n")


def netlist() -> str:
    """The cells as signoff simulates them: a drawn cell as its extraction, the rest as schematics."""
    config = _configuration()
    library = config["library"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    parts = []
    for cell in library["cells"]:
        if cell in drawn:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
        else:
            path = ROOT / library["schematic"].format(cell=cell)
        try:
            text = path.read_text()
        except OSError as error:
            raise CornerError(f"{path}: {error}") from None
        parts.append(_absolute_includes(text, path.parent))
    return "\n".join(parts)


def _absolute_includes(text: str, folder: Path) -> str:
    """Rewrites a cell file's relative .include lines, which the netlist's own folder cannot resolve."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {folder / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(name: str, folder: Path) -> tuple[Path, Path]:
    """Writes the header, the netlist and a .spiceinit; returns the header and netlist paths."""
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL_OSDI.is_file():
        raise CornerError(f"{MODEL_OSDI}: the compiled model is missing (make model)")
    osdi = kit_models() / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join(f"osdi {osdi / model}.osdi\n" for model in OSDI_MODELS)
        + f"osdi {MODEL_OSDI}\n"
        + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    header_path, netlist_path = folder / "header.spice", folder / "cells.spice"
    header_path.write_text(header(name))
    netlist_path.write_text(netlist())
    return header_path, netlist_path


def ngspice(deck: Path, log: Path) -> int:
    """Runs one deck in batch mode in its own folder; returns ngspice's exit code.

    ngspice block-buffers stdout into a file but not stderr, so a shared file can
    get a stderr note in the middle of a printed 'name = value' line. The log
    holds stdout whole, then stderr.
    """
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                            errors="replace")
    log.write_text(result.stdout + result.stderr)
    return result.returncode


def command_setup(bench: str, argv: list[str]) -> tuple[Path, Path, Path]:
    """Header, netlist and run folder of a command bench: signoff's under signoff, else from --corner NAME."""
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    if len(argv) == 3 and argv[1] == "--corner":
        folder = ROOT / "build" / bench / argv[2]
        shutil.rmtree(folder, ignore_errors=True)
        return (*prepare(argv[2], folder), folder)
    raise CornerError(f"usage: python -m ruddertune.{bench} --corner NAME (or through signoff)")
