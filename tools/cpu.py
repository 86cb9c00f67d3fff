import argparse
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(cpu_s|slot_wait_s) = ([0-9.]+)$")


def read(path):
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"cpu_s", "slot_wait_s"}:
        raise SystemExit(f"{path}: expected cpu_s and slot_wait_s")
    return found


def main():
    parser = argparse.ArgumentParser(description="CPU time of the command benches' simulations, by bench")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    args = parser.parse_args()
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for path in sorted(Path(args.runs).glob("*/spec/*/**/cpu.txt")):
        parts = path.relative_to(args.runs).parts
        found = read(path)
        entry = totals[f"{parts[0]} {parts[2]}"]
        entry[0] += 1
        entry[1] += found["cpu_s"]
        entry[2] += found["slot_wait_s"]
    if not totals:
        raise SystemExit(f"{args.runs}: no cpu.txt under any bench")
    print(f"{'configuration and bench':40} {'runs':>5} {'CPU min':>8} {'slot wait min':>14}")
    for name, (runs, cpu, wait) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{name:40} {runs:5d} {cpu / 60:8.1f} {wait / 60:14.1f}")
    print(f"{'all':40} {sum(v[0] for v in totals.values()):5d} {sum(v[1] for v in totals.values()) / 60:8.1f}")


if __name__ == "__main__":
    main()
