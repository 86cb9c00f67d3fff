"""The CI's CPU report: sums by bench, and refuses a garbled or missing record."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write(root, bench, corner, name, text):
    folder = root / "quesar" / "spec" / bench / corner / name
    folder.mkdir(parents=True)
    (folder / "cpu.txt").write_text(text)


def report(root):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "cpu.py"), "--runs", str(root)],
                          capture_output=True, text=True)


def test_sums_by_bench(tmp_path):
    write(tmp_path, "model", "tt", "a", "cpu_s = 60.0\nslot_wait_s = 6.0\n")
    write(tmp_path, "model", "ss_cold", "a", "cpu_s = 120.0\nslot_wait_s = 0.0\n")
    write(tmp_path, "dc_codes", "tt", "adc", "cpu_s = 30.0\nslot_wait_s = 0.0\n")
    done = report(tmp_path)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[1].split() == ["quesar", "model", "2", "3.0", "0.1"]
    assert lines[2].split() == ["quesar", "dc_codes", "1", "0.5", "0.0"]
    assert lines[-1].split() == ["all", "3", "3.5"]


def test_garbled_or_missing_record_fails(tmp_path):
    assert report(tmp_path).returncode != 0
    write(tmp_path, "model", "tt", "a", "cpu_s = 60.0\n")
    assert report(tmp_path).returncode != 0
