import pathlib

import gdstk

# IHP SG13G2 LAYERS (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
SALBLOCK, EXTBLOCK, POLYRES = (28, 0), (111, 0), (128, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)

# RULES AND PITCHES (nm)
CONTACT, CONTACT_PITCH = 160, 340
GATE_CONTACT_UP = 300  # gate contact bottom above the active
CUT = 190
PAD_W, PAD_H = 290, 340
TRACK_PITCH = 700
SD_VIA = -350  # S/D via centre, below the active
RING_GAP = 700
UNIT_GAP = 600

OUT = pathlib.Path("build/layout")
SCHEMATICS = pathlib.Path("cells")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000), (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=layer[0], datatype=layer[1]))


def box(layer, x0, y0, x1, y1):
    return (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def via_stack(shapes, x, y, low, high):
    """Cuts from metal low up to metal high at one point, with a pad on each metal between."""
    for level in range(low, high):
        shapes.append(box(VIA[level], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
        if level > 1:
            shapes.append(box(METAL[level], x - 150, y - 250, x + 150, y + 250))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=25))


# DEVICES
# Each device returns shapes in its own frame and stubs (x, y, direction, net, metal): a via pad
# that the block carries to the routing channel below ("down", on metal 4) or above ("up", on
# metal 2) its row. S/D stripes are 0.14 um from the gate at every width, as the kit's PCell draws
# them under 0.3 um, so that narrow and wide devices share one pitch.

class Mos:
    """One active strip: stripes[i] and stripes[i + 1] are the diffusions of the finger under gates[i]."""

    def __init__(self, w, l, stripes, gates):
        assert len(stripes) == len(gates) + 1
        self.w, self.l, self.stripes, self.gates = w, l, stripes, gates

    def width(self):
        return 300 + len(self.gates) * (self.l + 440)

    def draw(self, x0, kind):
        shapes, stubs = [], []
        w, l = self.w, self.l
        band = max(w, 300)
        xs = [x0 + 150 + i * (l + 440) for i in range(len(self.stripes))]
        if w >= 300:
            shapes.append(box(ACTIV, x0, 0, x0 + self.width(), w))
        else:
            shapes.append(box(ACTIV, x0, 150 - w // 2, x0 + self.width(), 150 + w // 2))
            shapes += [box(ACTIV, x - 150, 0, x + 150, 300) for x in xs]
        count = (band - 300) // CONTACT_PITCH + 1
        first = (band - ((count - 1) * CONTACT_PITCH + CONTACT)) // 2 // 5 * 5
        for x, net in zip(xs, self.stripes):
            for n in range(count):
                y = first + n * CONTACT_PITCH
                shapes.append(box(CONT, x - 80, y, x + 80, y + CONTACT))
            top = first + (count - 1) * CONTACT_PITCH + CONTACT + 50
            shapes.append(box(METAL[1], x - 80, SD_VIA, x + 80, top))
            shapes.append(box(METAL[1], x - PAD_W // 2, SD_VIA - PAD_H // 2, x + PAD_W // 2, SD_VIA + PAD_H // 2))
            stubs.append((x, SD_VIA, "down", net, 1))
        bottom = (150 - w // 2 if w < 300 else 0) - 180
        head = band + GATE_CONTACT_UP + CONTACT // 2
        for x, net in zip(xs, self.gates):
            centre = x + 220 + l // 2
            shapes.append(box(GATPOLY, centre - l // 2, bottom, centre + l // 2, head))
            half = max(l, 300) // 2
            shapes.append(box(GATPOLY, centre - half, head - 150, centre + half, head + 150))
            shapes.append(box(CONT, centre - 80, head - 80, centre + 80, head + 80))
            shapes.append(box(METAL[1], centre - PAD_W // 2, head - PAD_H // 2, centre + PAD_W // 2, head + PAD_H // 2))
            stubs.append((centre, head, "up", net, 1))
        return shapes, stubs


class Res:
    """rppd strips of 0.5 um, one per (bottom net, top net, length), side by side."""

    PITCH = 1500

    def __init__(self, strips):
        self.strips = strips

    def width(self):
        return len(self.strips) * self.PITCH

    def draw(self, x0, kind):
        shapes, stubs = [], []
        for n, (low, high, length) in enumerate(self.strips):
            x = x0 + n * self.PITCH + 500
            shapes.append(box(GATPOLY, x, -430, x + 500, length + 430))
            shapes.append(box(POLYRES, x, 0, x + 500, length))
            shapes.append(box(SALBLOCK, x - 200, 0, x + 700, length))
            shapes.append(box(PSD, x - 180, -610, x + 680, length + 610))
            shapes.append(box(EXTBLOCK, x - 200, -610, x + 700, length + 610))
            for y, net, direction in ((-280, low, "down"), (length + 280, high, "up")):
                shapes.append(box(CONT, x + 70, y - 80, x + 430, y + 80))
                shapes.append(box(METAL[1], x + 20, y - 150, x + 480, y + 150))
                stubs.append((x + 250, y, direction, net, 1))
        return shapes, stubs


def cmim(side, top_at, bottom_at, x0=0, y0=0, top_level=2, bottom_level=2):
    """A cap_cmim of side x side, each plate brought out to a via stack at a point beside it."""
    shapes = [box(MIM, x0, y0, x0 + side, y0 + side), box(METAL[5], x0 - 600, y0 - 600, x0 + side + 600, y0 + side + 600),
              box(TOPMETAL1, x0 + 50, y0 + 50, x0 + side - 50, y0 + side - 50)]
    count = (side - 470 * 2 + 840) // 1260
    start = (side - (count - 1) * 1260 - 420) // 2 // 5 * 5
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * 1260, y0 + start + j * 1260
            shapes.append(box(VMIM, x, y, x + 420, y + 420))

    # top plate: a TopMetal1 tab to a TopVia1 on an island of metal 5
    x, y = top_at
    shapes.append(box(TOPMETAL1, x - 820, y - 820 if y < y0 else y + 820, x + 820, y0 + side // 2))
    shapes.append(box(TOPVIA1, x - 210, y - 210, x + 210, y + 210))
    shapes.append(box(METAL[5], x - 820, y - 820, x + 820, y + 820))
    via_stack(shapes, x, y, top_level, 5)

    # bottom plate: a metal 5 tab
    x, y = bottom_at
    shapes.append(box(METAL[5], x - 300, y - 300 if y < y0 else y + 300, x + 300, y0 + side // 2))
    via_stack(shapes, x, y, bottom_level, 5)
    return shapes


class Cap:
    """A cap_cmim in a row: the bottom plate goes down to the channel below, the top plate up."""

    def __init__(self, side, top, bottom):
        self.side, self.top, self.bottom = side, top, bottom

    def width(self):
        return self.side + 1200

    def draw(self, x0, kind):
        left = x0 + 600
        top_at = (left + self.side // 2, self.side + 2800)
        bottom_at = (left + self.side // 2, -1400)
        shapes = cmim(self.side, top_at, bottom_at, left, 0)
        return shapes, [(*top_at, "up", self.top, 2), (*bottom_at, "down", self.bottom, 2)]


class Row:
    """Devices side by side. A flipped row has its S/D stubs on top and its gates below."""

    def __init__(self, kind, *devices, flip=False):
        self.kind, self.devices, self.flip = kind, devices, flip


# BLOCK ASSEMBLY

def ring(shapes, x0, y0, x1, y1, kind):
    """A tap ring of 0.3 um active: P+ to the substrate, or N+ in an NWell."""
    sides = [(x0, y0, x1, y0 + 300), (x0, y1 - 300, x1, y1), (x0, y0, x0 + 300, y1), (x1 - 300, y0, x1, y1)]
    for side in sides:
        shapes.append(box(ACTIV, *side))
        shapes.append(box(METAL[1], *side))
    for x in range(x0 + 600, x1 - 700, 500):
        for y in (y0 + 70, y1 - 230):
            shapes.append(box(CONT, x, y, x + CONTACT, y + CONTACT))
    for y in range(y0 + 600, y1 - 700, 500):
        for x in (x0 + 70, x1 - 230):
            shapes.append(box(CONT, x, y, x + CONTACT, y + CONTACT))
    if kind == "p":
        shapes.append(box(NWELL, x0 - 400, y0 - 400, x1 + 400, y1 + 400))
    else:
        for side in sides:
            shapes.append(box(PSD, side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30))


def extent(shapes):
    return (min(s[1] for s in shapes), min(s[2] for s in shapes), max(s[3] for s in shapes), max(s[4] for s in shapes))


class Block:
    def __init__(self, name, ports, rows):
        self.name, self.ports, self.rows = name, ports, rows

    def build(self):
        placed = []
        for row in self.rows:
            shapes, stubs, x = [], [], 0
            for device in row.devices:
                more, ends = device.draw(x, row.kind)
                shapes += more
                stubs += ends
                x += device.width() + UNIT_GAP
            if row.flip:
                shapes = [(layer, a, -d, c, -b) for layer, a, b, c, d in shapes]
                stubs = [(x, -y, "up" if way == "down" else "down", net, level) for x, y, way, net, level in stubs]
            if row.kind == "p":
                left, bottom, right, top = extent([shape for shape in shapes if shape[0] == ACTIV])
                shapes.append(box(PSD, left - 180, bottom - 300, right + 180, top + 300))
            left, bottom, right, top = extent(shapes)
            x0, y0, x1, y1 = left - RING_GAP - 300, bottom - RING_GAP - 300, right + RING_GAP + 300, top + RING_GAP + 300
            ring(shapes, x0, y0, x1, y1, row.kind)
            stubs.append((x0 + 150, y0 + 150, "down", "VDD" if row.kind == "p" else "VSS", 1))
            shapes = [(layer, a - x0, b - y0, c - x0, d - y0) for layer, a, b, c, d in shapes]
            stubs = [(x - x0, y - y0, way, net, level) for x, y, way, net, level in stubs]
            placed.append((shapes, stubs, x1 - x0, y1 - y0))

        # channel c lies under row c: stubs come down from row c and up from row c - 1
        count = {}
        for _, stubs, *_ in placed:
            for *_, net, _ in stubs:
                count[net] = count.get(net, 0) + 1
        routed = {net for net, n in count.items() if n > 1 or net in self.ports}
        channels = [{} for _ in range(len(placed) + 1)]
        for index, (_, stubs, *_) in enumerate(placed):
            for x, y, way, net, _ in stubs:
                if net in routed:
                    channels[index + (way == "up")].setdefault(net, []).append(x)
        seen = {}
        for nets in channels:
            for net in nets:
                seen[net] = seen.get(net, 0) + 1
        spined = [net for net in self.ports] + sorted(net for net in seen if seen[net] > 1 and net not in self.ports)
        spine_x = self._spines(placed, channels, spined)

        # tracks: left-edge packing in each channel
        lanes = []
        for nets in channels:
            spans = sorted((min(xs + [spine_x.get(net, xs[0])]) - 145, max(xs + [spine_x.get(net, xs[0])]) + 145, net) for net, xs in nets.items())
            ends, lane = [], {}
            for low, high, net in spans:
                for k, end in enumerate(ends):
                    if end + 500 <= low:
                        ends[k], lane[net] = high, k
                        break
                else:
                    lane[net] = len(ends)
                    ends.append(high)
            lanes.append((lane, len(ends), spans))

        cell = gdstk.Cell(self.name)
        tracks_at = {net: [] for net in spined}
        cursor, track_y, row_y = 0, [], []
        for index, (lane, n, spans) in enumerate(lanes):
            ys = {net: cursor + 400 + k * TRACK_PITCH + 100 for net, k in lane.items()}
            track_y.append(ys)
            for low, high, net in spans:
                rect(cell, METAL[3], low, ys[net] - 100, high, ys[net] + 100)
                if net in tracks_at:
                    tracks_at[net].append(ys[net])
            cursor += 400 + n * TRACK_PITCH + 400
            if index < len(placed):
                row_y.append(cursor)
                cursor += placed[index][3]
        for index, (shapes, stubs, _, _) in enumerate(placed):
            dy = row_y[index]
            for layer, a, b, c, d in shapes:
                rect(cell, layer, a, b + dy, c, d + dy)
            for x, y, way, net, level in stubs:
                if net not in routed:
                    continue
                y += dy
                if way == "down":
                    target = track_y[index][net]
                    more = []
                    via_stack(more, x, y, level, 4)
                    for layer, a, b, c, d in more:
                        rect(cell, layer, a, b, c, d)
                    rect(cell, METAL[4], x - 100, target - 145, x + 100, y + 145)
                    rect(cell, VIA[3], x - 95, target - 95, x + 95, target + 95)
                else:
                    target = track_y[index + 1][net]
                    if level == 1:
                        rect(cell, VIA[1], x - 95, y - 95, x + 95, y + 95)
                    rect(cell, METAL[2], x - 100, y - 145, x + 100, target + 145)
                    rect(cell, VIA[2], x - 95, target - 95, x + 95, target + 95)

        # spines on metal 5 over the rows, ports run up to the top edge
        self.height = cursor + 1500
        self.spines = {}
        for net, x in spine_x.items():
            ys = tracks_at[net]
            high = self.height if net in self.ports else max(ys) + 250
            rect(cell, METAL[5], x - 100, min(ys) - 250, x + 100, high)
            for y in ys:
                more = []
                via_stack(more, x, y, 3, 5)
                for layer, a, b, c, d in more:
                    rect(cell, layer, a, b, c, d)
            if net in self.ports:
                rect(cell, (67, 2), x - 100, high - 400, x + 100, high)
                label(cell, METAL[5], net, x, high - 200)
                self.spines[net] = x

        # guard ring around the whole block
        shapes = []
        right = max(max(width for *_, width, _ in placed), max(spine_x.values())) + 1500
        ring(shapes, -1500, -1200, right, self.height - 800, "n")
        for layer, a, b, c, d in shapes:
            rect(cell, layer, a, b, c, d)
        self.width = right
        self.cell = cell
        return cell


    def _spines(self, placed, channels, spined):
        """An x for each spine near the middle of its stubs, clear of the metal 4 stubs in the channels
        where it lands, of the other spines, and of the metal 5 of capacitors in the rows it crosses."""
        stubs_in = [set() for _ in channels]
        for index, (_, stubs, *_) in enumerate(placed):
            for x, y, way, net, level in stubs:
                if way == "down":
                    stubs_in[index].add(x)
        plates = [[(a, c) for layer, a, b, c, d in shapes if layer == METAL[5]] for shapes, *_ in placed]
        taken, spine_x = [], {}
        order = sorted(spined, key=lambda net: -sum(len(nets.get(net, [])) for nets in channels))
        for net in order:
            where = [c for c, nets in enumerate(channels) if net in nets]
            low, high = min(where), (len(channels) - 1 if net in self.ports else max(where))
            xs = sorted(x for c in where for x in channels[c][net])
            middle = xs[len(xs) // 2] // 5 * 5
            for step in range(8000):
                x = middle + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
                if x < 500:
                    continue
                if any(abs(x - stub) < 500 for c in where for stub in stubs_in[c]):
                    continue
                if any(a - 700 < x < b + 700 for row in range(low, min(high, len(placed))) for a, b in plates[row]):
                    continue
                if any(abs(x - other) < 1000 and not (high < first or low > last) for other, first, last in taken):
                    continue
                break
            else:
                raise RuntimeError(f"no room for the spine of {net} in {self.name}")
            spine_x[net] = x
            taken.append((x, low, high))
        return spine_x


# PRE-CHARGER

def unit(w, l, drain, gate, source="VSS"):
    return Mos(w, l, [source, drain], [gate])


def precharge():
    p_dummy = unit(1000, 2000, "VDD", "VDD", "VDD")
    mirror_p = [unit(1000, 2000, drain, "pg", "VDD") for drain in ("a1", "a2", "a5", "a5", "a2", "a1")]
    source = [unit(3000, 500, "d", "vgo", "VDD")] * 5
    boost = [unit(3000, 500, "db", "vgo", "VDD")] * 5
    n_dummy = unit(2000, 2000, "VSS", "VSS")
    mn2 = unit(2000, 2000, "b2", "ng", "rs")
    mn5 = unit(2000, 2000, "b5", "ng")
    mirror_n = [mn2, mn5, mn2, unit(2000, 2000, "su", "ng"), mn2, mn2, unit(2000, 2000, "ng", "ng"),
                mn2, mn2, unit(2000, 2000, "px", "ng"), mn2, mn5, mn2]
    rs = [("rs", "rs_a"), ("rs_b", "rs_a"), ("rs_b", "rs_c"), ("rs_d", "rs_c"), ("rs_d", "VSS")]
    rp = [("pg", "rp_a"), ("rp_b", "rp_a"), ("rp_b", "rp_c"), ("pc", "rp_c")]
    rows = [
        Row("n", Mos(150, 10000, ["rdy", "n1", "n2", "n3"], ["VDD"] * 3),
            Mos(150, 10000, ["n3", "n4", "n5", "VSS"], ["VDD"] * 3)),
        Row("n", Mos(1000, 130, ["swg", "g1", "g2", "VSS"], ["CHG", "BRDY", "rstb"]),
            Mos(300, 130, ["rstb", "VSS", "r1"], ["RST", "rdy"]), Mos(600, 130, ["VSS", "BRDY"], ["r1"]),
            Mos(500, 1000, ["VDEC", "k", "VSS"], ["RST", "RST"]), Mos(150, 1000, ["pg", "VSS"], ["su"])),
        Row("n", Mos(2000, 500, ["ng", "nc", "ng"], ["nc", "nc"]), Mos(2000, 500, ["b2", "pc"] * 3 + ["b2"], ["nc"] * 6),
            Mos(2000, 500, ["b5", "vgo", "b5", "vgo", "b5"], ["nc"] * 4)),
        Row("n", n_dummy, *mirror_n, n_dummy),
        Row("r", Res([("VSS", "VSS", 26000)] + [(a, b, 26000) for a, b in rs] + [(a, b, 20000) for a, b in rp]
                     + [("VSS", "VSS", 20000)]), Cap(25800, "vgo", "VDD")),
        Row("p", p_dummy, *mirror_p, p_dummy, Mos(1000, 1000, ["px", "VDD", "rdy"], ["px", "px"])),
        Row("p", *[Mos(2000, 500, [drain, source] * 8 + [drain], ["pc"] * 16)
                   for drain, source in (("nc", "a1"), ("pg", "a2"), ("IB", "a5"))]),
        Row("p", unit(3000, 500, "VDD", "VDD", "VDD"), *boost, *source[:2], unit(3000, 500, "vgo", "vgo", "VDD"), *source[2:],
            *boost, unit(3000, 500, "VDD", "VDD", "VDD")),
        Row("p", Mos(2500, 250, ["d", "m", "d", "m", "d"], ["swg"] * 4), Mos(2500, 250, ["VDEC", "m", "VDEC", "m", "VDEC"], ["swg"] * 4),
            Mos(2500, 130, ["db", "d", "db"], ["boostg"] * 2), Mos(300, 1000, ["VDD", "empty"], ["vgo"]),
            Mos(600, 130, ["VDD", "boostg"], ["empty"]),
            Mos(1500, 130, ["swg", "VDD", "swg"], ["CHG", "CHG"]), Mos(600, 130, ["swg", "VDD", "swg"], ["BRDY", "rstb"]),
            Mos(600, 130, ["rstb", "VDD", "r1"], ["RST", "rdy"]), Mos(1200, 130, ["VDD", "BRDY"], ["r1"])),
        Row("n", Mos(150, 2000, ["VSS", "empty"], ["VDEC"]), Mos(300, 130, ["VSS", "boostg"], ["empty"])),
        Row("p", Mos(150, 10000, ["su", "u1", "u2", "VDD"], ["VSS"] * 3)),
    ]
    return Block("quesar_precharge", ["VDD", "VSS", "VDEC", "CHG", "IB", "BRDY", "RST"], rows)


# CROSSING DETECTOR

def input_pair():
    """M1 (A) and M2 (B) in pairs of fingers around a shared drain, ABBAABBA, with a dummy at each end."""
    drain, gate = {"A": "x1", "B": "x2"}, {"A": "VDEC", "B": "VREF"}
    stripes, gates = ["t1", "t1"], ["t1"]
    for side in "ABBAABBA":
        stripes += [drain[side], "t1"]
        gates += [gate[side], gate[side]]
    return Mos(5000, 2000, stripes + ["t1"], gates + ["t1"])


def load_mirror(diode, copy, gate):
    """A diode load and its 2x copy, pairs of fingers around shared drains, ordered copy diode copy copy diode copy."""
    stripes, gates = ["VDD", "VDD"], ["VDD"]
    for drain in (copy, diode, copy, copy, diode, copy):
        stripes += [drain, "VDD"]
        gates += [gate, gate]
    return Mos(2000, 500, stripes + ["VDD"], gates + ["VDD"])


def xdet():
    rows = [
        Row("n", Mos(2000, 500, ["e1", "t1"] * 8 + ["e1"], ["IB"] * 16), Mos(2000, 500, ["e2", "t2"] * 4 + ["e2"], ["IB"] * 8),
            Mos(1000, 500, ["VSS", "IB"], ["IB"]), Mos(2000, 130, ["e2", "VSS", "e1", "VSS"], ["en"] * 3)),
        Row("n", input_pair()),
        Row("r", Res([("VSS", "VSS", 21000), ("VDD", "x1", 21000), ("VDD", "x2", 21000), ("VSS", "VSS", 21000)]),
            Cap(6400, "VDEC", "en")),
        Row("n", Mos(2000, 500, ["y1", "y1", "t2", "y2", "t2", "y1", "y1"], ["y1", "x1", "x2", "x2", "x1", "y1"])),

        # output node, threshold, sense inverters and the CHG pull-downs in two rows, the inputs between them
        Row("p", load_mirror("y2", "z", "y2"), load_mirror("y1", "out", "y1"),
            Mos(600, 250, ["VDD", "out"], ["out"]), Mos(1200, 250, ["VDD", "sn"], ["out"]),
            Mos(1000, 130, ["i1", "VDD", "set"], ["sn", "i1"])),
        Row("n", Mos(2000, 500, ["z", "z", "VSS", "out", "VSS", "z", "z"], ["z"] * 6),
            Mos(300, 250, ["out", "f1"], ["out"]), Mos(600, 250, ["sn", "f2"], ["out"]),
            Mos(1000, 130, ["f1", "VSS", "f2", "VSS"], ["en", "VDD", "VDD"]),
            Mos(500, 130, ["pcdb", "VSS", "i1"], ["done", "sn"]), Mos(500, 130, ["VSS", "set"], ["i1"]),
            Mos(1000, 130, ["nab", "nabn", "VSS", "CHG"], ["ARM", "BRDY", "set"]), Mos(500, 130, ["VSS", "CHG", "VSS"], ["nab", "done"]),
            Mos(500, 130, ["VSS", "qb", "VSS"], ["set", "done"]), flip=True),

        # latches and gates
        Row("p", Mos(1000, 130, ["armb", "VDD", "detb"], ["ARM", "DETEN"]),
            Mos(1000, 130, ["VDD", "nab", "VDD"], ["ARM", "BRDY"]), Mos(1000, 130, ["pcdb", "VDD"], ["done"]),
            Mos(2000, 130, ["VDD", "donp1", "done"], ["armb", "qb"]), Mos(2000, 130, ["VDD", "dqbp1", "qb"], ["set", "done"]),
            Mos(2000, 130, ["VDD", "offp1", "off"], ["detb", "offb"]), Mos(2000, 130, ["VDD", "ofbp1", "offb"], ["done", "off"]),
            Mos(2000, 130, ["VDD", "enap1", "en"], ["detb", "off"]), Mos(2000, 130, ["PCD", "VDD"], ["pcdb"]),
            Mos(3000, 130, ["VDD", "chgp1", "chgp2", "CHG"], ["nab", "done", "set"]), flip=True),
        Row("n", Mos(500, 130, ["armb", "VSS", "detb"], ["ARM", "DETEN"]),
            Mos(500, 130, ["VSS", "done", "VSS"], ["armb", "qb"]),
            Mos(500, 130, ["VSS", "off", "VSS"], ["detb", "offb"]), Mos(500, 130, ["VSS", "offb", "VSS"], ["done", "off"]),
            Mos(500, 130, ["VSS", "en", "VSS"], ["detb", "off"]), Mos(1000, 130, ["VSS", "PCD"], ["pcdb"])),
    ]
    return Block("quesar_xdet", ["VDD", "VSS", "VDEC", "VREF", "IB", "DETEN", "ARM", "BRDY", "CHG", "PCD"], rows)


# PAIR UNDER ONE TOP CELL

def cdec():
    cell, side, gap = gdstk.Cell("quesar_cdec"), 63200, 3000
    shapes, terminals = [], {"VDEC": [], "VSS": []}
    for n in range(2):
        x0 = n * (side + 1200 + gap)
        top_at, bottom_at = (x0 + side // 15 * 5, -3000), (x0 + side // 15 * 10, -3000)
        shapes += cmim(side, top_at, bottom_at, x0, 0, top_level=4, bottom_level=4)
        terminals["VDEC"].append(top_at[0])
        terminals["VSS"].append(bottom_at[0])
    for layer, a, b, c, d in shapes:
        rect(cell, layer, a, b, c, d)
    return cell, terminals, -3000


def pair(blocks):
    top = gdstk.Cell("quesar_pcd_pair")
    ports = ["VDD", "VSS", "VDEC", "VREF", "DETEN", "ARM", "RST", "CHG", "IB", "BRDY", "PCD"]
    x, reach = 0, {net: [] for net in ports}
    for block in blocks:
        top.add(gdstk.Reference(block.cell, (x / 1000, 0)))
        for net, spine in block.spines.items():
            reach[net].append(x + spine)
        x += block.width + 5000
    base = max(block.height for block in blocks) + 1000
    track = {net: base + n * TRACK_PITCH + 100 for n, net in enumerate(ports)}
    reservoir, terminals, terminal_y = cdec()
    lift = max(track.values()) + 6000 - terminal_y
    top.add(gdstk.Reference(reservoir, (0, lift / 1000)))
    heights = {net: [block.height] for net in ports}
    for net, xs in terminals.items():
        for spot in xs:
            rect(top, METAL[4], spot - 150, track[net] - 145, spot + 150, terminal_y + lift + 250)
            rect(top, VIA[3], spot - 95, track[net] - 95, spot + 95, track[net] + 95)
            reach[net].append(spot)
    for block_x, block in zip([0, blocks[0].width + 5000], blocks):
        for net, spine in block.spines.items():
            spot = block_x + spine
            rect(top, METAL[5], spot - 100, block.height - 400, spot + 100, track[net] + 250)
            more = []
            via_stack(more, spot, track[net], 3, 5)
            for layer, a, b, c, d in more:
                rect(top, layer, a, b, c, d)
    for net in ports:
        y = track[net]
        rect(top, METAL[3], min(reach[net]) - 145, y - 100, max(max(reach[net]) + 145, min(reach[net]) + 2000), y + 100)
        rect(top, (30, 2), min(reach[net]) - 145, y - 100, min(reach[net]) + 400, y + 100)
        label(top, METAL[3], net, min(reach[net]), y)
    return top, reservoir


# LVS NETLISTS
# The blocks' own wire-load capacitors stand for wiring that the layout now draws, and signoff's
# LVS refuses ideal elements, so LVS reads a copy of each schematic without its CW lines.

def unloaded(name):
    lines = (SCHEMATICS / f"{name}.spice").read_text().splitlines()
    kept = [line for line in lines if not line.upper().startswith("CW")]
    (OUT / f"{name}.spice").write_text("\n".join(kept) + "\n")


def write(cells, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(OUT / f"{name}.gds")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    blocks = [precharge(), xdet()]
    for block in blocks:
        write([block.build()], block.name)
    top, reservoir = pair(blocks)
    write([top, reservoir] + [block.cell for block in blocks], "quesar_pcd_pair")
    for name in ("quesar_precharge", "quesar_xdet", "quesar_cdec"):
        unloaded(name)


if __name__ == "__main__":
    main()
