from dataclasses import dataclass, field, replace

import numpy as np

from .network import Network
from .table import AUX_CASES, MONOTONIC_UNITS, SPLIT_UNITS, aux_value, reconstruct

SIDES = ("P", "N")
RAILS = ("VSS", "VDEC")
SMALL = ("16", "1")          # driver sizes measured for the smallest drivers: 16 Cu and 1 Cu plates


@dataclass
class Attenuator:
    top: float        # top plate to middle node
    bottom: float     # middle node to driven plate
    shunt: float      # middle node to VSS

    @property
    def coupling(self):
        return self.top * self.bottom / (self.top + self.bottom + self.shunt)


@dataclass
class Design:
    """One side of the DAC (both sides alike), the share capacitor and the reservoir, in farads."""

    split: tuple                 # capacitor of each split half (mean of A and B), steps 1..8
    monotonic_unit: float        # step 9 capacitor
    monotonic_pair: tuple        # step 10: two capacitors in series
    aux: tuple                   # Attenuator per auxiliary value, table.AUX_CASES order (mean of the A and B halves)
    top_parasitic: float         # top plate to VSS: switches, comparator, wiring
    bottom_split: tuple          # wire load of each split half's driven plate, steps 1..8
    bottom_monotonic: tuple      # wire load of the plates of steps 9 and 10
    bottom_aux: float            # wire load of an auxiliary value's driven plate
    share: float                 # share capacitor, precharged to share_level in tracking
    share_level: float
    share_parasitic: float
    cdec: float
    aux_against: tuple = (False, True, False, False, False, False) + (False,) * 7
    comparator_offset: float = 0.0
    front: tuple = None          # simulated (gain, offset, common mode) of the held input, read before the share ends
    release: float = 0.0         # relative change of the held input as the share switches open (their channel charge)
    top_curvature: float = 0.0   # top-plate load that grows with (V - top_center)^2, F/V^2
    top_center: float = 0.6
    driver_charge: dict = None   # charge beyond the plate per driver transition, {(A|B, size, set|clear): C}
    trip: tuple = None           # comparator trip point against DAC imbalance: ((imbalance, volts), ...)
    trip_memory: tuple = None    # trip-point shift against the previous decision's overdrive: ((volts, volts), ...)
    mismatch: dict = None        # relative error of each DAC and aux capacitor, by element name (see _build)
    wiring: tuple = ()           # extracted couplings no term above holds: ((node, node, F), ...), side letter left off
    halves: tuple = None         # largest A/B difference of an averaged element (Cu, element), for the record

    def total_top(self):
        total = 2 * sum(self.split) + self.monotonic_unit + self.top_parasitic
        first, second = self.monotonic_pair
        total += first * second / (first + second)
        for attenuator in self.aux:
            total += 2 * attenuator.top * (attenuator.bottom + attenuator.shunt) / (
                attenuator.top + attenuator.bottom + attenuator.shunt)
        return total


@dataclass
class Conversion:
    bits: list
    code: int
    vdec: list = field(default_factory=list)    # reservoir at sampling, after each step, after the reset draw
    residue: list = field(default_factory=list)  # differential top-plate voltage at each decision
    imbalance: list = field(default_factory=list)  # DAC imbalance seen by the comparator at each decision
    released: float = 0.0                        # reservoir after the share capacitor is released


def element_names():
    """Names of the DAC and aux capacitors that carry mismatch, with each one's nominal size as a
    function of the design."""
    names = {}
    for side in SIDES:
        for k in range(1, 9):
            for half in "AB":
                names[f"{half}{k}{side}"] = lambda design, k=k: design.split[k - 1]
        names[f"M9{side}"] = lambda design: design.monotonic_unit
        names[f"M10T{side}"] = lambda design: design.monotonic_pair[0]
        names[f"M10B{side}"] = lambda design: design.monotonic_pair[1]
        for j in range(len(AUX_CASES)):
            for half in "AB":
                names[f"XT{half}{j}{side}"] = lambda design, j=j: design.aux[j].top
                names[f"XB{half}{j}{side}"] = lambda design, j=j: design.aux[j].bottom
                names[f"XS{half}{j}{side}"] = lambda design, j=j: design.aux[j].shunt
    return names


def _build(design):
    net = Network()
    errors = design.mismatch or {}
    sized = lambda name, farads: farads * (1 + errors.get(name, 0.0))
    for side in SIDES:
        top = f"TOP{side}"
        for k, farads in enumerate(design.split, start=1):
            for half in "AB":
                bottom = f"b{half}{k}{side}"
                net.add(top, bottom, sized(f"{half}{k}{side}", farads))
                net.add(bottom, "VSS", design.bottom_split[k - 1])
        net.add(top, f"bM9{side}", sized(f"M9{side}", design.monotonic_unit))
        net.add(f"bM9{side}", "VSS", design.bottom_monotonic[0])
        first, second = design.monotonic_pair
        net.add(top, f"mM10{side}", sized(f"M10T{side}", first))
        net.add(f"mM10{side}", f"bM10{side}", sized(f"M10B{side}", second))
        net.add(f"bM10{side}", "VSS", design.bottom_monotonic[1])
        for j, attenuator in enumerate(design.aux):
            for half in "AB":
                middle, bottom = f"mX{half}{j}{side}", f"bX{half}{j}{side}"
                net.add(top, middle, sized(f"XT{half}{j}{side}", attenuator.top))
                net.add(middle, bottom, sized(f"XB{half}{j}{side}", attenuator.bottom))
                net.add(middle, "VSS", sized(f"XS{half}{j}{side}", attenuator.shunt))
                net.add(bottom, "VSS", design.bottom_aux)
        net.add(top, "VSS", design.top_parasitic)
        for first, second, farads in design.wiring:
            net.add(*(node if node in RAILS else node + side for node in (first, second)), farads)
        net.add(f"X{side}", "VSS", design.share + design.share_parasitic)
    net.add("VDEC", "VSS", design.cdec)
    return net


def _rest(side):
    owner = {}
    for k in range(1, 9):
        owner[f"bA{k}{side}"] = "VDEC"
        owner[f"bB{k}{side}"] = "VSS"
    owner[f"bM9{side}"] = "VDEC"
    owner[f"bM10{side}"] = "VDEC"
    for j in range(len(AUX_CASES)):
        owner[f"bXA{j}{side}"] = "VDEC"
        owner[f"bXB{j}{side}"] = "VSS"
    return owner


def _middles(side):
    """Series midpoints and the level each is set to while tracking: the rest level of its plate."""
    levels = {f"mM10{side}": "VDEC"}
    for j in range(len(AUX_CASES)):
        levels[f"mXA{j}{side}"] = "VDEC"
        levels[f"mXB{j}{side}"] = "VSS"
    return levels


def _driver(design, plate):
    """Driver size key and plate capacitance of a driven plate node, for the driver-charge table."""
    if plate.startswith("bX"):
        return plate[2], None, design.aux[int(plate[3])].bottom
    if plate.startswith("bM"):
        step = int(plate[2:-1])
        capacitor = design.monotonic_unit if step == 9 else design.monotonic_pair[1]
        return "A", None, capacitor
    step = int(plate[2:-1])
    size = {1: "64", 2: "32"}.get(step)
    return plate[1], size, design.split[step - 1]


def driver_charge(design, plate, edge):
    """Charge that a driver draws from VDEC beyond its plate on one transition (set: away from
    rest, clear: back to rest)."""
    if not design.driver_charge:
        return 0.0
    kind, size, capacitor = _driver(design, plate)
    table = design.driver_charge
    if size is not None:
        return table[(kind, size, edge)]
    large, small = (table[(kind, name, edge)] for name in SMALL)
    unit = design.split[-1]
    share = (capacitor - unit) / (16 * unit - unit)
    return small + (large - small) * share


def imbalance(design, owner):
    """Share of each top plate's DAC capacitance held by a PMOS to VDEC, N side less P side."""
    share = {}
    for side in SIDES:
        on_vdec = total = 0.0
        for k, farads in enumerate(design.split, start=1):
            for half in "AB":
                total += farads
                on_vdec += farads * (owner[f"b{half}{k}{side}"] == "VDEC")
        for name, farads in ((f"bM9{side}", design.monotonic_unit), (f"bM10{side}", design.monotonic_pair[0])):
            total += farads
            on_vdec += farads * (owner[name] == "VDEC")
        share[side] = on_vdec / total
    return share["N"] - share["P"]


def trip_point(design, level, previous=None):
    """Trip point at a DAC imbalance. With `previous`, the overdrive of the decision before
    (its residue less its trip point), the comparator's memory of that decision moves it."""
    if not design.trip:
        trip = -design.comparator_offset
    else:
        points = sorted(design.trip)
        trip = float(np.interp(level, [p[0] for p in points], [p[1] for p in points]))
    if design.trip_memory and previous is not None:
        points = sorted(design.trip_memory)
        trip += float(np.interp(previous, [p[0] for p in points], [p[1] for p in points]))
    return trip


def _top_charge(design, volts):
    """Charge of the nonlinear part of a top plate's load, relative to top_center."""
    return design.top_curvature * (volts - design.top_center) ** 3 / 3


SETTLED = 1e-9               # volts: fixed-point passes stop once no floating top plate moves more


def _settle(net, design, owner, fixed, drawn=0.0, passes=4):
    """Settle the network, taking the VDEC island's extra driver charge and each floating top
    plate's nonlinear load into account (a few fixed-point passes)."""
    before = {top: net.voltage[top] for top in (f"TOP{side}" for side in SIDES)}
    floating = [f"TOP{side}" for side in SIDES if owner.get(f"TOP{side}", f"TOP{side}") == f"TOP{side}"]
    injected = {}
    if drawn:
        injected["VDEC"] = -drawn
    # every pass starts from the same charges, so the equations are built once
    prepared = net.prepare(owner, fixed)
    previous = None
    for _ in range(passes if design.top_curvature and floating else 1):
        net.apply(prepared, injected)
        now = [net.voltage[top] for top in floating]
        if previous is not None and max(abs(a - b) for a, b in zip(now, previous)) < SETTLED:
            break
        previous = now
        for top in floating:
            injected[top] = -(_top_charge(design, net.voltage[top]) - _top_charge(design, before[top]))
    return net.voltage


def convert(design, vinp, vinn, vdec, compensate=True, noise=None, forced=None):
    """One conversion of a held input; vdec is the reservoir at the sampling instant.

    noise, if given, is a callable returning the comparator's input noise for each decision.
    forced, if given, fixes the first decisions (a list of 0/1) for weight calculations.
    """
    net = _build(design)
    owner = {}
    for side in SIDES:
        owner.update(_rest(side))
        owner.update(_middles(side))
        owner[f"X{side}"] = "XS"
    owner["TOPP"], owner["TOPN"] = "INP", "INN"
    fixed = {"VSS": 0.0, "VDEC": vdec, "INP": vinp, "INN": vinn, "XS": design.share_level}
    net.settle(owner, fixed)

    # sampling instant
    for side in SIDES:
        for name in _middles(side):
            owner.pop(name)
    owner.pop("TOPP")
    owner.pop("TOPN")
    fixed = {"VSS": 0.0}
    _settle(net, design, owner, fixed)
    result = Conversion(bits=[], code=0, vdec=[net.voltage["VDEC"]])

    # share and release
    owner["XP"], owner["XN"] = "TOPP", "TOPN"
    _settle(net, design, owner, fixed)
    owner.pop("XP")
    owner.pop("XN")
    _settle(net, design, owner, fixed)
    read = None
    if design.front is not None:
        # The held input is read half a cycle after sampling, while the share capacitors are still
        # on; the share switches then open and leave their channel charge, which moves the held
        # input by a fraction (release) of itself before the first step.
        gain, offset, common = design.front
        read = gain * (vinp - vinn) + offset
        held = read + design.release * (read - offset)
        net.voltage["TOPP"], net.voltage["TOPN"] = common + held / 2, common - held / 2
    result.released = net.voltage["VDEC"]

    switched = []
    for step in range(1, 12):
        level = imbalance(design, owner)
        result.imbalance.append(level)
        residue = net.voltage["TOPP"] - net.voltage["TOPN"]
        result.residue.append(read if step == 1 and read is not None else residue)
        compared = residue - trip_point(design, level, compared if step > 1 else None)
        if noise is not None:
            compared += noise()
        if forced is not None and step <= len(forced):
            bit = forced[step - 1]
        else:
            bit = int(compared > 0)
        result.bits.append(bit)
        if step == 11:
            break
        high, low = ("P", "N") if bit else ("N", "P")
        moved = []
        if step <= 8:
            moved += [(f"bA{step}{high}", "VSS"), (f"bB{step}{low}", "VDEC")]
        else:
            moved.append((f"bM{step}{high}", "VSS"))
        value = aux_value(step, result.bits) if compensate else None
        if value is not None:
            against = design.aux_against[value]
            up, down = (low, high) if not against else (high, low)
            moved += [(f"bXA{value}{down}", "VSS"), (f"bXB{value}{up}", "VDEC")]
        for plate, rail in moved:
            owner[plate] = rail
        switched += [plate for plate, _ in moved]
        drawn = sum(driver_charge(design, plate, "set") for plate, _ in moved)
        _settle(net, design, owner, fixed, drawn)
        result.vdec.append(net.voltage["VDEC"])
    result.code = reconstruct(result.bits)

    # cycle 0: every plate returns to rest while the top plates track again
    for side in SIDES:
        owner.update(_rest(side))
    owner["TOPP"], owner["TOPN"] = "INP", "INN"
    drawn = sum(driver_charge(design, plate, "clear") for plate in switched)
    _settle(net, design, owner, {"VSS": 0.0, "INP": vinp, "INN": vinn}, drawn)
    result.vdec.append(net.voltage["VDEC"])
    return result


def step_sizes(design, bits, vdec, compensate=True):
    """Differential top-plate step of each switching step for a forced bit pattern, at zero input."""
    run = convert(design, 0.6, 0.6, vdec, compensate, forced=list(bits))
    residue = run.residue
    return [residue[k] - residue[k + 1] if bits[k] else residue[k + 1] - residue[k] for k in range(len(residue) - 1)]


def nominal(unit=2.15e-15, top_parasitic=20e-15, bottom=0.05, cdec=12e-12, share=70e-15, share_level=1.2):
    aux = tuple(Attenuator(unit, unit, 10 * unit) for _ in AUX_CASES)
    return Design(split=tuple(u * unit for u in SPLIT_UNITS), monotonic_unit=MONOTONIC_UNITS[0] * unit,
                  monotonic_pair=(unit, unit), aux=aux, top_parasitic=top_parasitic,
                  bottom_split=tuple(bottom * u * unit for u in SPLIT_UNITS),
                  bottom_monotonic=(bottom * unit, bottom * unit), bottom_aux=bottom * unit,
                  share=share, share_level=share_level, share_parasitic=2e-15, cdec=cdec)


def with_aux(design, couplings, against):
    """The design with each auxiliary attenuator resized to a coupling (farads), shunt absorbing the
    change. A coupling beyond the series pair alone scales the pair up with no shunt, so that an
    ideal weight is found even where the drawn attenuator cannot reach it."""
    aux = []
    for attenuator, coupling in zip(design.aux, couplings):
        top, bottom = attenuator.top, attenuator.bottom
        reach = top * bottom / (top + bottom)
        if coupling > reach:
            aux.append(Attenuator(top * coupling / reach, bottom * coupling / reach, 0.0))
            continue
        aux.append(Attenuator(top, bottom, top * bottom / coupling - top - bottom))
    return replace(design, aux=tuple(aux), aux_against=tuple(against))


def frames(design, sequence, first, after_droop, vref, common=0.6, noise=None):
    """Codes of consecutive frames: sequence holds (differential input, compensate) per frame, the
    first frame starts from VDEC `first`, each later one from after_droop(droop), where the droop is
    VREF less the reservoir after the previous frame's reset draw.

    noise, if given, has three callables that each return one draw in volts: sampled (the held
    differential input), decision (the comparator, at each decision) and reservoir (VDEC at the
    sampling instant, from the detector)."""
    runs, samples = [], []
    vdec = first
    for vin, compensate in sequence:
        decision = None
        if noise is not None:
            vin = vin + noise.sampled()
            vdec = vdec + noise.reservoir()
            decision = noise.decision
        run = convert(design, common + vin / 2, common - vin / 2, vdec, compensate, noise=decision)
        runs.append(run)
        samples.append(vdec)
        vdec = after_droop(vref - run.vdec[-1])
    return runs, samples
