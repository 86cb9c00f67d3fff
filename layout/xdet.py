import gdstk

from draw import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL, MIM, POLYRES, PSD, SALBLOCK, TOPMETAL1, TOPVIA1, VIA, VMIM,
                  CONTACT, CONTACT_PITCH, ring)

LEVEL = 700  # pitch of the metal 2 bars beside a device
FIRST = -350  # first S/D bar, below the active
EDGE = 700  # active to ring
ROW_GAP = 1600  # ring to ring, room for an NWell edge between rows


class Sheet:
    """Shapes of one block, each tagged with its net so that shorts and gaps show before DRC and LVS."""

    def __init__(self):
        self.shapes = []

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def via(self, x, y, low, high, net, bare=False):
        """Cuts from metal low to metal high, with a pad on each metal. A bare stack has no pad on
        metal low, which it meets on a ring, bar or track."""
        for level in range(low, high):
            self.add(VIA[level], x - 95, y - 95, x + 95, y + 95, net)
        for level in range(max(low + bare, 2), high + 1):
            self.add(METAL[level], x - 150, y - 250, x + 150, y + 250, net)
        if low == 1 and not bare:
            self.add(METAL[1], x - 145, y - 170, x + 145, y + 170, net)

    def cell(self, name):
        """The shapes as a gdstk cell whose origin lies a micron below and left of every shape, after
        the spacing check; also returns that origin in the sheet's frame."""
        faults = self.check()
        if faults:
            raise RuntimeError(f"{name}: nets too close: {faults[:5]}")
        left = min(shape[1] for shape in self.shapes) - 1000
        bottom = min(shape[2] for shape in self.shapes) - 1000
        cell = gdstk.Cell(name)
        for layer, x0, y0, x1, y1, _ in self.shapes:
            cell.add(gdstk.rectangle(((x0 - left) / 1000, (y0 - bottom) / 1000), ((x1 - left) / 1000, (y1 - bottom) / 1000),
                                     layer=layer[0], datatype=layer[1]))
        return cell, left, bottom

    def check(self):
        """Different nets touching or closer than 0.21 um on metals 1 to 5."""
        faults = []
        for level in range(1, 6):
            layer = METAL[level]
            items = sorted((s for s in self.shapes if s[0] == layer and s[5]), key=lambda s: s[1])
            for i, a in enumerate(items):
                for b in items[i + 1:]:
                    if b[1] >= a[3] + 210:
                        break
                    if a[5] != b[5] and b[2] < a[4] + 210 and a[2] < b[4] + 210:
                        faults.append((level, a[5], b[5], a[1:5], b[1:5]))
        return faults


# DEVICES
# A device is drawn with its S/D bars below the active and its gates above, in a frame that the
# row may flip. Each S/D net of a device has a level: a metal 2 bar at FIRST - LEVEL * level
# joins its stripes, "rail" runs the stripes on metal 1 to the ring, None leaves them as they are.
# Gates of one net next to each other share a poly and metal 1 strap.

class Fingers:
    def __init__(self, w, l, stripes, gates, down, up):
        assert len(stripes) == len(gates) + 1
        self.w, self.l, self.stripes, self.gates, self.down, self.up = w, l, stripes, gates, down, up

    def width(self):
        return 300 + len(self.gates) * (self.l + 440)

    def stripe_x(self):
        return [150 + i * (self.l + 440) for i in range(len(self.stripes))]

    def gate_x(self):
        return [x + 220 + self.l // 2 for x in self.stripe_x()[:-1]]

    def draw(self, sheet, x0, frame, head, rail_low, rail_high):
        w, l = self.w, self.l
        y = frame
        sheet.add(ACTIV, x0, y(0), x0 + self.width(), y(w))
        count = (w - 300) // CONTACT_PITCH + 1
        first = (w - ((count - 1) * CONTACT_PITCH + CONTACT)) // 2 // 5 * 5
        top = first + (count - 1) * CONTACT_PITCH + CONTACT + 50
        bars = {}
        for x, net in zip(self.stripe_x(), self.stripes):
            x += x0
            for n in range(count):
                sheet.add(CONT, x - 80, y(first + n * CONTACT_PITCH), x + 80, y(first + n * CONTACT_PITCH + CONTACT))
            level = self.down.get(net)
            if level == "rail":
                sheet.add(METAL[1], x - 80, y(rail_low), x + 80, y(top), net)
            elif level is None:
                sheet.add(METAL[1], x - 80, y(first - 50), x + 80, y(top), net)
            else:
                at = FIRST - LEVEL * level
                sheet.add(METAL[1], x - 80, y(at), x + 80, y(top), net)
                sheet.via(x, y(at), 1, 2, net)
                bars.setdefault((net, y(at)), []).append(x)

        # gates and their straps
        half = max(l, 300) // 2
        centres = [x0 + x for x in self.gate_x()]
        for centre in centres:
            sheet.add(GATPOLY, centre - l // 2, y(-180), centre + l // 2, y(head))
            sheet.add(CONT, centre - 80, y(head - 80), centre + 80, y(head + 80))
        runs, start = [], 0
        for i in range(1, len(self.gates) + 1):
            if i == len(self.gates) or self.gates[i] != self.gates[start]:
                runs.append((self.gates[start], centres[start], centres[i - 1]))
                start = i
        for net, left, right in runs:
            sheet.add(GATPOLY, left - half, y(head - 150), right + half, y(head + 150))
            sheet.add(METAL[1], left - 145, y(head - 170), right + 145, y(head + 170), net)
            level, x = self.up.get(net), (left + right) // 2
            if level == "rail":
                sheet.add(METAL[1], x - 80, y(head), x + 80, y(rail_high), net)
            elif level is not None:
                at = head + LEVEL * level
                sheet.add(METAL[1], x - 80, y(head), x + 80, y(at), net)
                sheet.via(x, y(at), 1, 2, net)
                bars.setdefault((net, y(at)), []).append(x)
        found = {}
        for (net, at), xs in bars.items():
            sheet.add(METAL[2], min(xs) - 150, at - 150, max(xs) + 150, at + 150, net)
            found.setdefault(net, []).append((min(xs), max(xs), at))
        return found

    def levels(self):
        down = [v for n, v in self.down.items() if n in self.stripes and isinstance(v, int)]
        up = [v for n, v in self.up.items() if n in self.gates and isinstance(v, int)]
        return max(down, default=-1) + 1, max(up, default=-1) + 1


class Row:
    """Devices side by side in one ring. A flipped row has its S/D bars on top."""

    def __init__(self, kind, items, flip=False, right=None):
        self.kind, self.items, self.flip, self.span = kind, items, flip, right

    def draw(self, sheet, y0):
        """Draws the row with its ring's bottom edge at y0 and returns its top edge."""
        low = max(d.levels()[0] for d, _ in self.items)
        high = max(d.levels()[1] for d, _ in self.items)
        band = max(d.w for d, _ in self.items)
        head = band + 380
        below = min(FIRST - LEVEL * (low - 1) - 250 - 500, -EDGE) if low else -EDGE
        above = head + LEVEL * max(high - 1, 0) + 250 + 500
        self.head = head
        left = min(x for _, x in self.items) - EDGE
        right = max([x + d.width() + EDGE for d, x in self.items] + [self.span or 0])
        if self.flip:
            origin = y0 + 300 + above
            frame = lambda y: origin - y
            inner = (origin - above, origin - below)
        else:
            origin = y0 + 300 - below
            frame = lambda y: origin + y
            inner = (origin + below, origin + above)
        self.frame, self.inner, self.left, self.right = frame, inner, left, right
        self.terminals = {}
        for device, x in self.items:
            found = device.draw(sheet, x, frame, head, below, above)
            for net, bars in found.items():
                self.terminals.setdefault(net, []).extend(bars)
        if self.kind == "p":
            sheet.add(PSD, min(x for _, x in self.items) - 180, frame(-300),
                      max(x + d.width() for d, x in self.items) + 180, frame(band + 300))
        shapes = []
        ring(shapes, left - 300, inner[0] - 300, right + 300, inner[1] + 300, self.kind)
        rail = "VDD" if self.kind == "p" else "VSS"
        for layer, a, b, c, d in shapes:
            sheet.add(layer, a, b, c, d, rail if layer == METAL[1] else None)
        self.bottom, self.top = inner[0] - 300, inner[1] + 300
        return self.top

    def level(self, k):
        """y of the S/D bars at level k."""
        return self.frame(FIRST - LEVEL * k)

    def gates(self, k):
        """y of the gate bars at level k."""
        return self.frame(self.head + LEVEL * k)


# PASSIVES

def rppd(sheet, x0, yc, length, left, right):
    """A 0.5 um rppd strip along x, its left end at x0, with a metal 1 pad at each end."""
    sheet.add(GATPOLY, x0 - 430, yc - 250, x0 + length + 430, yc + 250)
    sheet.add(POLYRES, x0, yc - 250, x0 + length, yc + 250)
    sheet.add(SALBLOCK, x0, yc - 450, x0 + length, yc + 450)
    sheet.add(PSD, x0 - 610, yc - 430, x0 + length + 610, yc + 430)
    sheet.add(EXTBLOCK, x0 - 610, yc - 450, x0 + length + 610, yc + 450)
    for x, net in ((x0 - 280, left), (x0 + length + 280, right)):
        sheet.add(CONT, x - 80, yc - 180, x + 80, yc + 180)
        sheet.add(METAL[1], x - 150, yc - 230, x + 150, yc + 230, net)


def mim(sheet, x0, y0, side, top_net, bottom_net, island, tab):
    """A cap_cmim with its top plate on a TopMetal1 tab to a metal 5 island at island = (x, y) beside it,
    and its bottom plate (metal 5) on a tab to tab = (x, y)."""
    sheet.add(MIM, x0, y0, x0 + side, y0 + side)
    sheet.add(METAL[5], x0 - 600, y0 - 600, x0 + side + 600, y0 + side + 600, bottom_net)
    sheet.add(TOPMETAL1, x0 + 50, y0 + 50, x0 + side - 50, y0 + side - 50)
    count = (side - 470 * 2 + 840) // 1260
    start = (side - (count - 1) * 1260 - 420) // 2 // 5 * 5
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * 1260, y0 + start + j * 1260
            sheet.add(VMIM, x, y, x + 420, y + 420)
    x, y = island
    middle = x0 + side // 2
    sheet.add(TOPMETAL1, min(x - 820, middle), y - 820, max(x + 820, middle), y + 820)
    sheet.add(TOPVIA1, x - 210, y - 210, x + 210, y + 210)
    sheet.add(METAL[5], x - 820, y - 820, x + 820, y + 820, top_net)
    x, y = tab
    sheet.add(METAL[5], x - 300, y, x + 300, y0 + side // 2, bottom_net)


# ROUTES

def cut(sheet, level, x, y, net):
    sheet.add(VIA[level], x - 95, y - 95, x + 95, y + 95, net)


def column(sheet, level, x, y0, y1, net):
    """A vertical wire that overhangs its end cuts."""
    sheet.add(METAL[level], x - 100, min(y0, y1) - 150, x + 100, max(y0, y1) + 150, net)


def track(sheet, level, y, x0, x1, net):
    sheet.add(METAL[level], min(x0, x1) - 150, y - 100, max(x0, x1) + 150, y + 100, net)


def bar_at(row, net, x, y=None):
    """The metal 2 bar of a net in a row that lies nearest to x, at y if given."""
    bars = [bar for bar in row.terminals[net] if y is None or bar[2] == y]
    return min(bars, key=lambda bar: max(bar[0] - x, x - bar[1], 0))


def reach(sheet, row, net, x, y=None):
    """Stretches the bar of a net in a row to x and returns its y."""
    x0, x1, at = bar_at(row, net, x, y)
    if x < x0 or x > x1:
        track(sheet, 2, at, x0, x, net)
    return at


def drain(sheet, row, net, x, y):
    """A drain bar up or down to a metal 3 track at y, on metal 2."""
    at = reach(sheet, row, net, x)
    column(sheet, 2, x, at, y, net)
    cut(sheet, 2, x, y, net)


def gate(sheet, row, net, x, y):
    """A gate bar across its row to a metal 3 track at y, on metal 4."""
    at = reach(sheet, row, net, x)
    sheet.via(x, at, 2, 4, net, bare=True)
    column(sheet, 4, x, at, y, net)
    cut(sheet, 3, x, y, net)


def riser(sheet, x, y0, y1, net, low=2, high=2):
    """Metal 3 between a via stack from metal low at y0 and one from metal high at y1. A metal 2
    end lands on a bar or track, so it needs no pad of its own."""
    for y, level in ((y0, low), (y1, high)):
        if level == 2:
            cut(sheet, 2, x, y, net)
        else:
            sheet.via(x, y, min(level, 3), max(level, 3), net, bare=level == 1)
    column(sheet, 3, x, y0, y1, net)


def spine(sheet, net, x, y, spines):
    """A port on metal 5 from a via stack on metal 2 at (x, y) up to the top edge, drawn with the cell."""
    sheet.via(x, y, 2, 5, net)
    spines[net] = (x, y)


# CROSSING DETECTOR

class Detector:
    name = "quesar_xdet"

    def __init__(self, cell, width, height, spines):
        self.cell, self.width, self.height, self.spines = cell, width, height, spines


def mos(w, l, stripes, gates, down=None, up=None):
    return Fingers(w, l, stripes, gates, down or {}, up or {})


def logic(stripes, gates, w, rail):
    down = {net: ("rail" if net == rail else 0) for net in stripes if net in OUTPUTS}
    down[rail] = "rail"
    return mos(w, 130, stripes, gates, down, {net: 0 for net in gates})


OUTPUTS = {"armb", "detb", "nab", "CHG", "done", "qb", "off", "offb", "en", "pcdb", "PCD", "set", "i1"}


def detector():
    sheet = Sheet()

    # TAIL AND BIAS
    tail = Row("n", [(mos(2000, 130, ["VSS", "e1", "VSS"], ["en", "en"], {"VSS": "rail", "e1": 0}, {"en": 0}), -9510),
                     (mos(2000, 500, ["e1", "t1"] * 8 + ["e1"], ["IB"] * 16, {"e1": 0, "t1": 1}, {"IB": 0}), -7670),
                     (mos(1000, 500, ["VSS", "IB"], ["IB"], {"VSS": "rail", "IB": 0}, {"IB": 0}), 8070)], flip=True)
    tail.draw(sheet, 0)

    # INPUT PAIR
    # M1 (A) and M2 (B) in pairs of fingers around a shared drain, ABBAABBA, with a dummy on t1 at each end.
    stripes, gates = ["t1", "t1"], ["t1"]
    for side in "ABBAABBA":
        stripes += [{"A": "x1", "B": "x2"}[side], "t1"]
        gates += [{"A": "VDEC", "B": "VREF"}[side]] * 2
    pair = Row("n", [(mos(5000, 2000, stripes + ["t1"], gates + ["t1"], {"x1": 0, "t1": 1, "x2": 2}, {"VDEC": 0, "VREF": 1}), -22110)],
               flip=True)
    pair.draw(sheet, tail.top + ROW_GAP)

    # LOADS
    # Each load is one straight strip, x1 and x2 at the inner ends and VDD at the outer ends.
    loads_bottom = pair.top + ROW_GAP
    strip_y = loads_bottom + 300 + 1700
    rppd(sheet, -22000, strip_y, 21000, "VDD", "x1")
    rppd(sheet, 1000, strip_y, 21000, "x2", "VDD")
    loads_top = strip_y + 1700 + 300
    shapes = []
    ring(shapes, -23430 - 300, loads_bottom, 23430 + 300, loads_top, "r")
    for layer, a, b, c, d in shapes:
        sheet.add(layer, a, b, c, d, "VSS" if layer == METAL[1] else None)

    # SECOND STAGE, THRESHOLD AND SENSE
    # Dummies stand on their own islands, tied to VSS, so that no junction is added to y1, y2 or z.
    dummy = mos(2000, 500, ["VSS", "VSS"], ["VSS"], {"VSS": "rail"}, {"VSS": "rail"})
    lower = [(mos(2000, 500, ["VSS", "VSS", "out", "VSS", "z", "VSS", "VSS"], ["VSS", "z", "z", "z", "z", "VSS"],
                {"VSS": "rail", "out": 0, "z": 0}, {"z": 0, "VSS": "rail"}), -2970),
             (mos(2000, 500, ["t2", "y1", "t2"], ["x1", "x1"], {"t2": 1, "y1": 0}, {"x1": 0}), -5550),
             (mos(2000, 500, ["t2", "y2", "t2"], ["x2", "x2"], {"t2": 1, "y2": 0}, {"x2": 0}), 3370),
             (dummy, -7190), (dummy, 5950),
             (mos(2000, 500, ["e2", "t2"] * 4 + ["e2"], ["IB"] * 8, {"e2": 0, "t2": 1}, {"IB": 0}), 7590),
             (mos(2000, 130, ["e2", "VSS"], ["en"], {"e2": 0, "VSS": "rail"}, {"en": 0}), 15810),
             (mos(1000, 130, ["f1", "VSS", "f2", "VSS"], ["en", "VDD", "VDD"], {"f1": 1, "f2": 0, "VSS": "rail"},
                {"en": 0, "VDD": 1}), -11670),
             (mos(300, 250, ["f1", "out"], ["out"], {"f1": 1, "out": 2}, {"out": 0}), -13060),
             (mos(300, 250, ["f2", "sn", "f2"], ["out", "out"], {"f2": 0, "sn": 2}, {"out": 0}), -15140),
             (mos(500, 130, ["i1", "VSS"], ["sn"], {"i1": 0, "VSS": "rail"}, {"sn": 0}), -16410),
             (mos(500, 130, ["set", "VSS"], ["i1"], {"set": 0, "VSS": "rail"}, {"i1": 0}), -18280)]

    # ML1/MO1 on the left and ML2/MO2 on the right, each copy diode copy copy diode copy,
    # so that the two sides are mirror images about x = 0.
    stripes, gates = ["VDD", "VDD"], ["VDD"]
    for node in ("out", "y1", "out", "out", "y1", "out", "z", "y2", "z", "z", "y2", "z"):
        stripes += [node, "VDD"]
        gates += ["y1" if node in ("out", "y1") else "y2"] * 2
    upper = [(mos(2000, 500, stripes + ["VDD"], gates + ["VDD"], {"VDD": "rail", "out": 0, "z": 0, "y1": 1, "y2": 1},
                {"y1": 0, "y2": 0, "VDD": "rail"}), -12370),
             (mos(600, 250, ["VDD", "sn", "VDD", "out"], ["out"] * 3, {"VDD": "rail", "sn": 0, "out": 0}, {"out": 0}), -15140),
             (mos(1000, 130, ["i1", "VDD"], ["sn"], {"i1": 0, "VDD": "rail"}, {"sn": 0}), -16410),
             (mos(1000, 130, ["set", "VDD"], ["i1"], {"set": 0, "VDD": "rail"}, {"i1": 0}), -18280)]

    # GATES AND LATCHES
    # Each gate is a column, its NMOS in the lower row under its PMOS, inputs in the same order.
    columns = [
        [(logic(["VSS", "qb", "VSS"], ["set", "done"], 500, "VSS"), 0)],
        [(logic(["VSS", "CHG", "VSS"], ["nab", "done"], 500, "VSS"), 0), (logic(["CHG", "VSS"], ["set"], 1000, "VSS"), 1840)],
        [(logic(["nab", "nabn", "VSS"], ["ARM", "BRDY"], 1000, "VSS"), 0)],
        [(logic(["VSS", "done", "VSS"], ["armb", "qb"], 500, "VSS"), 0)],
        [(logic(["pcdb", "VSS"], ["done"], 500, "VSS"), 0), (logic(["VSS", "PCD"], ["pcdb"], 1000, "VSS"), 1270)],
        [(logic(["VSS", "offb", "VSS"], ["done", "off"], 500, "VSS"), 0)],
        [(logic(["VSS", "off", "VSS"], ["detb", "offb"], 500, "VSS"), 0)],
        [(logic(["VSS", "en", "VSS"], ["detb", "off"], 500, "VSS"), 0)],
        [(logic(["armb", "VSS", "detb"], ["ARM", "DETEN"], 500, "VSS"), 0)],
    ]
    tops = [
        [(logic(["VDD", "dqbp1", "qb"], ["set", "done"], 2000, "VDD"), 0)],
        [(logic(["VDD", "chgp1", "chgp2", "CHG"], ["nab", "done", "set"], 3000, "VDD"), 0)],
        [(logic(["VDD", "nab", "VDD"], ["ARM", "BRDY"], 1000, "VDD"), 0)],
        [(logic(["VDD", "donp1", "done"], ["armb", "qb"], 2000, "VDD"), 0)],
        [(logic(["pcdb", "VDD"], ["done"], 1000, "VDD"), 0), (logic(["VDD", "PCD"], ["pcdb"], 2000, "VDD"), 1270)],
        [(logic(["VDD", "ofbp1", "offb"], ["done", "off"], 2000, "VDD"), 0)],
        [(logic(["VDD", "offp1", "off"], ["detb", "offb"], 2000, "VDD"), 0)],
        [(logic(["VDD", "enap1", "en"], ["detb", "off"], 2000, "VDD"), 0)],
        [(logic(["armb", "VDD", "detb"], ["ARM", "DETEN"], 1000, "VDD"), 0)],
    ]
    cursor = -18680
    for bottom, top in zip(columns, tops):
        width = max(x + d.width() for d, x in bottom + top)
        cursor -= width
        lower += [(d, cursor + x) for d, x in bottom]
        upper += [(d, cursor + x) for d, x in top]
        cursor -= 400

    stage = Row("n", lower, flip=True)
    stage.draw(sheet, loads_top + ROW_GAP)
    # the PMOS row reaches over the right load's VDD end
    loads = Row("p", upper, right=23000)
    loads.draw(sheet, stage.top + ROW_GAP)
    spines = {}
    tracks = stage.level(0) + 260  # lowest metal 3 track between the second-stage rows
    under = stage.bottom + 940  # metal 4 between the ring and the gate bars of the second stage

    # TAIL
    track(sheet, 2, tail.level(0), -8790, -7520, "e1")
    track(sheet, 2, tail.gates(0), -470, 8690, "IB")
    riser(sheet, 0, tail.level(1), pair.level(1), "t1")

    # each dummy gate of the pair to the outer t1 stripe beside it, on metal 1
    for stripe, x in ((-21960, -20740), (21960, 20740)):
        sheet.add(METAL[1], stripe - 80, pair.frame(4000), stripe + 80, pair.frame(pair.head), "t1")
        sheet.add(METAL[1], stripe - 80, pair.frame(pair.head) - 170, x, pair.frame(pair.head) + 170, "t1")

    # FIRST STAGE
    # x1 and x2 are mirror images: the same bar length, a riser at +-4.46 um to the second stage,
    # and a stub on metal 2 to the inner end of each load.
    track(sheet, 2, pair.level(2), -17080, 17080, "x2")
    for x, pad, net in ((-4460, -720, "x1"), (4460, 720, "x2")):
        low = bar_at(pair, net, x)[2]
        riser(sheet, x, low, bar_at(stage, net, x)[2], net)
        cut(sheet, 2, x, strip_y, net)
        sheet.via(pad, strip_y, 1, 2, net)
        track(sheet, 2, strip_y, pad, x, net)

    # SECOND STAGE
    track(sheet, 2, stage.level(1), -5400, 14320, "t2")
    track(sheet, 2, stage.level(0), 7740, 15960, "e2")
    head = loads.frame(loads.head)
    for x, net in ((-4460, "y1"), (4460, "y2")):
        riser(sheet, x, bar_at(stage, net, x)[2], head, net, high=1)
        cut(sheet, 2, x, bar_at(loads, net, x)[2], net)
    track(sheet, 2, loads.level(0), -12920, -10340, "out")
    riser(sheet, -940, stage.level(0), loads.level(0), "out")
    reach(sheet, stage, "z", 940, stage.gates(0))
    riser(sheet, 940, stage.gates(0), loads.level(0), "z")
    cut(sheet, 2, 940, stage.level(0), "z")

    # THRESHOLD
    track(sheet, 2, stage.level(1), -12910, -11520, "f1")
    track(sheet, 2, stage.level(0), -14990, -10380, "f2")
    track(sheet, 2, stage.gates(0), -14300, -12565, "out")
    reach(sheet, stage, "VDD", -10665)
    riser(sheet, -10665, stage.gates(1), loads.bottom + 150, "VDD", high=1)
    column(sheet, 2, -12220, stage.level(2), loads.level(0), "out")
    cut(sheet, 2, -12220, tracks + 2000, "out")
    gate(sheet, stage, "out", -13955, tracks + 2000)
    gate(sheet, loads, "out", -13955, tracks + 2000)
    track(sheet, 3, tracks + 2000, -13955, -12220, "out")

    # SENSE CHAIN AND LOGIC
    # Tracks between the rows on metal 3: drains come to them on metal 2, gates on metal 4.
    plan = {"en": 0, "ARM": 1, "set": 1, "detb": 2, "done": 2, "sn": 2, "armb": 3, "qb": 3, "i1": 3,
            "off": 4, "pcdb": 4, "nab": 4, "CHG": 5, "offb": 5}
    for net, slot in plan.items():
        y = tracks + 500 * (slot + 1) if net not in ("en",) else tracks - 500
        xs, drains = [], []
        for row in (stage, loads):
            for x0, x1, at in row.terminals.get(net, []):
                x = (x0 + x1) // 2
                if x > -9000 or (net == "en" and x > -12000):
                    continue
                if at in (stage.level(0), loads.level(0), stage.level(2)):
                    # drains of one net closer than a track pitch share one column
                    x = next((other for other in drains if abs(other - x) < 500), x)
                    drains.append(x)
                    drain(sheet, row, net, x, y)
                else:
                    gate(sheet, row, net, x, y)
                xs.append(x)
        if net == "en":
            xs += [-38300, -11235]
        track(sheet, 3, y, min(xs), max(xs), net)
    for net, x in (("BRDY", -24065), ("DETEN", -35805)):
        sheet.via(x, stage.gates(0), 2, 4, net)
        sheet.via(x, loads.gates(0), 2, 4, net)
        column(sheet, 4, x, stage.gates(0), loads.gates(0), net)
        spine(sheet, net, x, loads.gates(0), spines)
    spine(sheet, "ARM", -36375, loads.gates(0), spines)
    column(sheet, 2, -27460, stage.level(0), loads.level(0), "PCD")
    for net, x, to in (("CHG", -21370, -20970), ("PCD", -27460, -27060)):
        track(sheet, 2, loads.level(0), x, to, net)
        sheet.via(to, loads.level(0), 2, 5, net, bare=True)
        spines[net] = (to, loads.level(0))

    # ENABLE
    # en runs on metal 2 under the tail row to the capacitor and out to the left edge, and on
    # metal 4 under the second stage to the right.
    track(sheet, 2, tail.gates(0), -38300, -9075, "en")
    sheet.via(-38300, tail.gates(0), 2, 4, "en")
    column(sheet, 4, -38300, tail.gates(0), tracks - 500, "en")
    cut(sheet, 3, -38300, tracks - 500, "en")
    gate(sheet, stage, "en", -11235, tracks - 500)
    sheet.via(16245, stage.gates(0), 2, 4, "en")
    column(sheet, 4, -11235, under, stage.gates(0), "en")
    column(sheet, 4, 16245, under, stage.gates(0), "en")
    track(sheet, 4, under, -11235, 16245, "en")
    mim(sheet, -31700, 9000, 6400, "VDEC", "en", (-22700, 12200), (-28500, tail.gates(0)))
    sheet.via(-28500, tail.gates(0), 2, 5, "en")

    # SUPPLIES
    for x in (-9900, 9900):
        for y in (tail.top - 150, pair.bottom + 150, pair.top - 150, loads_bottom + 150, loads_top - 150, stage.bottom + 150):
            sheet.via(x, y, 1, 3, "VSS", bare=True)
        column(sheet, 3, x, tail.top - 150, stage.bottom + 150, "VSS")
    sheet.via(-9900, stage.bottom + 150, 1, 5, "VSS", bare=True)
    spines["VSS"] = (-9900, stage.bottom + 150)
    for x in (-22280, 22280):
        sheet.via(x, strip_y, 1, 4, "VDD")
    track(sheet, 4, strip_y, -22280, 22280, "VDD")
    riser(sheet, 22280, strip_y, loads.bottom + 150, "VDD", low=3, high=1)
    sheet.via(20000, loads.top - 150, 1, 5, "VDD", bare=True)
    spines["VDD"] = (20000, loads.top - 150)

    # INPUTS
    reach(sheet, tail, "IB", 9160, tail.gates(0))
    reach(sheet, stage, "IB", 9160)
    for y in (tail.gates(0), tail.level(0), stage.gates(0)):
        sheet.via(9160, y, 2, 5, "IB", bare=True)
    spines["IB"] = (9160, tail.gates(0))
    reach(sheet, pair, "VDEC", -22700)
    spine(sheet, "VDEC", -22700, pair.gates(0), spines)
    reach(sheet, pair, "VREF", 24500)
    spine(sheet, "VREF", 24500, pair.gates(1), spines)
    return sheet, spines, loads.top



def xdet():
    sheet, ports, top = detector()
    cell, left, bottom = sheet.cell("quesar_xdet")
    height = top + 1500 - bottom
    width = max(shape[3] for shape in sheet.shapes) + 1000 - left

    # ports up to the top edge on metal 5
    spines = {}
    for net, (x, y) in ports.items():
        x, y = x - left, y - bottom
        for layer, y0 in ((METAL[5], y - 250), ((67, 2), height - 400)):
            cell.add(gdstk.rectangle(((x - 100) / 1000, y0 / 1000), ((x + 100) / 1000, height / 1000),
                                     layer=layer[0], datatype=layer[1]))
        cell.add(gdstk.Label(net, (x / 1000, (height - 200) / 1000), layer=METAL[5][0], texttype=25))
        spines[net] = x
    return Detector(cell, width, height, spines)
