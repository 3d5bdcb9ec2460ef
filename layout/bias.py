"""Bias region: the DAC array and its switches, the PMOS mirror row, and the caps on rep and vbn."""
from draw import device, hwire, place, rect, via, vwire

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
# A base diode, B base to rep, C base to vcas, V base to vbn, D trim diode, E trim to
# rep, . dummy (vddf). The even groups are mirrored about the row's centre, and the
# single C and V units sit on either side of it.
BIAS_PMOS_ROW = ".ADBEDACVADEBDA."
BIAS_PMOS_X = 52.0
BIAS_PMOS_PITCH = 4.6
BIAS_PMOS_Y = 84.0
BIAS_PMOS_GATES = {"A": "pbase", "B": "pbase", "C": "pbase", "V": "pbase", "D": "pcode", "E": "pcode"}
BIAS_PMOS_DRAINS = {"A": "pbase", "B": "rep", "C": "vcas", "V": "vbn", "D": "pcode", "E": "rep"}

# drain tracks under the PMOS row, offset from BIAS_PMOS_Y
BIAS_DRAIN_TRACKS = {"pbase": -0.9, "rep": -1.45, "vbn": -2.0, "pcode": -2.55, "vcas": -3.1}

# rep and vbn caps, bottom plates on gnd
REP_CAP_X, REP_CAP_Y = 1.6, 7.6
VBN_CAP_X, VBN_CAP_Y = 6.0, 64.0
VBN_CAP_TAP_X = 45.0
REP_HUB_X = 48.0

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
    vcas_y = BIAS_PMOS_Y + BIAS_DRAIN_TRACKS["vcas"]
    pins = {
        "rep": ("Metal3", 0.0, 60.0, REP_HUB_X + 0.5, 62.0),
        "vcas": ("Metal3", 0.0, vcas_y - 1.0, 1.5, vcas_y + 1.0),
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
        hwire(cell, ly, "Metal2", 125.95, collector_x["iref"] + 0.145, bar_y, 0.3)
        place(cell, track_via, collector_x["iref"], bar_y)

        # drain tracks to the collectors
        for net, start in track_x.items():
            track_y = top + 1.35 + track_gap * BIAS_TRACK_NETS.index(net)
            hwire(cell, ly, "Metal2", start - 0.145, collector_x[net] + 0.145, track_y, 0.3)
            place(cell, track_via, collector_x[net], track_y)

    # ground spine west of the array
    rect(cell, ly, "Metal1", 55.5, 1.5, 56.5, BIAS_ROW_Y[-1] - 0.98)
    for y in (1.5, 3.5):
        place(cell, stack_via, 56.0, y)

    for net, x in collector_x.items():
        vwire(cell, ly, "Metal3", x, 6.5, 72.0, 0.6)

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
        hwire(cell, ly, "Metal4", collector_x[source], tap_x, y0 - 1.1, 0.62)
        place(cell, landing_via, collector_x[source], y0 - 1.1)
        place(cell, rail_via, tap_x, y0 + 3.3)
        hwire(cell, ly, "Metal4", vertical_x[drain], tap_x, y0 + 3.3, 0.62)
        place(cell, landing_via, vertical_x[drain], y0 + 3.3)

        if gate == "vddf":
            place(cell, supply_gate_via, gate_x, y0 + 2.6)
            hwire(cell, ly, "Metal4", gate_x, vddf_drop_x + 0.4, y0 + 2.6, 0.62)
        else:
            place(cell, pin_gate_via, gate_x, y0 + 2.6)

        # The iref pin sits above the drain comb, clear of the gate stack.
        if drain == "iref":
            rect(cell, ly, "Metal3", tap_x - 0.35, y0 + 3.0, tap_x + 0.35, y0 + 4.0)

    # vddf to the always-on switch gates
    always_on_y = BIAS_SWITCH_Y + BIAS_SWITCH_PITCH * 4
    vwire(cell, ly, "Metal4", vddf_drop_x, always_on_y + 2.2, BIAS_PMOS_Y + 29.55, 0.8)
    place(cell, landing_via, vddf_drop_x, BIAS_PMOS_Y + 29.25)

    # vbn and vcas diodes beside the switch column's tie
    diode_via = via(ly, "GatPoly", "Metal1", 1, 1)
    diodes = [("vbn", "2u", "1u", 2.0, 1.0, 56.0), ("vcas", "1u", "2u", 1.0, 2.0, 50.5)]
    bridge = {}
    for net, width, length, height, gate_length, y in diodes:
        x = 140.5
        place(cell, device(ly, "nmos", w=width, l=length, ng="1"), x, y)
        drain_x = x + 0.34 + gate_length + 0.11
        rect(cell, ly, "Metal1", x, y - 0.9, x + 0.3, y + 0.3)
        rect(cell, ly, "Metal1", 137.68, y - 0.9, x + 0.8, y - 0.5)
        rect(cell, ly, "GatPoly", x + 0.34, y + height + 0.1, x + 0.34 + gate_length, y + height + 0.75)
        place(cell, diode_via, x + 0.34 + gate_length / 2, y + height + 0.5)
        rect(cell, ly, "Metal1", drain_x, y + height - 0.3, drain_x + 0.16, y + height + 1.0)
        bridge[net] = (x + 0.24 + gate_length / 2, y + height + 0.42, y + height + 1.0)

    left, y1, y2 = bridge["vbn"]
    rect(cell, ly, "Metal1", left, y1, 144.95, y2)
    place(cell, stack_via, 144.6, 58.7)
    vwire(cell, ly, "Metal3", 150.0, 57.7, BIAS_PMOS_Y + BIAS_DRAIN_TRACKS["vbn"] + 0.15, 0.8)

    left, y1, y2 = bridge["vcas"]
    vcas_x = 144.2
    rect(cell, ly, "Metal1", left, y1, vcas_x + 0.35, y2)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), vcas_x, (y1 + y2) / 2)
    vwire(cell, ly, "Metal4", vcas_x, (y1 + y2) / 2 - 0.35, BIAS_PMOS_Y + BIAS_DRAIN_TRACKS["vcas"] + 0.15, 0.7)

    # PMOS mirror row
    pmos = device(ly, "pmos", w="24u", l="3u", ng="1")
    py = BIAS_PMOS_Y
    row_right = BIAS_PMOS_X + BIAS_PMOS_PITCH * (len(BIAS_PMOS_ROW) - 1) + 3.68
    rect(cell, ly, "NWell", BIAS_PMOS_X - 1.5, py - 5.2, row_right + 1.5, py + 28.6)
    well_tap = device(ly, "ntap1", w=f"{row_right - BIAS_PMOS_X:.2f}u", l="1u")
    place(cell, well_tap, BIAS_PMOS_X, py - 4.6)
    place(cell, well_tap, BIAS_PMOS_X, py + 27.0)
    rect(cell, ly, "Metal1", BIAS_PMOS_X - 0.5, py + 26.9, row_right + 0.7, py + 28.1)

    drain_track = {net: py + offset for net, offset in BIAS_DRAIN_TRACKS.items()}
    gate_track = {"pbase": py + 25.3, "pcode": py + 26.0}
    drain_ends = {"pbase": [135.0], "rep": [REP_HUB_X], "vbn": [150.0, VBN_CAP_TAP_X], "pcode": [136.0],
                  "vcas": [0.75, vcas_x]}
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
        gate_y = gate_track[BIAS_PMOS_GATES[kind]]
        rect(cell, ly, "Metal1", x + 1.69, py + 24.52, x + 1.99, gate_y + 0.15)
        place(cell, drain_via, x + 1.84, gate_y)
        gate_ends[BIAS_PMOS_GATES[kind]].append(x + 1.84)
        drain_y = drain_track[BIAS_PMOS_DRAINS[kind]]
        rect(cell, ly, "Metal1", x + 3.38, drain_y - 0.15, x + 3.68, py + 0.5)
        place(cell, drain_via, x + 3.53, drain_y)
        drain_ends[BIAS_PMOS_DRAINS[kind]].append(x + 3.53)

    for tracks, ends in ((drain_track, drain_ends), (gate_track, gate_ends)):
        for net, y in tracks.items():
            hwire(cell, ly, "Metal2", min(ends[net]) - 0.145, max(ends[net]) + 0.145, y, 0.3)
            place(cell, track_via, ends[net][0], y)
    place(cell, via(ly, "Metal2", "Metal4"), vcas_x, drain_track["vcas"])
    rect(cell, ly, "Metal3", vcas_x - 0.2, drain_track["vcas"] - 0.2, vcas_x + 0.2, drain_track["vcas"] + 0.2)

    # pbase and pcode down to the switch drains
    vwire(cell, ly, "Metal3", 135.0, always_on_y + 2.9, py + 25.45, 0.6)
    vwire(cell, ly, "Metal3", 136.0, BIAS_SWITCH_Y + 2.9, py + 26.15, 0.6)

    for index in range(0, len(BIAS_PMOS_ROW), 2):
        place(cell, stack_via, BIAS_PMOS_X + BIAS_PMOS_PITCH * index + 1.84, py + 27.5)

    # rep node: hub and the cap's top plate
    vwire(cell, ly, "Metal3", REP_HUB_X, 60.5, drain_track["rep"] + 0.15, 1.0)
    place(cell, device(ly, "cmim", w="50u", l="50u"), REP_CAP_X, REP_CAP_Y)
    rect(cell, ly, "TopMetal1", REP_HUB_X - 2.0, 56.0, REP_HUB_X + 2.0, 62.5)
    place(cell, via(ly, "Metal3", "TopMetal1", 2, 2), REP_HUB_X, 61.0)
    rect(cell, ly, "Metal5", 10.0, 1.0, 44.0, 7.5)
    plate_via = via(ly, "Metal3", "Metal5", 2, 2)
    for index in range(9):
        place(cell, plate_via, 12.0 + 4.0 * index, 2.5)

    # vbn cap above it, bottom plate on the rep cap's
    place(cell, device(ly, "cmim", w="36u", l="36u"), VBN_CAP_X, VBN_CAP_Y)
    rect(cell, ly, "Metal5", VBN_CAP_X + 4.0, REP_CAP_Y + 50.0, VBN_CAP_X + 32.0, VBN_CAP_Y)
    place(cell, via(ly, "Metal2", "TopMetal1"), VBN_CAP_TAP_X, drain_track["vbn"])
    for name in ("Metal3", "Metal4"):
        rect(cell, ly, name, VBN_CAP_TAP_X - 0.2, drain_track["vbn"] - 0.2, VBN_CAP_TAP_X + 0.2, drain_track["vbn"] + 0.2)
    rect(cell, ly, "TopMetal1", VBN_CAP_X + 35.0, drain_track["vbn"] - 0.82, VBN_CAP_TAP_X + 0.82,
         drain_track["vbn"] + 0.82)

    return cell


