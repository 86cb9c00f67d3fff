#!/usr/bin/env python3
"""Compile and run one Icarus testbench of quesar_ctrl, and fail unless its closing figure is clean."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "logic" / "tb"
ROUTED = "build/logic/flow/results/ihp-sg13g2/quesar_ctrl/base/6_final.v"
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
    match = re.search(r"parameter\s+logic\s*\[5:0\]\s*AUX_AGAINST\s*=\s*(6'[bdh][0-9a-fA-F_]+)", text)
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
    return folder, compile_line, ["vvp", "-n", str(binary)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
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
    closing = [line for line in lines if re.fullmatch(rf"{figure} = \d+", line.strip())]
    body = [line for line in lines if not re.fullmatch(rf"{figure} = \d+", line.strip())]
    if body:
        print("\n".join(body))
    if result.returncode or len(closing) != 1 or lines[-1].strip() != closing[0].strip():
        print(result.stderr, file=sys.stderr)
        print(f"error: {args.bench} ended without exactly one closing '{figure} = N' line", file=sys.stderr)
        return 2
    print(closing[0].strip())
    return 0 if closing[0].strip() == f"{figure} = 0" else 1


if __name__ == "__main__":
    sys.exit(main())
