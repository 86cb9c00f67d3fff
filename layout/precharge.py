import gdstk

from draw import (ACTIV, CONT, CONTACT, CONTACT_PITCH, CUT, GATE_CONTACT_UP, GATPOLY, METAL, PSD, VIA, Res, cmim,
                  label, rect, ring, via_stack)

RAIL_PITCH = 450
ROW_GAP = 1500
DEVICE_GAP = 600
RING_MARGIN = 1000  # ring outer edge from the row's contents
SPACE = {METAL[1]: 180, METAL[2]: 210, METAL[3]: 210, METAL[4]: 210, METAL[5]: 210, GATPOLY: 180}
RING_NET = {"p": "VDD", "n": "VSS", "r": "VSS"}


# DEVICES
# Each device draws itself in its row's frame (active bottom at y = 0) and takes its pins to the
# metal 2 rails of the row: S/D stripes down on metal 1 to the rails below, gates up to the rails
# above. Stripes whose net has no rail in the row (inside a series stack) are left bare.

class Strip:
    """One active with a row of gates; stripes[i] and stripes[i + 1] are the diffusions of gates[i]."""

    def __init__(self, w, l, stripes, gates):
        assert len(stripes) == len(gates) + 1
        self.w, self.l, self.stripes, self.gates = w, l, stripes, gates

    def width(self):
        return 300 + len(self.gates) * (self.l + 440)

    def stripe_x(self, x0):
        return [x0 + 150 + i * (self.l + 440) for i in range(len(self.stripes))]

    def gate_x(self, x0):
        return [x + 220 + self.l // 2 for x in self.stripe_x(x0)[:-1]]

    def head(self):
        return max(self.w, 300) + GATE_CONTACT_UP + CONTACT // 2

    def low(self):
        return -180

    def high(self):
        return self.head() + 170

    def draw(self, out, x0, rails):
        w, l = self.w, self.l
        band = max(w, 300)
        xs = self.stripe_x(x0)
        if w >= 300:
            out.add(ACTIV, x0, 0, x0 + self.width(), w)
        else:
            out.add(ACTIV, x0, 150 - w // 2, x0 + self.width(), 150 + w // 2)
            for x in xs:
                out.add(ACTIV, x - 150, 0, x + 150, 300)

        # source and drain stripes
        count = (band - 300) // CONTACT_PITCH + 1
        first = (band - ((count - 1) * CONTACT_PITCH + CONTACT)) // 2 // 5 * 5
        top = first + (count - 1) * CONTACT_PITCH + CONTACT + 50
        for x, net in zip(xs, self.stripes):
            if net in rails["below"]:
                side, y = "below", rails["below"][net]
                out.add(METAL[1], x - 80, y, x + 80, top, net)
            elif net in rails["above"]:
                # A diode's drain goes straight up past the poly strap. Below L = 0.37 um its metal 1
                # would come too close to the gate contact.
                assert l >= 370
                side, y = "above", rails["above"][net]
                out.add(METAL[1], x - 80, first - 50, x + 80, y, net)
            else:
                continue
            for n in range(count):
                bottom = first + n * CONTACT_PITCH
                out.add(CONT, x - 80, bottom, x + 80, bottom + CONTACT)
            out.via1(side, net, x, y)

        # gates, strapped on poly with one contact for each run on the same net
        bottom = (150 - w // 2 if w < 300 else 0) - 180
        head = self.head()
        half = max(l, 300) // 2
        runs = []
        for centre, net in zip(self.gate_x(x0), self.gates):
            out.add(GATPOLY, centre - l // 2, bottom, centre + l // 2, head, net)
            if runs and runs[-1][0] == net:
                runs[-1][1].append(centre)
            else:
                runs.append((net, [centre]))
        for net, run in runs:
            out.add(GATPOLY, run[0] - half, head - 150, run[-1] + half, head + 150, net)
            centre = run[len(run) // 2]
            y = rails["above"][net]
            out.add(CONT, centre - 80, head - 80, centre + 80, head + 80)
            out.add(METAL[1], centre - 145, head - 170, centre + 145, head + 170, net)
            out.add(METAL[1], centre - 80, head, centre + 80, y, net)
            out.via1("above", net, centre, y)


def unit(w, l, drain, gate, source):
    return Strip(w, l, [source, drain], [gate])


class Resistors:
    """rppd strips of draw.Res, each (bottom net, top net, length). Neighbouring heads on the same
    net are joined on metal 1, and heads on a net with a rail go to it."""

    def __init__(self, strips):
        self.strips = strips

    def width(self):
        return len(self.strips) * Res.PITCH

    def stripe_x(self, x0):
        return [x0 + n * Res.PITCH + 750 for n in range(len(self.strips))]

    def low(self):
        return -610

    def high(self):
        return max(length for *_, length in self.strips) + 610

    def draw(self, out, x0, rails):
        shapes, stubs = Res(self.strips).draw(x0, "r")
        for layer, a, b, c, d in shapes:
            out.add(layer, a, b, c, d)
        for way, side in (("down", "below"), ("up", "above")):
            heads = [(x, y, net) for x, y, direction, net, _ in stubs if direction == way]
            for index, (x, y, net) in enumerate(heads):
                out.add(METAL[1], x - 230, y - 150, x + 230, y + 150, net)
                if index + 1 < len(heads) and heads[index + 1][2] == net:
                    out.add(METAL[1], x, y - 150, heads[index + 1][0], y + 150, net)
                if net in rails[side]:
                    rail = rails[side][net]
                    out.add(METAL[1], x - 80, min(y, rail), x + 80, max(y, rail), net)
                    out.via1(side, net, x, rail)


class Capacitor:
    """A cap_cmim whose top plate comes down to a point under the row, where a metal 3 riser passes,
    and whose bottom plate goes up to its rail above the row."""

    def __init__(self, side, top, bottom):
        self.side, self.top, self.bottom = side, top, bottom

    def width(self):
        return self.side + 1200

    def stripe_x(self, x0):
        return [x0 + 600 + self.side // 2]

    def low(self):
        return -610

    def high(self):
        return 0

    def draw(self, out, x0, rails):
        left = x0 + 600
        top_at = (left + self.side // 2, -2800 - RAIL_PITCH * len(set(rails["below"].values())))
        bottom_at = (left + self.side - 1000, rails["above"][self.bottom])
        for layer, a, b, c, d in cmim(self.side, top_at, bottom_at, left, 0, top_level=3, bottom_level=2):
            net = None
            if layer in METAL[2:]:
                net = self.top if a <= top_at[0] <= c and b <= top_at[1] <= d else self.bottom
            out.add(layer, a, b, c, d, net)
        out.point("above", self.bottom, bottom_at[0])


# ROWS

class Row:
    """Devices side by side inside one tap ring. below and above list the rails from the active
    outwards, each entry holding the nets that share that track."""

    def __init__(self, kind, devices, below=(), above=(), shift=0):
        self.kind, self.devices, self.below, self.above, self.shift = kind, devices, below, above, shift


class Shapes:
    def __init__(self):
        self.items = []
        self.points = {}

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.items.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def point(self, side, net, x):
        self.points.setdefault((side, net), []).append(x)

    def via1(self, side, net, x, y):
        self.add(METAL[1], x - 125, y - 145, x + 125, y + 145, net)
        self.add(VIA[1], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.point(side, net, x)


class Floor:
    """Rows stacked bottom up, all as wide as the widest. Nets cross between rows on metal 3 risers
    placed by hand, VSS and VDD run up on metal 3 over the left and right ring sides."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name
        self.shapes = []
        self.rails = {}  # (row, side, net): [y, xs]
        self.at = {}  # first device of each name: (x0, device)
        self.rows = {}  # row: (kind, ring box)

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def place(self, rows):
        built = []
        for name, row in rows:
            out = Shapes()
            low = min(device.low() for _, device in row.devices)
            high = max(device.high() for _, device in row.devices)
            rails = {"below": {net: low - 350 - k * RAIL_PITCH for k, nets in enumerate(row.below) for net in nets.split()},
                     "above": {net: high + 350 + k * RAIL_PITCH for k, nets in enumerate(row.above) for net in nets.split()}}
            x = row.shift
            for device_name, device in row.devices:
                device.draw(out, x, rails)
                self.at.setdefault(device_name, (x, device))
                x += device.width() + DEVICE_GAP
            if row.kind == "p":
                actives = [item for item in out.items if item[0] == ACTIV]
                out.add(PSD, min(a[1] for a in actives) - 180, min(a[2] for a in actives) - 300,
                        max(a[3] for a in actives) + 180, max(a[4] for a in actives) + 300)
            ys = [item[2] for item in out.items] + [item[4] for item in out.items]
            ys += list(rails["below"].values()) + list(rails["above"].values())
            x0 = min(item[1] for item in out.items) - RING_MARGIN
            x1 = max(item[3] for item in out.items) + RING_MARGIN
            built.append((name, row, out, rails, x0, x1, min(ys) - RING_MARGIN, max(ys) + RING_MARGIN))

        left = min(x0 for _, _, _, _, x0, *_ in built)
        self.inner = max(x1 for _, _, _, _, _, x1, *_ in built) - left
        self.supply_x = {"VSS": 150, "VDD": self.inner - 150}
        self.at = {name: (x - left, device) for name, (x, device) in self.at.items()}
        bottom = 0
        for name, row, out, rails, x0, x1, y0, y1 in built:
            dy = bottom - y0
            for layer, a, b, c, d, net in out.items:
                self.add(layer, a - left, b + dy, c - left, d + dy, net)
            for side in ("below", "above"):
                for net, y in rails[side].items():
                    self.rails[name, side, net] = [y + dy, [x - left for x in out.points.get((side, net), [])]]
            self.rows[name] = (row.kind, (0, bottom, self.inner, bottom + y1 - y0))
            bottom += y1 - y0 + ROW_GAP
        self.port_y = bottom - ROW_GAP + 1500

    def stripe(self, device, index):
        x, placed = self.at[device]
        return placed.stripe_x(x)[index]

    def gate(self, device, index):
        x, placed = self.at[device]
        return placed.gate_x(x)[index]

    def riser(self, net, x, *ends, up_to=None):
        ys = [] if up_to is None else [up_to]
        for row, side in ends:
            y, xs = self.rails[row, side, net]
            xs.append(x)
            ys.append(y)
            self.add(VIA[2], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.add(METAL[3], x - 100, min(ys) - 145, x + 100, max(ys) + 145, net)

    def draw_rails(self):
        for (row, side, net), (y, xs) in self.rails.items():
            assert xs, f"{net} has nothing on its rail {side} {row}"
            if net in self.supply_x:
                x = self.supply_x[net]
                xs = xs + [x]
                self.add(VIA[2], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
                if RING_NET[self.rows[row][0]] == net:
                    self.add(VIA[1], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
            low, high = min(xs) - 145, max(xs) + 145
            if high - low < 760:  # metal 2 minimum area
                middle = (low + high) // 10 * 5
                low, high = middle - 380, middle + 380
            self.add(METAL[2], low, y - 100, high, y + 100, net)

    def finish(self, ports):
        """Rings, supply columns and ports; ports maps each signal port to the x of its riser."""
        self.draw_rails()

        # tap rings, each tied to its supply column at its bottom and top
        for kind, (x0, y0, x1, y1) in self.rows.values():
            shapes = []
            ring(shapes, x0, y0, x1, y1, kind)
            net = RING_NET[kind]
            for layer, a, b, c, d in shapes:
                self.add(layer, a, b, c, d, net if layer == METAL[1] else None)
            for y in (y0 + 150, y1 - 150):
                stack = []
                via_stack(stack, self.supply_x[net], y, 1, 3)
                for layer, a, b, c, d in stack:
                    self.add(layer, a, b, c, d, net)

        # ports on metal 5 at the top edge
        port_y = self.port_y
        self.height = port_y + 1300
        for net, x in self.supply_x.items():
            self.add(METAL[3], x - 100, 0, x + 100, port_y + 145, net)
        self.spines = {}
        for net, x in {**self.supply_x, **ports}.items():
            stack = []
            via_stack(stack, x, port_y, 3, 5)
            for layer, a, b, c, d in stack:
                self.add(layer, a, b, c, d, net)
            self.add(METAL[5], x - 100, port_y - 250, x + 100, self.height, net)
            self.add((67, 2), x - 100, self.height - 400, x + 100, self.height)
            label(self.cell, METAL[5], net, x, self.height - 200)
            self.spines[net] = x

        # guard ring
        shapes = []
        ring(shapes, -1500, -1500, self.inner + 1500, self.height - 800, "n")
        for layer, a, b, c, d in shapes:
            self.add(layer, a, b, c, d)
        self.width = self.inner + 1500
        for layer, a, b, c, d, _ in self.shapes:
            rect(self.cell, layer, a, b, c, d)

    def shorts(self):
        """Metal and poly of different nets closer than the layer's spacing."""
        by_layer = {}
        for layer, a, b, c, d, net in self.shapes:
            if net is not None and layer in SPACE:
                by_layer.setdefault(layer, []).append((a, b, c, d, net))
        found = []
        for layer, items in by_layer.items():
            items.sort()
            space = SPACE[layer]
            for i, (a, b, c, d, net) in enumerate(items):
                for a2, b2, c2, d2, net2 in items[i + 1:]:
                    if a2 >= c + space:
                        break
                    dx, dy = max(0, a2 - c, a - c2), max(0, b2 - d, b - d2)
                    if net2 != net and dx * dx + dy * dy < space * space:
                        found.append((layer, net, net2, (a, b, c, d)))
        return found

    def build(self):
        return self.cell


# PRE-CHARGER

def precharge():
    floor = Floor("quesar_precharge")
    mirror_n = [("MN2", "rs", "b2"), ("MN5", "VSS", "b5"), ("MN2", "rs", "b2"), ("MNS", "VSS", "su"),
                ("MN2", "rs", "b2"), ("MN2", "rs", "b2"), ("MN1", "VSS", "ng"), ("MN2", "rs", "b2"),
                ("MN2", "rs", "b2"), ("MNR", "VSS", "px"), ("MN2", "rs", "b2"), ("MN5", "VSS", "b5"),
                ("MN2", "rs", "b2")]
    mirror_p = [("MP1", "a1"), ("MP2", "a2"), ("MP5", "a5"), ("MP5", "a5"), ("MP2", "a2"), ("MP1", "a1")]
    source = [unit(3000, 500, "d", "vgo", "VDD")] * 5
    boost = [unit(3000, 500, "db", "vgo", "VDD")] * 5
    output = ([("MPB", device) for device in boost] + [("MPO", device) for device in source[:2]]
              + [("MPD", unit(3000, 500, "vgo", "vgo", "VDD"))] + [("MPO", device) for device in source[2:]]
              + [("MPB", device) for device in boost])
    rs = [("rs", "rs_a"), ("rs_b", "rs_a"), ("rs_b", "rs_c"), ("rs_d", "rs_c"), ("rs_d", "VSS")]
    rp = [("pg", "rp_a"), ("rp_b", "rp_a"), ("rp_b", "rp_c"), ("pc", "rp_c")]
    n_dummy = ("dummy", unit(2000, 2000, "VSS", "VSS", "VSS"))
    p_dummy = ("dummy", unit(1000, 2000, "VDD", "VDD", "VDD"))
    source_dummy = ("dummy", unit(3000, 500, "VDD", "VDD", "VDD"))

    # Shifts line up the devices that share a riser: MN3 over MN1, MPD under the decap's top plate,
    # the switches over MPD and the discharge pair over the switches' VDEC stripe.
    rows = [
        ("chain", Row("n", [("MNB4", Strip(150, 10000, ["n3", "n4", "n5", "VSS"], ["VDD"] * 3))],
                      below=["VSS", "n3"], above=["VDD"])),
        ("ready", Row("n", [("MNB1", Strip(150, 10000, ["n3", "n2", "n1", "rdy"], ["VDD"] * 3)),
                            ("MR1N", Strip(300, 130, ["VSS", "r1"], ["rdy"])),
                            ("MR2N", Strip(600, 130, ["VSS", "BRDY"], ["r1"]))],
                      below=["VSS", "n3", "rdy", "r1 BRDY"], above=["VDD", "rdy r1"])),
        ("pullup", Row("p", [("MPU", Strip(150, 10000, ["su", "u1", "u2", "VDD"], ["VSS"] * 3)),
                             ("MPX", Strip(1000, 1000, ["px", "VDD", "rdy"], ["px", "px"])),
                             ("MR1P", Strip(600, 130, ["VDD", "r1"], ["rdy"])),
                             ("MR2P", Strip(1200, 130, ["VDD", "BRDY"], ["r1"]))],
                       below=["VDD", "su", "rdy", "r1", "BRDY"], above=["VSS px", "rdy", "r1"])),
        ("mirror_n", Row("n", [("MNI", Strip(150, 1000, ["pg", "VSS"], ["su"])), n_dummy]
                         + [(name, unit(2000, 2000, drain, "ng", source)) for name, source, drain in mirror_n]
                         + [n_dummy],
                         below=["VSS", "rs", "b2", "b5", "ng su px pg"], above=["ng", "VSS", "su"])),
        ("cascode_n", Row("n", [("MN4", Strip(2000, 500, ["b2", "pc"] * 3 + ["b2"], ["nc"] * 6)),
                                ("MN3", Strip(2000, 500, ["ng", "nc", "ng"], ["nc", "nc"])),
                                ("MN6", Strip(2000, 500, ["b5", "vgo", "b5", "vgo", "b5"], ["nc"] * 4))],
                          below=["ng b2 b5", "pc vgo"], above=["nc"], shift=19460)),
        ("passive", Row("r", [("RS RP", Resistors([("VSS", "VSS", 26000)] + [(a, b, 26000) for a, b in rs]
                                                  + [(a, b, 20000) for a, b in rp] + [("VSS", "VSS", 20000)])),
                              ("XCG", Capacitor(25800, "vgo", "VDD"))],
                        below=["VSS", "rs pc", "pg"], above=["VSS", "VDD"])),
        ("mirror_p", Row("p", [p_dummy] + [(name, unit(1000, 2000, drain, "pg", "VDD")) for name, drain in mirror_p]
                         + [p_dummy],
                         below=["VDD", "a1", "a2", "a5"], above=["pg", "VDD"], shift=6000)),
        ("cascode_p", Row("p", [(name, Strip(2000, 500, [drain, source] * 8 + [drain], ["pc"] * 16))
                                for name, drain, source in (("MP4", "pg", "a2"), ("MP3", "nc", "a1"), ("MP6", "IB", "a5"))],
                          below=["a1 a2 a5", "nc pg IB"], above=["pc"])),
        ("source", Row("p", [source_dummy] + output + [source_dummy],
                       below=["VDD", "db", "d"], above=["vgo", "VDD"], shift=14790)),
        ("switch", Row("p", [("MSWB", Strip(2500, 130, ["db", "d", "db"], ["boostg"] * 2)),
                             ("MSW", Strip(2500, 250, ["d", "m", "VDEC", "m", "d", "m", "VDEC", "m", "d"], ["swg"] * 8)),
                             ("MEP1", Strip(300, 1000, ["VDD", "empty"], ["vgo"])),
                             ("MBP", Strip(600, 130, ["VDD", "boostg"], ["empty"])),
                             ("MGP1", Strip(1500, 130, ["swg", "VDD", "swg"], ["CHG", "CHG"])),
                             ("MGP2", Strip(600, 130, ["swg", "VDD", "swg"], ["BRDY", "rstb"])),
                             ("MIP", Strip(600, 130, ["rstb", "VDD"], ["RST"]))],
                       below=["VDD", "d empty", "m boostg", "VDEC rstb", "db swg"],
                       above=["swg", "boostg", "vgo CHG RST", "empty BRDY", "rstb"], shift=25650)),
        ("logic", Row("n", [("MND", Strip(500, 1000, ["VDEC", "k", "VSS"], ["RST", "RST"])),
                            ("MEN1", Strip(150, 2000, ["VSS", "empty"], ["VDEC"])),
                            ("MBN", Strip(300, 130, ["VSS", "boostg"], ["empty"])),
                            ("MGN", Strip(1000, 130, ["swg", "g1", "g2", "VSS"], ["CHG", "BRDY", "rstb"])),
                            ("MIN", Strip(300, 130, ["rstb", "VSS"], ["RST"]))],
                      below=["VSS", "VDEC boostg rstb", "empty swg"], above=["RST", "VDEC empty CHG", "BRDY", "rstb"],
                      shift=29070)),
    ]
    floor.place(rows)

    # start-up and ready chain
    floor.riser("n3", floor.stripe("MNB4", 0), ("chain", "below"), ("ready", "below"))
    floor.riser("su", floor.gate("MNI", 0) + 250, ("pullup", "below"), ("mirror_n", "below"), ("mirror_n", "above"))
    floor.riser("px", floor.stripe("MNR", 1), ("mirror_n", "below"), ("pullup", "above"))
    floor.riser("rdy", floor.stripe("MNB1", 3) + 350, ("ready", "below"), ("ready", "above"), ("pullup", "below"),
                ("pullup", "above"))
    floor.riser("r1", floor.stripe("MR1N", 1) + 580, ("ready", "below"), ("ready", "above"), ("pullup", "below"),
                ("pullup", "above"))

    # beta multiplier and mirrors
    floor.riser("pg", floor.stripe("MNI", 0), ("mirror_n", "below"), ("passive", "below"), ("mirror_p", "above"),
                ("cascode_p", "below"))
    floor.riser("rs", floor.stripe("RS RP", 1), ("mirror_n", "below"), ("passive", "below"))
    floor.riser("pc", floor.stripe("RS RP", 9), ("passive", "below"), ("cascode_n", "below"), ("cascode_p", "above"))
    floor.riser("b2", floor.stripe("MN4", 2), ("mirror_n", "below"), ("cascode_n", "below"))
    floor.riser("ng", floor.stripe("MN1", 1), ("mirror_n", "below"), ("mirror_n", "above"), ("cascode_n", "below"))
    floor.riser("b5", floor.stripe("MN6", 4), ("mirror_n", "below"), ("cascode_n", "below"))
    floor.riser("nc", floor.stripe("MN3", 1), ("cascode_n", "above"), ("cascode_p", "below"))
    floor.riser("a1", floor.stripe("MP3", 3), ("mirror_p", "below"), ("cascode_p", "below"))
    floor.riser("a2", floor.stripe("MP2", 1), ("mirror_p", "below"), ("cascode_p", "below"))
    floor.riser("a5", floor.stripe("MP6", 1), ("mirror_p", "below"), ("cascode_p", "below"))

    # output source, boost and switches
    vgo = floor.stripe("MPD", 1)
    assert vgo == floor.stripe("XCG", 0)
    floor.riser("vgo", vgo, ("cascode_n", "below"), ("source", "above"), ("switch", "above"))
    floor.riser("db", floor.stripe("MSWB", 0), ("source", "below"), ("switch", "below"))
    floor.riser("d", floor.stripe("MSW", 0), ("source", "below"), ("switch", "below"))
    floor.riser("empty", floor.stripe("MEP1", 1), ("switch", "below"), ("switch", "above"), ("logic", "below"),
                ("logic", "above"))
    floor.riser("boostg", floor.stripe("MBP", 1), ("switch", "below"), ("switch", "above"), ("logic", "below"))

    # switch gate
    floor.riser("swg", floor.stripe("MGP1", 0), ("switch", "below"), ("switch", "above"), ("logic", "below"))
    floor.riser("rstb", floor.stripe("MIP", 0), ("switch", "below"), ("switch", "above"), ("logic", "below"),
                ("logic", "above"))

    # ports
    top = floor.port_y
    ports = {"VDEC": floor.stripe("MSW", 2), "CHG": floor.gate("MGP1", 1), "IB": floor.stripe("MP6", 16),
             "BRDY": floor.gate("MGP2", 0), "RST": floor.stripe("MIP", 1) + 400}
    floor.riser("VDEC", ports["VDEC"], ("switch", "below"), ("logic", "below"), ("logic", "above"), up_to=top)
    floor.riser("CHG", ports["CHG"], ("switch", "above"), ("logic", "above"), up_to=top)
    floor.riser("IB", ports["IB"], ("cascode_p", "below"), up_to=top)
    floor.riser("BRDY", ports["BRDY"], ("ready", "below"), ("pullup", "below"), ("switch", "above"), ("logic", "above"),
                up_to=top)
    floor.riser("RST", ports["RST"], ("switch", "above"), ("logic", "above"), up_to=top)
    floor.finish(ports)

    shorts = floor.shorts()
    assert not shorts, shorts[:5]
    return floor
