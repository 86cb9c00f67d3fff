import gdstk

from draw import METAL
from xdet import Fingers, Row, Sheet, column, cut, mim, reach, riser, track

CAP = 7500  # XCX1 and XCX2
ISLAND = 1650  # top-plate islands of the capacitors, on the x1 and x2 columns
CHANNEL = 600  # metal 3 track pitch between the latch rows
TWIST = 600  # half width of the crossovers on the axis
MIRROR = {"x1": "x2", "y1": "y2", "s1": "s2", "OUTN": "OUTP", "INP": "INN", "pa": "pb"}
MIRROR.update({value: key for key, value in MIRROR.items()})


class Comparator:
    name = "quesar_comp"

    def __init__(self, cell, width, height):
        self.cell, self.width, self.height = cell, width, height


def twin(net):
    return MIRROR.get(net, net)


def mos(w, l, stripes, gates, down=None, up=None):
    return Fingers(w, l, stripes, gates, down or {}, up or {})


def halves(device, x0):
    """A side-1 device at x0 and its mirror image about x = 0, with every net swapped for its twin."""
    other = mos(device.w, device.l, [twin(net) for net in reversed(device.stripes)],
                [twin(net) for net in reversed(device.gates)],
                {twin(net): level for net, level in device.down.items()},
                {twin(net): level for net, level in device.up.items()})
    return [(device, x0), (other, -x0 - device.width())]


def bridge(sheet, x, lower, upper):
    """Metal 1 across the gap between two VSS rings."""
    sheet.add(METAL[1], x - 150, lower.top - 300, x + 150, upper.bottom + 300, "VSS")


def cross(sheet, sign, net, own, other, far):
    """A twin net on its own side's track (own) out to the axis, then on the other track out to the
    other side's gates at far. The two twins swap tracks at the axis, so each sees the same
    neighbours over the same length. Side 1 crosses on metal 4 and side 2 on metal 2."""
    near = sign * TWIST
    track(sheet, 3, other, -near, far, net)
    level = 4 if sign < 0 else 2
    for x, y in ((near, own), (-near, other)):
        cut(sheet, min(level, 3), x, y, net)
    column(sheet, level, near, own, other, net)
    track(sheet, level, other, near, -near, net)


def comparator():
    sheet = Sheet()

    # TAIL
    tail = Row("n", [(mos(500, 500, ["VSS", "tail", "VSS"], ["CLKC", "CLKC"], {"VSS": "rail", "tail": 0}, {"CLKC": 0}),
                      -1090)], flip=True)
    tail.draw(sheet, 0)

    # INPUT PAIR
    # XM1 (A) and XM2 (B) in fingers of 4 um, ABBA about x = 0, each pair of fingers around a shared
    # drain, with a dummy tied to tail at each end.
    stripes, gates = ["tail", "tail"], ["tail"]
    for side in "ABBA":
        stripes += [{"A": "x1", "B": "x2"}[side], "tail"]
        gates += [{"A": "INP", "B": "INN"}[side]] * 2
    pair = Row("n", [(mos(4000, 500, stripes + ["tail"], gates + ["tail"], {"x1": 0, "tail": 1, "x2": 2},
                          {"INP": 0, "INN": 1}), -4850)], flip=True)
    pair.draw(sheet, tail.top + 1600)

    # LATCH, RESETS AND OUTPUT STAGE
    # Side 1 (x1, y1, s1, OUTN) on the left, side 2 its mirror image on the right. Gates face the
    # channel between the two rows. Gates of one net in both rows stand at the same x.
    lower = halves(mos(1000, 130, ["y1", "x1"], ["y2"], {"y1": 0, "x1": 0}, {"y2": 0}), -2370)
    lower += halves(mos(500, 130, ["VSS", "OUTN", "VSS", "s1"], ["OUTP", "s1", "y1"],
                        {"VSS": "rail", "OUTN": 0, "s1": 1}, {"OUTP": 0, "s1": 0, "y1": 0}), -6050)
    upper = halves(mos(1000, 130, ["y1", "VDD"], ["y2"], {"y1": 0, "VDD": "rail"}, {"y2": 0}), -2370)
    upper += halves(mos(600, 130, ["x1", "VDD", "y1"], ["CLKC", "CLKC"], {"x1": 2, "VDD": "rail", "y1": 0}, {"CLKC": 0}),
                    -4210)
    upper += halves(mos(1500, 130, ["OUTN", "pa", "VDD"], ["OUTP", "s1"], {"OUTN": 0, "VDD": "rail"},
                        {"OUTP": 0, "s1": 0}), -6050)
    upper += halves(mos(500, 130, ["VDD", "s1"], ["y1"], {"VDD": "rail", "s1": 1}, {"y1": 0}), -7320)
    latch = Row("n", lower)
    latch.draw(sheet, pair.top + 1600)
    channel = latch.top + 700
    # each twin pair takes two tracks, each net on the lower one on its own side of the axis
    plan = {"y": 0, "y other": 1, "s": 2, "CLKC": 3, "OUT": 4, "OUT other": 5}
    tracks = {lane: channel + CHANNEL * slot for lane, slot in plan.items()}
    loads = Row("p", upper, flip=True)
    loads.draw(sheet, max(tracks.values()) + 700)

    # VSS RINGS
    for x in (-1500, 1500):
        bridge(sheet, x, tail, pair)
    for x in (-5500, 5500):
        bridge(sheet, x, pair, latch)

    # TAIL NODE
    riser(sheet, 0, tail.level(0), pair.level(1), "tail")
    for x in (-4700, 4700):  # dummy gates to the outer tail stripes
        sheet.add(METAL[1], x - 80, pair.frame(3000), x + 80, pair.frame(pair.head), "tail")
        sheet.add(METAL[1], x, pair.frame(pair.head) - 170, x * 4230 // 4700, pair.frame(pair.head) + 170, "tail")

    # CLOCK
    # CLKC runs on metal 5 along the axis from the bottom edge, past the tail's gates, to its track
    # between the latch rows, so that it couples alike to both halves.
    sheet.via(0, tail.gates(0), 2, 5, "CLKC")
    sheet.add(METAL[5], -100, tail.bottom - 1000, 100, tracks["CLKC"] + 250, "CLKC")
    sheet.via(0, tracks["CLKC"], 3, 5, "CLKC")
    track(sheet, 3, tracks["CLKC"], -3490, 3490, "CLKC")

    ports = {"CLKC": (METAL[5], 0, tail.bottom - 900), "VSS": (METAL[1], 0, tail.bottom + 150),
             "VDD": (METAL[1], 0, loads.top - 150)}
    top = loads.top + 1500
    cap_middle = top + 600 + CAP // 2

    for sign in (-1, 1):
        def net(name):
            return name if sign < 0 else twin(name)

        # INPUTS
        # Both gate bars are drawn the same length, and each input leaves by a metal 3 column to
        # the bottom edge at the mirror position of the other.
        x = sign * 2820
        level = 0 if sign < 0 else 1
        reach(sheet, pair, net("INP"), x, pair.gates(level))
        reach(sheet, pair, net("INP"), -x, pair.gates(level))
        cut(sheet, 2, x, pair.gates(level), net("INP"))
        column(sheet, 3, x, pair.gates(level), tail.bottom - 1000, net("INP"))
        ports[net("INP")] = (METAL[3], x, tail.bottom - 900)

        # INTEGRATION NODES
        # x1 and x2 bars run the full width of the pair, then a metal 4 column at +-1.65 um to the
        # latch, the reset and the capacitor's top plate.
        x = sign * ISLAND
        bar = pair.level(0 if sign < 0 else 2)
        reach(sheet, pair, net("x1"), x, bar)
        reach(sheet, pair, net("x1"), -sign * 2820, bar)
        sheet.via(x, bar, 2, 4, net("x1"), bare=True)
        sheet.via(x, latch.level(0), 2, 4, net("x1"), bare=True)
        reach(sheet, loads, net("x1"), x, loads.level(2))
        sheet.via(x, loads.level(2), 2, 4, net("x1"), bare=True)
        column(sheet, 4, x, bar, cap_middle, net("x1"))
        sheet.via(x, cap_middle, 4, 5, net("x1"))
        left = -ISLAND - 1750 - CAP if sign < 0 else ISLAND + 1750
        mim(sheet, left, top + 600, CAP, net("x1"), "VSS", (x, cap_middle), (sign * 6900, latch.frame(500)))
        sheet.via(sign * 6900, latch.frame(500), 1, 5, "VSS", bare=True)

        # REGENERATION NODES
        # y1 joins its three drains on a metal 4 column and reaches the other side's gates through
        # the crossover.
        x = sign * 2220
        track(sheet, 2, loads.level(0), sign * 2920, x, net("y1"))
        sheet.via(x, latch.level(0), 2, 4, net("y1"), bare=True)
        sheet.via(x, loads.level(0), 2, 4, net("y1"), bare=True)
        column(sheet, 4, x, latch.level(0), loads.level(0), net("y1"))
        own, other = tracks["y"], tracks["y other"]
        cut(sheet, 3, x, own, net("y1"))
        track(sheet, 3, own, sign * 6885, sign * TWIST, net("y1"))
        cross(sheet, sign, net("y1"), own, other, -sign * 1935)
        for gate_x, low, high, at in ((-sign * 1935, latch.gates(0), loads.gates(0), other),
                                      (sign * 4475, latch.gates(0), own, own),
                                      (sign * 6885, own, loads.gates(0), own)):
            column(sheet, 2, gate_x, low, high, net("y1"))
            cut(sheet, 2, gate_x, at, net("y1"))

        # RESET CLOCK
        column(sheet, 2, sign * 3490, tracks["CLKC"], loads.gates(0), "CLKC")
        cut(sheet, 2, sign * 3490, tracks["CLKC"], "CLKC")

        # INVERTER OUTPUT
        x = sign * 4190
        reach(sheet, loads, net("s1"), x, loads.level(1))
        sheet.via(x, latch.level(1), 2, 4, net("s1"), bare=True)
        sheet.via(x, loads.level(1), 2, 4, net("s1"), bare=True)
        column(sheet, 4, x, latch.level(1), loads.level(1), net("s1"))
        cut(sheet, 3, x, tracks["s"], net("s1"))
        track(sheet, 3, tracks["s"], x, sign * 5045, net("s1"))
        column(sheet, 2, sign * 5045, latch.gates(0), loads.gates(0), net("s1"))
        cut(sheet, 2, sign * 5045, tracks["s"], net("s1"))

        # OUTPUT LATCH
        # OUTN leaves on a metal 4 column to the top edge and crosses to the other side's gates.
        x = sign * 5900
        reach(sheet, latch, net("OUTN"), x, latch.level(0))
        sheet.via(x, latch.level(0), 2, 4, net("OUTN"), bare=True)
        sheet.via(x, loads.level(0), 2, 4, net("OUTN"), bare=True)
        column(sheet, 4, x, latch.level(0), top + 1350 + CAP + 1000, net("OUTN"))
        own, other = tracks["OUT"], tracks["OUT other"]
        cut(sheet, 3, x, own, net("OUTN"))
        track(sheet, 3, own, x, sign * TWIST, net("OUTN"))
        cross(sheet, sign, net("OUTN"), own, other, -sign * 5615)
        column(sheet, 2, -sign * 5615, latch.gates(0), loads.gates(0), net("OUTN"))
        cut(sheet, 2, -sign * 5615, other, net("OUTN"))
        ports[net("OUTN")] = (METAL[4], x, top + 1350 + CAP + 900)
    return sheet, ports


def comp():
    sheet, ports = comparator()
    cell, left, bottom = sheet.cell("quesar_comp")
    width = max(shape[3] for shape in sheet.shapes) + 1000 - left
    height = max(shape[4] for shape in sheet.shapes) + 1000 - bottom
    for net, (layer, x, y) in ports.items():
        cell.add(gdstk.Label(net, ((x - left) / 1000, (y - bottom) / 1000), layer=layer[0], texttype=25))
    return Comparator(cell, width, height)
