import os

import pya

# LAYERS
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
TOPMETAL1 = (126, 0)
LABEL = 25
BOUNDARY = (189, 4)

VIA = 0.19
PAD = 0.4
LINE = 0.4
RAIL = 2.5

WIDTH = 191.5
HEIGHT = 171.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("channel")
folder = os.path.dirname(out)
pins = []


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, base=None):
    """Vias from metal `low` up to metal `high` at one point, with a pad on every metal. `base`
    gives the pad on the lowest metal where the pin is a narrow stub: (half width, half height)."""
    for level in range(low, high + 1):
        if level == low and base:
            box(METALS[level], x - base[0], y - base[1], x + base[0], y + base[1])
        else:
            square(METALS[level], x, y, PAD)
        if level < high:
            square(VIAS[level], x, y, VIA)


def horizontal(level, y, x0, x1, width=LINE):
    box(METALS[level], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vertical(level, x, y0, y1, width=LINE):
    box(METALS[level], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def corner(x, y):
    stack(x, y, 4, 5)


def wire(points):
    """Manhattan path that starts and ends on Metal4: horizontal legs on Metal4, vertical legs on
    Metal5, a Via4 at every bend."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            horizontal(4, y0, x0, x1)
        else:
            vertical(5, x0, y0, y1)
    for index in range(1, len(points) - 1):
        before, here, after = points[index - 1], points[index], points[index + 1]
        if (before[1] == here[1]) != (here[1] == after[1]):
            corner(*here)


def elbow(first, second):
    """Metal4 from one landing to another: across at the first's height, then along to the second."""
    horizontal(4, first[1], first[0], second[0])
    vertical(4, second[0], first[1], second[1])


def pin(name, level, x0, y0, x1, y1):
    box(METALS[level], x0, y0, x1, y1)
    top.shapes(layout.layer(METALS[level][0], LABEL)).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))
    pins.append((name, level, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


class Placed:
    """A cell taken from its own GDS, and the macro coordinates of points given in the cell's own."""

    def __init__(self, path, name, dx, dy, mirror=False):
        source = pya.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        self.dx, self.dy, self.mirror = dx, dy, mirror
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(2 if mirror else 0, mirror, dx, dy)))

    def at(self, x, y):
        return (self.dx - x if self.mirror else self.dx + x, self.dy + y)


def cell(name, dx, dy, mirror=False):
    return Placed(os.path.join(folder, name + ".gds"), name, dx, dy, mirror)


# FLOORPLAN
# The bias sits at the bottom, so bias_shared below the macro feeds its gate lines straight in.
# The integrator is above it with its capacitors low, and the small cells take a column on the
# right: the comparator with the flip-flop beside its output at the bottom, iref_p and iref_n with
# their outputs at their top edges, then switch_pair right above them, mirrored so that SUM leaves
# towards the integrator and D towards the logic edge. R_ISO sits between the integrator and
# switch_pair on the SUM track.
# SINK and SOURCE stay short: part of the charge on them reaches SUM each time the steered current
# switches, and their first routes of about 120 um added some 0.9 fC to every pulse.
bias = cell("bias", 2.2, 5.05)
integrator = cell("integrator", 3.65, 134.4)
comparator = cell("comparator", 142.6, 2.8)
switch_pair = cell("switch_pair", 166.0, 130.5, mirror=True)
riso = cell("riso", 110.0, 143.5)
iref_p = cell("iref_p", 130.5, 70.8)
iref_n = cell("iref_n", 153.8, 77.1)
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
flop = Placed(kit, "sg13g2_dfrbpq_1", 170.0, 6.0)

# GAP TRACKS
# Vertical Metal5 lines between the integrator and the right column, one per net, and on the
# right edge beyond iref_n.
IFEED_X, ICMP_X, VCN_X, VCP_X, VINT_X, OUT_X = 118.0, 119.0, 120.0, 121.0, 123.5, 106.0
IOTA_X = 103.5
VDDA_LEFT, VSS_LEFT = 0.6, 1.65
D_X, VDDD_X, VDDA_RIGHT, VSS_RIGHT = 187.6, 188.6, 189.6, 190.6

# SUM
# One Metal4 track at the height of switch_pair's SUM stub, from the integrator's SUM column past
# R_ISO. Only quiet lines cross it, on Metal5.
sum_switch = switch_pair.at(27.5, 11.49)
sum_integrator = (integrator.at(64.0, 0)[0], sum_switch[1])
sum_riso = riso.at(8.5, -0.28)
stack(*sum_switch, 2, 4, base=(0.25, 0.15))
stack(*sum_integrator, 3, 4, base=(0.15, 0.25))
stack(*sum_riso, 1, 4, base=(0.25, 0.13))
horizontal(4, sum_switch[1], sum_integrator[0], sum_switch[0])
vertical(4, sum_riso[0], sum_switch[1], sum_riso[1])

# WE
we = riso.at(2.5, -0.28)
stack(*we, 1, 5, base=(0.25, 0.13))
vertical(5, we[0], we[1], HEIGHT)
pin("WE", 5, we[0] - 0.2, HEIGHT - 1.0, we[0] + 0.2, HEIGHT)

# OUT
out_integrator = integrator.at(27.0, 26.6)
inn = comparator.at(1.9, 43.4)
stack(*out_integrator, 3, 4, base=(0.15, 0.25))
stack(*inn, 3, 4, base=(0.15, 0.25))
wire([(0.0, out_integrator[1]), (OUT_X, out_integrator[1]), (OUT_X, inn[1]), inn])
pin("OUT", 4, 0.0, out_integrator[1] - 0.2, 1.0, out_integrator[1] + 0.2)

# FB
# The capacitor's lower plate comes out below its MIM on Metal5 and leaves on Metal4 in the gap
# above the bias.
fb_y = 61.3
box(METALS[5], 8.0, fb_y - 0.4, 12.0, 62.6)
corner(10.0, fb_y)
horizontal(4, fb_y, 0.0, 10.0)
pin("FB", 4, 0.0, fb_y - 0.2, 1.0, fb_y + 0.2)

# VINT
vint_integrator = integrator.at(56.35, 11.37)
inp = comparator.at(1.2, 41.95)
stack(*vint_integrator, 2, 4, base=(0.25, 0.15))
stack(*inp, 3, 4, base=(0.15, 0.25))
wire([vint_integrator, (VINT_X, vint_integrator[1]), (VINT_X, inp[1]), inp])
vertical(5, VINT_X, 0.0, inp[1])
pin("VINT", 5, VINT_X - 0.2, 0.0, VINT_X + 0.2, 1.0)

# IOTA
iota_bias = bias.at(101.3, 44.99)
iota_integrator = integrator.at(-2.0, 30.4)
stack(*iota_bias, 1, 5)
stack(*iota_integrator, 3, 4, base=(0.15, 0.25))
vertical(5, IOTA_X, iota_bias[1], iota_integrator[1])
corner(IOTA_X, iota_integrator[1])
horizontal(4, iota_integrator[1], iota_integrator[0], IOTA_X)

# ICMP
# ICMP leaves the bias 0.62 um below OUT's Metal4 run to the comparator, so it steps down right
# beside the bias and runs along 1.36 um below OUT.
icmp_bias = bias.at(101.8, 40.53)
icmp_comparator = comparator.at(0.5, 27.0)
icmp_y, icmp_jog_x = inn[1] - 1.36, 105.0
stack(*icmp_bias, 1, 4)
stack(*icmp_comparator, 3, 4, base=(0.15, 0.25))
wire([icmp_bias, (icmp_jog_x, icmp_bias[1]), (icmp_jog_x, icmp_y), (ICMP_X, icmp_y), (ICMP_X, icmp_comparator[1]),
      icmp_comparator])

# IFEED
ifeed_bias = bias.at(101.3, 7.17)
ifeed_iref = iref_n.at(9.5, 7.0)
stack(*ifeed_bias, 1, 4)
stack(*ifeed_iref, 2, 4, base=(0.15, 0.25))
wire([ifeed_bias, (IFEED_X, ifeed_bias[1]), (IFEED_X, ifeed_iref[1]), ifeed_iref])

# VCN
vcn_bias = (bias.at(99.78, 0)[0], 56.0)
vcn_iref = iref_n.at(3.84, 46.0)
vcn_switch = switch_pair.at(29.0, 10.25)
stack(*vcn_bias, 2, 4, base=(0.15, 0.25))
stack(*vcn_iref, 1, 4, base=(0.2, 0.25))
stack(*vcn_switch, 2, 4, base=(0.25, 0.15))
wire([vcn_bias, (VCN_X, vcn_bias[1]), (VCN_X, vcn_switch[1]), vcn_switch])
horizontal(4, vcn_iref[1], VCN_X, vcn_iref[0])
corner(VCN_X, vcn_iref[1])

# VCP
vcp_bias = (bias.at(99.18, 0)[0], 58.5)
vcp_switch = switch_pair.at(30.5, 12.73)
stack(*vcp_bias, 2, 4, base=(0.15, 0.25))
stack(*vcp_switch, 2, 4, base=(0.25, 0.15))
wire([vcp_bias, (VCP_X, vcp_bias[1]), (VCP_X, vcp_switch[1]), vcp_switch])

# SINK
sink_iref = iref_n.at(-1.3, 40.0)
sink_switch = switch_pair.at(25.0, 4.75)
stack(*sink_iref, 2, 4, base=(0.15, 0.25))
stack(*sink_switch, 2, 4, base=(0.25, 0.15))
wire([sink_iref, (sink_switch[0], sink_iref[1]), sink_switch])
corner(*sink_switch)

# SOURCE
source_iref = iref_p.at(-1.3, 50.0)
source_switch = switch_pair.at(29.0, 16.33)
stack(*source_iref, 2, 5, base=(0.15, 0.25))
stack(*source_switch, 2, 4, base=(0.25, 0.15))
vertical(5, source_iref[0], source_iref[1], source_switch[1])
corner(source_iref[0], source_switch[1])
horizontal(4, source_switch[1], source_iref[0], source_switch[0])

# GP
gp_iref_n = iref_n.at(5.2, 43.98)
gp_iref_p = iref_p.at(4.5, 42.4)
stack(*gp_iref_n, 1, 4, base=(0.25, 0.13))
stack(*gp_iref_p, 2, 4, base=(0.15, 0.25))
elbow(gp_iref_n, gp_iref_p)

# CMP
cmp_comparator = comparator.at(4.0, 5.0)
cmp_flop = flop.at(0.43, 1.48)
stack(*cmp_comparator, 3, 4, base=(0.15, 0.25))
stack(*cmp_flop, 1, 4, base=(0.17, 0.25))
elbow(cmp_comparator, cmp_flop)

# D
d_flop = flop.at(12.5, 2.6)
d_switch = switch_pair.at(-1.2, 18.5)
stack(*d_flop, 1, 4, base=(0.2, 0.3))
stack(*d_switch, 3, 4, base=(0.15, 0.25))
wire([d_switch, (D_X, d_switch[1]), (D_X, d_flop[1]), d_flop])
horizontal(4, d_flop[1], d_flop[0], WIDTH)
corner(D_X, d_flop[1])
pin("D", 4, WIDTH - 1.0, d_flop[1] - 0.2, WIDTH, d_flop[1] + 0.2)

# CLK
clk_flop = flop.at(6.72, 1.68)
clk_y = 4.8
stack(*clk_flop, 1, 2, base=(0.25, 0.15))
box(METALS[2], clk_flop[0] - 0.15, clk_y - 0.15, clk_flop[0] + 0.15, clk_flop[1])
box(METALS[2], clk_flop[0] - 0.15, clk_y - 0.15, WIDTH, clk_y + 0.15)
pin("CLK", 2, WIDTH - 1.0, clk_y - 0.15, WIDTH, clk_y + 0.15)

# RESET_B TO VDDD
reset = flop.at(2.45, 1.74)
reset_rail = flop.at(2.45, 3.78)
stack(*reset, 1, 2, base=(0.25, 0.15))
stack(*reset_rail, 1, 2, base=(0.25, 0.2))
box(METALS[2], reset[0] - 0.15, reset[1], reset[0] + 0.15, reset_rail[1])

# VDDD
vddd_comparator = comparator.at(3.3, 1.2)
vddd_switch = switch_pair.at(0.25, 24.03)
vddd_flop = flop.at(1.5, 3.78)
vddd_port = 14.0
stack(*vddd_comparator, 3, 4, base=(0.15, 0.25))
stack(*vddd_switch, 2, 4, base=(0.25, 0.15))
stack(*vddd_flop, 1, 4, base=(0.25, 0.2))
vertical(5, VDDD_X, vddd_comparator[1], vddd_switch[1])
for point in (vddd_comparator, vddd_switch, vddd_flop):
    horizontal(4, point[1], point[0], VDDD_X)
    corner(VDDD_X, point[1])
horizontal(4, vddd_port, VDDD_X, WIDTH)
corner(VDDD_X, vddd_port)
pin("VDDD", 4, WIDTH - 1.0, vddd_port - 0.2, WIDTH, vddd_port + 0.2)

# VSS
# A Metal4 rail along the bottom edge, a Metal5 strap up each side, and a Metal4 branch to each cell.
pin("VSS", 4, 0.0, 0.0, WIDTH, RAIL)
vertical(5, VSS_LEFT, RAIL / 2, 109.4)
vertical(5, VSS_RIGHT, RAIL / 2, 157.8)
corner(VSS_LEFT, RAIL / 2)
corner(VSS_RIGHT, RAIL / 2)
for y in (25.0, 40.0, 52.0):
    stack(*bias.at(-0.55, y), 1, 5)
stack(*integrator.at(-2.0, -25.0), 3, 5, base=(0.15, 0.25))
for point, level, base in ((iref_n.at(31.58, 20.0), 1, (0.15, 0.25)), (comparator.at(5.4, 25.0), 3, (0.15, 0.25)),
                          (switch_pair.at(6.0, -2.47), 2, (0.25, 0.15)), (flop.at(8.0, 0.0), 1, (0.25, 0.2)),
                          (riso.at(-0.4, 16.0), 1, None)):
    stack(*point, level, 4, base=base)
    horizontal(4, point[1], point[0], VSS_RIGHT)
    corner(VSS_RIGHT, point[1])

# VDDA
# A Metal4 rail along the top edge, and a Metal5 strap down each side.
pin("VDDA", 4, 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)
vertical(5, VDDA_LEFT, 6.0, HEIGHT - RAIL / 2)
vertical(5, VDDA_RIGHT, 12.0, HEIGHT - RAIL / 2)
corner(VDDA_LEFT, HEIGHT - RAIL / 2)
corner(VDDA_RIGHT, HEIGHT - RAIL / 2)
for y in (0.0, 6.0, 12.0):
    point = bias.at(-0.4, y)
    stack(*point, 1, 4)
    horizontal(4, point[1], VDDA_LEFT, point[0])
    corner(VDDA_LEFT, point[1])
vdda_integrator = integrator.at(103.0, 31.0)
stack(*vdda_integrator, 3, 4, base=(0.15, 0.25))
vertical(4, vdda_integrator[0], vdda_integrator[1], HEIGHT - RAIL / 2)
vdda_switch = switch_pair.at(10.0, 24.03)
stack(*vdda_switch, 2, 5, base=(0.25, 0.15))
vertical(5, vdda_switch[0], vdda_switch[1], HEIGHT - RAIL / 2)
corner(vdda_switch[0], HEIGHT - RAIL / 2)
for point, level, base in ((iref_p.at(16.98, 23.2), 1, (0.15, 0.25)), (comparator.at(2.6, 10.0), 3, (0.15, 0.25))):
    stack(*point, level, 4, base=base)
    horizontal(4, point[1], point[0], VDDA_RIGHT)
    corner(VDDA_RIGHT, point[1])

# GATE LINE PORTS
# The bias's Metal2 gate lines end on the bottom edge, where bias_shared's meet them.
for name, x in (("GPB", 91.98), ("GB", 98.58), ("VCP", 99.18), ("VCN", 99.78)):
    left = bias.at(x, 0)[0]
    pin(name, 2, left - 0.15, 0.0, left + 0.15, 1.0)

box(BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)
layout.write(out)

# ABSTRACT
# Pins as drawn above, and every metal of the macro under an obstruction.
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO channel",
         "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN channel 0 0 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;",
         "  SYMMETRY X Y ;"]
directions = {"CLK": "INPUT", "D": "OUTPUT", "OUT": "OUTPUT"}
uses = {"VDDA": "POWER", "VDDD": "POWER", "VSS": "GROUND"}
for name in dict.fromkeys(entry[0] for entry in pins):
    lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;", f"    USE {uses.get(name, 'SIGNAL')} ;",
              "    PORT"]
    for entry in pins:
        if entry[0] == name:
            lines += [f"      LAYER {LEF_LAYERS[entry[1]]} ;",
                      "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*entry[2:])]
    lines += ["    END", f"  END {name}"]
lines.append("  OBS")
for level in (1, 2, 3, 4, 5, 6):
    lines += [f"    LAYER {LEF_LAYERS[level]} ;", f"      RECT 0.000 0.000 {WIDTH:.3f} {HEIGHT:.3f} ;"]
lines += ["  END", "END channel", "", "END LIBRARY", ""]
with open(os.path.splitext(out)[0] + ".lef", "w") as stream:
    stream.write("\n".join(lines))
