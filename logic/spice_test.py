#!/usr/bin/env python3
"""Run quesar_ctrl in ngspice for three frames from reset, as sg13g2 cells or as RTL in d_cosim, and check it."""
import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "logic"))
import frames  # noqa: E402
import sim  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DESIGNS = {
    "cells": ROOT / "build/logic/quesar_ctrl.spice",
    "cosim": ROOT / "build/logic/quesar_ctrl_cosim.spice",
    "routed": ROOT / "build/logic/quesar_ctrl_routed.spice",
}
LOAD = "10f"
STEP = "1n"                 # the step is also the largest step ngspice takes, so it is kept coarse


def deck(kind, scenario, corner, step):
    stimulus = frames.sources(scenario)
    ports = " ".join(frames.INPUTS + frames.OUTPUTS)
    internal = [] if kind == "cosim" else ["xdut.control_clk"]
    saved = ["clk"] + frames.OUTPUTS + internal
    lines = [f"quesar_ctrl {kind} test: three frames from reset"]
    if "sg13g2_stdcell.spice" not in sim.header(sim.corners()[corner]):
        lines.append(f".include {CELLS}")
    lines += [
        f".include {DESIGNS[kind]}",
        ".option method=gear",
        "",
        "* SUPPLIES AND CLOCK",
        "Vdd vdd_logic 0 {vdd}",
        "Vdd_clock vdd_clock 0 {vdd}",
        f"Vclk clk_source 0 PULSE(0 {{vdd}} {frames.HALF - frames.EDGE / 2:.6e} {frames.EDGE:.3e} "
        f"{frames.EDGE:.3e} {frames.HALF - frames.EDGE:.6e} {frames.PERIOD:.6e})",
        "Xclk clk clk_source vdd_clock 0 sg13g2_buf_4",
        "",
        "* INPUTS",
    ]
    lines += [f"V{name} {name} 0 {text}" for name, text in stimulus.items()]
    lines += ["", "* DESIGN AND LOADS", f"Xdut {ports} vdd_logic 0 quesar_ctrl"]
    lines += [f"Cload_{name} {name} 0 {LOAD}" for name in frames.OUTPUTS]
    begin, end = scenario.start(1, 0), scenario.start(2, 0)
    lines += [
        "",
        ".control",
        "save " + " ".join(f"v({name})" for name in saved) + " i(Vdd)",
        f"tran {step} {scenario.stop:.6e}",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in saved),
        f"meas tran supply_current AVG i(Vdd) FROM={begin:.6e} TO={end:.6e}",
        "print supply_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def crossing(time, trace, level, after, rising):
    index = np.nonzero(time >= after)[0]
    for i in index[:-1]:
        low, high = trace[i], trace[i + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[i] + (level - low) / (high - low) * (time[i + 1] - time[i])
    return None


def delays(scenario, time, waves, vdd, kind):
    clk = waves["clk"]
    half = vdd / 2

    def after_edge(edge_time, name, rising):
        edge = crossing(time, clk, half, edge_time - 1e-9, True)
        moment = crossing(time, waves[name], half, edge_time - 1e-9, rising)
        return None if edge is None or moment is None else (moment - edge) * 1e12

    found = {
        "clk_to_trk_ps": after_edge(scenario.start(0, 0), "trk", True),
        "clk_to_dx7_ps": after_edge(scenario.start(0, 21), "dx7", True),
        "clk_to_clkc_fall_ps": after_edge(scenario.start(0, 21), "clkc", False),
        "clk_to_shr_ps": after_edge(scenario.start(0, 20), "shr", True),
    }
    if kind != "cosim":
        found["clk_to_control_clk_ps"] = after_edge(scenario.start(0, 21), "xdut.control_clk", True)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(DESIGNS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", default=STEP, help="transient step, which is also the largest step")
    args = parser.parse_args()

    design = DESIGNS[args.kind]
    if not design.exists():
        print(f"error: {design} is missing; build it first", file=sys.stderr)
        return 2

    limits = tomllib.loads(sim.LIMITS.read_text())
    vdd = {entry["name"]: entry["vdd"] for entry in limits["corner"]}[args.corner]
    scenario = frames.Scenario()
    text, saved = deck(args.kind, scenario, args.corner, args.step)
    deck_path = ROOT / "build/logic/decks" / f"ctrl_{args.kind}.sp"
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(text)

    folder = ROOT / "build/sim" / f"ctrl_{args.kind}" / args.corner
    (folder / "waves.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = sim.run(deck_path, args.corner, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr

    if result.returncode or not (folder / "waves.txt").exists():
        print(output[-3000:], file=sys.stderr)
        print(f"error: the {args.kind} simulation did not finish", file=sys.stderr)
        return 2

    time, waves = frames.read_waves(folder / "waves.txt", saved)
    faults = frames.check(scenario, time, waves, vdd)
    for fault in faults[:30]:
        print(fault)

    found = re.findall(r"^\s*supply_current\s*=\s*([-+0-9.eE]+)", output, re.M)
    current = float(found[-1]) if found else None
    simulated_us = scenario.stop * 1e6
    print(f"corner = {args.corner}")
    print(f"simulated_us = {simulated_us:.4f}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"cpu_s_per_us = {cpu / simulated_us:.2f}")
    for name, value in delays(scenario, time, waves, vdd, args.kind).items():
        print(f"{name} = {value:.1f}" if value is not None else f"error: {name} not measured")
    if args.kind != "cosim":
        if current is None:
            print("error: supply current not measured")
            return 2
        print(f"logic_power_uw = {-current * vdd * 1e6:.2f}")
    print(f"failures = {len(faults)}")
    return 0 if not faults else 1


if __name__ == "__main__":
    sys.exit(main())
