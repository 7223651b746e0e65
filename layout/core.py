# Borsix drawn core: placement and matching of the leaf cells, written to build/layout/CELL.gds.
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout")
sys.path.append(os.path.join(TECH, "python"))
sys.path.append(os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUT = "build/layout"

# layers
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)

# via size, space and metal enclosure, Via1 to Via4 and TopVia1
VIA_RULES = [(0.19, 0.29, 0.05)] * 4 + [(0.42, 0.42, 0.42)]

# kit npn13G2 unit cell: pitch, bars and emitter pad relative to its origin
NPN_PITCH = 6.7
NPN_BOTTOM = -3.33
COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
EMITTER_PAD = (-0.925, -0.785, 0.925, 0.77)


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.layers = {spec: self.layout.layer(*spec) for spec in METALS + VIAS}
        self.kit = None

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)
        return box

    def metal(self, level, x1, y1, x2, y2):
        return self.box(METALS[level], x1, y1, x2, y2)

    def label(self, level, text, x, y):
        number = METALS[level][0]
        self.top.shapes(self.layer((number, 25))).insert(db.DText(text, db.DTrans(grid(x), grid(y))))
        self.box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # via arrays
    def vias(self, level, x1, y1, x2, y2):
        size, space, margin = VIA_RULES[level]
        pitch = size + space
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = grid((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = grid((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(VIAS[level], x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)

    # kit cells
    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(grid(x), grid(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def fixed(self, name):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        existing = self.layout.cell(name)
        if existing:
            return existing
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.kit.cell(name))
        return cell

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, self.name + ".gds"))


# placement helpers

def hbt_row(drawing, x_center, y, count, mirror=False):
    """Unit npn13G2 cells abutting in a row; returns their centres."""
    npn = drawing.fixed("npn13G2")
    first = x_center - NPN_PITCH * (count - 1) / 2
    centres = [first + index * NPN_PITCH for index in range(count)]
    for x in centres:
        drawing.place(npn, x, y, mirror)
    return centres


def bar(y, relative, mirror):
    sign = -1 if mirror else 1
    return sorted((y + sign * relative[1], y + sign * relative[3]))


def strap(drawing, x1, x2, terminal, track):
    """Metal2 from a device bar (Metal1) to a Metal3 track, with both vias."""
    bottom, top = terminal
    centre = (bottom + top) / 2
    if track[0] > centre:
        drawing.metal(M2, x1, centre - 0.1, x2, track[1])
    else:
        drawing.metal(M2, x1, track[0], x2, centre + 0.1)
    drawing.vias(M1, x1, centre - 0.1, x2, centre + 0.1)
    drawing.vias(M2, x1, track[0], x2, track[1])


def resistor(drawing, x, y, width, length):
    """rppd strip with its body upwards from (x, y); returns the Metal1 heads, bottom first."""
    cell = drawing.pcell("rppd", w=f"{width}u", l=f"{length}u")
    drawing.place(cell, x, y)
    bottom = (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    top = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return bottom, top


def rsil(drawing, x, y, width, length):
    """rsil strip with its body upwards from (x, y); returns the Metal1 heads, bottom first."""
    cell = drawing.pcell("rsil", w=f"{width}u", l=f"{length}u")
    drawing.place(cell, x, y)
    bottom = (x + 0.02, y - 0.33, x + width - 0.02, y - 0.07)
    top = (x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 0.33)
    return bottom, top


def mim(drawing, x, y, width, length):
    """cap_cmim with its MIM from (x, y); the plates are TopMetal1 (top) and Metal5 (bottom)."""
    drawing.place(drawing.pcell("cmim", w=f"{width}u", l=f"{length}u"), x, y)
    return (x + 0.4, y + 0.4, x + width - 0.4, y + length - 0.4), (x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)


# switching quad

def quad():
    drawing = Drawing("quad")
    rows = -NPN_BOTTOM

    # sizes as in circuits/quad.spice: C_b, cqb, feed, divider top and bottom
    coupling, decoupling = 26, 30
    feed, upper, lower = 7.5, 2.82, 17.63

    # units: the emitter pairs are ABBA and BAAB, so each base and each collector has its centroid at the middle
    ep_units = [("outp", "qbp"), ("outn", "qbn"), ("outn", "qbn"), ("outp", "qbp")]
    en_units = [("outp", "qbn"), ("outn", "qbp"), ("outn", "qbp"), ("outp", "qbn")]
    ep_x = hbt_row(drawing, 0, rows, 4)
    en_x = hbt_row(drawing, 0, -rows, 4, mirror=True)
    edge = ep_x[-1] + NPN_PITCH / 2

    # bases between the rows on Metal3, collectors outside them on Metal5
    base_track = {"qbp": (0.7, 1.4), "qbn": (-1.4, -0.7)}
    # Each output takes the inner track of one row and the outer of the other, so both see the same wiring.
    # The tracks are 0.5 um wide and 3.5 um apart, because they sit on the interstage's small tank.
    out_track = {}
    for sign, (near, far) in ((1, ("outp", "outn")), (-1, ("outn", "outp"))):
        out_track[sign] = {
            near: sorted((sign * (rows + 1.95), sign * (rows + 2.45))),
            far: sorted((sign * (rows + 5.95), sign * (rows + 6.45))),
        }

    # emitters on Metal2 along each row
    for y, mirror, name in ((rows, False, "ep"), (-rows, True, "en")):
        low, high = bar(y, EMITTER_PAD, mirror)
        drawing.metal(M2, -edge + 0.4, low, edge - 0.4, high)
        drawing.label(M2, name, -edge + 1.0, (low + high) / 2)

    # collector and base straps
    base_spans = {"qbp": [], "qbn": []}
    out_spans = {}
    for y, mirror, centres, units, sign in ((rows, False, ep_x, ep_units, 1), (-rows, True, en_x, en_units, -1)):
        for x, (collector, base) in zip(centres, units):
            track = out_track[sign][collector]
            strap(drawing, x - 0.875, x + 0.875, bar(y, COLLECTOR_BAR, mirror), track)
            drawing.stack(M3, M5, x - 0.875, track[0], x + 0.875, track[1])
            out_spans.setdefault(collector, []).extend((x - 0.875, x + 0.875))
            # the two rows' base straps sit side by side so that they never overlap between the rows
            offset = -0.575 * sign
            strap(drawing, x + offset - 0.3, x + offset + 0.3, bar(y, BASE_BAR, mirror), base_track[base])
            base_spans[base] += [x + offset - 0.3, x + offset + 0.3]

    # outputs: one Metal5 riser each, outp at the left end and outn at the right, so they never run side by side
    riser = (edge + 0.4, edge + 1.0)
    for net, side in (("outp", -1), ("outn", 1)):
        x1, x2 = sorted((side * riser[0], side * riser[1]))
        for sign in (1, -1):
            low, high = out_track[sign][net]
            reach = max(out_spans[net]) if side < 0 else min(out_spans[net])
            drawing.metal(M5, min(x1, reach), low, max(x2, reach), high)
        drawing.metal(M5, x1, out_track[-1][net][0], x2, out_track[1][net][1])
        drawing.label(M5, net, (x1 + x2) / 2, 0)

    # base coupling capacitors and feed resistors, mirrored about the middle
    column = (edge + 4.1, edge + 5.5)
    vqb_bus = (-11.2, -10.4)
    for net, plate, side in (("qbp", "bp", -1), ("qbn", "bn", 1)):
        low, high = base_track[net]
        near, far = side * column[0], side * column[1]
        drawing.metal(M3, min(base_spans[net] + [far]), low, max(base_spans[net] + [far]), high)
        drawing.stack(M1, M5, near, -1.4, far, 1.4)
        drawing.label(M3, net, (near + far) / 2, (low + high) / 2)

        cap_x = side * (column[1] + 1.1) - (coupling if side < 0 else 0)
        mim(drawing, cap_x, -coupling / 2, coupling, coupling)
        drawing.metal(M5, far, low, side * (column[1] + 1.2), high)
        drawing.label(TM1, plate, cap_x + coupling / 2, 0)

        bottom, _ = resistor(drawing, side * sum(column) / 2 - 0.5, -0.48 - feed, 1, feed)
        drawing.metal(M1, bottom[0], vqb_bus[0], bottom[2], bottom[3])
        drawing.vias(M1, bottom[0], vqb_bus[0], bottom[2], vqb_bus[1])
        bus_end = side * (sum(column) / 2 + 0.48)

    # base bias: divider 0.2 V under vdd, decoupled by cqb
    drawing.metal(M2, -bus_end, vqb_bus[0], bus_end, vqb_bus[1])
    drawing.label(M2, "vqb", 0, sum(vqb_bus) / 2)
    top_plate, bottom_plate = mim(drawing, -decoupling / 2, -13.9 - decoupling, decoupling, decoupling)
    drawing.stack(M2, TM1, -1.05, -12.7, 1.05, vqb_bus[1])
    drawing.metal(TM1, -1.05, top_plate[3] - 0.5, 1.05, -12.7)

    drawing.stack(M1, TM1, -19.5, -17.0, -17.4, -14.9)
    drawing.metal(TM1, -19.5, -17.0, top_plate[0] + 0.5, -14.9)
    vdd, _ = resistor(drawing, -22.5, -17.1 - 0.43 - upper, 2, upper)
    vss, _ = resistor(drawing, -18.95, -17.1 - 0.43 - lower, 1, lower)
    drawing.metal(M1, vdd[0], -17.4, -17.4, -16.9)

    drawing.metal(M1, vdd[0], vdd[1] - 1.5, vdd[2], vdd[3])
    drawing.label(M1, "vdd", (vdd[0] + vdd[2]) / 2, vdd[1] - 1.0)

    drawing.metal(M1, -23.0, -37.5, -17.0, vss[3])
    drawing.stack(M1, M5, -19.0, -37.5, -17.0, -35.5)
    drawing.metal(M5, -17.0, -37.5, bottom_plate[0] + 0.5, -35.5)
    drawing.place(drawing.pcell("ptap1", w="0.78u", l="0.78u"), -22.5, -36.89)
    drawing.label(M1, "vss", -20.5, -36.5)

    drawing.write()
    return drawing


# third-harmonic pair

def nmos(drawing, centre, y, width, length, fingers):
    """sg13_lv_nmos PCell centred on a given x, its fingers joined: drain bus on top, source bus and gate bar below."""
    cell = drawing.pcell("nmos", w=f"{width}u", l=f"{length}u", ng=fingers)
    x = grid(centre - cell.dbbox().width() / 2)
    drawing.place(cell, x, y)
    finger = width / fingers
    pitch = grid(cell.dbbox().width() - 0.3) / fingers
    right = x + fingers * pitch + 0.3
    drain = (y + finger + 0.4, y + finger + 1.4)
    source = (y - 2.3, y - 1.3)
    gate = (y - 0.73, y - 0.47)

    # gate fingers joined below the active area
    drawing.box((5, 0), x + 0.34, y - 0.75, right - 0.34, y - 0.18)
    for index in range(fingers):
        middle = x + 0.59 + index * pitch
        drawing.box((6, 0), middle - 0.08, y - 0.68, middle + 0.08, y - 0.52)
    drawing.metal(M1, x + 0.34, gate[0], right - 0.34, gate[1])

    # even stripes are sources, odd ones drains
    # Each Metal2 finger covers only its own half of the stripe, because full-length fingers side by side
    # put 27 fF between the pair's emitter node and its source node.
    half = y + finger / 2
    for index in range(fingers + 1):
        middle = x + 0.15 + index * pitch
        if index % 2:
            low, high = half + 0.2, y + finger
            drawing.metal(M2, middle - 0.15, low, middle + 0.15, drain[1])
        else:
            low, high = y, half - 0.2
            drawing.metal(M2, middle - 0.15, source[0], middle + 0.15, high)
        drawing.metal(M1, middle - 0.15, low, middle + 0.15, high)
        drawing.vias(M1, middle - 0.15, low, middle + 0.15, high)
    drawing.metal(M2, x, drain[0], right, drain[1])
    drawing.metal(M2, x, source[0], right, source[1])
    return drain, source, gate, (x + 0.34, right - 0.34)


def thg_pair():
    drawing = Drawing("thg_pair")

    # sizes as in circuits/thg_pair.spice: sources, degeneration, R_B, centre-tap capacitor
    source_width, source_length, source_fingers = 200, 0.5, 4
    degeneration_width, degeneration_length = 4, 2
    base_width, base_length = 1, 2
    tap_cap = 20

    # units: dummy, side p ABBA, clamp diodes, side n ABBA, dummy
    # Each side's signal and catch units share a centroid, and side n mirrors side p with cp and cn swapped.
    signal = {"p": ("cp", "inp", "ep"), "n": ("cn", "inn", "en")}
    catch = {"p": ("cn", "vref", "ep"), "n": ("cp", "vref", "en")}
    units = ["dummy"] + [signal["p"], catch["p"], catch["p"], signal["p"]] + ["clamp_p", "clamp_n"]
    units += [signal["n"], catch["n"], catch["n"], signal["n"]] + ["dummy"]
    centres = hbt_row(drawing, 0, 0, len(units))

    # heights: Metal3 tracks 1.5 um apart, collectors above the row and bases below, then sources,
    # degeneration and the vss bus
    inner, outer = (1.8, 2.6), (4.1, 4.9)
    signal_track, vref_track = (-2.6, -1.8), (-4.9, -4.1)
    finger = source_width / source_fingers
    source_y = vref_track[0] - 1.5 - 1.4 - finger
    strip_y = source_y - 2.3 - 0.63 - degeneration_length
    vss_bus = (strip_y - 2.53, strip_y - 1.53)
    emitter = bar(0, EMITTER_PAD, False)

    # signal and catch units
    # Each collector takes the inner track on one side and the outer on the other, and they cross at the middle.
    collector_track = {("p", "cp"): inner, ("p", "cn"): outer, ("n", "cn"): inner, ("n", "cp"): outer}
    rails = {"ep": [], "en": []}
    spans = {}
    for x, unit in zip(centres, units):
        if not isinstance(unit, tuple):
            continue
        collector, base, node = unit
        side = "p" if x < 0 else "n"
        strap(drawing, x - 0.875, x + 0.875, bar(0, COLLECTOR_BAR, False), collector_track[(side, collector)])
        strap(drawing, x - 0.3, x + 0.3, bar(0, BASE_BAR, False), vref_track if base == "vref" else signal_track)
        rails[node].append(x)
        spans.setdefault((side, collector), []).extend((x - 0.875, x + 0.875))
        spans.setdefault(base, []).extend((x - 0.3, x + 0.3))

    # collector tracks, crossing at the middle: cp on Metal3, cn through Metal4
    drawing.metal(M3, min(spans[("p", "cp")]), inner[0], 0.4, inner[1])
    drawing.metal(M3, -0.4, inner[0], 0.4, outer[1])
    drawing.metal(M3, -0.4, outer[0], max(spans[("n", "cp")]), outer[1])
    drawing.metal(M3, min(spans[("p", "cn")]), outer[0], -1.0, outer[1])
    drawing.metal(M3, 1.0, inner[0], max(spans[("n", "cn")]), inner[1])
    drawing.metal(M4, -1.8, outer[0], 1.8, outer[1])
    drawing.metal(M4, 1.0, inner[0], 1.8, outer[1])
    drawing.vias(M3, -1.8, outer[0], -1.0, outer[1])
    drawing.vias(M3, 1.0, inner[0], 1.8, inner[1])
    drawing.label(M3, "cp", centres[1], sum(inner) / 2)
    drawing.label(M3, "cn", centres[-2], sum(inner) / 2)

    # base tracks: inp and inn meet at the middle, vref runs across
    drawing.metal(M3, min(spans["inp"]), signal_track[0], -0.3, signal_track[1])
    drawing.metal(M3, 0.3, signal_track[0], max(spans["inn"]), signal_track[1])
    drawing.metal(M3, min(spans["vref"]), vref_track[0], max(spans["vref"]), vref_track[1])
    drawing.label(M3, "inp", centres[1], sum(signal_track) / 2)
    drawing.label(M3, "inn", centres[-2], sum(signal_track) / 2)
    drawing.label(M3, "vref", 0, sum(vref_track) / 2)

    # clamp diodes: collector tied to the base by a Metal3 post on the inner side, emitter taken
    # across to the other diode's post on Metal4, in a lane of its own
    posts = {"clamp_p": centres[units.index("clamp_p")] + 0.65, "clamp_n": centres[units.index("clamp_n")] - 0.65}
    lanes = {"clamp_p": (-0.7, -0.25), "clamp_n": (0.2, 0.65)}
    for name, post in posts.items():
        x = centres[units.index(name)]
        other = posts["clamp_n" if name == "clamp_p" else "clamp_p"]
        collector = bar(0, COLLECTOR_BAR, False)
        # the Metal2 plate starts 0.24 um above the emitter pad's Metal2 (M2.e: both are over 0.39 um wide)
        plate = emitter[1] + 0.24
        drawing.vias(M1, x - 0.875, collector[0] + 0.02, x + 0.875, collector[1] - 0.02)
        drawing.metal(M2, x - 0.875, plate, x + 0.875, 1.45)
        drawing.metal(M3, post - 0.2, signal_track[0], post + 0.2, 1.45)
        drawing.vias(M2, post - 0.2, plate, post + 0.2, 1.45)
        strap(drawing, x - 0.3, x + 0.3, bar(0, BASE_BAR, False), signal_track)

        lane = lanes[name]
        inward = 1 if post > x else -1
        near, far = sorted((2 * x - post - inward * 0.2, 2 * x - post + inward * 0.45))
        drawing.stack(M2, M4, near, lane[0], far, lane[1])
        drawing.metal(M4, min(near, other - 0.2), lane[0], max(far, other + 0.2), lane[1])
        drawing.vias(M3, other - 0.2, lane[0], other + 0.2, lane[1])

    # emitter rails on Metal2, each taken down to its source by three Metal4 risers between the units
    drain_top = source_y + finger + 1.4
    for name, xs in rails.items():
        drawing.metal(M2, min(xs) - 0.925, emitter[0], max(xs) + 0.925, emitter[1])
        drawing.label(M2, name, xs[0], 0)
        for gap in [(a + b) / 2 for a, b in zip(xs[:-1], xs[1:])]:
            drawing.stack(M2, M4, gap - 0.8, emitter[0], gap + 0.8, emitter[1])
            drawing.metal(M4, gap - 0.8, drain_top - 1.0, gap + 0.8, emitter[1])
            drawing.stack(M2, M4, gap - 0.8, drain_top - 1.0, gap + 0.8, drain_top)

    # sources under their own rails, the drain bus widened to reach all three risers
    # A substrate tie runs along each source's outer side, from the vss bus to past its drain end, so that every
    # part of its 50 um fingers lies within 20 um of a tie (LU.b); 1 um clear of its active area.
    tie_width, tie_bottom = 0.78, vss_bus[0] + 0.11
    tie = drawing.pcell("ptap1", w=f"{tie_width}u", l=f"{grid(source_y + finger + 0.2 - tie_bottom)}u")
    gates = []
    for name, xs in rails.items():
        centre = sum(xs) / len(xs)
        drain, source, gate, span = nmos(drawing, centre, source_y, source_width, source_length, source_fingers)
        gates.append(span)
        gaps = [(a + b) / 2 for a, b in zip(xs[:-1], xs[1:])]
        drawing.metal(M2, gaps[0] - 0.8, drain[0], gaps[-1] + 0.8, drain[1])

        bottom, top = rsil(drawing, centre - degeneration_width / 2, strip_y, degeneration_width, degeneration_length)
        drawing.metal(M1, top[0], top[1], top[2], source[1])
        drawing.vias(M1, top[0], source[0], top[2], source[1])
        drawing.metal(M1, bottom[0], vss_bus[1], bottom[2], bottom[3])
        drawing.label(M2, "s" + name[1], centre, sum(source) / 2)

        # the active area reaches 0.34 um past the gate bar at each end
        active = (span[0] - 0.34, span[1] + 0.34)
        drawing.place(tie, active[0] - 1.0 - tie_width if centre < 0 else active[1] + 1.0, tie_bottom)

    # vlim joins the gate bars across the middle
    drawing.metal(M1, gates[0][1] - 0.5, gate[0], gates[1][0] + 0.5, gate[1])
    drawing.label(M1, "vlim", 0, sum(gate) / 2)

    # vss bus along the bottom with substrate taps; the HBT dummies come down to it on Metal2
    dummy_x = (centres[0], centres[-1])
    drawing.stack(M1, M2, dummy_x[0] - 2.4, vss_bus[0], dummy_x[1] + 2.4, vss_bus[1])
    for x in dummy_x:
        outward = -1 if x < 0 else 1
        drawing.vias(M1, x - 0.875, 1.03, x + 0.875, 1.23)
        drawing.vias(M1, x - 0.875, -1.24, x + 0.875, -1.04)
        drawing.metal(M2, x - 0.925, -1.29, x + 0.925, 1.28)
        drawing.metal(M2, x + outward * 0.925, -1.29, x + outward * 2.4, 1.28)
        drawing.metal(M2, x + outward * 1.4, vss_bus[0], x + outward * 2.4, 1.28)
    tap = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    for x in (-35.0, -25.0, -15.0, 15.0, 25.0, 35.0):
        drawing.place(tap, x - 0.39, vss_bus[0] + 0.11)
    drawing.label(M2, "vss", dummy_x[0], sum(vss_bus) / 2)

    # centre-tap capacitor between the sources, its bottom plate on vss
    top_plate, bottom_plate = mim(drawing, -tap_cap / 2, vref_track[0] - 1.2 - tap_cap, tap_cap, tap_cap)
    drawing.stack(M2, M5, -13.7, vss_bus[0], -12.3, vss_bus[1])
    drawing.metal(M5, -13.7, vss_bus[0], -12.3, bottom_plate[1] + 1.4)
    drawing.metal(M5, -13.7, bottom_plate[1], bottom_plate[0] + 0.5, bottom_plate[1] + 1.4)

    # R_B beside the stack that takes ct up to the top plate
    stack = (-1.05, bottom_plate[1] - 2.7, 1.05, bottom_plate[1] - 0.6)
    drawing.stack(M1, TM1, *stack)
    drawing.metal(TM1, stack[0], stack[3], stack[2], top_plate[1] + 0.5)
    drawing.label(TM1, "ct", 0, (stack[1] + stack[3]) / 2)
    vbias, ct = resistor(drawing, 1.8, stack[3] - 0.4 - 0.43 - base_length, base_width, base_length)
    drawing.metal(M1, stack[2], ct[1], ct[2], ct[3])
    drawing.metal(M1, vbias[0], vbias[1] - 1.0, vbias[2], vbias[3])
    drawing.label(M1, "vbias", (vbias[0] + vbias[2]) / 2, vbias[1] - 0.5)
    drawing.write()


# output stage

def cascode_out():
    drawing = Drawing("cascode_out")
    pitch = NPN_PITCH

    def column(index):
        return (index - 3.5) * pitch

    def rotated(width, length, x, y):
        """rppd strip turned on its side, body from (x - length, y); returns the Metal1 heads, left first."""
        cell = drawing.pcell("rppd", w=f"{width}u", l=f"{length}u")
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(grid(x), grid(y)))))
        left = (x - length - 0.43, y + 0.02, x - length - 0.13, y + width - 0.02)
        right = (x + 0.13, y + 0.02, x + 0.43, y + width - 0.02)
        return left, right

    # sizes as in circuits/cascode_out.spice
    coupling, decoupling = 16, 25
    unit_width, reference_width = 9.375, 4.3

    # Every row is its own mirror image about x = 0 with the sides exchanged, so the p and n nets see
    # the same wiring; the upper half repeats the lower one mirrored about y = 0 with the sides exchanged
    # again, which puts each side's centroid at the middle.
    transconductor = {-1: "ABBABAAB", 1: "BAABABBA"}
    cascode = {-1: "ABBAAB", 1: "BAABBA"}
    net = {"A": {"c": "c7", "b": "b7", "out": "outp"}, "B": {"c": "c8", "b": "b8", "out": "outn"}}

    # depths from the middle, the same in both halves
    cascode_y, transconductor_y = 3.78, 3.78 + 7.11
    out_track = (0.9, 1.9)
    near_c, far_c = (8.3, 9.1), (6.5, 7.3)
    near_b, far_b = (12.3, 12.6), (14.7, 15.0)
    band = (4.8, 5.7)
    resistor_top = 15.2
    rail = (25.1, 26.5)
    out_span = column(6) + 0.875

    # risers on Metal4, the p side on the left
    vcas_riser, c_riser, b_riser = (20.6, 21.8), (23.2, 24.4), (28.2, 28.6)

    def span(sign, depths):
        return sorted((sign * depths[0], sign * depths[1]))

    tracks, spans = {}, {}
    for sign in (-1, 1):
        mirror = sign > 0
        c_track = {"c7": near_c if sign < 0 else far_c, "c8": far_c if sign < 0 else near_c}
        b_track = {"b7": near_b if sign < 0 else far_b, "b8": far_b if sign < 0 else near_b}
        own_out = "outp" if sign < 0 else "outn"
        for name, depths in list(c_track.items()) + list(b_track.items()):
            tracks[sign, name] = depths
            spans[sign, name] = []

        # cascode rows: collectors to the output tracks in the middle, emitters down to the c tracks
        y = sign * cascode_y
        for index, side in enumerate(cascode[sign], start=1):
            x = column(index)
            drawing.place(drawing.fixed("npn13G2"), x, y, mirror)
            names = net[side]
            # the two rows' collector straps sit side by side between the rows
            offset = (-0.875, -0.15) if sign < 0 else (0.15, 0.875)
            out_y = span(sign if names["out"] == own_out else -sign, out_track)
            strap(drawing, x + offset[0], x + offset[1], bar(y, COLLECTOR_BAR, mirror), out_y)
            pad = bar(y, EMITTER_PAD, mirror)
            low, high = span(sign, c_track[names["c"]])
            drawing.metal(M2, x - 0.925, min(low, pad[0]), x - 0.35, max(high, pad[1]))
            drawing.vias(M2, x - 0.925, low, x - 0.35, high)
            spans[sign, names["c"]] += [x - 0.925, x - 0.35]

        # cascode bases: Metal1 band along the row, out to the risers
        low, high = span(sign, band)
        drawing.metal(M1, -vcas_riser[1], low, vcas_riser[1], high)
        for side in (-1, 1):
            x1, x2 = sorted((side * vcas_riser[0], side * vcas_riser[1]))
            drawing.stack(M1, M4, x1, low, x2, high)

        # transconductor rows: collectors up to the c tracks, bases down to the b tracks, emitters to their own strips
        y = sign * transconductor_y
        resistor_y = -(resistor_top + unit_width + 0.2) if sign < 0 else resistor_top + 0.2
        for index, side in enumerate(transconductor[sign]):
            x = column(index)
            drawing.place(drawing.fixed("npn13G2"), x, y, mirror)
            names = net[side]
            strap(drawing, x + 0.1, x + 0.875, bar(y, COLLECTOR_BAR, mirror), span(sign, c_track[names["c"]]))
            base_y = span(sign, b_track[names["b"]])
            strap(drawing, x, x + 0.6, bar(y, BASE_BAR, mirror), base_y)
            if b_track[names["b"]] == far_b:
                drawing.stack(M3, M5, x, base_y[0], x + 0.6, base_y[1])
            spans[sign, names["c"]] += [x + 0.1, x + 0.875]
            spans[sign, names["b"]] += [x, x + 0.6]

            emitter, ground = rotated(unit_width, 1, x + 0.6, resistor_y)
            pad = bar(y, EMITTER_PAD, mirror)
            drawing.metal(M2, x - 0.925, min(pad[0], emitter[1]), x - 0.35, max(pad[1], emitter[3]))
            drawing.vias(M1, *emitter)
            drawing.metal(M1, ground[0], min(ground[1], sign * rail[0]), ground[2], max(ground[3], sign * rail[0]))
            if sign < 0 and index in (0, 7):
                drawing.label(M2, "e7_1" if side == "A" else "e8_1", x - 0.64, sign * (resistor_top + 2))

        # dummy strips at both ends of the emitter row, shorted to the rail
        for x in (column(-1), column(8)):
            left, right = rotated(unit_width, 1, x + 0.6, resistor_y)
            for head in (left, right):
                drawing.metal(M1, head[0], min(head[1], sign * rail[0]), head[2], max(head[3], sign * rail[0]))

        # ground rail, tied to the substrate between the strips
        low, high = span(sign, rail)
        drawing.metal(M1, column(-1) - 1.7, low, column(8) + 1.7, high)
        drawing.stack(M1, TM1, -1.5, low, 1.5, high)
        for x in (-6.7, 6.7):
            drawing.place(drawing.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, (low + high) / 2 - 0.39)

    # c and b tracks, each from its riser to its last strap
    # The far base tracks are on Metal5 and the near ones on Metal3, which keeps b7 and b8 apart
    # where each crosses the other's straps.
    for (sign, name), depths in tracks.items():
        side = -1 if name in ("c7", "b7") else 1
        riser = c_riser if name[0] == "c" else b_riser
        level = M5 if depths == far_b else M3
        low, high = span(sign, depths)
        end = side * riser[1]
        reach = max(spans[sign, name]) if side < 0 else min(spans[sign, name])
        drawing.metal(level, min(end, reach), low, max(end, reach), high)
        x1, x2 = sorted((side * riser[0], side * riser[1]))
        drawing.vias(M4 if level == M5 else M3, x1, low, x2, high)

    # outputs in the middle, shared by both cascode rows
    for sign, name in ((-1, "outp"), (1, "outn")):
        low, high = span(sign, out_track)
        drawing.metal(M3, -out_span, low, out_span, high)
        drawing.label(M3, name, sign * (out_span - 0.5), (low + high) / 2)

    for side, c_name, b_name in ((-1, "c7", "b7"), (1, "c8", "b8")):
        x1, x2 = sorted((side * c_riser[0], side * c_riser[1]))
        drawing.metal(M4, x1, -near_c[1], x2, near_c[1])
        drawing.label(M4, c_name, (x1 + x2) / 2, 0)
        x1, x2 = sorted((side * vcas_riser[0], side * vcas_riser[1]))
        drawing.metal(M4, x1, -band[1], x2, band[1])
        x1, x2 = sorted((side * b_riser[0], side * b_riser[1]))
        drawing.metal(M4, x1, -17.0, x2, far_b[1])
        drawing.label(M4, b_name, (x1 + x2) / 2, 0)
    drawing.label(M4, "vcas", -sum(vcas_riser) / 2, 0)

    # ground spine on TopMetal1 between the rails
    drawing.metal(TM1, -1.5, -60, 1.5, rail[1])


    # input capacitors outside the b risers, the bottom plates on the bases
    for side, name in ((-1, "inp"), (1, "inn")):
        inner = side * (b_riser[1] + 1.6)
        x = inner if side > 0 else inner - coupling
        mim(drawing, x, -coupling / 2, coupling, coupling)
        x1, x2 = sorted((side * b_riser[0], inner))
        drawing.metal(M5, x1, -1.0, x2, 1.0)
        x1, x2 = sorted((side * b_riser[0], side * b_riser[1]))
        drawing.vias(M4, x1, -1.0, x2, 1.0)
        drawing.label(TM1, name, x + coupling / 2, 0)

        # base feed from vbb, with a shorted dummy strip on each side
        for offset in (-2, 0, 2):
            x0 = side * 35.5 - 0.5 + offset
            bottom_head, top_head = resistor(drawing, x0, -20.5, 1, 3.6)
            if offset:
                drawing.metal(M1, x0 - 0.55, -25.1, x0 - 0.25, top_head[3])
                drawing.metal(M1, x0 - 0.55, top_head[1], top_head[2], top_head[3])
                drawing.metal(M1, x0 - 0.55, bottom_head[1], bottom_head[2], bottom_head[3])
                continue
            drawing.vias(M1, *top_head)
            x1, x2 = sorted((side * b_riser[0], x0 + 0.98 if side < 0 else x0 + 0.02))
            drawing.metal(M2, min(x1, top_head[0]), -16.9, max(x2, top_head[2]), -16.3)
            x1, x2 = sorted((side * b_riser[0], side * b_riser[1]))
            drawing.stack(M2, M4, x1, -16.9, x2, -16.3)
            drawing.vias(M1, *bottom_head)
            drawing.metal(M2, bottom_head[0], -28.3, bottom_head[2], bottom_head[3])
            drawing.vias(M2, bottom_head[0], -28.3, bottom_head[2], -27.5)
        drawing.metal(M1, side * 38.6, -rail[1], side * 31.0, -rail[0])

    # vbb bus on Metal3 along the bias row
    vbb_bus = (-28.3, -27.5)
    drawing.metal(M3, -36.0, vbb_bus[0], 36.0, vbb_bus[1])
    drawing.label(M3, "vbb", 10.0, sum(vbb_bus) / 2)

    # mirror reference, its emitter strip and its base feed
    reference_x, reference_y = -8.0, -33.3
    drawing.place(drawing.fixed("npn13G2"), reference_x, reference_y)
    strap(drawing, reference_x - 0.875, reference_x + 0.875, bar(reference_y, COLLECTOR_BAR, False), vbb_bus)
    emitter, ground = rotated(reference_width, 1, reference_x + 5.96, -35.5)
    pad = bar(reference_y, EMITTER_PAD, False)
    drawing.metal(M2, reference_x, pad[0], emitter[2], pad[1])
    drawing.vias(M1, emitter[0], pad[0], emitter[2], pad[1])
    drawing.metal(M1, ground[0], ground[1], -1.2, ground[3])
    drawing.stack(M1, TM1, -1.2, -34.5, 1.5, -32.0)

    feed_left, feed_right = rotated(1, 36, 18.0, -41.0)
    base = bar(reference_y, BASE_BAR, False)
    drawing.metal(M2, reference_x - 0.3, feed_left[1], reference_x + 0.3, sum(base) / 2 + 0.1)
    drawing.vias(M1, reference_x - 0.3, sum(base) / 2 - 0.1, reference_x + 0.3, sum(base) / 2 + 0.1)
    drawing.metal(M2, feed_left[0], feed_left[1], reference_x + 0.3, feed_left[3])
    drawing.vias(M1, *feed_left)
    drawing.metal(M2, 18.0, feed_left[1], 18.6, vbb_bus[1])
    drawing.vias(M1, *feed_right)
    drawing.vias(M2, 18.0, vbb_bus[0], 18.6, vbb_bus[1])

    # cascode base divider: rtop from vdd, rmid down to vbb
    top_vdd, top_vcas = resistor(drawing, -27.0, -36.0, 2, 3.74)
    mid_vcas, mid_vbb = resistor(drawing, -24.0, -38.23, 2, 8.2)
    for head in (top_vcas, mid_vcas):
        drawing.vias(M1, *head)
        drawing.metal(M2, head[0], head[1], -vcas_riser[0], head[3])
    drawing.stack(M2, M4, -vcas_riser[1], mid_vcas[1], -vcas_riser[0], top_vcas[3])
    drawing.metal(M4, -vcas_riser[1], -43.5, -vcas_riser[0], -band[0])
    drawing.vias(M1, *mid_vbb)
    drawing.metal(M2, mid_vbb[0], mid_vbb[1], mid_vbb[2], vbb_bus[1])
    drawing.vias(M2, mid_vbb[0], vbb_bus[0], mid_vbb[2], vbb_bus[1])
    drawing.metal(M1, top_vdd[0], top_vdd[1] - 1.2, top_vdd[2], top_vdd[3])
    drawing.label(M1, "vdd", (top_vdd[0] + top_vdd[2]) / 2, top_vdd[1] - 0.8)

    # decoupling capacitors, bottom plates on the ground spine
    for x in (-3.5 - decoupling, 3.5):
        mim(drawing, x, -70.0, decoupling, decoupling)
    drawing.metal(M5, -2.9, -60.0, 2.9, -55.0)
    drawing.vias(M5, -1.5, -60.0, 1.5, -55.0)
    drawing.stack(M4, TM1, -22.5, -43.5, -20.0, -41.5)
    drawing.metal(TM1, -22.5, -47.0, -20.0, -41.5)
    drawing.stack(M3, TM1, 20.0, -28.9, 22.5, vbb_bus[1])
    drawing.metal(TM1, 20.0, -47.0, 22.5, vbb_bus[1])

    drawing.label(M1, "vss", 0, -sum(rail) / 2)

    drawing.write()
    return drawing


CELLS = {"quad": quad, "thg_pair": thg_pair, "cascode_out": cascode_out}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]()
