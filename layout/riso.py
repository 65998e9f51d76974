import pya

# ARRAY
# Four bars of R_ISO side by side, with one shorted dummy bar at each end of the row, so the
# outer bars of the resistor etch like the inner ones.
BARS = 4
PITCH = 2.0
WIDTH = 1.0
LENGTH = 16.8
HEAD_BOTTOM = (-0.41, -0.15)  # Metal1 of the PCell's lower contact bar
HEAD_TOP = (LENGTH + 0.15, LENGTH + 0.41)
HEAD_INSET = 0.02
IMPLANT = (-0.18, -0.61, WIDTH + 0.18, LENGTH + 0.61)  # nSD and EXTBlock of the PCell, per bar
BLOCK_SIDE = 0.2  # SalBlock beside the body, which EXTBlock follows
TAP_WIDTH = 0.78
TAP_GAP = 1.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("riso")

NSD = layout.layer(7, 0)
METAL1 = layout.layer(8, 0)
EXTBLOCK = layout.layer(111, 0)
METAL1_LABEL = layout.layer(8, 25)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


def head(bar, heights, right_bar=None):
    """Metal1 over one contact bar, or straight across to the same head of right_bar."""
    left = bar * PITCH + HEAD_INSET
    right = (right_bar if right_bar is not None else bar) * PITCH + WIDTH - HEAD_INSET
    box(METAL1, left, heights[0], right, heights[1])


bar_cell = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "16.8u", "b": "0"})
columns = range(BARS + 2)
dummies = (0, BARS + 1)

# BARS AND DUMMIES
for column in columns:
    x = column * PITCH
    place(bar_cell, x, 0)

# The PCell has nSD and EXTBlock, but Magic writes rhigh without them, so both are drawn again
# in the top cell over every bar, with the PCell's own extents.
for column in columns:
    x = column * PITCH
    box(NSD, x + IMPLANT[0], IMPLANT[1], x + IMPLANT[2], IMPLANT[3])
    box(EXTBLOCK, x + IMPLANT[0], IMPLANT[1], x + IMPLANT[2], IMPLANT[3])
    box(EXTBLOCK, x - BLOCK_SIDE, 0, x + WIDTH + BLOCK_SIDE, LENGTH)

# SERIES CHAIN
# WE enters bar 1 at the bottom, the links alternate top, bottom, top, and SUM leaves bar 4
# at the bottom.
head(1, HEAD_BOTTOM)
head(1, HEAD_TOP, right_bar=2)
head(2, HEAD_BOTTOM, right_bar=3)
head(3, HEAD_TOP, right_bar=4)
head(4, HEAD_BOTTOM)

# SUBSTRATE TIES
# One ptap1 stripe along each side of the row. Both heads of each dummy run straight out to
# the stripe beside it, so the dummy is shorted to VSS and drops out of LVS.
stripe_length = HEAD_TOP[1] - HEAD_BOTTOM[0]
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % TAP_WIDTH, "l": "%gu" % round(stripe_length, 3)})
tap_left = IMPLANT[0] - TAP_GAP - TAP_WIDTH
tap_right = dummies[1] * PITCH + IMPLANT[2] + TAP_GAP
tap_metal = (0.14, TAP_WIDTH - 0.14)
for x in (tap_left, tap_right):
    place(tap, x, HEAD_BOTTOM[0])
for heights in (HEAD_BOTTOM, HEAD_TOP):
    box(METAL1, tap_left + tap_metal[0], heights[0], WIDTH - HEAD_INSET, heights[1])
    right_dummy = dummies[1] * PITCH
    box(METAL1, right_dummy + HEAD_INSET, heights[0], tap_right + tap_metal[1], heights[1])

# PORTS
middle = (HEAD_BOTTOM[0] + HEAD_BOTTOM[1]) / 2
label(METAL1_LABEL, "WE", 1 * PITCH + WIDTH / 2, middle)
label(METAL1_LABEL, "SUM", BARS * PITCH + WIDTH / 2, middle)
label(METAL1_LABEL, "VSS", tap_left + TAP_WIDTH / 2, LENGTH / 2)

layout.write(out)
