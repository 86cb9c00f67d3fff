"""tools/wiring.py on a small extracted netlist: per-net sums, the block's total with each Cw once
and rail to rail left out, the schematic's estimate beside it, and a missing netlist refused."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wiring"


def test_sums_and_estimate():
    per_net, pairs, total = wiring.drawn("quesar_demo", CASE / "quesar_demo_extracted.spice")
    assert per_net["a"] == pytest.approx(2.5e-15)
    assert per_net["b"] == pytest.approx(2.0e-15)
    assert pairs == {("a", "b"): pytest.approx(0.5e-15)}
    assert total == pytest.approx(4.0e-15)
    assert wiring.estimated("quesar_demo", CASE / "quesar_demo.spice") == {"a": pytest.approx(1e-15)}


def test_missing_netlist_stops(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "wiring.py"), "quesar_none"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
