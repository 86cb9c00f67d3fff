"""The routed logic's violations, slack and derate, from the OpenROAD flow that this signoff run
shares with the power bench (quesar_sim/flow.py), as logic/flow/figures.py reads them."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar_sim import flow  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_flow: run through signoff (signoff sim signoff/quesar.toml logic_flow)", file=sys.stderr)
        return 1
    try:
        work = flow.routed(Path(folder) / "flow")
    except (flow.FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {work}")
    return subprocess.run([sys.executable, str(ROOT / "logic" / "flow" / "figures.py"), str(work)]).returncode


if __name__ == "__main__":
    sys.exit(main())
