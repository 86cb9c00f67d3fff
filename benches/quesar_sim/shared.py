"""One simulation for the decks that several benches of one signoff run write alike.

dc_codes, sweep and model each fit the model at their corner from the same clocked block runs: the
same deck text, the same models and the same cells (signoff gives each bench its own copy of the
header and the cell netlist, which differ only in their comment lines). The first bench to reach
such a deck runs it in its own folder; the others wait for it without a simulation slot, copy its
outputs into their own folders and read them there, with a `shared.txt` that names the folder the
simulation ran in. Only the run that simulated writes a `cpu.txt`, so no CPU time is counted twice.

A deck is known by a hash of its text with each included file's text in place of the .include
line, less the lines that start with '*' (comments in SPICE). Anything that changes what ngspice
simulates, a corner, a mismatch seed (signoff's header), a cell or a line of the deck, gives
another hash. The shared folder lies beside the configuration's spec folder, which signoff empties
at the start of every run, so nothing carries over from one run to the next.
"""
import fcntl
import hashlib
import os
import shutil
import threading
import time
from pathlib import Path

POLL = 1.0                  # seconds between looks at a run that another bench owns
RESULT = "result.txt"       # the owner's return code and folder, written once its run has ended


def key(text):
    digest = hashlib.sha256()
    for line in text.splitlines():
        if line.lower().startswith(".include "):
            path = Path(line.split(None, 1)[1].strip())
            for inner in path.read_text().splitlines():
                if not inner.startswith("*"):
                    digest.update(inner.encode() + b"\n")
        else:
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:32]


def place(folder):
    """The shared folder of the run that `folder` (SIGNOFF_DIR/NAME) belongs to:
    build/signoff/CONFIG/shared_runs, beside CONFIG/spec."""
    return Path(folder).resolve().parents[3] / "shared_runs"


def claim(folder, text):
    """(lock, target): the lock is an open file held while this caller owns the deck's run, or None
    when another bench owns it; target is the deck's shared folder."""
    root = place(folder)
    root.mkdir(parents=True, exist_ok=True)
    target = root / key(text)
    temp = root / f".{target.name}.{os.getpid()}.{threading.get_ident()}"
    temp.mkdir()
    lock = open(temp / "owner.lock", "w")
    fcntl.flock(lock, fcntl.LOCK_EX)
    try:
        os.rename(temp, target)     # atomic; fails when another owner's folder is there
    except OSError:
        lock.close()
        shutil.rmtree(temp)
        return None, target
    return lock, target


def release(lock, target, folder, returncode):
    """The owner's run has ended: tell the waiting benches where its outputs are."""
    (target / RESULT).write_text(f"{returncode}\n{folder}\n")
    lock.close()


def wait(target):
    """(returncode, owner folder) once the owner's run has ended; None when the owner ended
    without a result (its bench was stopped), which the caller takes as a failed run."""
    result = target / RESULT
    while True:
        if result.exists():
            code, owner = result.read_text().splitlines()
            return int(code), Path(owner)
        with open(target / "owner.lock", "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                time.sleep(POLL)
                continue
        if result.exists():
            continue
        return None


def copy_outputs(owner, folder):
    """The owner's outputs into this bench's folder, its own deck and CPU record left out."""
    for path in owner.iterdir():
        if path.is_file() and path.name not in ("run.sp", "cpu.txt"):
            shutil.copyfile(path, folder / path.name)
    (folder / "shared.txt").write_text(f"simulated once in {owner}; the files here are copies of its outputs\n")
