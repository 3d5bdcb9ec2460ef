"""NF's contributions by block, from ngspice's per-device noise at the output.

A .noise run with a points-per-summary count writes one output density for every
noisy device (onoise_DEVICE) and one for each of its noise sources
(onoise_DEVICE_SOURCE). A device's own density is the one whose name is no other
name plus a suffix. Each device's share of F - 1 is its density over the
source's, 4 k T0 Rs |v(out) / emf|^2, so the shares add up to F - 1.
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import rf

BLOCKS = ("lg", "gate_resistance", "ls", "m1", "cascode", "r_iso", "bias", "tank", "follower", "sink", "supply",
          "trim_pins")
TOTAL_TOLERANCE = 0.01


def device_densities(plot: rf.Plot, frequency: float = rf.CARRIER) -> dict[str, float]:
    """Output noise density of each device, V^2/Hz at the frequency, keyed by its instance path."""
    names = [name for name in plot.vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise rf.MeasurementError(f"{plot.origin}: no device noise (run .noise with a points-per-summary count)")
    base = {name.split("#")[0] for name in names}
    own = [name for name in names
           if "#" not in name and not any(name.startswith(other + "_") for other in base if other != name)]
    for name in names:
        if "#" in name and name.split("#")[0] in own:
            raise rf.MeasurementError(f"{plot.origin}: device {name.split('#')[0]} is written twice")

    densities = {}
    for name in own:
        values = np.abs(plot[name])
        if plot.types.get(name, "voltage-density") == "voltage-density":
            values = values ** 2
        densities[name[len("onoise_"):]] = rf._at(plot.frequency, values, frequency, plot.origin)
    return densities


def check_total(plot: rf.Plot, densities: dict[str, float], frequency: float = rf.CARRIER) -> None:
    total = rf._at(plot.frequency, np.abs(plot["onoise_spectrum"]) ** 2, frequency, plot.origin)
    if not math.isclose(sum(densities.values()), total, rel_tol=TOTAL_TOLERANCE):
        raise rf.MeasurementError(
            f"{plot.origin}: the devices' noise adds to {sum(densities.values()):.4g} V^2/Hz, "
            f"the output's is {total:.4g}")


def shares(noise: rf.Plot, gain: rf.Plot, frequency: float = rf.CARRIER, source_resistance: float = 50.0,
           out: str = "v(out)", source: str = "vsrc") -> dict[str, float]:
    """Each device's share of F - 1."""
    densities = device_densities(noise, frequency)
    check_total(noise, densities, frequency)
    transfer = rf._at(gain.frequency, np.abs(rf.transfer(gain, out, source)), frequency, gain.origin)
    reference = 4 * rf.BOLTZMANN * rf.T0 * source_resistance * transfer ** 2
    return {device: density / reference for device, density in densities.items()}


# blocks of the macro

def core_devices(netlist: str) -> dict[str, tuple[str, list[str]]]:
    """Instances and resistors of the lna_core subcircuit: name -> (model, nets).

    Extraction ties each rppd body's floating node off with a 1e15 ohm resistor,
    which counts as a resistor of its own.
    """
    found = re.search(r"^\.subckt\s+lna_core\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise rf.MeasurementError("the netlist holds no lna_core subcircuit")
    devices = {}
    for line in found.group(0).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] not in "xXrR":
            continue
        if words[0][0] in "rR":
            devices[words[0].lower()] = ("resistor", [net.lower() for net in words[1:3]])
            continue
        fields = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (fields[-1].lower(), [net.lower() for net in fields[:-1]])
    return devices


def core_block(model: str, nets: list[str]) -> str:
    """Block of one device of the flat extracted core, from its model and terminals."""
    if model == "rppd" and any(net == "gate" or "riso" in net for net in nets[:2]):
        return "r_iso"
    if model == "sg13_lv_nmos" and nets[1] == "gate":
        return "m1"
    if model == "sg13_lv_nmos" and "tank" in (nets[0], nets[2]):
        return "cascode"
    if any(net.startswith("xbank") or net == "tank" for net in nets):
        return "tank"
    return "bias"


SCHEMATIC_BLOCKS = (("xamp.xm1", "m1"), ("xamp.xdummy1", "m1"), ("xamp.xdummy2", "m1"), ("xamp.xm2", "cascode"),
                    ("xamp.xdummy", "cascode"), ("xbias.xriso", "r_iso"), ("xbank.", "tank"), ("xbias.", "bias"))
# the PD pin's 1 kohm drive counts with the trim pins'
TOP_BLOCKS = (("rlg", "lg"), ("xdut.rgate", "gate_resistance"), ("xdut.xls.", "ls"), ("xdut.xload.", "tank"),
              ("xdut.xbuffer.xm3.", "follower"), ("xdut.xbuffer.xpdf.", "follower"), ("xdut.xbuffer.xm4.", "sink"), ("xdut.xfilter.", "supply"),
              ("xdut.xdecap.", "supply"), ("rsup", "supply"), ("rb", "trim_pins"), ("rt", "trim_pins"),
              ("rpd", "trim_pins"))


def block(device: str, devices: dict[str, tuple[str, list[str]]]) -> str:
    """Block of a device named as ngspice names its noise (n.xdut.xcore.x12.nsg13_lv_nmos, rlg)."""
    path = re.sub(r"^[a-z]\.", "", device)
    for prefix, name in TOP_BLOCKS:
        if path.startswith(prefix):
            return name
    if not path.startswith("xdut.xcore."):
        raise rf.MeasurementError(f"noise of {device} belongs to no block of the macro")
    inner = path[len("xdut.xcore."):]
    for prefix, name in SCHEMATIC_BLOCKS:
        if inner.startswith(prefix):
            return name
    instance = inner.split(".")[0]
    if instance not in devices:
        raise rf.MeasurementError(f"noise of {device}: no instance {instance} in lna_core")
    return core_block(*devices[instance])


def by_block(parts: dict[str, float], netlist: str) -> dict[str, float]:
    devices = core_devices(netlist)
    totals = dict.fromkeys(BLOCKS, 0.0)
    for device, share in parts.items():
        totals[block(device, devices)] += share
    return totals


def main(argv: list[str]) -> int:
    """python -m ruddertune.noise_parts RUNFOLDER NETLIST: the shares of F - 1 as 'nf_part_BLOCK = value'."""
    if len(argv) != 3:
        print("usage: python -m ruddertune.noise_parts RUNFOLDER NETLIST", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        noise = rf.find_plot(rf.read_raw(folder / "parts.raw", repeats=True), rf.NOISE_PLOT)
        gain = rf.find_plot(rf.read_raw(folder / "noise_gain.raw"), rf.AC_PLOT)
        totals = by_block(shares(noise, gain), Path(argv[2]).read_text())
    except (rf.MeasurementError, rf.RawFileError, OSError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    for name, share in totals.items():
        print(f"nf_part_{name} = {share:.4g}")
    print(f"nf_part_sum = {sum(totals.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
