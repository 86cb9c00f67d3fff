import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import adc, characterize, measure, runner, weights, whole  # noqa: E402

# mid-scale twice (the first frame charges the reservoir from empty), quarter-scale, both ends
DC_SEQUENCE = ((0.0, False), (0.0, False), (-0.4, False), (0.784, False), (-0.784, False))
SWEEP_INPUTS = tuple(float(v) for v in np.round(np.linspace(-0.77, 0.77, 8), 4))


def runs(sweep):
    """(name, sequence, reset) of each whole-ADC run. The sweep alternates compensation on and off
    frame by frame, two inputs a run, so that its four runs go side by side and none is longer than
    the dc_codes run."""
    if not sweep:
        return [("adc", DC_SEQUENCE, whole.FULL_RESET)]
    found = []
    for index in range(4):
        chosen = SWEEP_INPUTS[2 * index:2 * index + 2]
        sequence = tuple((vin, off) for vin in chosen for off in (False, True))
        found.append((f"adc_{index}", sequence, whole.SHORT_RESET))
    return found


def step_error(circuit, model):
    """Largest difference, in LSB, between circuit and model of steps 2 and 3 as fractions of
    step 1: the steps that the auxiliary DAC corrects."""
    steps_circuit = [abs(circuit[k] - circuit[k - 1]) for k in (1, 2, 3)]
    steps_model = [abs(model[k] - model[k - 1]) for k in (1, 2, 3)]
    return max(abs(steps_circuit[k] / steps_circuit[0] - steps_model[k] / steps_model[0]) * 256
               for k in (1, 2))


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
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description="whole-ADC codes of held inputs against the model")
    parser.add_argument("--sweep", action="store_true", help="eight inputs, compensation on and off")
    parser.add_argument("--jobs", type=int, default=8, help="simulations at once")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the bench's folder")
    args = parser.parse_args()

    setup = runner.setup()
    base = characterize.base_design(setup)
    chosen = runs(args.sweep)
    if not whole.COSIM.exists():
        raise SystemExit(f"{whole.COSIM} is missing: run 'make logic' first")
    jobs = characterize.jobs(setup, base)
    jobs += [(name, whole.deck(sequence, reset), ()) for name, sequence, reset in chosen]
    if args.reuse:
        texts = [(setup.folder / name / "run.log").read_text() for name, _, _ in jobs]
    else:
        texts = runner.run_many(setup, jobs, args.jobs)
    outputs = dict(zip([name for name, _, _ in jobs], texts))

    fitted, notes = characterize.fit(setup, base, outputs, setup.folder)
    print(f"model: held input gain {notes['gain']:.5f}, offset {notes['offset'] * 1e3:.3f} mV, common mode "
          f"{notes['common']:.4f} V, changed by {notes['release'] * 100:+.3f}% as the share opens; top-plate "
          f"transistor load {notes['top_load'] * 1e15:.2f} fF and {notes['curvature'] * 1e15:.1f} fF/V2 about the "
          "common mode")
    print("model: comparator trip point " + ", ".join(
        f"{volts * 1e3:+.3f} mV at imbalance {level:+.3f}" for level, volts in sorted(notes["trip"])))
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
    (setup.folder / ("sweep.json" if args.sweep else "dc_codes.json")).write_text(
        json.dumps(dict(corner=setup.corner, runs=summary), indent=1))
    print(f"max_error_lsb = {measure.worst_difference([(r['circuit'], r['model']) for r in marked]):.3f}")
    print(f"residue_error_mv = {max(r['residue_error'] for r in marked) * 1e3:.3f}")
    print(f"aux_step_error_lsb = {max(r['step_error'] for r in marked):.3f}")
    print(f"clipped = {sum(1 for r in marked if r['circuit'] in (0, 1023))}")
    print(f"unmarked_frames = {unmarked}")


if __name__ == "__main__":
    runner.command(main, "dc_codes")
