import pya

# ROW ORDERS
# Diode (D) and reference (R) units of the NMOS row share the middle of the row as their
# centroid. The PMOS diode is one group of eight.
NMOS_ORDER = "DDRDDDDRDD"
PMOS_ORDER = "P" * 8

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
# rows between. Tie rows in two gaps of the NMOS stack, D D R | D D D D | R D D, put every part of
# every unit and dummy within 0.44 + 3 x 4 + 2 x 0.46 + 0.6 + 4 = 17.96 um of a substrate tie (LU.b:
# 20 um). Each row's 0.32 um Activ keeps 0.44 um from the units' Activ, so that its pSD keeps
# 0.41 um from their gates (pSD.j1: 0.40). The two gaps lie symmetric about the row's centroid.
N_TIES = (2, 6)
TIE_GAP = 1.2
TIE_INSET = 0.44

# GATE LINE TRACKS
# The bias cell has each gate line at the same x, so a channel's bias can abut the top edge.
GPB_X = P_LENGTH + 1.3
GB_X = N_LENGTH + 1.9
VCP_X = GB_X + 0.6
IBIAS_X = GB_X + 1.2

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias_shared")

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


# NMOS ROW
tap_left = -1.5
vcn_x = P_LENGTH + 6.67
line_right = vcn_x + 2.3
n_gate_y = ((len(NMOS_ORDER) - 1) * (N_WIDTH + GAP) + len(N_TIES) * (TIE_GAP - GAP)
            + 2 * N_WIDTH + DUMMY_GAP + 1.0)
nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "96u", "ng": "1"})
tie_row = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % N_LENGTH, "l": "%gu" % (TIE_GAP - 2 * TIE_INSET)})
n_centre, n_lines = unit_rows(nmos, NMOS_ORDER, N_LENGTH, N_WIDTH, 0.0, N_COLUMNS, n_gate_y,
                              tap_left + 0.5, line_right, N_TIES)
box(METAL1, tap_left + 0.5, n_lines[1] - 0.13, 0.23, n_lines[0] + 0.13)
box(METAL2, N_COLUMNS[0] - TRACK / 2, n_gate_y - 0.15, GB_X + TRACK / 2, n_gate_y + 0.15)

# Diode drains land on GB, reference drains run under it to VCP.
for centre, name in zip(n_centre, NMOS_ORDER):
    x = GB_X if name == "D" else VCP_X
    stub(N_LENGTH, centre, x + 0.2)
    via(x, centre)
n_tap_bottom = n_lines[1] - 0.55
n_tap_top = n_lines[0] + 0.55

# PMOS ROW
# Well ties run along the row above and below, since no unit may lie 20 um or more from one.
# The well keeps 0.7 um from the substrate ties and encloses its own ties by 0.7 um.
P_BASE = n_tap_top + 0.7 + 0.7 + 1.0 + 0.9 + P_WIDTH + DUMMY_GAP
p_rows_top = P_BASE + (len(PMOS_ORDER) - 1) * (P_WIDTH + GAP) + P_WIDTH
strip_bottom = P_BASE - DUMMY_GAP - P_WIDTH - 0.9 - 1.0
strip_top = p_rows_top + DUMMY_GAP + P_WIDTH + 0.9
strip_right = P_LENGTH + 5.3
p_gate_y = strip_top + 1.75
cell_top = p_gate_y + 0.45
pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "2.5u", "l": "90u", "ng": "1"})
p_centre, p_lines = unit_rows(pmos, PMOS_ORDER, P_LENGTH, P_WIDTH, P_BASE, P_COLUMNS, p_gate_y,
                              tap_left + 0.5, P_LENGTH - 0.07)
box(METAL1, tap_left + 0.5, strip_bottom + 0.5, 0.23, strip_top + 0.5)
box(METAL2, P_COLUMNS[0] - TRACK / 2, p_gate_y - 0.15, GPB_X + TRACK / 2, p_gate_y + 0.15)
for centre in p_centre:
    stub(P_LENGTH, centre, GPB_X + 0.2)
    via(GPB_X, centre)
box(PSD, -0.18, p_lines[1] - 0.37, P_LENGTH + 0.18, p_lines[0] + 0.37)

well_tie = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % round(strip_right - tap_left, 3), "l": "1u"})
place(well_tie, tap_left, strip_bottom)
place(well_tie, tap_left, strip_top)

# VCP DIODE
# Beside the PMOS row in the same well, source on the GPB track.
vcp_x, vcp_y = P_LENGTH + 2.6, p_centre[5] - 2.0
vcp = layout.create_cell("pmosHV", "SG13_dev", {"w": "4u", "l": "1u", "ng": "1"})
place(vcp, vcp_x, vcp_y)
box(METAL1, GPB_X - 0.2, vcp_y + 1.85, vcp_x + 0.23, vcp_y + 2.15)
via(GPB_X, vcp_y + 2.0)
box(POLY, vcp_x + 0.64, vcp_y + 4.0, vcp_x + 1.04, vcp_y + 4.39)
poly_contact(vcp_x + 0.84, vcp_y + 4.24)
box(METAL1, vcp_x + 1.45, vcp_y + 3.9, vcp_x + 1.61, vcp_y + 4.37)
box(METAL1, vcp_x + 0.735, vcp_y + 4.11, VCP_X + 0.2, vcp_y + 4.37)
via(VCP_X, vcp_y + 4.24)

# VCN DIODE
# Under the gate line tracks beside the well, on a substrate tie of its own that joins the top
# dummy line. The source leaves below the device to GB, the drain and gate go up to IBIAS.
tie_y = n_lines[0] + 0.35
vcn_y = tie_y + 2.0
vcn = layout.create_cell("nmosHV", "SG13_dev", {"w": "1u", "l": "2u", "ng": "1"})
place(vcn, vcn_x, vcn_y)
box(METAL1, vcn_x + 0.07, vcn_y - 0.75, vcn_x + 0.23, vcn_y + 0.1)
box(METAL1, vcn_x + 0.07, vcn_y - 0.75, GB_X + 0.2, vcn_y - 0.45)
via(GB_X, vcn_y - 0.6)
box(POLY, vcn_x + 1.14, vcn_y + 1.0, vcn_x + 1.54, vcn_y + 1.39)
poly_contact(vcn_x + 1.34, vcn_y + 1.24)
box(METAL1, vcn_x + 1.235, vcn_y + 1.11, vcn_x + 2.61, vcn_y + 1.37)
box(METAL1, vcn_x + 2.45, vcn_y + 0.9, vcn_x + 2.61, vcn_y + 1.37)
box(METAL1, IBIAS_X - 0.2, vcn_y + 0.35, vcn_x + 2.61, vcn_y + 0.65)
via(IBIAS_X, vcn_y + 0.5)
cell_right = vcn_x + 3.08

# SUBSTRATE TIES
n_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % round(n_tap_top - n_tap_bottom, 3)})
place(n_tie, tap_left, n_tap_bottom)
vcn_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "2.6u", "l": "1u"})
place(vcn_tie, vcn_x, tie_y)
box(METAL1, vcn_x + 0.3, n_lines[0], vcn_x + 2.3, tie_y + 0.5)

# GATE LINE TRACKS
track(GB_X, min(c for c, name in zip(n_centre, NMOS_ORDER) if name == "D") - 0.2, cell_top)
track(VCP_X, min(c for c, name in zip(n_centre, NMOS_ORDER) if name == "R") - 0.2, cell_top)
track(GPB_X, p_centre[-1] - 0.2, cell_top)
track(IBIAS_X, vcn_y + 0.3, cell_top)

# WELL AND THICK OXIDE
box(NWELL, tap_left - 0.7, strip_bottom - 0.7, strip_right + 0.7, strip_top + 1.7)
box(THICK_OXIDE, tap_left - 0.4, n_tap_bottom - 0.4, cell_right, cell_top)

# PORTS
label(METAL1_LABEL, "VSS", tap_left + 0.5, n_centre[5])
label(METAL1_LABEL, "VDDA", tap_left + 0.5, strip_top + 0.5)
label(METAL2_LABEL, "GB", GB_X, cell_top - 0.2)
label(METAL2_LABEL, "VCP", VCP_X, cell_top - 0.2)
label(METAL2_LABEL, "GPB", GPB_X, cell_top - 0.2)
label(METAL2_LABEL, "IBIAS", IBIAS_X, cell_top - 0.2)

layout.write(out)
