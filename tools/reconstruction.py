"""Choose the reconstruction weights of each b1 b2 b3 case from the fitted models of a model-bench
run at every corner, and write them into the RTL.

    python3 tools/reconstruction.py [--runs build/signoff/quesar/spec] [--write]

A slow ramp through each corner's model (its fitted design without the mismatch draw, VDEC as after
a converted frame) gives the level that each frame's decisions stand for. A least-squares fit gives,
per case, a base and the weights of b4..b10; the table takes the midpoint of each over the corners,
in 1/32 LSB. Rounding the fractional level to ten bits can skip a code where two levels straddle two
rounding points, so each case's base is then moved by up to half an LSB to the position with the
fewest missing codes over the corners' ramps, and the least INL among those. With --write the table
replaces the CASE TABLE function of rtl/quesar_ctrl.sv.
"""
import argparse
import pickle
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from quesar import linearity, weights  # noqa: E402
from quesar.table import CASED, FRACTION, LIFT, CaseTable, reconstruct  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RTL = ROOT / "rtl" / "quesar_ctrl.sv"
PER_LSB = 16
SPAN = 1.06                  # the ramp overdrives both ends of the DAC's range, which is wider than full scale
BASE_BITS, WEIGHT_BITS = 16, 12
REGION = re.compile(r"(  // CASE TABLE\n).*?(  endfunction\n)", re.DOTALL)


def ramp(path, workers):
    with open(path, "rb") as source:
        found = pickle.load(source)
    model = replace(found["model"], mismatch=None)
    half = found["vref"] * SPAN
    inputs = np.linspace(-half, half, int(1024 * SPAN * PER_LSB))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(partial(weights.ramp_point, model, vdec=found["vdec"]), inputs, chunksize=64))
    bits = np.array([point[0] for point in points])
    return bits, np.array([point[1] for point in points]), np.array([point[2] for point in points])


def statistics(bits, table):
    """Missing codes and the largest INL of a ramp's codes through a table, ends left out."""
    codes = [reconstruct(list(row), table) for row in bits]
    dnl, inl = linearity.histogram(codes)
    return int(np.sum(dnl <= -1 + 1e-9)), float(np.max(np.abs(inl))), float(dnl.min())


def table_dac(table, inputs):
    """Decisions of inputs (LSB from mid-scale) through the drooping DAC that a case table stands
    for, with an ideal comparator: the DAC of the RTL ramp test with compensation on."""
    steps = np.array(table.weights, dtype=float) / (2 * FRACTION)
    middle = [np.array(table.base, dtype=float) / FRACTION - 511.5 + steps.sum(axis=1)]
    for _ in range(3):
        middle.insert(0, (middle[0][0::2] + middle[0][1::2]) / 2)
    inputs = np.asarray(inputs, dtype=float)
    prefix = np.zeros(len(inputs), dtype=int)
    bits = []
    for k in range(3):
        decision = (inputs > middle[k][prefix]).astype(int)
        bits.append(decision)
        prefix = 2 * prefix + decision
    level = middle[3][prefix].copy()
    for k in range(len(CASED)):
        decision = (inputs > level).astype(int)
        bits.append(decision)
        level += (2 * decision - 1) * steps[prefix, k]
    bits.append((inputs > level).astype(int))
    return np.column_stack(bits)


def place(table, ramps, reach=FRACTION // 2):
    """Move each case's base to the fewest missing codes over the ramps and through the table's
    own DAC, then the least INL over the ramps."""
    inputs = np.arange(-514 * PER_LSB, 514 * PER_LSB) / PER_LSB + 0.5 / PER_LSB
    base = list(table.base)
    for _ in range(2):
        for index in range(8):
            tried = []
            for shift in range(-reach, reach + 1):
                trial = base.copy()
                trial[index] = table.base[index] + shift
                candidate = CaseTable(base=tuple(trial), weights=table.weights)
                found = [statistics(bits, candidate) for bits in ramps]
                own = statistics(table_dac(candidate, inputs), candidate)
                tried.append((sum(f[0] for f in found) + own[0], max(f[1] for f in found), abs(shift), shift))
            base[index] = table.base[index] + min(tried)[3]
    return CaseTable(base=tuple(base), weights=table.weights)


def function_text(table, corners):
    width = BASE_BITS + WEIGHT_BITS * len(CASED)
    lines = ["  // CASE TABLE\n",
             f"  // written by tools/reconstruction.py from the model's runs at {', '.join(corners)}; do not edit\n",
             f"  function automatic logic [{width - 1}:0] case_row(input logic [2:0] index);\n",
             "    case (index)\n"]
    for index in range(8):
        fields = [f"{BASE_BITS}'d{table.base[index] + LIFT * FRACTION}"] + [f"{WEIGHT_BITS}'d{w}" for w in table.weights[index]]
        label = "default" if index == 7 else f"3'd{index}"
        lines.append(f"      {label + ':':9s}case_row = {{{', '.join(fields)}}};\n")
    lines += ["    endcase\n", "  endfunction\n"]
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "quesar" / "spec")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--write", action="store_true", help="write the table into rtl/quesar_ctrl.sv")
    args = parser.parse_args()

    fits, ramps = {}, []
    for corner in CORNERS:
        path = args.runs / "model" / corner / "model.pickle"
        if not path.exists():
            raise SystemExit(f"{path}: missing; run the model bench at {corner} first")
        bits, levels, step_one = ramp(path, args.workers)
        fits[corner] = weights.fit_cases(bits, levels, step_one)
        ramps.append(bits)

    bases = np.array([fits[corner][0] for corner in CORNERS])
    steps = np.array([fits[corner][1] for corner in CORNERS])
    middle = weights.quantize((bases.max(0) + bases.min(0)) / 2, (steps.max(0) + steps.min(0)) / 2)
    table = place(middle, ramps)

    print("case  base (LSB)  weights of b4..b10 (LSB)                      widest spread over the corners (LSB)")
    for index in range(8):
        spread = max(np.ptp(bases[:, index]), np.ptp(steps[:, index, :], axis=0).max())
        row = " ".join(f"{w / FRACTION:7.3f}" for w in table.weights[index])
        print(f"{index:03b}   {table.base[index] / FRACTION:9.3f}   {row}   {spread:.3f}")
    for corner, bits in zip(CORNERS, ramps):
        missing, inl, dnl = statistics(bits, table)
        print(f"{corner}: ramp of {PER_LSB} points per LSB, missing codes {missing}, DNL from {dnl:+.2f} LSB, "
              f"largest INL {inl:.2f} LSB")
    inputs = np.arange(-514 * PER_LSB, 514 * PER_LSB) / PER_LSB + 0.5 / PER_LSB
    missing, inl, dnl = statistics(table_dac(table, inputs), table)
    print(f"the table's own DAC: missing codes {missing}, DNL from {dnl:+.2f} LSB, largest INL {inl:.2f} LSB")

    if args.write:
        text = RTL.read_text()
        text, count = REGION.subn(lambda _: function_text(table, CORNERS), text)
        if count != 1:
            raise SystemExit(f"{RTL}: the CASE TABLE function was not found once")
        RTL.write_text(text)
        print(f"wrote {RTL.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
