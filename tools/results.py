"""Write the README's table of results from one `signoff run` of every configuration.

    python3 tools/results.py "the CI run of 2026-12-24 (.ci/run on a clean clone)"

copies the table that signoff wrote for each configuration in signoff/
(build/signoff/NAME/spec/table.md) between the two results markers of README.md, under a line that
names the run. Each row's text says what it simulates (model, transistors, extracted) and its
status says whether the schematic or the layout was simulated. A configuration without its table
stops the script: the README is never written from part of a run.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by tools/results.py; do not edit by hand -->"
END = "<!-- end of results -->"


def tables(run):
    lines = [f"Every figure below comes from {run}, as `signoff run` wrote it for each configuration: the "
             "worst value over the corners, where it occurred, and the least and greatest. A row without "
             "figures is not built yet; its reason is in `signoff/pending`."]
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        path = ROOT / "build" / "signoff" / config.stem / "spec" / "table.md"
        if not path.exists():
            raise SystemExit(f"{path}: missing; run `signoff run signoff/{config.name}` first")
        lines += ["", f"`signoff/{config.name}`:", "", path.read_text().strip()]
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme}: the results markers are missing")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    readme.write_text(head + BEGIN + "\n" + "\n".join(tables(sys.argv[1])) + "\n" + END + tail)


if __name__ == "__main__":
    main()
