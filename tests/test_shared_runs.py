"""Decks shared between the benches of one signoff run: one simulation for decks that differ only
in comment lines of their included files, none shared when anything else differs, and the waiting
bench failing with the owner's failure or when the owner ended without a result."""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar_sim import runner, shared  # noqa: E402
from quesar_sim.runner import Setup, SimulationError  # noqa: E402


def bench(tmp_path, name, header_lines, cells_comment):
    folder = tmp_path / "build" / "signoff" / "quesar" / "spec" / name / "tt"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("* tt\n" + "".join(line + "\n" for line in header_lines))
    cells = folder / "cells.spice"
    cells.write_text(f"* the cells of bench {cells_comment}\n.subckt x a\nr1 a 0 1k\n.ends\n")
    return Setup(corner="tt", vdd=1.2, vref=0.8, temp=27, cap="typ", header=str(header),
                 netlists=[str(cells)], folder=folder)


@pytest.fixture
def fake_ngspice(monkeypatch):
    calls = []

    def fake(folder, timeout, first, lead, quick):
        calls.append(folder)
        time.sleep(0.3)
        (folder / "front.txt").write_text("1 2\n")
        (folder / "cpu.txt").write_text("cpu_s = 1.0\nslot_wait_s = 0.0\n")
        text = "doAnalyses: TRAN:  Timestep too small\n" if "FAIL" in (folder / "run.sp").read_text() else "x = 1\n"
        (folder / "run.log").write_text(text)
        return 0, text

    monkeypatch.setattr(runner, "_ngspice", fake)
    return calls


def both(setups, body):
    results, errors = {}, {}

    def one(setup):
        try:
            results[setup.folder.parent.name] = runner.run(setup, "char", body)
        except SimulationError as error:
            errors[setup.folder.parent.name] = str(error)

    threads = [threading.Thread(target=one, args=(setup,)) for setup in setups]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, errors


def test_one_simulation_for_decks_that_differ_in_comments(tmp_path, fake_ngspice):
    a = bench(tmp_path, "dc_codes", [".option seed=1"], "dc_codes")
    b = bench(tmp_path, "model", [".option seed=1"], "model")
    results, errors = both([a, b], "title\nV1 a 0 1\n.end\n")
    assert not errors and results == {"dc_codes": "x = 1\n", "model": "x = 1\n"}
    assert len(fake_ngspice) == 1
    for setup in (a, b):
        assert (setup.folder / "char" / "front.txt").read_text() == "1 2\n"
    owners = [setup for setup in (a, b) if (setup.folder / "char" / "cpu.txt").exists()]
    borrowers = [setup for setup in (a, b) if (setup.folder / "char" / "shared.txt").exists()]
    assert len(owners) == 1 and len(borrowers) == 1 and owners != borrowers


def test_no_sharing_when_a_line_that_is_simulated_differs(tmp_path, fake_ngspice):
    a = bench(tmp_path, "vdec_1", [".option seed=1"], "vdec")
    b = bench(tmp_path, "vdec_2", [".option seed=2"], "vdec")
    results, errors = both([a, b], "title\nV1 a 0 1\n.end\n")
    assert not errors and len(results) == 2
    assert len(fake_ngspice) == 2


def test_the_waiting_bench_fails_with_the_owner(tmp_path, fake_ngspice):
    a = bench(tmp_path, "dc_codes", [], "dc_codes")
    b = bench(tmp_path, "model", [], "model")
    results, errors = both([a, b], "title FAIL\nV1 a 0 1\n.end\n")
    assert not results and set(errors) == {"dc_codes", "model"}
    assert all("Timestep too small" in text for text in errors.values())
    assert len(fake_ngspice) == 1


def test_an_owner_that_ended_without_a_result_is_a_failure(tmp_path):
    folder = tmp_path / "build" / "signoff" / "quesar" / "spec" / "model" / "tt" / "char"
    folder.mkdir(parents=True)
    lock, target = shared.claim(folder, "title\n.end\n")
    assert lock is not None
    lock.close()                        # the owner's bench stopped before its run ended
    again, same = shared.claim(folder, "title\n.end\n")
    assert again is None and same == target
    assert shared.wait(target) is None
