from dataclasses import replace

import numpy as np

from quesar import adc, measure

from . import design, drivedeck, frontdeck, memorydeck
from .runner import SimulationError, figures, load_table

# An end of the range, mid-scale and a point between, each in a frame whose reservoir was charged
# from empty in a phase of its own, so that every corner starts the frame with VDEC at VREF. Each
# frame is followed by a trip-point ramp, and the mid-scale one by one more tracking phase with its
# recharge. The first step shrinks with the held input nearly in proportion to it (about 3 mV over
# the range at tt): the share switches open after the held input is read and leave a charge that
# follows it. Two points cannot tell that from the square law of the top plates' load.
FRONT_INPUTS = (0.784, 0.002, 0.4)
MID = 1                     # index of the mid-scale input, whose run also reads the reservoir
TRIP_CLOCKS = 24
TRIP_RAMP = (-1.0, 1.0)     # volts at the ramp sources, about 6 mV each way differential at the top plates
SETTLE = 2e-9               # residue read this long before the comparator's clock edge
# First guess of the transistor load on each top plate, used only to choose the forced decisions
# of the characterisation frames, so that they end near the ADC's own final state. The fit gives
# about 31 fF at tt with the 16u comparator pair; with a guess 15 fF short, the frame at the end
# of the range ended 15 mV from its final state, beyond the reach of the trip-point ramp.
GUESS_TOP_LOAD = 30e-15
OVERLAP = 50e-6             # volts: decisions of a memory pair that cross over by more do not follow the residue


def base_design(setup):
    return design.from_netlist(setup.cap, setup.netlists, vdd=setup.vdd)


def forced_bits(base, vin, vref):
    guess = replace(base, top_parasitic=base.top_parasitic + GUESS_TOP_LOAD)
    return adc.convert(guess, 0.6 + vin / 2, 0.6 - vin / 2, vref).bits


def plate_common(base, vdd, common=0.6):
    """Common mode of the top plates after the share, from the capacitors and the guessed load."""
    top = base.total_top() + GUESS_TOP_LOAD
    share = base.share + base.share_parasitic
    return (top * common + share * vdd) / (top + share)


def jobs(setup, base, memory=True):
    """Block runs that the model takes its parameters from, at the setup's corner; without
    `memory`, the comparator's memory runs are left out."""
    found = []
    for index, vin in enumerate(FRONT_INPUTS):
        bits = forced_bits(base, vin, setup.vref)
        found.append((f"char_front_{index}", frontdeck.deck(
            vin, bits, base.aux_against, extra=TRIP_CLOCKS, ramp=TRIP_RAMP, charged=True,
            again=index == MID), ()))
    for name, higher in memorydeck.BLOCKS.items() if memory else ():
        found.append((f"char_memory_{name}", memorydeck.deck(plate_common(base, setup.vdd), higher), ()))
    found.append(("char_drivers", drivedeck.deck(), ()))
    return found


def read_front(folder, vdd, clocks=0):
    """Residues and VDEC before every decision of a characterisation frame, and the trip point
    found by the ramp that follows it."""
    path = folder / "front.txt"
    data = load_table(path, 16)
    time = data[:, 0]
    topp, topn, vdec, trk, outp, outn, _, chg = (data[:, 2 * k + 1] for k in range(8))
    diff = topp - topn
    falls = measure.crossings(time, trk, vdd / 2, rising=False)
    if len(falls) not in (1, 2):
        raise SimulationError(f"{path}: {len(falls)} sampling instants")
    sampling = falls[0]
    instants = [sampling + k * frontdeck.CYCLE + frontdeck.HALF - SETTLE for k in range(11 + clocks)]
    table = dict(sampling=sampling, vdec_sampling=measure.sample(time, vdec, sampling))
    # a charging phase from empty is armed as a frame is, so VDEC at its cycle 20 is what the
    # first frame after reset samples
    first_instant = frontdeck.CHARGE_FROM + 21 * frontdeck.CYCLE
    if sampling > first_instant + frontdeck.FRAME_LENGTH:
        table["empty"] = measure.sample(time, vdec, first_instant)
        charged = frontdeck.CHARGED_START - 3 * frontdeck.CYCLE - 1e-9
        if measure.sample(time, chg, charged) > vdd / 2:
            raise SimulationError(f"{path}: CHG still high at the end of the charging phase, "
                                  f"{charged * 1e6:.3f} us: the reservoir did not reach VREF from empty")
    if len(falls) == 2:
        # the second frame's droop is read just before its ARM, 19 cycles before its sampling instant
        armed = falls[1] - 19 * frontdeck.CYCLE - 1e-9
        table["again"] = (measure.sample(time, vdec, armed), measure.sample(time, vdec, falls[1]))
    if time[-1] < instants[0]:
        return table
    table["residue"] = [measure.sample(time, diff, at) for at in instants[:11]]
    table["vdec"] = [measure.sample(time, vdec, at) for at in instants[:11]]
    table["cm"] = measure.sample(time, (topp + topn) / 2, instants[0])
    if clocks:
        ramp = [measure.sample(time, diff, at) for at in instants[11:]]
        ends = [at + SETTLE + frontdeck.HALF - 1e-9 for at in instants[11:]]
        decisions = [measure.sample(time, outp - outn, at) for at in ends]
        try:
            table["trip"] = trip_from_ramp(ramp, decisions, vdd)
        except measure.MeasureError as error:
            # A frame whose residue stays beyond the ramp is one the DAC cannot reach: its trip point
            # is left out and the input is reported. Any other ramp fault stops the fit.
            if any(abs(value) < vdd / 2 for value in decisions) or len({value > 0 for value in decisions}) != 1:
                raise
            table["trip"] = None
            table["beyond"] = (table["residue"][-1], str(error))
    return table


def trip_from_ramp(residues, decisions, vdd, widest=4):
    """Residue at which the comparator's decision turns from N higher to P higher along a rising
    ramp: midway between the first P and the last N decision. Near the trip the decisions may
    dither over a few evaluations; a wider band than `widest` evaluations is refused."""
    if len(residues) != len(decisions) or len(residues) < 2:
        raise measure.MeasureError("ramp and decisions differ in length")
    if any(b <= a for a, b in zip(residues, residues[1:])):
        raise measure.MeasureError("the trip-point ramp does not rise at every evaluation")
    levels = []
    for value in decisions:
        if abs(value) < vdd / 2:
            raise measure.MeasureError(f"comparator output {value:.3f} V is no decision")
        levels.append(int(value > 0))
    pattern = "".join(map(str, levels))
    if levels[0] != 0 or levels[-1] != 1:
        raise measure.MeasureError(f"decisions along the ramp are {pattern}: the ramp does not cross the trip point")
    first_p = levels.index(1)
    last_n = len(levels) - 1 - levels[::-1].index(0)
    if last_n - first_p + 1 > widest:
        raise measure.MeasureError(f"decisions along the ramp are {pattern}: they dither over more than {widest}")
    return (residues[first_p] + residues[last_n]) / 2


def pair_trips(rows, vdd, pairs, trials=None):
    """(lead residue, trip point) of each pair of a memory run, from its (pair, lead residue, small
    residue, decision) rows. A pair's trip point lies midway between the highest small residue
    decided N and the lowest decided P; its lead residue is that of the trial nearest to it."""
    trials = memorydeck.TRIALS if trials is None else trials
    found = {index: [] for index in range(pairs)}
    for pair, lead, small, decision in rows:
        if pair not in found:
            raise measure.MeasureError(f"memory pair {pair} is not one of the run's {pairs}")
        if abs(decision) < vdd / 2:
            raise measure.MeasureError(f"memory pair {pair}: comparator output {decision:.3f} V is no decision")
        found[pair].append((lead, small, decision > 0))
    result = []
    for index in range(pairs):
        rows_of = found[index]
        if len(rows_of) != trials:
            raise measure.MeasureError(f"memory pair {index}: {len(rows_of)} trials, expected {trials}")
        above = [small for _, small, high in rows_of if high]
        below = [small for _, small, high in rows_of if not high]
        if not above or not below:
            raise measure.MeasureError(f"memory pair {index} decided {'P' if above else 'N'} in every trial: "
                                       "the bisection window misses its trip point")
        if max(below) - min(above) > OVERLAP:
            raise measure.MeasureError(f"memory pair {index}: N at {max(below) * 1e3:.3f} mV above P at "
                                       f"{min(above) * 1e3:.3f} mV")
        trip = (min(above) + max(below)) / 2
        nearest = min(rows_of, key=lambda row: abs(row[1] - trip))
        result.append((nearest[0], trip))
    return result


def trip_memory(blocks):
    """Shift of the trip point against the overdrive of the decision before it: ((overdrive, shift),
    ...) in volts, sorted by overdrive, from the (lead, trip) pairs of each block, reference first.
    Each block's shifts are taken against its own reference pair, which leads by one step of the
    trip-point ramp as the ramp's own decisions do, so the references sit at shift zero, at the
    mean of their overdrives. A lead's overdrive is its residue less its block's reference trip."""
    points, references = [], []
    for block in blocks:
        (reference_lead, reference), *others = block
        references.append(reference_lead - reference)
        points += [(lead - reference, trip - reference) for lead, trip in others]
    points.append((sum(references) / len(references), 0.0))
    return tuple(sorted(points))


def block_imbalance(design, higher):
    """DAC imbalance of a memory block's state (memorydeck.held) in the model's terms."""
    owner = {}
    for side in adc.SIDES:
        owner.update(adc._rest(side))
    high, low = ("P", "N") if higher else ("N", "P")
    for step in (1,) + memorydeck.STEPS:
        if step <= 8:
            owner[f"bA{step}{high}"], owner[f"bB{step}{low}"] = "VSS", "VDEC"
        else:
            owner[f"bM{step}{high}"] = "VSS"
    return adc.imbalance(design, owner)


def read_memory(output, vdd, higher):
    try:
        rows = memorydeck.trials(output)
    except ValueError as error:
        raise SimulationError(f"memory run: {error}")
    return pair_trips(rows, vdd, len(memorydeck.pairs(higher)))


def _step_one(trial, vin, vdec, bits):
    run = adc.convert(trial, 0.6 + vin / 2, 0.6 - vin / 2, vdec, forced=bits)
    return abs(run.residue[1] - run.residue[0]), run


def _fit_top_load(base, cases, rounds=6):
    """Transistor load of each top plate, fixed and growing with (V - top_center)^2, and the
    relative change of the held input as the share switches open, so that the model's first step
    matches the clocked block at each of the three characterised inputs. The first step changes
    with the three almost linearly, so a few Newton rounds with numerical slopes settle them."""
    if len(cases) != 3:
        raise SimulationError(f"the top-plate load needs three characterised inputs, got {len(cases)}")
    names = ("top_parasitic", "top_curvature", "release")
    deltas = (1e-15, 10e-15, 1e-4)
    values = np.array([base.top_parasitic, 0.0, 0.0])
    targets = np.array([case[3] for case in cases])

    def steps(values):
        trial = replace(base, **dict(zip(names, values)))
        return np.array([_step_one(trial, vin, vdec, bits)[0] for vin, vdec, bits, _ in cases])

    for _ in range(rounds):
        now = steps(values)
        error = now - targets
        if np.max(np.abs(error)) < 1e-6:
            break
        slopes = np.column_stack([(steps(values + np.eye(3)[k] * deltas[k]) - now) / deltas[k] for k in range(3)])
        values = values - np.linalg.solve(slopes, error)
    error = steps(values) - targets
    if np.max(np.abs(error)) > 1e-5:
        raise SimulationError(f"the first step at the characterised inputs lies outside the model's reach "
                              f"(left {np.max(np.abs(error)) * 1e3:.3f} mV)")
    return values[0] - base.top_parasitic, values[1], values[2]


def fit(setup, base, outputs, folder):
    """The model's design at this corner from the block runs: the held input, the top-plate load,
    the driver charge, the comparator's trip point and its memory, and VDEC at the sampling instant."""
    fronts = [read_front(folder / f"char_front_{k}", setup.vdd, TRIP_CLOCKS) for k in range(len(FRONT_INPUTS))]
    drivers = drivedeck.extra_charge(figures(outputs["char_drivers"]), setup.vref)

    # held input
    inputs = list(FRONT_INPUTS)
    held = [front["residue"][0] for front in fronts]
    gain, offset = np.polyfit(inputs, held, 1)
    common = float(np.mean([front["cm"] for front in fronts]))

    # top-plate load, with the bench's ramp capacitors on during the fit
    with_ramp = replace(base, top_parasitic=base.top_parasitic + frontdeck.RAMP_COUPLING, top_center=common,
                        front=(gain, offset, common), driver_charge=drivers)
    cases = []
    for vin, front in zip(FRONT_INPUTS, fronts):
        bits = forced_bits(base, vin, setup.vref)
        cases.append((vin, front["vdec_sampling"], bits, abs(front["residue"][1] - front["residue"][0])))
    load, curvature, release = _fit_top_load(with_ramp, cases)
    fitted = replace(with_ramp, top_parasitic=base.top_parasitic + load, top_curvature=curvature, release=release)

    # Comparator trip point against the DAC's imbalance, held flat beyond the characterised states.
    # It is not mirrored to the other end of the range: the ramp always rises from N decisions,
    # and the trip it finds carries the comparator's memory of them.
    points, beyond = [], {}
    for vin, front, case in zip(FRONT_INPUTS, fronts, cases):
        if front["trip"] is None:
            beyond[vin] = front["beyond"][0]
            continue
        run = adc.convert(fitted, 0.6 + vin / 2, 0.6 - vin / 2, front["vdec_sampling"], forced=case[2])
        points.append((run.imbalance[-1], front["trip"]))
    if not points:
        raise SimulationError("no characterisation frame ended within reach of its trip-point ramp")
    # Every characterised frame ends at an imbalance of 0 or more, so the negative side comes from
    # the memory run's block of N decisions (about -0.78), whose reference pair leads as the ramp does.
    # Without the memory runs the table is held flat below mid-scale and has no memory term.
    memory = None
    if all(f"char_memory_{name}" in outputs for name in memorydeck.BLOCKS):
        blocks = {name: read_memory(outputs[f"char_memory_{name}"], setup.vdd, higher)
                  for name, higher in memorydeck.BLOCKS.items()}
        memory = trip_memory(list(blocks.values()))
        points.append((block_imbalance(fitted, False), blocks["below"][0][1]))
    fitted = replace(fitted, trip=tuple(sorted(points)), trip_memory=memory)

    # Reservoir at the sampling instant: from empty, and after one converted frame. Its change
    # with the size of the droop (about 0.01 mV per mV) is left out.
    first = fronts[MID]
    if "empty" not in first:
        raise SimulationError("the mid-scale block has no charging phase to read VDEC from empty")
    if "again" not in first:
        raise SimulationError("the mid-scale block ended before its second sampling instant")
    armed, sampled = first["again"]
    reservoir = dict(after=sampled, droop=setup.vref - armed, empty=first["empty"])

    notes = dict(top_load=load, release=release, curvature=curvature, gain=gain, offset=offset, common=common,
                 trip=points, memory=memory, drivers=drivers, fronts=fronts, cases=cases, reservoir=reservoir,
                 beyond=beyond)
    return fitted, notes


def vdec_at_sampling(reservoir, droop):
    """VDEC at the sampling instant of a frame that follows a converted frame."""
    return reservoir["after"]
