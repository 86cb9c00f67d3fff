import re
from pathlib import Path

from quesar.adc import Attenuator, Design
from quesar.table import AUX_CASES

from .netlist import between, capacitors, read

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("quesar_cdac", "quesar_auxdac", "quesar_share", "quesar_cdec", "quesar_drive_a", "quesar_drive_b")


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


def from_netlist(corner_cap="typ", netlists=None, top_mos=0.0, share_mos=0.0, middle_mos=0.0,
                 vdd=1.2, rtl=ROOT / "rtl" / "quesar_ctrl.sv"):
    """Design parameters from the cells' capacitors at a capacitor corner (typ, bcs, wcs).

    top_mos, share_mos and middle_mos are the transistor loads on the top plate, the share node and
    each attenuator's middle node, which come from simulation rather than from the netlist.
    """
    circuits = read(cell_paths(netlists))
    missing = [name for name in CELLS if name not in circuits]
    if missing:
        raise ValueError(f"netlist lacks {', '.join(missing)}")

    def pairs(name):
        table = between(capacitors(circuits, name, corner_cap))
        return lambda a, b: table.get(tuple(sorted((a, b))), 0.0)

    dac = pairs("quesar_cdac")
    split = tuple(dac("TOP", f"PA{8 - k}") for k in range(1, 9))
    for k in range(1, 9):
        if abs(dac("TOP", f"PB{8 - k}") - split[k - 1]) > 1e-18:
            raise ValueError(f"step {k}: A and B halves differ")
    if min(split) <= 0:
        raise ValueError("a split half has no capacitor")
    for k in range(1, 9):
        if abs(dac(f"PA{8 - k}", "VSS") - dac(f"PB{8 - k}", "VSS")) > 1e-18:
            raise ValueError(f"step {k}: A and B plate wiring differ")

    aux = pairs("quesar_auxdac")
    attenuators = []
    for j in range(len(AUX_CASES)):
        attenuators.append(Attenuator(aux("TOP", f"MA{j}"), aux(f"MA{j}", f"PA{j}"),
                                      aux(f"MA{j}", "VSS") + middle_mos))

    share = pairs("quesar_share")
    reservoir = pairs("quesar_cdec")
    return Design(
        split=split,
        monotonic_unit=dac("TOP", "PM1"),
        monotonic_pair=(dac("TOP", "MM0"), dac("MM0", "PM0")),
        aux=tuple(attenuators),
        top_parasitic=dac("TOP", "VSS") + aux("TOP", "VSS") + top_mos,
        bottom_split=tuple(dac(f"PA{8 - k}", "VSS") for k in range(1, 9)),
        bottom_monotonic=(dac("PM1", "VSS"), dac("PM0", "VSS")),
        bottom_aux=aux("PA0", "VSS"),
        share=share("X", "VSS"),
        share_level=vdd,
        share_parasitic=share_mos,
        cdec=reservoir("VDEC", "VSS"),
        aux_against=aux_against(rtl),
    )
