import pya

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICKOX = (44, 0)
LABEL = 25

PITCH = 0.62  # M2 track pitch
FIRST = 0.75  # first track centre beyond the active edge

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integrator")


def nm(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(layer[0], LABEL)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


# WIRES
def m2(x0, x1, y):
    rect(METAL2, min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def m3(x, y0, y1):
    rect(METAL3, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.19)


def drop(x, y0, y1):
    """M3 column from one M2 track to another, with a via at each end."""
    m3(x, y0, y1)
    via2(x, y0)
    via2(x, y1)


class Mos:
    """A kit transistor whose strips and gates are brought out to M2 tracks.

    Tracks are numbered outward from the active area on either side ("top" or "bottom"). Even
    strips are sources and odd ones drains, and every gate gets its own contact on the gate side.
    """

    def __init__(self, kind, x, y, width, length, fingers, source, drain, gate, tracks, gate_side="top", strips=None):
        place(kind, x, y, w=f"{width * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        self.x, self.y, self.width = x, y, width
        self.tracks = tracks
        pitch = length + 0.38
        nets = strips or [drain if index % 2 else source for index in range(fingers + 1)]
        self.spans = {}

        # STRIPS
        for index, net in enumerate(nets):
            centre = x + 0.15 + index * pitch
            level = self.track(net)
            edge = y + width - 0.1 if level > y else y + 0.1
            rect(METAL1, centre - 0.08, edge, centre + 0.08, level)
            self.land(net, centre, level)

        # GATES
        for index in range(fingers):
            left = x + 0.34 + index * pitch
            centre = left + length / 2
            level = self.track(gate)
            sign = 1 if gate_side == "top" else -1
            edge = y + width if sign > 0 else y
            half = length / 2 if length < 1 else 0.2
            rect(POLY, centre - half, edge, centre + half, edge + sign * 0.39)
            square(CONT, centre, edge + sign * 0.24, 0.16)
            rect(METAL1, centre - 0.105, edge + sign * 0.11, centre + 0.105, level)
            self.land(gate, centre, level)

        for net, (low, high) in self.spans.items():
            m2(low, high, self.track(net))

    def track(self, net):
        side, number = self.tracks[net]
        if side == "top":
            return self.y + self.width + FIRST + number * PITCH
        return self.y - FIRST - number * PITCH

    def land(self, net, x, y):
        rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square(VIA1, x, y, 0.19)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))


def tap(kind, x, y, width, step=1.0):
    """Substrate or well tap one micron high, with Via1 along its middle under an M2 bus."""
    place(kind, x, y, w=f"{width:.3f}u", l="1u")
    count = int((width - 1.2) / step) + 1
    for index in range(count):
        square(VIA1, x + 0.6 + index * step, y + 0.5, 0.19)
    rect(METAL2, x, y + 0.2, x + width, y + 0.8)


# PMOS MIRROR ROWS
# All gates are IOTA and all sources VDDA. Every device is built of 1 um by 4 um fingers, so the
# tail, the loads and the cascode leg copy the reference finger for finger.
ROW1, ROW_STEP = 29.0, 4.0
mirror = dict(width=1.0, length=4.0, gate="IOTA", source="VDDA")
up = {"IOTA": ("top", 0), "VDDA": ("top", 1)}
loadl = Mos("pmosHV", 0.0, ROW1, fingers=5, drain="MIRROR", tracks=up | {"MIRROR": ("bottom", 0)}, **mirror)
loadr = Mos("pmosHV", 23.2, ROW1, fingers=5, drain="OUT", tracks=up | {"OUT": ("bottom", 0)}, **mirror)
reference = Mos("pmosHV", 46.4, ROW1, fingers=10, drain="IOTA_REF", tracks=up | {"IOTA_REF": ("bottom", 0)}, **mirror)  # drain jumps to IOTA
leg = Mos("pmosHV", 91.5, ROW1, fingers=2, drain="VCN", tracks=up | {"VCN": ("bottom", 0)}, **mirror)
tails = [Mos("pmosHV", 0.0, ROW1 - ROW_STEP * row, fingers=22, drain="TAIL", tracks=up | {"TAIL": ("bottom", 0)}, **mirror)
         for row in (1, 2, 3)]

# VDDA well tap above the first row
tap("ntap1", 0.5, ROW1 + 3.0, 99.0)
rect(METAL2, 0.0, loadl.track("VDDA") - 0.15, 100.6, ROW1 + 3.8)

# INPUT PAIR
# Units of two 10 um fingers share their drain. The pair runs ABBA three times between two
# dummies that are tied to TAIL, and sits in its own n-well.
PAIR_X, PAIR_Y, UNIT = 30.0, 0.0, 2.6
pair_tracks = {"SUM": ("top", 0), "VINT": ("top", 1), "TAIL": ("top", 2), "FOLDR": ("bottom", 0), "FOLDL": ("bottom", 1)}
order = "D" + "ABBA" * 3 + "D"
units = []
for index, kind in enumerate(order):
    x = PAIR_X + index * UNIT
    if kind == "A":
        units.append(Mos("pmosHV", x, PAIR_Y, 10.0, 0.45, 2, "TAIL", "FOLDL", "VINT", pair_tracks))
    elif kind == "B":
        units.append(Mos("pmosHV", x, PAIR_Y, 10.0, 0.45, 2, "TAIL", "FOLDR", "SUM", pair_tracks))
    else:
        units.append(Mos("pmosHV", x, PAIR_Y, 10.0, 0.45, 2, "TAIL", "TAIL", "TAIL", pair_tracks, strips=["TAIL"] * 3))
pair_right = PAIR_X + len(order) * UNIT
rect(PSD, PAIR_X - 0.18, PAIR_Y - 0.4, pair_right - UNIT + 2.14, PAIR_Y + 10.4)
sum_track, vint_track, tail_track = (units[0].track(net) for net in ("SUM", "VINT", "TAIL"))
foldr_track, foldl_track = units[0].track("FOLDR"), units[0].track("FOLDL")

# TAIL well tap above the pair
tap("ntap1", PAIR_X - 0.5, PAIR_Y + 12.6, pair_right - PAIR_X)
rect(METAL2, PAIR_X - 0.5, tail_track - 0.15, pair_right - 0.5, PAIR_Y + 13.4)

# NMOS
# The cascodes stand over their sinks and share the folding node's track with them.
TOP_TAP = -3.2
CASCODE_Y = -15.5
SINK_Y = CASCODE_Y - 5.5
BIAS_Y = SINK_Y - 3.5
cascl = Mos("nmosHV", 8.0, CASCODE_Y, 10.0, 2.0, 1, "FOLDL", "MIRROR", "VCN",
            {"VCN": ("top", 0), "MIRROR": ("top", 1), "FOLDL": ("bottom", 0)})
cascr = Mos("nmosHV", 14.0, CASCODE_Y, 10.0, 2.0, 1, "FOLDR", "OUT", "VCN",
            {"VCN": ("top", 0), "OUT": ("top", 1), "FOLDR": ("bottom", 0)})
sinkl = Mos("nmosHV", 6.0, SINK_Y, 4.0, 4.0, 1, "VSS", "FOLDL", "MIRROR",
            {"FOLDL": ("top", 0), "MIRROR": ("bottom", 0), "VSS": ("bottom", 1)}, gate_side="bottom")
sinkr = Mos("nmosHV", 12.0, SINK_Y, 4.0, 4.0, 1, "VSS", "FOLDR", "MIRROR",
            {"FOLDR": ("top", 0), "MIRROR": ("bottom", 0), "VSS": ("bottom", 1)}, gate_side="bottom")
bias = Mos("nmosHV", 50.0, BIAS_Y, 0.5, 40.0, 1, "VSS", "VCN", "VCN", {"VCN": ("top", 0), "VSS": ("bottom", 0)})

# substrate taps above the cascodes and below the bias device
tap("ptap1", 4.0, TOP_TAP, 88.0)
BOTTOM_TAP = BIAS_Y - 2.3
tap("ptap1", 4.0, BOTTOM_TAP, 88.0)
rect(METAL2, -2.15, BOTTOM_TAP + 0.2, 92.0, bias.track("VSS") + 0.15)

# CAPACITORS
# Both top plates face SUM, so the bottom plates' substrate capacitance lands on FB and VSS.
CAP_Y = BIAS_Y - 47.0
CINT, CSUM = 40.77, 36.46
place("cmim", 0.6, CAP_Y, w=f"{CINT}u", l=f"{CINT}u")
CSUM_X = 44.1
place("cmim", CSUM_X, CAP_Y + CINT - CSUM, w=f"{CSUM}u", l=f"{CSUM}u")
cap_top = CAP_Y + CINT

# top plates joined in TopMetal1, then down to M3 beside C_S
rect(TOPMETAL1, 40.0, CAP_Y + 20.0, 45.5, CAP_Y + 22.0)
SUM_X = 64.0
rect(TOPMETAL1, SUM_X - 1.0, cap_top - 1.5, SUM_X + 1.0, cap_top + 3.5)
rect(METAL5, SUM_X - 1.0, cap_top + 1.5, SUM_X + 1.0, cap_top + 3.5)
square(TOPVIA1, SUM_X, cap_top + 2.5, 0.42)
place("via_stack", SUM_X, cap_top + 2.5, b_layer="Metal3", t_layer="Metal5")

# C_S bottom plate to the VSS bus
VSS_X = 47.0
rect(METAL5, VSS_X - 0.8, cap_top + 0.5, VSS_X + 0.8, BOTTOM_TAP + 0.8)
place("via_stack", VSS_X, BOTTOM_TAP + 0.5, b_layer="Metal2", t_layer="Metal5")

# ROUTING
LEFT, RIGHT = -2.0, 103.0
row_tracks = [(row.track("IOTA"), row.track("VDDA")) for row in [loadl, *tails]]

# IOTA and VDDA columns at the sides of the PMOS rows
for gate_level, source_level in row_tracks:
    m2(LEFT, 98.4, gate_level)
    m2(0.0, RIGHT, source_level)
    via2(LEFT, gate_level)
    via2(RIGHT, source_level)
m3(LEFT, row_tracks[-1][0], row_tracks[0][0])
m3(RIGHT, row_tracks[-1][1], row_tracks[0][1])
drop(52.0, reference.track("IOTA_REF"), reference.track("IOTA"))

# TAIL from the tail rows to the pair
TAIL_X = 70.0
m2(pair_right - 0.5, TAIL_X, tail_track)
for row in tails:
    via2(TAIL_X, row.track("TAIL"))
drop(TAIL_X, tails[0].track("TAIL"), tail_track)

# MIRROR, OUT and VCN down from the first row
MIRROR_X, OUT_X, VCN_X = 3.0, 27.0, 96.0
m2(MIRROR_X, 4.5, loadl.track("MIRROR"))
m2(OUT_X, 27.7, loadr.track("OUT"))
m2(MIRROR_X, 10.5, cascl.track("MIRROR"))
m2(16.5, OUT_X, cascr.track("OUT"))
m2(MIRROR_X, 14.34, sinkl.track("MIRROR"))
drop(MIRROR_X, loadl.track("MIRROR"), sinkl.track("MIRROR"))
via2(MIRROR_X, cascl.track("MIRROR"))
drop(OUT_X, loadr.track("OUT"), cascr.track("OUT"))
m2(9.3, VCN_X, cascl.track("VCN"))
m2(90.5, VCN_X, bias.track("VCN"))
m2(95.4, 96.6, leg.track("VCN"))
drop(VCN_X, leg.track("VCN"), bias.track("VCN"))
via2(VCN_X, cascl.track("VCN"))

# folding nodes from the pair to the cascodes
FOLDL_X, FOLDR_X = 9.4, 15.4
m2(FOLDL_X, pair_right - UNIT, foldl_track)
m2(FOLDR_X, pair_right - UNIT, foldr_track)
m2(8.15, 10.53, cascl.track("FOLDL"))
m2(14.15, 16.53, cascr.track("FOLDR"))
drop(FOLDL_X, foldl_track, cascl.track("FOLDL"))
drop(FOLDR_X, foldr_track, cascr.track("FOLDR"))

# SUM from the pair's gates to the capacitors
m2(PAIR_X + 2.0, SUM_X, sum_track)
m3(SUM_X, sum_track, cap_top + 2.5)
via2(SUM_X, sum_track)

# VINT out to the left edge
VINT_X = -3.5
m2(VINT_X, pair_right - UNIT, vint_track)

# VSS column
m2(LEFT, 4.0, TOP_TAP + 0.5)
m2(LEFT, 12.15, sinkl.track("VSS"))
drop(LEFT, TOP_TAP + 0.5, BOTTOM_TAP + 0.5)
via2(LEFT, sinkl.track("VSS"))

# WELLS AND THICK OXIDE
rect(NWELL, -0.8, tails[-1].y - 0.62, 101.4, ROW1 + 4.7)
rect(NWELL, PAIR_X - 1.2, PAIR_Y - 0.62, pair_right + 0.6, PAIR_Y + 14.3)
rect(THICKOX, -1.0, BOTTOM_TAP - 0.6, 101.6, ROW1 + 4.9)

# PORTS
label(METAL3, RIGHT, 25.0, "VDDA")
label(METAL3, LEFT, -10.0, "VSS")
label(METAL3, LEFT, 25.0, "IOTA")
label(METAL2, VINT_X, vint_track, "VINT")
label(METAL3, SUM_X, -10.0, "SUM")
label(METAL3, OUT_X, 10.0, "OUT")
label(METAL5, 20.0, CAP_Y + 10.0, "FB")

layout.write(out)
