#!/usr/bin/env python3
"""Compile quesar_ctrl for Icarus and write a SPICE subcircuit that runs it in ngspice's d_cosim."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))
import frames  # noqa: E402

OUT = ROOT / "build" / "logic"
DIGITAL_DELAY = "10p"       # adc_bridge and d_cosim delay; XSPICE would otherwise add 1 ns to each
EDGE = "50p"


def compile_rtl(binary, aux_against):
    timescale = OUT / "cosim_timescale.sv"
    timescale.write_text("`timescale 1ps/1ps\n")
    command = ["iverilog", "-g2012", "-s", "quesar_ctrl", "-o", str(binary)]
    if aux_against is not None:
        command.append(f"-Pquesar_ctrl.AUX_AGAINST={aux_against}")
    command += [str(timescale), str(ROOT / "rtl/quesar_ctrl.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(result.stdout + result.stderr + "error: RTL did not compile")


def subcircuit(binary):
    received = [name if name == "clk" else f"r_{name}" for name in frames.INPUTS]
    digital_in = [f"d_{name}" for name in frames.INPUTS]
    digital_out = [f"d_{name}" for name in frames.OUTPUTS]
    bridged = [f"a_{name}" for name in frames.OUTPUTS]
    lines = [
        "* quesar_ctrl as RTL in d_cosim, with a kit cell on every pin but the clock",
        f".subckt quesar_ctrl {' '.join(frames.INPUTS + frames.OUTPUTS)} VDD VSS",
        "",
        "* INPUT RECEIVERS AND BRIDGES, threshold at half the supply",
        "* Each pin is sensed behind a kit buffer: with bare pins, ngspice stopped with a too-small time",
        "* step at a clock edge. The clock is the exception: it reaches only this logic, and the",
        "* whole-ADC runs drive it from an ideal source, because buffered clock edges cost them most of",
        "* their time points and moved no analog node.",
    ]
    lines += [f"Xreceive_{name} r_{name} {name} VDD VSS sg13g2_buf_1" for name in frames.INPUTS if name != "clk"]
    lines += [
        f"Ain [{' '.join(received)}] [{' '.join(digital_in)}] quesar_ctrl_in",
        f".model quesar_ctrl_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={DIGITAL_DELAY} fall_delay={DIGITAL_DELAY}",
        "",
        "* RTL",
        f"Artl [{' '.join(digital_in)}] [{' '.join(digital_out)}] quesar_ctrl_rtl",
        f'.model quesar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{binary}"] delay={DIGITAL_DELAY}',
        "",
        "* OUTPUT BRIDGES AND DRIVERS",
        "* The bridge drives each output's complement into a kit inverter, the output stage of a flop,",
        "* which halves the transistors that a buffer would cost.",
        f"Aout [{' '.join(digital_out)}] [{' '.join(bridged)}] quesar_ctrl_out",
        f".model quesar_ctrl_out dac_bridge out_low={{vdd}} out_high=0 t_rise={EDGE} t_fall={EDGE}",
    ]
    lines += [f"Xdrive_{name} {name} a_{name} VDD VSS sg13g2_inv_1" for name in frames.OUTPUTS]
    lines.append(".ends quesar_ctrl")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--aux-against", help="Icarus override of AUX_AGAINST, such as 13'b0000110001010")
    parser.add_argument("--out", default=OUT / "quesar_ctrl_cosim.spice")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    binary = OUT / "quesar_ctrl_cosim.vvp"
    compile_rtl(binary, args.aux_against)
    Path(args.out).write_text(subcircuit(binary))
    print(f"{args.out}: runs {binary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
