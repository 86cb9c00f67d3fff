"""Choose the auxiliary DAC's couplings from the ideal weights that the model bench printed at
every corner, and size each attenuator's shunt capacitor for them.

    python3 tools/aux_weights.py [--runs build/signoff/quesar/spec] [--extracted] [--write]

Each value's drawn coupling is the midpoint of its ideal weights over the corners, which makes the
largest residue at any corner as small as it can be; the script prints the choice, that residue
and the shunt's side. With --extracted the attenuators and the wiring on their middle nodes are
read from the arrays that `signoff run` extracted (build/signoff/quesar_cdac and quesar_auxdac)
rather than from the cells. With --write it sets the side of XCAjS and XCBjS and the coupling in
each value's heading of cells/quesar_auxdac.spice.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar.table import AUX_CASES  # noqa: E402
from quesar_sim import design, netlist  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CELL = ROOT / "cells" / "quesar_auxdac.spice"
GRID = 0.005            # um, the drawing grid of a MIM side
SMALLEST = 1.14         # um, the smallest legal cap_cmim side
VALUES = len(AUX_CASES)
LINE = re.compile(r"model: aux weights in Cu, ideal at this corner / drawn: (.*)$", re.MULTILINE)
PAIR = re.compile(r"(\d+): ([-+][0-9.]+) / ([-+][0-9.]+)")


def ideal_weights(runs):
    """Ideal weight of each value at each corner, in Cu, from the model bench's logs."""
    found = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "command.log"
        if not path.exists():
            raise SystemExit(f"{path}: missing; the model bench must have run at {corner}")
        match = LINE.search(path.read_text())
        if not match:
            raise SystemExit(f"{path}: no line of aux weights")
        pairs = PAIR.findall(match.group(1))
        if [int(j) for j, _, _ in pairs] != list(range(VALUES)):
            raise SystemExit(f"{path}: aux weights not read for values 0 to {VALUES - 1}")
        found[corner] = [float(ideal) for _, ideal, _ in pairs]
    return found


def choose(found):
    """Midpoint of each value's ideal weights over the corners, and the half-range left over."""
    chosen = []
    for j in range(VALUES):
        values = [found[corner][j] for corner in CORNERS]
        low, high = min(values), max(values)
        if low * high <= 0:
            raise SystemExit(f"value {j}: its ideal weight changes sign between corners")
        chosen.append(((low + high) / 2, (high - low) / 2))
    return chosen


def shunt_side(attenuator, coupling, wire):
    """Side in um of the square MIM that gives the coupling (F), the wire load on the middle node
    included, at the typical capacitor corner."""
    total = attenuator.top * attenuator.bottom / coupling - attenuator.top - attenuator.bottom - wire
    if total <= 0:
        raise SystemExit(f"a coupling of {coupling:.3e} F needs no shunt")
    area, edge = netlist.AREA["typ"], netlist.EDGE
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * total)) / (2 * area)
    side = round(side / GRID) * GRID
    if side < SMALLEST:
        raise SystemExit(f"a shunt of {total:.3e} F is smaller than the smallest MIM")
    return side


def mim(side):
    """A square cap_cmim of the side (um) at the typical corner, edge included."""
    return netlist.AREA["typ"] * side ** 2 + netlist.EDGE * 4 * side


def shunts(text):
    """Drawn side in um of each value's shunt MIM, from the A half of the cell."""
    found = {int(j): netlist.number(side) * 1e6 for j, side in
             re.findall(r"^XCA(\d+)S MA\d+ VSS cap_cmim w=(\S+) l=\S+", text, re.MULTILINE)}
    if sorted(found) != list(range(VALUES)):
        raise SystemExit(f"{CELL}: shunt of every value not found")
    return found


def extracted_netlists():
    """The arrays as signoff extracted them, beside the schematic share capacitor and reservoir."""
    paths = [ROOT / "build" / "signoff" / name / "netlists" / f"{name}.spice" for name in ("quesar_cdac", "quesar_auxdac")]
    for path in paths:
        if not path.exists():
            raise SystemExit(f"{path}: missing; run `signoff run` on its configuration first")
    return paths + [ROOT / "cells" / f"{name}.spice" for name in ("quesar_share", "quesar_cdec")]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "quesar" / "spec")
    parser.add_argument("--extracted", action="store_true", help="read the arrays that signoff extracted")
    parser.add_argument("--write", action="store_true", help="set the shunts in cells/quesar_auxdac.spice")
    args = parser.parse_args()

    chosen = choose(ideal_weights(args.runs))
    text = CELL.read_text()
    if args.extracted:
        drawn = design.from_netlist("typ", extracted_netlists())
        wire = {j: attenuator.shunt - mim(side) for (j, side), attenuator in zip(sorted(shunts(text).items()), drawn.aux)}
    else:
        drawn = design.from_netlist("typ")
        wires = re.findall(r"^CWMA(\d+) MA\d+ VSS (\S+)", text, re.MULTILINE)
        wire = {int(j): netlist.number(value) for j, value in wires}
    unit = drawn.split[-1]
    sides = []
    print("value  chosen Cu  worst-corner residue Cu  shunt side um")
    for j, (coupling, residue) in enumerate(chosen):
        side = shunt_side(drawn.aux[j], abs(coupling) * unit, wire[j])
        sides.append(side)
        print(f"{j}      {coupling:+.3f}     {residue:.3f}                    {side:.3f}")
    print(f"worst-corner residue of the choice: {max(r for _, r in chosen):.3f} Cu")

    if args.write:
        for j, ((coupling, _), side) in enumerate(zip(chosen, sides)):
            for half in "AB":
                text, count = re.subn(rf"^(XC{half}{j}S M{half}{j} VSS cap_cmim) w=\S+ l=\S+",
                                      rf"\1 w={side:.3f}u l={side:.3f}u", text, flags=re.MULTILINE)
                if count != 1:
                    raise SystemExit(f"{CELL}: XC{half}{j}S not found once")
            text, count = re.subn(rf"^(\* value {j}: [^\n]*?, )[0-9.]+ Cu", rf"\g<1>{abs(coupling):.3f} Cu",
                                  text, flags=re.MULTILINE)
            if count != 1:
                raise SystemExit(f"{CELL}: the heading of value {j} not found once")
        CELL.write_text(text)
        print(f"wrote {CELL.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
