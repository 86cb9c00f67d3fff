import os
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from quesar.measure import MeasureError

from . import shared, slots

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_VREF", "SIGNOFF_TEMP")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where decks get their models and cells: signoff's header and netlist for this corner."""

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
        return "".join(f".include {path}\n" for path in [self.header] + self.netlists)


def setup():
    """The corner that signoff runs this command bench at (signoff sim or signoff run)."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SimulationError("run through signoff (signoff sim signoff/quesar.toml BENCH --corner X): "
                              f"{', '.join(missing)} not set")
    seed = os.environ.get("SIGNOFF_SEED") or None
    return Setup(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                 vref=float(os.environ["SIGNOFF_VREF"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                 cap=os.environ.get("SIGNOFF_CAP") or "typ", header=os.environ["SIGNOFF_HEADER"],
                 netlists=[os.environ["SIGNOFF_NETLIST"]], folder=Path(os.environ["SIGNOFF_DIR"]),
                 seed=int(seed) if seed else None)


def _ngspice(folder, timeout, first, lead=False, quick=False):
    """ngspice on run.sp in `folder` once a slot is free; its exit code and output. The CPU time of
    the run and the wait for its slot go to cpu.txt beside it."""
    log = folder / "run.log"
    with slots.slot(first, lead, quick) as waited, open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, preexec_fn=None if lead else slots.background)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu.txt").write_text(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n"
                                    f"slot_wait_s = {waited:.1f}\n")
    if process.returncode == -signal.SIGKILL:
        with open(log, "a") as out:
            out.write(f"\nsimulation interrupted: killed after the time-out of {timeout} s\n")
    return process.returncode, log.read_text()


def run(setup, name, body, extra_includes=(), timeout=3600, first=False, lead=False, quick=False):
    """Run a deck body (title line first) in its own folder under the bench's run folder. A
    `first` run is one of the long ones, which take a free slot before the others, a `lead`
    run one of the longest chain, which goes before those, and a `quick` run one of a few
    seconds, which goes between the two (benches/quesar_sim/slots.py)."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = body.partition("\n")
    includes = setup.includes() + "".join(f".include {path}\n" for path in extra_includes)
    rest = rest.replace("$ROOT", str(ROOT))
    # A 1 Tohm shunt on every node keeps the power-up ramps of the clocked decks from stalling on
    # a time step at tt; it draws about 1 pA from a node at 1 V.
    text = f"{title}\n{includes}.option method=gear reltol=1e-4 rshunt=1e12\n{rest}"
    (folder / "run.sp").write_text(text)
    lock, target = shared.claim(folder, text)
    if lock:
        returncode = 1
        try:
            returncode, output = _ngspice(folder, timeout, first, lead, quick)
        finally:
            shared.release(lock, target, folder, returncode)
    else:
        ended = shared.wait(target)
        if ended is None:
            raise SimulationError(f"{folder}/run.sp: the bench that ran this deck for every bench ended "
                                  f"without a result ({target})")
        returncode, owner = ended
        shared.copy_outputs(owner, folder)
        output = (folder / "run.log").read_text()
    # The Icarus shim reports a "time reversal" whenever ngspice rejects a step after the Verilog
    # side has advanced. The Verilog side keeps its state, so these are counted, not failures.
    reversals = len(REVERSAL.findall(output))
    if reversals:
        (folder / "reversals.txt").write_text(f"{reversals}\n")
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b|failed|simulation interrupted|timestep too small", line, re.I)
                and not REVERSAL.search(line)]
    if returncode or problems:
        raise SimulationError(f"{folder}/run.sp: ngspice {returncode}: " + " | ".join(problems[:4]))
    return output


def load_table(path, width):
    """A waveform table that ngspice's wrdata wrote, `width` columns wide."""
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != width:
        raise SimulationError(f"{path}: unexpected shape {data.shape}")
    return data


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


def run_many(setup, jobs, workers, first=()):
    """Run (name, body, includes) jobs, at most `workers` at once and each in a machine-wide slot,
    in order of submission; the jobs named in `first` are long runs, which take slots first."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, setup, name, body, includes, first=name in first)
                   for name, body, includes in jobs]
        return [future.result() for future in futures]


def command(main, label):
    """Run a command bench: a simulation, measurement or file that fails ends it with a one-line
    message and exit status 1, which signoff takes as a run that gave no value."""
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
