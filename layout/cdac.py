import gdstk

from draw import METAL, MIM, TOPMETAL1, TOPVIA1, VIA, VMIM
from xdet import ROW_GAP, Row, Sheet, column, cut, mos, reach, track

PITCH_X, PITCH_Y = 2550, 2560  # unit sites, Metal5 plates 0.21 um apart
HALF_W, HALF_L = 570, 575  # MIM of 1.14 um x 1.15 um
PLATE_X, PLATE_Y = 1170, 1175  # Metal5 bottom plate, 0.6 um round the MIM
DUMMY = 3740  # dummy ring centre from the outer active centres, for 1.64 um of TopMetal1 to the top plate
COLUMNS, ROWS = 17, 16
SLOTS = [-1020, -610, -200, 210, 620, 1030]  # Metal2 tracks in a column, from its centre
SPREAD = {1: (2,), 2: (1, 4), 3: (1, 2, 4), 4: (0, 1, 4, 5), 5: (0, 1, 2, 4, 5), 6: (0, 1, 2, 3, 4, 5)}  # by nets
BUS_PITCH = 410
SLOT_A, SLOT_B = 2400, 3800  # driver pitches

# A plates rest at VDEC and B plates at VSS, so the two kinds meet in one place only on the bus
ORDER = ["PA7", "PA6", "PA5", "PA4", "PA3", "PA2", "PA1", "PA0", "PM1", "PB0", "PB1", "PB2", "PB3", "PB4", "PB5",
         "PB6", "PB7", "MM0"]


# COMMON-CENTROID MAP
# Every element is point-symmetric about the array centre, so the site (c, r) and the site
# (16 - c, 15 - r) hold the same element, except for the single units, which pair up as A0 with
# B0, A1 with B1 and PM1 with MM0. The three middle columns hold the small weights, and their
# free sites (None) lie at the top and bottom ends, where the top plate leaves the array.

def site_map():
    grid = [[None] * ROWS for _ in range(COLUMNS)]

    # bits 7, 6 and 5: whole columns, one half of the column for each half of the bit
    halves = {0: ("PA7", "PB7"), 1: ("PB6", "PA6"), 2: ("PB7", "PA7"), 3: ("PA7", "PB7"), 4: ("PA6", "PB6"),
              5: ("PB7", "PA7"), 6: ("PA5", "PB5")}
    for c, (upper, lower) in halves.items():
        for r in range(ROWS):
            net = upper if r >= ROWS // 2 else lower
            grid[c][r] = net
            grid[COLUMNS - 1 - c][ROWS - 1 - r] = net

    # bits 4 to 0 and the monotonic units
    left = [None, None, "PB4", "PB4", "PA4", "PA4", "PB3", "PA3", "PA3", "PB3", "PM1", "PA4", "PA4", "PB4", "PB4", None]
    middle = [None, None, None, None, "PB2", "PA2", "PA1", "PA0", "PB0", "PB1", "PA2", "PB2", None, None, None, None]
    twin = {"PM1": "MM0", "PA1": "PB1", "PB1": "PA1", "PA0": "PB0", "PB0": "PA0"}
    for r in range(ROWS):
        grid[7][r] = left[r]
        grid[9][ROWS - 1 - r] = twin.get(left[r], left[r])
        grid[8][r] = middle[r]
    return grid


def check_map(grid):
    counts = {}
    for c in range(COLUMNS):
        for r in range(ROWS):
            net = grid[c][r]
            counts[net] = counts.get(net, 0) + 1
            twin = grid[COLUMNS - 1 - c][ROWS - 1 - r]
            if net and net[1] in "AB" and net[2] in "765432":
                assert twin == net, (c, r, net, twin)
    want = {"PA7": 64, "PA6": 32, "PA5": 16, "PA4": 8, "PA3": 4, "PA2": 2, "PA1": 1, "PA0": 1, "PM1": 1, "MM0": 1}
    for net, count in list(want.items()):
        want[net.replace("PA", "PB")] = count
    want[None] = COLUMNS * ROWS - 258
    assert counts == want, counts


# UNIT CAPACITORS

def unit(sheet, x, y, bottom, plate=True):
    """A cap_cmim of one unit with its Vmim; the top plate's TopMetal1 is drawn by the caller."""
    sheet.add(MIM, x - HALF_W, y - HALF_L, x + HALF_W, y + HALF_L)
    sheet.add(VMIM, x - 210, y - 210, x + 210, y + 210)
    if plate:
        sheet.add(METAL[5], x - PLATE_X, y - PLATE_Y, x + PLATE_X, y + PLATE_Y, bottom)


def drop(sheet, x, y, net):
    """Metal3 up to a bottom plate. The Metal3 pad is as narrow as a track, so that a stub to the last
    slot of a column clears the next column's stub."""
    for level in (3, 4):
        sheet.add(VIA[level], x - 95, y - 95, x + 95, y + 95, net)
        half = 100 if level == 3 else 150
        sheet.add(METAL[level], x - half, y - 250, x + half, y + 250, net)


# DRIVERS

def drivers():
    """Plate drivers by bit, (name, kind, input, plate, wn, wp)."""
    found = []
    for bit, (wn, wp) in zip(range(7, -1, -1), [(1000, 2500), (500, 1250)] + [(300, 750)] * 6):
        found.append((f"A{bit}", "a", f"DA{bit}", f"PA{bit}", wn, wp))
        found.append((f"B{bit}", "b", f"DB{bit}", f"PB{bit}", wn, wp))
    found.append(("M1", "a", "DM1", "PM1", 300, 750))
    found.append(("M0", "a", "DM0", "PM0", 300, 750))
    return found


def retag(sheet, start, old, new):
    sheet.shapes[start:] = [(*shape[:5], new if shape[5] == old else shape[5]) for shape in sheet.shapes[start:]]


def driver_rows(sheet, x0, y0):
    """Three rows from the bottom: the B drivers' input PMOS (n-well on VDD), every NMOS, and the output
    PMOS with the MM0 reset switch (n-well on VDEC). Returns the rows and the x of each riser and output."""
    upper, lower, inputs = [], [], []
    risers, outputs = {}, {}

    # reset switch of the series midpoint first, then M0, M1 and the bits from the LSB, so that
    # the PM0 and MM0 lines reach the series capacitor on the left
    x = x0
    outputs["MM0"] = x + 150
    upper.append((mos(300, 130, ["MM0", "VDEC"], ["TRKB"], {"MM0": 0, "VDEC": "rail"}, {"TRKB": 0}), x))
    risers["TRKB"] = x + 720
    x += SLOT_A
    for name, kind, control, plate, wn, wp in reversed(drivers()):
        mid = f"s{name}"
        if kind == "a":
            lower.append((mos(wn, 130, [plate, mid, "VSS"], [control] * 2, {plate: 0, "VSS": "rail"}, {control: 0}), x))
            upper.append((mos(wp, 130, [plate, "VDEC"], [control], {plate: 0, "VDEC": "rail"}, {control: 0}), x))
            risers[control] = x + 720
            outputs[plate] = x + 150
            x += SLOT_A
        else:
            inverse = f"i{name}"
            inputs.append((mos(450, 130, [inverse, "VDD"], [control], {inverse: 0, "VDD": "rail"}, {control: 0}), x))
            lower.append((mos(300, 130, [inverse, "VSS"], [control], {inverse: 0, "VSS": "rail"}, {control: 0}), x))
            lower.append((mos(wn, 130, [plate, mid, "VSS"], [inverse] * 2, {plate: 0, "VSS": "rail"}, {inverse: 0}), x + 1500))
            upper.append((mos(wp, 130, [plate, "VDEC"], [inverse], {plate: 0, "VDEC": "rail"}, {inverse: 0}), x + 1500))
            risers[control] = x + 435
            risers[inverse] = x + 1100
            outputs[plate] = x + 1650
            x += SLOT_B

    rows = {}
    bottom = y0
    for name, kind, items in (("inputs", "p", inputs), ("lower", "n", lower), ("upper", "p", upper)):
        row = Row(kind, items)
        start = len(sheet.shapes)
        top = row.draw(sheet, bottom)
        if name == "upper":
            retag(sheet, start, "VDD", "VDEC")

        # The middle diffusion of a narrow stack carries too little Metal1 for M1.d, so its strip
        # runs down towards the bars.
        for device, at in items:
            for offset, net in zip(device.stripe_x(), device.stripes):
                if net.startswith("s"):
                    sheet.add(METAL[1], at + offset - 80, row.frame(-320), at + offset + 80, row.frame(device.w - 20), net)
        rows[name] = row
        bottom = top + ROW_GAP
    return rows, risers, outputs


def wire_drivers(sheet, rows, risers, outputs, bus, floor):
    """Inputs down to the bottom edge on Metal3, outputs up to their bus lines on Metal4."""
    inputs, lower, upper = rows["inputs"], rows["lower"], rows["upper"]
    for net, x in risers.items():
        ends = []
        for row in (inputs, lower, upper):
            if net in row.terminals:
                for x0, x1, y in row.terminals[net]:
                    at = reach(sheet, row, net, x, y)
                    cut(sheet, 2, x, at, net)
                    ends.append(at)
        low = floor if net.startswith(("D", "TRKB")) else min(ends)
        column(sheet, 3, x, low, max(ends), net)
    for net, x in outputs.items():
        ends = []
        for row in (lower, upper):
            if net in row.terminals:
                at = reach(sheet, row, net, x)
                sheet.via(x, at, 2, 4, net, bare=True)
                ends.append(at)
        column(sheet, 4, x, min(ends), bus[net], net)
        cut(sheet, 3, x, bus[net], net)


# THE ARRAY AND ITS WIRING

def array(sheet, grid):
    """Sites, dummy ring, shield and the Metal2 column tracks; returns the tracks' ends by net."""
    right, top = (COLUMNS - 1) * PITCH_X, (ROWS - 1) * PITCH_Y
    ends = {}

    # active units, each with its drop under the middle of its plate and a Metal3 stub to its track
    for c in range(COLUMNS):
        x = c * PITCH_X
        nets = [net for net in ORDER if net in grid[c]]
        slots = {net: x + SLOTS[k] for net, k in zip(nets, SPREAD[len(nets)])}
        for r in range(ROWS):
            net, y = grid[c][r], r * PITCH_Y
            if net is None:
                continue
            unit(sheet, x, y, net)
            drop(sheet, x, y, net)
            sheet.add(METAL[3], min(x, slots[net]) - 145, y - 100, max(x, slots[net]) + 145, y + 100, net)
            cut(sheet, 2, slots[net], y, net)
        for net, slot in slots.items():
            highest = max(r for r in range(ROWS) if grid[c][r] == net) * PITCH_Y
            ends.setdefault(net, []).append((slot, highest))

    # top plate: one TopMetal1 sheet over the active sites, out through the top ring at the middle. It
    # reaches half a gap beyond the outer plates, so that they see the same sheet as the inner ones.
    edge_x, edge_y = PLATE_X + (PITCH_X - 2 * PLATE_X) // 2, PLATE_Y + (PITCH_Y - 2 * PLATE_Y) // 2
    sheet.add(TOPMETAL1, -edge_x, -edge_y, right + edge_x, top + edge_y)
    middle = (COLUMNS // 2) * PITCH_X
    sheet.add(TOPMETAL1, middle - 1000, top, middle + 1000, top + DUMMY + 2500)

    # Dummy ring with every plate on VSS. It leaves out the middle three columns at the top, where
    # the top plate leaves, and at the bottom too, so that both ends of the array see the same.
    gap = range(COLUMNS // 2 - 1, COLUMNS // 2 + 2)
    places = [(-DUMMY, r * PITCH_Y) for r in range(ROWS)] + [(right + DUMMY, r * PITCH_Y) for r in range(ROWS)]
    places += [(c * PITCH_X, y) for c in range(COLUMNS) if c not in gap for y in (-DUMMY, top + DUMMY)]
    places += [(x, y) for x in (-DUMMY, right + DUMMY) for y in (-DUMMY, top + DUMMY)]
    for x, y in places:
        unit(sheet, x, y, "VSS", plate=False)
    outer_x, outer_y = DUMMY + PLATE_X, DUMMY + PLATE_Y
    inner_x, inner_y = DUMMY - PLATE_X, DUMMY - PLATE_Y
    left_end, right_start = (min(gap) - 1) * PITCH_X, (max(gap) + 1) * PITCH_X
    for x0, x1 in ((-outer_x, -inner_x), (right + inner_x, right + outer_x)):
        sheet.add(METAL[5], x0, -outer_y, x1, top + outer_y, "VSS")
    for y0, y1 in ((-outer_y, -inner_y), (top + inner_y, top + outer_y)):
        sheet.add(METAL[5], -outer_x, y0, left_end + PLATE_X, y1, "VSS")
        sheet.add(METAL[5], right_start - PLATE_X, y0, right + outer_x, y1, "VSS")
    for x in (-DUMMY, right + DUMMY):
        sheet.add(TOPMETAL1, x - 820, -DUMMY - 820, x + 820, top + DUMMY + 820)
    for y in (-DUMMY, top + DUMMY):
        sheet.add(TOPMETAL1, -DUMMY - 820, y - 820, left_end + 820, y + 820)
        sheet.add(TOPMETAL1, right_start - 820, y - 820, right + DUMMY + 820, y + 820)

    # dummy top plates to their Metal5 ring, and the ring to the shield, between the dummies
    ties = [(x, (r + 0.5) * PITCH_Y) for x in (-DUMMY, right + DUMMY) for r in range(ROWS - 1)]
    ties += [((c + 0.5) * PITCH_X, y) for c in range(COLUMNS - 1) if c + 1 < min(gap) or c > max(gap)
             for y in (-DUMMY, top + DUMMY)]
    for x, y in ties:
        x, y = int(x), int(y)
        sheet.add(TOPVIA1, x - 210, y - 210, x + 210, y + 210)
        cut(sheet, 4, x, y, "VSS")

    # SHIELD
    # Metal4 strips as wide as the gaps run under every gap between plates, so that the top plate sees
    # no wire through a gap. They stay out from under the plates, whose capacitance to them would be
    # drawn from the reservoir at every reset.
    x0, x1 = -outer_x, right + outer_x
    y0, y1 = -outer_y, top + outer_y
    inside_x, inside_y = PLATE_X, PLATE_Y  # the ring's solid shield up to the outer plates
    sheet.add(METAL[4], x0, y0, -inside_x, y1, "VSS")
    sheet.add(METAL[4], right + inside_x, y0, x1, y1, "VSS")
    sheet.add(METAL[4], x0, y0, x1, -inside_y, "VSS")
    sheet.add(METAL[4], x0, top + inside_y, x1, y1, "VSS")
    for c in range(COLUMNS - 1):
        x = c * PITCH_X + PITCH_X // 2
        sheet.add(METAL[4], x - 105, -inside_y, x + 105, top + inside_y, "VSS")
    for r in range(ROWS - 1):
        y = r * PITCH_Y + PITCH_Y // 2
        sheet.add(METAL[4], -inside_x, y - 105, right + inside_x, y + 105, "VSS")

    # free sites carry a plate on VSS, so that their neighbours see the same gaps as every other plate
    for c in range(COLUMNS):
        for r in range(ROWS):
            if grid[c][r] is None:
                x, y = c * PITCH_X, r * PITCH_Y
                sheet.add(METAL[5], x - PLATE_X, y - PLATE_Y, x + PLATE_X, y + PLATE_Y, "VSS")
                sheet.add(METAL[4], x - PITCH_X // 2, y - PITCH_Y // 2, x + PITCH_X // 2, y + PITCH_Y // 2, "VSS")
                cut(sheet, 4, x, y, "VSS")
    return ends, (x0, y0, x1, y1)


def series(sheet, x, y, bus):
    """The lower capacitor of the Cu/2 pair, beside the bus: plate on PM0, top plate on MM0."""
    unit(sheet, x, y, "PM0")
    sheet.add(TOPMETAL1, x - 820, y - 820, x + 2400, y + 820)
    sheet.add(TOPVIA1, x + 1480, y - 210, x + 1900, y + 210)
    sheet.add(METAL[5], x + 1380, y - 600, x + 2000, y + 600, "MM0")
    drop(sheet, x + 1690, bus["MM0"], "MM0")
    drop(sheet, x - 810, bus["PM0"], "PM0")
    return {"MM0": x + 1690, "PM0": x - 810}


def cdac():
    sheet = Sheet()
    grid = site_map()
    check_map(grid)
    ends, shield = array(sheet, grid)

    # BUS
    # One Metal3 line for each plate below the array, the Cu/2 pair's two nets apart from the rest.
    bus_top = shield[1] - 800
    bus = {net: bus_top - k * BUS_PITCH for k, net in enumerate(ORDER[:-1])}
    bus["MM0"] = bus_top - (len(ORDER) - 1) * BUS_PITCH - 410
    bus["PM0"] = bus["MM0"] - 820
    bus_floor = bus["PM0"] - 1500

    # DRIVERS
    start = len(sheet.shapes)
    rows, risers, outputs = driver_rows(sheet, shield[0] + 1500, 0)
    floor = min(shape[2] for shape in sheet.shapes[start:]) - 1200
    lift = bus_floor - max(shape[4] for shape in sheet.shapes[start:])
    sheet.shapes[start:] = [(layer, x0, y0 + lift, x1, y1 + lift, net) for layer, x0, y0, x1, y1, net in sheet.shapes[start:]]
    for row in rows.values():
        frame = row.frame
        row.frame = lambda y, frame=frame: frame(y) + lift
        row.terminals = {net: [(x0, x1, y + lift) for x0, x1, y in bars] for net, bars in row.terminals.items()}
        row.bottom, row.top = row.bottom + lift, row.top + lift
    floor += lift
    wire_drivers(sheet, rows, risers, outputs, bus, floor)

    # column tracks down to the bus
    spans = {net: [x] for net, x in outputs.items() if net in bus}
    for net, tracks in ends.items():
        for x, y in tracks:
            column(sheet, 2, x, y, bus[net], net)
            cut(sheet, 2, x, bus[net], net)
            spans[net].append(x)
    pair = series(sheet, shield[0] - 3500, bus["MM0"], bus)
    for net, x in pair.items():
        spans[net].append(x)
    for net, xs in spans.items():
        track(sheet, 3, bus[net], min(xs), max(xs), net)

    # SUPPLIES
    lower, upper, inputs = rows["lower"], rows["upper"], rows["inputs"]
    strap = lower.left - 150
    sheet.via(strap, (lower.bottom + lower.top) // 2, 1, 4, "VSS", bare=True)
    column(sheet, 4, strap, (lower.bottom + lower.top) // 2, shield[1] + 500, "VSS")
    supplies = {"VSS": (strap, shield[1] + 500, 4)}
    for row, net in ((upper, "VDEC"), (inputs, "VDD")):
        x, y = row.right + 150, (row.bottom + row.top) // 2
        sheet.via(x, y, 1, 3, net, bare=True)
        supplies[net] = (x, y, 3)

    # TRK has no device in this cell, so its pin stands alone
    trk = max(risers.values()) + 1500
    sheet.add(METAL[3], trk - 100, floor, trk + 100, floor + 1000, "TRK")

    # CELL
    cell, left, bottom = sheet.cell("quesar_cdac")

    # PORTS
    height = max(shape[4] for shape in sheet.shapes) - bottom
    pins = [("TOP", TOPMETAL1, (COLUMNS // 2) * PITCH_X, height + bottom - 1500)]
    pins += [(net, METAL[3], x, floor + 300) for net, x in risers.items() if not net.startswith("i")]
    pins += [(net, METAL[level], x, y) for net, (x, y, level) in supplies.items()]
    pins.append(("TRK", METAL[3], trk, floor + 300))
    for net, layer, x, y in pins:
        size = 400 if layer != TOPMETAL1 else 900
        cell.add(gdstk.rectangle(((x - 100 - left) / 1000, (y - size // 2 - bottom) / 1000),
                                 ((x + 100 - left) / 1000, (y + size // 2 - bottom) / 1000), layer=layer[0], datatype=2))
        cell.add(gdstk.Label(net, ((x - left) / 1000, (y - bottom) / 1000), layer=layer[0], texttype=25))
    return cell


# LVS NETLIST
# LVS reads the array without its wire loads, and the drivers' subcircuits beside it, less the
# drive_b inverter's estimated load on its own output.
