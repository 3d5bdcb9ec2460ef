"""Drawing helpers over the kit's SG13_dev PCells, shared by the block regions and the core."""
import atexit
import os
import shutil
import sys
import tempfile

if "PDK_ROOT" not in os.environ:
    raise SystemExit("layout: PDK_ROOT is not set")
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

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "EXTBlock": (111, 0),
}
PIN_DATATYPE = 25
NOFILL_DATATYPE = 23

# MOS PCell with l = 0.13 um
PITCH = 0.51


def um(value):
    """Micrometres to database units (1 nm)."""
    return int(round(value * 1000))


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
    """A via_stack from layer name bottom (Activ, GatPoly, Metal1 ...) up to top, centred on its origin."""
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


def rect(cell, ly, name, x1, y1, x2, y2, datatype=None):
    cell.shapes(layer(ly, name, datatype)).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(cell, ly, name, x1, x2, y, width):
    rect(cell, ly, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, ly, name, x, y1, y2, width):
    rect(cell, ly, name, x - width / 2, y1, x + width / 2, y2)


def nofill(cell, ly, names, x1, y1, x2, y2):
    """Fill exclusion (datatype 23) over a box on each named metal."""
    for name in names:
        rect(cell, ly, name, x1, y1, x2, y2, NOFILL_DATATYPE)


def pads(cell, ly, names, x, y, width, height):
    """Metal pads around a via stack, to meet the minimum area of single vias."""
    for name in names:
        rect(cell, ly, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, ly, name, text, x, y):
    """Port text on a metal at (x, y) um, datatype 25."""
    cell.shapes(layer(ly, name, PIN_DATATYPE)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def top_vias(cell, ly, x1, x2, rows):
    """TopVia1 squares at the minimum pitch from x1 to x2; via_stack draws only one."""
    count = int((x2 - x1 - 0.42) / 0.84) + 1
    for y in rows:
        for i in range(count):
            rect(cell, ly, "TopVia1", x1 + 0.84 * i, y, x1 + 0.84 * i + 0.42, y + 0.42)


def device_width(fingers):
    """Activ width of a multi-finger MOS PCell with l = 0.13 um."""
    return fingers * PITCH + 0.3


def strip_x(x0, k):
    """Centre of source/drain strip k of a PCell at x0."""
    return x0 + 0.15 + PITCH * k


def finger_x(x0, j):
    """Centre of gate finger j of a PCell at x0."""
    return x0 + 0.405 + PITCH * j
