import pya

# ROW ORDERS
# IOTA (I) and ICMP (C) units of the NMOS row share the middle of the row as their centroid.
# The feed units (F) are one group of four against the PMOS diode in bias_shared.
NMOS_ORDER = "ICIICI"
PMOS_ORDER = "F" * 4

N_LENGTH = 96.68  # active length of a 4/96 unit
N_WIDTH = 4.0
P_LENGTH = 90.68  # active length of a 2.5/90 unit
P_WIDTH = 2.5
GAP = 0.46
DUMMY_GAP = 0.6
TRACK = 0.3
VIA = 0.19
N_COLUMNS = (32.3, 64.3)
P_COLUMNS = (30.3, 60.3)

# SUBSTRATE TIE ROWS
# A unit is 96.68 um long, so ties at its ends reach neither its middle nor, across the stack, the
# rows between. A tie row in the middle gap of the NMOS stack puts every part of every unit and
# dummy within 0.44 + 3 x 4 + 2 x 0.46 + 0.6 + 4 = 17.96 um of a substrate tie (LU.b: 20 um). Its
# 0.32 um Activ keeps 0.44 um from the units' Activ, so that its pSD keeps 0.41 um from their gates
# (pSD.j1: 0.40). The two units beside it are both I, so the row stays symmetric about its centroid.
N_TIES = (2,)
TIE_GAP = 1.2
TIE_INSET = 0.44

# GATE LINE TRACKS
# The same x as in bias_shared, whose top edge this cell's bottom edge abuts. VCP and IBIAS
# go on to the top edge for the reference sources.
GPB_X = P_LENGTH + 1.3
GB_X = N_LENGTH + 1.9
VCP_X = GB_X + 0.6
IBIAS_X = GB_X + 1.2

# DRAIN TRACKS AND CASCODES
IOTA_DRAIN_X = N_LENGTH + 0.7
ICMP_DRAIN_X = N_LENGTH + 1.3
CASCODE_X = N_LENGTH + 0.32
RIGHT_EDGE = CASCODE_X + 5.1

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")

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


def track(x, low, high):
    box(METAL2, x - TRACK / 2, low, x + TRACK / 2, high)


def stub(length, y, reach):
    """Metal1 from a unit's right contact strip out to a track at reach - 0.2."""
    box(METAL1, length - 0.23, y - 0.15, reach, y + 0.15)


def unit_rows(device, order, length, width, base, columns, gate_y, rail_x, line_right, ties=()):
    """Units stacked with a gate strap in every gap, between two shorted dummies.

    The gaps listed in `ties` (gap k lies below unit k) hold a substrate tie row instead of a
    strap; the units on either side take their gates from the straps on their other sides.
    Returns the centre of each unit and the heights of the dummies' Metal1 lines.
    """
    pitch = width + GAP
    gate = (0.34, length - 0.34)
    rows = len(order)
    row_y = [base + (rows - 1 - row) * pitch + (TIE_GAP - GAP) * sum(k >= row for k in ties)
             for row in range(rows)]
    for y in row_y:
        place(device, 0, y)

    gaps = []
    for index, (upper, lower) in enumerate(zip(row_y, row_y[1:])):
        gap_bottom = lower + width
        if index in ties:
            place(tie_row, 0, gap_bottom + TIE_INSET)
            box(METAL1, rail_x, gap_bottom + TIE_INSET + 0.03, 0.4, upper - TIE_INSET - 0.03)
            continue
        box(POLY, gate[0], gap_bottom, gate[1], upper)
        y = (gap_bottom + upper) / 2
        gaps.append(y)
        for x in columns:
            poly_contact(x, y)
            square(METAL1, x, y, 0.4)
            via(x, y)
    for x in columns:
        track(x, min(gaps[-1] - 0.2, gate_y - 0.15), max(gaps[0] + 0.2, gate_y + 0.15))

    # Each dummy has gate, source and drain on the rail, with its poly head facing outward.
    lines = []
    for y, outward in ((row_y[0] + width + DUMMY_GAP, 1), (row_y[-1] - DUMMY_GAP - width, -1)):
        place(device, 0, y)
        edge = y + width if outward > 0 else y
        head = edge + outward * 0.46
        box(POLY, gate[0], min(edge, head), gate[1], max(edge, head))
        contact_y = edge + outward * 0.23
        x = 1.0
        while x < gate[1] - 0.5:
            poly_contact(x, contact_y)
            x += 2.0
        box(METAL1, rail_x, contact_y - 0.13, line_right, contact_y + 0.13)
        for contact_x in (0.07, length - 0.23):
            box(METAL1, contact_x, min(y, contact_y), contact_x + 0.16, max(y + width, contact_y))
        lines.append(contact_y)
    return [y + width / 2 for y in row_y], lines


# PMOS ROW
# One well tie above the row keeps every unit and dummy within 20 um of it.
tap_left = -1.5
p_rows_top = (len(PMOS_ORDER) - 1) * (P_WIDTH + GAP) + P_WIDTH
strip_top = p_rows_top + DUMMY_GAP + P_WIDTH + 0.9
strip_right = P_LENGTH + 5.3
p_gate_y = -DUMMY_GAP - P_WIDTH - 1.5
cell_bottom = p_gate_y - 0.45
pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "2.5u", "l": "90u", "ng": "1"})
p_centre, p_lines = unit_rows(pmos, PMOS_ORDER, P_LENGTH, P_WIDTH, 0.0, P_COLUMNS, p_gate_y,
                              tap_left + 0.5, P_LENGTH - 0.07)
box(METAL1, tap_left + 0.5, p_lines[1] - 0.13, 0.23, strip_top + 0.5)
box(METAL2, P_COLUMNS[0] - TRACK / 2, p_gate_y - 0.15, GPB_X + TRACK / 2, p_gate_y + 0.15)
box(METAL1, P_LENGTH - 0.23, p_centre[-1] - P_WIDTH / 2, P_LENGTH + 0.2, p_centre[0] + P_WIDTH / 2)  # feed drains
box(PSD, -0.18, p_lines[1] - 0.37, P_LENGTH + 0.18, p_lines[0] + 0.37)

well_tie = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % round(strip_right - tap_left, 3), "l": "1u"})
place(well_tie, tap_left, strip_top)

# FEED CASCODE
# Source on the Metal1 bar that joins the feed drains, gate up to VCP, drain out to IFEED.
feed_x, feed_y = P_LENGTH + 2.6, p_centre[1] - 1.0
feed = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "1u", "ng": "1"})
place(feed, feed_x, feed_y)
box(METAL1, P_LENGTH - 0.23, feed_y + 0.85, feed_x + 0.23, feed_y + 1.15)
box(POLY, feed_x + 0.64, feed_y + 2.0, feed_x + 1.04, feed_y + 2.39)
poly_contact(feed_x + 0.84, feed_y + 2.24)
box(METAL1, feed_x + 0.735, feed_y + 2.11, feed_x + 0.945, feed_y + 2.85)
box(METAL1, feed_x + 0.735, feed_y + 2.55, VCP_X + 0.2, feed_y + 2.85)
via(VCP_X, feed_y + 2.7)
box(METAL1, feed_x + 1.45, feed_y + 0.85, RIGHT_EDGE, feed_y + 1.15)

# NMOS ROW
# The substrate ties keep 0.7 um from the well.
N_BASE = strip_top + 1.7 + 0.7 + 0.55 + 0.23 + N_WIDTH + DUMMY_GAP
n_gate_y = N_BASE - DUMMY_GAP - N_WIDTH - 1.0
nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "96u", "ng": "1"})
tie_row = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % N_LENGTH, "l": "%gu" % (TIE_GAP - 2 * TIE_INSET)})
n_centre, n_lines = unit_rows(nmos, NMOS_ORDER, N_LENGTH, N_WIDTH, N_BASE, N_COLUMNS, n_gate_y,
                              tap_left + 0.5, CASCODE_X + 2.3, N_TIES)
box(METAL1, tap_left + 0.5, n_lines[1] - 0.13, 0.23, n_lines[0] + 0.13)
box(METAL2, N_COLUMNS[0] - TRACK / 2, n_gate_y - 0.15, GB_X + TRACK / 2, n_gate_y + 0.15)
for centre, name in zip(n_centre, NMOS_ORDER):
    x = IOTA_DRAIN_X if name == "I" else ICMP_DRAIN_X
    stub(N_LENGTH, centre, x + 0.2)
    via(x, centre)
n_tap_bottom = n_lines[1] - 0.55
n_tap_top = n_lines[0] + 0.55
cell_top = n_tap_top + 0.4

# OUTPUT CASCODES
# Under the gate line tracks, each between two drain stubs. The source comes in from its drain
# track, the gate from IBIAS above the source, and the drain leaves to the right edge.
iota_y = n_centre[1] + 1.0
icmp_y = n_centre[2] + 1.0
for y, length, source_x in ((iota_y, 2.0, IOTA_DRAIN_X), (icmp_y, 4.0, ICMP_DRAIN_X)):
    cascode = layout.create_cell("nmosHV", "SG13_dev", {"w": "0.5u", "l": "%gu" % length, "ng": "1"})
    place(cascode, CASCODE_X, y)
    gate_x = CASCODE_X + 0.34 + length / 2
    box(METAL1, CASCODE_X + 0.07, y + 0.1, source_x + 0.2, y + 0.4)
    via(source_x, y + 0.25)
    box(POLY, gate_x - 0.2, y + 0.5, gate_x + 0.2, y + 1.3)
    poly_contact(gate_x, y + 1.1)
    box(METAL1, gate_x - 0.105, y + 0.97, IBIAS_X + 0.2, y + 1.23)
    via(IBIAS_X, y + 1.1)
    box(METAL1, CASCODE_X + length + 0.45, y + 0.1, RIGHT_EDGE, y + 0.4)
track(IOTA_DRAIN_X, n_centre[-1] - 0.2, n_centre[0] + 0.2)
track(ICMP_DRAIN_X, n_centre[-2] - 0.2, n_centre[1] + 0.2)

# SUBSTRATE TIES
# A short tie beside the top dummy holds the cascodes' substrate and joins the dummy line.
n_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % round(n_tap_top - n_tap_bottom, 3)})
place(n_tie, tap_left, n_tap_bottom)
cascode_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "2.6u", "l": "1u"})
tie_y = n_lines[0] - 1.5
place(cascode_tie, CASCODE_X, tie_y)
box(METAL1, CASCODE_X + 0.3, tie_y + 0.5, CASCODE_X + 2.3, n_lines[0])

# GATE LINE TRACKS
track(GPB_X, cell_bottom, p_gate_y + 0.15)
track(GB_X, cell_bottom, n_gate_y + 0.15)
track(VCP_X, cell_bottom, cell_top)
track(IBIAS_X, cell_bottom, cell_top)

# WELL AND THICK OXIDE
box(NWELL, tap_left - 0.7, p_lines[1] - 0.8, strip_right + 0.7, strip_top + 1.7)
box(THICK_OXIDE, tap_left - 0.4, cell_bottom, RIGHT_EDGE, cell_top)

# PORTS
label(METAL1_LABEL, "VSS", tap_left + 0.5, n_centre[2])
label(METAL1_LABEL, "VDDA", tap_left + 0.5, strip_top + 0.5)
label(METAL2_LABEL, "GPB", GPB_X, cell_bottom + 0.2)
label(METAL2_LABEL, "GB", GB_X, cell_bottom + 0.2)
label(METAL2_LABEL, "VCP", VCP_X, cell_bottom + 0.2)
label(METAL2_LABEL, "IBIAS", IBIAS_X, cell_bottom + 0.2)
label(METAL1_LABEL, "IOTA", RIGHT_EDGE - 0.2, iota_y + 0.25)
label(METAL1_LABEL, "ICMP", RIGHT_EDGE - 0.2, icmp_y + 0.25)
label(METAL1_LABEL, "IFEED", RIGHT_EDGE - 0.2, feed_y + 1.0)

layout.write(out)
