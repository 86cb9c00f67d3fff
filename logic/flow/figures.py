#!/usr/bin/env python3
"""Print the routed quesar_ctrl's violations, slack and derate from the OpenROAD flow's reports."""
import json
import re
import sys
from pathlib import Path

PLACE = Path("ihp-sg13g2") / "quesar_ctrl" / "base"


def metric(path, key):
    if not path.exists():
        raise SystemExit(f"error: {path} is missing")
    table = json.loads(path.read_text())
    if key not in table:
        raise SystemExit(f"error: {key} is not in {path}")
    return float(table[key])


def derate_pct(sdc):
    if not sdc.exists():
        raise SystemExit(f"error: {sdc} is missing")
    early, late = [], []
    for line in sdc.read_text().splitlines():
        match = re.match(r"\s*set_timing_derate\s+(.*)", line)
        if not match:
            continue
        words = match.group(1).split()
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay")]
        if kinds and set(kinds) != {"-cell_delay", "-net_delay"}:
            raise SystemExit(f"error: derate on {kinds} only: {line.strip()}")
        value = float(words[-1])
        (early if "-early" in words else late if "-late" in words else []).append(value)
    if not early or not late:
        raise SystemExit(f"error: {sdc} has no early and late derate")
    return round(100 * min(1 - max(early), min(late) - 1), 3)


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/logic/flow")
    logs = work / "logs" / PLACE
    report_log = logs / "6_report.log"
    if not report_log.exists():
        raise SystemExit(f"error: {report_log} is missing")
    text = report_log.read_text()
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} \S+", text):
            raise SystemExit(f"error: the final report did not load the {corner} corner")

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antennas = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    derate = derate_pct(work / "results" / PLACE / "6_final.sdc")

    print(f"antenna_nets = {int(antennas)}")
    print(f"route_violations = {int(violations)}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:g}")
    clean = violations == 0 and antennas == 0 and setup >= 0 and hold >= 0 and derate >= 5
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
