"""Write the README's table of results from the reports of one `signoff run` of every configuration.

    python3 tools/results.py "the CI run of 2026-12-24 (.ci/run on a clean clone)"

reads build/signoff/NAME/report.json and build/signoff/NAME/spec/values.csv of each configuration
in signoff/ and replaces the lines between the two results markers of README.md. The argument
names the run, and the table says it. A configuration without a report, or a row without a
status, stops the script: the table is never written from part of a run.
"""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by tools/results.py; do not edit by hand -->"
END = "<!-- end of results -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
# rows whose figure is not a simulation of the circuit's transistors
SOURCE = {
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_routed": "routed logic",
    "flow_setup": "routed logic",
    "flow_hold": "routed logic",
    "flow_derate": "routed logic",
    "sndr": "model",
    "sfdr_gain": "model",
    "sfdr": "model",
}
NETLIST = {"schematic": "transistors, schematic with estimated wiring", "layout": "transistors, extracted"}


def limits(config):
    """Each [[spec]] row's bound and unit, from the configuration and the files it includes."""
    found, queue = {}, [config]
    while queue:
        data = tomllib.loads(queue.pop().read_text())
        include = data.get("include", [])
        queue += [ROOT / path for path in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            bound = [f"at least {row['min']:g}"] if "min" in row else []
            bound += [f"at most {row['max']:g}"] if "max" in row else []
            found[row["name"]] = (", ".join(bound) + " " + row.get("unit", "")).strip()
    return found


def configurations():
    return sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def worst(values, limit):
    """The value nearest to failing: the largest against an upper bound, else the smallest."""
    return max(values) if "at most" in limit else min(values)


def rows_of(config):
    name = config.stem
    report_path = ROOT / "build" / "signoff" / name / "report.json"
    if not report_path.exists():
        raise SystemExit(f"{report_path}: missing; run `signoff run {config.relative_to(ROOT)}` first")
    report = json.loads(report_path.read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise SystemExit(f"{report_path}: no spec check")
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    values_path = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not values_path.exists():
        raise SystemExit(f"{values_path}: missing")
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]].append((float(record["value"]), record["unit"]))
            netlists[record["row"]].add(record["netlist"])
    bounds = limits(config)
    found = []
    for item in spec["items"]:
        row = item["name"]
        if row == "corners":
            continue
        if item.get("status") not in ("pass", "fail"):
            raise SystemExit(f"{report_path}: row {row} has no status")
        if row not in bounds:
            raise SystemExit(f"{report_path}: row {row} is in no [[spec]] of {config.name}")
        limit = bounds[row]
        cells = {where: worst([value for value, _ in pairs], limit) for where, pairs in values[row].items()}
        if item["status"] == "pass":
            status = "met"
        elif item.get("pending"):
            status = "open, in signoff/pending"
        else:
            status = "failed"
        source = SOURCE.get(row) or "; ".join(NETLIST.get(kind, kind) for kind in sorted(netlists[row])) or "not built"
        found.append(dict(config=name, row=row, limit=limit, cells=cells, source=source, status=status))
    return found


def cell(cells, corner):
    """Values at one corner; a place with more than the corner's name ("ff_hot vdd=1.08, sigma of
    30 samples") keeps the rest in brackets."""
    chosen = [(where, value) for where, value in cells.items() if re.split(r"[ ,]", where)[0] == corner]
    return ", ".join(f"{value:.4g}" + ("" if where == corner else f" ({where[len(corner):].strip(' ,')})")
                     for where, value in sorted(chosen))


def stretch_notes():
    """signoff's notes on stretch rows, which are printed but hold nothing."""
    found = []
    for config in configurations():
        report = json.loads((ROOT / "build" / "signoff" / config.stem / "report.json").read_text())
        found += [f"{config.stem}: {note}" for note in report["checks"]["spec"].get("notes", [])
                  if note.startswith("stretch row")]
    return found


def table(run):
    lines = [f"Every figure below comes from {run}: the worst value at each corner, as `signoff run` "
             "printed it. A row without figures is not built yet; its reason is in `signoff/pending`.", "",
             "| configuration | row | limit | tt | ss_cold | ff_hot | from | status |",
             "|---|---|---|---|---|---|---|---|"]
    for config in configurations():
        for row in rows_of(config):
            cells = [cell(row["cells"], corner) for corner in CORNERS]
            if not any(cells):
                cells[0] = "not built" if row["source"] in ("model", "not built") else "no value"
            lines.append("| " + " | ".join([row["config"], row["row"], row["limit"], *cells, row["source"],
                                            row["status"]]) + " |")
    notes = stretch_notes()
    if notes:
        lines += ["", "Stretch rows: " + "; ".join(notes) + "."]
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
    readme.write_text(head + BEGIN + "\n" + "\n".join(table(sys.argv[1])) + "\n" + END + tail)


if __name__ == "__main__":
    main()
