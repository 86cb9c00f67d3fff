"""The OpenROAD flow that logic_flow and the power bench share in one signoff run: run.sh runs once
for both, a change of any of the flow's inputs gives another flow, and a flow that stops fails
both benches. run.sh is replaced by a script that only counts its runs."""
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar_sim import flow  # noqa: E402

FAKE_RUN = """#!/usr/bin/env bash
set -e
echo run >> "$(dirname "$0")/../../runs.txt"
sleep 0.3
mkdir -p "$1"
if grep -q STOP "$(dirname "$0")/config.mk"; then echo "flow stopped" >&2; exit 2; fi
echo routed > "$1/6_final.v"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for name in flow.INPUTS:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"contents of {name}\n")
    (root / "logic" / "flow" / "run.sh").write_text(FAKE_RUN)
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setenv("TMPDIR", str(tmp_path / "tmp"))
    monkeypatch.setenv("QUESAR_SLOTS", "2")
    (tmp_path / "tmp").mkdir()
    return root


def folder(tmp_path, bench):
    return tmp_path / "build" / "signoff" / "quesar" / "spec" / bench / "tt" / "flow"


def both(tmp_path):
    results, errors = {}, {}

    def one(bench):
        try:
            results[bench] = flow.routed(folder(tmp_path, bench))
        except flow.FlowError as error:
            errors[bench] = str(error)

    threads = [threading.Thread(target=one, args=(bench,)) for bench in ("logic_flow", "power")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, errors


def runs(project):
    path = project / "runs.txt"
    return len(path.read_text().splitlines()) if path.exists() else 0


def test_one_flow_for_both_benches(tmp_path, project):
    results, errors = both(tmp_path)
    assert errors == {}
    assert runs(project) == 1
    assert results["logic_flow"] == results["power"]
    assert (results["power"] / "6_final.v").read_text() == "routed\n"


def test_changed_input_gives_another_flow(tmp_path, project):
    first = flow.routed(folder(tmp_path, "logic_flow"))
    (project / "rtl" / "quesar_ctrl.sv").write_text("contents changed\n")
    second = flow.routed(folder(tmp_path, "power"))
    assert runs(project) == 2
    assert first != second


def test_stopped_flow_fails_both_benches(tmp_path, project):
    (project / "logic" / "flow" / "config.mk").write_text("STOP\n")
    results, errors = both(tmp_path)
    assert results == {}
    assert set(errors) == {"logic_flow", "power"}
    assert runs(project) == 1
    assert all("stopped" in text for text in errors.values())
