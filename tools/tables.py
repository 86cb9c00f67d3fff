#!/usr/bin/env python3
"""Build gm/ID and driver delay tables of sg13_lv_nmos and sg13_lv_pmos with ngspice at every corner."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH = 2.0
VDS = 0.6
GM_ID = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22]
DRIVER_WIDTHS = [0.3, 0.6, 1.2, 2.4, 4.8]
DRIVER_LOADS = [10, 30, 100, 300]


def junctions(width, length=0.13):
    # single finger, 0.34 um diffusion on each side
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def gmid_deck(kind):
    nmos = kind == "nmos"
    lines = [f"gm/ID sweep of sg13_lv_{kind}", "VG g 0 0", f"VD d 0 {VDS if nmos else -VDS}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"XM{index} d g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u {junctions(WIDTH)}")
        device = f"@n.xm{index}.nsg13_lv_{kind}"
        saves += [f"{device}[{name}]" for name in ("ids", "gm", "gds", "cgg")]
    sweep = "0 1.2 0.005" if nmos else "0 -1.2 -0.005"
    lines += [".control", "save " + " ".join(saves), f"dc VG {sweep}",
              "wrdata table.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_deck():
    lines = ["inverter delay into a capacitive load", "VS vdd 0 {vdd}",
             "VIN in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    for i, width in enumerate(DRIVER_WIDTHS):
        for j, load in enumerate(DRIVER_LOADS):
            node = f"o{i}_{j}"
            lines.append(f"XN{i}_{j} {node} in 0 0 sg13_lv_nmos w={width}u l=0.13u {junctions(width)}")
            lines.append(f"XP{i}_{j} {node} in vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u {junctions(2 * width)}")
            lines.append(f"CL{i}_{j} {node} 0 {load}f")
    lines += [".control", "tran 2p 12n", "let half = v(vdd)[0] / 2"]
    for i in range(len(DRIVER_WIDTHS)):
        for j in range(len(DRIVER_LOADS)):
            node = f"o{i}_{j}"
            lines.append(f"meas tran tf{i}_{j} trig v(in) val=$&half rise=1 targ v({node}) val=$&half fall=1")
            lines.append(f"meas tran tr{i}_{j} trig v(in) val=$&half fall=1 targ v({node}) val=$&half rise=1")
            lines.append(f"echo \"delay {i} {j} $&tf{i}_{j} $&tr{i}_{j}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_table(kind, folder):
    data = np.loadtxt(folder / "table.txt")
    vgs = np.abs(data[:, 0])
    out = [f"# sg13_lv_{kind}, W = {WIDTH} um, |VDS| = {VDS} V",
           "# L_um gm/ID_1/V  VGS_V  ID/W_uA/um  fT_GHz  gm/gds"]
    for index, length in enumerate(LENGTHS):
        base = 1 + 8 * index
        ids, gm, gds, cgg = (np.abs(data[:, base + 2 * k]) for k in range(4))
        valid = ids > 1e-12
        ratio = gm[valid] / ids[valid]
        for target in GM_ID:
            # strong inversion side of the curve: gm/ID falls as VGS rises
            order = np.argsort(ratio)
            if target < ratio.min() or target > ratio.max():
                continue
            at = np.interp(target, ratio[order], np.arange(len(ratio))[order])
            k = int(round(at))
            row = np.nonzero(valid)[0][k]
            ft = gm[row] / (2 * math.pi * cgg[row]) / 1e9
            out.append(f"{length:5.2f} {target:6.1f} {vgs[row]:7.3f} {ids[row] / WIDTH * 1e6:10.3f} "
                       f"{ft:7.2f} {gm[row] / gds[row]:7.1f}")
    return "\n".join(out) + "\n"


def driver_table(text):
    out = ["# inverter, Wp = 2 Wn, L = 0.13 um: 50% delay in ps (falling, rising output)",
           "# Wn_um load_fF t_fall_ps t_rise_ps"]
    for line in text.splitlines():
        if line.startswith("delay "):
            _, i, j, fall, rise = line.split()
            out.append(f"{DRIVER_WIDTHS[int(i)]:5.2f} {DRIVER_LOADS[int(j)]:6d} "
                       f"{float(fall) * 1e12:9.1f} {float(rise) * 1e12:9.1f}")
    if len(out) != 2 + len(DRIVER_WIDTHS) * len(DRIVER_LOADS):
        raise SystemExit("driver table incomplete: a delay measure failed")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "tables"))
    args = parser.parse_args()
    out = Path(args.out)
    jobs = []
    for corner in sim.corners():
        for kind in ("nmos", "pmos"):
            jobs.append((corner, kind))
        jobs.append((corner, "driver"))

    def one(job):
        corner, kind = job
        folder = out / "runs" / f"{kind}_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(driver_deck() if kind == "driver" else gmid_deck(kind))
        result = sim.run(deck, corner, folder)
        if result.returncode:
            raise SystemExit(f"ngspice failed for {kind} at {corner}; see {folder}/run.log")
        text = driver_table(result.stdout) if kind == "driver" else gmid_table(kind, folder)
        name = f"{'driver_delay' if kind == 'driver' else 'gmid_' + kind}_{corner}.txt"
        (out / name).write_text(f"# generated by tools/tables.py at {corner}\n" + text)
        return name

    with ThreadPoolExecutor(max_workers=4) as pool:
        for name in pool.map(one, jobs):
            print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
