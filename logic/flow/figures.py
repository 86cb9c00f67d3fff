#!/usr/bin/env python3
"""Print the routed quesar_ctrl's violations, slack and derate from the OpenROAD flow's reports."""
import itertools
import json
import math
import re
import sys
from pathlib import Path

PLACE = Path("ihp-sg13g2") / "quesar_ctrl" / "base"

# each flag of set_timing_derate narrows one of these, and a line that names none covers the whole group
GROUPS = (("-early", "-late"), ("-cell_delay", "-net_delay"), ("-clock", "-data"), ("-rise", "-fall"))


class FlowError(Exception):
    pass


def metric(path, key):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or key not in table:
        raise FlowError(f"{key} is not in {path}")
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise FlowError(f"{key} in {path} is not a number: {table[key]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{key} in {path} is {value}")
    return value


def count(path, key):
    value = metric(path, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{key} in {path} is not a count: {value}")
    return int(value)


def derate_pct(sdc):
    """The smallest derate in percent over every side, kind, path type and edge of delay."""
    if not sdc.exists():
        raise FlowError(f"{sdc} is missing")
    known = [flag for group in GROUPS for flag in group]
    factors = {}
    for line in sdc.read_text().splitlines():
        match = re.match(r"\s*set_timing_derate\s+(.*)", line)
        if not match:
            continue
        words = match.group(1).split()
        flags = [word for word in words if word.startswith("-")]
        values = [word for word in words if not word.startswith("-")]
        if "-cell_check" in flags and not any(flag in flags for flag in GROUPS[1]):
            continue
        if any(flag not in known for flag in flags) or len(values) != 1 \
                or not re.fullmatch(r"[0-9]*\.?[0-9]+", values[0]):
            raise FlowError(f"unparsed derate line: {line.strip()}")

        # a later line wins where two cover the same delay
        chosen = [[flag for flag in group if flag in flags] or list(group) for group in GROUPS]
        for key in itertools.product(*chosen):
            factors[key] = float(values[0])

    for key in itertools.product(*GROUPS):
        if key not in factors:
            raise FlowError(f"{sdc} has no derate for {' '.join(key)} delays")
    margins = [1 - value if key[0] == "-early" else value - 1 for key, value in factors.items()]
    return round(100 * min(margins), 3)


def figures(work):
    logs = work / "logs" / PLACE
    report_log = logs / "6_report.log"
    if not report_log.exists():
        raise FlowError(f"{report_log} is missing")
    text = report_log.read_text()
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} \S+", text):
            raise FlowError(f"the final report did not load the {corner} corner")

    return {
        "antenna_nets": count(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
        "route_violations": count(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        "setup_slack_ns": metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": metric(logs / "6_report.json", "finish__timing__hold__ws"),
        "derate_pct": derate_pct(work / "results" / PLACE / "6_final.sdc"),
    }


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/logic/flow")
    try:
        found = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # signoff's rows judge these figures
    print(f"antenna_nets = {found['antenna_nets']}")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"derate_pct = {found['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
