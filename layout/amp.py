"""Input stage region: Cb, M1 and M2 with their dummies, the replica stack, R_iso and the cascode gate cap."""
from draw import (device, device_width, finger_x, nofill, pads, place, rect, strip_x, top_vias, via,
                  vwire)

AMP_WIDTH = 156.0
AMP_HEIGHT = 85.0

# Device row, fingers 4 um high from ROW
ROW = 10.0
TIE_Y = 1.0
M1_FINGERS = 34
M2_FINGERS = 66
REPLICA_DUMMIES = 2
REP_FINGERS = 2 + 2 * REPLICA_DUMMIES
REPC_FINGERS = 4 + 2 * REPLICA_DUMMIES
M1_X = 48.0
M2_X = M1_X + device_width(M1_FINGERS) + 3.0
REP_X = M1_X - 4.0 - device_width(REP_FINGERS)
REPC_X = REP_X - 3.0 - device_width(REPC_FINGERS)

# Bands relative to ROW
# M1's source and M2's drain are carried down out of the fingers to bands under the
# row, so the cascode band across the fingers keeps 1.9 um from them and 1.4 um from
# the gate straps.
SOURCE_BAND = (-2.3, -0.5)
CAS_BAND = (1.4, 2.8)
CAS_LAYERS = ("Metal2", "Metal3")
GATE_STRAP = (4.22, 6.22)
TOP_VIA_ROWS = (4.45, 5.29)
GATE_TM1_BOTTOM = 4.03
DUMMY_CONTACT = -2.85

# The replica keeps its bands inside the row
REP_SOURCE_BAND = (0.3, 1.5)
REP_CAS_BAND = (2.2, 3.6)

# Cb plates stacked over M1, their top plates joined by a TopMetal1 link
CB_SIZE = 25.8
CB_X = M1_X + device_width(M1_FINGERS) / 2 - CB_SIZE / 2
CB_Y = 30.0
CB_PITCH = 28.0
CB_PLATES = 2
CB_LINK_WIDTH = 15.0
RFIN_Y = (38.0, 48.0)
RFIN_STRAP_X = (CB_X - 4.0, CB_X)

# R_iso, four rppd segments stacked above the replica, both ends at the east
RISO_SEGMENTS = 4
RISO_LENGTH = 44.0
RISO_EAST = M1_X - 0.8
RISO_Y = ROW + 7.4
RISO_PITCH = 2.0

# Replica source degeneration, between the replica and M1
RDEG_X = M1_X - 2.7
RDEG_Y = ROW - 5.1

# Replica taps, cascode gate and the lines under the row to the east edge
REP_TAP_X = REPC_X + device_width(REPC_FINGERS) + 1.5
VCAS_WEST_X = REPC_X - 1.2
VCAS_GAP_X = M1_X + device_width(M1_FINGERS) + 1.5
REP_LINE_Y = (5.0, 6.0)
VCAS_LINE_Y = (3.0, 4.0)
PD_LINE_Y = (6.6, 7.2)

# Tank riser east of M2, clear of the cascode band
DRAIN_RISER_X = (M2_X + device_width(M2_FINGERS) + 1.5, M2_X + device_width(M2_FINGERS) + 9.5)

# Cascode gate cap east of the riser, its power-down hold beside the vcas drop
VCAS_EAST_X = DRAIN_RISER_X[1] + 3.0
PDCAS_X = VCAS_EAST_X - 1.4
PDCAS_Y = 2.6
CCAS_X = VCAS_EAST_X + 3.0
CCAS_Y = 8.0
CCAS_SIZE = 36.0

# gnd stub to the core's bus
GND_PIN_X = (M2_X + 1.0, M2_X + 5.0)
TIE_X = (VCAS_WEST_X - 1.0, CCAS_X + CCAS_SIZE)


def m1_right():
    return M1_X + device_width(M1_FINGERS)


def m2_right():
    return M2_X + device_width(M2_FINGERS)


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


def grounded_dummy_gates(cell, ly, x0, fingers):
    """End fingers' poly run down past the band under the row to a contact, Metal1 on to the tie."""
    for j in fingers:
        x = finger_x(x0, j)
        rect(cell, ly, "GatPoly", x - 0.065, ROW + DUMMY_CONTACT - 0.15, x + 0.065, ROW - 0.1)
        place(cell, via(ly, "GatPoly", "Metal1", 1, 1), x, ROW + DUMMY_CONTACT)
        rect(cell, ly, "Metal1", x - 0.13, TIE_Y + 0.9, x + 0.13, ROW + DUMMY_CONTACT + 0.1)


def strip_vias(cell, ly, x0, strips, centre):
    column = via(ly, "Metal1", "Metal2", 1, 3)
    for k in strips:
        place(cell, column, strip_x(x0, k), ROW + centre)


def strips_down(cell, ly, x0, strips):
    """Strips carried down out of the fingers onto the band under the row."""
    column = via(ly, "Metal1", "Metal2", 1, 3)
    for k in strips:
        x = strip_x(x0, k)
        rect(cell, ly, "Metal1", x - 0.08, ROW + SOURCE_BAND[0] + 0.2, x + 0.08, ROW + 0.1)
        place(cell, column, x, ROW + sum(SOURCE_BAND) / 2)


def band_to_top(cell, ly, x1, x2, band):
    """Metal2..Metal5 band joined to TopMetal1 by a row of TopVia1."""
    y1, y2 = ROW + band[0], ROW + band[1]
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, x1, y1, x2, y2)
    columns = int((x2 - x1 - 0.6) / 0.41)
    place(cell, via(ly, "Metal2", "Metal5", columns, 2), (x1 + x2) / 2, (y1 + y2) / 2)
    top_vias(cell, ly, x1 + 0.5, x2 - 0.5, [(y1 + y2) / 2 - 0.21])


def end_dummy_strips(fingers, dummies=1):
    """Strips of a PCell whose end fingers are dummies: (outer net's strips, inner net's strips)."""
    outer = (list(range(dummies)) + list(range(dummies, fingers - dummies + 1, 2))
             + list(range(fingers - dummies + 1, fingers + 1)))
    inner = list(range(dummies + 1, fingers - dummies, 2))
    return outer, inner


def draw_amp(ly):
    cell = ly.create_cell("amp_region")
    cas_centre = sum(CAS_BAND) / 2
    rep_band_centre = sum(REP_SOURCE_BAND) / 2
    rep_cas_centre = sum(REP_CAS_BAND) / 2
    strap_centre = ROW + sum(GATE_STRAP) / 2
    band_y1, band_y2 = ROW + SOURCE_BAND[0], ROW + SOURCE_BAND[1]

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

    # M1, end fingers are xdummy1 and xdummy2 on src
    m1 = device(ly, "nmos", w=f"{4 * M1_FINGERS}u", l="0.13u", ng=str(M1_FINGERS))
    place(cell, m1, M1_X, ROW)
    sources, drains = end_dummy_strips(M1_FINGERS)
    strips_down(cell, ly, M1_X, sources)
    strip_vias(cell, ly, M1_X, drains, cas_centre)
    grounded_dummy_gates(cell, ly, M1_X, (0, M1_FINGERS - 1))

    # M1 gate strap, stacked to Metal5 and fed from TopMetal1 along its length
    left, right = gate_bar(cell, ly, M1_X, 1, M1_FINGERS - 2)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, ly, name, left, ROW + GATE_STRAP[0], right, ROW + GATE_STRAP[1])
    columns = int((right - left - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal5", columns, 2), (left + right) / 2, strap_centre)
    top_vias(cell, ly, left + 0.1, right - 0.1, [ROW + y for y in TOP_VIA_ROWS])

    # Gate drop from the lower Cb top plate to the strap
    rect(cell, ly, "TopMetal1", M1_X, ROW + GATE_TM1_BOTTOM, m1_right(), CB_Y + 1.0)

    # Source band under M1, TopMetal1 down to the south edge
    band_to_top(cell, ly, M1_X, m1_right(), SOURCE_BAND)
    rect(cell, ly, "TopMetal1", M1_X, 0.0, m1_right(), band_y2)

    # M2, end fingers are xdummy3 and xdummy4 on cas
    m2 = device(ly, "nmos", w=f"{4 * M2_FINGERS}u", l="0.13u", ng=str(M2_FINGERS))
    place(cell, m2, M2_X, ROW)
    cascode_sources, cascode_drains = end_dummy_strips(M2_FINGERS)
    strip_vias(cell, ly, M2_X, cascode_sources, cas_centre)
    strips_down(cell, ly, M2_X, cascode_drains)
    grounded_dummy_gates(cell, ly, M2_X, (0, M2_FINGERS - 1))

    # Cascode node, Metal2 and Metal3 strapped along the whole band
    cas_y1, cas_y2 = ROW + CAS_BAND[0], ROW + CAS_BAND[1]
    for name in CAS_LAYERS:
        rect(cell, ly, name, M1_X, cas_y1, m2_right(), cas_y2)
    columns = int((m2_right() - M1_X - 0.6) / 0.41)
    place(cell, via(ly, "Metal2", "Metal3", columns, 2), (M1_X + m2_right()) / 2, ROW + cas_centre)

    # M2 drain band, east along it to the tank riser
    band_to_top(cell, ly, M2_X, m2_right(), SOURCE_BAND)
    rect(cell, ly, "TopMetal1", M2_X, band_y1, DRAIN_RISER_X[1], band_y2)
    rect(cell, ly, "TopMetal1", DRAIN_RISER_X[0], band_y1, DRAIN_RISER_X[1], AMP_HEIGHT)

    # M2 gate on vcas, fed from the line under the row through the gap west of M2
    left, right = gate_bar(cell, ly, M2_X, 1, M2_FINGERS - 2)
    for name in ("Metal2", "Metal3"):
        rect(cell, ly, name, left, ROW + GATE_STRAP[0], right, ROW + GATE_STRAP[1])
    rect(cell, ly, "Metal3", VCAS_GAP_X - 0.5, ROW + GATE_STRAP[0], left, ROW + GATE_STRAP[1])
    columns = int((right - left - 0.6) / 0.41)
    place(cell, via(ly, "Metal1", "Metal3", columns, 2), (left + right) / 2, strap_centre)
    place(cell, via(ly, "Metal3", "Metal4", 2, 2), VCAS_GAP_X, strap_centre)
    vwire(cell, ly, "Metal4", VCAS_GAP_X, VCAS_LINE_Y[0], strap_centre + 0.35, 0.7)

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

    # Replica slice of M2 west of it
    cascode_replica = device(ly, "nmos", w=f"{4 * REPC_FINGERS}u", l="0.13u", ng=str(REPC_FINGERS))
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
    rect(cell, ly, "Metal1", REP_TAP_X - 0.35, ROW + GATE_STRAP[0], RISO_EAST + 0.43, ROW + GATE_STRAP[1])
    rect(cell, ly, "Metal2", strip_x(REPC_X, cascode_inner[0]) - 0.1, ROW + REP_SOURCE_BAND[0],
         REP_TAP_X + 0.35, ROW + REP_SOURCE_BAND[1])
    place(cell, via(ly, "Metal2", "Metal4", 2, 2), REP_TAP_X, ROW + rep_band_centre)
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), REP_TAP_X, strap_centre)
    vwire(cell, ly, "Metal4", REP_TAP_X, sum(REP_LINE_Y) / 2 - 0.35, strap_centre + 0.35, 0.7)
    place(cell, via(ly, "Metal3", "Metal4", 2, 2), REP_TAP_X, sum(REP_LINE_Y) / 2)
    rect(cell, ly, "Metal3", REP_TAP_X - 0.35, REP_LINE_Y[0], AMP_WIDTH, REP_LINE_Y[1])

    # vcas: the cascode slice's gates, the line under the row east to the cap
    gate_bar(cell, ly, REPC_X, REPLICA_DUMMIES, REPC_FINGERS - 1 - REPLICA_DUMMIES)
    rect(cell, ly, "Metal1", VCAS_WEST_X - 0.35, ROW + GATE_STRAP[0], finger_x(REPC_X, REPLICA_DUMMIES),
         ROW + GATE_STRAP[1])
    place(cell, via(ly, "Metal1", "Metal4", 2, 2), VCAS_WEST_X, strap_centre)
    vwire(cell, ly, "Metal4", VCAS_WEST_X, VCAS_LINE_Y[0], strap_centre + 0.35, 0.7)
    rect(cell, ly, "Metal4", VCAS_WEST_X - 0.35, VCAS_LINE_Y[0], AMP_WIDTH, VCAS_LINE_Y[1])
    vwire(cell, ly, "Metal4", VCAS_EAST_X, VCAS_LINE_Y[0], strap_centre + 0.35, 0.7)
    place(cell, via(ly, "Metal3", "TopMetal1", 2, 2), VCAS_EAST_X, strap_centre)
    rect(cell, ly, "TopMetal1", VCAS_EAST_X - 0.82, strap_centre - 0.82, CCAS_X + 2.0, strap_centre + 0.82)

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
    rect(cell, ly, "Metal1", RISO_EAST, ROW + GATE_STRAP[1], RISO_EAST + 0.43, RISO_Y + 0.48)

    # short riser from R_iso's gate end down to M1's strap
    gate_end_y = RISO_Y + RISO_PITCH * (RISO_SEGMENTS - 1) + 0.25
    strap_left = finger_x(M1_X, 1) - 0.15
    place(cell, via(ly, "Metal1", "Metal2"), RISO_EAST + 0.215, gate_end_y)
    rect(cell, ly, "Metal2", RISO_EAST, gate_end_y - 0.25, strap_left + 0.5, gate_end_y + 0.25)
    rect(cell, ly, "Metal2", strap_left, ROW + GATE_STRAP[0], strap_left + 0.5, gate_end_y + 0.25)

    # Substrate ties on gnd, one row under every device
    place(cell, device(ly, "ptap1", w=f"{TIE_X[1] - TIE_X[0]:.2f}u", l="1u"), TIE_X[0], TIE_Y)
    place(cell, via(ly, "Metal1", "Metal3", 9, 2), sum(GND_PIN_X) / 2, TIE_Y + 0.5)
    rect(cell, ly, "Metal3", GND_PIN_X[0], 0.0, GND_PIN_X[1], TIE_Y + 0.81)

    # Fill exclusion over the RF wiring and on every metal under it
    lower = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    nofill(cell, ly, lower, 0.0, RFIN_Y[0], RFIN_STRAP_X[1], RFIN_Y[1])
    nofill(cell, ly, lower, RFIN_STRAP_X[0], RFIN_Y[0], RFIN_STRAP_X[1], cb_top - 10.0)
    nofill(cell, ly, lower + ["TopMetal1"], link_x[0], CB_Y, link_x[1], cb_top)
    nofill(cell, ly, lower + ["TopMetal1"], RISO_EAST, ROW + GATE_STRAP[0], m1_right(), CB_Y + 1.0)
    nofill(cell, ly, lower + ["TopMetal1"], M1_X, 0.0, m1_right(), band_y2)
    nofill(cell, ly, list(CAS_LAYERS), M1_X, cas_y1, m2_right(), cas_y2)
    nofill(cell, ly, lower + ["TopMetal1"], M2_X, band_y1, DRAIN_RISER_X[1], band_y2)
    nofill(cell, ly, lower + ["TopMetal1"], DRAIN_RISER_X[0], band_y1, DRAIN_RISER_X[1], AMP_HEIGHT)
    return cell
