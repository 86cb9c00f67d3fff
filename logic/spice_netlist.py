#!/usr/bin/env python3
"""Write the synthesised quesar_ctrl (Yosys JSON) as a SPICE subcircuit of sg13g2 standard cells."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Port order of the subcircuit, buses MSB first
PORTS = [("clk", 1), ("rst_n", 1), ("comp_off", 1), ("outp", 1), ("outn", 1), ("pcd", 1),
         ("trk", 1), ("trkb", 1), ("arm", 1), ("deten", 1), ("shr", 1), ("clkc", 1), ("dis", 1),
         ("dx", 8), ("dy", 8), ("mx", 2), ("my", 2), ("ax", 13), ("ay", 13), ("dout", 10), ("drdy", 1)]
SUPPLIES = ["VDD", "VSS"]

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "Z"}

# Outputs that must come straight from a flop
FLOP_OUTPUTS = ["trk", "trkb", "arm", "deten", "dx", "dy", "mx", "my", "ax", "ay"]


def port_names():
    names = []
    for name, width in PORTS:
        names += [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]
    return names + SUPPLIES


def cell_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match:
            pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise SystemExit(f"no subcircuits found in {path}")
    return pins


def net_names(module):
    names = {}
    for name, width in PORTS:
        port = module["ports"].get(name)
        if port is None:
            raise SystemExit(f"port {name} missing from the netlist")
        if len(port["bits"]) != width:
            raise SystemExit(f"port {name} has {len(port['bits'])} bits, expected {width}")
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name}[{index}] is tied to a constant")
            names[bit] = name if width == 1 else f"{name}{index}"
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def drivers_of(module):
    drivers = {}
    for cell_name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    drivers[bit] = (cell_name, cell["type"], pin)
    return drivers


def is_buffer(kind):
    return kind.startswith(("sg13g2_buf_", "sg13g2_dlygate"))


def check_structure(module):
    drivers = drivers_of(module)
    cells = module["cells"]
    faults = []

    def source(bit):
        # walk back through plain buffers (port and clock-tree buffers of a placed netlist)
        for _ in range(32):
            cell_name, kind, pin = drivers.get(bit, ("", "none", ""))
            if not is_buffer(kind):
                return cell_name, kind, pin
            bit = cells[cell_name]["connections"]["A"][0]
        return "", "loop", ""

    def flop_of(name, index, bit):
        cell_name, kind, pin = source(bit)
        if not (kind.startswith("sg13g2_dfrbp") and pin in ("Q", "Q_N")):
            faults.append(f"{name}[{index}] is driven by {kind}.{pin}, not by a flop")
            return None
        return cell_name

    def clock_gate(flop):
        cell_name, kind, pin = source(cells[flop]["connections"]["CLK"][0])
        return cell_name if kind == "sg13g2_lgcp_1" else None

    for name in FLOP_OUTPUTS:
        for index, bit in enumerate(module["ports"][name]["bits"]):
            flop_of(name, index, bit)

    # clock gating: one gate for each group
    groups = {"control": ("dx", "dy", "mx", "my", "ax", "ay"), "dout": ("dout", "drdy"),
              "track": ("trk", "trkb", "arm", "deten")}
    gates = {}
    for group, names in groups.items():
        for name in names:
            for index, bit in enumerate(module["ports"][name]["bits"]):
                cell_name, kind, pin = source(bit)
                if not kind.startswith("sg13g2_dfrbp"):
                    faults.append(f"{name}[{index}] is driven by {kind}.{pin}, not by a flop")
                    continue
                gate = clock_gate(cell_name)
                if gate is None:
                    faults.append(f"the flop of {name}[{index}] has an ungated clock")
                gates.setdefault(group if name != "drdy" else "track", set()).add(gate)
    found = [gates.get(group, set()) for group in groups]
    if any(len(entry) != 1 for entry in found) or len(set.union(*found)) != len(groups):
        faults.append(f"expected a clock gate of its own for each of {list(groups)}, found {gates}")
    return faults


def wire_loads(module, path):
    """Total capacitance of each routed net, from the flow's SPEF, as (bit, farad)."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        raise SystemExit(f"{path} has no C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    aliases = dict(re.findall(r"^(\*\d+)\s+(\S+)", text.split("*NAME_MAP", 1)[1].split("*PORTS")[0].split("*D_NET")[0], re.M))

    bits = {}
    for name, net in module["netnames"].items():
        offset = net.get("offset", 0)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                bits[name if len(net["bits"]) == 1 else f"{name}[{offset + index}]"] = bit

    loads = []
    for alias, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = aliases.get(alias, alias).replace("\\", "")
        if name not in bits:
            raise SystemExit(f"SPEF net {name} is not in the netlist")
        loads.append((bits[name], float(total) * scale))
    return loads


def write(module, pins, title, loads=()):
    names = net_names(module)
    lines = [f"* {title}", f".subckt quesar_ctrl {' '.join(port_names())}"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} is not in {CELLS}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin in OUTPUT_PINS:
                # clock-tree dummy loads leave their outputs unconnected
                nodes.append(f"open_{index}_{pin}")
                continue
            if bits is None:
                raise SystemExit(f"{cell_name} ({kind}) leaves input {pin} open")
            bit = bits[0]
            if not isinstance(bit, int):
                raise SystemExit(f"{cell_name} ({kind}) ties {pin} to a constant")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    for index, (bit, farad) in enumerate(loads):
        lines.append(f"cwire{index} {names.get(bit, f'n{bit}')} VSS {farad:.4e}")
    lines.append(".ends quesar_ctrl")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", default=ROOT / "build/logic/quesar_ctrl.json")
    parser.add_argument("--out", default=ROOT / "build/logic/quesar_ctrl.spice")
    parser.add_argument("--spef", help="add each routed net's capacitance to ground from this SPEF")
    parser.add_argument("--title", default="quesar_ctrl as sg13g2 cells, written from the Yosys netlist")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"].get("quesar_ctrl")
    if module is None:
        raise SystemExit("quesar_ctrl is not in the netlist")
    pins = cell_pins(CELLS)

    faults = check_structure(module)
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    if faults:
        return 1

    loads = wire_loads(module, args.spef) if args.spef else []
    text = write(module, pins, args.title, loads)
    Path(args.out).write_text(text)
    flops = sum(1 for cell in module["cells"].values() if cell["type"].startswith("sg13g2_dfrbp"))
    summary = f"{args.out}: {text.count(chr(10) + 'x')} cells, {flops} flops"
    if loads:
        summary += f", {len(loads)} wire loads of {sum(farad for _, farad in loads) * 1e15:.0f} fF in all"
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
