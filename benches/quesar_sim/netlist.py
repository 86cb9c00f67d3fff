import re
from collections import defaultdict
from pathlib import Path

from quesar.errors import AREA

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
EDGE = 40e-18          # cap_cmim edge capacitance per um


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read(paths):
    """Subcircuits of SPICE files: name -> (ports, element lines)."""
    circuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            raw = raw.split(";", 1)[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif head == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                circuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
    return circuits


def capacitors(circuits, name, corner_cap="typ", prefix="", mapping=None):
    """Flattened capacitors of a subcircuit: a list of (node, node, farads).

    Kit MIMs count with the corner's area density; plain capacitors are wire loads. Transistors
    are left out: their junction and gate loads come from simulation.
    """
    ports, elements = circuits[name]
    mapping = mapping or {port: port for port in ports}

    def node(label):
        if label in mapping:
            return mapping[label]
        if label.upper() in ("VSS", "0", "GND"):
            return "VSS"
        return prefix + label

    found = []
    for words in elements:
        kind = words[0][0].upper()
        if kind == "C":
            found.append((node(words[1]), node(words[2]), number(words[3])))
        elif kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cell = positional[-1]
            nets = positional[:-1]
            if cell == "cap_cmim":
                width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
                farads = AREA[corner_cap] * width * length + EDGE * 2 * (width + length)
                found.append((node(nets[0]), node(nets[1]), farads))
            elif cell in circuits:
                inner_ports = circuits[cell][0]
                inner = {port: node(net) for port, net in zip(inner_ports, nets)}
                found += capacitors(circuits, cell, corner_cap, f"{prefix}{words[0]}.", inner)
    return found


def between(found):
    """Sum of capacitance for each unordered pair of nodes."""
    total = defaultdict(float)
    for a, b, farads in found:
        total[tuple(sorted((a, b)))] += farads
    return total


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def transistors(circuits, name):
    """(instance, model, drain, gate, source) of each kit MOSFET placed in a subcircuit."""
    found = []
    for words in circuits[name][1]:
        if words[0][0].upper() != "X":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower() in MOS_MODELS and len(positional) == 5:
            drain, gate, source = positional[:3]
            found.append((words[0].lower(), positional[-1].lower(), drain, gate, source))
    return found


def find_devices(schematic, simulated, cell, names):
    """Instance of `cell` in the simulated netlist (schematic or extracted) that stands for each
    schematic device in `names`, found by its model and its drain, gate and source nets, drain and
    source either way round. Extraction renumbers devices and draws fingers apart; fingers share
    their nets, so the first match stands for the device."""
    for label, circuits in (("schematic", schematic), ("simulated netlist", simulated)):
        if cell not in circuits:
            raise ValueError(f"{label} has no subcircuit {cell}")
    drawn = {instance: (model, drain, gate, source)
             for instance, model, drain, gate, source in transistors(schematic, cell)}
    placed = transistors(simulated, cell)
    chosen = {}
    for name in names:
        key = name.lower()
        if key not in drawn:
            raise ValueError(f"{cell}: no transistor {name} in the schematic")
        model, drain, gate, source = drawn[key]
        twins = [other for other, nets in drawn.items() if other != key and nets[0] == model
                 and nets[2] == gate and {nets[1], nets[3]} == {drain, source}]
        if twins:
            raise ValueError(f"{cell}: {name} has the same nets as {', '.join(twins)}")
        matches = [instance for instance, kind, d, g, s in placed
                   if kind == model and g == gate and {d, s} == {drain, source}]
        if not matches:
            raise ValueError(f"{cell}: no {model} between {drain}, {gate} and {source} stands for {name}")
        chosen[name] = matches[0]
    return chosen
