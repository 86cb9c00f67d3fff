"""One machine-wide pool of simulation slots for the project's command benches.

signoff runs up to -j benches at once, and each command bench runs several ngspice decks of its
own, so without a pool some forty single-threaded simulations shared eight cores in CI. A run
then cost 45 % more CPU time than alone and 24 % more than with one run a core (a clocked block
deck run 1, 8 and 32 times at once on this machine, doc/simulation_time.md). Every simulation of a
command bench, and the model's long Python records, first takes one of as many slots as the
process may use cores, held as an exclusive lock on a file, so that the kernel frees it even when
a bench is killed.

A long run (a whole-ADC run or the logic at transistor level) is marked `first`: while one waits,
the others wait behind it, so that the longest runs do not start last and set the wall time. A run
of the longest chain (the power bench's OpenROAD flow and then its routed logic deck) is marked
`lead` and goes ahead of the first runs in the same way, because every wait of it adds to CI's wall
time; a lead run may also take one spare slot beyond the count, since a slot frees only when a run
ends and the power bench's routed logic deck once waited two minutes for one after the flow. A run of a few seconds (an operating-point bench) is marked `quick` and goes after the lead
runs but ahead of the first runs: behind them a bench of some sixty such runs waited longer than
its time-out on a slow machine (CI failures, "Short benches timed out behind the whole-ADC runs"),
and ahead of them it delays them by seconds.

A slot orders the start of a run, not its share of the cores once it runs, and the runs that take no
slot (signoff's own decks and the drawn blocks' configurations) keep the machine oversubscribed for
much of a CI run. There the global route of the longest chain's OpenROAD flow took 265 s, against
92 s for the same step on an idle machine (doc/simulation_time.md). So every run but the lead runs lowers
its own priority by BACKGROUND (`background()`), and the lead runs keep the priority they were
started with.
"""
import fcntl
import os
import time
from contextlib import ExitStack, contextmanager
from pathlib import Path

POLL = 0.25                 # seconds between tries for a free slot
LEAD_SPARE = 1              # slots beyond the count that only lead runs take
BACKGROUND = 5              # nice increment of every run that is not a lead run: a third of a lead run's weight


def folder():
    return Path(os.environ.get("TMPDIR") or "/tmp") / f"quesar-slots-{os.getuid()}"


def count():
    """Slots: QUESAR_SLOTS if set, else the cores that this process may run on."""
    text = os.environ.get("QUESAR_SLOTS")
    if text:
        value = int(text)
        if value < 1:
            raise ValueError(f"QUESAR_SLOTS={text}: at least one slot is needed")
        return value
    return len(os.sched_getaffinity(0))


def background():
    """Lower the calling process's priority by BACKGROUND; for a run's child process before it
    starts, or a worker process of the model's records."""
    os.nice(BACKGROUND)


def _waiting(queue):
    """True while a run of the queue's rank waits: it holds the queue file's lock shared."""
    try:
        fcntl.flock(queue, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    fcntl.flock(queue, fcntl.LOCK_UN)
    return False


def _take(place, slots):
    """A free slot of the first `slots`, held, or None."""
    for index in range(slots):
        handle = open(place / f"slot{index}.lock", "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


RANKS = ("lead", "quick", "first")   # queues served before the plain runs, in this order


@contextmanager
def slot(first=False, lead=False, quick=False):
    """Hold one slot for the body; yields the seconds spent waiting for it."""
    if first + lead + quick > 1:
        raise ValueError("a run has one rank: lead, quick or first")
    place = folder()
    place.mkdir(parents=True, exist_ok=True)
    slots = count()
    start = time.monotonic()
    rank = [lead, quick, first].index(True) if lead or quick or first else len(RANKS)
    with ExitStack() as stack:
        queues = [stack.enter_context(open(place / f"{name}.lock", "a+")) for name in RANKS]
        own = queues[rank] if rank < len(RANKS) else None
        ahead = queues[:rank]
        if own:
            fcntl.flock(own, fcntl.LOCK_SH)
        while True:
            handle = None if any(_waiting(queue) for queue in ahead) else _take(place, slots + LEAD_SPARE * lead)
            if handle:
                break
            time.sleep(POLL)
        if own:
            fcntl.flock(own, fcntl.LOCK_UN)
    try:
        yield time.monotonic() - start
    finally:
        handle.close()
