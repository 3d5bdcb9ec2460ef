"""lna_core drawn with the kit's SG13_dev PCells: input stage, bias array and cap bank."""
import argparse
import os

from draw import extent, label, layer, nofill, pads, place, pya, rect, um, via
import amp
import bank
import bias
import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Core floorplan
# The amp sits at the south-west with RFIN on the west edge and the src strap on the
# south edge, and the bias region east of it. The bank spans the top, and the tank
# riser rises east of M2 to the bank's centre column, so the bank stays symmetric
# about its tank wire. rep, vcas and pd cross between the amp and the bias region on
# Metal4 tracks of the channel between them. A Metal3 gnd bus runs along the south
# edge. The vcas feed and the power-down switch sit above the bias region's east
# end, beside the bank.

GND_BUS = (0.0, 4.0)
AMP_AT = (0.0, 6.0)
CHANNEL = 9.0
BIAS_AT = (amp.AMP_WIDTH + CHANNEL, AMP_AT[1])
BANK_AT = (0.0, BIAS_AT[1] + bias.BIAS_HEIGHT + 2.5)
CORE_WIDTH = BIAS_AT[0] + bias.BIAS_WIDTH
CORE_HEIGHT = BANK_AT[1] + bank.BANK_HEIGHT

# amp line (layer, y in the amp), channel track x, bias pin name
CHANNEL_NETS = [
    ("vcas", "Metal4", amp.VCAS_LINE_Y, amp.AMP_WIDTH + 2.5),
    ("rep", "Metal3", amp.REP_LINE_Y, amp.AMP_WIDTH + 6.0),
]
TRACK_WIDTH = 2.0
PD_TRACK_X = amp.AMP_WIDTH + 8.2
LOWER_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Tank riser: up east of M2, across at JOG_Y to the bank's centre column, then up into its stub
RISER_X = (AMP_AT[0] + amp.DRAIN_RISER_X[0], AMP_AT[0] + amp.DRAIN_RISER_X[1])
STUB_X = (BANK_AT[0] + bank.TANK_STUB_X[0], BANK_AT[0] + bank.TANK_STUB_X[1])
JOG_Y = (BANK_AT[1] - 10.0, BANK_AT[1] - 4.0)

# M1's largest current, at bias code 15 at the fast crossing with margin
M1_MAX_MA = 2.0


def draw_core(ly):
    core = ly.create_cell("lna_core")
    amp_cell = amp.draw_amp(ly)
    place(core, amp_cell, *AMP_AT)
    place(core, bias.draw_bias(ly), *BIAS_AT)
    place(core, bank.draw_bank(ly), *BANK_AT)
    amp_top = AMP_AT[1] + amp.AMP_HEIGHT

    # tank riser to the bank's stub
    rect(core, ly, "TopMetal1", RISER_X[0], amp_top, RISER_X[1], JOG_Y[1])
    rect(core, ly, "TopMetal1", RISER_X[0], JOG_Y[0], STUB_X[1], JOG_Y[1])
    rect(core, ly, "TopMetal1", STUB_X[0], JOG_Y[0], STUB_X[1], BANK_AT[1])
    nofill(core, ly, LOWER_METALS + ["TopMetal1"], min(RISER_X[0], STUB_X[0]), amp_top,
           max(RISER_X[1], STUB_X[1]), BANK_AT[1])

    # vcas and rep across the channel
    pins = bias.bias_pins()
    for net, metal, (amp_y1, amp_y2), x in CHANNEL_NETS:
        low = AMP_AT[1] + (amp_y1 + amp_y2) / 2
        _, _, pin_y1, _, pin_y2 = pins[net]
        high = BIAS_AT[1] + (pin_y1 + pin_y2) / 2
        rect(core, ly, metal, AMP_AT[0] + amp.AMP_WIDTH, AMP_AT[1] + amp_y1, x + TRACK_WIDTH / 2, AMP_AT[1] + amp_y2)
        rect(core, ly, "Metal4", x - TRACK_WIDTH / 2, low - 0.5, x + TRACK_WIDTH / 2, high + 1.0)
        rect(core, ly, "Metal3", x - TRACK_WIDTH / 2, BIAS_AT[1] + pin_y1, BIAS_AT[0] + 0.5, BIAS_AT[1] + pin_y2)
        if metal == "Metal3":
            place(core, via(ly, "Metal3", "Metal4", 3, 2), x, low)
        place(core, via(ly, "Metal3", "Metal4", 3, 3), x, high)

    # pd across the channel
    low = AMP_AT[1] + sum(amp.PD_LINE_Y) / 2
    high = BIAS_AT[1] + bias.PD_TRUNK_Y
    rect(core, ly, "Metal2", AMP_AT[0] + amp.AMP_WIDTH, AMP_AT[1] + amp.PD_LINE_Y[0], PD_TRACK_X + 0.3,
         AMP_AT[1] + amp.PD_LINE_Y[1])
    place(core, via(ly, "Metal2", "Metal4"), PD_TRACK_X, low)
    pads(core, ly, ["Metal3"], PD_TRACK_X, low, 0.6, 0.6)
    rect(core, ly, "Metal4", PD_TRACK_X - 0.3, low - 0.3, PD_TRACK_X + 0.3, high + 0.3)
    rect(core, ly, "Metal4", PD_TRACK_X - 0.3, high - 0.3, BIAS_AT[0] + 0.5, high + 0.3)

    # gnd bus under the amp's tie pin and the bias region
    gnd_x = AMP_AT[0] + amp.GND_PIN_X[0]
    rect(core, ly, "Metal3", gnd_x, GND_BUS[0], CORE_WIDTH, GND_BUS[1])
    rect(core, ly, "Metal3", gnd_x, GND_BUS[1], AMP_AT[0] + amp.GND_PIN_X[1], AMP_AT[1])
    rect(core, ly, "Metal3", BIAS_AT[0], GND_BUS[1], CORE_WIDTH, BIAS_AT[1])

    # src strap to the south edge
    src_x = (AMP_AT[0] + amp.ARRAY_X, AMP_AT[0] + amp.array_right())
    rect(core, ly, "TopMetal1", src_x[0], 0.0, src_x[1], AMP_AT[1])
    nofill(core, ly, LOWER_METALS + ["TopMetal1"], src_x[0], 0.0, src_x[1], AMP_AT[1])

    # ports
    label(core, ly, "Metal5", "rfin", AMP_AT[0] + 0.5, AMP_AT[1] + sum(amp.RFIN_Y) / 2)
    label(core, ly, "TopMetal1", "src", sum(src_x) / 2, 0.5)
    label(core, ly, "Metal3", "gnd", CORE_WIDTH - 10.0, sum(GND_BUS) / 2)
    label(core, ly, "TopMetal1", "tank", BANK_AT[0] + sum(bank.TANK_PIN_X) / 2, CORE_HEIGHT - 0.5)
    label(core, ly, "TopMetal1", "vdd", BANK_AT[0] + 20.0, CORE_HEIGHT - 0.5)
    for name, x in bank.PIN_X.items():
        label(core, ly, "Metal3", name, BANK_AT[0] + x, CORE_HEIGHT - 0.5)
    for name, (metal, x1, y1, x2, y2) in pins.items():
        if name in ("iref", "b0", "b1", "b2", "b3", "pd", "vbn", "vddf"):
            label(core, ly, metal, name, CORE_WIDTH - 0.5, BIAS_AT[1] + (y1 + y2) / 2)
    return core, amp_cell


# Layout figures
# Sheet and cut resistances of the kit's typical ITF (parasitics, sg13g2_typ)
SHEET = {"TopMetal1": 0.018, "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
         "Metal5": 0.088, "GatPoly": 7.0}
CUT = {"Cont": 15.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def gate_feed(ly, amp_cell, fingers):
    """M1's gate feed in ohm, from the Cb plates' centres to the fingers' contacts; the fingers' own poly apart."""
    strap_left, strap_right = amp.gate_strap_x()
    strap_height = amp.GATE_STRAP[1] - amp.GATE_STRAP[0]

    # Half the current comes from the upper plate across the link and half of each
    # plate, so that path counts a quarter of its resistance.
    gap = amp.CB_PITCH - amp.CB_SIZE
    link = (1 + gap / amp.CB_LINK_WIDTH) * SHEET["TopMetal1"] / 4
    drop_width = amp.GATE_DROP_X[1] - amp.GATE_DROP_X[0]
    drop = (amp.CB_Y + amp.CB_SIZE / 2 - amp.ROW - sum(amp.GATE_STRAP) / 2) / drop_width * SHEET["TopMetal1"]

    # contacts in the pockets over the source strips, vias in the strap
    pockets = pya.Box(um(strap_left), um(amp.ROW + amp.M1_HEIGHT), um(strap_right), um(amp.ROW + amp.POCKET_POLY[1]))
    strap = pya.Box(um(strap_left), um(amp.ROW + amp.GATE_STRAP[0]), um(strap_right), um(amp.ROW + amp.GATE_STRAP[1]))
    cuts = 0.0
    for name, resistance in CUT.items():
        box = pockets if name == "Cont" else strap
        count = (pya.Region(amp_cell.begin_shapes_rec(layer(ly, name))) & pya.Region(box)).count()
        if count == 0:
            raise SystemExit(f"core: no {name} on M1's gate feed")
        cuts += resistance / count

    # The stacked strap counts as a line fed from one end, a third of its end-to-end
    # resistance, although TopVia1 feeds it along its whole length.
    stack_sheet = 1 / sum(1 / SHEET[f"Metal{n}"] for n in range(1, 6))
    line = (strap_right - strap_left) / strap_height * stack_sheet / 3

    # Metal1 risers from the pockets up to the strap, all in parallel, each narrowed
    # beside the cascode contacts
    narrow = amp.RISER_NARROW_Y[1] - amp.RISER_NARROW_Y[0]
    conductance = 0.0
    for pair in range(amp.STACKS // 2 + 1):
        _, _, (west, east) = amp.pocket_x(pair)
        wide = amp.GATE_STRAP[0] - amp.POCKET_METAL - narrow
        narrow_width = min(east - west, amp.RISER_NARROW)
        conductance += 1 / (SHEET["Metal1"] * (wide / (east - west) + narrow / narrow_width))
    risers = 1 / conductance

    # poly from the active edge into the pocket bar and across to its contacts, every finger in parallel
    poly = (0.07 / 0.13 + 0.31 / 0.32) * SHEET["GatPoly"] / fingers
    finger = amp.M1_HEIGHT / 0.13 * SHEET["GatPoly"] / 3 / fingers
    return link + drop + cuts + line + risers + poly, finger


def cas_width(ly, amp_cell):
    """Narrowest width in um of the cascode node, its diffusion between M1's and M2's gates summed over the stacks.

    Each gap's width is the height of its Activ from the row up, the least of samples
    every 0.01 um across the gap, so the widening round the cascode contact near the top
    does not count.
    """
    activ = pya.Region(amp_cell.begin_shapes_rec(layer(ly, "Activ"))).merged()
    y1, y2 = um(amp.ROW), um(amp.ROW + amp.M2_HEIGHT)
    total = 0.0
    for x1, x2 in amp.cascode_gaps():
        heights = []
        for step in range(int(round((x2 - x1) / 0.01))):
            x = um(x1) + 10 * step
            cut = (activ & pya.Region(pya.Box(x, y1, x + 10, y2))).merged()
            heights.append(max((box.height() for box in (polygon.bbox() for polygon in cut.each())
                                if box.bottom == y1), default=0) / 1000)
        total += min(heights)
    return total


def main():
    parser = argparse.ArgumentParser(description="Draws lna_core into build/layout/lna_core.gds.")
    parser.add_argument("--figures", action="store_true", help="print the layout figures only")
    parser.add_argument("--netlist", help="extracted lna_core, whose gate fingers and the gate's and the cascode's wiring it reads")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "lna_core.gds"))
    args = parser.parse_args()

    ly = pya.Layout()
    ly.dbu = 0.001
    core, amp_cell = draw_core(ly)
    x1, y1, x2, y2 = extent(core)
    if x1 < 0 or y1 < 0 or x2 > CORE_WIDTH or y2 > CORE_HEIGHT:
        raise SystemExit(f"core: drawing {x1, y1, x2, y2} leaves the outline {CORE_WIDTH} x {CORE_HEIGHT}")

    # without an extraction the feed counts the drawn fingers
    lines = figures.read_netlist(args.netlist) if args.netlist else None
    fingers = figures.gate_fingers(lines) if lines else amp.STACKS
    feed, finger = gate_feed(ly, amp_cell, fingers)
    length = AMP_AT[1] + amp.ROW + sum(amp.SRC_BAND) / 2
    width = amp.ARRAY_WIDTH
    cas = cas_width(ly, amp_cell)
    print(f"core_width_um = {CORE_WIDTH:g}")
    print(f"core_height_um = {CORE_HEIGHT:g}")
    print(f"gate_fingers = {fingers}")
    print(f"gate_feed_ohm = {feed:.2f}")
    print(f"gate_finger_ohm = {finger:.2f}")
    if lines:
        print(f"gate_wire_ff = {figures.wire_capacitance_ff(lines, 'gate'):.2f}")
        print(f"cas_wire_ff = {figures.wire_capacitance_ff(lines, figures.CASCODE_NET):.2f}")
    print(f"cas_width_um = {cas:.2f}")
    print(f"cas_um_per_ma = {cas / M1_MAX_MA:.2f}")
    print(f"source_strap_length_um = {length:.1f}")
    print(f"source_strap_width_um = {width:.2f}")
    print(f"source_strap_nh = {figures.strap_inductance_nh(length, width):.4f}")
    if not args.figures:
        os.makedirs(os.path.dirname(args.out), exist_ok=True)
        ly.write(args.out)
        print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
