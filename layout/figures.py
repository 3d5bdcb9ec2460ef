"""Layout figures that need no drawing: the source strap's inductance and what the extracted netlist holds."""
import math

import numpy as np

MU0 = 4e-7 * math.pi

# the cascode node between M1 and M2 as the extraction names it
CASCODE_NET = "xamp_cas"


def filament_mutual(length, spacing):
    """Mutual inductance in H of two parallel filaments of equal length, side by side, in m."""
    return MU0 / (2 * math.pi) * (length * np.arcsinh(length / spacing) - np.hypot(length, spacing) + spacing)


def strap_inductance_nh(length_um, width_um, points=400):
    """Partial self-inductance in nH of a thin flat strip, valid at any aspect ratio.

    L = (2 / w^2) * integral_0^w (w - d) M(d) dd, where
    M(d) = mu0 / (2 pi) * [l asinh(l / d) - sqrt(l^2 + d^2) + d]
    is the mutual inductance of two parallel filaments of length l at spacing d.
    The strip is split into filaments across its width, and (w - d) counts the pairs
    at spacing d. With d = w t^2 the log singularity at d = 0 becomes smooth, and
    Gauss-Legendre over t gives the integral.
    """
    if length_um <= 0 or width_um <= 0:
        raise ValueError(f"strap of {length_um} um by {width_um} um")
    length, width = length_um * 1e-6, width_um * 1e-6
    nodes, weights = np.polynomial.legendre.leggauss(points)
    t = (nodes + 1) / 2
    d = width * t ** 2
    integrand = (width - d) * filament_mutual(length, d) * 2 * width * t
    return 2 / width ** 2 * np.sum(weights / 2 * integrand) * 1e9


def read_netlist(path):
    """Lines of an extracted netlist with continuations joined; a missing or empty file fails."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SystemExit(f"layout figures: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"layout figures: no .subckt in {path}")
    return lines


def gate_fingers(lines, net="gate"):
    """Transistors whose gate (second node) is net; each finger is one device after extraction."""
    count = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and len(fields) > 4 and "nmos" in line.lower():
            count += fields[2] == net
    if count == 0:
        raise SystemExit(f"layout figures: no nmos with its gate on net {net}")
    return count


def capacitance_ff(value):
    """A SPICE capacitance such as 1.5f, 2e-15 or 0.3fF, in fF."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    text = value.lower()
    if text.endswith("ff"):
        text = text[:-1]
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]] * 1e15
        return float(text) * 1e15
    except ValueError:
        raise SystemExit(f"layout figures: capacitance {value!r} is not a number")


def wire_capacitance_ff(lines, net):
    """Sum of the wiring capacitors (names starting Cw) with one end on net."""
    total = 0.0
    found = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw") and net in fields[1:3]:
            total += capacitance_ff(fields[3])
            found += 1
    if found == 0:
        raise SystemExit(f"layout figures: no wiring capacitor on net {net}")
    return total
