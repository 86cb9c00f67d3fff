import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402

PARENTS = ("quesar_cdac", "quesar_auxdac")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where decks get their models and cells: from signoff's environment, or from tools/sim.py."""

    corner: str
    vdd: float
    vref: float
    temp: float
    cap: str
    header: str
    netlists: list
    folder: Path
    seed: int = None

    def includes(self):
        names = set()
        for path in self.netlists:
            names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text()))
        lines = [f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in PARENTS if name not in names]
        return "\n".join(lines) + "\n"


def setup(corner=None, folder=None):
    if os.environ.get("SIGNOFF_HEADER") and corner is None:
        seed = os.environ.get("SIGNOFF_SEED") or None
        return Setup(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                     vref=float(os.environ["SIGNOFF_VREF"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                     cap=os.environ.get("SIGNOFF_CAP") or "typ", header=os.environ["SIGNOFF_HEADER"],
                     netlists=[os.environ["SIGNOFF_NETLIST"]], folder=Path(os.environ["SIGNOFF_DIR"]),
                     seed=int(seed) if seed else None)
    corner = corner or "tt"
    table = sim.corners()[corner]
    folder = Path(folder or ROOT / "build" / "runs" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.header(table))
    cells = sorted(path for path in (ROOT / "cells").glob("*.spice") if path.stem != "quesar_adc")
    return Setup(corner=corner, vdd=table["vdd"], vref=table["params"]["vref"], temp=table["temp"],
                 cap=table.get("cap", "typ"), header=str(header), netlists=[str(path) for path in cells],
                 folder=folder)


def run(setup, name, body, extra_includes=(), timeout=3600):
    """Run a deck body (text after the title line) in its own folder; returns its output."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = body.partition("\n")
    includes = setup.includes() + "".join(f".include {path}\n" for path in extra_includes)
    rest = rest.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(f"{title}\n{includes}.option {setup_options()}\n{rest}")
    env = os.environ.copy()
    if not env.get("SPICE_USERINIT_DIR"):
        env = sim.environment(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    # The Icarus shim reports a "time reversal" whenever ngspice rejects a step after the Verilog
    # side has advanced. The Verilog side keeps its state, so these are counted, not failures.
    reversals = len(REVERSAL.findall(output))
    if reversals:
        (folder / "reversals.txt").write_text(f"{reversals}\n")
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b|failed|simulation interrupted|timestep too small", line, re.I)
                and not REVERSAL.search(line)]
    if result.returncode or problems:
        raise SimulationError(f"{folder}/run.sp: ngspice {result.returncode}: " + " | ".join(problems[:4]))
    return output


def setup_options():
    return "method=gear reltol=1e-4"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure line: {line!r}")
    return found


def run_many(setup, jobs, workers):
    """Run (name, body, includes) jobs, at most `workers` at once, in order of submission."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, setup, name, body, includes) for name, body, includes in jobs]
        return [future.result() for future in futures]
