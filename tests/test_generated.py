import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_pcd_deck_is_current(tmp_path):
    out = tmp_path / "pcd.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_pcd.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "pcd.sp").read_text(), "run 'make pcd' and commit benches/pcd.sp"


def test_model_frames_are_current(tmp_path):
    out = tmp_path / "model_frames.txt"
    subprocess.run([sys.executable, str(ROOT / "tools" / "model_cases.py"), "--out", str(out)], check=True)
    committed = ROOT / "tests" / "cases" / "logic" / "model_frames.txt"
    assert out.read_text() == committed.read_text(), "run 'make cases' and commit tests/cases/logic/model_frames.txt"


def test_pair_deck_is_current(tmp_path):
    out = tmp_path / "pcd_pair.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_pcd.py"), "--pair", "--out", str(out)], check=True)
    committed = ROOT / "benches" / "layout" / "pcd_pair.sp"
    assert out.read_text() == committed.read_text(), "run 'make pcd' and commit benches/layout/pcd_pair.sp"
