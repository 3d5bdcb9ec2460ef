"""Bias region: the DAC array and its switches, the PMOS mirrors, the vcas feed, the power-down parts and the caps."""
from draw import device, hwire, pads, place, rect, via, vwire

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
# A base diode, B base to rep, V base to vbn, D trim diode, E trim to rep, . dummy
# (vddf). The even groups are mirrored about the single V unit in the centre.
# Sources sit on the vpwr rail above the row, the well on vddf.
BIAS_PMOS_ROW = ".ADBEDAVADEBDA."
BIAS_PMOS_X = 52.0
BIAS_PMOS_PITCH = 4.6
BIAS_PMOS_Y = 84.0
BIAS_PMOS_GATES = {"A": "pbase", "B": "pbase", "V": "pbase", "D": "pcode", "E": "pcode"}
BIAS_PMOS_DRAINS = {"A": "pbase", "B": "rep", "V": "vbn", "D": "pcode", "E": "rep"}
VPWR_RAIL = (26.9, 28.1)
TOP_TAP_Y = 29.2
VPWR_DROP_X = 126.0

# drain tracks under the PMOS row, offset from BIAS_PMOS_Y
BIAS_DRAIN_TRACKS = {"pbase": -0.9, "rep": -1.45, "vbn": -2.0, "pcode": -2.55, "vcas": -3.1}

# rep and vbn caps, bottom plates on gnd
REP_CAP_X, REP_CAP_Y = 1.6, 7.6
VBN_CAP_X, VBN_CAP_Y = 6.0, 64.0
VBN_CAP_TAP_X = 45.0
REP_HUB_X = 48.0

# power-down holds on rep and vbn, between the caps and the array, and the pd trunk
PDVBN_X = 44.3
PDREP_X = 51.0
PD_HOLD_Y = 73.0
PD_TRUNK_Y = 77.2
PD_RISE_X = 154.5

# cascode gate feed and power-down switch above the region's east end, where the bank
# leaves room: one well over the PMOS, the iref mirror on its own tie east of it
FEED_WELL = (96.5, 119.0, 128.5, 141.5)
FEED_NTAP_Y = 119.8
PDON_AT = (98.0, 123.0)
PCASD_AT = (111.0, 123.0)
PCAS_AT = (118.0, 123.0)
NCAS_AT = (133.0, 123.0)
FEED_PTAP_Y = 120.0
FEED_VPWR_Y = 125.5
FEED_DRAIN_Y = 131.0
PCAS_LINK_Y = 133.0
PD_FEED_Y = 135.7
IREF_RISE_X = 153.5
GND_RISE_X = 138.1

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
        "pd": ("Metal5", 139.6, PD_TRUNK_Y - 0.3, BIAS_WIDTH, PD_TRUNK_Y + 0.3),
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
    diodes = [("vbn", "2u", "1u", 2.0, 1.0, 56.0), ("vcas", "0.36u", "0.13u", 0.36, 0.13, 50.5)]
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
    vwire(cell, ly, "Metal4", vcas_x, (y1 + y2) / 2 - 0.35, FEED_DRAIN_Y + 0.35, 0.7)

    # PMOS mirror row
    pmos = device(ly, "pmos", w="24u", l="3u", ng="1")
    py = BIAS_PMOS_Y
    row_right = BIAS_PMOS_X + BIAS_PMOS_PITCH * (len(BIAS_PMOS_ROW) - 1) + 3.68
    rect(cell, ly, "NWell", BIAS_PMOS_X - 1.5, py - 5.2, row_right + 1.5, py + TOP_TAP_Y + 1.5)
    well_tap = device(ly, "ntap1", w=f"{row_right - BIAS_PMOS_X:.2f}u", l="1u")
    place(cell, well_tap, BIAS_PMOS_X, py - 4.6)
    place(cell, well_tap, BIAS_PMOS_X, py + TOP_TAP_Y)
    rect(cell, ly, "Metal1", BIAS_PMOS_X - 0.5, py + VPWR_RAIL[0], VPWR_DROP_X + 0.5, py + VPWR_RAIL[1])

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
        # Dummies stay on vddf, so they reach the vddf bus on Metal3 past the vpwr rail.
        if kind == ".":
            rect(cell, ly, "Metal1", x, py + 23.5, x + 3.68, py + 24.9)
            rect(cell, ly, "Metal1", x, py - 3.9, x + 3.68, py + 0.5)
            place(cell, stack_via, x + 2.9, py + 24.2)
            rect(cell, ly, "Metal3", x + 2.5, py + 23.8, x + 3.3, py + 27.5)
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
        place(cell, stack_via, BIAS_PMOS_X + BIAS_PMOS_PITCH * index + 1.84, py + TOP_TAP_Y + 0.5)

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

    draw_holds(cell, ly)
    draw_feed(cell, ly)
    return cell


def draw_holds(cell, ly):
    """rep and vbn pulled to gnd by pd, the pd trunk west to the channel and up the east edge."""
    hold = device(ly, "nmos", w="2u", l="0.13u", ng="1")
    gate_via = via(ly, "GatPoly", "Metal1")
    trunk_via = via(ly, "Metal1", "Metal4")
    drain_via = via(ly, "Metal1", "Metal2")
    top = PD_HOLD_Y + 2.0
    for x in (PDVBN_X, PDREP_X):
        place(cell, hold, x, PD_HOLD_Y)
        rect(cell, ly, "Metal1", x + 0.07, 70.3, x + 0.23, PD_HOLD_Y + 0.1)
        rect(cell, ly, "GatPoly", x + 0.34, top + 0.1, x + 0.47, top + 0.75)
        place(cell, gate_via, x + 0.405, top + 0.6)
        rect(cell, ly, "Metal1", x + 0.275, top + 0.5, x + 0.535, PD_TRUNK_Y)
        place(cell, trunk_via, x + 0.405, PD_TRUNK_Y)
        pads(cell, ly, ["Metal2", "Metal3"], x + 0.405, PD_TRUNK_Y, 0.3, 0.6)
        place(cell, drain_via, x + 0.66, PD_HOLD_Y + 1.0)

    # sources on the array's bottom tie rail
    rect(cell, ly, "Metal1", PDVBN_X + 0.07, 70.3, 56.0, 70.62)

    # vbn up to its drain track on Metal3, across the vcas track
    vbn_y = BIAS_PMOS_Y + BIAS_DRAIN_TRACKS["vbn"]
    hwire(cell, ly, "Metal2", PDVBN_X + 0.5, 46.2, PD_HOLD_Y + 1.0, 0.3)
    place(cell, via(ly, "Metal2", "Metal3"), 46.0, PD_HOLD_Y + 1.0)
    vwire(cell, ly, "Metal3", 46.0, PD_HOLD_Y + 0.8, vbn_y + 0.2, 0.4)
    place(cell, via(ly, "Metal2", "Metal3"), 46.0, vbn_y)

    # rep across to the hub
    hwire(cell, ly, "Metal2", REP_HUB_X - 0.2, PDREP_X + 0.8, PD_HOLD_Y + 1.0, 0.3)
    place(cell, via(ly, "Metal2", "Metal3"), REP_HUB_X, PD_HOLD_Y + 1.0)

    # pd trunk: Metal4 from the channel, Metal5 past the east column's Metal4 lines
    hwire(cell, ly, "Metal4", 0.0, 140.4, PD_TRUNK_Y, 0.6)
    place(cell, via(ly, "Metal4", "Metal5"), 140.0, PD_TRUNK_Y)
    vwire(cell, ly, "Metal5", PD_RISE_X, PD_TRUNK_Y - 0.3, PD_FEED_Y + 0.3, 0.6)


def draw_feed(cell, ly):
    """vcas feed (xncas, xpcasd, xpcas) and the power-down switch xpdon with their wells and ties."""
    x1, y1, x2, y2 = FEED_WELL
    rect(cell, ly, "NWell", x1, y1, x2, y2)
    place(cell, device(ly, "ntap1", w=f"{x2 - x1 - 2.0:.2f}u", l="1u"), x1 + 1.0, FEED_NTAP_Y)
    stack_via = via(ly, "Metal1", "Metal3", 2, 2)
    for index in range(6):
        place(cell, stack_via, x1 + 3.5 + 4.0 * index, FEED_NTAP_Y + 0.5)
    rect(cell, ly, "Metal3", x1 + 1.0, BIAS_HEIGHT, x2 - 1.0, FEED_NTAP_Y + 1.0)

    strip_via = via(ly, "Metal1", "Metal2", 1, 2)

    # xpdon: sources down to the well tap, drains onto the vpwr bar, gate bar on top
    pitch = 0.58
    x0, y0 = PDON_AT
    place(cell, device(ly, "pmos", w="192u", l="0.2u", ng="16"), x0, y0)
    for strip in range(17):
        sx = x0 + 0.15 + pitch * strip
        if strip % 2 == 0:
            rect(cell, ly, "Metal1", sx - 0.08, FEED_NTAP_Y + 0.5, sx + 0.08, y0 + 0.1)
        else:
            place(cell, strip_via, sx, FEED_VPWR_Y)
    left, right = x0 + 0.34, x0 + 0.34 + pitch * 15 + 0.2
    rect(cell, ly, "GatPoly", left, y0 + 12.07, right, y0 + 12.84)
    for finger in range(16):
        place(cell, via(ly, "GatPoly", "Metal1", 1, 2), x0 + 0.44 + pitch * finger, y0 + 12.52)
    rect(cell, ly, "Metal1", left, y0 + 12.22, right, PD_FEED_Y + 0.5)
    place(cell, via(ly, "Metal1", "Metal5", 2, 2), right - 0.6, PD_FEED_Y)
    hwire(cell, ly, "Metal5", right - 1.0, PD_RISE_X + 0.3, PD_FEED_Y, 0.6)

    # xpcasd and xpcas side by side: sources on the vpwr bar, drains on their own bars
    pitch = 0.68
    pair = device(ly, "pmos", w="128u", l="0.3u", ng="8")
    for x0, y0 in (PCASD_AT, PCAS_AT):
        place(cell, pair, x0, y0)
        for strip in range(9):
            sx = x0 + 0.15 + pitch * strip
            place(cell, strip_via, sx, FEED_VPWR_Y if strip % 2 == 0 else FEED_DRAIN_Y)
        hwire(cell, ly, "Metal2", x0 + 0.15 + pitch - 0.15, x0 + 0.15 + pitch * 7 + 0.15, FEED_DRAIN_Y, 0.6)
    x0, y0 = PCASD_AT
    left, right = x0 + 0.34, PCAS_AT[0] + 0.34 + pitch * 7 + 0.3
    rect(cell, ly, "GatPoly", left, y0 + 16.07, right, y0 + 16.84)
    for start in (PCASD_AT[0], PCAS_AT[0]):
        for finger in range(8):
            place(cell, via(ly, "GatPoly", "Metal1", 1, 2), start + 0.49 + pitch * finger, y0 + 16.52)
    rect(cell, ly, "Metal1", left, y0 + 16.22, right, y0 + 17.2)

    # vpwr bar down to the mirror row's rail
    hwire(cell, ly, "Metal2", PDON_AT[0], VPWR_DROP_X + 0.3, FEED_VPWR_Y, 1.0)
    rail_y = BIAS_PMOS_Y + sum(VPWR_RAIL) / 2
    vwire(cell, ly, "Metal2", VPWR_DROP_X, rail_y, FEED_VPWR_Y, 0.6)
    place(cell, via(ly, "Metal1", "Metal2", 2, 2), VPWR_DROP_X, rail_y)

    # pcas: the diode's drains up to the gate strap, across to xncas on Metal3
    pcas_x = PCASD_AT[0] + 0.15 + pitch
    vwire(cell, ly, "Metal2", pcas_x, FEED_DRAIN_Y, PCASD_AT[1] + 16.7, 0.3)
    place(cell, via(ly, "Metal1", "Metal2"), pcas_x, PCASD_AT[1] + 16.7)
    place(cell, via(ly, "Metal2", "Metal3"), pcas_x, PCAS_LINK_Y)

    # vcas: xpcas's drain bar east to the vcas drop
    vcas_x = PCAS_AT[0] + 0.15 + pitch * 7
    place(cell, via(ly, "Metal2", "Metal4"), vcas_x, FEED_DRAIN_Y)
    pads(cell, ly, ["Metal3"], vcas_x, FEED_DRAIN_Y, 0.6, 0.6)
    hwire(cell, ly, "Metal4", vcas_x - 0.2, 144.55, FEED_DRAIN_Y, 0.7)

    # xncas on its own tie, gnd brought up from the switch column's tie strip
    x0, y0 = NCAS_AT
    pitch = 4.38
    place(cell, device(ly, "nmos", w="16u", l="4u", ng="4"), x0, y0)
    place(cell, device(ly, "ptap1", w="19u", l="1u"), x0 - 0.5, FEED_PTAP_Y)
    drains = []
    for strip in range(5):
        sx = x0 + 0.15 + pitch * strip
        if strip % 2 == 0:
            rect(cell, ly, "Metal1", sx - 0.08, FEED_PTAP_Y + 0.5, sx + 0.08, y0 + 0.1)
        else:
            place(cell, via(ly, "Metal1", "Metal2", 1, 3), sx, y0 + 2.0)
            drains.append(sx)
    hwire(cell, ly, "Metal2", drains[0] - 0.15, drains[-1] + 0.15, y0 + 2.0, 0.3)
    place(cell, via(ly, "Metal2", "Metal3"), drains[0], y0 + 2.0)
    vwire(cell, ly, "Metal3", drains[0], y0 + 1.8, PCAS_LINK_Y + 0.2, 0.4)
    hwire(cell, ly, "Metal3", pcas_x - 0.2, drains[0] + 0.2, PCAS_LINK_Y, 0.4)
    place(cell, via(ly, "Metal1", "Metal5", 2, 2), GND_RISE_X, FEED_PTAP_Y + 0.5)
    vwire(cell, ly, "Metal5", GND_RISE_X, 58.5, FEED_PTAP_Y + 1.0, 1.0)
    place(cell, via(ly, "Metal1", "Metal5", 1, 2), GND_RISE_X, 59.2)
    pads(cell, ly, ["Metal2", "Metal3", "Metal4"], GND_RISE_X, 59.2, 0.6, 0.8)

    # xncas gates on iref, brought up the east edge from the iref pin
    rect(cell, ly, "GatPoly", x0 + 0.34, y0 + 4.1, x0 + 0.34 + pitch * 3 + 4.0, y0 + 5.0)
    for finger in range(4):
        place(cell, via(ly, "GatPoly", "Metal1", 2, 1), x0 + 2.34 + pitch * finger, y0 + 4.55)
    rect(cell, ly, "Metal1", x0 + 0.34, y0 + 4.3, IREF_RISE_X + 0.35, y0 + 5.2)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), IREF_RISE_X, y0 + 4.75)
    iref_y = (bias_pins()["iref"][2] + bias_pins()["iref"][4]) / 2
    place(cell, via(ly, "Metal3", "Metal4", 2, 2), IREF_RISE_X, iref_y)
    vwire(cell, ly, "Metal4", IREF_RISE_X, iref_y - 0.3, y0 + 5.0, 0.6)
