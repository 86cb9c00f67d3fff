import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar import adc, measure, weights  # noqa: E402
from quesar_sim import characterize, runner, whole  # noqa: E402
from quesar.table import aux_value  # noqa: E402

# mid-scale twice (the first frame charges the reservoir from empty), quarter-scale, both ends
DC_SEQUENCE = ((0.0, False), (0.0, False), (-0.4, False), (0.784, False), (-0.784, False))
# every b1 b2 b3 case and every step-4 aux value, and the b1..b4 pattern that has none, at each capacitor corner
SWEEP_INPUTS = (-0.75, -0.45, -0.25, -0.05, 0.15, 0.35, 0.55, 0.65)
# Boundary runs, outside CI: four inputs over two LSB about the codes that the model once missed and
# about two more b1 b2 b3 case boundaries, each run led by a mid-scale frame that charges the reservoir.
BOUNDARY_CODES = (126, 897)
BOUNDARY_CASES = (3, 5)     # the first code of cases 011 and 101
BOUNDARY_OFFSETS = (-0.75, -0.25, 0.25, 0.75)
INPUT_LSB = 1.6 / 1024


def runs(sweep):
    """(name, sequence, reset) of each whole-ADC run. The sweep alternates compensation on and off
    frame by frame, four inputs a run: two runs side by side spend less on ramps and resets than
    four, and still end within the spec check's other long runs."""
    if not sweep:
        return [("adc", DC_SEQUENCE, whole.FULL_RESET)]
    found = []
    for index in range(2):
        chosen = SWEEP_INPUTS[4 * index:4 * index + 4]
        sequence = tuple((vin, off) for vin in chosen for off in (False, True))
        found.append((f"adc_{index}", sequence, whole.SHORT_RESET))
    return found


def lowest(predicate, low=-0.85, high=0.85, steps=40):
    """Lowest held input at which a predicate that is monotonic in the input turns true."""
    if predicate(low) or not predicate(high):
        raise ValueError("the predicate does not turn true between the ends of the search")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if predicate(middle) else (middle, high)
    return (low + high) / 2


def boundary_points(fitted, vdec):
    """Groups of held inputs about each boundary code's centre in the model, and about the model's
    input at which each boundary case begins."""
    def code(vin):
        return adc.convert(fitted, 0.6 + vin / 2, 0.6 - vin / 2, vdec).code

    def case(vin):
        return int(case_of(adc.convert(fitted, 0.6 + vin / 2, 0.6 - vin / 2, vdec).bits), 2)

    centres = [("code", target, (lowest(lambda v: code(v) >= target) + lowest(lambda v: code(v) > target)) / 2)
               for target in BOUNDARY_CODES]
    centres += [("case", target, lowest(lambda v: case(v) >= target)) for target in BOUNDARY_CASES]
    return [(kind, target, [round(centre + offset * INPUT_LSB, 6) for offset in BOUNDARY_OFFSETS])
            for kind, target, centre in centres]


def aux_steps(residue):
    """Steps 2, 3 and 4 in LSB, as fractions of step 1 (256 LSB): the steps that the auxiliary DAC
    corrects."""
    steps = [abs(residue[k] - residue[k - 1]) for k in (1, 2, 3, 4)]
    return [steps[k] / steps[0] * 256 for k in (1, 2, 3)]


def step_error(circuit, model):
    """Largest difference, in LSB, between circuit and model of steps 2, 3 and 4."""
    return max(abs(a - b) for a, b in zip(aux_steps(circuit), aux_steps(model)))


def case_of(bits):
    """The b1 b2 b3 case of a frame, which sets the auxiliary values of steps 2 and 3; with b4 it sets
    that of step 4."""
    return "".join(str(bit) for bit in bits[:3])


def prefix_of(bits):
    return "".join(str(bit) for bit in bits[:4])


def corrections(rows):
    """What each aux value adds to its step, circuit and model: the step with compensation less the
    step without, for the same input and b1..b4 (the sweep converts each input both ways)."""
    found = {}
    for on in (r for r in rows if r["compensation"]):
        for off in (r for r in rows if not r["compensation"] and r["input"] == on["input"] and r["prefix"] == on["prefix"]):
            bits = [int(b) for b in on["prefix"]]
            for step in (2, 3, 4):
                value = aux_value(step, bits)
                if value is None:
                    continue
                pair = [on["steps"][kind][step - 2] - off["steps"][kind][step - 2] for kind in ("circuit", "model")]
                found.setdefault((value, step), []).append(pair)
    table = []
    for (value, step), pairs in sorted(found.items()):
        circuit, model = (sum(pair[k] for pair in pairs) / len(pairs) for k in (0, 1))
        table.append((value, step, circuit, model, len(pairs)))
    return table


def compare(fitted, notes, vref, sequence, circuit):
    """Per frame of one run: circuit and model codes, the largest residue difference before a
    decision with the model taking the circuit's decisions, and the step error of the aux steps."""
    reservoir = notes["reservoir"]
    model_runs, model_vdec = adc.frames(fitted, [(vin, not off) for vin, off in sequence], reservoir["empty"],
                                        lambda droop: characterize.vdec_at_sampling(reservoir, droop), vref)
    rows = []
    for frame, ((vin, off), code, residue) in enumerate(zip(sequence, circuit["codes"], circuit["residues"])):
        row = dict(frame=frame + 1, input=vin, compensation=not off, circuit=code,
                   model=model_runs[frame].code, vdec_circuit=circuit["samples"][frame],
                   vdec_model=model_vdec[frame])
        if code is not None:
            bits = whole.bits_from(residue, code)
            forced = adc.convert(fitted, 0.6 + vin / 2, 0.6 - vin / 2, model_vdec[frame], not off, forced=bits)
            row["residue_error"] = max(abs(a - b) for a, b in zip(residue, forced.residue))
            row["step_error"] = step_error(residue, forced.residue)
            row["case"] = case_of(bits)
            row["prefix"] = prefix_of(bits)
            row["steps"] = dict(circuit=aux_steps(residue), model=aux_steps(forced.residue))
        rows.append(row)
    return rows


def read_or_run(setup, jobs, args, first):
    if args.reuse:
        return [(setup.folder / name / "run.log").read_text() for name, _, _ in jobs]
    return runner.run_many(setup, jobs, args.jobs, first=first)


def main():
    parser = argparse.ArgumentParser(description="whole-ADC codes of held inputs against the model")
    parser.add_argument("--sweep", action="store_true", help="eight inputs, compensation on and off")
    parser.add_argument("--boundary", action="store_true", help="inputs about the case boundaries, outside CI")
    parser.add_argument("--jobs", type=int, default=8, help="simulations at once")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the bench's folder")
    args = parser.parse_args()

    setup = runner.setup()
    base = characterize.base_design(setup)
    if not whole.COSIM.exists():
        raise SystemExit(f"{whole.COSIM} is missing: run 'make logic' first")
    # The comparator's memory runs cost some 3.5 minutes of CPU a corner. CI's dc_codes and sweep go
    # without them (the trip point held flat below mid-scale, no memory term); the boundary runs,
    # made where that matters most, and the model bench take them.
    characterised = characterize.jobs(setup, base, memory=args.boundary)
    if args.boundary:
        # the inputs follow from the fitted model, so its block runs go first
        texts = read_or_run(setup, characterised, args, ())
        fitted, notes = characterize.fit(setup, base, dict(zip([name for name, _, _ in characterised], texts)),
                                         setup.folder)
        groups = boundary_points(fitted, notes["reservoir"]["after"])
        chosen = [(f"adc_boundary_{index}", ((0.0, False),) + tuple((vin, False) for vin in points), whole.SHORT_RESET)
                  for index, (_, _, points) in enumerate(groups)]
        jobs = [(name, whole.deck(sequence, reset), ()) for name, sequence, reset in chosen]
        read_or_run(setup, jobs, args, {name for name, _, _ in chosen})
    else:
        chosen = runs(args.sweep)
        # the whole-ADC runs are the long ones: submitted first, and first to a free slot
        jobs = [(name, whole.deck(sequence, reset), ()) for name, sequence, reset in chosen] + characterised
        texts = read_or_run(setup, jobs, args, {name for name, _, _ in chosen})
        outputs = dict(zip([name for name, _, _ in jobs], texts))
        fitted, notes = characterize.fit(setup, base, outputs, setup.folder)
    print(f"model: held input gain {notes['gain']:.5f}, offset {notes['offset'] * 1e3:.3f} mV, common mode "
          f"{notes['common']:.4f} V, changed by {notes['release'] * 100:+.3f}% as the share opens; top-plate "
          f"transistor load {notes['top_load'] * 1e15:.2f} fF and {notes['curvature'] * 1e15:.1f} fF/V2 about the "
          "common mode")
    print("model: comparator trip point " + ", ".join(
        f"{volts * 1e3:+.3f} mV at imbalance {level:+.3f}" for level, volts in sorted(notes["trip"])))
    for vin, residue in notes["beyond"].items():
        print(f"model: the block frame at {vin:+.3f} V left {residue * 1e3:+.2f} mV at its last decision, beyond its "
              "trip-point ramp: the DAC does not reach that input, and the frame gives no trip point")
    if notes["memory"]:
        print("model: trip point shift after a previous decision " + ", ".join(
            f"{shift * 1e3:+.3f} mV at {overdrive * 1e3:+.1f} mV" for overdrive, shift in notes["memory"]))
    else:
        print("model: no memory runs, so no trip point shift after a previous decision")
    print("model: driver charge beyond the plate, fC: " + ", ".join(
        f"{kind}{size} {edge} {charge * 1e15:+.2f}" for (kind, size, edge), charge in sorted(notes["drivers"].items())))
    reservoir = notes["reservoir"]
    print(f"model: VDEC at sampling {reservoir['after'] * 1e3:.3f} mV after a converted frame "
          f"({reservoir['droop'] * 1e3:.1f} mV below VREF at ARM), {reservoir['empty'] * 1e3:.3f} mV from empty")
    vdec_typical = characterize.vdec_at_sampling(reservoir, 0.03)
    ideal = weights.ideal(fitted, vdec_typical)
    unit = fitted.split[-1]
    drawn = [(-a.coupling if against else a.coupling) for a, against in zip(fitted.aux, fitted.aux_against)]
    print("model: aux weights in Cu, ideal at this corner / drawn: " + ", ".join(
        f"{j}: {i / unit:+.3f} / {d / unit:+.3f}" for j, (i, d) in enumerate(zip(ideal, drawn))))

    rows, summary = [], []
    for name, sequence, reset in chosen:
        circuit = whole.published(setup.folder / name, setup.vdd, len(sequence), reset)
        found = compare(fitted, notes, setup.vref, sequence, circuit)
        rows += found
        summary.append(dict(run=name, frames=found))
        for row in found:
            mode = "on" if row["compensation"] else "off"
            head = f"{name} frame {row['frame']}: input {row['input']:+.4f} V comp {mode}: "
            vdec = f"VDEC at sampling {row['vdec_circuit'] * 1e3:.2f} / {row['vdec_model'] * 1e3:.2f} mV"
            if row["circuit"] is None:
                print(head + f"not marked by DRDY, model {row['model']}; {vdec}")
            else:
                print(head + f"circuit / model {row['circuit']} / {row['model']}, residue difference "
                      f"{row['residue_error'] * 1e3:.3f} mV; {vdec}")

    marked = [row for row in rows if row["circuit"] is not None]
    if not marked:
        raise runner.SimulationError("DRDY marked no frame")
    # a frame charged from empty may miss its recharge; every later one must be marked
    unmarked = sum(1 for row in rows if row["circuit"] is None and row["frame"] > 1)
    first = [row for row in rows if row["circuit"] is None and row["frame"] == 1]
    if first:
        print(f"note: {len(first)} first frame(s) after reset not marked, the reservoir charged from empty "
              "did not reach VREF within that tracking phase")
    label = "sweep" if args.sweep else "boundary" if args.boundary else "dc_codes"
    (setup.folder / f"{label}.json").write_text(json.dumps(dict(corner=setup.corner, runs=summary), indent=1))
    if args.boundary:
        for (kind, target, _), (name, _, _), run in zip(groups, chosen, summary):
            frames = run["frames"][1:]
            circuit = [row["circuit"] for row in frames]
            model = [row["model"] for row in frames]
            seen = sorted({code for code in circuit if code is not None})
            skipped = [code for low, high in zip(seen, seen[1:]) for code in range(low + 1, high)]
            about = f"code {target}" if kind == "code" else f"the start of case {target:03b}"
            print(f"{name}, about {about}: circuit {circuit}, model {model}; codes skipped between the circuit's "
                  f"codes: {skipped or 'none'}")
    print(f"max_error_lsb = {measure.worst_difference([(r['circuit'], r['model']) for r in marked]):.3f}")
    print(f"residue_error_mv = {max(r['residue_error'] for r in marked) * 1e3:.3f}")
    for case in sorted({row["case"] for row in marked}):
        for row in (r for r in marked if r["case"] == case):
            mode = "on" if row["compensation"] else "off"
            circuit, model = row["steps"]["circuit"], row["steps"]["model"]
            print(f"case b1..b4 {row['prefix']}, input {row['input']:+.4f} V, comp {mode}: steps 2, 3 and 4 circuit "
                  + " ".join(f"{step:.3f}" for step in circuit) + " LSB, model "
                  + " ".join(f"{step:.3f}" for step in model) + " LSB")
    table = corrections(marked)
    for value, step, circuit, model, count in table:
        print(f"aux value {value} in step {step}: correction circuit {circuit:+.3f} LSB, model {model:+.3f} LSB "
              f"({count} inputs)")
    if table:
        print(f"aux_correction_error_lsb = {max(abs(circuit - model) for _, _, circuit, model, _ in table):.3f}")
    print(f"aux_step_error_lsb = {max(r['step_error'] for r in marked):.3f}")
    print(f"aux_cases = {len({r['case'] for r in marked if r['compensation']})}")
    fourth = {aux_value(4, [int(bit) for bit in r['prefix']]) for r in marked if r['compensation']}
    print(f"aux4_values = {len(fourth - {None})}")
    print(f"clipped = {sum(1 for r in marked if r['circuit'] in (0, 1023))}")
    print(f"unmarked_frames = {unmarked}")


if __name__ == "__main__":
    runner.command(main, "dc_codes")
