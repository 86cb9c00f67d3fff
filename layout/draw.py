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
TRACK_PITCH = 700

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


# DEVICES SHARED BY THE FLOORPLANS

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


# PRIMITIVES SHARED BY THE FLOORPLANS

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

    # the reservoir slides right until each of its terminals drops to its track 1 um clear of every
    # block spine's via stack, whatever the blocks' widths
    spines = [x for xs in reach.values() for x in xs]
    shift = 0
    while any(abs(spot + shift - x) < 1000 for xs in terminals.values() for spot in xs for x in spines):
        shift += 500
    terminals = {net: [spot + shift for spot in xs] for net, xs in terminals.items()}
    top.add(gdstk.Reference(reservoir, (shift / 1000, lift / 1000)))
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
    # each block's floorplan takes its primitives from this module, so it is imported once this one is loaded
    import auxdac
    import cdac
    import comp
    import precharge
    import xdet

    OUT.mkdir(parents=True, exist_ok=True)
    blocks = [precharge.precharge(), xdet.xdet()]
    for block in blocks:
        write([block.cell], block.name)
    top, reservoir = pair(blocks)
    write([top, reservoir] + [block.cell for block in blocks], "quesar_pcd_pair")
    write([comp.comp().cell], "quesar_comp")
    write([cdac.cdac()], "quesar_cdac")
    write([auxdac.draw()], "quesar_auxdac")
    for name in ("quesar_precharge", "quesar_xdet", "quesar_cdec", "quesar_comp", "quesar_cdac", "quesar_auxdac",
                 "quesar_drive_b"):
        unloaded(name)

if __name__ == "__main__":
    main()
