import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_pcd_deck_is_current(tmp_path):
    out = tmp_path / "pcd.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_pcd.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "pcd.sp").read_text(), "run 'make pcd' and commit benches/pcd.sp"
