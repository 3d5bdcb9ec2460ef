"""Saturation margins of M1, M2 and the bias devices at bias codes 0 and 15."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corner, figures, rf

ROOT = Path(__file__).resolve().parents[2]
TOP_LEVEL = ROOT / "circuits" / "ruddertune.spice"
BOARD = ROOT / "benches" / "board.spice"

CORE = "lna_core"
TANK_CODE = 4
CODES = (0, 15)
OFF_CURRENT = 0.1e-6

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim")

# lna_bias's ports, and vpwr and pcas should the drawing label them in the core
BIAS_PORTS = frozenset({"iref", "b0", "b1", "b2", "b3", "pd", "gate", "vbn", "vcas", "vddf", "gnd", "vpwr", "pcas"})
SWITCH_GATES = frozenset({"b0", "b1", "b2", "b3", "pd", "vddf", "gnd"})


class MarginError(RuntimeError):
    """A netlist, a run or a log that gives no margin."""


# netlist reading

@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[list[str]]


@dataclass
class Library:
    subcircuits: dict[str, Subcircuit]
    top: list[list[str]]


def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped, lower case as ngspice reads them."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MarginError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def read_library(paths: list[Path]) -> Library:
    """Every subcircuit and every top-level element of the files, following their .include lines."""
    library = Library({}, [])
    stack: list[str] = []

    def read(path: Path, seen: tuple[Path, ...]) -> None:
        path = path.resolve()
        if path in seen:
            raise MarginError(f"{path} includes itself")
        try:
            text = path.read_text()
        except OSError as error:
            raise MarginError(f"{path}: {error}") from None

        in_control = False
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0]
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise MarginError(f"{path}: unreadable {line!r}")
                included = Path(words[1].strip("'\""))
                if not included.is_absolute():
                    included = path.parent / included
                read(included, seen + (path,))
            elif keyword == ".subckt":
                if stack:
                    raise MarginError(f"{path}: nested .subckt {words[1]}")
                name = words[1]
                if name in library.subcircuits:
                    raise MarginError(f"{path}: subcircuit {name} is defined twice")
                library.subcircuits[name] = Subcircuit(name, [word for word in words[2:] if "=" not in word], [])
                stack.append(name)
            elif keyword == ".ends":
                if not stack:
                    raise MarginError(f"{path}: .ends with no .subckt")
                stack.pop()
            elif keyword.startswith("."):
                continue
            elif stack:
                library.subcircuits[stack[-1]].elements.append(words)
            else:
                library.top.append(words)

    for path in paths:
        read(Path(path), ())
    if stack:
        raise MarginError(f"subcircuit {stack[-1]} has no .ends")
    return library


# flattening

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple[str, str, str, str]
    in_core: bool

    @property
    def kind(self) -> str:
        return "pmos" if self.model.endswith("pmos") else "nmos"

    @property
    def drain(self) -> str:
        return self.nets[0]

    @property
    def gate(self) -> str:
        return self.nets[1]

    @property
    def source(self) -> str:
        return self.nets[2]

    def vector(self, name: str) -> str:
        return f"@n.{self.path}.n{self.model}[{name}]"

    def describe(self) -> str:
        return f"{self.path} (d {self.drain}, g {self.gate}, s {self.source})"


def flatten(library: Library, core: str = CORE) -> list[Device]:
    """Every MOS device under the top level, with its nets named as the flat extraction of the core names them.

    We flatten the netlist ourselves, so the same code reads the schematic core
    (xdut.xcore.xamp.xm1) and Magic's flat extraction (xdut.xcore.x14), and tells
    the devices apart by the nets on their terminals.

    A net inside the core is named by its shortest name there, with the dots of the
    hierarchy turned into underscores (xbias.rep becomes xbias_rep, as Magic writes it).
    """
    names: dict[str, list[str]] = {}
    found: list[tuple[str, str, list[str]]] = []
    cores: list[str] = []

    def walk(elements: list[list[str]], prefix: str, ports: dict[str, str], stack: tuple[str, ...]) -> None:
        def net(local: str) -> str:
            identity = ports.get(local) or (f"{prefix}.{local}" if prefix else local)
            names.setdefault(identity, [])
            if prefix:
                names[identity].append(f"{prefix}.{local}")
            return identity

        for words in elements:
            if words[0][0] != "x":
                continue
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MarginError(f"instance {words[0]} under {prefix or 'the top'} has no nets")
            model, nodes = positional[-1], positional[:-1]
            path = f"{prefix}.{words[0]}" if prefix else words[0]

            if model in library.subcircuits:
                subcircuit = library.subcircuits[model]
                if len(nodes) != len(subcircuit.ports):
                    raise MarginError(f"{path}: {len(nodes)} nets on {model}, which has {len(subcircuit.ports)} ports")
                if model in stack:
                    raise MarginError(f"{path}: {model} instantiates itself")
                if model == core:
                    cores.append(path)
                inner = {port: net(node) for port, node in zip(subcircuit.ports, nodes)}
                for port, identity in inner.items():
                    names[identity].append(f"{path}.{port}")
                walk(subcircuit.elements, path, inner, stack + (model,))
            elif model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MarginError(f"{path}: {model} needs 4 nets, has {len(nodes)}")
                found.append((path, model, [net(node) for node in nodes]))
            elif model not in PASSIVE_MODELS:
                raise MarginError(f"{path}: no subcircuit {model}")

    walk(library.top, "", {}, ())
    if len(cores) != 1:
        raise MarginError(f"expected one instance of {core}, found {len(cores)}")
    prefix = cores[0] + "."

    def core_name(identity: str) -> str:
        inside = [name[len(prefix):] for name in names[identity] if name.startswith(prefix)]
        if not inside:
            return identity
        return min(inside, key=lambda name: (name.count("."), name)).replace(".", "_")

    return [Device(path, model, tuple(core_name(identity) for identity in nets), path.startswith(prefix))
            for path, model, nets in found]


# classification

@dataclass
class Groups:
    m1: list[Device]
    m2: list[Device]
    bias: list[Device]


def bias_net(net: str) -> bool:
    return net.startswith("xbias_") or net in BIAS_PORTS


def classify(devices: list[Device]) -> Groups:
    core = [device for device in devices if device.in_core]
    m1 = [device for device in core
          if device.kind == "nmos" and device.gate == "gate" and "src" in (device.drain, device.source)]
    m2 = [device for device in core
          if device.kind == "nmos" and device.gate == "vcas" and "tank" in (device.drain, device.source)]
    bias = [device for device in core if all(bias_net(net) for net in device.nets)]
    if not m1:
        raise MarginError("no NMOS in the core has its gate on gate and a terminal on src (M1)")
    if not m2:
        raise MarginError("no NMOS in the core has its gate on vcas and a terminal on tank (M2)")
    if not bias:
        raise MarginError("no MOS device in the core has every terminal on a bias net")
    return Groups(m1, m2, bias)


# operating points

@dataclass(frozen=True)
class Point:
    vds: float
    vdss: float
    ids: float

    @property
    def margin(self) -> float:
        # PSP gives vds and vdss as magnitudes for PMOS and reversed fingers alike
        return self.vds - self.vdss


@dataclass
class Judged:
    devices: list[Device]
    switches: list[Device]
    off: list[Device]


def judge(bias: list[Device], points: dict[str, Point]) -> Judged:
    """Bias devices that must saturate. Off devices are sorted out first, then switches by their gate."""
    result = Judged([], [], [])
    for device in bias:
        if abs(points[device.path].ids) < OFF_CURRENT:
            result.off.append(device)
        elif device.gate in SWITCH_GATES:
            result.switches.append(device)
        else:
            result.devices.append(device)
    return result


def smallest(entries: list[tuple[float, int, Device]]) -> tuple[float, int, Device]:
    """The entry of least margin, as (margin, code, device). Ties go to the lower code, then the path."""
    if not entries:
        raise MarginError("no margin to compare")
    return min(entries, key=lambda entry: (entry[0], entry[1], entry[2].path))


# deck and log

def points_file(code: int) -> str:
    return f"points_b{code}.txt"


def deck(header: Path, netlist: Path, devices: list[Device]) -> str:
    def prints(code: int) -> str:
        return "".join(f"print {device.vector('vds')} {device.vector('vdss')} {device.vector('ids')}"
                       f" >> {points_file(code)}\n" for device in devices)

    first, second = CODES
    return (
        "* ruddertune margin: saturation margins at bias codes 0 and 15\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {TOP_LEVEL}\n"
        f".include {BOARD}\n"
        f".param tank_code={TANK_CODE} bias_code={first}\n"
        "\n"
        ".control\n"
        "save v(xdut.xcore.gate)\n"
        "\n"
        "* a failed operating point passes silently into a transient, so read the state from one\n"
        "tran 10p 2n\n"
        f"{prints(first)}"
        "\n"
        f"alterparam bias_code = {second}\n"
        "reset\n"
        "tran 10p 2n\n"
        f"{prints(second)}"
        ".endc\n"
        ".end\n")


VALUE = re.compile(r"^@n\.(\S+)\.n(sg13_lv_[np]mos)\[(vds|vdss|ids)\]\s*=\s*(\S+)$")


def check_log(text: str) -> None:
    try:
        figures.check_log(text, len(CODES))
    except rf.MeasurementError as error:
        raise MarginError(str(error)) from None


def read_points(text: str, devices: list[Device]) -> dict[str, Point]:
    """Every device's operating point from the lines ngspice printed at one code."""
    wanted = {device.path: device.model for device in devices}
    values: dict[str, dict[str, float]] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = VALUE.match(line.strip())
        if not found:
            raise MarginError(f"unreadable line {line.strip()!r}")
        path, model, name, printed = found.groups()
        if wanted.get(path) != model:
            raise MarginError(f"{path} ({model}) is no device of the netlist")
        try:
            value = float(printed)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MarginError(f"{path} {name} = {printed} is not a number")
        if name in values.setdefault(path, {}):
            raise MarginError(f"{path} {name} is printed twice")
        values[path][name] = value

    missing = [path for path in wanted if len(values.get(path, {})) != 3]
    if missing:
        raise MarginError(f"no operating point of {len(missing)} devices, {missing[0]} first")
    return {path: Point(**found) for path, found in values.items()}


def load(folder: Path, devices: list[Device]) -> dict[int, dict[str, Point]]:
    """Each code's operating points from a run folder, once its log shows a clean run."""
    def text(name: str) -> str:
        try:
            return (folder / name).read_text(errors="replace")
        except OSError as error:
            raise MarginError(f"{folder / name}: {error}") from None

    check_log(text("margin.log"))
    points = {}
    for code in CODES:
        printed = text(points_file(code))
        try:
            points[code] = read_points(printed, devices)
        except MarginError as error:
            raise MarginError(f"{folder / points_file(code)}: {error}") from None
    return points


# figures

def margins(groups: Groups, points: dict[int, dict[str, Point]]) -> tuple[dict[str, float], list[str]]:
    """The printed figures in mV, and the lines that say which devices were judged."""
    def least(devices: list[Device], code: int) -> float:
        return min(points[code][device.path].margin for device in devices)

    lines = []
    entries = []
    for code in CODES:
        judged = judge(groups.bias, points[code])
        if not judged.devices:
            raise MarginError(f"bias code {code}: every bias device is a switch or off")
        lines.append(f"bias code {code}: {len(judged.devices)} bias devices judged, "
                     f"{len(judged.switches)} switches left out, "
                     f"{len(judged.off)} left out under {OFF_CURRENT * 1e6:g} uA")
        entries += [(points[code][device.path].margin, code, device) for device in judged.devices]

    margin, code, device = smallest(entries)
    lines.append(f"smallest bias margin: {device.describe()} at bias code {code}")
    first, second = CODES
    results = {
        f"m1_margin_mv_b{first}": 1e3 * least(groups.m1, first),
        f"m1_margin_mv_b{second}": 1e3 * least(groups.m1, second),
        "bias_margin_min_mv": 1e3 * margin,
        f"m2_margin_mv_b{second}": 1e3 * least(groups.m2, second),
    }
    return results, lines


def run(header: Path, netlist: Path, folder: Path) -> tuple[dict[str, float], list[str]]:
    devices = flatten(read_library([TOP_LEVEL, BOARD, netlist]))
    groups = classify(devices)
    mos = [device for device in devices if device.in_core]

    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        (folder / points_file(code)).unlink(missing_ok=True)
    path = folder / "margin.sp"
    path.write_text(deck(header, netlist, mos))
    log = folder / "margin.log"
    try:
        returncode = corner.ngspice(path, log)
    except FileNotFoundError:
        raise MarginError("ngspice is not installed") from None
    if returncode != 0:
        raise MarginError(f"{path}: ngspice exit {returncode}")

    return margins(groups, load(folder, mos))


def main(argv: list[str]) -> int:
    """Under signoff the corner comes from its environment; on its own, from --corner NAME."""
    try:
        header, netlist, folder = corner.command_setup("margin", argv)
    except (KeyError, corner.CornerError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 2

    try:
        results, lines = run(header, netlist, folder)
    except (MarginError, OSError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print("converged = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
