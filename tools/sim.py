#!/usr/bin/env python3
"""Run an ngspice deck of the project at one or more corners of the locked limits file."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quesar.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def model_lines(corner, mismatch=False):
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, seed=None):
    lines = model_lines(corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f".include {STDCELL}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment(folder):
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    return env


def library_cells():
    """The cells that signoff supplies to every deck: [library] cells of signoff/quesar.toml."""
    config = tomllib.loads((ROOT / "signoff" / "quesar.toml").read_text())
    return [ROOT / "cells" / f"{name}.spice" for name in config["library"]["cells"]]


def prepare(deck, corner_name, folder, seed=None, params=(), cells=False):
    corner = corners()[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    extra = "".join(f".param {item}\n" for item in params)
    if cells:
        included = set(re.findall(r"(?im)^\.include\s+\S*/(\w+)\.spice", body))
        extra += "".join(f".include {path}\n" for path in library_cells() if path.stem not in included)
    body = body.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(f"{title}\n{header(corner, seed)}{extra}{body}")
    return folder / "run.sp"


def run(deck, corner_name, folder, seed=None, params=(), timeout=3600, cells=False):
    path = prepare(deck, corner_name, folder, seed, params, cells)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment(folder),
                            capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="a corner name, or 'all'")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--out", default=None, help="run folder (default build/sim/DECK/CORNER)")
    parser.add_argument("--quiet", action="store_true", help="print only name = value lines")
    parser.add_argument("--cells", action="store_true", help="include the library cells, as signoff does")
    args = parser.parse_args()

    names = list(corners()) if args.corner == "all" else args.corner.split(",")
    stem = Path(args.deck).stem

    def one(name):
        folder = Path(args.out or ROOT / "build" / "sim" / stem) / name
        if args.seed is not None:
            folder = folder / f"seed{args.seed}"
        return name, run(args.deck, name, folder, args.seed, args.param, cells=args.cells)

    failed = False
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        for name, result in pool.map(one, names):
            output = result.stdout + result.stderr
            errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
            print(f"== {stem} at {name}")
            if args.quiet:
                for key, value in figures(output).items():
                    print(f"{key} = {value:.6g}")
            else:
                print(output)
            if result.returncode or errors:
                failed = True
                print(f"== {stem} at {name}: ngspice failed ({result.returncode})", *errors[:5], sep="\n")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
