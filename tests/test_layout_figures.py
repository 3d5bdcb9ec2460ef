import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "figures.py"
spec = importlib.util.spec_from_file_location("layout_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def grover_tape_nh(length_um, width_um):
    """Grover's long thin tape, zero thickness: 0.2 l [ln(2l/w) + 0.5 + 0.2235 w/l] nH with l in mm."""
    length = length_um / 1000
    return 0.2 * length * (math.log(2 * length_um / width_um) + 0.5 + 0.2235 * width_um / length_um)


def filament_sum_nh(length_um, width_um, count=800):
    """The strip as equal filaments across its width, each pair's mutual inductance averaged.

    A filament's own term uses the geometric mean distance of a flat strip from
    itself, 0.2235 of its width.
    """
    width = width_um * 1e-6
    y = (np.arange(count) + 0.5) / count * width
    spacing = np.abs(y[:, None] - y[None, :])
    spacing[spacing == 0] = 0.2235 * width / count
    return float(figures.filament_mutual(length_um * 1e-6, spacing).mean() * 1e9)


# Source strap inductance

def test_long_strap_reads_grover():
    assert figures.strap_inductance_nh(1000, 1) == pytest.approx(grover_tape_nh(1000, 1), rel=1e-3)


@pytest.mark.parametrize("length, width", [(15, 17.64), (10, 10), (5, 40)])
def test_short_wide_strap_reads_the_filament_sum(length, width):
    assert figures.strap_inductance_nh(length, width) == pytest.approx(filament_sum_nh(length, width), rel=5e-3)


def test_square_strap_is_not_grover():
    # Grover's long-strap formula is 5 % low for a square strap
    assert figures.strap_inductance_nh(10, 10) > 1.04 * grover_tape_nh(10, 10)


def test_strap_scales_with_size():
    assert figures.strap_inductance_nh(30, 35.28) == pytest.approx(2 * figures.strap_inductance_nh(15, 17.64), rel=1e-9)


def test_wider_strap_has_less_inductance():
    assert figures.strap_inductance_nh(15, 30) < figures.strap_inductance_nh(15, 10)


def test_empty_strap_fails():
    with pytest.raises(ValueError):
        figures.strap_inductance_nh(0, 10)


# Extracted netlist

def test_gate_wiring_in_either_order(cases):
    lines = figures.read_netlist(cases / "extracted_gate.spice")
    assert figures.wire_capacitance_ff(lines, "gate") == pytest.approx(19.0, abs=1e-9)
    assert figures.wire_capacitance_ff(lines, "cas") == pytest.approx(11.5, abs=1e-9)


def test_gate_fingers(cases):
    lines = figures.read_netlist(cases / "extracted_gate.spice")
    assert figures.gate_fingers(lines) == 2


@pytest.mark.parametrize("value, femtofarad", [("2.5f", 2.5), ("2.5fF", 2.5), ("1.3e-16", 0.13), ("0.1p", 100.0)])
def test_capacitance_units(value, femtofarad):
    assert figures.capacitance_ff(value) == pytest.approx(femtofarad)


def test_net_without_wiring_fails(cases):
    lines = figures.read_netlist(cases / "extracted_gate.spice")
    with pytest.raises(SystemExit, match="no wiring capacitor on net vdd"):
        figures.wire_capacitance_ff(lines, "vdd")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        figures.read_netlist(tmp_path / "none.spice")


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(SystemExit, match="no .subckt"):
        figures.read_netlist(path)


def test_garbled_capacitance_fails(cases):
    lines = figures.read_netlist(cases / "extracted_garbled.spice")
    with pytest.raises(SystemExit, match="not a number"):
        figures.wire_capacitance_ff(lines, "gate")


# Cascode wiring

def test_cascode_wiring_counts_only_its_own_wires(cases):
    # Cw0 to Cw3 in either node order; the device cap C5 and the net xamp_cas_b stay out
    lines = figures.read_netlist(cases / "extracted_cas.spice")
    assert figures.wire_capacitance_ff(lines, figures.CASCODE_NET) == pytest.approx(53.0, abs=1e-9)


def test_netlist_without_cascode_wiring_fails(cases):
    lines = figures.read_netlist(cases / "extracted_gate.spice")
    with pytest.raises(SystemExit, match="no wiring capacitor on net xamp_cas"):
        figures.wire_capacitance_ff(lines, figures.CASCODE_NET)


def test_garbled_cascode_wiring_fails(cases):
    lines = figures.read_netlist(cases / "extracted_cas_garbled.spice")
    with pytest.raises(SystemExit, match="not a number"):
        figures.wire_capacitance_ff(lines, figures.CASCODE_NET)
