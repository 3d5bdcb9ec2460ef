"""lna_core drawn with the kit's SG13_dev PCells: input stage, bias array and cap bank."""
import argparse
import atexit
import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if "PDK_ROOT" not in os.environ:
    raise SystemExit("core: PDK_ROOT is not set")
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [os.path.join(PDK, "libs.tech/klayout/python"),
                os.path.join(PDK, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module into the temp folder under
# a fixed name and removes it after loading, so runs side by side (signoff runs the
# layout bench at every corner at once) race on those files. Each run takes a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


# Drawing helpers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "EXTBlock": (111, 0),
}
PIN_DATATYPE = 25


def um(value):
    """Micrometres to database units (1 nm)."""
    return int(round(value * 1000))


def new_layout(top_name):
    ly = pya.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(top_name)


def layer(ly, name, datatype=None):
    number, default = LAYERS[name]
    return ly.layer(number, default if datatype is None else datatype)


def device(ly, pcell, **params):
    """One SG13_dev PCell variant; sizes as strings with SI suffixes (w="4u"), via counts as ints."""
    cell = ly.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")
    return cell


def via(ly, bottom, top, columns=1, rows=1):
    """A via_stack from layer name bottom (Activ, GatPoly, Metal1 ...) up to top."""
    return device(ly, "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um; rotation in multiples of 90 degrees."""
    trans = pya.Trans(rotation // 90, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), trans))


def extent(cell, layer_index=None):
    """Bounding box (x1, y1, x2, y2) in um of the whole cell or of one layer."""
    box = cell.bbox() if layer_index is None else cell.bbox_per_layer(layer_index)
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def rect(cell, ly, name, x1, y1, x2, y2):
    cell.shapes(layer(ly, name)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def label(cell, ly, name, text, x, y):
    """Port text on a metal at (x, y) um, datatype 25."""
    cell.shapes(layer(ly, name, PIN_DATATYPE)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# Input stage region

AMP_WIDTH = 167.0
AMP_HEIGHT = 57.0

# Device row
ROW = 8.0
PITCH = 0.51
REPLICA_X = 102.7
M1_X = 107.0
M1_FINGERS = 62
M2_X = 143.0
M2_FINGERS = 40
TIE_Y = 1.0

# Cb bank
CB_X = 2.6
CB_Y = 30.0
CB_SIZE = 25.8
CB_PITCH = 28.0
GATE_BUS_Y = (22.0, 31.0)
RFIN_Y = (38.0, 48.0)

# Bands above and inside the row, relative to ROW
SOURCE_BAND = (0.4, 1.6)
CAS_BAND = (2.4, 3.6)
GATE_STRAP = (4.22, 6.22)
TOP_VIA_ROWS = (4.45, 5.29)
COLLECTOR_TOP = 2.3
GATE_TM1_BOTTOM = 4.03

# Lines to the east edge
GATE_LINE_Y = (3.0, 5.0)
GATE_DROP_X = (140.0, 141.5)
REP_LINE_Y = (15.0, 17.0)
DREP_LINE_Y = (18.0, 20.0)

SRC_PIN_X = (M1_X, M1_X + M1_FINGERS * PITCH + 0.3)  # M1's own width
GND_PIN_X = (100.0, 104.0)
DRAIN_PIN_X = (149.35, 157.35)


def device_width(fingers):
    return fingers * PITCH + 0.3


def strip_x(x0, k):
    """Centre of source/drain strip k of a PCell at x0."""
    return x0 + 0.15 + PITCH * k


def finger_x(x0, j):
    """Centre of gate finger j of a PCell at x0."""
    return x0 + 0.405 + PITCH * j


def gate_bar(cell, ly, x0, first, last):
    """Poly bar over the upper endcaps of fingers first..last, two contacts per finger, Metal1 strap."""
    left = finger_x(x0, first) - 0.15
    right = finger_x(x0, last) + 0.15
    rect(cell, ly, "GatPoly", left, ROW + 4.07, right, ROW + 4.84)
    contacts = via(ly, "GatPoly", "Metal1", 1, 2)
    for j in range(first, last + 1):
        place(cell, contacts, finger_x(x0, j), ROW + 4.52)
    rect(cell, ly, "Metal1", left, ROW + GATE_STRAP[0], right, ROW + GATE_STRAP[1])
    return left, right


def strip_vias(cell, ly, x0, strips, centre):
    column = via(ly, "Metal1", "Metal2", 1, 3)
    for k in strips:
        place(cell, column, strip_x(x0, k), ROW + centre)


def band_to_top(cell, ly, x1, x2, band):
    """Metal2..Metal5 band over the row joined to TopMetal1 by a row of TopVia1."""
    y1, y2 = ROW + band[0], ROW + band[1]
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, x1, y1, x2, y2)
    columns = int((x2 - x1 - 0.6) / 0.41)
    place(cell, via(ly, "Metal2", "Metal5", columns, 2), (x1 + x2) / 2, (y1 + y2) / 2)
    top_vias(cell, ly, x1 + 0.5, x2 - 0.5, [(y1 + y2) / 2 - 0.21])


def top_vias(cell, ly, x1, x2, rows):
    """TopVia1 squares at the minimum pitch from x1 to x2; via_stack draws only one."""
    count = int((x2 - x1 - 0.42) / 0.84) + 1
    for y in rows:
        for i in range(count):
            rect(cell, ly, "TopVia1", x1 + 0.84 * i, y, x1 + 0.84 * i + 0.42, y + 0.42)


def draw_amp(ly):
    cell = ly.create_cell("amp_region")

    # Cb plates and RFIN
    cap = device(ly, "cmim", w=f"{CB_SIZE}u", l=f"{CB_SIZE}u")
    for i in range(5):
        place(cell, cap, CB_X + CB_PITCH * i, CB_Y)
    cb_right = CB_X + CB_PITCH * 4 + CB_SIZE + 0.6
    rect(cell, ly, "Metal5", 0.0, RFIN_Y[0], cb_right, RFIN_Y[1])

    # M1 with one dummy finger at each end
    # Fingers 0 and 61 are xdummy1 and xdummy2. They share M1's diffusion, and their poly
    # stays apart from the gate bar and is tied to gnd at the lower endcap.
    m1 = device(ly, "nmos", w=f"{4 * M1_FINGERS}u", l="0.13u", ng=str(M1_FINGERS))
    place(cell, m1, M1_X, ROW)
    m1_right = M1_X + device_width(M1_FINGERS)
    sources = [0] + list(range(1, M1_FINGERS, 2)) + [M1_FINGERS]
    strip_vias(cell, ly, M1_X, sources, sum(SOURCE_BAND) / 2)
    strip_vias(cell, ly, M1_X, range(2, M1_FINGERS - 1, 2), sum(CAS_BAND) / 2)

    # Dummy gates to the tie row
    for j in (0, M1_FINGERS - 1):
        x = finger_x(M1_X, j)
        rect(cell, ly, "GatPoly", x - 0.065, ROW - 0.6, x + 0.065, ROW - 0.1)
        place(cell, via(ly, "GatPoly", "Metal1", 1, 1), x, ROW - 0.6)
        rect(cell, ly, "Metal1", x - 0.13, TIE_Y + 0.9, x + 0.13, ROW - 0.52)

    # M1 gate strap, stacked to Metal5 and fed from TopMetal1 along its length
    left, right = gate_bar(cell, ly, M1_X, 1, M1_FINGERS - 2)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, left, ROW + GATE_STRAP[0], right, ROW + GATE_STRAP[1])
    columns = int((right - left - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal5", columns, 2), (left + right) / 2, ROW + sum(GATE_STRAP) / 2)
    top_vias(cell, ly, left + 0.1, right - 0.1, [ROW + y for y in TOP_VIA_ROWS])

    # Gate bus from the Cb top plates down to the strap
    rect(cell, ly, "TopMetal1", CB_X + 0.3, GATE_BUS_Y[0], m1_right, GATE_BUS_Y[1])
    rect(cell, ly, "TopMetal1", M1_X, ROW + GATE_TM1_BOTTOM, m1_right, GATE_BUS_Y[0])

    # Source strap down to the src pin
    band_to_top(cell, ly, M1_X, m1_right, SOURCE_BAND)
    rect(cell, ly, "TopMetal1", SRC_PIN_X[0], 0.0, SRC_PIN_X[1], ROW + COLLECTOR_TOP)

    # M2 beside M1, cas band shared
    m2 = device(ly, "nmos", w=f"{4 * M2_FINGERS}u", l="0.13u", ng=str(M2_FINGERS))
    place(cell, m2, M2_X, ROW)
    m2_right = M2_X + device_width(M2_FINGERS)
    strip_vias(cell, ly, M2_X, range(0, M2_FINGERS + 1, 2), sum(CAS_BAND) / 2)
    strip_vias(cell, ly, M2_X, range(1, M2_FINGERS, 2), sum(SOURCE_BAND) / 2)
    rect(cell, ly, "Metal2", M1_X, ROW + CAS_BAND[0], m2_right, ROW + CAS_BAND[1])

    # M2 drain up to the drain pin
    band_to_top(cell, ly, M2_X, m2_right, SOURCE_BAND)
    rect(cell, ly, "TopMetal1", M2_X, ROW, m2_right, ROW + COLLECTOR_TOP)
    rect(cell, ly, "TopMetal1", DRAIN_PIN_X[0], ROW, DRAIN_PIN_X[1], AMP_HEIGHT)

    # M2 gate to the vddf pin
    left, right = gate_bar(cell, ly, M2_X, 0, M2_FINGERS - 1)
    for name in ("Metal2", "Metal3"):
        rect(cell, ly, name, left, ROW + GATE_STRAP[0], right, ROW + GATE_STRAP[1])
    rect(cell, ly, "Metal3", right, ROW + GATE_STRAP[0], AMP_WIDTH, ROW + GATE_STRAP[1])
    columns = int((right - left - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal3", columns, 2), (left + right) / 2, ROW + sum(GATE_STRAP) / 2)

    # Gate line to the east pin, passed south of M2 to keep it away from the drain
    rect(cell, ly, "Metal4", m1_right - 1.0, ROW + GATE_STRAP[0], GATE_DROP_X[1], ROW + GATE_STRAP[1])
    rect(cell, ly, "Metal4", GATE_DROP_X[0], GATE_LINE_Y[0], GATE_DROP_X[1], ROW + GATE_STRAP[1])
    rect(cell, ly, "Metal3", GATE_DROP_X[0], GATE_LINE_Y[0], AMP_WIDTH, GATE_LINE_Y[1])
    place(cell, via(ly, "Metal3", "Metal4", 3, 4), sum(GATE_DROP_X) / 2, sum(GATE_LINE_Y) / 2)

    # Replica fingers west of M1, same orientation
    replica = device(ly, "nmos", w="8u", l="0.13u", ng="2")
    place(cell, replica, REPLICA_X, ROW)
    for k in (0, 2):
        x = strip_x(REPLICA_X, k)
        rect(cell, ly, "Metal1", x - 0.08, TIE_Y + 0.9, x + 0.08, ROW + 0.1)
    left, right = gate_bar(cell, ly, REPLICA_X, 0, 1)
    rep_x = REPLICA_X - 1.0
    rect(cell, ly, "Metal1", rep_x - 0.35, ROW + GATE_STRAP[0], left, ROW + 4.84)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), rep_x, ROW + 4.53)
    rect(cell, ly, "Metal4", rep_x - 0.35, ROW + 4.2, rep_x + 0.35, REP_LINE_Y[1])
    rect(cell, ly, "Metal4", rep_x - 0.35, REP_LINE_Y[0], AMP_WIDTH - 0.5, REP_LINE_Y[1])

    drep_x = strip_x(REPLICA_X, 1)
    place(cell, via(ly, "Metal1", "Metal2", 1, 3), drep_x, ROW + 2.0)
    rect(cell, ly, "Metal2", drep_x - 0.1, ROW + 1.5, drep_x + 0.1, sum(DREP_LINE_Y) / 2)
    place(cell, via(ly, "Metal2", "Metal4", 2, 2), drep_x, sum(DREP_LINE_Y) / 2)
    rect(cell, ly, "Metal4", drep_x - 0.35, DREP_LINE_Y[0], AMP_WIDTH - 0.5, DREP_LINE_Y[1])

    # rep and drep down to Metal3 at the east edge
    for y1, y2 in (REP_LINE_Y, DREP_LINE_Y):
        rect(cell, ly, "Metal3", AMP_WIDTH - 2.0, y1, AMP_WIDTH, y2)
        place(cell, via(ly, "Metal3", "Metal4", 3, 4), AMP_WIDTH - 1.2, (y1 + y2) / 2)

    # Substrate ties on gnd, one row under every device
    tie_left = GND_PIN_X[0] - 0.5
    tie_right = AMP_WIDTH - 1.5
    place(cell, device(ly, "ptap1", w=f"{tie_right - tie_left:.2f}u", l="1u"), tie_left, TIE_Y)
    place(cell, via(ly, "Metal1", "Metal3", 9, 2), sum(GND_PIN_X) / 2, TIE_Y + 0.5)
    rect(cell, ly, "Metal3", GND_PIN_X[0], 0.0, GND_PIN_X[1], TIE_Y + 0.81)

    return cell


# Bias region: DAC array, switches, PMOS mirrors and the rep network
BIAS_WIDTH = 155.0
BIAS_HEIGHT = 115.5

# NMOS unit array, top row first
# R reference, B base, 0 to 3 trim bits, . dummy (gnd on every terminal).
# Every leg is point-symmetric about the centre slot, which holds bit 0.
BIAS_ARRAY_MAP = [
    ".............",
    "..RB2BRB3BR..",
    "..3RBR1RBR3..",
    ".2BR3B0B3RB2.",
    "..3RBR1RBR3..",
    "..RB3BRB2BR..",
    ".............",
]
BIAS_LEG_NETS = {"R": "nref", "B": "nbase", "0": "n0", "1": "n1", "2": "n2", "3": "n3"}
BIAS_ARRAY_X = 58.0
BIAS_UNIT_PITCH = 5.2
BIAS_ROW_Y = [round(3.2 + 11.4 * row, 3) for row in range(7)]
BIAS_UNIT_WIDTH = 4.68
BIAS_UNIT_HEIGHT = 4.0

# drain tracks above each array row, bottom first
BIAS_TRACK_NETS = ["nref", "nbase", "n3", "n2", "n1", "n0"]

# collectors east of the array, west to east
BIAS_COLLECTOR_NETS = ["iref", "nref", "nbase", "n3", "n2", "n1", "n0"]
BIAS_COLLECTOR_X = 127.5

# PMOS mirror row
# A base diode, B base to rep, C base to vbn, D trim diode, E trim to rep, . dummy (vddf).
BIAS_PMOS_ROW = ".ABCDEEDCBAABCDEEDCBA."
BIAS_PMOS_X = 52.0
BIAS_PMOS_PITCH = 4.6
BIAS_PMOS_Y = 84.0

# switches east of the collectors, bottom first: name, fingers, gate, source, drain
BIAS_SWITCHES = [
    ("xs0", 1, "b0", "n0", "pcode"),
    ("xs1", 2, "b1", "n1", "pcode"),
    ("xs2", 4, "b2", "n2", "pcode"),
    ("xs3", 8, "b3", "n3", "pcode"),
    ("xsbase", 16, "vddf", "nbase", "pbase"),
    ("xsref", 16, "vddf", "nref", "iref"),
]
BIAS_SWITCH_X = 139.8
BIAS_SWITCH_Y = 8.0
BIAS_SWITCH_PITCH = 6.0


def bias_pins():
    """Pin boxes as name -> (layer, x1, y1, x2, y2) in region coordinates."""
    pins = {
        "gate": ("Metal3", 0.0, 65.0, 1.25, 67.0),
        "drep": ("Metal3", 0.0, 71.0, 27.95, 73.0),
        "rep": ("Metal3", 0.0, 77.0, 48.5, 79.0),
        "vddf": ("Metal3", 0.0, BIAS_PMOS_Y + 27.0, BIAS_WIDTH, BIAS_HEIGHT),
        "gnd": ("Metal3", 0.0, 0.0, BIAS_WIDTH, 5.0),
        "vbn": ("Metal3", 144.25, 57.7, BIAS_WIDTH, 59.7),
    }
    for index, (name, fingers, gate, source, drain) in enumerate(BIAS_SWITCHES):
        y = BIAS_SWITCH_Y + BIAS_SWITCH_PITCH * index
        if gate != "vddf":
            pins[gate] = ("Metal3", BIAS_SWITCH_X + 0.85 + 0.51 * fingers, y + 1.6, BIAS_WIDTH, y + 3.6)
        if drain == "iref":
            pins["iref"] = ("Metal3", BIAS_SWITCH_X + 0.055, y + 3.8, BIAS_WIDTH, y + 5.8)
    return pins


def bias_hwire(cell, ly, name, x1, x2, y, width):
    rect(cell, ly, name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def bias_vwire(cell, ly, name, x, y1, y2, width):
    rect(cell, ly, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def bias_slot(row, column):
    """Lower-left corner of an array slot; row 0 is the bottom row."""
    return BIAS_ARRAY_X + BIAS_UNIT_PITCH * column, BIAS_ROW_Y[row]


def bias_leg_units():
    """Slot centres of every unit of each leg, in region coordinates."""
    legs = {}
    for line, text in enumerate(BIAS_ARRAY_MAP):
        row = len(BIAS_ARRAY_MAP) - 1 - line
        for column, leg in enumerate(text):
            if leg == ".":
                continue
            x, y = bias_slot(row, column)
            legs.setdefault(leg, []).append((x + BIAS_UNIT_WIDTH / 2, y + BIAS_UNIT_HEIGHT / 2))
    return legs


def draw_bias(ly):
    cell = ly.create_cell("bias_region")
    collector_x = {net: BIAS_COLLECTOR_X + index for index, net in enumerate(BIAS_COLLECTOR_NETS)}
    track_gap = 0.7

    # supply buses and pin stubs
    for metal, x1, y1, x2, y2 in bias_pins().values():
        rect(cell, ly, metal, x1, y1, x2, y2)

    # NMOS array
    unit = device(ly, "nmos", w="4u", l="4u", ng="1")
    gate_via = via(ly, "GatPoly", "Metal1", 2, 1)
    drain_via = via(ly, "Metal1", "Metal2", 1, 1)
    track_via = via(ly, "Metal2", "Metal3", 1, 1)
    bar_via = via(ly, "GatPoly", "Metal2", 1, 1)
    stack_via = via(ly, "Metal1", "Metal3", 2, 2)
    rail_tap = device(ly, "ptap1", w="69.6u", l="1u")
    array_right = BIAS_ARRAY_X + BIAS_UNIT_PITCH * 12 + BIAS_UNIT_WIDTH

    for line, text in enumerate(BIAS_ARRAY_MAP):
        row = len(BIAS_ARRAY_MAP) - 1 - line
        y = BIAS_ROW_Y[row]
        top = y + BIAS_UNIT_HEIGHT

        # substrate tie rail under the row
        place(cell, rail_tap, 55.8, y - 1.9)
        rect(cell, ly, "Metal1", 55.5, y - 1.82, array_right + 0.3, y - 0.98)

        track_x = {}
        for column, leg in enumerate(text):
            x, _ = bias_slot(row, column)
            place(cell, unit, x, y)
            # Dummies tie every terminal down to the rail below.
            if leg == ".":
                rect(cell, ly, "GatPoly", x + 1.34, y - 0.65, x + 3.34, y - 0.1)
                place(cell, gate_via, x + 2.34, y - 0.5)
                rect(cell, ly, "Metal1", x, y - 0.98, x + BIAS_UNIT_WIDTH, y - 0.3)
                rect(cell, ly, "Metal1", x, y - 0.98, x + 0.3, y + 0.5)
                rect(cell, ly, "Metal1", x + 4.38, y - 0.98, x + 4.68, y + 0.5)
                continue
            net = BIAS_LEG_NETS[leg]
            track_y = top + 1.35 + track_gap * BIAS_TRACK_NETS.index(net)
            rect(cell, ly, "Metal1", x, y - 0.98, x + 0.3, y + 0.5)
            rect(cell, ly, "GatPoly", x + 1.34, top - 0.1, x + 3.34, top + 0.85)
            rect(cell, ly, "Metal1", x + 4.38, top - 0.5, x + 4.68, track_y + 0.15)
            place(cell, drain_via, x + 4.53, track_y)
            track_x.setdefault(net, x + 4.53)

        if not track_x:
            continue

        # gate bar, fed to the iref collector
        first = min(index for index, leg in enumerate(text) if leg != ".")
        bar_y = top + 0.65
        rect(cell, ly, "GatPoly", bias_slot(row, first)[0] + 1.34, bar_y - 0.2, 126.4, bar_y + 0.2)
        place(cell, bar_via, 126.1, bar_y)
        rect(cell, ly, "Metal1", 125.85, bar_y - 0.15, 126.35, bar_y + 0.15)
        bias_hwire(cell, ly, "Metal2", 125.95, collector_x["iref"] + 0.145, bar_y, 0.3)
        place(cell, track_via, collector_x["iref"], bar_y)

        # drain tracks to the collectors
        for net, start in track_x.items():
            track_y = top + 1.35 + track_gap * BIAS_TRACK_NETS.index(net)
            bias_hwire(cell, ly, "Metal2", start - 0.145, collector_x[net] + 0.145, track_y, 0.3)
            place(cell, track_via, collector_x[net], track_y)

    # ground spine west of the array
    rect(cell, ly, "Metal1", 55.5, 1.5, 56.5, BIAS_ROW_Y[-1] - 0.98)
    for y in (1.5, 3.5):
        place(cell, stack_via, 56.0, y)

    for net, x in collector_x.items():
        bias_vwire(cell, ly, "Metal3", x, 6.5, 72.0, 0.6)

    # switch column with its substrate tie strip
    place(cell, device(ly, "ptap1", w="1u", l="57.5u"), 137.6, 2.5)
    for y in (3.1, 4.3):
        place(cell, stack_via, 138.1, y)

    rail_via = via(ly, "Metal1", "Metal4", 2, 2)
    landing_via = via(ly, "Metal3", "Metal4", 2, 2)
    pin_gate_via = via(ly, "GatPoly", "Metal3", 2, 2)
    supply_gate_via = via(ly, "GatPoly", "Metal4", 2, 2)
    vertical_x = {"pbase": 135.0, "pcode": 136.0, "iref": collector_x["iref"]}
    vddf_drop_x = 151.0

    for index, (name, fingers, gate, source, drain) in enumerate(BIAS_SWITCHES):
        x0 = BIAS_SWITCH_X
        y0 = BIAS_SWITCH_Y + BIAS_SWITCH_PITCH * index
        width = 0.3 + 0.51 * fingers
        place(cell, device(ly, "nmos", w=f"{2 * fingers}u", l="0.13u", ng=str(fingers)), x0, y0)

        # source comb below, drain comb above
        for strip in range(fingers + 1):
            sx = x0 + 0.07 + 0.51 * strip
            if strip % 2 == 0:
                rect(cell, ly, "Metal1", sx, y0 - 1.3, sx + 0.16, y0 + 0.3)
            else:
                rect(cell, ly, "Metal1", sx, y0 + 1.7, sx + 0.16, y0 + 3.5)
        rect(cell, ly, "Metal1", x0, y0 - 1.3, x0 + width, y0 - 0.9)
        rect(cell, ly, "Metal1", x0, y0 + 3.1, x0 + width, y0 + 3.5)

        # gate fingers joined above the device
        for finger in range(fingers):
            gx = x0 + 0.34 + 0.51 * finger
            rect(cell, ly, "GatPoly", gx, y0 + 2.1, gx + 0.13, y0 + 2.75)
        gate_x = x0 + width + 0.9
        rect(cell, ly, "GatPoly", x0 + 0.34, y0 + 2.45, gate_x + 0.3, y0 + 2.75)

        # source to its leg collector, drain to its mirror or iref
        tap_x = x0 + 0.405
        place(cell, rail_via, tap_x, y0 - 1.1)
        bias_hwire(cell, ly, "Metal4", collector_x[source], tap_x, y0 - 1.1, 0.62)
        place(cell, landing_via, collector_x[source], y0 - 1.1)
        place(cell, rail_via, tap_x, y0 + 3.3)
        bias_hwire(cell, ly, "Metal4", vertical_x[drain], tap_x, y0 + 3.3, 0.62)
        place(cell, landing_via, vertical_x[drain], y0 + 3.3)

        if gate == "vddf":
            place(cell, supply_gate_via, gate_x, y0 + 2.6)
            bias_hwire(cell, ly, "Metal4", gate_x, vddf_drop_x + 0.4, y0 + 2.6, 0.62)
        else:
            place(cell, pin_gate_via, gate_x, y0 + 2.6)

        # The iref pin sits above the drain comb, clear of the gate stack.
        if drain == "iref":
            rect(cell, ly, "Metal3", tap_x - 0.35, y0 + 3.0, tap_x + 0.35, y0 + 4.0)

    # vddf to the always-on switch gates
    always_on_y = BIAS_SWITCH_Y + BIAS_SWITCH_PITCH * 4
    bias_vwire(cell, ly, "Metal4", vddf_drop_x, always_on_y + 2.2, BIAS_PMOS_Y + 29.55, 0.8)
    place(cell, landing_via, vddf_drop_x, BIAS_PMOS_Y + 29.25)

    # vbn diodes
    diode = device(ly, "nmos", w="2u", l="0.26u", ng="1")
    diode_via = via(ly, "GatPoly", "Metal1", 1, 1)
    diode_y = 56.0
    for x in (140.5, 142.5):
        place(cell, diode, x, diode_y)
        rect(cell, ly, "Metal1", x, diode_y - 0.9, x + 0.3, diode_y + 0.3)
        rect(cell, ly, "GatPoly", x + 0.34, diode_y + 2.1, x + 0.6, diode_y + 2.65)
        place(cell, diode_via, x + 0.47, diode_y + 2.5)
        rect(cell, ly, "Metal1", x + 0.71, diode_y + 1.7, x + 0.87, diode_y + 3.0)
    rect(cell, ly, "Metal1", 137.68, diode_y - 0.9, 142.8, diode_y - 0.5)
    rect(cell, ly, "Metal1", 140.84, diode_y + 2.42, 144.95, diode_y + 3.0)
    place(cell, stack_via, 144.6, diode_y + 2.7)
    bias_vwire(cell, ly, "Metal3", 150.0, 57.7, BIAS_PMOS_Y - 2.15, 0.8)

    # PMOS mirror row
    pmos = device(ly, "pmos", w="24u", l="3u", ng="1")
    py = BIAS_PMOS_Y
    row_right = BIAS_PMOS_X + BIAS_PMOS_PITCH * (len(BIAS_PMOS_ROW) - 1) + 3.68
    rect(cell, ly, "NWell", BIAS_PMOS_X - 1.5, py - 5.2, row_right + 1.5, py + 28.6)
    well_tap = device(ly, "ntap1", w=f"{row_right - BIAS_PMOS_X:.2f}u", l="1u")
    place(cell, well_tap, BIAS_PMOS_X, py - 4.6)
    place(cell, well_tap, BIAS_PMOS_X, py + 27.0)
    rect(cell, ly, "Metal1", BIAS_PMOS_X - 0.5, py + 26.9, row_right + 0.7, py + 28.1)

    drain_track = {"pbase": py - 0.9, "rep": py - 1.6, "vbn": py - 2.3, "pcode": py - 3.0}
    gate_track = {"pbase": py + 25.3, "pcode": py + 26.0}
    drain_net = {"A": "pbase", "B": "rep", "C": "vbn", "D": "pcode", "E": "rep"}
    gate_net = {"A": "pbase", "B": "pbase", "C": "pbase", "D": "pcode", "E": "pcode"}
    drain_ends = {"pbase": [135.0], "rep": [48.0], "vbn": [150.0], "pcode": [136.0]}
    gate_ends = {"pbase": [135.0], "pcode": [136.0]}

    for index, kind in enumerate(BIAS_PMOS_ROW):
        x = BIAS_PMOS_X + BIAS_PMOS_PITCH * index
        place(cell, pmos, x, py)
        rect(cell, ly, "GatPoly", x + 1.34, py + 23.9, x + 2.34, py + 24.75)
        place(cell, gate_via, x + 1.84, py + 24.6)
        if kind == ".":
            rect(cell, ly, "Metal1", x, py + 23.5, x + 3.68, py + 27.1)
            rect(cell, ly, "Metal1", x, py - 3.9, x + 3.68, py + 0.5)
            continue
        rect(cell, ly, "Metal1", x, py + 23.5, x + 0.3, py + 27.1)
        gate_y = gate_track[gate_net[kind]]
        rect(cell, ly, "Metal1", x + 1.69, py + 24.52, x + 1.99, gate_y + 0.15)
        place(cell, drain_via, x + 1.84, gate_y)
        gate_ends[gate_net[kind]].append(x + 1.84)
        drain_y = drain_track[drain_net[kind]]
        rect(cell, ly, "Metal1", x + 3.38, drain_y - 0.15, x + 3.68, py + 0.5)
        place(cell, drain_via, x + 3.53, drain_y)
        drain_ends[drain_net[kind]].append(x + 3.53)

    for tracks, ends in ((drain_track, drain_ends), (gate_track, gate_ends)):
        for net, y in tracks.items():
            bias_hwire(cell, ly, "Metal2", min(ends[net]) - 0.145, max(ends[net]) + 0.145, y, 0.3)
            place(cell, track_via, ends[net][0], y)

    # pbase and pcode down to the switch drains
    bias_vwire(cell, ly, "Metal3", 135.0, always_on_y + 2.9, py + 25.45, 0.6)
    bias_vwire(cell, ly, "Metal3", 136.0, BIAS_SWITCH_Y + 2.9, py + 26.15, 0.6)

    for index in range(0, len(BIAS_PMOS_ROW), 2):
        place(cell, stack_via, BIAS_PMOS_X + BIAS_PMOS_PITCH * index + 1.84, py + 27.5)

    # rep node: hub, cap top plate, R_iso and the shift resistor
    bias_vwire(cell, ly, "Metal3", 48.0, 60.5, py - 1.45, 1.0)

    place(cell, device(ly, "cmim", w="50u", l="50u"), 1.6, 7.6)
    rect(cell, ly, "TopMetal1", 46.0, 56.0, 50.0, 62.5)
    place(cell, via(ly, "Metal3", "TopMetal1", 2, 2), 48.0, 61.0)
    rect(cell, ly, "Metal5", 10.0, 1.0, 44.0, 7.5)
    plate_via = via(ly, "Metal3", "Metal5", 2, 2)
    for index in range(9):
        place(cell, plate_via, 12.0 + 4.0 * index, 2.5)

    # R_iso towards the gate pin
    place(cell, device(ly, "rppd", w="0.5u", l="45u", b="0"), 46.8, 65.75, rotation=90)
    rect(cell, ly, "Metal1", 46.93, 65.77, 48.0, 66.23)
    place(cell, stack_via, 48.0, 66.0)
    rect(cell, ly, "Metal1", 0.9, 65.77, 1.67, 66.23)
    place(cell, stack_via, 0.9, 66.0)

    # shift resistor between rep and drep
    place(cell, device(ly, "rppd", w="2u", l="18u", b="0"), 46.8, 71.0, rotation=90)
    rect(cell, ly, "Metal1", 46.93, 71.02, 48.0, 72.98)
    place(cell, stack_via, 48.0, 72.0)
    rect(cell, ly, "Metal1", 27.6, 71.02, 28.67, 72.98)
    place(cell, stack_via, 27.6, 72.0)

    return cell


# Cap bank region: seven switched MIM units on a TopMetal1 tank bus, the fixed plate at the east end
BANK_PITCH = 18.2
BANK_FIRST_X = 10.1
BANK_ORDER = [2, 1, 2, 0, 2, 1, 2]
BANK_LINE_Y = {0: 21.0, 1: 22.4, 2: 23.8}
BANK_LINE_WIDTH = 0.8
BANK_PIN_X = {"t0": 56.7, "t1": 60.7, "t2": 64.7}
BANK_TANK_SOUTH = (60.7, 68.7)
BANK_TANK_NORTH = (140.5, 150.45)
BANK_VDD = (1.0, 138.5)
BANK_WIDTH = 152.6
BANK_HEIGHT = 42.2

# Column-local x of the switch's Activ, its lower edge, and the ntap row
BANK_SWITCH_X = -5.95
BANK_SWITCH_Y = 12.2
BANK_NTAP_Y = 17.5
BANK_GATE_X = BANK_SWITCH_X + 12.6


def bank_pads(cell, ly, names, x, y, width, height):
    """Metal pads around a via stack, to meet the minimum area of single vias."""
    for name in names:
        rect(cell, ly, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def draw_bank_unit(ly):
    unit = ly.create_cell("bank_unit")
    x0, y0 = BANK_SWITCH_X, BANK_SWITCH_Y

    # tank plate and bottom-node tab
    place(unit, device(ly, "cmim", w="7.25u", l="7.25u"), -3.625, 3.6)
    rect(unit, ly, "Metal5", -6.95, 10.8, -4.0, 11.6)
    place(unit, via(ly, "Metal1", "Metal5", 1, 2), -6.65, 11.2)
    bank_pads(unit, ly, ["Metal2", "Metal3", "Metal4"], -6.65, 11.2, 0.4, 0.7)

    # switch, fingers along x
    place(unit, device(ly, "pmos", w="88u", l="0.13u", ng="8"), x0 + 11, y0, rotation=90)

    # drains comb west, sources comb east
    for strip in range(9):
        y = y0 + 0.07 + 0.51 * strip
        if strip % 2:
            rect(unit, ly, "Metal1", x0 - 0.5, y, x0, y + 0.16)
        else:
            rect(unit, ly, "Metal1", x0 + 11, y, x0 + 11.5, y + 0.16)
    rect(unit, ly, "Metal1", x0 - 0.9, 10.8, x0 - 0.5, y0 + 3.8)
    rect(unit, ly, "Metal1", x0 + 11.5, y0 + 0.07, x0 + 11.9, BANK_NTAP_Y + 0.97)

    # gate bar with x0 contact at every finger pair
    for finger in range(8):
        y = y0 + 0.34 + 0.51 * finger
        rect(unit, ly, "GatPoly", x0 + 11, y, x0 + 12.8, y + 0.13)
    rect(unit, ly, "GatPoly", x0 + 12.4, y0 + 0.34, x0 + 12.8, y0 + 4.04)
    for pair in range(4):
        place(unit, via(ly, "GatPoly", "Metal1"), BANK_GATE_X, y0 + 0.66 + 1.02 * pair)
    rect(unit, ly, "Metal1", x0 + 12.45, y0 + 0.34, x0 + 12.75, y0 + 4.7)
    place(unit, via(ly, "Metal1", "Metal3"), BANK_GATE_X, y0 + 4.55)
    bank_pads(unit, ly, ["Metal2"], BANK_GATE_X, y0 + 4.55, 0.3, 0.6)

    # body tie joined to the source comb
    place(unit, device(ly, "ntap1", w="11u", l="1u"), x0, BANK_NTAP_Y)
    rect(unit, ly, "Metal1", x0 + 10.8, BANK_NTAP_Y + 0.03, x0 + 11.9, BANK_NTAP_Y + 0.97)

    # vdd from the gate plate's bottom plate down to the tie
    place(unit, via(ly, "Metal1", "Metal5", 2, 2), -1.0, BANK_NTAP_Y + 0.5)
    rect(unit, ly, "Metal5", -1.5, BANK_NTAP_Y + 0.1, -0.5, 19.4)

    # gate plate, top plate reached from below through x0 Metal5 island
    place(unit, device(ly, "cmim", w="16u", l="16u"), -8.0, 19.8)
    place(unit, via(ly, "Metal3", "TopMetal1"), BANK_GATE_X, 18.29)
    bank_pads(unit, ly, ["Metal4"], BANK_GATE_X, 18.29, 0.5, 0.62)
    rect(unit, ly, "TopMetal1", BANK_GATE_X - 0.82, 17.47, BANK_GATE_X + 0.82, 20.6)
    rect(unit, ly, "Metal3", BANK_GATE_X - 0.25, y0 + 4.45, BANK_GATE_X + 0.25, BANK_LINE_Y[2] + BANK_LINE_WIDTH)
    return unit


def draw_bank(ly):
    region = ly.create_cell("bank_region")
    unit = draw_bank_unit(ly)
    columns = [BANK_FIRST_X + BANK_PITCH * column for column in range(len(BANK_ORDER))]

    # units mirrored about the tank stub, weights interleaved
    for column, (x, weight) in enumerate(zip(columns, BANK_ORDER)):
        west = column < 3  # rotation 180 with mirror flips x only
        place(region, unit, x, 0, rotation=180 if west else 0, mirror=west)
        gate_x = x - BANK_GATE_X if west else x + BANK_GATE_X
        place(region, via(ly, "Metal3", "Metal4"), gate_x, BANK_LINE_Y[weight] + BANK_LINE_WIDTH / 2)

    rect(region, ly, "NWell", columns[0] - 7.6, 11.8, columns[-1] + 7.6, 18.95)

    # tank stub, bus and fixed plate
    # The bus starts 1 um below the plates and runs well past the west one, so
    # every bottom plate sees the same tank edges and the stub adds little to unit 0.
    rect(region, ly, "TopMetal1", BANK_TANK_SOUTH[0], 0.0, BANK_TANK_SOUTH[1], 2.0)
    rect(region, ly, "TopMetal1", columns[0] - 9.1, 2.0, 135.0, 10.375)
    place(region, device(ly, "cmim", w="21.52u", l="21.52u"), 128.5, 3.6)
    rect(region, ly, "TopMetal1", BANK_TANK_NORTH[0], 20.0, BANK_TANK_NORTH[1], BANK_HEIGHT)

    # gate lines under the gate plates, risers to the north edge
    for weight, y in BANK_LINE_Y.items():
        rect(region, ly, "Metal4", columns[0] - 7.2, y, columns[-1] + 7.2, y + BANK_LINE_WIDTH)
        x = BANK_PIN_X[f"t{weight}"]
        rect(region, ly, "Metal3", x - 1.0, y, x + 1.0, BANK_HEIGHT)
        place(region, via(ly, "Metal3", "Metal4", 4, 1), x, y + BANK_LINE_WIDTH / 2)

    # vdd rail over the gate plates' bottom plates
    rect(region, ly, "Metal5", columns[0] - 8.6, 36.2, columns[-1] + 8.6, 42.0)
    rect(region, ly, "TopMetal1", BANK_VDD[0], 37.2, BANK_VDD[1], BANK_HEIGHT)
    x = columns[0] - 8.1
    while x + 0.42 <= columns[-1] + 8.1:
        for row in range(5):
            y = 37.8 + 0.84 * row
            rect(region, ly, "TopVia1", x, y, x + 0.42, y + 0.42)
        x += 0.84
    return region


# Core floorplan
# The amp sits at the south-west with RFIN on the west edge. The bank is mirrored
# so that its tank stub lands on M2's drain riser, and the bias region sits east
# of the bank with a channel of four Metal4 tracks between them. A Metal3 gnd bus
# and the src strap reach the south edge.

CORE_WIDTH = 387.0
CORE_HEIGHT = 121.5
GND_BUS = (0.0, 4.0)
AMP_AT = (0.0, 6.0)
BANK_LEFT = 65.45
BANK_AT = (BANK_LEFT + BANK_WIDTH, AMP_AT[1] + AMP_HEIGHT + 10.0)
BIAS_AT = (232.0, AMP_AT[1])

# amp pin, bias pin and Metal4 track of each net between the amp and the bias
CHANNEL = [
    ("gate", GATE_LINE_Y, (65.0, 67.0), 220.5),
    ("vddf", (ROW + GATE_STRAP[0], ROW + GATE_STRAP[1]), (BIAS_HEIGHT - 4.5, BIAS_HEIGHT), 223.5),
    ("rep", REP_LINE_Y, (77.0, 79.0), 226.5),
    ("drep", DREP_LINE_Y, (71.0, 73.0), 229.5),
]
TRACK_WIDTH = 2.0


def bank_x(x):
    """Core x of a bank x, the bank being mirrored."""
    return BANK_AT[0] - x


def draw_core(ly):
    core = ly.create_cell("lna_core")
    amp = draw_amp(ly)
    place(core, amp, *AMP_AT)
    place(core, draw_bias(ly), *BIAS_AT)
    place(core, draw_bank(ly), *BANK_AT, rotation=180, mirror=True)
    amp_east = AMP_AT[0] + AMP_WIDTH
    bank_bottom = BANK_AT[1]
    bank_top = BANK_AT[1] + BANK_HEIGHT

    # drain riser to the bank's tank stub
    rect(core, ly, "TopMetal1", DRAIN_PIN_X[0], AMP_AT[1] + AMP_HEIGHT, DRAIN_PIN_X[1], bank_bottom)

    # gate, vddf, rep and drep across the channel
    for net, (amp_y1, amp_y2), (bias_y1, bias_y2), x in CHANNEL:
        low = AMP_AT[1] + (amp_y1 + amp_y2) / 2
        high = BIAS_AT[1] + (bias_y1 + bias_y2) / 2
        rect(core, ly, "Metal3", amp_east, AMP_AT[1] + amp_y1, x + TRACK_WIDTH / 2, AMP_AT[1] + amp_y2)
        rect(core, ly, "Metal4", x - TRACK_WIDTH / 2, low - 1.0, x + TRACK_WIDTH / 2, high + 1.0)
        rect(core, ly, "Metal3", x - TRACK_WIDTH / 2, BIAS_AT[1] + bias_y1, BIAS_AT[0], BIAS_AT[1] + bias_y2)
        for y in (low, high):
            place(core, via(ly, "Metal3", "Metal4", 3, 3), x, y)

    # gnd bus under the amp's tie pin and the bias region
    rect(core, ly, "Metal3", GND_PIN_X[0], GND_BUS[0], CORE_WIDTH, GND_BUS[1])
    rect(core, ly, "Metal3", GND_PIN_X[0], GND_BUS[1], GND_PIN_X[1], AMP_AT[1])
    rect(core, ly, "Metal3", BIAS_AT[0], GND_BUS[1], CORE_WIDTH, BIAS_AT[1])

    # src strap to the south edge
    rect(core, ly, "TopMetal1", SRC_PIN_X[0], 0.0, SRC_PIN_X[1], AMP_AT[1])

    # bank pins up to the north edge
    north = {"tank": ("TopMetal1", BANK_TANK_NORTH), "vdd": ("TopMetal1", BANK_VDD)}
    for name, x in BANK_PIN_X.items():
        north[name] = ("Metal3", (x - 1.0, x + 1.0))
    for name, (metal, (x1, x2)) in north.items():
        rect(core, ly, metal, bank_x(x2), bank_top, bank_x(x1), CORE_HEIGHT)

    # ports
    label(core, ly, "Metal5", "rfin", AMP_AT[0] + 0.5, AMP_AT[1] + sum(RFIN_Y) / 2)
    label(core, ly, "TopMetal1", "src", sum(SRC_PIN_X) / 2, 0.5)
    label(core, ly, "Metal3", "gnd", CORE_WIDTH - 10.0, sum(GND_BUS) / 2)
    for name, (metal, (x1, x2)) in north.items():
        label(core, ly, metal, name, bank_x((x1 + x2) / 2), CORE_HEIGHT - 0.5)
    for name, (metal, x1, y1, x2, y2) in bias_pins().items():
        if name in ("iref", "b0", "b1", "b2", "b3", "vbn", "vddf"):
            label(core, ly, metal, name, CORE_WIDTH - 0.5, BIAS_AT[1] + (y1 + y2) / 2)
    return core, amp


# Layout figures
# Sheet and cut resistances of the kit's typical ITF (parasitics, sg13g2_typ)
SHEET = {"TopMetal1": 0.018, "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
         "Metal5": 0.088, "GatPoly": 7.0}
CUT = {"Cont": 15.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
TOPMETAL1_THICKNESS = 2.0


def gate_fingers(netlist):
    """M1's fingers in an extracted netlist: the devices whose gate is the net gate."""
    try:
        lines = open(netlist).read().splitlines()
    except OSError as error:
        raise SystemExit(f"core: {error}")
    fingers = sum(1 for line in lines
                  if line.upper().startswith("X") and "sg13_lv_nmos" in line and line.split()[2] == "gate")
    if fingers == 0:
        raise SystemExit(f"core: no device with its gate on net gate in {netlist}")
    return fingers


def gate_feed(ly, amp, fingers):
    """M1's gate feed in ohm, from the farthest Cb plate to the fingers' contacts; the fingers' own poly apart."""
    m1_left = finger_x(M1_X, 1) - 0.15
    m1_right = finger_x(M1_X, M1_FINGERS - 2) + 0.15
    m1_width = device_width(M1_FINGERS)
    strap_box = pya.Box(um(m1_left), um(ROW + 4.0), um(m1_right), um(ROW + GATE_STRAP[1]))

    bus = (M1_X + m1_width / 2 - CB_X - CB_SIZE / 2) / (GATE_BUS_Y[1] - GATE_BUS_Y[0]) * SHEET["TopMetal1"]
    drop = (GATE_BUS_Y[0] - ROW - sum(GATE_STRAP) / 2) / m1_width * SHEET["TopMetal1"]
    cuts = 0.0
    for name, resistance in CUT.items():
        count = (pya.Region(amp.begin_shapes_rec(layer(ly, name))) & pya.Region(strap_box)).count()
        if count == 0:
            raise SystemExit(f"core: no {name} over M1's gate strap")
        cuts += resistance / count

    # The stacked strap counts as a line fed from one end, a third of its end-to-end
    # resistance, although TopVia1 feeds it along its whole length.
    stack_sheet = 1 / sum(1 / SHEET[f"Metal{n}"] for n in range(1, 6))
    strap = (m1_right - m1_left) / (GATE_STRAP[1] - GATE_STRAP[0]) * stack_sheet / 3

    # poly from the active edge through the endcap to the bar's contacts, every finger in parallel
    poly = (0.07 / 0.13 + 0.20 / PITCH) * SHEET["GatPoly"] / fingers
    finger = 4.0 / 0.13 * SHEET["GatPoly"] / 3 / fingers
    return bus + drop + cuts + strap + poly, finger


def strap_inductance_nh(length, width):
    """Self-inductance of a straight flat strap (Grover), lengths in um."""
    l, wt = length / 1000, (width + TOPMETAL1_THICKNESS) / 1000
    return 0.2 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l))


def main():
    parser = argparse.ArgumentParser(description="Draws lna_core into build/layout/lna_core.gds.")
    parser.add_argument("--figures", action="store_true", help="print the layout figures only")
    parser.add_argument("--netlist", help="extracted lna_core, whose gate fingers the gate feed counts")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "lna_core.gds"))
    args = parser.parse_args()

    ly = pya.Layout()
    ly.dbu = 0.001
    core, amp = draw_core(ly)
    x1, y1, x2, y2 = extent(core)
    if x1 < 0 or y1 < 0 or x2 > CORE_WIDTH or y2 > CORE_HEIGHT:
        raise SystemExit(f"core: drawing {x1, y1, x2, y2} leaves the outline {CORE_WIDTH} x {CORE_HEIGHT}")

    # without an extraction the feed counts the drawn fingers
    fingers = gate_fingers(args.netlist) if args.netlist else M1_FINGERS - 2
    feed, finger = gate_feed(ly, amp, fingers)
    length = AMP_AT[1] + ROW + sum(SOURCE_BAND) / 2
    width = SRC_PIN_X[1] - SRC_PIN_X[0]
    print(f"core_width_um = {CORE_WIDTH:g}")
    print(f"core_height_um = {CORE_HEIGHT:g}")
    print(f"gate_fingers = {fingers}")
    print(f"gate_feed_ohm = {feed:.2f}")
    print(f"gate_finger_ohm = {finger:.2f}")
    print(f"source_strap_length_um = {length:.1f}")
    print(f"source_strap_width_um = {width:.2f}")
    print(f"source_strap_nh = {strap_inductance_nh(length, width):.4f}")
    if not args.figures:
        os.makedirs(os.path.dirname(args.out), exist_ok=True)
        ly.write(args.out)
        print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
