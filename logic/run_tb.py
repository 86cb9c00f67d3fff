#!/usr/bin/env python3
"""Compile and run one Icarus testbench of quesar_ctrl and print its figures, ending with its closing figure."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "logic" / "tb"
ROUTED = "build/logic/flow/results/ihp-sg13g2/quesar_ctrl/base/6_final.v"
MODEL_FRAMES = ROOT / "tests" / "cases" / "logic" / "model_frames.txt"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# name: (testbench, design sources, defines, closing figure)
BENCHES = {
    "ramp": ("ramp_tb", ["rtl/quesar_ctrl.sv"], [], "failures"),
    "bench": ("logic_tb", ["rtl/quesar_ctrl.sv"], [], "failures"),
    "reset": ("reset_tb", ["rtl/quesar_ctrl.sv"], [], "unknown_outputs"),
    "gl_bench": ("logic_tb", ["build/logic/quesar_ctrl.v"], ["GATE_LEVEL"], "failures"),
    "gl_reset": ("reset_tb", ["build/logic/quesar_ctrl.v"], ["GATE_LEVEL"], "unknown_outputs"),
    "routed_bench": ("logic_tb", [ROUTED], ["GATE_LEVEL"], "failures"),
    "routed_reset": ("reset_tb", [ROUTED], ["GATE_LEVEL"], "unknown_outputs"),
}


def aux_against():
    text = (ROOT / "rtl/quesar_ctrl.sv").read_text()
    match = re.search(r"parameter\s+logic\s*\[12:0\]\s*AUX_AGAINST\s*=\s*(13'[bdh][0-9a-fA-F_]+)", text)
    if not match:
        raise SystemExit("AUX_AGAINST default not found in rtl/quesar_ctrl.sv")
    return match.group(1)


def command(name):
    bench, sources, defines, _ = BENCHES[name]
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    flags = [f"-D{define}" for define in defines]
    files = [str(ROOT / "rtl/tb" / f"{bench}.sv")] + [str(ROOT / source) for source in sources]
    if "GATE_LEVEL" in defines:
        # the netlist has no parameter left, so the bench is told the value that was synthesised
        flags.append(f"-DAUX_AGAINST_VALUE={aux_against()}")
        files += [str(CELL_MODELS / "sg13g2_udp.v"), str(CELL_MODELS / "sg13g2_stdcell.v")]
    binary = folder / f"{bench}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), "-s", bench] + flags + files
    run_line = ["vvp", "-n", str(binary)]
    if bench == "logic_tb":
        run_line.append(f"+model_frames={MODEL_FRAMES}")
    return folder, compile_line, run_line


def closing_value(lines, figure):
    """N of the closing 'FIGURE = N' line, which must appear once, as the last line of the log."""
    pattern = re.compile(rf"{re.escape(figure)} = (\d+)")
    closing = [line.strip() for line in lines if pattern.fullmatch(line.strip())]
    if len(closing) != 1:
        raise ValueError(f"{len(closing)} closing '{figure} = N' lines, expected exactly one")
    if lines[-1].strip() != closing[0]:
        raise ValueError(f"'{closing[0]}' is not the last line")
    return int(pattern.fullmatch(closing[0]).group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--require-clean", action="store_true",
                        help="exit 1 unless the closing figure is 0, for checks that no signoff row judges")
    args = parser.parse_args()
    figure = BENCHES[args.bench][3]

    for source in BENCHES[args.bench][1]:
        if not (ROOT / source).exists():
            print(f"error: {source} is missing", file=sys.stderr)
            return 2

    folder, compile_line, run_line = command(args.bench)
    built = subprocess.run(compile_line, cwd=folder, capture_output=True, text=True)
    if built.returncode:
        print(built.stdout + built.stderr, file=sys.stderr)
        print(f"error: {args.bench} did not compile", file=sys.stderr)
        return 2

    result = subprocess.run(run_line, cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if lines:
        print("\n".join(lines))
    if result.returncode:
        print(result.stderr, file=sys.stderr)
        print(f"error: {args.bench} stopped with exit status {result.returncode}", file=sys.stderr)
        return 2
    try:
        value = closing_value(lines, figure)
    except ValueError as error:
        print(result.stderr, file=sys.stderr)
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 2

    # signoff judges the closing figure of the benches that its rows name
    if args.require_clean and value:
        print(f"error: {args.bench} ended with {figure} = {value}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
