"""The machine-wide simulation slots: never more holders than slots, the longest chain, then the
quick runs, then the long runs served first, and a bad slot count or rank refused."""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar_sim import slots  # noqa: E402


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setenv("QUESAR_SLOTS", "2")


def test_never_more_holders_than_slots(pool):
    holding, most, lock = [0], [0], threading.Lock()

    def job():
        with slots.slot():
            with lock:
                holding[0] += 1
                most[0] = max(most[0], holding[0])
            time.sleep(0.3)
            with lock:
                holding[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_long_run_served_before_waiting_short_ones(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "1")
    order = []

    def job(name, first, delay):
        time.sleep(delay)
        with slots.slot(first):
            order.append(name)
            time.sleep(0.3)

    threads = [threading.Thread(target=job, args=("holder", False, 0))]
    threads += [threading.Thread(target=job, args=(f"short{k}", False, 0.05)) for k in range(3)]
    threads.append(threading.Thread(target=job, args=("long", True, 0.1)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert order[0] == "holder" and order[1] == "long"
    assert sorted(order[2:]) == ["short0", "short1", "short2"]


def test_chain_served_before_waiting_long_and_short_ones(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "1")
    order = []

    def job(name, first, lead, delay):
        time.sleep(delay)
        with slots.slot(first, lead):
            order.append(name)
            time.sleep(0.3)

    threads = [threading.Thread(target=job, args=("holder", False, False, 0))]
    threads += [threading.Thread(target=job, args=(f"short{k}", False, False, 0.05)) for k in range(2)]
    threads += [threading.Thread(target=job, args=(f"long{k}", True, False, 0.05)) for k in range(2)]
    threads.append(threading.Thread(target=job, args=("chain", False, True, 0.1)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert order[:2] == ["holder", "chain"]
    assert sorted(order[2:4]) == ["long0", "long1"]
    assert sorted(order[4:]) == ["short0", "short1"]


def test_quick_runs_served_after_chain_and_before_long_ones(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "1")
    order = []

    def job(name, rank, delay):
        time.sleep(delay)
        with slots.slot(**({rank: True} if rank else {})):
            order.append(name)
            time.sleep(0.3)

    threads = [threading.Thread(target=job, args=("holder", None, 0))]
    threads += [threading.Thread(target=job, args=(f"plain{k}", None, 0.05)) for k in range(2)]
    threads += [threading.Thread(target=job, args=(f"long{k}", "first", 0.05)) for k in range(2)]
    threads += [threading.Thread(target=job, args=(f"quick{k}", "quick", 0.08)) for k in range(2)]
    threads.append(threading.Thread(target=job, args=("chain", "lead", 0.1)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert order[:2] == ["holder", "chain"]
    assert sorted(order[2:4]) == ["quick0", "quick1"]
    assert sorted(order[4:6]) == ["long0", "long1"]
    assert sorted(order[6:]) == ["plain0", "plain1"]


def test_lead_run_takes_a_spare_slot_and_others_do_not(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "1")
    with slots.slot():
        with slots.slot(lead=True) as waited:
            assert waited < 1.0
        held, started = slots.slot(first=True), []
        thread = threading.Thread(target=lambda: started.append(held.__enter__()))
        thread.start()
        thread.join(0.5)
        assert not started
    thread.join(2)
    assert started
    held.__exit__(None, None, None)


def test_two_ranks_refused(pool):
    with pytest.raises(ValueError):
        with slots.slot(first=True, quick=True):
            pass


def test_slot_freed_when_body_fails(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "1")
    with pytest.raises(RuntimeError):
        with slots.slot():
            raise RuntimeError("deck failed")
    with slots.slot() as waited:
        assert waited < 1.0


def test_bad_slot_count_refused(pool, monkeypatch):
    monkeypatch.setenv("QUESAR_SLOTS", "0")
    with pytest.raises(ValueError):
        with slots.slot():
            pass


def test_background_lowers_priority_of_its_process_only():
    import subprocess
    code = ("import os, sys; sys.path.insert(0, 'benches'); from quesar_sim import slots; "
            "before = os.nice(0); slots.background(); print(os.nice(0) - before)")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parents[1], check=True)
    assert int(done.stdout) == slots.BACKGROUND
