import pya

# ARRAY ORDER
# Diode (D) and source (S) alternate as DSSD four times, so the two share one centroid
# and segment k of each lies in the same block of four rows.
ORDER = "DSSD" * 4
LEFT_TRACK = {"D": 0, "S": 1}
RIGHT_TRACK = {"S": 0, "D": 1}

LENGTH = 14.68  # active length of a 2.5/14 segment
WIDTH = 2.5
GATE = (0.34, 14.34)
PITCH = 2.96
DUMMY_GAP = 0.6
TRACK = 0.3
VIA = 0.19
GATE_COLUMNS = (4.5, 10.18)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("iref_p")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL1_LABEL = layout.layer(8, 25)
METAL2_LABEL = layout.layer(10, 25)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y):
    square(VIA1, x, y, VIA)


def poly_contact(x, y):
    square(CONT, x, y, 0.16)


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


segment = layout.create_cell("pmosHV", "SG13_dev", {"w": "2.5u", "l": "14u", "ng": "1"})
rows = len(ORDER)
row_y = [(rows - 1 - row) * PITCH for row in range(rows)]
centre = [y + WIDTH / 2 for y in row_y]
left_x = [-0.7 - 0.6 * track for track in range(2)]
right_x = [LENGTH + 0.7 + 0.6 * track for track in range(2)]
tap_left = -2.8
tap_right = LENGTH + 1.8
dummy_top = row_y[0] + WIDTH + DUMMY_GAP
dummy_bottom = row_y[-1] - DUMMY_GAP - WIDTH
gate_net_y = dummy_top + WIDTH + 1.0
cell_top = gate_net_y + 1.5
cell_bottom = dummy_bottom - 1.0

# SEGMENTS
for y in row_y:
    place(segment, 0, y)


def stub(side, row, reach):
    """Metal1 from a segment's source or drain contact out to x = reach."""
    y = centre[row]
    if side == "left":
        box(METAL1, reach, y - 0.15, 0.23, y + 0.15)
    else:
        box(METAL1, LENGTH - 0.23, y - 0.15, reach, y + 0.15)


def track(x, first_row, last_row=None, up_to=None):
    """Metal2 column from one contact row to another, or up to a height."""
    low = centre[last_row] - 0.2 if last_row is not None else centre[first_row] - 0.2
    high = up_to if up_to is not None else centre[first_row] + 0.2
    box(METAL2, x - TRACK / 2, low, x + TRACK / 2, high)


# SERIES CHAINS
# Segment k has its upper node on the left when k is odd, so each link is a short
# column in a side channel.
for device in "DS":
    chain = [row for row, name in enumerate(ORDER) if name == device]
    first = chain[0]
    x = left_x[LEFT_TRACK[device]]
    stub("left", first, x - 0.2)
    via(x, centre[first])
    track(x, first, up_to=gate_net_y + 0.15 if device == "D" else cell_top)
    for k, (upper, lower) in enumerate(zip(chain, chain[1:]), start=1):
        if k % 2:
            x = right_x[RIGHT_TRACK[device]]
            side, reach = "right", x + 0.2
        else:
            x = left_x[LEFT_TRACK[device]]
            side, reach = "left", x - 0.2
        for row in (upper, lower):
            stub(side, row, reach)
            via(x, centre[row])
        track(x, upper, lower)
    stub("left", chain[-1], tap_left + 0.5)

# GATE STRAPS
# Poly fills each gap between array rows, and every gap has a contact under each gate column.
for upper, lower in zip(row_y, row_y[1:]):
    gap_bottom = lower + WIDTH
    box(POLY, GATE[0], gap_bottom, GATE[1], upper)
    y = (gap_bottom + upper) / 2
    for x in GATE_COLUMNS:
        poly_contact(x, y)
        square(METAL1, x, y, 0.4)
        via(x, y)
low_gap = (row_y[-1] + WIDTH + row_y[-2]) / 2
for x in GATE_COLUMNS:
    box(METAL2, x - TRACK / 2, low_gap - 0.2, x + TRACK / 2, gate_net_y + 0.15)
box(METAL2, left_x[0] - TRACK / 2, gate_net_y - 0.15, GATE_COLUMNS[1] + TRACK / 2, gate_net_y + 0.15)

# DUMMY ROWS
# Each end of the stack has a dummy row with gate, source and drain on VDDA. Its poly head
# faces away from the array.
for y, outward in ((dummy_top, 1), (dummy_bottom, -1)):
    place(segment, 0, y)
    edge = y + WIDTH if outward > 0 else y
    head = edge + outward * 0.46
    box(POLY, GATE[0], min(edge, head), GATE[1], max(edge, head))
    contact_y = edge + outward * 0.23
    x = 1.0
    while x < GATE[1] - 0.5:
        poly_contact(x, contact_y)
        x += 2.0
    box(METAL1, tap_left + 0.5, contact_y - 0.13, tap_right + 0.5, contact_y + 0.13)
    for contact_x in (0.07, LENGTH - 0.23):
        box(METAL1, contact_x, min(y, contact_y), contact_x + 0.16, max(y + WIDTH, contact_y))

# The implant also covers the dummies' poly heads.
box(PSD, -0.18, dummy_bottom - 0.6, LENGTH + 0.18, dummy_top + WIDTH + 0.6)

# WELL TIES AND WELL
tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "%gu" % round(cell_top - cell_bottom, 3)})
place(tap, tap_left, cell_bottom)
place(tap, tap_right, cell_bottom)
box(NWELL, tap_left - 0.7, cell_bottom - 0.7, tap_right + 1.7, cell_top + 0.7)
box(THICK_OXIDE, tap_left - 0.7, cell_bottom - 0.7, tap_right + 1.7, cell_top + 0.7)

# PORTS
label(METAL1_LABEL, "VDDA", tap_left + 0.5, (cell_top + cell_bottom) / 2)
label(METAL2_LABEL, "GP", 2.0, gate_net_y)
label(METAL2_LABEL, "SOURCE", left_x[1], cell_top - 0.2)

layout.write(out)
