import argparse
import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import adc, characterize, measure, runner, weights, whole  # noqa: E402

# mid-scale, quarter-scale and both ends of the specification's full scale
DC_INPUTS = (0.0, -0.4, 0.784, -0.784)
SWEEP_INPUTS = tuple(np.round(np.linspace(-0.77, 0.77, 8), 4))


def frame_of(time, sampling):
    """Index of the frame whose code DRDY marks at `time` (published 12 cycles after sampling)."""
    for index, instant in enumerate(sampling):
        if abs(time - instant - 12 * whole.CYCLE) < 2 * whole.CYCLE:
            return index
    raise runner.SimulationError(f"DRDY at {time * 1e6:.3f} us follows no sampling instant")


def step_error(circuit, model):
    """Largest difference, in LSB, between circuit and model of steps 2 and 3 as fractions of
    step 1: the steps that the auxiliary DAC corrects."""
    steps_circuit = [abs(circuit[k] - circuit[k - 1]) for k in (1, 2, 3)]
    steps_model = [abs(model[k] - model[k - 1]) for k in (1, 2, 3)]
    return max(abs(steps_circuit[k] / steps_circuit[0] - steps_model[k] / steps_model[0]) * 256
               for k in (1, 2))


def main():
    parser = argparse.ArgumentParser(description="whole-ADC codes of held inputs against the model")
    parser.add_argument("--sweep", action="store_true", help="eight inputs, compensation on and off")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("QUESAR_JOBS", "4")))
    parser.add_argument("--frames", type=int, help="frames after reset (default 3, or 2 with --sweep)")
    parser.add_argument("--inputs", help="comma-separated differential inputs in volts")
    parser.add_argument("--reuse", action="store_true", help="read the last runs' logs instead of simulating")
    args = parser.parse_args()

    setup = runner.setup(args.corner)
    frames = args.frames or (2 if args.sweep else 3)
    if args.inputs:
        cases = [(float(v), False) for v in args.inputs.split(",")]
    elif args.sweep:
        cases = [(v, off) for off in (False, True) for v in SWEEP_INPUTS]
    else:
        cases = [(v, False) for v in DC_INPUTS]

    jobs = [characterize.frontend_job(setup), characterize.reservoir_job(setup)]
    for index, (vin, off) in enumerate(cases):
        jobs.append((f"adc_{index}", whole.deck(vin, off, frames), ()))
    for name, body, _ in jobs:
        if name.startswith("adc") and not whole.COSIM.exists():
            raise SystemExit(f"{whole.COSIM} is missing: run 'make logic' first")
    if args.reuse:
        outputs = [(setup.folder / name / "run.log").read_text() for name, _, _ in jobs]
    else:
        outputs = runner.run_many(setup, jobs, args.jobs)

    front = characterize.parse_frontend(outputs[0])
    reservoir = characterize.parse_reservoir(outputs[1], setup.vref)
    fitted, notes = characterize.fit(setup, front, reservoir)
    fitted = replace(fitted, front=(notes["front_gain"], notes["front_offset"], notes["front_cm"]))
    print(f"model: top-plate transistor load {notes['top_mos'] * 1e15:.2f} fF, front-end gain "
          f"{notes['front_gain']:.5f}, offset {notes['front_offset'] * 1e3:.3f} mV, "
          f"common mode {notes['front_cm']:.4f} V; first step draws {notes['step_charge'] * 1e15:.2f} fC "
          f"from a stiff VDEC ({notes['model_step_charge'] * 1e15:.2f} fC in the model)")
    print("model: VDEC at sampling " + ", ".join(
        f"{v:.5f} V" for v in reservoir["after"]) + f" after 25 and 45 mV droops, {reservoir['empty']:.5f} V from empty")

    vdec_typical = characterize.vdec_at_sampling(reservoir, 0.03)
    ideal = weights.ideal(fitted, vdec_typical)
    unit = fitted.split[-1]
    drawn = [(-a.coupling if against else a.coupling) for a, against in zip(fitted.aux, fitted.aux_against)]
    print("model: aux weights in Cu, ideal at this corner / drawn: " + ", ".join(
        f"{j}: {i / unit:+.3f} / {d / unit:+.3f}" for j, (i, d) in enumerate(zip(ideal, drawn))))

    pairs, clipped, step_errors, summary = [], 0, [], []
    for index, (vin, off) in enumerate(cases):
        circuit = whole.published(setup.folder / f"adc_{index}", setup.vdd)
        if not circuit["codes"]:
            raise runner.SimulationError(f"input {vin:+.4f} V: no code was published (DRDY never rose)")
        count = len(circuit["sampling"])
        model_codes, model_vdec = adc.frames(
            fitted, 0.6 + vin / 2, 0.6 - vin / 2, count, reservoir["empty"],
            lambda droop: characterize.vdec_at_sampling(reservoir, droop), setup.vref, not off)
        found = []
        drdy_times = circuit["drdy"]
        for time, code in zip(drdy_times, circuit["codes"]):
            frame = frame_of(time, circuit["sampling"])
            found.append((frame, code, model_codes[frame]))
            pairs.append((code, model_codes[frame]))
            if code in (0, 1023):
                clipped += 1
        summary.append(dict(input=vin, compensation=not off, frames=[
            dict(frame=f + 1, circuit=c, model=m) for f, c, m in found]))
        text = ", ".join(f"frame {f + 1}: {c} / {m}" for f, c, m in found)
        for frame, residue in enumerate(circuit["residues"]):
            model_run = adc.convert(fitted, 0.6 + vin / 2, 0.6 - vin / 2, model_vdec[frame], not off)
            step_errors.append(step_error(residue, model_run.residue))
        vdec_text = ", ".join(f"{v * 1e3:.2f}" for v in circuit["samples"])
        print(f"input {vin:+.4f} V comp {'off' if off else 'on'}: circuit / model {text}; "
              f"VDEC at sampling {vdec_text} mV (model first {model_vdec[0] * 1e3:.2f})")
    (setup.folder / ("sweep.json" if args.sweep else "dc_codes.json")).write_text(
        json.dumps(dict(corner=setup.corner, inputs=summary), indent=1))
    print(f"max_error_lsb = {measure.worst_difference(pairs):.3f}")
    if step_errors:
        print(f"aux_step_error_lsb = {max(step_errors):.3f}")
    print(f"clipped = {clipped}")


if __name__ == "__main__":
    try:
        main()
    except runner.SimulationError as error:
        print(f"dc_codes: {error}", file=sys.stderr)
        sys.exit(1)
