"""Drawn wiring of each drawn block beside the wire loads that its schematic estimates.

    python3 tools/wiring.py [NAME ...]

reads the capacitance-only extraction that `signoff run signoff/NAME.toml` left in
build/signoff/NAME/netlists/NAME.spice (one Cw element per pair of nets, ground being VSS) and the
CW lines of cells/NAME.spice, and prints for each net its drawn wiring (every Cw on it, to any net; the block's total counts each Cw once)
beside the schematic's estimate, then the largest couplings between two signal nets. A missing
netlist stops the script with an error, never with an empty table.
"""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("quesar_precharge", "quesar_xdet")
RAILS = {"VDD", "VSS", "0"}
COUPLINGS = 6


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def drawn(name, path=None):
    path = path or ROOT / "build" / "signoff" / name / "netlists" / f"{name}.spice"
    if not path.exists():
        raise SystemExit(f"{path}: missing; run `signoff run signoff/{name}.toml` first")
    per_net, pairs, total = defaultdict(float), {}, 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cw"):
            continue
        if len(words) != 4:
            raise SystemExit(f"{path}: cannot read {line!r}")
        _, first, second, value = words
        farads = number(value)
        per_net[first] += farads
        per_net[second] += farads
        if not (first in RAILS and second in RAILS):
            total += farads
        if first not in RAILS and second not in RAILS:
            pairs[tuple(sorted((first, second)))] = pairs.get(tuple(sorted((first, second))), 0.0) + farads
    if not per_net:
        raise SystemExit(f"{path}: no Cw elements, so no wiring was extracted")
    return per_net, pairs, total


def estimated(name, path=None):
    loads = {}
    for line in (path or ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("CW"):
            loads[words[1]] = loads.get(words[1], 0.0) + number(words[3])
    return loads


def report(name):
    per_net, pairs, total = drawn(name)
    loads = estimated(name)
    signal = {net: value for net, value in per_net.items() if net not in RAILS}
    print(f"== {name}: drawn wiring {total * 1e15:.1f} fF on signal nets, "
          f"schematic estimate {sum(loads.values()) * 1e15:.1f} fF")
    print(f"{'net':12s} {'drawn fF':>9s} {'estimate fF':>12s}")
    for net in sorted(signal, key=lambda key: -signal[key]):
        estimate = loads.get(net)
        print(f"{net:12s} {signal[net] * 1e15:9.2f} {'' if estimate is None else f'{estimate * 1e15:12.2f}'}")
    print("largest couplings between signal nets, fF: " + ", ".join(
        f"{a}-{b} {value * 1e15:.2f}" for (a, b), value in sorted(pairs.items(), key=lambda item: -item[1])[:COUPLINGS]))


def main():
    for name in sys.argv[1:] or BLOCKS:
        report(name)


if __name__ == "__main__":
    main()
