import pya

# LAYERS
POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL5, TOPMETAL1, NWELL, TGO = (67, 0), (126, 0), (31, 0), (44, 0)
METAL3_LABEL = (30, 25)

TRACK = 0.6          # pitch of the horizontal Metal2 tracks
COLUMN = 0.7         # pitch of the vertical Metal3 lines in the left channel

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def vertical(layer, x, y0, y1, width=0.2):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(layer, y, x0, x1, width=0.3):
    box(layer, x0, y - width / 2, x1, y + width / 2)


# LEFT CHANNEL
# Ports, TAIL and supplies run on vertical Metal3 lines here. The latch nodes, GAIN and SHIFT are kept
# short instead: their tracks end at their last via and rows join on Metal3 jumpers beside the devices.
CHANNEL = ["ICMP", "INP", "INN", "VDDA", "VDDD", "CMP", "TAIL", "VSS"]
column = {net: 0.5 + COLUMN * index for index, net in enumerate(CHANNEL)}
X0 = column[CHANNEL[-1]] + 1.2
reach = {}   # net: [lowest y, highest y] that its column must span


def touch(net, y):
    low, high = reach.get(net, [y, y])
    reach[net] = [min(low, y), max(high, y)]


spans = {}   # (net, y) of a Metal2 track: [lowest x, highest x] that it must reach


def track(net, y, x):
    """Lets the Metal2 track of net at y reach x. A channel net's track also reaches its column."""
    low, high = spans.get((net, y), [x, x])
    if net in column:
        low = column[net]
        touch(net, y)
    spans[(net, y)] = [min(low, x), max(high, x)]


def jumper(net, x, ys):
    """A Metal3 line at x between the tracks of a local net in neighbouring rows."""
    for y in ys:
        track(net, y, x)
        via2(x, y)
    vertical(METAL3, x, min(ys) - 0.15, max(ys) + 0.15, width=0.3)


def bus(net, y, x_end, tap, avoid):
    """Metal1 supply or source bus from the net's column, with taps clear of every stub in avoid and about
    8 um apart. Returns the bus end, which may lie past x_end to make room for a tap, and the taps."""
    # An ntap carries nBuLay, which must stay 0.5 um clear of P+ Activ.
    clear = 0.75 if tap == "ptap1" else 1.4
    taps, x = [], X0 + 0.5
    while x < x_end + 1.5 and (not taps or x < x_end - 0.5):
        if all(abs(x - xs) >= clear for xs in avoid) and (not taps or x - taps[-1] >= 8.0):
            taps.append(x)
        x += 0.05
    for x in taps:
        if tap == "ptap1":
            place("ptap1", {"w": "0.78u", "l": "0.78u"}, pya.DTrans(x - 0.39, y - 0.39))
        else:
            place("ntap1", {"w": "1u", "l": "1u"}, pya.DTrans(x - 0.5, y - 0.5))
    end = max(x_end, taps[-1] + 0.6)
    horizontal(METAL1, y, column[net] - 0.15, end, width=0.6)
    via1(column[net], y)
    via2(column[net], y)
    box(METAL2, column[net] - 0.2, y - 0.2, column[net] + 0.2, y + 0.2)
    touch(net, y)
    return end, taps


def well(x0, y0, x1, y1, y_taps, taps):
    """NWell over a PMOS row. The well reaches 1.8 um past every ntap, so that the buried layer generated
    from a wide well swallows the tap's own nBuLay and leaves no strip under 1 um."""
    box(NWELL, min(x0, taps[0] - 1.8), min(y0, y_taps - 1.8), max(x1, taps[-1] + 1.8), max(y1, y_taps + 1.8))


def row(kind, devices, gate_nets, drain_nets, bus_net, y_bus, tap):
    """Short devices side by side, channel horizontal, gate contact above. devices: (w, l, source, gate, drain).
    A None in gate_nets or drain_nets leaves a track free between two nets that switch against each other.
    Returns the y of every track and the row's right end."""
    heights = [d[0] for d in devices]
    y_dev = y_bus + 0.5 + TRACK * len(drain_nets) + 0.5
    drain_y = {net: y_dev - 0.8 - TRACK * k for k, net in enumerate(drain_nets) if net}
    gate_y = {net: y_dev + max(heights) + 0.95 + TRACK * k for k, net in enumerate(gate_nets) if net}
    stubs = []
    x = X0
    for w, l, source, gate, drain in devices:
        stubs += [x + 0.15, x + l + 0.53]
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, pya.DTrans(x, y_dev))
        for xt, net in ((x + 0.15, source), (x + l + 0.53, drain)):
            if net in drain_y:
                vertical(METAL1, xt, drain_y[net], y_dev + w)
                via1(xt, drain_y[net])
                track(net, drain_y[net], xt)
            else:
                vertical(METAL1, xt, y_bus, y_dev + w)
        xg, edge = x + 0.34 + l / 2, y_dev + w
        box(POLY, xg - 0.15, edge, xg + 0.15, edge + 0.37)
        box(CONT, xg - 0.08, edge + 0.14, xg + 0.08, edge + 0.30)
        box(METAL1, xg - 0.13, edge + 0.09, xg + 0.13, edge + 0.35)
        vertical(METAL1, xg, edge + 0.22, gate_y[gate])
        via1(xg, gate_y[gate])
        track(gate, gate_y[gate], xg)
        x += l + 1.48
    x_end = x - 0.3
    bus_end, taps = bus(bus_net, y_bus, x_end, tap, stubs)
    margin = 0.62 if kind == "pmosHV" else 0.52
    box(TGO, X0 - 0.62, y_dev - margin, x_end - 0.18, y_dev + max(heights) + margin)
    if tap == "ntap1":
        well(X0 - 0.9, y_bus - 0.9, max(x_end, bus_end) + 0.3, y_dev + max(heights) + 0.62, y_bus, taps)
    return {**{("drain", n): y for n, y in drain_y.items()}, **{("gate", n): y for n, y in gate_y.items()}}, x_end


def column_row(kind, devices, l, y0, drains_up, drain_y, gate_y, bus_net, y_bus, gap, x_start):
    """Long devices standing upright, channel vertical, gate contact on the right at the height of its gate
    track. devices: (w, gate, drain), or (w, None, None) for a dummy tied to the bus.
    Returns the right end, the centre of each device and every stub that reaches the bus."""
    height = l + 0.68
    x = x_start
    centres, stubs = [], []
    for w, gate, drain in devices:
        if drains_up:
            place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, pya.DTrans(pya.DTrans.R90, pya.DVector(x + w, y0)))
            y_source, y_drain = y0 + 0.15, y0 + height - 0.15
        else:
            place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, pya.DTrans(pya.DTrans.R270, pya.DVector(x, y0 + height)))
            y_source, y_drain = y0 + height - 0.15, y0 + 0.15
        xc = x + w / 2
        centres.append(xc)
        stubs += [xc, x + w + 0.37]
        vertical(METAL1, xc, y_bus, y_source)
        yg = gate_y[gate] if gate else y0 + height / 2
        box(POLY, x + w, yg - 0.15, x + w + 0.47, yg + 0.15)
        box(CONT, x + w + 0.24, yg - 0.08, x + w + 0.40, yg + 0.08)
        box(METAL1, x + w + 0.17, yg - 0.18, x + w + 0.47, yg + 0.18)
        if gate:
            vertical(METAL1, xc, y_drain, drain_y[drain])
            via1(xc, drain_y[drain])
            track(drain, drain_y[drain], xc)
            via1(x + w + 0.32, yg)
            track(gate, yg, x + w + 0.32)
        else:
            # Dummy: drain and gate run down the right side to the bus.
            box(METAL1, x - 0.05, y_drain - 0.1, x + w + 0.47, y_drain + 0.1)
            vertical(METAL1, x + w + 0.37, y_bus, y_drain + 0.1)
        x += w + gap
    x_end = x - gap + 1.0
    margin = (0.62, 0.62) if kind == "pmosHV" else (0.52, 0.27)
    box(TGO, x_start - margin[0], y0 - margin[1], x_end - 0.5 + margin[0], y0 + height + margin[1])
    return x_end, centres, stubs


# OUTPUT INVERTER, PMOS ON VDDD
out_p, _ = row("pmosHV", [(1, 0.45, "VDDD", "SHIFT", "CMP")], ["SHIFT"], ["CMP"], "VDDD", 1.0, "ntap1")

# GAIN STAGE PULL-UP, STARVED INVERTER HEAD AND PMOS
# GAIN swings 3 V on 0.13 uA, so its pull-up and both inverters it drives sit in the next two rows.
head, _ = row("pmosHV", [(1.3, 4, "VDDA", "ICMP", "GAIN"), (0.5, 0.45, "HEAD", "GAIN", "SHIFT"), (5, 4, "VDDA", "ICMP", "HEAD")],
              ["GAIN", "ICMP"], ["SHIFT", "HEAD", None, "GAIN"], "VDDA", max(out_p.values()) + 4.0, "ntap1")

# GAIN STAGE SINK AND NMOS SIDE OF THE INVERTERS
sink, _ = row("nmosHV", [(0.5, 1, "VSS", "LEFT", "GAIN"), (0.5, 0.45, "VSS", "GAIN", "SHIFT"), (0.5, 0.45, "VSS", "SHIFT", "CMP")],
              ["GAIN", None, "LEFT", None, "SHIFT"], ["GAIN", None, "SHIFT", None, "CMP"], "VSS", max(head.values()) + 1.8, "ptap1")
jumper("GAIN", X0 + 4.0, [head["drain", "GAIN"], head["gate", "GAIN"], sink["drain", "GAIN"], sink["gate", "GAIN"]])
jumper("SHIFT", X0 + 5.2, [out_p["gate", "SHIFT"], head["drain", "SHIFT"], sink["drain", "SHIFT"], sink["gate", "SHIFT"]])
y = max(sink.values())

# HYSTERESIS LOAD
# One row, drains up: dummy, cR cL dL dR cL cR, dummy. Each device kind has its centroid in the middle;
# the two diodes sit either side of it, which moves the offset, not delta. The LEFT and RIGHT tracks lie
# 1.5 um apart or more, since the coupling between the two latch nodes slows the decision. Each gate
# track reaches its drain track over its own diode.
y_load_bus = y + 1.2
y_load = y_load_bus + 1.2
y_mid = y_load + 2.84
load_gates = {"LEFT": y_mid - 1.5, "RIGHT": y_mid + 1.5}
shared = {"LEFT": y_load + 5.68 + 0.8, "RIGHT": y_load + 5.68 + 0.8 + 2.5 * TRACK}
dl, dr, dummy = (0.3, "LEFT", "LEFT"), (0.3, "RIGHT", "RIGHT"), (0.3, None, None)
cl, cr = (0.65, "RIGHT", "LEFT"), (0.65, "LEFT", "RIGHT")
x_load, load_x, stubs = column_row("nmosHV", [dummy, cr, cl, dl, dr, cl, cr, dummy], 5, y_load, True, shared,
                            load_gates, "VSS", y_load_bus, 1.0, X0 + 0.5)
bus("VSS", y_load_bus, x_load, "ptap1", stubs)
for net, xc in (("LEFT", load_x[3]), ("RIGHT", load_x[4])):
    vertical(METAL3, xc, load_gates[net] - 0.15, shared[net] + 0.15, width=0.3)
    via2(xc, load_gates[net])
    via2(xc, shared[net])

# INPUT PAIR
# Units of 1.2/5 um, drains down onto the load's LEFT and RIGHT tracks: dummy A B B A dummy. The row is
# shifted so that no drain stub of the pair comes near one of the load.
y_pair = shared["RIGHT"] + 0.8
pair_gates = {"INP": y_pair + 2.54, "INN": y_pair + 3.14}
pin, nin, pdummy = (1.2, "INP", "LEFT"), (1.2, "INN", "RIGHT"), (1.2, None, None)
y_tail = y_pair + 5.68 + 1.5
shift = max((k * 0.05 for k in range(30)),
            key=lambda s: min(abs(X0 + 0.6 + s + 2.6 * j - xc) for j in range(1, 5) for xc in load_x[1:-1]))
x_pair, _, stubs = column_row("pmosHV", [pdummy, pin, nin, nin, pin, pdummy], 5, y_pair, False, shared, pair_gates, "TAIL",
                       y_tail, 1.4, X0 + shift)
tail_end, taps = bus("TAIL", y_tail, x_pair, "ntap1", stubs)
well(X0 - 0.3, y_pair - 0.62, max(x_pair, tail_end) + 0.3, y_tail + 0.9, y_tail, taps)
jumper("LEFT", X0 + 0.84, [sink["gate", "LEFT"], load_gates["LEFT"]])

# TAIL SOURCE AND BIAS DIODE
y_vdda = y_tail + 5.5
row("pmosHV", [(3, 4, "VDDA", "ICMP", "TAIL"), (2.5, 4, "VDDA", "ICMP", "ICMP")], ["ICMP"], ["TAIL", "ICMP"], "VDDA", y_vdda, "ntap1")

# DECOUPLING CAPACITOR
# It sits left of the channel, beside the ICMP column. ICMP reaches the top plate on Metal3 and a stack
# to TopMetal1, and the Metal1 VDDA bus of the bias row runs on under the channel to the Metal5 plate.
cap_x, cap_y = column["ICMP"] - 4.5 - 10.0, y_vdda - 5.0
place("cmim", {"w": "10u", "l": "10u"}, pya.DTrans(cap_x, cap_y))
place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, pya.DTrans(cap_x + 5.0, cap_y + 12.5))
box(TOPMETAL1, cap_x + 4.18, cap_y + 9.0, cap_x + 5.82, cap_y + 13.32)
horizontal(METAL3, cap_y + 12.5, cap_x + 5.0, column["ICMP"] + 0.15, width=0.62)
touch("ICMP", cap_y + 12.5)
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, pya.DTrans(cap_x + 12.5, y_vdda))
box(METAL5, cap_x + 10.0, y_vdda - 0.5, cap_x + 12.85, y_vdda + 0.5)
horizontal(METAL1, y_vdda, cap_x + 12.5, column["VDDA"], width=0.6)

# TRACKS, CHANNEL LINES AND PORTS
for (net, y), (low, high) in spans.items():
    horizontal(METAL2, y, low - 0.3, high + 0.3)
    if net in column:
        via2(column[net], y)
for net, (low, high) in reach.items():
    vertical(METAL3, column[net], low - 0.15, max(high, low + 1.0) + 0.15, width=0.3)
for net in ["VDDA", "VDDD", "VSS", "INP", "INN", "ICMP", "CMP"]:
    low, high = reach[net]
    top.shapes(layout.layer(*METAL3_LABEL)).insert(pya.DText(net, column[net], (low + high) / 2))

layout.write(out)
