"""Input stage region: Cb, M1 and M2 drawn as stacks with their end dummies, the replica stack, R_iso and the cascode gate cap."""
from draw import (device, device_width, finger_x, nofill, pads, place, rect, strip_x, top_vias, um, via,
                  vwire)

AMP_WIDTH = 156.0
AMP_HEIGHT = 85.0

# Device row from ROW
ROW = 10.0
TIE_Y = 1.0

# Input stacks
# Each stack is a source strip, M1's gate, the cascode node, M2's gate and a drain strip,
# and the stacks mirror about their source and drain strips. The cascode node is bare
# diffusion. M2's fingers are 8 um over M1's 4 um, so the node steps up to M2's height
# 0.07 um past M1's gate, and M1's gates are joined in pairs and contacted in the
# pockets this leaves above the source strips.
# Each stack's node is its own island of diffusion, which LVS cannot match to the
# schematic's one cascode net, so every island gets a single contact near its top and a
# narrow Metal2 line joins them. It carries only the stacks' imbalance.
ARRAY_X = 48.0
STACKS = 32
M1_HEIGHT = 4.0
M2_HEIGHT = 8.0
STACK_PITCH = 0.94
STACK_END = 1.17

# Offsets from a source strip towards its drain strip
# The gates stand 0.30 um apart, so the diffusion reaches 0.23 um past M2's gate (Act.c)
# where it steps up.
M1_GATE = (0.19, 0.32)
M2_GATE = (0.62, 0.75)
STEP = 0.39

# End stacks, offsets from the outer source strip away from the drains
# Both dummy gates are on gnd and every diffusion of the end stack is on src, the
# middle one contacted, so no node of the stack floats.
DUMMY_M1_GATE = (0.19, 0.32)
DUMMY_MIDDLE = 0.51
DUMMY_M2_GATE = (0.70, 0.83)
DUMMY_OUTER = 1.02
ARRAY_WIDTH = 2 * STACK_END + STACKS * STACK_PITCH

# Under the row, relative to ROW
# The drains stop on the tank band beside the row, and the sources run on under it in
# Metal1 to the src band, whose TopMetal1 strap goes down to the south edge.
TANK_BAND = (-1.7, -0.5)
TANK_EAST = (-3.6, -0.5)
SRC_BAND = (-3.4, -2.2)
DUMMY_CONTACT = -4.0

# Over the row, relative to ROW
POCKET_POLY = (4.07, 4.92)
POCKET_CONTACT_ROWS = (4.30, 4.64)
POCKET_METAL = 4.25
CAS_CONTACT_Y = 7.4
RISER_NARROW = 0.34
RISER_NARROW_Y = (7.05, 7.95)
M2_POLY = (8.07, 8.60)
M2_CONTACT_ROW = 8.30
M2_PAD = (8.25, 8.85)
VCAS_STRAP = (8.45, 9.05)
GATE_STRAP = (9.4, 11.4)
TOP_VIA_ROWS = (9.63, 10.47)
GATE_TM1 = (9.21, 11.9)

# Replica, its own bands inside the row
REPLICA_DUMMIES = 2
REP_FINGERS = 2 + 2 * REPLICA_DUMMIES
REPC_FINGERS = 2 + 2 * REPLICA_DUMMIES
REP_X = ARRAY_X - 4.0 - device_width(REP_FINGERS)
REPC_X = REP_X - 3.0 - device_width(REPC_FINGERS)
REP_SOURCE_BAND = (0.3, 1.5)
REP_CAS_BAND = (2.2, 3.6)

# Cb plates stacked over the stacks, their top plates joined by a TopMetal1 link
CB_SIZE = 25.8
CB_X = ARRAY_X + ARRAY_WIDTH / 2 - CB_SIZE / 2
CB_Y = 30.0
CB_PITCH = 28.0
CB_PLATES = 2
CB_LINK_WIDTH = 15.0
RFIN_Y = (38.0, 48.0)
RFIN_STRAP_X = (CB_X - 4.0, CB_X)
GATE_DROP_X = (CB_X + 1.0, CB_X + CB_SIZE - 1.0)

# R_iso, four rppd segments stacked above the replica, both ends at the east
RISO_SEGMENTS = 4
RISO_LENGTH = 44.0
RISO_EAST = ARRAY_X - 0.8
RISO_Y = ROW + 11.6
RISO_PITCH = 2.0

# Replica source degeneration, between the replica and the stacks
RDEG_X = ARRAY_X - 2.7
RDEG_Y = ROW - 5.1

# Replica taps, cascode gate and the lines under the row to the east edge
REP_TAP_X = REPC_X + device_width(REPC_FINGERS) + 1.5
VCAS_WEST_X = REPC_X - 1.2
REP_LINE_Y = (5.0, 6.0)
VCAS_LINE_Y = (3.0, 4.0)
PD_LINE_Y = (6.6, 7.2)

# Tank riser east of the stacks
DRAIN_RISER_X = (104.1, 112.1)
TANK_TM1_X = ARRAY_X + ARRAY_WIDTH + 2.0

# Cascode gate cap east of the riser, its power-down hold beside the vcas drop
VCAS_EAST_X = DRAIN_RISER_X[1] + 3.0
VCAS_TAP_Y = ROW + 5.22
PDCAS_X = VCAS_EAST_X - 1.4
PDCAS_Y = 2.6
CCAS_X = VCAS_EAST_X + 3.0
CCAS_Y = 8.0
CCAS_SIZE = 36.0

# gnd stub to the core's bus
GND_PIN_X = (ARRAY_X + ARRAY_WIDTH + 2.0, ARRAY_X + ARRAY_WIDTH + 6.0)
TIE_X = (VCAS_WEST_X - 1.0, CCAS_X + CCAS_SIZE)


def array_right():
    return ARRAY_X + ARRAY_WIDTH


def source_x(pair):
    """Centre of the source strip shared by stacks 2 pair - 1 and 2 pair."""
    return ARRAY_X + STACK_END + 2 * STACK_PITCH * pair


def sources():
    return [source_x(pair) for pair in range(STACKS // 2 + 1)]


def drains():
    return [x + STACK_PITCH for x in sources()[:-1]]


def cascode_gaps():
    """The cascode node's diffusion between M1's and M2's gates, (x1, x2) for every stack."""
    gaps = []
    for x in drains():
        gaps.append((x - STACK_PITCH + M1_GATE[1], x - STACK_PITCH + M2_GATE[0]))
        gaps.append((x + STACK_PITCH - M2_GATE[0], x + STACK_PITCH - M1_GATE[1]))
    return gaps


def gate_strap_x():
    return sources()[0] - 0.3, sources()[-1] + 0.3


def cascode_contacts():
    """West edge of the cascode contact of every stack, 0.11 um clear of its M2 gate."""
    edges = []
    for x in drains():
        edges += [x - STACK_PITCH + M2_GATE[0] - 0.27, x + STACK_PITCH - M2_GATE[0] + 0.11]
    return edges


def pocket_x(pair):
    """Poly and Metal1 over the source strip: the end pockets hold one gate, the others two."""
    x = source_x(pair)
    west = x - M1_GATE[1] if pair > 0 else x - 0.01
    east = x + M1_GATE[1] if pair < STACKS // 2 else x + 0.01
    if pair == 0:
        return (west, east), [x + 0.08], (x - 0.03, x + 0.30)
    if pair == STACKS // 2:
        return (west, east), [x - 0.24], (x - 0.30, x + 0.03)
    return (west, east), [x - 0.25, x + 0.09], (x - 0.30, x + 0.30)


def nearest(values, x):
    return min(values, key=lambda value: abs(value - x))


def contacts(cell, ly, x1, y1, y2):
    """Contact squares from x1 up a strip, the first at y1 and the last ending at or below y2."""
    count = (um(y2) - um(y1) - 160) // 340 + 1
    pitch = (um(y2) - um(y1) - 160) // (count - 1) // 5 * 5
    for index in range(count):
        y = um(y1) + pitch * index
        rect(cell, ly, "Cont", x1, y / 1000, x1 + 0.16, (y + 160) / 1000)


def gate_bar(cell, ly, x0, first, last, height=4.0):
    """Poly bar over the upper endcaps of fingers first..last, two contacts per finger, Metal1 strap."""
    left = finger_x(x0, first) - 0.15
    right = finger_x(x0, last) + 0.15
    rect(cell, ly, "GatPoly", left, ROW + height + 0.07, right, ROW + height + 0.84)
    contact_pair = via(ly, "GatPoly", "Metal1", 1, 2)
    for j in range(first, last + 1):
        place(cell, contact_pair, finger_x(x0, j), ROW + height + 0.52)
    rect(cell, ly, "Metal1", left, ROW + height + 0.22, right, ROW + height + 2.22)
    return left, right


def dummy_gates(cell, ly, x0, fingers, count):
    """Each end's dummy fingers joined by poly below the row, tied to the outermost strip."""
    for group, outer in ((range(count), 0), (range(fingers - count, fingers), fingers)):
        xs = [finger_x(x0, j) for j in group]
        for x in xs:
            rect(cell, ly, "GatPoly", x - 0.065, ROW - 0.75, x + 0.065, ROW - 0.1)
        rect(cell, ly, "GatPoly", min(xs) - 0.065, ROW - 0.75, max(xs) + 0.065, ROW - 0.45)
        x = xs[0] if outer == 0 else xs[-1]
        place(cell, via(ly, "GatPoly", "Metal1", 1, 1), x, ROW - 0.6)
        strip = strip_x(x0, outer)
        rect(cell, ly, "Metal1", min(x, strip) - 0.13, ROW - 0.75, max(x, strip) + 0.13, ROW - 0.45)
        rect(cell, ly, "Metal1", strip - 0.08, ROW - 0.75, strip + 0.08, ROW + 0.1)


def strip_vias(cell, ly, x0, strips, centre):
    column = via(ly, "Metal1", "Metal2", 1, 3)
    for k in strips:
        place(cell, column, strip_x(x0, k), ROW + centre)


def end_dummy_strips(fingers, dummies=1):
    """Strips of a PCell whose end fingers are dummies: (outer net's strips, inner net's strips)."""
    outer = (list(range(dummies)) + list(range(dummies, fingers - dummies + 1, 2))
             + list(range(fingers - dummies + 1, fingers + 1)))
    inner = list(range(dummies + 1, fingers - dummies, 2))
    return outer, inner


def draw_stacks(cell, ly):
    """M1 and M2 as 32 stacks with a dummy stack at each end, the straps over them and the bands under them."""
    source_strips, drain_strips = sources(), drains()
    west, east = source_strips[0], source_strips[-1]
    strap_left, strap_right = gate_strap_x()
    src_low, tank_low = ROW + SRC_BAND[0], ROW + TANK_BAND[0]

    # Activ at M1's height across, at M2's beside every M2 gate
    rect(cell, ly, "Activ", ARRAY_X, ROW, array_right(), ROW + M1_HEIGHT)
    rect(cell, ly, "Activ", ARRAY_X, ROW, west - STEP, ROW + M2_HEIGHT)
    for x in drain_strips:
        rect(cell, ly, "Activ", x - STACK_PITCH + STEP, ROW, x + STACK_PITCH - STEP, ROW + M2_HEIGHT)
    rect(cell, ly, "Activ", east + STEP, ROW, array_right(), ROW + M2_HEIGHT)

    # Source strips, down through the tank band to the src band
    for x in source_strips:
        contacts(cell, ly, x - 0.08, ROW + 0.07, ROW + M1_HEIGHT - 0.07)
        rect(cell, ly, "Metal1", x - 0.08, ROW - 0.2, x + 0.08, ROW + M1_HEIGHT - 0.02)
        rect(cell, ly, "Metal1", x - 0.18, src_low, x + 0.18, ROW - 0.2)

    # Drain strips, down onto the tank band
    column = via(ly, "Metal1", "Metal2", 1, 2)
    for x in drain_strips:
        contacts(cell, ly, x - 0.08, ROW + 0.07, ROW + M2_HEIGHT - 0.07)
        rect(cell, ly, "Metal1", x - 0.08, ROW - 0.2, x + 0.08, ROW + M2_HEIGHT - 0.02)
        rect(cell, ly, "Metal1", x - 0.18, tank_low, x + 0.18, ROW - 0.2)
        place(cell, column, x, ROW + sum(TANK_BAND) / 2)

    # M1's gates, joined in pairs over the source strips and contacted there
    for pair, x in enumerate(source_strips):
        for side in (-1, 1):
            if (pair, side) in ((0, -1), (STACKS // 2, 1)):
                continue
            x1, x2 = sorted((x + side * M1_GATE[0], x + side * M1_GATE[1]))
            rect(cell, ly, "GatPoly", x1, ROW - 0.18, x2, ROW + POCKET_POLY[0])
        (poly_west, poly_east), columns, (metal_west, metal_east) = pocket_x(pair)
        rect(cell, ly, "GatPoly", poly_west, ROW + POCKET_POLY[0], poly_east, ROW + POCKET_POLY[1])
        for column_x in columns:
            for row_y in POCKET_CONTACT_ROWS:
                rect(cell, ly, "Cont", column_x, ROW + row_y, column_x + 0.16, ROW + row_y + 0.16)
        narrow = (max(metal_west, x - RISER_NARROW / 2), min(metal_east, x + RISER_NARROW / 2))
        rect(cell, ly, "Metal1", metal_west, ROW + POCKET_METAL, metal_east, ROW + RISER_NARROW_Y[0])
        rect(cell, ly, "Metal1", narrow[0], ROW + RISER_NARROW_Y[0], narrow[1], ROW + RISER_NARROW_Y[1])
        rect(cell, ly, "Metal1", metal_west, ROW + RISER_NARROW_Y[1], metal_east, ROW + GATE_STRAP[0] + 0.1)

    # Cascode node: one contact an island, the diffusion widened round it, and the Metal2 line
    contact_y = ROW + CAS_CONTACT_Y
    for x1 in cascode_contacts():
        widening = (x1 - 0.07, x1 + 0.13) if x1 < nearest(drain_strips, x1) else (x1 + 0.03, x1 + 0.23)
        rect(cell, ly, "Activ", widening[0], contact_y - 0.07, widening[1], contact_y + 0.23)
        rect(cell, ly, "Cont", x1, contact_y, x1 + 0.16, contact_y + 0.16)
        pad = (x1, x1 + 0.23) if x1 < nearest(drain_strips, x1) else (x1 - 0.07, x1 + 0.16)
        rect(cell, ly, "Metal1", pad[0], contact_y - 0.1, pad[1], contact_y + 0.3)
        rect(cell, ly, "Via1", pad[0] + 0.02, contact_y - 0.015, pad[1] - 0.02, contact_y + 0.175)
    rect(cell, ly, "Metal2", cascode_contacts()[0], contact_y - 0.065, cascode_contacts()[-1] + 0.16,
         contact_y + 0.225)

    # M2's gates, joined in pairs over the drain strips, onto the vcas strap
    vcas_via = via(ly, "Metal1", "Metal2")
    for x in drain_strips:
        for side in (-1, 1):
            x1, x2 = sorted((x + side * (STACK_PITCH - M2_GATE[0]), x + side * (STACK_PITCH - M2_GATE[1])))
            rect(cell, ly, "GatPoly", x1, ROW - 0.18, x2, ROW + M2_POLY[0])
        rect(cell, ly, "GatPoly", x - 0.32, ROW + M2_POLY[0], x + 0.32, ROW + M2_POLY[1])
        for column_x in (x - 0.25, x + 0.09):
            rect(cell, ly, "Cont", column_x, ROW + M2_CONTACT_ROW, column_x + 0.16, ROW + M2_CONTACT_ROW + 0.16)
        rect(cell, ly, "Metal1", x - 0.30, ROW + M2_PAD[0], x + 0.30, ROW + M2_PAD[1])
        place(cell, vcas_via, x, ROW + 8.68)
    rect(cell, ly, "Metal2", drain_strips[0] - 0.35, ROW + VCAS_STRAP[0], VCAS_EAST_X + 0.35, ROW + VCAS_STRAP[1])

    # End stacks: gates run down past the bands to a contact, Metal1 on to the tie
    for x, side in ((west, -1), (east, 1)):
        def at(offset):
            return x + side * offset
        m1_gate = sorted((at(DUMMY_M1_GATE[0]), at(DUMMY_M1_GATE[1])))
        m2_gate = sorted((at(DUMMY_M2_GATE[0]), at(DUMMY_M2_GATE[1])))
        bottom = ROW + DUMMY_CONTACT - 0.15
        rect(cell, ly, "GatPoly", m1_gate[0], bottom, m1_gate[1], ROW + M1_HEIGHT + 0.18)
        rect(cell, ly, "GatPoly", m2_gate[0], bottom, m2_gate[1], ROW + M2_HEIGHT + 0.18)
        rect(cell, ly, "GatPoly", min(m1_gate + m2_gate), bottom, max(m1_gate + m2_gate), bottom + 0.3)
        place(cell, via(ly, "GatPoly", "Metal1"), at(DUMMY_MIDDLE), ROW + DUMMY_CONTACT)
        rect(cell, ly, "Metal1", at(DUMMY_MIDDLE) - 0.13, TIE_Y + 0.9, at(DUMMY_MIDDLE) + 0.13,
             ROW + DUMMY_CONTACT + 0.1)

        # middle contacts stay under M1's height, clear of the step beside the M1 dummy
        contacts(cell, ly, at(DUMMY_MIDDLE) - 0.08, ROW + 0.07, ROW + M1_HEIGHT - 0.14)
        rect(cell, ly, "Metal1", at(DUMMY_MIDDLE) - 0.08, src_low, at(DUMMY_MIDDLE) + 0.08, ROW + M1_HEIGHT - 0.09)
        contacts(cell, ly, at(DUMMY_OUTER) - 0.08, ROW + 0.07, ROW + M2_HEIGHT - 0.07)
        rect(cell, ly, "Metal1", at(DUMMY_OUTER) - 0.08, src_low, at(DUMMY_OUTER) + 0.08, ROW + M2_HEIGHT - 0.02)

    # M1's gate strap, stacked to TopMetal1 along its length
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, strap_left, ROW + GATE_STRAP[0], strap_right, ROW + GATE_STRAP[1])
    columns = int((strap_right - strap_left - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal5", columns, 2), (strap_left + strap_right) / 2, ROW + sum(GATE_STRAP) / 2)
    top_vias(cell, ly, strap_left + 0.1, strap_right - 0.1, [ROW + y for y in TOP_VIA_ROWS])
    rect(cell, ly, "TopMetal1", strap_left - 0.4, ROW + GATE_TM1[0], strap_right + 0.4, ROW + GATE_TM1[1])

    # Tank band, east to the riser
    band_west = drain_strips[0] - 0.4
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, band_west, tank_low, array_right() + 0.5, ROW + TANK_BAND[1])
        rect(cell, ly, name, array_right() + 0.5, ROW + TANK_EAST[0], DRAIN_RISER_X[1], ROW + TANK_EAST[1])
    columns = int((array_right() - band_west - 0.1) / 0.41)
    place(cell, via(ly, "Metal2", "Metal5", columns, 2), (band_west + array_right()) / 2, ROW + sum(TANK_BAND) / 2)
    columns = int((DRAIN_RISER_X[1] - array_right() - 1.1) / 0.41)
    east_centre = (array_right() + 0.5 + DRAIN_RISER_X[1]) / 2
    for y in (-3.0, -1.6):
        place(cell, via(ly, "Metal2", "Metal5", columns, 2), east_centre, ROW + y)
    rect(cell, ly, "TopMetal1", TANK_TM1_X, ROW + TANK_EAST[0], DRAIN_RISER_X[1], ROW + TANK_EAST[1])
    top_vias(cell, ly, TANK_TM1_X + 0.5, DRAIN_RISER_X[1] - 0.5, [ROW - 3.15, ROW - 2.31])
    rect(cell, ly, "TopMetal1", DRAIN_RISER_X[0], ROW + TANK_EAST[0], DRAIN_RISER_X[1], AMP_HEIGHT)

    # src band, TopMetal1 down to the south edge
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, ARRAY_X, src_low, array_right(), ROW + SRC_BAND[1])
    columns = int((ARRAY_WIDTH - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal5", columns, 2), ARRAY_X + ARRAY_WIDTH / 2, ROW + sum(SRC_BAND) / 2)
    top_vias(cell, ly, ARRAY_X + 0.5, array_right() - 0.5, [ROW + SRC_BAND[1] - 0.84])
    rect(cell, ly, "TopMetal1", ARRAY_X, 0.0, array_right(), ROW + SRC_BAND[1])


def draw_amp(ly):
    cell = ly.create_cell("amp_region")
    rep_band_centre = sum(REP_SOURCE_BAND) / 2
    rep_cas_centre = sum(REP_CAS_BAND) / 2
    rep_strap_centre = ROW + 5.22
    repc_strap_centre = ROW + 9.22
    strap_left, strap_right = gate_strap_x()

    # Cb plates and RFIN
    cap = device(ly, "cmim", w=f"{CB_SIZE}u", l=f"{CB_SIZE}u")
    for i in range(CB_PLATES):
        place(cell, cap, CB_X, CB_Y + CB_PITCH * i)
    cb_top = CB_Y + CB_PITCH * (CB_PLATES - 1) + CB_SIZE
    link_x = (CB_X + (CB_SIZE - CB_LINK_WIDTH) / 2, CB_X + (CB_SIZE + CB_LINK_WIDTH) / 2)
    for i in range(CB_PLATES - 1):
        y = CB_Y + CB_PITCH * i + CB_SIZE
        rect(cell, ly, "TopMetal1", link_x[0], y - 1.0, link_x[1], y + CB_PITCH - CB_SIZE + 1.0)
    rect(cell, ly, "Metal5", 0.0, RFIN_Y[0], RFIN_STRAP_X[1], RFIN_Y[1])
    rect(cell, ly, "Metal5", RFIN_STRAP_X[0], RFIN_Y[0], RFIN_STRAP_X[1], cb_top - 10.0)

    # M1 and M2 stacks with their straps and bands
    draw_stacks(cell, ly)

    # Gate drop from the lower Cb top plate to the strap
    rect(cell, ly, "TopMetal1", GATE_DROP_X[0], ROW + GATE_TM1[0], GATE_DROP_X[1], CB_Y + 1.0)

    # Replica slice of M1 beside it, two dummy fingers at each end
    # The schematic has no replica dummies, so their gates go to their own diffusion
    # (srep here, drep in the cascode slice), and LVS drops them as shorted devices.
    replica = device(ly, "nmos", w=f"{4 * REP_FINGERS}u", l="0.13u", ng=str(REP_FINGERS))
    place(cell, replica, REP_X, ROW)
    outer, inner = end_dummy_strips(REP_FINGERS, REPLICA_DUMMIES)
    strip_vias(cell, ly, REP_X, outer, rep_band_centre)
    strip_vias(cell, ly, REP_X, inner, rep_cas_centre)
    dummy_gates(cell, ly, REP_X, REP_FINGERS, REPLICA_DUMMIES)
    rect(cell, ly, "Metal2", REP_X, ROW + REP_SOURCE_BAND[0], RDEG_X + 0.7, ROW + REP_SOURCE_BAND[1])

    # Replica slice of M2 west of it, in M2's 8 um fingers
    cascode_replica = device(ly, "nmos", w=f"{8 * REPC_FINGERS}u", l="0.13u", ng=str(REPC_FINGERS))
    place(cell, cascode_replica, REPC_X, ROW)
    cascode_outer, cascode_inner = end_dummy_strips(REPC_FINGERS, REPLICA_DUMMIES)
    strip_vias(cell, ly, REPC_X, cascode_outer, rep_cas_centre)
    strip_vias(cell, ly, REPC_X, cascode_inner, rep_band_centre)
    dummy_gates(cell, ly, REPC_X, REPC_FINGERS, REPLICA_DUMMIES)
    rect(cell, ly, "Metal2", REPC_X, ROW + REP_CAS_BAND[0], strip_x(REP_X, inner[-1]) + 0.1, ROW + REP_CAS_BAND[1])

    # srep through the degeneration resistor to the tie
    place(cell, device(ly, "rsil", w="1u", l="6u", b="0"), RDEG_X, RDEG_Y)
    place(cell, via(ly, "Metal1", "Metal2"), RDEG_X + 0.5, RDEG_Y + 6.165)
    rect(cell, ly, "Metal1", RDEG_X + 0.02, TIE_Y + 0.9, RDEG_X + 0.98, RDEG_Y)

    # rep: the cascode slice's drain, the replica gates, R_iso's far end and the line east
    gate_bar(cell, ly, REP_X, REPLICA_DUMMIES, REP_FINGERS - 1 - REPLICA_DUMMIES)
    rect(cell, ly, "Metal1", REP_TAP_X - 0.35, rep_strap_centre - 1.0, RISO_EAST + 0.43, rep_strap_centre + 1.0)
    rect(cell, ly, "Metal2", strip_x(REPC_X, cascode_inner[0]) - 0.1, ROW + REP_SOURCE_BAND[0],
         REP_TAP_X + 0.35, ROW + REP_SOURCE_BAND[1])
    place(cell, via(ly, "Metal2", "Metal4", 2, 2), REP_TAP_X, ROW + rep_band_centre)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), REP_TAP_X, rep_strap_centre)
    vwire(cell, ly, "Metal4", REP_TAP_X, sum(REP_LINE_Y) / 2 - 0.35, rep_strap_centre + 0.35, 0.7)
    place(cell, via(ly, "Metal3", "Metal4", 2, 2), REP_TAP_X, sum(REP_LINE_Y) / 2)
    rect(cell, ly, "Metal3", REP_TAP_X - 0.35, REP_LINE_Y[0], AMP_WIDTH, REP_LINE_Y[1])

    # vcas: the cascode slice's gates, the line under the row east to the cap and up to the stacks' strap
    gate_bar(cell, ly, REPC_X, REPLICA_DUMMIES, REPC_FINGERS - 1 - REPLICA_DUMMIES, height=M2_HEIGHT)
    rect(cell, ly, "Metal1", VCAS_WEST_X - 0.35, repc_strap_centre - 1.0, finger_x(REPC_X, REPLICA_DUMMIES),
         repc_strap_centre + 1.0)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), VCAS_WEST_X, repc_strap_centre)
    vwire(cell, ly, "Metal4", VCAS_WEST_X, VCAS_LINE_Y[0], repc_strap_centre + 0.35, 0.7)
    rect(cell, ly, "Metal4", VCAS_WEST_X - 0.35, VCAS_LINE_Y[0], AMP_WIDTH, VCAS_LINE_Y[1])
    vcas_strap_centre = ROW + sum(VCAS_STRAP) / 2
    vwire(cell, ly, "Metal4", VCAS_EAST_X, VCAS_LINE_Y[0], vcas_strap_centre + 0.35, 0.7)
    place(cell, via(ly, "Metal2", "Metal4", 2, 2), VCAS_EAST_X, vcas_strap_centre)
    place(cell, via(ly, "Metal3", "TopMetal1", 2, 2), VCAS_EAST_X, VCAS_TAP_Y)
    rect(cell, ly, "TopMetal1", VCAS_EAST_X - 0.82, VCAS_TAP_Y - 0.82, CCAS_X + 2.0, VCAS_TAP_Y + 0.82)

    # Cascode gate cap, bottom plate down to the tie
    place(cell, device(ly, "cmim", w=f"{CCAS_SIZE}u", l=f"{CCAS_SIZE}u"), CCAS_X, CCAS_Y)
    rect(cell, ly, "Metal5", CCAS_X + 1.0, TIE_Y, CCAS_X + CCAS_SIZE - 1.0, CCAS_Y)
    ground_via = via(ly, "Metal1", "Metal5", 4, 2)
    for index in range(8):
        place(cell, ground_via, CCAS_X + 3.0 + 4.2 * index, TIE_Y + 0.5)

    # vcas power-down hold: drain onto the vcas line, source to the tie, gate to the pd line
    place(cell, device(ly, "nmos", w="2u", l="0.13u", ng="1"), PDCAS_X, PDCAS_Y)
    place(cell, via(ly, "Metal1", "Metal4"), strip_x(PDCAS_X, 1), sum(VCAS_LINE_Y) / 2)
    pads(cell, ly, ["Metal2", "Metal3"], strip_x(PDCAS_X, 1), sum(VCAS_LINE_Y) / 2, 0.3, 0.6)
    rect(cell, ly, "Metal1", PDCAS_X + 0.07, TIE_Y + 0.9, PDCAS_X + 0.23, PDCAS_Y + 0.1)
    gate_y = PDCAS_Y + 2.6
    rect(cell, ly, "GatPoly", finger_x(PDCAS_X, 0) - 0.065, PDCAS_Y + 2.1, finger_x(PDCAS_X, 0) + 0.065, gate_y)
    place(cell, via(ly, "GatPoly", "Metal2"), finger_x(PDCAS_X, 0), gate_y)
    pads(cell, ly, ["Metal1"], finger_x(PDCAS_X, 0), gate_y, 0.3, 0.45)
    vwire(cell, ly, "Metal2", finger_x(PDCAS_X, 0), gate_y - 0.15, PD_LINE_Y[1], 0.3)
    rect(cell, ly, "Metal2", finger_x(PDCAS_X, 0) - 0.15, PD_LINE_Y[0], AMP_WIDTH, PD_LINE_Y[1])

    # R_iso, gate end on top; west and east jumpers alternate
    segment = device(ly, "rppd", w="0.5u", l=f"{RISO_LENGTH:g}u", b="0")
    for index in range(RISO_SEGMENTS):
        place(cell, segment, RISO_EAST, RISO_Y + RISO_PITCH * index, rotation=90)
    for index in range(RISO_SEGMENTS - 1):
        x = RISO_EAST - RISO_LENGTH - 0.43 if index % 2 == 0 else RISO_EAST
        y = RISO_Y + RISO_PITCH * index
        rect(cell, ly, "Metal1", x, y + 0.02, x + 0.43, y + RISO_PITCH + 0.48)
    rect(cell, ly, "Metal1", RISO_EAST, rep_strap_centre + 1.0, RISO_EAST + 0.43, RISO_Y + 0.48)

    # short riser from R_iso's gate end down to the stacks' gate strap
    gate_end_y = RISO_Y + RISO_PITCH * (RISO_SEGMENTS - 1) + 0.25
    place(cell, via(ly, "Metal1", "Metal2"), RISO_EAST + 0.215, gate_end_y)
    rect(cell, ly, "Metal2", RISO_EAST, gate_end_y - 0.25, strap_left + 0.5, gate_end_y + 0.25)
    rect(cell, ly, "Metal2", strap_left, ROW + GATE_STRAP[0], strap_left + 0.5, gate_end_y + 0.25)

    # Substrate ties on gnd, one row under every device
    place(cell, device(ly, "ptap1", w=f"{TIE_X[1] - TIE_X[0]:.2f}u", l="1u"), TIE_X[0], TIE_Y)
    place(cell, via(ly, "Metal1", "Metal3", 9, 2), sum(GND_PIN_X) / 2, TIE_Y + 0.5)
    rect(cell, ly, "Metal3", GND_PIN_X[0], 0.0, GND_PIN_X[1], TIE_Y + 0.81)

    # Fill exclusion over the stacks, the RF wiring and on every metal under it
    lower = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    nofill(cell, ly, lower, 0.0, RFIN_Y[0], RFIN_STRAP_X[1], RFIN_Y[1])
    nofill(cell, ly, lower, RFIN_STRAP_X[0], RFIN_Y[0], RFIN_STRAP_X[1], cb_top - 10.0)
    nofill(cell, ly, lower + ["TopMetal1"], link_x[0], CB_Y, link_x[1], cb_top)
    nofill(cell, ly, lower + ["TopMetal1"], RISO_EAST, ROW + GATE_TM1[0], strap_right + 0.4, CB_Y + 1.0)
    nofill(cell, ly, lower + ["TopMetal1"], ARRAY_X, ROW + TANK_BAND[0], array_right(), ROW + GATE_TM1[0])
    nofill(cell, ly, lower + ["TopMetal1"], ARRAY_X, 0.0, array_right(), ROW + SRC_BAND[1])
    nofill(cell, ly, lower + ["TopMetal1"], array_right(), ROW + TANK_EAST[0], DRAIN_RISER_X[1], ROW + TANK_EAST[1])
    nofill(cell, ly, lower + ["TopMetal1"], DRAIN_RISER_X[0], ROW + TANK_EAST[0], DRAIN_RISER_X[1], AMP_HEIGHT)
    return cell
