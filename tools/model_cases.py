"""Write the model's frames that the RTL bench replays: decisions, aux selection and code.

    python3 tools/model_cases.py

converts a set of held inputs with the model at the typical capacitor corner (no simulation, the
cells' own capacitors with the characterisation's first guess of the top-plate transistor load)
and writes tests/cases/logic/model_frames.txt: inputs across the range with compensation on and
off in turn, then a pair of inputs on either side of every b1 b2 b3 case boundary, each with
compensation on and off. logic_tb drives the comparator outputs with each frame's decisions and
the compensation-off pin with its flag, and checks ax, ay and DOUT.
"""
import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar import adc  # noqa: E402
from quesar_sim import characterize, design  # noqa: E402
from quesar.table import aux_value  # noqa: E402

OUT = ROOT / "tests" / "cases" / "logic" / "model_frames.txt"
VREF = 0.8
COMMON = 0.6
# both ends a little past full scale, so that DOUT clips, and 46 inputs between
INPUTS = tuple(float(v) for v in np.round(np.linspace(-0.82, 0.82, 48), 5))
BESIDE = 0.4e-3             # volts either side of a case boundary, about a quarter of an LSB


def aux_masks(bits, against):
    """ax and ay as the model switches them: value j of step 2, 3 or 4 on the side that the decision
    raised, or on the other side when the value switches against its step."""
    ax = ay = 0
    for step in (2, 3, 4):
        value = aux_value(step, bits)
        if value is None:
            continue
        raised_p = bool(bits[step - 1]) != against[value]
        if raised_p:
            ax |= 1 << value
        else:
            ay |= 1 << value
    return ax, ay


def case_of(model, vin):
    bits = adc.convert(model, COMMON + vin / 2, COMMON - vin / 2, VREF).bits
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def boundaries(model, steps=40):
    """Held inputs at which the b1 b2 b3 case changes, found by halving between the inputs of a
    coarse scan."""
    scan = np.linspace(-0.8, 0.8, 65)
    cases = [case_of(model, vin) for vin in scan]
    found = []
    for low, high, first, second in zip(scan, scan[1:], cases, cases[1:]):
        if first == second:
            continue
        for _ in range(steps):
            middle = (low + high) / 2
            if case_of(model, middle) == first:
                low = middle
            else:
                high = middle
        found.append(round(float((low + high) / 2), 6))
    if len(found) != 7:
        raise SystemExit(f"{len(found)} case boundaries found, not 7")
    return found


def frame(model, vin, comp_off):
    run = adc.convert(model, COMMON + vin / 2, COMMON - vin / 2, VREF, compensate=not comp_off)
    ax, ay = (0, 0) if comp_off else aux_masks(run.bits, model.aux_against)
    return (vin, run.bits, comp_off, run.code, ax, ay)


def frames(model):
    rows = [frame(model, vin, index % 2 == 1) for index, vin in enumerate(INPUTS)]
    for boundary in boundaries(model):
        for vin in (boundary - BESIDE, boundary + BESIDE):
            rows += [frame(model, round(vin, 6), comp_off) for comp_off in (False, True)]
    return rows


def main():
    parser = argparse.ArgumentParser(description="the model's frames for the RTL bench")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    base = design.from_netlist("typ")
    model = replace(base, top_parasitic=base.top_parasitic + characterize.GUESS_TOP_LOAD)
    lines = [
        "# written by tools/model_cases.py; do not edit by hand",
        "# decisions b1..b11 (1: P higher), comp_off, expected DOUT, ax, ay (hex), held input in volts",
    ]
    for vin, bits, comp_off, code, ax, ay in frames(model):
        lines.append(f"{''.join(map(str, bits))} {int(comp_off)} {code} {ax:04x} {ay:04x} {vin:+.6f}")
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}: {len(lines) - 2} frames")


if __name__ == "__main__":
    main()
