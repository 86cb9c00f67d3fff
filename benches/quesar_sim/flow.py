"""One OpenROAD flow for the benches of a signoff run that read it.

logic_flow prints the routed logic's violations, slack and derate from the flow's reports, and the
power bench simulates the routed netlist with its extracted wire capacitance. Both read the same
flow of the same RTL, so the first of them to come runs logic/flow/run.sh in the run's shared
folder (shared.py) and the other waits for it without a simulation slot. The flow is known by the
text of its inputs (the RTL, the flow's configuration and constraints, and run.sh), so an edit of
any of them gives another flow.
"""
import os
import subprocess
from pathlib import Path

from . import shared, slots

ROOT = Path(__file__).resolve().parents[2]
INPUTS = ["rtl/quesar_ctrl.sv", "logic/flow/config.mk", "logic/flow/constraint.sdc", "logic/flow/run.sh"]
CORES = 2                   # run.sh runs OpenROAD on at most two threads


class FlowError(RuntimeError):
    pass


def routed(folder):
    """The flow's work folder (run.sh's WORK_HOME) once the flow has ended well. `folder` is a
    folder of the calling bench one level below its SIGNOFF_DIR, as shared.place expects."""
    text = "quesar OpenROAD flow\n" + "".join(f"* {name}\n{(ROOT / name).read_text()}" for name in INPUTS)
    lock, target = shared.claim(folder, text)
    work = target / "flow"
    if lock is not None:
        # the flow's two threads take two slots at the lead rank: the power bench's routed logic
        # deck, CI's longest chain, waits for it
        with slots.slot(lead=True), slots.slot(lead=True):
            done = subprocess.run(["bash", str(ROOT / "logic" / "flow" / "run.sh"), str(work)],
                                  capture_output=True, text=True, env=os.environ | {"NUM_CORES": str(CORES)})
        (target / "flow.log").write_text(done.stdout + done.stderr)
        shared.release(lock, target, target, done.returncode)
        returncode = done.returncode
    else:
        result = shared.wait(target)
        returncode = None if result is None else result[0]
    if returncode is None:
        raise FlowError(f"the OpenROAD flow in {target} ended without a result")
    if returncode:
        last = (target / "flow.log").read_text().strip().splitlines()[-1:]
        raise FlowError(f"the OpenROAD flow stopped (see {target}/flow.log): {last}")
    return work
