# ----------------------------------------------------------------------------
# duet_core.py  layout of the Duet LNA core from SG13_dev cells
# ----------------------------------------------------------------------------

import os
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402

# The kit's cell library writes each preprocessed cell module to the temporary
# folder under a fixed name and deletes it once loaded, so two drawings at once
# (signoff's fault builds) deleted each other's file. It loads from a folder of
# this run's own.
with tempfile.TemporaryDirectory(prefix="duet_core-") as private:
    tempfile.tempdir = private
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
    tempfile.tempdir = None

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYER = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "extblock":  (111, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS   = ["via1", "via2", "via3", "via4", "topvia1"]

# via: size, space, enclosure below, enclosure above
VIA_RULE = {
    "via1":    (0.19, 0.22, 0.05, 0.05),
    "via2":    (0.19, 0.22, 0.05, 0.05),
    "via3":    (0.19, 0.22, 0.05, 0.05),
    "via4":    (0.19, 0.22, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}

# ----------------------------------------------------------------------------
# Bias devices
# ----------------------------------------------------------------------------

# The bias is redrawn from this table: pMOS in the upper row, nMOS, resistors
# and the filter MIM in the lower row, each row in the order given. Matched
# pairs are listed next to each other, so they are drawn side by side.
# MOS terminals are drain, gate, source, body; others are their two ends.
BIAS = [
    # name    kind    w      l     ng   terminals
    ("Pi1",   "pmos", 40.0,  2.0,  4,   ("na",    "ma",    "tail", "vdd")),
    ("Pi2",   "pmos", 40.0,  2.0,  4,   ("vbias", "mb",    "tail", "vdd")),
    ("Pt",    "pmos", 40.0,  1.0,  4,   ("tail",  "pt",    "vdd",  "vdd")),
    ("Pd",    "pmos", 20.0,  1.0,  2,   ("pt",    "pt",    "vdd",  "vdd")),
    ("Ms3",   "pmos", 1.0,   2.0,  1,   ("nst",   "enb",   "vdd",  "vdd")),
    ("Pu",    "pmos", 1.0,   0.13, 1,   ("pt",    "en",    "vdd",  "vdd")),
    ("Ip",    "pmos", 1.0,   0.13, 1,   ("enb",   "en",    "vdd",  "vdd")),
    ("M2a",   "nmos", 3.8,   0.3,  1,   ("ma",    "vdd",   "vdd",  "vss")),
    ("M2b",   "nmos", 3.8,   0.3,  1,   ("mb",    "vdd",   "vdd",  "vss")),
    ("Mb",    "nmos", 80.0,  0.2,  8,   ("mb",    "vbias", "nr",   "vss")),
    ("R",     "rppd", 2.0,   6.0,  1,   ("nr",    "vss")),
    ("Nl1",   "nmos", 3.0,   2.0,  1,   ("na",    "na",    "vss",  "vss")),
    ("Nl2",   "nmos", 3.0,   2.0,  1,   ("vbias", "na",    "vss",  "vss")),
    ("Ms1",   "nmos", 4.0,   0.13, 1,   ("vdd",   "nst",   "vbias", "vss")),
    ("Ms2",   "nmos", 2.0,   1.0,  1,   ("nst",   "vbias", "vss",  "vss")),
    ("Rt",    "rppd", 0.5,   27.0, 1,   ("pt",    "nt")),
    ("Mt",    "nmos", 5.0,   0.13, 1,   ("nt",    "en",    "vss",  "vss")),
    ("Ms4",   "nmos", 1.0,   0.13, 1,   ("nst",   "enb",   "vss",  "vss")),
    ("Moff",  "nmos", 2.0,   0.13, 1,   ("vbias", "enb",   "vss",  "vss")),
    ("In",    "nmos", 0.5,   0.13, 1,   ("enb",   "en",    "vss",  "vss")),
    ("Cf",    "cmim", 20.0,  20.0, 1,   ("vbias", "vss")),
]

# band switch driver and bleed resistor, drawn in the same way
INVERTER = [
    ("Mp",    "pmos", 2.0,   0.13, 1,   ("bandn", "band",  "vdd", "vdd")),
    ("Mn",    "nmos", 1.0,   0.13, 1,   ("bandn", "band",  "vss", "vss")),
    ("Rb",    "rppd", 0.5,   40.0, 1,   ("nb",    "bandn")),
]

# gain steering drivers, one for each cascode gate line, each line with a MIM over them
GAIN_DRIVERS = [
    ("Gp",    "pmos", 2.0,   0.13, 1,   ("gainb", "gain",  "vdd", "vdd")),
    ("Op",    "pmos", 2.0,   0.13, 1,   ("gout",  "gainb", "vdd", "vdd")),
    ("Vp",    "pmos", 2.0,   0.13, 1,   ("gvdd",  "gain",  "vdd", "vdd")),
    ("Gn",    "nmos", 1.0,   0.13, 1,   ("gainb", "gain",  "vss", "vss")),
    ("On",    "nmos", 1.0,   0.13, 1,   ("gout",  "gainb", "vss", "vss")),
    ("Vn",    "nmos", 1.0,   0.13, 1,   ("gvdd",  "gain",  "vss", "vss")),
]
GATE_NETS = {"out": "gout", "vdd": "gvdd"}
GATE_CAP  = 35.5            # RF ground MIM of each gate line, side

# replica: one finger of M1's kind, drawn among M1's cells
REPLICA = {"w": 10.0, "l": 0.13}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYER[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, name, x1, y1, x2, y2, trans=None):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if trans is not None:
            box = box.transformed(trans)
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            values = {name: (f"{value:g}u" if isinstance(value, float) else value) for name, value in params.items()}
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", values)
        return self.variants[key]

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, name, trans=None):
        found, it = [], cell.begin_shapes_rec(self.layer(name))
        while not it.at_end():
            box = it.shape().dbbox().transformed(it.dtrans())
            found.append(box if trans is None else box.transformed(trans))
            it.next()
        return sorted(set(found), key=lambda box: (box.left, box.bottom))

    def via(self, name, x1, y1, x2, y2, edge=None, trans=None):
        """Fill a box with cuts of one via layer, centred, keeping the larger enclosure all round (or edge, as x and y)."""
        if trans is not None:
            box = pya.DBox(x1, y1, x2, y2).transformed(trans)
            x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
        size, space, below, above = VIA_RULE[name]
        across, along = edge or (max(below, above),) * 2
        x1, x2, y1, y2 = min(x1, x2) + across, max(x1, x2) - across, min(y1, y2) + along, max(y1, y2) - along
        if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
            raise ValueError(f"{name} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f}")
        columns = int((x2 - x1 - size) // (size + space) + 1e-9) + 1
        rows = int((y2 - y1 - size) // (size + space) + 1e-9) + 1
        rise = space
        if name != "topvia1" and columns > 3 and rows > 3:
            # arrays over 3 x 3 keep 0.29 um between rows (Vn.b1)
            rise = 0.29
            rows = int((y2 - y1 - size) // (size + rise) + 1e-9) + 1
        left = round((x1 + x2 - columns * size - (columns - 1) * space) / 2, 3)
        bottom = round((y1 + y2 - rows * size - (rows - 1) * rise) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + rise)
                self.rect(name, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal from low to high over one box, with every via between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.via(VIAS[level], x1, y1, x2, y2)

    def label(self, text, name, x, y):
        self.top.shapes(self.layer(name, 25)).insert(pya.DText(text, pya.DTrans(x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def widen(x1, x2, least=0.6):
    middle, half = (x1 + x2) / 2, max(x2 - x1, least) / 2
    return round(middle - half, 3), round(middle + half, 3)


def mos(sheet, kind, w, l, ng, trans):
    """A plain MOS with its gate, drain and source each brought out on a Metal2 bar."""
    cell = sheet.cell(kind, w=w, l=l, ng=str(ng))
    sheet.place(cell, trans)
    strips = sheet.shapes(cell, "metal1")
    fingers = sheet.shapes(cell, "gatpoly")
    height = strips[0].height()
    sources, drains = strips[0::2], strips[1::2]
    bars = {}

    # gate: poly bar, contacts, Metal1, Via1, Metal2
    left, right = widen(fingers[0].left, fingers[-1].right)
    sheet.rect("gatpoly", left, -0.65, right, -0.12, trans)
    count = int((right - left - 0.30) // 0.34) + 1
    start = (left + right - count * 0.16 - (count - 1) * 0.18) / 2
    for n in range(count):
        sheet.rect("cont", start + n * 0.34, -0.51, start + n * 0.34 + 0.16, -0.35, trans)
    sheet.rect("metal1", left, -0.58, right, -0.28, trans)
    bars["g"] = _bar(sheet, left, -0.58, right, -0.28, trans)

    # drain: a Via1 pad on each drain strip
    middle = height / 2
    for strip in drains:
        centre = strip.center().x
        sheet.rect("metal1", centre - 0.105, middle - 0.22, centre + 0.105, middle + 0.22, trans)
        sheet.rect("via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095, trans)
    left, right = widen(drains[0].left - 0.07, drains[-1].right + 0.07)
    bars["d"] = sheet.rect("metal2", left, middle - 0.15, right, middle + 0.15, trans)

    # source: strips joined above the device
    for strip in sources:
        sheet.rect("metal1", strip.left, height, strip.right, height + 0.35, trans)
    left, right = widen(sources[0].left, sources[-1].right)
    sheet.rect("metal1", left, height + 0.30, right, height + 0.60, trans)
    bars["s"] = _bar(sheet, left, height + 0.30, right, height + 0.60, trans)
    bars["box"] = pya.DBox(strips[0].left - 0.3, -0.65, strips[-1].right + 0.3, height + 0.60).transformed(trans)
    return bars


def _bar(sheet, x1, y1, x2, y2, trans):
    """Via1 row and Metal2 over a Metal1 bar given in a device's frame."""
    box = pya.DBox(x1, y1, x2, y2).transformed(trans)
    sheet.via("via1", box.left, box.bottom, box.right, box.top)
    return sheet.rect("metal2", box.left, box.bottom, box.right, box.top)


def at(x, y, turn=pya.DTrans.R0):
    return pya.DTrans(turn, x, y)


# ----------------------------------------------------------------------------
# Cascode
# ----------------------------------------------------------------------------

RF_CELL = {"w": 20.0, "l": 0.13, "ng": "2", "rfmode": 1}
M1_ROWS = ["dummy"] + ["cell"] * 7 + ["replica"] + ["cell"] * 7 + ["dummy"]
M2_LENGTH = 0.16

# cascode column: the fixed part on vdd, then each steering pair, its out cell first
M2_ROWS = ["dummy"] + ["fixed"] * 2 + ["out", "vdd"] * 3 + ["dummy"]
SHARED  = 0.38      # guard ring overlap of stacked RF cells

# strap columns over an RF cell, from its left edge
GATE_LINE  = (0.76, 0.96)
SOURCE_BAR = (2.0, 5.4)
DRAIN_BAR  = (6.0, 11.05)
OUT_BAR    = (6.0, 8.3)     # M2's drain bar, split for the steered cells
VDD_BAR    = (8.75, 11.05)
GATE_RIGHT = (11.32, 11.52)
RING_RIGHT = (11.93, 12.25)


def rf_stack(sheet, x, y, roles, length=RF_CELL["l"]):
    """RF cells stacked upward on shared guard rings: [(role, y, height, Metal2 strips)]."""
    rows = []
    for role in roles:
        params = dict(RF_CELL, w=REPLICA["w"], ng="1") if role == "replica" else dict(RF_CELL, l=length)
        if role in ("out", "vdd"):
            params["rfmode"] = 0
        cell = sheet.cell("rfnmos", **params)
        sheet.place(cell, at(x, y))
        height = cell.dbbox().height()
        strips = sheet.shapes(cell, "metal2", at(x, y))
        rows.append((role, y, height, sorted(strips, key=lambda box: box.bottom)))
        if role == "dummy":
            sheet.rect("metal1", x + 2.0, y + 0.30, x + 3.0, y + 0.75)
            _to_ring(sheet, x, strips)
        y += height - SHARED
    return rows


def _to_ring(sheet, x, strips):
    """Tie Metal2 strips to the right side of the guard ring."""
    for strip in strips:
        sheet.rect("metal2", strip.right, strip.bottom, x + RING_RIGHT[1], strip.top)
        sheet.rect("via1", x + 11.995, strip.bottom + 0.005, x + 12.185, strip.top - 0.005)
    sheet.rect("metal2", x + RING_RIGHT[0], strips[0].bottom, x + RING_RIGHT[1], strips[-1].top)


def rf_straps(sheet, x, rows, gate_via=True):
    """Gate line vias, and Via2 from the source and drain strips of every working cell to the Metal3 bars."""
    for role, y, height, strips in rows:
        if role != "cell":
            continue
        if gate_via:
            for n in range(int((height - 2.2) // 0.41) + 1):
                sheet.rect("via1", x + 0.765, y + 1.1 + n * 0.41, x + 0.955, y + 1.29 + n * 0.41)
        for index, strip in enumerate(strips):
            bar = SOURCE_BAR if index % 2 == 0 else DRAIN_BAR
            sheet.via("via2", x + bar[0], strip.bottom, x + bar[1], strip.top, edge=(0.05, 0.005))


def cascode_straps(sheet, x, rows):
    """M2's cells: sources to mid, drains to out or vdd, gates to vdd or out to the right on Metal2."""
    stubs = []
    for role, y, height, strips in rows:
        if role == "dummy":
            continue
        for index, strip in enumerate(strips):
            bar = SOURCE_BAR if index % 2 == 0 else (VDD_BAR if role == "vdd" else OUT_BAR)
            sheet.via("via2", x + bar[0], strip.bottom, x + bar[1], strip.top, edge=(0.05, 0.005))
        line, first = (GATE_LINE, 0) if role == "fixed" else (GATE_RIGHT, 1)
        for n in range(first, int((height - 2.2) // 0.41) + 1 - first):
            sheet.rect("via1", x + line[0] + 0.005, y + 1.1 + n * 0.41, x + line[1] - 0.005, y + 1.29 + n * 0.41)
        if role != "fixed":
            sheet.rect("metal2", x + GATE_RIGHT[0], y + 1.0, x + GATE_RIGHT[1], y + height - 1.0)
            stubs.append((role, sheet.rect("metal2", x + GATE_RIGHT[0], y + 1.2, x + 13.2, y + 2.7)))
    return stubs


def cascode(sheet, x, y):
    """M1 and M2 columns side by side, with the feed resistor to the left of M1."""
    first = rf_stack(sheet, x, y, M1_ROWS)
    replica = next(row for row in first if row[0] == "replica")
    # M2's cells are longer than M1's, so their guard rings' contacts do not line up and the columns keep apart
    x2, y2 = x + 12.78, y
    second = rf_stack(sheet, x2, y2, M2_ROWS, M2_LENGTH)
    rf_straps(sheet, x, first)
    anchors_stubs = cascode_straps(sheet, x2, second)
    cells = [row for row in first if row[0] == "cell"]
    low, high = cells[0][1] + 1.0, cells[-1][1] + cells[-1][2] - 1.0
    anchors = {}

    # replica: gate ring to vbias just above the drain, drain out to ma, source to the guard ring
    *_, (source, drain) = replica
    _to_ring(sheet, x, [source])
    tie = sheet.rect("metal2", x - 3.0, drain.top + 0.23, x + GATE_LINE[1], drain.top + 0.53)
    sheet.rect("via1", x + 0.765, tie.bottom + 0.055, x + 0.955, tie.top - 0.055)
    sheet.rect("metal2", x - 3.9, drain.bottom, drain.right, drain.top)
    anchors["ma"] = sheet.rect("metal2", x - 3.9, drain.bottom, x - 3.6, drain.top)

    # gate: Metal2 line broken around the replica's drain and gate tie, Metal3 strap over it
    for bottom, upper in ((low, drain.bottom - 0.30), (tie.top + 0.30, high)):
        sheet.rect("metal2", x + GATE_LINE[0], bottom, x + GATE_LINE[1], upper)
    for _, row_y, height, _ in cells:
        for n in range(int((height - 2.2) // 0.41)):
            sheet.rect("via2", x + 0.765, row_y + 1.305 + n * 0.41, x + 0.955, row_y + 1.495 + n * 0.41)
    anchors["gate"] = sheet.rect("metal3", x - 0.6, low, x + GATE_LINE[1], high)

    # feed resistor: gate end at the bottom, vbias end at the top
    feed = sheet.cell("rppd", w=0.5, l=38.5, b="0")
    y_f = low + 0.43
    sheet.place(feed, at(x - 1.9, y_f))
    sheet.rect("via1", x - 1.745, y_f - 0.375, x - 1.555, y_f - 0.185)
    sheet.rect("metal2", x - 1.85, y_f - 0.43, x - 0.3, y_f - 0.13)
    sheet.rect("via2", x - 0.545, y_f - 0.375, x - 0.355, y_f - 0.185)
    y_t = y_f + 38.5 + 0.28
    sheet.rect("via1", x - 1.745, y_t - 0.095, x - 1.555, y_t + 0.095)
    sheet.rect("metal2", x - 3.0, y_t - 0.15, x - 1.45, y_t + 0.15)
    anchors["vbias"] = sheet.rect("metal2", x - 3.0, tie.bottom, x - 2.7, y_t + 0.15)

    # source and mid: Metal3 bars over the columns, mid bridged to M2's sources
    anchors["src"] = sheet.rect("metal3", x + SOURCE_BAR[0], low, x + SOURCE_BAR[1], high)
    anchors["mid"] = sheet.rect("metal3", x + DRAIN_BAR[0], low, x + DRAIN_BAR[1], high)
    cells2 = [row for row in second if row[0] != "dummy"]
    low2, high2 = cells2[0][1] + 1.0, cells2[-1][1] + cells2[-1][2] - 1.0
    sheet.rect("metal3", x + DRAIN_BAR[0], low2, x2 + SOURCE_BAR[1], high2)
    anchors["out"] = sheet.rect("metal3", x2 + OUT_BAR[0], low2, x2 + OUT_BAR[1], high2)

    # M2's gate line, out above its column, with the steered cells' vdd drains
    top2 = second[-1][1] + second[-1][2]
    anchors["vdd"] = sheet.rect("metal2", x2 + GATE_LINE[0], low2, x2 + GATE_LINE[1], top2 + 2.0)
    sheet.rect("metal3", x2 + VDD_BAR[0], low2, x2 + VDD_BAR[1], top2 + 2.0)
    sheet.rect("metal3", x2 + GATE_LINE[0] - 0.2, top2 + 1.0, x2 + VDD_BAR[1], top2 + 2.0)
    anchors["stubs"] = anchors_stubs
    return anchors


# ----------------------------------------------------------------------------
# Capacitor banks
# ----------------------------------------------------------------------------

OUTSET = 2.6        # dummy bottom plate beyond its MIM, for the TopVia1 tie
GATE_FEED = 10.0    # rppd in each switch's gate, length
STRAP  = 2.0        # TopMetal1 band and plate bridges, height


def bank_width(unit, groups):
    count = sum(group[0] for group in groups)
    return 2 * (OUTSET + 0.6) + (count + 1) * (unit + 1.8) + unit


def bank(sheet, x, y, unit, groups, pin_y, tap, source_vss=False, bleed=True):
    """A row of equal MIM units with bridged top plates, a switch and bleed resistor under each group.

    groups: (units, switch width, fingers, control) from left to right, between two dummy units.
    tap: the side, "left" or "right", where the band leaves the bank over the dummy.
    """
    pitch = unit + 1.8
    count = sum(group[0] for group in groups)
    width = bank_width(unit, groups)
    finger = groups[0][1] / groups[0][2]
    y_switch = y + 21.06 - finger / 2
    y_stack = y_switch + finger + 1.4
    y_unit = y_switch + finger + 3.3
    band_bottom = y_unit + unit + 1.7
    cell = sheet.cell("cmim", w=unit, l=unit)
    plate = sheet.shapes(cell, "topmetal1")[0]
    anchors = {"pins": {}, "groups": [], "right": x + width}

    # vss bus under the resistors, source bus over the switches
    anchors["vss"] = sheet.rect("metal2", x, y, x + width, y + 1.0)
    anchors["source"] = sheet.rect("metal2", x + 0.2, y_switch + finger + 0.3, x + width - 0.2, y_switch + finger + 1.0)

    # units, dummies first and last
    origins = [x + OUTSET + 0.6 + n * pitch for n in range(count + 2)]
    for left in origins:
        sheet.place(cell, at(left, y_unit))

    # top plates: the unit at the tap rises to the band, the others are bridged outward from it
    # The band covers only that unit and its dummy, to keep the fringe of TopMetal1 over
    # bare substrate off the rest of the bank.
    chain = origins[1:count + 1]
    if tap == "right":
        chain = chain[::-1]
    level = y_unit + (plate.bottom + plate.top) / 2
    for step, left in enumerate(chain):
        if step == 0:
            sheet.rect("topmetal1", left + plate.left, y_unit + plate.bottom, left + plate.right, band_bottom)
        else:
            sheet.rect("topmetal1", chain[step - 1] + unit / 2, level - STRAP / 2, left + unit / 2, level + STRAP / 2)
    end = chain[0]
    if tap == "left":
        anchors["band"] = sheet.rect("topmetal1", x, band_bottom, end + plate.right, band_bottom + STRAP)
    else:
        anchors["band"] = sheet.rect("topmetal1", end + plate.left, band_bottom, x + width, band_bottom + STRAP)

    # dummies tied to the outer edges
    for left, outward in ((origins[0], -1), (origins[-1] + unit, 1)):
        edge = left + outward * (OUTSET + 0.6)
        sheet.rect("metal5", left, y_unit - 0.6, edge, y_unit + unit + 0.6)
        middle = y_unit + unit / 2
        via = edge - outward * 0.5
        sheet.rect("topvia1", via, middle - 0.21, via - outward * 0.42, middle + 0.21)
        inner = left + (plate.left if outward < 0 else plate.right - unit)
        sheet.rect("topmetal1", edge - outward * 0.08, y_unit + plate.bottom, inner, y_unit + plate.top)
        sheet.stack("metal3", "metal5", edge - outward * 0.1, y_unit - 0.5, edge - outward * 1.5, y_unit + 0.7)
        sheet.rect("metal3", edge - outward * 0.3, y, edge - outward * 0.9, y_unit)
        sheet.via("via2", edge - outward * 0.3, y, edge - outward * 0.9, y + 1.0)
        if source_vss:
            sheet.via("via2", edge - outward * 0.3, y_switch + finger + 0.3, edge - outward * 0.9, y_switch + finger + 1.0)

    # groups: merged bottom plates, switch, bleed resistor
    feed = sheet.cell("rppd", w=0.5, l=20.0, b="0")
    gate_feed = sheet.cell("rppd", w=0.5, l=GATE_FEED, b="0")
    tap_length = 0.78
    start = 1
    for units, w, ng, control in groups:
        left, right = origins[start] - 0.6, origins[start + units - 1] + unit + 0.6
        anchors["groups"].append(sheet.rect("metal5", left, y_stack, right, y_unit + unit + 0.6))
        start += units
        x_switch = left + 0.8
        bars = mos(sheet, "nmos", w, 0.13, ng, at(x_switch, y_switch))
        drain, gate = bars["d"], bars["g"]
        x_feed = bars["box"].right + 1.1
        middle = drain.center().y
        if bleed:
            sheet.place(feed, at(x_feed, y + 0.78))
            sheet.rect("metal2", drain.left, drain.bottom, x_feed + 0.5, drain.top)
            sheet.rect("via1", x_feed + 0.155, middle - 0.095, x_feed + 0.345, middle + 0.095)
            sheet.rect("via1", x_feed + 0.155, y + 0.405, x_feed + 0.345, y + 0.595)

        # drain: up to the plates
        centre = drain.center().x
        sheet.rect("via2", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        sheet.rect("metal3", centre - 0.25, middle - 0.15, centre + 0.25, y_stack + 1.2)
        sheet.stack("metal3", "metal5", centre - 0.6, y_stack, centre + 0.6, y_stack + 1.2)

        # gate: through its feed resistor, hung beside the switch, back under the gate to the pin row
        x_gate, y_gate = x_feed + 1.6, gate.center().y
        y_body = y_gate - 0.28 - GATE_FEED
        y_pin = y_body - 0.28
        sheet.place(gate_feed, at(x_gate, y_body))
        sheet.rect("metal2", gate.right, gate.bottom, x_gate + 0.5, gate.top)
        for level in (y_gate, y_pin):
            sheet.rect("via1", x_gate + 0.155, level - 0.095, x_gate + 0.345, level + 0.095)
        x_riser = gate.left + 0.3
        sheet.rect("metal2", x_riser - 0.25, y_pin - 0.15, x_gate + 0.5, y_pin + 0.15)
        sheet.rect("via2", x_riser - 0.095, y_pin - 0.095, x_riser + 0.095, y_pin + 0.095)
        anchors["pins"][control] = sheet.rect("metal3", x_riser - 0.25, pin_y, x_riser + 0.25, y_pin + (0.15 if pin_y < y_pin else -0.15))

        # substrate tap under the switch
        tap_top = y_switch - 1.2
        tap = sheet.cell("ptap1", w=max(bars["box"].width() - 0.6, 0.78), l=tap_length)
        sheet.place(tap, at(bars["box"].left + 0.3, tap_top - tap_length))
        sheet.rect("metal1", bars["box"].left + 0.38, y + 0.1, bars["box"].left + 0.78, tap_top - 0.1)
        sheet.rect("via1", bars["box"].left + 0.485, y + 0.3, bars["box"].left + 0.675, y + 0.49)
    anchors["unit_y"] = y_unit
    return anchors


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

TRACK = 0.8         # channel pitch, Metal4 tracks 0.4 wide


def two_rows(sheet, x, y, table):
    """A device table in two rows about a channel of Metal4 tracks, each row with its own track per net."""
    lower_nets = {net for row in table if row[1] not in ("pmos", "cmim") for net in row[5]} | {"vss"}
    lower_nets |= {row[5][0] for row in table if row[1] == "cmim"}
    upper_nets = {net for row in table if row[1] == "pmos" for net in row[5]} | {"vdd"}
    order = ["vss"] + sorted((lower_nets | upper_nets) - {"vss", "vdd"}) + ["vdd"]
    channel = y + 1.0
    levels = [(net, "lower") for net in order if net in lower_nets] + [(net, "upper") for net in order if net in upper_nets]
    track_y = {key: channel + n * TRACK for n, key in enumerate(levels)}
    top = channel + len(levels) * TRACK
    drops = []
    rows = {"upper": x, "lower": x}
    filter_cap = None
    for name, kind, w, l, ng, terminals in table:
        if kind == "cmim":
            filter_cap = (w, l, terminals)
            continue
        row = "upper" if kind == "pmos" else "lower"
        left = rows[row]
        trans = at(left, top + 1.0) if row == "upper" else at(left, channel - 1.0, pya.DTrans.M0)
        found = []
        if kind == "rppd":
            right = _resistor(sheet, w, l, left, trans, terminals, found)
        else:
            right = _biased_mos(sheet, kind, w, l, ng, left, trans, terminals, found)
        drops += [(net, row, point) for net, point in found]
        rows[row] = right + 2.0
    end = max(rows.values())

    # tracks, joined at the left end where a net is in both rows
    tracks = {}
    for key, level in track_y.items():
        tracks[key] = sheet.rect("metal4", x - 1.0 - len(order) * TRACK, level, end + 1.0, level + 0.4)
    for n, net in enumerate(order):
        if net in lower_nets and net in upper_nets:
            tie = x - 1.2 - n * TRACK
            low, high = track_y[net, "lower"] + 0.2, track_y[net, "upper"] + 0.2
            sheet.rect("metal3", tie - 0.15, low - 0.15, tie + 0.15, high + 0.15)
            for level in (low, high):
                sheet.rect("via3", tie - 0.095, level - 0.095, tie + 0.095, level + 0.095)

    # each drop from its bar to its own row's track
    for net, row, point in drops:
        x_drop, y_bar = point.x, point.y
        level = track_y[net, row] + 0.2
        sheet.rect("via2", x_drop - 0.095, y_bar - 0.095, x_drop + 0.095, y_bar + 0.095)
        sheet.rect("metal3", x_drop - 0.15, min(y_bar, level) - 0.15, x_drop + 0.15, max(y_bar, level) + 0.15)
        sheet.rect("via3", x_drop - 0.095, level - 0.095, x_drop + 0.095, level + 0.095)

    anchors = {"tracks": {}}
    right = end + 1.0
    if filter_cap:
        right = _filter(sheet, end, channel, top, track_y, filter_cap)
    for (net, row), track in tracks.items():
        anchors["tracks"][net, row] = sheet.rect("metal4", track.left, track.bottom, right, track.top)
    return anchors


def _filter(sheet, end, channel, top, track_y, filter_cap):
    """The filter MIM beside the rows, its plates down to their lower tracks."""
    w, l, (plate_net, bottom_net) = filter_cap
    cell = sheet.cell("cmim", w=w, l=l)
    left, low = end + 4.0, (channel + top) / 2 - l / 2
    sheet.place(cell, at(left, low))
    plate = sheet.shapes(cell, "topmetal1", at(left, low))[0]
    sheet.rect("metal5", left - 2.6, low - 0.6, left, low + l + 0.6)
    level = track_y[bottom_net, "lower"]
    sheet.via("via4", left - 2.6, level, left - 0.6, level + 0.4, edge=(0.05, 0.105))
    level = track_y[plate_net, "lower"]
    sheet.rect("metal5", left - 6.0, level - 0.8, left - 3.2, level + 1.2)
    sheet.rect("topmetal1", left - 6.0, level - 0.7, plate.left + 1.0, level + 1.1)
    sheet.rect("topvia1", left - 5.0, level - 0.01, left - 4.58, level + 0.41)
    sheet.via("via4", left - 6.0, level, left - 3.2, level + 0.4, edge=(0.05, 0.105))
    return left + w + 0.6


def _biased_mos(sheet, kind, w, l, ng, left, trans, terminals, found):
    """A MOS between body taps, with a drop for each tap, the gate, the drain and the source."""
    drain_net, gate_net, source_net, body_net = terminals
    height = w / ng
    tap_height = max(height, 1.0)
    tap = sheet.cell("ntap1" if kind == "pmos" else "ptap1", w=1.0 if kind == "pmos" else 0.78, l=tap_height)
    bars = mos(sheet, kind, w, l, ng, trans * at(2.2, 0.0))
    local = {key: bars[key].transformed(trans.inverted()) for key in ("g", "d", "s", "box")}
    gate_x, source_x = 1.5, local["box"].right + 0.3
    sheet.rect("metal2", gate_x - 0.3, local["g"].bottom, local["g"].right, local["g"].top, trans)
    sheet.rect("metal2", local["s"].left, local["s"].bottom, source_x + 0.3, local["s"].top, trans)
    found += [(gate_net, trans * pya.DPoint(gate_x, local["g"].center().y)),
              (drain_net, trans * pya.DPoint(local["d"].center().x, local["d"].center().y)),
              (source_net, trans * pya.DPoint(source_x, local["s"].center().y))]

    # taps: one on the left, and one on the right of a device too wide for one
    taps = [0.0] + ([source_x + 0.8] if local["box"].width() > 14.0 else [])
    for tap_x in taps:
        sheet.place(tap, trans * at(tap_x, 0.0))
        sheet.rect("via1", tap_x + 0.4, 0.30, tap_x + 0.59, 0.49, trans)
        sheet.rect("metal2", tap_x + 0.35, 0.25, tap_x + 0.65, 0.75, trans)
        found.append((body_net, trans * pya.DPoint(tap_x + 0.5, 0.5)))
    right = taps[-1] + 1.0 if len(taps) > 1 else source_x + 0.3
    if kind == "pmos":
        sheet.rect("nwell", -0.4, -0.4, max(local["box"].right, right + 0.4), tap_height + 0.4, trans)
    return (trans * pya.DPoint(right, 0)).x


def _resistor(sheet, w, l, left, trans, terminals, found):
    """A straight rppd with a pad at each end, brought to the channel at either side."""
    cell = sheet.cell("rppd", w=w, l=l, b="0")
    sheet.place(cell, trans * at(1.0, 0.0))
    for net, middle, x1, x2, local_x in ((terminals[0], -0.28, 0.3, 1.0 + w, 0.45), (terminals[1], l + 0.28, 1.0, 1.7 + w, 1.55 + w)):
        sheet.via("via1", 1.02, middle - 0.15, 0.98 + w, middle + 0.15, edge=(0.05, 0.055), trans=trans)
        sheet.rect("metal2", x1, middle - 0.15, x2, middle + 0.15, trans)
        found.append((net, trans * pya.DPoint(local_x, middle)))
    return (trans * pya.DPoint(1.7 + w, 0)).x


def rf_grounds(sheet, x, tracks):
    """One MIM for each cascode gate line, laid over the drivers: bottom plate on the line, top plate on vss."""
    cell = sheet.cell("cmim", w=GATE_CAP, l=GATE_CAP)
    vss = tracks["vss", "lower"]
    middle = (min(track.bottom for track in tracks.values()) + max(track.top for track in tracks.values())) / 2
    low = middle - GATE_CAP / 2
    left, bridge = x + 0.8, None
    for net in GATE_NETS.values():
        line = tracks[net, "lower"]
        sheet.place(cell, at(left, low))
        plate = sheet.shapes(cell, "topmetal1", at(left, low))[0]
        sheet.rect("metal5", left - 2.6, low - 0.6, left, low + GATE_CAP + 0.6)
        sheet.via("via4", left - 2.6, line.bottom, left - 0.6, line.top, edge=(0.05, 0.105))
        sheet.rect("metal5", left - 5.4, vss.bottom - 0.8, left - 3.0, vss.top + 1.2)
        sheet.via("via4", left - 5.4, vss.bottom, left - 3.0, vss.top, edge=(0.05, 0.105))
        sheet.rect("topvia1", left - 4.6, vss.bottom - 0.01, left - 4.18, vss.bottom + 0.41)
        sheet.rect("topmetal1", bridge if bridge is not None else left - 5.4, vss.bottom - 0.7, plate.left + 1.0, vss.top + 1.1)
        bridge = plate.right - 1.0
        left += GATE_CAP + 6.4
    return left - 6.4 + 0.6


# ----------------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------------

DECAP  = {"unit": 74.5, "columns": 3, "rows": 4}
DAMPER = {"w": 475.0, "l": 1.0, "ng": 38, "columns": 4}
DAMPER_R = {"w": 60.0, "l": 0.5}


def decap(sheet, x, y):
    """MIM array on one Metal5 plate (vss) and bridged TopMetal1 plates (vdd), supply spines below it."""
    unit, pitch = DECAP["unit"], DECAP["unit"] + 1.8
    cell = sheet.cell("cmim", w=unit, l=unit)
    plate = sheet.shapes(cell, "topmetal1")[0]
    width = (DECAP["columns"] - 1) * pitch + unit
    height = (DECAP["rows"] - 1) * pitch + unit
    for column in range(DECAP["columns"]):
        for row in range(DECAP["rows"]):
            left, bottom = x + column * pitch, y + row * pitch
            sheet.place(cell, at(left, bottom))
            middle_x, middle_y = left + unit / 2, bottom + unit / 2
            if column:
                sheet.rect("topmetal1", left - pitch + plate.right - 1.0, middle_y - 10.0, left + plate.left + 1.0, middle_y + 10.0)
            if row:
                sheet.rect("topmetal1", middle_x - 10.0, bottom - pitch + plate.top - 1.0, middle_x + 10.0, bottom + plate.bottom + 1.0)
    anchors = {"box": pya.DBox(x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)}
    sheet.rect("metal5", x - 0.6, y - 4.4, x + width + 0.6, y + height + 2.6)

    # spines: vss under the plate's lower edge, vdd below it through TopMetal1 tabs
    anchors["vss"] = sheet.rect("metal4", x - 0.6, y - 4.2, x + width + 0.6, y - 2.8)
    sheet.via("via4", x - 0.6, y - 4.2, x + width + 0.6, y - 2.8)
    anchors["vdd"] = sheet.rect("metal4", x - 0.6, y - 8.8, x + width + 0.6, y - 7.2)
    for column in range(DECAP["columns"]):
        middle = x + column * pitch + unit / 2
        sheet.rect("topmetal1", middle - 4.0, y - 9.0, middle + 4.0, y + plate.bottom + 1.0)
        sheet.rect("metal5", middle - 4.0, y - 9.0, middle + 4.0, y - 7.0)
        sheet.via("topvia1", middle - 4.0, y - 9.0, middle + 4.0, y - 7.0, edge=(0.42, 0.42))
        sheet.via("via4", middle - 4.0, y - 8.8, middle + 4.0, y - 7.2)
    anchors["top"] = y + height + 2.6
    anchors["plate"] = x + (DECAP["columns"] - 1) * pitch + plate.right
    return anchors


def damper(sheet, x, y, plate_right):
    """Gate-oxide damping leg above the MIM array: nMOS rows on a shared tap, the resistor above them."""
    w, l, ng = DAMPER["w"], DAMPER["l"], DAMPER["ng"]
    height = w / ng
    cell_width = ng * (l + 0.38) + 0.3
    first, second = y + 1.5, y + 1.5 + 2 * height + 3.2
    gates, ends = [], []
    for row, (origin, turn) in enumerate(((first, pya.DTrans.R0), (second, pya.DTrans.M0))):
        for column in range(DAMPER["columns"]):
            left = x + column * (cell_width + 2.0)
            bars = mos(sheet, "nmos", w, l, ng, at(left, origin, turn))
            gates.append(bars["g"])
            ends.append(left + cell_width)
            if row == 0:
                tap = sheet.cell("ptap1", w=cell_width - 0.6, l=0.8)
                sheet.place(tap, at(left + 0.3, first + height + 1.2))
                for n in range(3):
                    x_line = left + cell_width * (2 * n + 1) / 6
                    sheet.rect("metal3", x_line - 0.3, y - 1.0, x_line + 0.3, second)
                    sheet.stack("metal3", "metal5", x_line - 0.6, y - 2.4, x_line + 0.6, y - 1.0)
                    for level in (bars["d"].center().y, bars["s"].center().y, first + height + 1.6,
                                  second - height - 0.45, second - height / 2):
                        sheet.via("via2", x_line - 0.3, level - 0.15, x_line + 0.3, level + 0.15, edge=(0.05, 0.055))
                    sheet.rect("via1", x_line - 0.095, first + height + 1.505, x_line + 0.095, first + height + 1.695)
                    sheet.rect("metal2", x_line - 0.3, first + height + 1.3, x_line + 0.3, first + height + 1.9)
    end = max(ends)

    # gate lines joined at the right end, up to the resistor
    low = sheet.rect("metal2", x, first - 0.58, end + 2.0, first - 0.28)
    high = sheet.rect("metal2", x, second + 0.28, end + 2.0, second + 0.58)
    sheet.rect("metal3", end + 1.2, low.bottom, end + 1.8, high.top + 2.0)
    for bar in (low, high):
        sheet.via("via2", end + 1.2, bar.bottom, end + 1.8, bar.top, edge=(0.05, 0.055))
    resistor = sheet.cell("rppd", w=DAMPER_R["w"], l=DAMPER_R["l"], b="0")
    y_r = high.top + 2.5
    x_r = end + 1.8 - DAMPER_R["w"]
    sheet.place(resistor, at(x_r, y_r))
    sheet.via("via1", x_r + 0.02, y_r - 0.43, x_r + DAMPER_R["w"] - 0.02, y_r - 0.13, edge=(0.05, 0.055))
    sheet.rect("metal2", x_r + 0.02, y_r - 0.43, end + 1.8, y_r - 0.13)
    sheet.via("via2", end + 1.2, y_r - 0.43, end + 1.8, y_r - 0.13, edge=(0.05, 0.055))
    sheet.rect("metal3", end + 1.2, high.top, end + 1.8, y_r - 0.13)

    # supply end: TopMetal1 from the MIM plates, down to Metal1 on the pad
    pad_y = y_r + DAMPER_R["l"] + 0.13
    vdd_top = pad_y + 7.0
    sheet.via("via1", x_r + 0.02, pad_y, x_r + DAMPER_R["w"] - 0.02, pad_y + 0.30, edge=(0.05, 0.055))
    sheet.rect("metal2", x_r + 0.02, pad_y, x_r + DAMPER_R["w"] - 0.02, pad_y + 0.30)
    sheet.stack("metal2", "metal5", x_r + 0.02, pad_y, x_r + 8.0, pad_y + 2.5)
    sheet.rect("topmetal1", x_r, pad_y - 0.5, x_r + 8.0, vdd_top)
    sheet.via("topvia1", x_r, pad_y, x_r + 8.0, pad_y + 2.5, edge=(0.42, 0.42))
    sheet.rect("topmetal1", plate_right - 8.0, y - 10.0, plate_right, vdd_top)
    return sheet.rect("topmetal1", x_r, vdd_top - 4.0, plate_right, vdd_top)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

PORTS = ["gate", "src", "out", "sec", "vdd", "vss", "band", "sec0", "sec1", "sec2", "sec3", "gs0", "gs1", "gs2", "gs3",
         "en", "gain"]
TRIM_GS  = {"unit": 5.0, "groups": [(8, 184.0, 16, "gs3"), (4, 92.0, 8, "gs2"), (2, 46.0, 4, "gs1"), (1, 23.0, 2, "gs0")]}
TRIM_SEC = {"unit": 4.74, "groups": [(8, 80.0, 16, "sec3"), (4, 40.0, 8, "sec2"), (2, 20.0, 4, "sec1"), (1, 10.0, 2, "sec0")]}
BAND     = {"unit": 9.6, "groups": [(8, 80.0, 16, "band")]}
FIXED    = (3.68, 7.0)      # gate-source MIM beside trim_gs, width and height, or None


def core(sheet):
    labels = {}

    # bias above trim_gs, drawn first so that the cascode's vbias and ma lines keep clear of it
    ref = two_rows(sheet, 14.0, 112.0, BIAS)
    bias_right = max(track.right for track in ref["tracks"].values())
    enable = ref["tracks"]["en", "lower"]
    labels["en"] = ("metal4", enable.left + 0.5, enable.center().y)

    # gate-source bank and its fixed MIM, the cascode to their right
    gs = bank(sheet, 0.0, 3.0, TRIM_GS["unit"], TRIM_GS["groups"], 0.0, "right")
    band, source = gs["band"], gs["source"]
    right = gs["right"]
    if FIXED:
        x_fixed = right + 2.0
        fixed = sheet.cell("cmim", w=FIXED[0], l=FIXED[1])
        sheet.place(fixed, at(x_fixed, gs["unit_y"]))
        plate = sheet.shapes(fixed, "topmetal1", at(x_fixed, gs["unit_y"]))[0]
        sheet.rect("topmetal1", plate.left, plate.bottom, plate.right, band.bottom)
        sheet.rect("metal5", x_fixed - 0.6, source.bottom - 0.2, x_fixed + FIXED[0] + 0.6, gs["unit_y"])
        sheet.stack("metal2", "metal5", x_fixed - 0.6, source.bottom - 0.2, x_fixed + FIXED[0] + 0.6, source.top + 0.2)
        right = x_fixed + FIXED[0]
    x_m1 = max(right + 5.8, bias_right + 8.2)
    y_m1 = source.top + 0.69
    amp = cascode(sheet, x_m1, y_m1)

    # gate: the band straight to M1's gate strap, the port at M1
    sheet.rect("topmetal1", band.right, band.bottom, x_m1 - 0.6, band.top)
    sheet.stack("metal3", "topmetal1", x_m1 - 3.6, band.bottom, x_m1 - 0.6, band.top)
    labels["gate"] = ("topmetal1", x_m1 - 2.1, band.center().y)

    # source: the bank's source bus to M1's source bar, and down to the bottom edge
    sheet.rect("metal2", source.right, source.bottom, amp["src"].right, source.top)
    sheet.via("via2", amp["src"].left, source.bottom, amp["src"].right, source.top)
    sheet.rect("metal3", amp["src"].left, 0.0, amp["src"].right, amp["src"].bottom)
    labels["src"] = ("metal3", amp["src"].center().x, 0.5)
    for control, riser in gs["pins"].items():
        labels[control] = ("metal3", riser.center().x, 0.5)

    # right edge: the band bank ends it, unless trim_sec needs more room beside M2's gate riser
    x_band = x_m1 + 25.9
    out_right = x_band + bank_width(BAND["unit"], BAND["groups"])
    gate2 = amp["vdd"]
    sec_width = bank_width(TRIM_SEC["unit"], TRIM_SEC["groups"])
    x_sec, x_vss = out_right - 4.0 - sec_width, out_right - 2.1
    if x_sec < gate2.right + 2.2:
        # trim_sec then overhangs the band bank, and the vss link beside it passes outside that bank
        x_sec = gate2.right + 2.2
        x_vss = max(x_sec + sec_width + 1.9, out_right + 0.5)
    edge = max(out_right, x_vss + 2.1)

    # vss rail along the bottom, M1's guard ring down to it
    rail = sheet.rect("metal2", 0.0, 3.0, edge, 4.0)
    sheet.rect("via1", x_m1 + 8.4, y_m1 + 0.1, x_m1 + 8.59, y_m1 + 0.29)
    sheet.rect("metal2", x_m1 + 8.2, 3.0, x_m1 + 8.8, y_m1 + 0.34)
    labels["vss"] = ("metal2", 0.5, 3.5)

    # band bank at the output, its driver and bleed resistor above it
    x_driver = x_band + 23.5
    driver = two_rows(sheet, x_driver, 87.0, INVERTER)
    tracks = driver["tracks"]
    out = bank(sheet, x_band, 3.0, BAND["unit"], BAND["groups"], tracks["band", "lower"].center().y + 0.15, "left",
               source_vss=True, bleed=False)
    riser = out["pins"]["band"]
    level = tracks["band", "lower"]
    sheet.rect("metal4", riser.left - 0.2, level.bottom, level.right, level.top)
    sheet.rect("via3", riser.center().x - 0.095, level.center().y - 0.095, riser.center().x + 0.095, level.center().y + 0.095)
    group = out["groups"][0]
    level = tracks["nb", "lower"]
    sheet.rect("metal5", x_driver + 4.0, group.top - 1.0, x_driver + 8.0, level.top + 0.5)
    sheet.via("via4", x_driver + 4.0, level.bottom, x_driver + 8.0, level.top, edge=(0.05, 0.105))
    sheet.stack("metal3", "topmetal1", amp["out"].left, out["band"].bottom, amp["out"].right, out["band"].top)
    sheet.rect("topmetal1", amp["out"].left, out["band"].bottom, out["band"].left, out["band"].top)
    labels["out"] = ("topmetal1", out["band"].right - 1.0, out["band"].center().y)
    sheet.rect("metal4", level.right, tracks["band", "lower"].bottom, edge, tracks["band", "lower"].top)
    labels["band"] = ("metal4", edge - 0.5, tracks["band", "lower"].center().y)

    # gain drivers above the band bank, the steered cells' gate stubs joined beside M2's column
    steer = two_rows(sheet, x_driver + 16.0, 61.0, GAIN_DRIVERS)
    grounds = rf_grounds(sheet, x_driver + 16.0, steer["tracks"])
    x_join = {net: amp["stubs"][0][1].right + 0.6 + n * 1.2 for n, net in enumerate(GATE_NETS.values())}
    for role, stub in amp["stubs"]:
        net = GATE_NETS[role]
        sheet.rect("metal2", stub.right, stub.bottom, x_join[net] + 0.3, stub.top)
        sheet.via("via2", x_join[net] - 0.3, stub.bottom, x_join[net] + 0.3, stub.top, edge=(0.05, 0.055))
    for net, x_line in x_join.items():
        level = steer["tracks"][net, "lower"]
        stubs = [stub for role, stub in amp["stubs"] if GATE_NETS[role] == net]
        sheet.rect("metal3", x_line - 0.3, stubs[0].bottom, x_line + 0.3, level.top + 0.1)
        sheet.via("via3", x_line - 0.3, level.bottom, x_line + 0.3, level.top, edge=(0.05, 0.105))
        sheet.rect("metal4", x_line - 0.3, level.bottom, grounds, level.top)
    sheet.rect("metal4", steer["tracks"]["vss", "lower"].left, steer["tracks"]["vss", "lower"].bottom,
               grounds, steer["tracks"]["vss", "lower"].top)
    gain = steer["tracks"]["gain", "lower"]
    labels["gain"] = ("metal4", gain.left + 0.5, gain.center().y)

    # secondary bank above the driver, its codes out to the right edge
    y_sec = 104.0
    sec = bank(sheet, x_sec, y_sec, TRIM_SEC["unit"], TRIM_SEC["groups"], y_sec - 3.5, "right", source_vss=True)
    for n, (control, riser) in enumerate(sorted(sec["pins"].items(), key=lambda item: -item[1].left)):
        low = riser.bottom - n * TRACK
        sheet.rect("metal3", riser.left, low, riser.right, riser.bottom)
        line = sheet.rect("metal4", riser.left, low, edge, low + 0.4)
        sheet.rect("via3", riser.center().x - 0.095, low + 0.105, riser.center().x + 0.095, low + 0.295)
        labels[control] = ("metal4", edge - 0.5, line.center().y)
    sheet.rect("topmetal1", sec["band"].right, sec["band"].bottom, edge, sec["band"].top)
    labels["sec"] = ("topmetal1", edge - 1.0, sec["band"].center().y)
    sheet.rect("metal2", sec["vss"].right, sec["vss"].bottom, edge, sec["vss"].top)

    # vbias down to the feed resistor and ma down to the replica
    for net in ("vbias", "ma"):
        level = ref["tracks"][net, "lower"]
        line = amp[net]
        sheet.rect("metal2", line.left, line.top, line.right, level.top + 0.3)
        sheet.stack("metal2", "metal4", line.left - 0.3, level.bottom, line.right + 0.3, level.top)
        sheet.rect("metal4", level.right, level.bottom, line.right + 0.3, level.top)

    # decoupling and damping leg above everything
    x_decap, y_decap = 6.0, 165.0
    supply = decap(sheet, x_decap, y_decap)
    top = damper(sheet, x_decap, supply["top"], supply["plate"])
    labels["vdd"] = ("topmetal1", top.right - 1.0, top.center().y)

    # supply links: bias on the left, driver, rail and trim_sec on the right, M2's gate in the middle
    for net, x_link in (("vss", 0.8), ("vdd", 1.8)):
        level = ref["tracks"][net, "lower" if net == "vss" else "upper"]
        spine = supply[net]
        sheet.rect("metal4", x_link - 0.3, level.bottom, level.left, level.top)
        sheet.rect("metal3", x_link - 0.3, level.bottom, x_link + 0.3, spine.top)
        sheet.rect("metal4", x_link - 0.3, spine.bottom, spine.left, spine.top)
        for box in (level, spine):
            sheet.via("via3", x_link - 0.3, box.bottom, x_link + 0.3, box.top, edge=(0.05, 0.105))
    for net, x_link in (("vss", x_vss), ("vdd", edge - 0.7)):
        spine = supply[net]
        sheet.rect("metal4", spine.right, spine.bottom, x_link + 0.3, spine.top)
        sheet.rect("metal3", x_link - 0.3, rail.bottom if net == "vss" else tracks["vdd", "upper"].bottom, x_link + 0.3, spine.top)
        sheet.via("via3", x_link - 0.3, spine.bottom, x_link + 0.3, spine.top, edge=(0.05, 0.105))
        for row in ("lower", "upper"):
            if (net, row) in tracks:
                level = tracks[net, row]
                sheet.rect("metal4", level.right, level.bottom, x_link + 0.3, level.top)
                sheet.via("via3", x_link - 0.3, level.bottom, x_link + 0.3, level.top, edge=(0.05, 0.105))
    for box in (rail, sec["vss"]):
        sheet.via("via2", x_vss - 0.3, box.bottom, x_vss + 0.3, box.top, edge=(0.05, 0.105))
    for net, x_link in (("vss", x_vss), ("vdd", edge - 0.7)):
        level = steer["tracks"][net, "lower" if net == "vss" else "upper"]
        above = tracks["vdd", "upper"] if net == "vdd" else level
        sheet.rect("metal4", level.right, level.bottom, x_link + 0.3, level.top)
        sheet.rect("metal3", x_link - 0.3, level.bottom, x_link + 0.3, above.top)
        sheet.via("via3", x_link - 0.3, level.bottom, x_link + 0.3, level.top, edge=(0.05, 0.105))
    spine = supply["vdd"]
    sheet.stack("metal2", "metal3", gate2.left - 0.2, gate2.top - 1.0, gate2.right + 0.2, gate2.top)
    sheet.rect("metal3", gate2.left - 0.2, gate2.top - 1.0, gate2.right + 0.2, spine.top)
    sheet.via("via3", gate2.left - 0.2, spine.bottom, gate2.right + 0.2, spine.top, edge=(0.005, 0.05))

    for name in PORTS:
        layer, x, y = labels[name]
        sheet.label(name, layer, x, y)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/duet_core.gds"
    sheet = Sheet("duet_core")
    core(sheet)
    sheet.write(path)


if __name__ == "__main__":
    main()
