# Drawn core of enkamp: driver, output_stage and replica from the IHP SG13G2 PCells
import os
import pya

# Rshp and Rshn in um, as in xschem/driver.sch; l may grow to 12 um before the
# shunts run into the vss crossing below them
RSH_W, RSH_L = 2.0, 6.0

OUT = "build/layout"

# pictures go beside the GDS unless klayout is given -rd pictures=FOLDER (make layout-pictures)
PICTURES = globals().get("pictures", OUT)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# output-stage cells of each lower-gate segment, from the centre line out, as in
# xschem/output_stage.sch
SEGMENTS = (8, 2, 4, 6)

DEVICE = {"w": "30u", "l": "0.45u", "ng": "6", "m": "1"}
PITCH = 6.0
FINGER = 0.83
ACTIVE_W, ACTIVE_H = 5.28, 5.0

# Each side carries up to 32 mA, and Metal2 is good for 2 mA/um (11 years at 105 C). For 1.5
# times margin the vss bar grows 8 um below the cell's old edge (24 um), and the 16 um drain
# bar gets a 10 um Metal3 strap along its top (26 um). The middle bar only passes each device's own
# 1.5 mA from one row to the row above it, so 3 um is plenty there.
BAR = 16.0
VSS_W = 24.0
STRAP = 10.0
MID_BAR = 3.0

# heights shared by every cell, so that the replica lines up with the output stage
LOWER, UPPER = 16.6, 26.6
VSS_TAP, MID_TAP = 14.8, 24.0
MID_Y = 23.0
DRAIN_Y = 33.0
CAP = 57.7

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


class Pen:
    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or pya.DCplxTrans()

    def mirrored(self):
        return Pen(self.cell, self.trans * pya.DCplxTrans(1, 180, True, 0, 0))

    def box(self, layer, x1, y1, x2, y2):
        shape = self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(index[layer]).insert(shape)

    def place(self, name, params, x, y, angle=0, mirror=False):
        pcell = layout.create_cell(name, "SG13_dev", params)
        trans = self.trans * pya.DCplxTrans(1, angle, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, space=0.29):
        count_x = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        count_y = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        left = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
        bottom = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x, y, low, high, pad_low=True):
        """one via per level from low to high metal, with a pad on each"""
        for level in range(METALS.index(low), METALS.index(high) + 1):
            if pad_low or METALS[level] != low:
                self.box(METALS[level], x - 0.35, y - 0.35, x + 0.35, y + 0.35)
            if METALS[level] != high:
                self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, net, layer, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.cell.shapes(layout.layer(number, 2)).insert(self.trans * pya.DBox(x1, y1, x2, y2))
        centre = self.trans * pya.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(layout.layer(number, 25)).insert(pya.DText(net, centre.x, centre.y))


def ptap(pen, x1, y1, x2, y2):
    pen.place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)


def resistor(pen, x, top, w, l, segments=1):
    """vertical rppd whose top contact is centred on y = top; returns the bottom contact's y"""
    params = {"w": f"{w}u", "l": f"{l}u", "b": "0"}
    if segments > 1:
        # An even number of serial segments leaves both free ends at the PCell's
        # bottom, so it goes in upside down to bring them to the top.
        params.update(NumberOfSegments=str(segments), SegmentConnection="Serial")
        pen.place("rppd", params, x, top - 0.28, mirror=True)
    else:
        pen.place("rppd", params, x, top - 0.28 - l)
    return top - l - 0.56


def runs(real, breaks):
    """(first, last) of each run of real devices, split before every device index in breaks"""
    edges = [real[0]] + [k for k in real if k in breaks] + [real[-1] + 1]
    return [(a, b - 1) for a, b in zip(edges, edges[1:])]


def row(pen, x0, y0, roles, source_end, drain_end, dummy_end, breaks=()):
    """one device per role (D dummy, X real) at PITCH; real sources strap down to
    source_end and drains up to drain_end on Metal2, dummies short to Metal1 down to dummy_end"""
    gate_y = y0 + ACTIVE_H + 0.4
    real = [k for k, role in enumerate(roles) if role == "X"]
    for k, role in enumerate(roles):
        x = x0 + k * PITCH
        pen.place("nmosHV", DEVICE, x, y0)
        pen.box("GatPoly", x + 0.34, gate_y - 0.22, x + 5 * FINGER + 0.79, gate_y + 0.22)
        for finger in range(6):
            centre = x + 0.565 + finger * FINGER
            pen.box("Cont", centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
        if role == "D":
            pen.box("Metal1", x, dummy_end, x + ACTIVE_W, gate_y + 0.18)
            continue
        # Sources take their vias on the lower half of the row and drains on the upper
        # half, so that source and drain Metal2 never run side by side. Full-height
        # stripes put 84 fF across each output cascode and cost mu_dd its margin.
        # A row passes at most 0.5 mA, within a 0.29 um stripe's 0.6 mA and five vias' 2 mA.
        for j in range(7):
            centre = x + 0.15 + j * FINGER
            bottom = y0 if j % 2 == 0 else y0 + ACTIVE_H / 2
            pen.box("Metal1", centre - 0.145, bottom, centre + 0.145, bottom + ACTIVE_H / 2)
            pen.cuts("Via1", centre - 0.095, bottom + 0.1, centre + 0.095, bottom + ACTIVE_H / 2 - 0.1)
            if j % 2 == 0:
                pen.box("Metal2", centre - 0.145, source_end, centre + 0.145, bottom + ACTIVE_H / 2 - 0.05)
            else:
                pen.box("Metal2", centre - 0.145, bottom + 0.05, centre + 0.145, drain_end)
    for first, last in runs(real, breaks):
        pen.box("Metal1", x0 + first * PITCH + 0.34, gate_y - 0.18, x0 + last * PITCH + 4.94, gate_y + 0.18)
    pen.box("ThickGateOx", x0 - 0.27, y0 - 0.52, x0 + (len(roles) - 1) * PITCH + ACTIVE_W + 0.27, gate_y + 0.4)
    return gate_y


def gate_bus(pen, x0, first, last, gate_y, depth=0.3):
    """Metal3 over a gate strap of devices first to last, tapped in the Metal2-free gaps between
    them; the bus reaches depth below the strap's centre"""
    spots = [x0 + k * PITCH + 5.64 for k in range(first, last)]
    for x in spots:
        # The drain stripes either side leave 1.97 um of Metal2 free at the strap. The pads
        # keep 0.45 um from them and stay low, because a gate tap beside the drain stripes or
        # under the bar above them is Miller capacitance (the first taps added 3 fF a segment).
        for metal in METALS[:3]:
            pen.box(metal, x - 0.75, gate_y - 0.18, x + 0.75, gate_y + 0.35)
        for cut in CUTS[:2]:
            pen.cuts(cut, x - 0.7, gate_y - 0.1, x + 0.7, gate_y + 0.29)
    pen.box("Metal3", spots[0] - 0.75, gate_y - depth, spots[-1] + 0.75, gate_y + 0.35)
    return spots


def gate_exit(pen, spots, gate_y, bottom, net):
    """Metal4 from the middle tap of a gate bus down to the cell's lower edge, labelled there"""
    x = spots[len(spots) // 2]
    pen.box("Metal3", x - 1.0, gate_y - 1.5, x + 1.0, gate_y + 0.35)
    pen.cuts("Via3", x - 0.9, gate_y - 1.4, x + 0.9, gate_y + 0.25)
    pen.box("Metal4", x - 1.0, bottom, x + 1.0, gate_y + 0.35)
    pen.label(net, "Metal4", x - 1.0, bottom, x + 1.0, bottom + 2.0)


def top_exit(pen, x1, y1, x2, y2, net):
    """via arrays from a Metal2 bar with its Metal3 strap up to a TopMetal2 pad, labelled there"""
    for metal in METALS[2:] + ["TopMetal1", "TopMetal2"]:
        pen.box(metal, x1, y1, x2, y2)
    for cut in CUTS[1:]:
        pen.cuts(cut, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    pen.cuts("TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, size=0.42, space=0.42)
    pen.cuts("TopVia2", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, size=0.9, space=1.06)
    pen.label(net, "TopMetal2", x1, y1, x2, y2)


def cascode_half(pen, x0, count, nets, exits=False):
    """lower row on the vss bar, upper row above the middle bar, drain bar on top; lower_nets
    holds (net, cells) of each lower-gate segment from the inner end out; with exits, each
    segment's bus runs down to the lower edge on Metal4 and the drain goes up to TopMetal2"""
    lower_nets, upper_net, drain_net = nets
    roles = "D" + "X" * count + "D"
    breaks, start = [], 1
    for _, cells in lower_nets[:-1]:
        start += cells
        breaks.append(start)
    if sum(cells for _, cells in lower_nets) != count:
        raise ValueError(f"segments {lower_nets} don't add up to {count} cells")
    outer = x0 + (count + 1) * PITCH + ACTIVE_W

    pen.box("Metal2", x0, BAR - VSS_W, outer, BAR)
    ptap(pen, x0, VSS_TAP, outer, VSS_TAP + 0.78)
    pen.cuts("Via1", x0 + 0.3, VSS_TAP + 0.2, outer - 0.3, VSS_TAP + 0.58)
    lower_gate = row(pen, x0, LOWER, roles, BAR - 0.5, MID_Y + 1.5, VSS_TAP + 0.2, breaks)
    for x in (x0, outer - ACTIVE_W):
        pen.box("Metal1", x, lower_gate, x + ACTIVE_W, MID_TAP + 0.6)
    for (net, _), (first, last) in zip(lower_nets, runs(list(range(1, count + 1)), breaks)):
        spots = gate_bus(pen, x0, first, last, lower_gate)
        if exits:
            gate_exit(pen, spots, lower_gate, BAR - VSS_W, net)
        else:
            pen.label(net, "Metal3", spots[0], lower_gate - 0.3, spots[-1], lower_gate + 0.3)

    pen.box("Metal2", x0 + PITCH, MID_Y, outer - PITCH, MID_Y + MID_BAR)
    ptap(pen, x0, MID_TAP, outer, MID_TAP + 0.78)
    upper_gate = row(pen, x0, UPPER, roles, MID_Y + 1.5, DRAIN_Y + 1.0, MID_TAP + 0.2)
    # the cascode gate bus is fed from one end, so it is 1.9 um wide
    spots = gate_bus(pen, x0, 1, count, upper_gate, depth=1.2)
    if upper_net:
        pen.label(upper_net, "Metal3", spots[0], upper_gate - 0.3, spots[-1], upper_gate + 0.3)

    pen.box("Metal2", x0, DRAIN_Y, outer, DRAIN_Y + BAR)

    # The strap keeps to the top of the bar, away from the cascode gate bus, because
    # capacitance between the two detunes the drain.
    pen.box("Metal3", x0, DRAIN_Y + BAR - STRAP, outer, DRAIN_Y + BAR)
    for k in range(1 if exits else 0, count + 2):
        x = x0 + k * PITCH + 1.0
        pen.cuts("Via2", x, DRAIN_Y + BAR - STRAP + 0.3, x + 3.0, DRAIN_Y + BAR - 0.3)
    if exits:
        top_exit(pen, x0 + 0.3, DRAIN_Y + 0.5, x0 + 6.3, DRAIN_Y + BAR - 0.5, drain_net)
    else:
        pen.label(drain_net, "Metal2", x0, DRAIN_Y, outer, DRAIN_Y + BAR)
    pen.box("Metal3", x0 - 3.0, upper_gate - 1.2, spots[0], upper_gate + 0.35)
    return outer, upper_gate


def outer_column(pen, outer, top_row):
    x = outer + 0.8
    ptap(pen, x, VSS_TAP, x + 0.78, top_row - 0.6)
    for y in (VSS_TAP, MID_TAP):
        pen.box("Metal1", outer - 0.2, y + 0.1, x + 0.6, y + 0.68)
    pen.box("Metal1", x + 0.1, top_row - 1.0, x + 0.68, top_row + 0.68)
    return x + 0.78


ISLAND = (0.4, 3.0)


def cap_pair(pen, cap_y, top_row):
    """two MIMs either side of the centre line; each top plate comes down through a Metal5
    island at x = 0.4 to 3.0 (and mirrored) to Metal3, each bottom plate goes up to the vss row"""
    low, high = cap_y - 1.0, cap_y + 3.0
    for sign in (-1, 1):
        x = 4.0 if sign > 0 else -4.0 - CAP
        pen.place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, x, cap_y)
        inner, outer = ISLAND[0] * sign, ISLAND[1] * sign
        for metal in METALS[2:]:
            pen.box(metal, inner, low, outer, high)
        for cut in CUTS[2:]:
            pen.cuts(cut, min(inner, outer) + 0.1, low + 0.1, max(inner, outer) - 0.1, high - 0.1)

        # The two plates' TopMetal1 must stay 1.64 um apart, which leaves two TopVia1 columns.
        plate = x + CAP - 1.0 if sign < 0 else x + 1.0
        strap = 0.82 * sign
        pen.box("TopMetal1", plate, low, strap, high)
        left, right = sorted((strap + 0.42 * sign, outer - 0.1 * sign))
        pen.cuts("TopVia1", left, low + 0.42, right, high - 0.42, size=0.42, space=0.42)
        pen.box("Metal5", x + 8, cap_y + CAP, x + CAP - 8, top_row + 0.68)
        for column in range(4):
            centre = x + 12 + column * 11
            for metal in METALS[:4]:
                pen.box(metal, centre - 2, top_row + 0.09, centre + 2, top_row + 0.69)
            for cut in CUTS:
                pen.cuts(cut, centre - 1.9, top_row + 0.2, centre + 1.9, top_row + 0.58)


def cascode_cell(name, count, gap, nets_p, nets_n, crossing=(BAR - VSS_W, BAR), exits=False):
    cell = layout.create_cell(name)
    pen = Pen(cell)
    cap_y = DRAIN_Y + BAR + 3.5
    top_row = cap_y + CAP + 1.5
    for half, nets in ((pen.mirrored(), nets_p), (pen, nets_n)):
        outer, upper_gate = cascode_half(half, gap / 2, count, nets, exits)
        edge = outer_column(half, outer, top_row)

        # upper gate bus from the inner end up to the crossing below the caps
        half.box("Metal3", gap / 2 - 3.0, upper_gate - 1.2, gap / 2 - 1.0, cap_y - 1.6)
    pen.box("Metal3", -gap / 2 + 1.0, cap_y - 3.5, gap / 2 - 1.0, cap_y - 1.6)
    ptap(pen, -edge, top_row, edge, top_row + 0.78)
    pen.box("Metal2", -gap / 2 - 0.5, crossing[0], gap / 2 + 0.5, crossing[1])
    pen.label("vss", "Metal2", -gap / 2, crossing[0], gap / 2, crossing[1])
    cap_pair(pen, cap_y, top_row)
    return cell, pen, cap_y, top_row, edge


# output stage

# The 50 um gap between the halves holds the replica and its tap ring in the composite.
output, pen, cap_y, top_row, edge = cascode_cell(
    "output_stage", 20, 50.0,
    ([(f"gp{k}", cells) for k, cells in enumerate(SEGMENTS)], None, "dp"),
    ([(f"gn{k}", cells) for k, cells in enumerate(SEGMENTS)], None, "dn"), exits=True)
for sign in (-1, 1):
    pen.box("Metal3", ISLAND[0] * sign, cap_y - 3.5, ISLAND[1] * sign, cap_y - 1.0)
pen.place("rppd", {"w": "1u", "l": "19u", "b": "0"}, 9.5, 40.0, angle=90)
pen.box("Metal1", 9.63, 40.2, 11.2, 40.8)
pen.stack(10.85, 40.5, "Metal1", "Metal3")
pen.box("Metal3", 10.55, 40.5, 11.15, cap_y - 3.5)
pen.box("Metal1", -11.2, 40.2, -9.63, 40.8)
pen.label("vcas", "Metal1", -11.2, 40.2, -9.63, 40.8)


# driver

driver, pen, cap_y, top_row, edge = cascode_cell(
    "driver", 10, 14.0, ([("inp", 10)], "vcas", "outp"), ([("inn", 10)], "vcas", "outn"), crossing=(0.0, 8.0))
if RSH_L > 12.0:
    raise ValueError(f"Rsh l = {RSH_L} um reaches the vss crossing; move the shunts")
pen.box("Metal3", -ISLAND[1], cap_y - 3.5, -ISLAND[0], cap_y - 1.0)
for sign in (-1, 1):
    junction = resistor(pen, 4.0 * sign - RSH_W / 2, 21.88, RSH_W, RSH_L)
    pen.stack(4.0 * sign, 21.88, "Metal1", "Metal3", pad_low=False)
    pen.box("Metal3", 4.0 * sign, 21.7, 18.64 * sign, 22.3)
pen.box("Metal1", -4.0 - RSH_W / 2 + 0.02, junction - 0.15, 4.0 + RSH_W / 2 - 0.02, junction + 0.15)
bias = resistor(pen, -0.5, junction, 1.0, 38.0)
pen.label("vbias", "Metal1", -0.48, bias - 0.15, 0.48, bias + 0.15)
for metal in METALS[:4]:
    pen.box(metal, 1.0, junction - 0.8, 2.8, junction + 0.8)
for cut in CUTS[:3]:
    pen.cuts(cut, 1.1, junction - 0.7, 2.7, junction + 0.7)
pen.box("Metal4", 0.9, junction, 3.0, cap_y - 1.0)

# nothing in the driver uses vdd, so its pin is a bare rail for the tank feed above
pen.box("Metal2", -edge, top_row + 2.0, edge, top_row + 4.0)
pen.label("vdd", "Metal2", -edge, top_row + 2.0, edge, top_row + 4.0)


# replica: on the centre line in the output stage's row heights, two Mr cells either side of
# Mr2 and Mrc2 above it, inside a ptap ring; resistors and the start-up sink below the vss bar

RING = 0.8
RING_TOP = DRAIN_Y + 3.8

replica = layout.create_cell("replica")
pen = Pen(replica)
x0 = -3 * PITCH - ACTIVE_W / 2
right = -x0
pen.box("Metal2", x0, 0, right, BAR)
pen.label("vss", "Metal2", x0, 0, right, BAR)
g_y = row(pen, x0, LOWER, "DXXXXXD", BAR - 0.5, MID_Y + 1.5, VSS_TAP + 0.2)
for x in (x0, right - ACTIVE_W):
    pen.box("Metal1", x, g_y, x + ACTIVE_W, MID_TAP + 0.6)
ptap(pen, x0, MID_TAP, right, MID_TAP + 0.78)
gc_y = row(pen, x0, UPPER, "DDDXDDD", MID_Y + 1.5, DRAIN_Y + 1.0, MID_TAP + 0.2)

# tap ring
ring_left, ring_right = x0 - RING - 0.78, right + RING + 0.78
ptap(pen, ring_left, VSS_TAP, ring_right, VSS_TAP + 0.78)
pen.cuts("Via1", x0 + 0.3, VSS_TAP + 0.2, right - 0.3, VSS_TAP + 0.58)
for x in (ring_left, right + RING):
    ptap(pen, x, VSS_TAP + 0.78, x + 0.78, RING_TOP)
ptap(pen, ring_left, RING_TOP, ring_right, RING_TOP + 0.78)

# middle bars: x under the four Mr cells, joined on Metal4 over y under Mr2
mr2 = x0 + 3 * PITCH
pen.box("Metal2", x0 + PITCH, MID_Y, x0 + 2 * PITCH + ACTIVE_W, MID_Y + MID_BAR)
pen.box("Metal2", mr2, MID_Y, mr2 + ACTIVE_W, MID_Y + MID_BAR)
pen.box("Metal2", x0 + 4 * PITCH, MID_Y, x0 + 5 * PITCH + ACTIVE_W, MID_Y + MID_BAR)
pen.label("x", "Metal2", x0 + PITCH, MID_Y, x0 + 2 * PITCH + ACTIVE_W, MID_Y + MID_BAR)
pen.label("y", "Metal2", mr2, MID_Y, mr2 + ACTIVE_W, MID_Y + MID_BAR)
x_tap, y_tap, gc_tap = -6.0, mr2 + 1.81, mr2 + 3.47
for x in (x_tap, 8.0):
    pen.stack(x, MID_Y + 1.5, "Metal2", "Metal4")
pen.box("Metal4", x_tap, MID_Y + 1.2, 8.0, MID_Y + 1.8)
pen.box("Metal2", mr2, DRAIN_Y, mr2 + ACTIVE_W, DRAIN_Y + 3.0)
pen.label("vdd", "Metal2", mr2, DRAIN_Y, mr2 + ACTIVE_W, DRAIN_Y + 3.0)

# Everything below the bar starts at y = -10, clear of the output stage's vss crossing.
top = -10.0
g_tap = x0 + 2 * PITCH + 5.64
pen.stack(g_tap, g_y, "Metal1", "Metal3", pad_low=False)
pen.box("Metal3", g_tap - 0.2, top, g_tap + 0.2, g_y)
pen.label("g", "Metal3", g_tap - 0.2, top, g_tap + 0.2, top + 2.0)
pen.stack(gc_tap, gc_y, "Metal1", "Metal3", pad_low=False)
pen.box("Metal3", gc_tap - 0.2, top, gc_tap + 0.2, gc_y)
pen.box("Metal3", x_tap - 0.2, top, x_tap + 0.2, MID_Y + 1.5)
pen.stack(y_tap, MID_Y + 1.5, "Metal2", "Metal3")

rx_bottom = resistor(pen, x_tap - 1.0, top, 2.0, 15.0)
pen.stack(x_tap, top, "Metal1", "Metal3", pad_low=False)
rc_bottom = resistor(pen, gc_tap - 0.5, top, 1.0, 20.0)
pen.stack(gc_tap, top, "Metal1", "Metal3", pad_low=False)
pen.label("vcas", "Metal1", gc_tap - 0.48, rc_bottom - 0.15, gc_tap + 0.48, rc_bottom + 0.15)

# Rs folded into eight 23.75 um segments; with an even count both ends come out on top
rs_x = 3.0
resistor(pen, rs_x, top, 0.5, 23.75, segments=8)
pen.box("Metal3", y_tap - 0.2, rx_bottom - 0.2, y_tap + 0.2, MID_Y + 1.5)
pen.box("Metal3", x_tap, rx_bottom - 0.2, 2.9, rx_bottom + 0.2)
pen.stack(x_tap, rx_bottom, "Metal1", "Metal3", pad_low=False)
pen.box("Metal3", 2.5, rx_bottom - 0.2, 2.9, top + 0.2)
pen.stack(rs_x + 0.25, top, "Metal1", "Metal3", pad_low=False)

# start-up sink Ms, mirrored so that its drain faces the last Rs segment
sink_x, sink_y = rs_x + 17.5, top - 2.0
pen.place("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1", "m": "1"}, sink_x, sink_y, angle=180, mirror=True)
pen.box("Metal1", rs_x + 14.02, top - 0.15, sink_x - 0.9, top + 0.15)
pen.box("GatPoly", sink_x - 0.79, sink_y - 0.75, sink_x - 0.34, sink_y)
pen.box("Cont", sink_x - 0.645, sink_y - 0.63, sink_x - 0.485, sink_y - 0.47)
pen.box("Metal1", sink_x - 0.865, sink_y - 0.75, sink_x - 0.265, sink_y - 0.35)
pen.label("en", "Metal1", sink_x - 0.865, sink_y - 0.75, sink_x - 0.265, sink_y - 0.35)
ptap(pen, sink_x + 0.6, sink_y, sink_x + 1.38, sink_y + 2.0)
pen.box("Metal1", sink_x - 0.23, sink_y + 1.7, sink_x + 1.28, sink_y + 2.3)
pen.box("Metal1", sink_x - 0.23, sink_y + 1.7, sink_x + 0.07, 1.0)
pen.box("Metal1", sink_x - 1.0, 0.2, sink_x + 0.07, 1.0)
pen.cuts("Via1", sink_x - 0.9, 0.3, sink_x - 0.03, 0.9)


# floorplan and pictures

# The replica sits in the output stage's gap and the driver below both. Each cell's port labels
# are repeated in the composite, renamed where two cells use one name for different nets, each
# over a copy of its pin shape so that the port lies on a drawn shape of the top cell.
core = layout.create_cell("core")
driver_y = replica.dbbox().bottom - 10.0 - driver.dbbox().top
placement = (
    (output, 0.0, {"vcas": "vcas_out"}),
    (replica, 0.0, {"vcas": "vcas_rep", "vdd": "vdd_rep"}),
    (driver, driver_y, {"vcas": "vcas_drv", "vdd": "vdd_drv"}),
)
for cell, y, renamed in placement:
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0.0, y)))
    shift = pya.DTrans(0.0, y)
    for number in {spec[0] for spec in LAYERS.values()}:
        pins = cell.shapes(layout.layer(number, 2))
        texts = cell.shapes(layout.layer(number, 25))
        for pin, text in zip(pins.each(), texts.each()):
            box = shift * pin.dbox
            net = renamed.get(text.text_string, text.text_string)
            core.shapes(layout.layer(number, 0)).insert(box)
            core.shapes(layout.layer(number, 2)).insert(box)
            centre = box.center()
            core.shapes(layout.layer(number, 25)).insert(pya.DText(net, centre.x, centre.y))

os.makedirs(OUT, exist_ok=True)
os.makedirs(PICTURES, exist_ok=True)
technology = os.path.join(os.environ["KLAYOUT_PATH"], "tech")
for cell in (driver, output, replica, core):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"{OUT}/{cell.name}.gds", options)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(f"{OUT}/{cell.name}.gds", "sg13g2")
    view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    width = 1200 if cell is not replica else 500
    view.save_image(f"{PICTURES}/{cell.name}.png", width, int(width * box.height() / box.width()) + 1)
