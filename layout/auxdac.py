import re

import gdstk

from draw import ACTIV, CONT, METAL, MIM, NWELL, PSD, SCHEMATICS, TOPMETAL1, TOPVIA1, VIA, VMIM
from precharge import Strip
from xdet import Sheet

VALUES = 13
UNIT = (1140, 1150)  # Cu, w along the row and l across it
TM1_SPACE = 1640  # TopMetal1 width and space (TM1.a, TM1.b)
TM1_HALF = TM1_SPACE // 2
ENCLOSE = 600  # Metal5 around a MIM (MIM.c)
PLATE_GAP = 300  # between Metal5 plates of different nets

# COLUMNS
# Distances in nm from the axis, the same for both halves.
SPINE = TM1_HALF
TOP_CAP = 2400
MIDDLE_TM1 = TOP_CAP + UNIT[0] + TM1_SPACE
MIDDLE_VIA = MIDDLE_TM1 + 630  # TopVia1 centre, 0.42 um inside the middle node's TopMetal1
MIDDLE_STACK = 5000  # metal 2 to metal 5 on the middle node, over its reset switch
RESET = 4400
RESET_TAP = 5670
RESET_SUPPLY, RESET_GATE = 3800, 6100  # metal 3 lines under the middle node's plate
SHUNT_GROUND = 6720  # metal 3 line that grounds the shunt plates
SHUNT = MIDDLE_VIA + 210 + 100 + PLATE_GAP + ENCLOSE
PLATE_STACK = 18500
SHIELD = 1500  # half width of the metal 4 shield under the spine
DRIVER = 19000

# metal 2 gate rails above each device line; their via pads keep 0.25 um from the gate straps (M1.b)
GATE_RAIL = {"reset": 1250, "driver": 1700, "inverter": 2200}


def value_sides():
    """Shunt side of each value in nm, from the cell's schematic."""
    text = (SCHEMATICS / "quesar_auxdac.spice").read_text()
    sides = {}
    for j, w, l in re.findall(r"^XCA(\d+)S MA\d+ VSS cap_cmim w=([0-9.]+)u l=([0-9.]+)u", text, re.MULTILINE):
        assert w == l
        sides[int(j)] = round(float(w) * 1000)
    return [sides[j] for j in range(VALUES)]


class Half:
    """One half of the array in (u, y), u counted away from the axis; side -1 draws it mirrored to the left."""

    def __init__(self, sheet, side, dy=0):
        self.sheet, self.side, self.dy = sheet, side, dy

    def shifted(self, dy):
        return Half(self.sheet, self.side, self.dy + dy)

    def add(self, layer, u0, y0, u1, y1, net=None):
        self.sheet.add(layer, self.side * u0, y0 + self.dy, self.side * u1, y1 + self.dy, net)

    def via1(self, where, net, u, y):
        self.add(METAL[1], u - 125, y - 145, u + 125, y + 145, net)
        self.add(VIA[1], u - 95, y - 95, u + 95, y + 95, net)

    def via(self, u, y, low, high, net, bare=False):
        self.sheet.via(self.side * u, y + self.dy, low, high, net, bare)

    def cut(self, level, u, y, net):
        self.add(VIA[level], u - 95, y - 95, u + 95, y + 95, net)

    def rail(self, level, y, u0, u1, net):
        self.add(METAL[level], min(u0, u1) - 150, y - 100, max(u0, u1) + 150, y + 100, net)

    def line(self, level, u, y0, y1, net):
        self.add(METAL[level], u - 100, min(y0, y1) - 150, u + 100, max(y0, y1) + 150, net)


# DEVICES

def capacitor(half, u0, yc, width, height):
    """MIM and its Vmim array, centred on yc; plates are drawn by the group."""
    y0 = yc - height // 2 // 5 * 5
    half.add(MIM, u0, y0, u0 + width, y0 + height)
    spots = []
    for size in (width, height):
        count = (size - 720 + 840) // 1260
        start = (size - (count * 1260 - 840)) // 2 // 5 * 5
        spots.append([start + n * 1260 for n in range(count)])
    for du in spots[0]:
        for dy in spots[1]:
            half.add(VMIM, u0 + du, y0 + dy, u0 + du + 420, y0 + dy + 420)


def tap(half, u, y, kind, net, rail):
    """A 0.4 um tap on the device line, its metal 1 down to the rail at y = rail."""
    half.add(ACTIV, u, y, u + 400, y + 400)
    half.add(CONT, u + 120, y + 120, u + 280, y + 280)
    half.add(METAL[1], u + 120, rail, u + 280, y + 330, net)
    half.via1("below", net, u + 200, rail)
    if kind == "p":
        half.add(PSD, u - 180, y - 180, u + 580, y + 580)


def pmos_psd(half, u0, strip):
    half.add(PSD, u0 - 180, -300, u0 + strip.width() + 180, max(strip.w, 300) + 300)


def well(half, u0, u1, top):
    """NWell over a PMOS from u0 and its N+ tap ending at u1."""
    half.add(NWELL, u0 - 310, -310, u1 + 240, top + 310)


# VALUE GROUP
# The top cap sits next to the axis, the middle node's TopVia1 beyond it, then the shunt and the
# series pair close behind it, so that the middle node's TopMetal1 is as short as the shunt allows.
# The series plate runs on from there to its driver. The middle node's reset switch lies under its
# own plate.

def series(side):
    """Left edges of the two series caps of a value with the given shunt side."""
    first = SHUNT + side + ENCLOSE + PLATE_GAP + ENCLOSE
    return first, first + UNIT[0] + ENCLOSE


def group(half, yc, side, middle, plate):
    """Caps, plates and TopMetal1 of one value half, centred on yc."""
    unit_half = UNIT[1] // 2 // 5 * 5 + ENCLOSE
    pair = series(side)
    capacitor(half, TOP_CAP, yc, *UNIT)
    capacitor(half, SHUNT, yc, side, side)
    for u in pair:
        capacitor(half, u, yc, *UNIT)

    # middle node: the top cap's plate, a strip to the TopVia1, the TopMetal1 over the other three
    half.add(METAL[5], TOP_CAP - ENCLOSE, yc - unit_half, TOP_CAP + UNIT[0] + ENCLOSE, yc + unit_half, middle)
    half.add(METAL[5], TOP_CAP + UNIT[0] + ENCLOSE, yc - 1000, MIDDLE_VIA + 310, yc + 310, middle)
    half.add(TOPVIA1, MIDDLE_VIA - 210, yc - 210, MIDDLE_VIA + 210, yc + 210)
    reach = max(side // 2 // 5 * 5 + 5, TM1_HALF)
    half.add(TOPMETAL1, MIDDLE_TM1, yc - TM1_HALF, pair[1] + UNIT[0], yc + TM1_HALF)
    half.add(TOPMETAL1, SHUNT, yc - reach, SHUNT + max(side, TM1_SPACE), yc + reach)

    # shunt plate down to its ground line, series plate out to the driver
    shunt_half = side // 2 // 5 * 5 + 5 + ENCLOSE
    half.add(METAL[5], SHUNT - ENCLOSE, yc - shunt_half, SHUNT + side + ENCLOSE, yc + shunt_half, "VSS")
    half.via(SHUNT_GROUND, yc, 3, 5, "VSS")
    half.add(METAL[5], pair[0] - ENCLOSE, yc - unit_half, PLATE_STACK + 150, yc + unit_half, plate)

    # top plate to the spine
    half.add(TOPMETAL1, 0, yc - TM1_HALF, TOP_CAP + UNIT[0], yc + TM1_HALF)


def dummies(half, yc):
    """A row of unit caps at the array's edge, both plates on VSS."""
    pair = series(UNIT[0])
    for u in (TOP_CAP, SHUNT) + pair:
        capacitor(half, u, yc, *UNIT)
    unit_half = UNIT[1] // 2 // 5 * 5 + ENCLOSE
    half.add(METAL[5], 0, yc - unit_half, pair[1] + UNIT[0] + ENCLOSE, yc + unit_half, "VSS")
    half.add(TOPMETAL1, SPINE + TM1_SPACE, yc - TM1_HALF, pair[1] + UNIT[0], yc + TM1_HALF)
    half.add(TOPVIA1, MIDDLE_VIA - 210, yc - 210, MIDDLE_VIA + 210, yc + 210)
    half.via(SHUNT_GROUND, yc, 3, 5, "VSS")
    half.cut(4, SHIELD // 2, yc, "VSS")


def reset(half, kind, middle, gate, supply):
    """The middle node's reset switch at y = 0 of its frame: drain to the stack, source and tap to
    the supply line, gate to the control line."""
    rails = {"below": {middle: -500, supply: -1200}, "above": {gate: GATE_RAIL["reset"]}}
    strip = Strip(300 if kind == "p" else 150, 130, [middle, supply], [gate])
    strip.draw(half, RESET, rails)
    tap(half, RESET_TAP, 0, "n" if kind == "p" else "p", supply, -1200)
    if kind == "p":
        pmos_psd(half, RESET, strip)
        well(half, RESET, RESET_TAP + 400, 400)
    half.rail(2, -500, RESET + 150, MIDDLE_STACK, middle)
    half.via(MIDDLE_STACK, -500, 2, 5, middle)
    half.rail(2, -1200, RESET_SUPPLY, RESET_TAP + 200, supply)
    half.cut(2, RESET_SUPPLY, -1200, supply)
    half.rail(2, GATE_RAIL["reset"], RESET + 435, RESET_GATE, gate)
    half.cut(2, RESET_GATE, GATE_RAIL["reset"], gate)


def driver(half, kind, control, plate, edge):
    """Plate driver at y = 0 of its frame, from the plate's stack outwards. The output stage is
    the same in both halves; the B driver adds its input inverter beyond it."""
    gate = control if kind == "a" else "inb_" + plate
    below = {plate: -600, "VSS": -1100, "VDEC": -1100}
    stack = Strip(300, 130, [plate, "mid_" + plate, "VSS"], [gate, gate])
    stack.draw(half, DRIVER, {"below": below, "above": {gate: GATE_RAIL["driver"]}})
    tap(half, 20840, 0, "p", "VSS", -1100)
    pull_up = Strip(750, 130, [plate, "VDEC"], [gate])
    pull_up.draw(half, 22210, {"below": below, "above": {gate: GATE_RAIL["driver"]}})
    pmos_psd(half, 22210, pull_up)
    tap(half, 23480, 0, "n", "VDEC", -1100)
    well(half, 22210, 23880, 750)
    half.via(PLATE_STACK, -600, 2, 5, plate)
    half.rail(2, -600, PLATE_STACK, 22360, plate)
    half.rail(2, -1100, 20290, 21040, "VSS")
    half.rail(2, -1100, 22930, 23680, "VDEC")
    half.cut(2, 21040, -1100, "VSS")
    half.cut(2, 23680, -1100, "VDEC")
    if kind == "a":
        half.rail(2, GATE_RAIL["driver"], 20005, edge, control)
        return

    # input inverter of the B driver, its output up to the output stage's gates on metal 3
    inverted = {"below": {gate: -600, "VSS": -1100, "VDD": -1100}, "above": {control: GATE_RAIL["inverter"]}}
    low = Strip(300, 130, [gate, "VSS"], [control])
    low.draw(half, 24900, inverted)
    tap(half, 26170, 0, "p", "VSS", -1100)
    high = Strip(450, 130, [gate, "VDD"], [control])
    high.draw(half, 27510, inverted)
    pmos_psd(half, 27510, high)
    tap(half, 28780, 0, "n", "VDD", -1100)
    well(half, 27510, 29180, 450)
    half.rail(2, GATE_RAIL["driver"], 20005, 25050, gate)
    half.rail(2, -600, 25050, 27660, gate)
    half.line(3, 25050, -600, GATE_RAIL["driver"], gate)
    half.cut(2, 25050, -600, gate)
    half.cut(2, 25050, GATE_RAIL["driver"], gate)
    half.rail(2, -1100, 25620, 26370, "VSS")
    half.rail(2, -1100, 28230, 28980, "VDD")
    half.cut(2, 26370, -1100, "VSS")
    half.cut(2, 28980, -1100, "VDD")
    half.rail(2, GATE_RAIL["inverter"], 25335, edge, control)


# FLOORPLAN

def rows(sides):
    """Centre of every row, bottom dummy first and top dummy last, and the extent of each."""
    extents = [(TM1_HALF, UNIT[1] // 2 + ENCLOSE)] + [(max(s // 2 + 5, TM1_HALF), s // 2 + 5 + ENCLOSE) for s in sides]
    extents.append(extents[0])
    centres, y = [0], 0
    for below, above in zip(extents, extents[1:]):
        pitch = max(below[0] + above[0] + TM1_SPACE, below[1] + above[1] + PLATE_GAP, 4200)
        y += pitch // 10 * 10 + 10
        centres.append(y)
    return centres, extents


def auxdac():
    sheet = Sheet()
    sides = value_sides()
    centres, extents = rows(sides)
    halves = {"A": Half(sheet, -1), "B": Half(sheet, 1)}
    edges = {"A": 24500, "B": 30000}
    bottom = centres[0] - extents[0][1]
    top = centres[-1] + extents[-1][1]

    # VALUES
    # Each value's devices stand on one line 0.15 um under its row's centre.
    for j, (yc, side) in enumerate(zip(centres[1:-1], sides)):
        for name, half in halves.items():
            middle, plate = f"M{name}{j}", f"P{name}{j}"
            group(half, yc, side, middle, plate)
            if name == "A":
                reset(half.shifted(yc - 150), "p", middle, "TRKB", "VDEC")
            else:
                reset(half.shifted(yc - 150), "n", middle, "TRK", "VSS")
            driver(half.shifted(yc - 150), name.lower(), f"AUX{name}{j}", plate, edges[name])
    for half in halves.values():
        dummies(half, centres[0])
        dummies(half, centres[-1])

    # SHIELD
    # Metal 4 on VSS under the spine and the top plates' TopMetal1, joined to the dummy rows.
    sheet.add(METAL[4], -SHIELD, bottom, SHIELD, top, "VSS")

    # SPINE AND TOP PORT
    port_y = bottom - PLATE_GAP - TM1_HALF
    sheet.add(TOPMETAL1, -SPINE, port_y - TM1_HALF, SPINE, centres[-1] + TM1_HALF)
    sheet.add(TOPVIA1, -210, port_y - 210, 210, port_y + 210)
    sheet.add(METAL[5], -TM1_HALF, port_y - TM1_HALF, TM1_HALF, port_y + TM1_HALF, "TOP")
    ports = {"TOP": (METAL[5], 0, port_y)}

    # SUPPLY AND CONTROL LINES
    # Metal 3 lines up each column, joined below the array by metal 2 straps.
    strap = {"VDEC": port_y - 1000, "VSS": port_y - 1600}
    lines = [("A", RESET_SUPPLY, "VDEC"), ("A", 23680, "VDEC"), ("B", 23680, "VDEC"), ("B", RESET_SUPPLY, "VSS"),
             ("A", SHUNT_GROUND, "VSS"), ("B", SHUNT_GROUND, "VSS"), ("A", 21040, "VSS"), ("B", 21040, "VSS"),
             ("B", 26370, "VSS"), ("A", RESET_GATE, "TRKB"), ("B", RESET_GATE, "TRK"), ("B", 28980, "VDD")]
    highest = centres[-2] - 150 + GATE_RAIL["reset"]
    for name, u, net in lines:
        end = strap.get(net, port_y)
        halves[name].line(3, u, end, top if net == "VSS" else highest, net)
        if net in strap:
            halves[name].cut(2, u, end, net)
        else:
            ports[net] = (METAL[3], halves[name].side * u, end)
    for net, y in strap.items():
        sheet.add(METAL[2], -23830, y - 100, 23830 if net == "VDEC" else 26520, y + 100, net)
        ports[net] = (METAL[2], 0, y)
    for j, yc in enumerate(centres[1:-1]):
        ports[f"AUXA{j}"] = (METAL[2], -edges["A"], yc - 150 + GATE_RAIL["driver"])
        ports[f"AUXB{j}"] = (METAL[2], edges["B"], yc - 150 + GATE_RAIL["inverter"])
    return sheet, ports


def draw():
    sheet, ports = auxdac()
    cell, left, bottom = sheet.cell("quesar_auxdac")
    for net, (layer, x, y) in ports.items():
        cell.add(gdstk.Label(net, ((x - left) / 1000, (y - bottom) / 1000), layer=layer[0], texttype=25))
    return cell


# LVS NETLISTS
# The B driver's input load is an ideal capacitor, which LVS refuses; its copy leaves it out.
