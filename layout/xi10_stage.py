# ------------------------------------------------------------------------------
# xi10_stage.py
# Drawn xi10 core from the kit's PCells
# ------------------------------------------------------------------------------
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db

sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # registers SG13_dev

# ------------------------------------------------------------------------------
# T-switch and trip-point hold, as in spice/xi10_stage.spice
# ------------------------------------------------------------------------------
# These sizes still move with the offset work. Devices are listed from the
# output inwards, and the one on the summing node comes last, next to the edge.
# name, PCell, w and l (um), drain, gate, source
T_SWITCH = {
    "rs1": ("nmos", 0.15, 0.13, "out", "phi1e", "mid"),
    "rs2": ("nmos", 0.15, 0.13, "mid", "phi1e", "sum"),
}
HOLD_NET = "mid"         # top plate of xch
HOLD_CAP = 25.7          # xch, square (um)

# ------------------------------------------------------------------------------
# Fixed sizes (um)
# ------------------------------------------------------------------------------
C_UNIT = 11.49           # C1 and C2 unit
DAC_UNIT = 1.15          # DAC unit
DAC_PITCH = 3.28         # TopMetal1 width and space, a strip for every column
C_PITCH = 14.5

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {level: (number, 25) for level, (number, _) in METAL.items()}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("xi10_stage")
pcells = {}


def shapes(layer):
    return top.shapes(layout.layer(*layer))


def rect(layer, x1, y1, x2, y2):
    shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(level, text, x, y):
    shapes(LABEL[level]).insert(db.DText(text, x, y))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Metal pads hold the minimum area (0.144 um2) on every level up to Metal5.
def via(level, x, y):
    """Via from metal level to level + 1, with its pads."""
    if level == 5:
        square(VIA[5], x, y, 0.42)
        square(METAL[5], x, y, 0.62)
        square(METAL[6], x, y, 1.64)
        return
    square(VIA[level], x, y, 0.19)
    square(METAL[level], x, y, 0.32 if level == 1 else 0.38)
    square(METAL[level + 1], x, y, 0.38)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def wire(level, x1, y1, x2, y2, width):
    """Straight wire, extended by half its width at both ends."""
    half = width / 2
    rect(METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pcell(name, **params):
    """One kit PCell variant, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"xi10_stage.py: the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def extent(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [box.to_dtype(layout.dbu) for box in (poly.bbox() for poly in region.merged().each())]


# ------------------------------------------------------------------------------
# Transistor band
# ------------------------------------------------------------------------------
# Sources and drains run up to the upper channel, gates down to the lower one,
# so the summing node (a gate) and the output (a drain) sit on either side of
# the device row. The p side is the n side mirrored about x = 0.
DEVICE_Y = 9.0
UPPER = ["pcas", "ncas", "mid", "hold", "fb", "bot", "out", "micp", "micn", "vref", "vdd", "vss"]
LOWER = ["vbp", "vcp", "vcn", "phi1", "phi1b", "phi2", "phi2b", "phi1e", "vss_low", "sum"]
SIDE_NETS = {"pcas", "ncas", "mid", "hold", "fb", "bot", "out", "sum"}
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
UPPER_Y = {net: 13.0 + TRACK_PITCH * index for index, net in enumerate(UPPER)}
LOWER_Y = {net: 7.2 - TRACK_PITCH * index for index, net in enumerate(LOWER)}
BAND_TOP = max(UPPER_Y.values()) + 1.0
GLOBAL_END = 74.0
RISER_X = 103.0          # clear of the C row's end dummies
VERTICAL_X = {"bot": 86.0, "fb": 85.0, HOLD_NET: 84.0}

# name, PCell, w, l, drain, gate, source; mic1 is the input sampled in phi1
DEVICES = {
    "sw1n": ("nmos", 0.5, 0.13, "mic1", "phi1", "bot"),
    "sw2n": ("nmos", 0.5, 0.13, "mic2", "phi2", "bot"),
    "fb1n": ("nmos", 0.5, 0.13, "fb", "phi1", "vref"),
    "fb2n": ("nmos", 0.5, 0.13, "fb", "phi2", "out"),
    "sw1p": ("pmos", 1.0, 0.13, "mic1", "phi1b", "bot"),
    "sw2p": ("pmos", 1.0, 0.13, "mic2", "phi2b", "bot"),
    "fb1p": ("pmos", 1.0, 0.13, "fb", "phi1b", "vref"),
    "fb2p": ("pmos", 1.0, 0.13, "fb", "phi2b", "out"),
    "mcp": ("pmos", 2.0, 1.0, "out", "vcp", "pcas"),
    "msrc": ("pmos", 1.0, 4.0, "pcas", "vbp", "vdd"),
    "mcn": ("nmos", 2.0, 8.0, "out", "vcn", "ncas"),
    "min": ("nmos", 1.0, 4.0, "ncas", "sum", "vss"),
    **T_SWITCH,
}

# from the centre outwards; the brackets hold the shared NWell
ROW = ["ptap", "sw1n", "sw2n", "fb1n", "fb2n", "ptap",
       "[", "sw1p", "sw2p", "fb1p", "fb2p", "ntap", "mcp", "msrc", "]",
       "ptap", "mcn", "min", *T_SWITCH, "ptap"]
GAP = 1.0
WELL_GAP = 1.6


def microns(value):
    return f"{value:g}u"


class Side:
    """One half of the band, drawn in n-side coordinates and mirrored for p."""

    def __init__(self, sign, inputs, output):
        self.sign = sign
        self.inputs = inputs
        self.output = output
        self.stubs = {}

    def x(self, x):
        return self.sign * x

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x(x1), y1, self.x(x2), y2)

    def stack(self, x, y, low, high):
        stack(self.x(x), y, low, high)

    def place(self, cell, x, y):
        turn = db.DTrans.M90 if self.sign < 0 else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(self.x(x), y))))

    def stub(self, net, x, y):
        """M3 stub from a via stack at (x, y) to the track of net."""
        track = UPPER_Y.get(net, LOWER_Y.get(net))
        self.stack(x, y, 1, 3)
        wire(3, self.x(x), y, self.x(x), track, 0.2)
        via(2, self.x(x), track)
        self.stubs.setdefault(net, []).append(x)

    def device(self, name, cursor):
        kind, width, length, drain, gate, source = DEVICES[name]
        cell = pcell(kind, w=microns(width), l=microns(length), ng=1)
        box = cell.dbbox()
        origin = cursor - box.left
        self.place(cell, origin, DEVICE_Y)
        active = extent(cell, ACTIV)[0]
        gate_box = extent(cell, POLY)[0]
        strips = sorted(extent(cell, METAL[1]), key=lambda strip: strip.left)
        top_y = DEVICE_Y + active.top

        # gate contact below the channel
        gate_x = origin + gate_box.center().x
        contact_y = DEVICE_Y + active.bottom - 0.36
        self.rect(POLY, origin + gate_box.left, contact_y, origin + gate_box.right, DEVICE_Y + gate_box.bottom)
        self.rect(POLY, gate_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
        square(CONT, self.x(gate_x), contact_y, 0.16)
        square(METAL[1], self.x(gate_x), contact_y, 0.32)
        self.stub(gate, gate_x, contact_y)

        # source and drain, staggered so that their pads keep apart
        for step, (strip, net) in enumerate(zip([strips[0], strips[-1]], [drain, source])):
            strip_x = origin + strip.center().x
            if net in LOWER_Y:
                # out past the gate contact first, which leaves no room beside a short gate
                outward = 1 if step else -1
                strip_x = origin + strip.center().x + outward * 0.53
                y = DEVICE_Y + active.bottom - 0.9
                self.rect(METAL[1], origin + strip.center().x, DEVICE_Y + strip.bottom, strip_x + outward * 0.08, DEVICE_Y + strip.top)
                self.rect(METAL[1], strip_x - 0.08, y, strip_x + 0.08, DEVICE_Y + strip.top)
            else:
                y = top_y + 0.45 + 0.6 * step
                self.rect(METAL[1], origin + strip.left, DEVICE_Y + strip.top, origin + strip.right, y)
            self.stub(self.inputs.get(net, net), strip_x, y)
        return cursor + box.width(), top_y

    def tap(self, kind, cursor):
        cell = pcell(kind, w="1u", l="1u")
        self.place(cell, cursor + (0.24 if kind == "ntap1" else 0.03), DEVICE_Y)
        x = cursor + (0.74 if kind == "ntap1" else 0.53)
        self.stub("vdd" if kind == "ntap1" else "vss", x, DEVICE_Y + 0.5)
        return cursor + (1.48 if kind == "ntap1" else 1.06)

    def draw(self):
        cursor, well, well_top = 1.0, 0.0, 0.0
        for item in ROW:
            if item == "[":
                cursor += WELL_GAP - GAP
                well = cursor - 0.6
                continue
            if item == "]":
                self.rect(NWELL, well, DEVICE_Y - 0.6, cursor - GAP + 0.6, well_top + 0.6)
                cursor += WELL_GAP - GAP
                continue
            if item in ("ptap", "ntap"):
                cursor = self.tap(item + "1", cursor) + GAP
                continue
            cursor, top_y = self.device(item, cursor)
            cursor += GAP
            well_top = max(well_top, top_y)
        self.tracks()

    def tracks(self):
        for net, xs in self.stubs.items():
            if net not in SIDE_NETS:
                continue
            y = UPPER_Y.get(net, LOWER_Y.get(net))
            outer = {"sum": RISER_X, **VERTICAL_X}.get(net, max(xs))
            wire(2, self.x(min(xs)), y, self.x(outer), y, TRACK_WIDTH)
            if net in VERTICAL_X:
                via(2, self.x(outer), y)
            if net == "out":
                label(2, self.output, self.x(min(xs)), y)

        # summing node up to TopMetal1 at the riser
        stack(self.x(RISER_X), LOWER_Y["sum"], 2, 6)


p_side = Side(-1, {"mic1": "micp", "mic2": "micn"}, "outp")
n_side = Side(1, {"mic1": "micn", "mic2": "micp"}, "outn")
for side in (p_side, n_side):
    side.draw()

# global tracks, with their port labels at the left end
for net, y in list(UPPER_Y.items()) + list(LOWER_Y.items()):
    if net in SIDE_NETS:
        continue
    wire(2, -GLOBAL_END, y, GLOBAL_END, y, TRACK_WIDTH)
    if net != "vss_low":
        label(2, net, -GLOBAL_END + 0.5, y)

# ------------------------------------------------------------------------------
# DAC array
# ------------------------------------------------------------------------------
# Columns alternate p and n, so both arrays see the same gradient. Each column
# has its own TopMetal1 strip (the top plates); p strips join a bus below the
# array, n strips one above it. Dummies ring the array. Those under a live
# strip keep their bottom plates on vss, so no unit sees its own summing node
# on a neighbouring Metal5 plate (the schematic carries them as dummy caps).
# The two end columns are shorted on vss and LVS drops them.
COLUMNS, ROWS = 18, 18
DAC_Y = BAND_TOP + 6.0
PLATE_HALF_W = DAC_UNIT / 2 + 0.6
PLATE_HALF_H = 1.5
STRIP_HALF = 0.82
DUMMY_STUB = 1.125       # centre dummies' vss stub, above the centre row's tracks

# active rows 1..16 by bit; row 9 holds the small bits and one dummy a side
ROW_BITS = {}
for bit, rows in ((6, [0, 2, 4, 6, 9, 11, 13, 15]), (5, [1, 5, 10, 14]), (4, [3, 12]), (3, [7])):
    for row in rows:
        ROW_BITS[row + 1] = [bit] * 8
ROW_BITS[9] = [2, 1, 2, 0, None, 2, 1, 2]


def dac_center(column, row):
    return (column - (COLUMNS - 1) / 2) * DAC_PITCH, DAC_Y + PLATE_HALF_H + row * DAC_PITCH


unit_cell = pcell("cmim", w=microns(DAC_UNIT), l=microns(DAC_UNIT))
low_center = dac_center(0, 0)[1]
high_center = dac_center(0, ROWS - 1)[1]
strip_low = low_center - 1.75
strip_high = high_center + 1.75
dac_sump_bus = (strip_low - 1.8 - 2.0, strip_low - 1.8)
dac_sumn_bus = (strip_high + 1.8, strip_high + 1.8 + 2.0)
BUS_X = {("p", bit): -(COLUMNS / 2 * DAC_PITCH + 1.6 + 0.6 * bit) for bit in range(7)}
BUS_X.update({("n", bit): -x for (side, bit), x in list(BUS_X.items())})
tracks = {}

for column in range(COLUMNS):
    side = None if column in (0, COLUMNS - 1) else ("p" if column % 2 else "n")
    x = dac_center(column, 0)[0]
    low, high = strip_low, strip_high
    if side == "p":
        low = dac_sump_bus[1]
    if side == "n":
        high = dac_sumn_bus[0]
    rect(METAL[6], x - STRIP_HALF, low, x + STRIP_HALF, high)
    for row in range(ROWS):
        cx, cy = dac_center(column, row)
        top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(cx - DAC_UNIT / 2, cy - DAC_UNIT / 2))))
        rect(METAL[5], cx - PLATE_HALF_W, cy - PLATE_HALF_H, cx + PLATE_HALF_W, cy + PLATE_HALF_H)
        bits = ROW_BITS.get(row)
        index = (column - 1) // 2 if side == "p" else (COLUMNS - 2 - column) // 2
        bit = bits[index] if bits and side else None
        if bit is None and side is None:
            square(VIA[5], cx, cy + 1.1, 0.42)
            continue
        if bit is None:
            dummy_y = {0: DAC_Y + 0.2, ROWS - 1: cy}.get(row, cy + DUMMY_STUB)
            square(VIA[4], cx, dummy_y, 0.19)
            continue
        # bottom plate down to its row track, p tracks below the centre line
        nets = sorted({b for b in bits if b is not None}, reverse=True)
        offset = 0.225 + 0.45 * nets.index(bit)
        y = cy - offset if side == "p" else cy + offset
        square(VIA[4], cx - PLATE_HALF_W + 0.3, y, 0.19)
        tracks.setdefault((side, bit, y), []).append(cx - PLATE_HALF_W + 0.3)

for (side, bit, y), xs in tracks.items():
    bus = BUS_X[side, bit]
    inner = max(xs) + 0.1 if side == "p" else min(xs) - 0.1
    wire(4, bus - 0.1 if side == "p" else bus + 0.1, y, inner, y, 0.2)
    square(VIA[3], bus, y, 0.19)

for (side, bit), x in BUS_X.items():
    ys = [y for (s, b, y) in tracks if (s, b) == (side, bit)]
    wire(3, x, min(ys) - 0.2, x, max(ys) + 0.2, 0.3)
    label(3, f"dac{side}{bit}", x, min(ys))

# dummy columns on vss through the shield below
SHIELD = (dac_sump_bus[0] - 0.4, DAC_Y + 0.4)
rect(METAL[4], -GLOBAL_END, SHIELD[0], GLOBAL_END, SHIELD[1])
for column in (0, COLUMNS - 1):
    cx = dac_center(column, 0)[0]
    square(VIA[4], cx, DAC_Y + 0.2, 0.19)

# vss from the band up through the shield to the centre and top dummies
centre_y = dac_center(0, 9)[1] + DUMMY_STUB
top_y = dac_center(0, ROWS - 1)[1]
wire(3, 0, LOWER_Y["vss_low"], 0, top_y, 0.3)
for y in (LOWER_Y["vss_low"], UPPER_Y["vss"]):
    via(2, 0, y)
for y in (centre_y, top_y):
    square(VIA[3], 0, y, 0.19)
via(3, 0, SHIELD[0] + 0.3)
wire(4, dac_center(8, 0)[0] - 0.1, centre_y, dac_center(9, 0)[0] + 0.1, centre_y, 0.2)
wire(4, dac_center(1, 0)[0] - 0.1, top_y, dac_center(COLUMNS - 2, 0)[0] + 0.1, top_y, 0.3)

# summing buses out to the risers
rect(METAL[6], -RISER_X - 1.0, dac_sump_bus[0], dac_center(COLUMNS - 3, 0)[0] + STRIP_HALF, dac_sump_bus[1])
rect(METAL[6], dac_center(2, 0)[0] - STRIP_HALF, dac_sumn_bus[0], RISER_X + 1.0, dac_sumn_bus[1])

# ------------------------------------------------------------------------------
# Trip-point holds
# ------------------------------------------------------------------------------
hold_cell = pcell("cmim", w=microns(HOLD_CAP), l=microns(HOLD_CAP))
hold_plate = HOLD_CAP / 2 + 0.6
hold_x = BUS_X["n", 6] + 2.0 + hold_plate
hold_y = DAC_Y + 1.6 + hold_plate
for sign in (-1, 1):
    cx = sign * hold_x
    top.insert(db.DCellInstArray(hold_cell.cell_index(), db.DTrans(db.DVector(cx - HOLD_CAP / 2, hold_y - HOLD_CAP / 2))))
    rect(METAL[5], cx - hold_plate, hold_y - hold_plate, cx + hold_plate, hold_y + hold_plate)

    # bottom plate on the vss shield
    bottom = hold_y - hold_plate
    rect(METAL[4], cx - hold_plate + 0.3, SHIELD[1] - 0.5, cx + hold_plate - 0.3, bottom + 0.55)
    for step in range(12):
        square(VIA[4], cx - hold_plate + 1.5 + 2.0 * step, bottom + 0.3, 0.19)

    # top plate out to the hold vertical
    tab_end = sign * VERTICAL_X[HOLD_NET]
    rect(METAL[6], tab_end, hold_y - 0.82, cx, hold_y + 0.82)
    stack(tab_end, hold_y, 3, 6)

# ------------------------------------------------------------------------------
# C1 and C2 row
# ------------------------------------------------------------------------------
# One row of twelve units, the n side the p side mirrored. C1p and C2p share
# their centroid (unit 5), as do C1n and C2n (unit 6), so a gradient along
# the row leaves each ratio alone. p top plates drop to a bus below the row,
# n top plates rise to one above it.
ORDER = ["c1p", "c1p", "c1n", "c1n", "c1n", "c2p", "c2n", "c1p", "c1p", "c1p", "c1n", "c1n"]
BOTTOM_NET = {"c1p": "botp", "c2p": "fbp", "c1n": "botn", "c2n": "fbn"}
C_PLATE = C_UNIT / 2 + 0.6
row_sump_bus = (dac_sumn_bus[1] + 4.0, dac_sumn_bus[1] + 6.0)
row_y = row_sump_bus[1] + 3.0
row_sumn_bus = (row_y + 2 * C_PLATE + 3.0, row_y + 2 * C_PLATE + 5.0)
LINE_Y = {"botp": row_y + 2.0, "fbp": row_y + 3.0, "botn": row_y + 4.0, "fbn": row_y + 5.0}
c_cell = pcell("cmim", w=microns(C_UNIT), l=microns(C_UNIT))
lines = {}
for index, unit in enumerate(ORDER):
    cx = (index - (len(ORDER) - 1) / 2) * C_PITCH
    cy = row_y + C_PLATE
    top.insert(db.DCellInstArray(c_cell.cell_index(), db.DTrans(db.DVector(cx - C_UNIT / 2, cy - C_UNIT / 2))))
    rect(METAL[5], cx - C_PLATE, row_y, cx + C_PLATE, row_y + 2 * C_PLATE)
    net = BOTTOM_NET[unit]
    via_x = cx - C_PLATE + 0.3
    square(VIA[4], via_x, LINE_Y[net], 0.19)
    lines.setdefault(net, []).append(via_x)
    if unit.endswith("p"):
        rect(METAL[6], cx - 1.5, row_sump_bus[0], cx + 1.5, cy)
    else:
        rect(METAL[6], cx - 1.5, cy, cx + 1.5, row_sumn_bus[1])

# A dummy at each end gives units 0 and 11 a neighbour on their outer edge,
# so that they etch as the inner units do. Both plates are on vss and LVS
# drops them.
for sign in (-1, 1):
    cx = sign * (len(ORDER) + 1) / 2 * C_PITCH
    cy = row_y + C_PLATE
    top.insert(db.DCellInstArray(c_cell.cell_index(), db.DTrans(db.DVector(cx - C_UNIT / 2, cy - C_UNIT / 2))))
    rect(METAL[5], cx - C_PLATE, row_y, cx + C_PLATE, row_y + 2 * C_PLATE)

    # top plate onto the bottom plate, bus side
    via(5, cx, row_y + 0.31 if sign < 0 else row_y + 2 * C_PLATE - 0.31)

    # bottom plate down to the band's vss track
    stack(cx, cy, 3, 5)
    wire(3, cx, UPPER_Y["vss"], cx, cy, 0.3)
    via(2, cx, UPPER_Y["vss"])
    wire(2, sign * GLOBAL_END, UPPER_Y["vss"], cx, UPPER_Y["vss"], TRACK_WIDTH)

p_units = [(index - (len(ORDER) - 1) / 2) * C_PITCH for index, unit in enumerate(ORDER) if unit.endswith("p")]
n_units = [(index - (len(ORDER) - 1) / 2) * C_PITCH for index, unit in enumerate(ORDER) if unit.endswith("n")]
rect(METAL[6], -RISER_X - 1.0, row_sump_bus[0], max(p_units) + 1.5, row_sump_bus[1])
rect(METAL[6], min(n_units) - 1.5, row_sumn_bus[0], RISER_X + 1.0, row_sumn_bus[1])

for net, xs in lines.items():
    sign = -1 if net.endswith("p") else 1
    end = sign * VERTICAL_X[net[:-1]]
    wire(4, end, LINE_Y[net], max(xs) if sign < 0 else min(xs), LINE_Y[net], 0.3)
    via(3, end, LINE_Y[net])

# ------------------------------------------------------------------------------
# Risers and verticals
# ------------------------------------------------------------------------------
for sign in (-1, 1):
    rect(METAL[6], sign * (RISER_X - 1.0), LOWER_Y["sum"] - 0.82, sign * (RISER_X + 1.0),
         row_sump_bus[1] if sign < 0 else row_sumn_bus[1])
    for net, x in VERTICAL_X.items():
        end = hold_y if net == HOLD_NET else LINE_Y[net + ("p" if sign < 0 else "n")]
        wire(3, sign * x, UPPER_Y[net], sign * x, end, 0.3)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "layout", "xi10_stage.gds")
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(target, options)
box = top.dbbox()
print(f"xi10_stage.py: wrote {target}, {box.width():.2f} x {box.height():.2f} um")
