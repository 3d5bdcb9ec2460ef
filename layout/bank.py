"""Cap bank region: seven switched MIM units on a TopMetal1 tank bus, the fixed plate at the east end."""
from draw import device, nofill, pads, place, rect, via

BANK_PITCH = 29.2
BANK_FIRST_X = 14.8
BANK_ORDER = [2, 1, 2, 0, 2, 1, 2]
BANK_WIDTH = 255.0
BANK_HEIGHT = 67.0

# Unit plate on the tank, switch above it, gate plate on top; x about the column centre
UNIT_CAP = 12.25
UNIT_CAP_Y = 3.6
SWITCH_X = -5.95
SWITCH_Y = 17.3
SWITCH_FINGERS = 24
SWITCH_FINGER_WIDTH = 11.0
NTAP_Y = SWITCH_Y + 13.44
GATE_X = SWITCH_X + 12.6
GATE_CAP = 27.0
GATE_CAP_Y = 33.5
TAB_VIA_X = -7.6

# Gate lines under the gate plates, one per weight, and their risers to the north edge
LINE_Y = {0: GATE_CAP_Y + 2.0, 1: GATE_CAP_Y + 3.4, 2: GATE_CAP_Y + 4.8}
LINE_WIDTH = 0.8
CENTRE_X = BANK_FIRST_X + BANK_PITCH * 3
PIN_X = {"t0": CENTRE_X - 8.0, "t1": CENTRE_X - 4.0, "t2": CENTRE_X}

# Tank bus, its stub to the south edge at the centre column, and the vdd rail on top
TANK_BUS_Y = (2.0, 15.4)
TANK_STUB_X = (CENTRE_X - 4.0, CENTRE_X + 4.0)
VDD_RAIL_Y = (GATE_CAP_Y + GATE_CAP - 0.6, BANK_HEIGHT - 0.5)
VDD_TM1_Y = (GATE_CAP_Y + GATE_CAP + 1.5, BANK_HEIGHT)

# The fixed plate sets the tank's centre and is retuned after extraction. It grows east
# and north from a fixed corner, with room for 6 um more, and a Metal5 strip joins its
# bottom plate to the last gate plate's, which puts it on vdd. It stands 0.2 um clear of
# that plate, because at 36.66 um the kit's top plate comes within 0.06 um of the MIM
# edge, and abutting bottom plates left the two top plates 1.53 um apart (TM1.b).
FIXED_PLATE = 36.66
FIXED_GAP = 0.2
FIXED_X = BANK_FIRST_X + BANK_PITCH * 6 + GATE_CAP / 2 + 1.2 + FIXED_GAP
FIXED_Y = UNIT_CAP_Y
TANK_PIN_X = (FIXED_X + 2.0, FIXED_X + 10.0)


def draw_bank_unit(ly):
    unit = ly.create_cell("bank_unit")
    x0, y0 = SWITCH_X, SWITCH_Y
    top_strip = y0 + 0.07 + 0.51 * SWITCH_FINGERS

    # tank plate and bottom-node tab
    place(unit, device(ly, "cmim", w=f"{UNIT_CAP}u", l=f"{UNIT_CAP}u"), -UNIT_CAP / 2, UNIT_CAP_Y)
    tab_y = UNIT_CAP_Y + UNIT_CAP + 0.2
    rect(unit, ly, "Metal5", TAB_VIA_X - 0.35, tab_y - 0.4, -UNIT_CAP / 2, tab_y + 0.4)
    place(unit, via(ly, "Metal1", "Metal5", 1, 2), TAB_VIA_X, tab_y)
    pads(unit, ly, ["Metal2", "Metal3", "Metal4"], TAB_VIA_X, tab_y, 0.4, 0.7)

    # switch, fingers along x
    place(unit, device(ly, "pmos", w=f"{SWITCH_FINGERS * SWITCH_FINGER_WIDTH:g}u", l="0.13u",
                       ng=str(SWITCH_FINGERS)), x0 + SWITCH_FINGER_WIDTH, y0, rotation=90)

    # drains comb west to the tab, sources comb east to the tie
    for strip in range(SWITCH_FINGERS + 1):
        y = y0 + 0.07 + 0.51 * strip
        if strip % 2:
            rect(unit, ly, "Metal1", x0 - 0.5, y, x0, y + 0.16)
        else:
            rect(unit, ly, "Metal1", x0 + 11, y, x0 + 11.5, y + 0.16)
    rect(unit, ly, "Metal1", x0 - 0.9, tab_y - 0.35, x0 - 0.5, top_strip - 0.35)
    rect(unit, ly, "Metal1", TAB_VIA_X - 0.1, tab_y - 0.35, x0 - 0.5, tab_y + 0.35)
    rect(unit, ly, "Metal1", x0 + 11.5, y0 + 0.07, x0 + 11.9, NTAP_Y + 0.97)

    # gate bar with a contact at every finger pair
    for finger in range(SWITCH_FINGERS):
        y = y0 + 0.34 + 0.51 * finger
        rect(unit, ly, "GatPoly", x0 + 11, y, x0 + 12.8, y + 0.13)
    gate_top = y0 + 0.34 + 0.51 * (SWITCH_FINGERS - 1) + 0.13
    rect(unit, ly, "GatPoly", x0 + 12.4, y0 + 0.34, x0 + 12.8, gate_top)
    for pair in range(SWITCH_FINGERS // 2):
        place(unit, via(ly, "GatPoly", "Metal1"), GATE_X, y0 + 0.66 + 1.02 * pair)
    rect(unit, ly, "Metal1", x0 + 12.45, y0 + 0.34, x0 + 12.75, gate_top + 0.66)
    place(unit, via(ly, "Metal1", "Metal3"), GATE_X, gate_top + 0.51)
    pads(unit, ly, ["Metal2"], GATE_X, gate_top + 0.51, 0.3, 0.6)

    # body tie joined to the source comb
    place(unit, device(ly, "ntap1", w="11u", l="1u"), x0, NTAP_Y)
    rect(unit, ly, "Metal1", x0 + 10.8, NTAP_Y + 0.03, x0 + 11.9, NTAP_Y + 0.97)

    # vdd from the tie up to the gate plate's bottom plate
    place(unit, via(ly, "Metal1", "Metal5", 2, 2), -1.0, NTAP_Y + 0.5)
    rect(unit, ly, "Metal5", -1.5, NTAP_Y + 0.1, -0.5, GATE_CAP_Y - 0.4)

    # gate plate, top plate reached from below through a Metal5 island
    place(unit, device(ly, "cmim", w=f"{GATE_CAP:g}u", l=f"{GATE_CAP:g}u"), -GATE_CAP / 2, GATE_CAP_Y)
    island_y = GATE_CAP_Y - 1.51
    place(unit, via(ly, "Metal3", "TopMetal1"), GATE_X, island_y)
    pads(unit, ly, ["Metal4"], GATE_X, island_y, 0.5, 0.62)
    rect(unit, ly, "TopMetal1", GATE_X - 0.82, island_y - 0.82, GATE_X + 0.82, GATE_CAP_Y + 0.8)
    rect(unit, ly, "Metal3", GATE_X - 0.25, gate_top + 0.25, GATE_X + 0.25, LINE_Y[2] + LINE_WIDTH)
    return unit


def draw_bank(ly):
    region = ly.create_cell("bank_region")
    unit = draw_bank_unit(ly)
    columns = [BANK_FIRST_X + BANK_PITCH * column for column in range(len(BANK_ORDER))]
    west_edge = columns[0] - GATE_CAP / 2 - 0.6
    east_edge = columns[-1] + GATE_CAP / 2 + 0.6

    # units mirrored about the tank stub, weights interleaved
    for column, (x, weight) in enumerate(zip(columns, BANK_ORDER)):
        west = column < 3  # rotation 180 with mirror flips x only
        place(region, unit, x, 0, rotation=180 if west else 0, mirror=west)
        gate_x = x - GATE_X if west else x + GATE_X
        place(region, via(ly, "Metal3", "Metal4"), gate_x, LINE_Y[weight] + LINE_WIDTH / 2)

    rect(region, ly, "NWell", columns[0] - 7.6, SWITCH_Y - 0.6, columns[-1] + 7.6, NTAP_Y + 1.45)

    # tank stub, bus and fixed plate
    # The bus runs past the outer plates, so every unit plate sees the same tank edges
    # and the stub at the centre adds little to the middle unit.
    rect(region, ly, "TopMetal1", TANK_STUB_X[0], 0.0, TANK_STUB_X[1], TANK_BUS_Y[0])
    rect(region, ly, "TopMetal1", columns[0] - 9.0, TANK_BUS_Y[0], FIXED_X + 12.0, TANK_BUS_Y[1])
    place(region, device(ly, "cmim", w=f"{FIXED_PLATE}u", l=f"{FIXED_PLATE}u"), FIXED_X, FIXED_Y)
    rect(region, ly, "Metal5", east_edge - 0.5, GATE_CAP_Y - 0.6, FIXED_X - 0.3, FIXED_Y + FIXED_PLATE + 0.6)
    rect(region, ly, "TopMetal1", TANK_PIN_X[0], FIXED_Y + 20.0, TANK_PIN_X[1], BANK_HEIGHT)

    # gate lines under the gate plates, risers to the north edge
    for weight, y in LINE_Y.items():
        rect(region, ly, "Metal4", west_edge + 0.6, y, east_edge - 0.6, y + LINE_WIDTH)
        x = PIN_X[f"t{weight}"]
        rect(region, ly, "Metal3", x - 1.0, y, x + 1.0, BANK_HEIGHT)
        place(region, via(ly, "Metal3", "Metal4", 4, 1), x, y + LINE_WIDTH / 2)

    # vdd rail over the gate plates' bottom plates
    rect(region, ly, "Metal5", west_edge, VDD_RAIL_Y[0], east_edge, VDD_RAIL_Y[1])
    rect(region, ly, "TopMetal1", west_edge, VDD_TM1_Y[0], east_edge, VDD_TM1_Y[1])
    x = west_edge + 0.5
    while x + 0.42 <= east_edge - 0.5:
        for row in range(4):
            y = VDD_TM1_Y[0] + 0.5 + 0.84 * row
            rect(region, ly, "TopVia1", x, y, x + 0.42, y + 0.42)
        x += 0.84

    nofill(region, ly, ["TopMetal1"], columns[0] - 9.0, 0.0, FIXED_X + 12.0, TANK_BUS_Y[1])
    nofill(region, ly, ["TopMetal1"], TANK_PIN_X[0], FIXED_Y + 20.0, TANK_PIN_X[1], BANK_HEIGHT)
    return region
