import re
from collections import defaultdict
from pathlib import Path

from quesar.adc import Attenuator, Design
from quesar.table import AUX_CASES

from .netlist import between, capacitors, read

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("quesar_cdac", "quesar_auxdac", "quesar_share", "quesar_cdec", "quesar_drive_a", "quesar_drive_b")
READ = ("quesar_cdac", "quesar_auxdac", "quesar_share", "quesar_cdec")   # the drivers are flattened into extracted arrays
# The model switches an A half on one side and the B half on the other at every step, so the
# average of the halves gives the differential step and their difference moves only the common
# mode of the top plates. 0.02 Cu of difference is about 30 uV of common mode at VDEC = 0.8 V.
HALVES = 0.02                # largest A/B difference of an averaged element, in unit capacitors


def aux_against(rtl=ROOT / "rtl" / "quesar_ctrl.sv"):
    """The AUX_AGAINST parameter of the RTL, value 0 first."""
    count = len(AUX_CASES)
    match = re.search(rf"AUX_AGAINST\s*=\s*{count}'b([01_]+)", rtl.read_text())
    bits = match.group(1).replace("_", "") if match else ""
    if len(bits) != count:
        raise ValueError(f"{rtl}: no AUX_AGAINST = {count}'b... parameter of {count} bits")
    return tuple(bit == "1" for bit in reversed(bits))


def cell_paths(netlists=None):
    if netlists:
        return list(netlists)
    return [ROOT / "cells" / f"{name}.spice" for name in CELLS]


def model_nodes(cell):
    """Nets of a cell's netlist that are nodes of the model's network on one side (model names
    without the side letter). Every other net of the cell is held by a source or a driver, so a
    capacitor to it counts as one to VSS."""
    nodes = {"TOP": "TOP", "VDEC": "VDEC", "VSS": "VSS"}
    if cell == "quesar_cdac":
        for k in range(1, 9):
            nodes[f"PA{8 - k}"], nodes[f"PB{8 - k}"] = f"bA{k}", f"bB{k}"
        nodes.update(PM1="bM9", PM0="bM10", MM0="mM10")
    else:
        for j in range(len(AUX_CASES)):
            for half in "AB":
                nodes[f"M{half}{j}"], nodes[f"P{half}{j}"] = f"mX{half}{j}", f"bX{half}{j}"
    return nodes


def model_pairs(circuits, cell, corner_cap):
    """Capacitance between each unordered pair of model nodes of a cell, both halves of every
    element apart. Magic writes inner nets in lower case, so nets are compared upper case."""
    nodes = model_nodes(cell)
    table = defaultdict(float)
    for (a, b), farads in between(capacitors(circuits, cell, corner_cap)).items():
        first, second = (nodes.get(net.upper(), "VSS") for net in (a, b))
        if first != second:
            table[tuple(sorted((first, second)))] += farads
    return table


class Halves:
    """Reads a table of model-node pairs; each pair read is taken off, so what is left over are the
    extracted couplings that no lumped term of the model holds."""

    def __init__(self, table, unit):
        self.left = dict(table)
        self.unit = unit
        self.worst = (0.0, "")

    def take(self, a, b):
        return self.left.pop(tuple(sorted((a, b))), 0.0)

    def average(self, label, first, second):
        """Mean of two halves; their difference is kept if it is the largest so far and refused
        beyond HALVES."""
        difference = abs(first - second) / self.unit
        if difference > HALVES:
            raise ValueError(f"{label}: A and B halves differ by {difference:.4f} Cu, more than {HALVES} Cu")
        if difference >= self.worst[0]:
            self.worst = (difference, label)
        return (first + second) / 2

    def least(self, plates):
        """Common wire load of a group of driven plates to VSS; each plate's excess over it is left
        as a coupling of its own."""
        loads = {plate: self.take(plate, "VSS") for plate in plates}
        common = min(loads.values())
        for plate, load in loads.items():
            if load > common:
                self.left[tuple(sorted((plate, "VSS")))] = load - common
        return common


def from_netlist(corner_cap="typ", netlists=None, top_mos=0.0, share_mos=0.0, middle_mos=0.0,
                 vdd=1.2, rtl=ROOT / "rtl" / "quesar_ctrl.sv"):
    """Design parameters from the cells' capacitors at a capacitor corner (typ, bcs, wcs), from the
    schematics or from extracted arrays.

    top_mos, share_mos and middle_mos are the transistor loads on the top plate, the share node and
    each attenuator's middle node, which come from simulation rather than from the netlist.
    """
    circuits = read(cell_paths(netlists))
    missing = [name for name in READ if name not in circuits]
    if missing:
        raise ValueError(f"netlist lacks {', '.join(missing)}")

    # CDAC
    dac = model_pairs(circuits, "quesar_cdac", corner_cap)
    unit = dac.get(("TOP", "bA8"), 0.0)
    if unit <= 0:
        raise ValueError("the smallest split half has no capacitor")
    reading = Halves(dac, unit)
    split = tuple(reading.average(f"step {k}", reading.take("TOP", f"bA{k}"), reading.take("TOP", f"bB{k}"))
                  for k in range(1, 9))
    if min(split) <= 0:
        raise ValueError("a split half has no capacitor")
    bottom_split = tuple(reading.least((f"bA{k}", f"bB{k}")) for k in range(1, 9))
    monotonic_unit = reading.take("TOP", "bM9")
    monotonic_pair = (reading.take("TOP", "mM10"), reading.take("mM10", "bM10"))
    bottom_monotonic = (reading.take("bM9", "VSS"), reading.take("bM10", "VSS"))
    top_parasitic = reading.take("TOP", "VSS")
    wiring = dict(reading.left)

    # AUX ARRAY
    aux = Halves(model_pairs(circuits, "quesar_auxdac", corner_cap), unit)
    attenuators = []
    for j in range(len(AUX_CASES)):
        parts = {half: Attenuator(aux.take("TOP", f"mX{half}{j}"), aux.take(f"mX{half}{j}", f"bX{half}{j}"),
                                  aux.take(f"mX{half}{j}", "VSS") + middle_mos) for half in "AB"}
        aux.average(f"aux value {j}", parts["A"].coupling, parts["B"].coupling)
        attenuators.append(Attenuator(*((getattr(parts["A"], name) + getattr(parts["B"], name)) / 2
                                        for name in ("top", "bottom", "shunt"))))
    bottom_aux = aux.least([f"bX{half}{j}" for j in range(len(AUX_CASES)) for half in "AB"])
    top_parasitic += aux.take("TOP", "VSS")
    for pair, farads in aux.left.items():
        wiring[pair] = wiring.get(pair, 0.0) + farads
    worst = max(reading.worst, aux.worst)

    share = between(capacitors(circuits, "quesar_share", corner_cap))
    reservoir = between(capacitors(circuits, "quesar_cdec", corner_cap))
    return Design(
        split=split,
        monotonic_unit=monotonic_unit,
        monotonic_pair=monotonic_pair,
        aux=tuple(attenuators),
        top_parasitic=top_parasitic + top_mos,
        bottom_split=bottom_split,
        bottom_monotonic=bottom_monotonic,
        bottom_aux=bottom_aux,
        share=share.get(("VSS", "X"), 0.0),
        share_level=vdd,
        share_parasitic=share_mos,
        cdec=reservoir.get(("VDEC", "VSS"), 0.0),
        aux_against=aux_against(rtl),
        wiring=tuple((a, b, farads) for (a, b), farads in sorted(wiring.items()) if farads > 0),
        halves=worst,
    )
