#!/usr/bin/env python3
"""Build gm/ID and inverter delay tables of sg13_lv_nmos and sg13_lv_pmos at every corner through signoff sim."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quesar.toml"
RUNS = ROOT / "build" / "signoff" / "tables"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# the decks in benches/tables hold the same sizes
LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH = 2.0
VDS = 0.6
GM_ID = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22]
DRIVER_WIDTHS = [0.3, 0.6, 1.2, 2.4, 4.8]
DRIVER_LOADS = [10, 30, 100, 300]

GMID_BENCHES = {"nmos": "table_gmid_nmos", "pmos": "table_gmid_pmos"}
DRIVER_BENCH = "table_driver"
QUANTITIES = ("ids", "gm", "gds", "cgg")
CURRENT_FLOOR = 1e-12


class TableError(Exception):
    pass


# WRDATA
def read_wrdata(path, count):
    """The sweep and `count` vectors of an ngspice wrdata file, which holds a scale and value column per vector."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    if not path.read_text().strip():
        raise TableError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise TableError(f"{path}: expected {2 * count} columns and two rows or more, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    sweep = data[:, 0]
    if not np.all(data[:, 0::2] == sweep[:, None]):
        raise TableError(f"{path}: the scale columns disagree")
    return sweep, data[:, 1::2]


# GM/ID
def gmid_rows(sweep, vectors, lengths=LENGTHS, width=WIDTH, targets=GM_ID):
    """Rows of (L, gm/ID, VGS, ID/W in uA/um, fT in GHz, gm/gds), one device per length in wrdata order."""
    if vectors.shape[1] != len(QUANTITIES) * len(lengths):
        raise TableError(f"expected {len(QUANTITIES) * len(lengths)} vectors, found {vectors.shape[1]}")
    vgs = np.abs(sweep)
    rows = []
    for index, length in enumerate(lengths):
        ids, gm, gds, cgg = (np.abs(vectors[:, len(QUANTITIES) * index + k]) for k in range(len(QUANTITIES)))
        conducting = np.nonzero(ids > CURRENT_FLOOR)[0]
        if len(conducting) < 2:
            raise TableError(f"L = {length} um carries no current over the sweep")
        ratio = gm[conducting] / ids[conducting]

        # Only the strong-inversion side is used, from the peak of gm/ID up in VGS, because leakage
        # at the low end of the sweep can give a second crossing of the same gm/ID.
        peak = int(np.argmax(ratio))
        found = 0
        for target in targets:
            below = np.nonzero(ratio[peak:] <= target)[0]
            if ratio[peak] < target or len(below) == 0:
                continue
            upper = peak + int(below[0])
            lower = upper - 1
            fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])

            def at(values):
                first, second = values[conducting[lower]], values[conducting[upper]]
                return first + fraction * (second - first)

            rows.append((length, float(target), at(vgs), at(ids) / width * 1e6,
                         at(gm) / (2 * math.pi * at(cgg)) / 1e9, at(gm) / at(gds)))
            found += 1
        if not found:
            raise TableError(f"L = {length} um reaches none of the gm/ID targets")
    return rows


def gmid_table(kind, path):
    sweep, vectors = read_wrdata(path, len(QUANTITIES) * len(LENGTHS))
    lines = [f"# sg13_lv_{kind}, W = {WIDTH} um, |VDS| = {VDS} V",
             "# L_um gm/ID_1/V  VGS_V  ID/W_uA/um  fT_GHz  gm/gds"]
    for length, target, vgs, density, ft, gain in gmid_rows(sweep, vectors):
        lines.append(f"{length:5.2f} {target:6.1f} {vgs:7.3f} {density:10.3f} {ft:7.2f} {gain:7.1f}")
    return "\n".join(lines) + "\n"


# DRIVER DELAY
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Every `name = number` line of a run log; a name printed twice or a value that is not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(number):
            raise TableError(f"figure {name} is {value}")
        if name in found:
            raise TableError(f"figure {name} is printed twice")
        found[name] = number
    return found


def driver_name(edge, width, load):
    return f"{edge}_w{width:g}_c{load}_ps".replace(".", "p")


def driver_rows(figures):
    """Rows of (Wn, load, falling and rising delay in ps), one for every width and load of the deck."""
    rows = []
    for width in DRIVER_WIDTHS:
        for load in DRIVER_LOADS:
            names = [driver_name(edge, width, load) for edge in ("fall", "rise")]
            missing = [name for name in names if name not in figures]
            if missing:
                raise TableError(f"figure {missing[0]} is missing")
            rows.append((width, load, figures[names[0]], figures[names[1]]))
    return rows


def driver_table(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    lines = ["# inverter, Wp = 2 Wn, L = 0.13 um: 50% delay in ps (falling, rising output)",
             "# Wn_um load_fF t_fall_ps t_rise_ps"]
    for width, load, fall, rise in driver_rows(read_figures(path.read_text())):
        lines.append(f"{width:5.2f} {load:6d} {fall:9.1f} {rise:9.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()
    out = Path(args.out)

    # RUNS
    benches = list(GMID_BENCHES.values()) + [DRIVER_BENCH]
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "--out", str(RUNS), "-j", "2"]
    if subprocess.run(command, cwd=ROOT).returncode:
        print(f"error: a table run failed, see {RUNS / 'spec'}", file=sys.stderr)
        return 1

    # TABLES
    out.mkdir(parents=True, exist_ok=True)
    try:
        for corner in CORNERS:
            texts = {f"gmid_{kind}_{corner}.txt": gmid_table(kind, RUNS / "spec" / bench / corner / "gmid.txt")
                     for kind, bench in GMID_BENCHES.items()}
            texts[f"driver_delay_{corner}.txt"] = driver_table(RUNS / "spec" / DRIVER_BENCH / corner / "run.log")
            for name, text in texts.items():
                (out / name).write_text(f"# generated by tools/tables.py at {corner}\n" + text)
                print(f"wrote {out / name}")
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
