import pya

# LAYERS
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
LABEL = 25

PITCH = 0.62  # M2 track pitch
FIRST = 0.75  # first track centre beyond the active edge

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("switch_pair")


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


# M2 TRACKS
# Every landing on a track widens that net's span; the spans are drawn at the end.
spans = {}


def reach(net, x, y):
    low, high = spans.get((net, y), (x, x))
    spans[(net, y)] = (min(low, x), max(high, x))


def land(net, x, y):
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(VIA1, x, y, 0.19)
    reach(net, x, y)


def column(net, x, levels):
    """M3 column through a list of M2 track heights of one net, with a Via2 on each."""
    rect(METAL3, x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)
    for y in levels:
        square(VIA2, x, y, 0.19)
        reach(net, x, y)


def channel(edge, nets, direction=1):
    return {net: edge + direction * (FIRST + index * PITCH) for index, net in enumerate(nets)}


class Mos:
    """One kit transistor of one finger, each terminal taken straight up or down.

    A terminal's target is a track height (M1 landing with Via1), or ("metal", y) for a plain M1
    run to y that ends on a tap or on a strap to the next row, or None where the strap arrives.
    """

    def __init__(self, kind, x, y, width, length, left, right, gate, side="top"):
        place(kind, x, y, w=f"{width:.2f}u", l=f"{length:.2f}u", ng=1)
        self.y, self.width, self.length = y, width, length
        self.side = side
        self.left_x = x + 0.15
        self.right_x = x + length + 0.53
        self.gate_x = x + 0.34 + length / 2
        self.strip(self.left_x, *left)
        self.strip(self.right_x, *right)
        self.contact(*gate)

    def strip(self, x, net, target):
        if target is None:
            return
        metal_only = isinstance(target, tuple)
        level = target[1] if metal_only else target
        edge = self.y + self.width - 0.1 if level > self.y else self.y + 0.1
        rect(METAL1, x - 0.08, edge, x + 0.08, level)
        if not metal_only:
            land(net, x, level)

    def contact(self, net, level):
        sign = 1 if self.side == "top" else -1
        edge = self.y + self.width if sign > 0 else self.y
        half = self.length / 2 if self.length < 1 else 0.2
        rect(POLY, self.gate_x - half, edge, self.gate_x + half, edge + sign * 0.39)
        square(CONT, self.gate_x, edge + sign * 0.24, 0.16)
        rect(METAL1, self.gate_x - 0.105, edge + sign * 0.11, self.gate_x + 0.105, level)
        land(net, self.gate_x, level)


def tap(kind, x, y, width):
    """Tap one micron high, with Via1 along its middle under an M2 bus."""
    place(kind, x, y, w=f"{width:.2f}u", l="1u")
    count = int((width - 1.2) / 1.0) + 1
    for index in range(count):
        square(VIA1, x + 0.6 + index * 1.0, y + 0.5, 0.19)
    rect(METAL2, x, y + 0.2, x + width, y + 0.8)


# FLOORPLAN
# Logic on the left: NMOS in row A, PMOS in row D, the input inverter's PMOS in its own VDDD
# well at the left end of row D. Steering on the right: NMOS switches (row A) under the sink
# cascodes (row B), PMOS switches (row D) over the source cascodes (row C).
# A switch's gate leaves on the side away from its drain strap, since a gate line run beside
# the strap added 1.1 fF of gate-drain coupling and tripled the charge error per pulse.
STEER = 21.5  # left edge of the steering columns
UNIT = 3.6  # pitch of the cascode columns
SHIFT = 1.8  # row C against row B, so no strip of one row meets a strip of the other
ROW_A = 0.0

gates_a = channel(ROW_A + 4.0, ["D", "dbar", "shifta", "dhigh", "dlow", "shiftb"])
switches_a = channel(ROW_A, ["dhigh", "dlow"], -1)
PTAP_Y = switches_a["dlow"] - 1.6
ROW_B = gates_a["shiftb"] + 0.65
middle = channel(ROW_B + 1.0, ["VCN", "VDDA", "SUM", "VSS", "VCP"])
ROW_C = middle["VCP"] + FIRST
ROW_D = ROW_C + 2.0 + 1.6
source_track = ROW_D - FIRST
gates_d = channel(ROW_D + 2.0, ["shifta", "dhigh", "dlow", "shiftb", "D", "dbar"])
NTAP_Y = gates_d["dbar"] + 0.6

vss_rail = ("metal", PTAP_Y + 0.9)
vdda_rail = ("metal", NTAP_Y + 0.3)

# LOGIC NMOS
nmos = dict(kind="nmosHV", y=ROW_A, length=0.45)
Mos(x=0.0, width=1.0, left=("VSS", vss_rail), right=("dbar", gates_a["dbar"]), gate=("D", gates_a["D"]), **nmos)
Mos(x=2.0, width=4.0, left=("VSS", vss_rail), right=("shifta", gates_a["shifta"]), gate=("D", gates_a["D"]), **nmos)
Mos(x=4.0, width=4.0, left=("VSS", vss_rail), right=("shiftb", gates_a["shiftb"]), gate=("dbar", gates_a["dbar"]), **nmos)
Mos(x=6.0, width=0.5, left=("VSS", vss_rail), right=("dhigh", gates_a["dhigh"]), gate=("shifta", gates_a["shifta"]), **nmos)
Mos(x=8.0, width=0.5, left=("VSS", vss_rail), right=("dlow", gates_a["dlow"]), gate=("shiftb", gates_a["shiftb"]), **nmos)

# LOGIC PMOS
# The inverter's PMOS sits on VDDD and is tied to its own tap above it.
vddd_rail = ("metal", NTAP_Y + 0.3)
Mos("pmosHV", 0.0, ROW_D, 2.0, 0.45, ("VDDD", vddd_rail), ("dbar", gates_d["dbar"]), ("D", gates_d["D"]))
pmos = dict(kind="pmosHV", y=ROW_D)
Mos(x=4.6, width=0.3, length=3.0, left=("VDDA", vdda_rail), right=("shifta", gates_d["shifta"]), gate=("shiftb", gates_d["shiftb"]), **pmos)
Mos(x=9.2, width=0.3, length=3.0, left=("VDDA", vdda_rail), right=("shiftb", gates_d["shiftb"]), gate=("shifta", gates_d["shifta"]), **pmos)
Mos(x=13.6, width=1.0, length=0.45, left=("VDDA", vdda_rail), right=("dhigh", gates_d["dhigh"]), gate=("shifta", gates_d["shifta"]), **pmos)
Mos(x=15.6, width=1.0, length=0.45, left=("VDDA", vdda_rail), right=("dlow", gates_d["dlow"]), gate=("shiftb", gates_d["shiftb"]), **pmos)

# SINK STEERING
# Dummy, output cascode, dump cascode, dummy at one pitch and in one orientation, each switch
# straight below its cascode with its drain strapped in Metal1 to the cascode's source.
# SINK shares the first track with D, which ends at the left edge.
cascode_n = [STEER + index * UNIT for index in range(4)]
for x in (cascode_n[0], cascode_n[3]):
    Mos("nmosHV", x, ROW_B, 1.0, 1.0, ("VSS", middle["VSS"]), ("VSS", middle["VSS"]), ("VSS", middle["VSS"]))
for x, drain, control, inner in ((cascode_n[1], "SUM", "dhigh", "sink_out"), (cascode_n[2], "VDDA", "dlow", "sink_dump")):
    Mos("nmosHV", x, ROW_B, 1.0, 1.0, (inner, None), (drain, middle[drain]), ("VCN", middle["VCN"]))
    Mos("nmosHV", x - 0.83, ROW_A, 0.5, 0.45, ("SINK", gates_a["D"]), (inner, ("metal", ROW_B + 0.1)),
        (control, switches_a[control]), side="bottom")

# SOURCE STEERING
cascode_p = [STEER + SHIFT + index * UNIT for index in range(4)]
for x in (cascode_p[0], cascode_p[3]):
    Mos("pmosHV", x, ROW_C, 2.0, 1.0, ("VDDA", middle["VDDA"]), ("VDDA", middle["VDDA"]), ("VDDA", middle["VDDA"]), side="bottom")
for x, drain, control, inner in ((cascode_p[1], "SUM", "dhigh", "source_out"), (cascode_p[2], "VSS", "dlow", "source_dump")):
    Mos("pmosHV", x, ROW_C, 2.0, 1.0, (inner, None), (drain, middle[drain]), ("VCP", middle["VCP"]), side="bottom")
    Mos("pmosHV", x - 0.83, ROW_D, 0.5, 0.45, ("SOURCE", source_track), (inner, ("metal", ROW_C + 1.9)), (control, gates_d[control]))

# TAPS
RIGHT = cascode_p[3] + 3.0
tap("ptap1", -2.6, PTAP_Y, RIGHT + 2.6)
tap("ntap1", -0.5, NTAP_Y, 1.5)
tap("ntap1", 4.32, NTAP_Y, RIGHT - 4.32)

# COLUMNS
LOGIC_COLUMNS = 17.4
for index, net in enumerate(["shifta", "shiftb"]):
    column(net, LOGIC_COLUMNS + 0.8 * index, [gates_a[net], gates_d[net]])
for index, net in enumerate(["dhigh", "dlow"]):
    column(net, LOGIC_COLUMNS + 0.8 * (index + 2), [switches_a[net], gates_a[net], gates_d[net]])
column("D", -1.2, [gates_a["D"], gates_d["D"]])
column("dbar", -2.0, [gates_a["dbar"], gates_d["dbar"]])
column("VSS", STEER - 0.6, [PTAP_Y + 0.5, middle["VSS"]])
column("VDDA", RIGHT - 0.8, [middle["VDDA"], NTAP_Y + 0.5])

# Nets that share a track must keep their spans apart.
for (net, y), (low, high) in spans.items():
    for (other, other_y), (other_low, other_high) in spans.items():
        assert net == other or y != other_y or high + 0.6 < other_low or other_high + 0.6 < low, (net, other)
    rect(METAL2, low - 0.15, y - 0.15, high + 0.15, y + 0.15)

# WELLS AND THICK OXIDE
# The VDDD well keeps 1.8 um of p-well to the VDDA well (NW.b1).
TOP = NTAP_Y + 1.0
rect(NWELL, -1.2, ROW_D - 0.62, 1.75, TOP + 0.62)
rect(NWELL, 3.7, ROW_C - 0.8, RIGHT + 0.62, TOP + 0.62)
rect(THICKOX, -3.0, PTAP_Y - 0.4, RIGHT + 0.9, TOP + 0.9)

# PORTS
label(METAL2, 1.0, PTAP_Y + 0.5, "VSS")
label(METAL2, 0.25, NTAP_Y + 0.5, "VDDD")
label(METAL2, 6.0, NTAP_Y + 0.5, "VDDA")
label(METAL3, -1.2, (gates_a["D"] + gates_d["D"]) / 2, "D")
label(METAL2, cascode_n[1] + 1.53, middle["SUM"], "SUM")
label(METAL2, cascode_n[1] - 0.68, gates_a["D"], "SINK")
label(METAL2, cascode_p[1] - 0.68, source_track, "SOURCE")
label(METAL2, cascode_n[1] + 0.84, middle["VCN"], "VCN")
label(METAL2, cascode_p[1] + 0.84, middle["VCP"], "VCP")

layout.write(out)
