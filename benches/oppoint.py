"""Run a deck that reads device operating points (@n.XINST.XDEV.nsg13_...[vds]) on the netlist that
signoff gives, schematic or extracted.

    python3 benches/oppoint.py benches/startup.sp

Extraction renumbers devices and draws their fingers apart, so each device that the deck names is
looked up by its model and its drain, gate and source nets in the cell's schematic, and the deck
reads the first simulated instance on the same nets. A current read this way is that of one
finger. The deck's own includes of cells/ are dropped, since the netlist carries the cells.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar_sim import netlist, runner  # noqa: E402

PROBE = re.compile(r"@n\.(x\w+)\.(x\w+)\.(nsg13_\w+)\[", re.IGNORECASE)
CELL_INCLUDE = re.compile(r"^\.include\s+(\$ROOT/)?cells/\S+\s*$", re.IGNORECASE | re.MULTILINE)


def placed_cells(text):
    """Instance name (lower case) -> cell, for the deck's instances of the project's cells."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].upper() == "X":
            positional = [word for word in words if "=" not in word]
            if positional[-1].startswith("quesar_"):
                found[words[0].lower()] = positional[-1]
    return found


def resolve(text, simulated):
    """The deck with every probed device replaced by the simulated instance on its nets."""
    cells = placed_cells(text)
    wanted = {}
    for instance, device, _ in PROBE.findall(text):
        instance = instance.lower()
        if instance not in cells:
            raise ValueError(f"the deck probes {instance}, which is no instance of a quesar cell")
        wanted.setdefault(instance, set()).add(device.lower())
    names = {}
    for instance, devices in wanted.items():
        cell = cells[instance]
        schematic = netlist.read([ROOT / "cells" / f"{cell}.spice"])
        for device, found in netlist.find_devices(schematic, simulated, cell, sorted(devices)).items():
            names[(instance, device)] = found

    def swap(match):
        instance, device, model = match.group(1).lower(), match.group(2).lower(), match.group(3)
        return f"@n.{instance}.{names[(instance, device)]}.{model}["

    return CELL_INCLUDE.sub("", PROBE.sub(swap, text))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: oppoint.py DECK")
    deck = Path(sys.argv[1])
    setup = runner.setup()
    text = resolve(deck.read_text(), netlist.read(setup.netlists))
    # an operating-point deck simulates a few seconds: it goes ahead of the whole-ADC runs
    print(runner.run(setup, deck.stem, text, quick=True))


if __name__ == "__main__":
    runner.command(main, "oppoint")
