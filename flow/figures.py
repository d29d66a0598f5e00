#!/usr/bin/env python3
"""Slack of each corner and violations of the routed control logic, from the flow's reports."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")

# Metrics that count a violation of the routed block, and the stage report that holds each
VIOLATIONS = {
    "5_2_route.json": ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"),
    "6_report.json": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"),
}

SLACK = re.compile(r"^\S+ .*\s(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")


def corner_slack(text):
    """Worst slack of each corner over setup and hold, from the report of report_checks -format end."""
    sections, current = {}, None
    for line in text.splitlines():
        header = re.match(r"^corner (\S+) (max|min)\s*$", line)
        if header:
            current = header.groups()
            if current in sections:
                raise ValueError(f"the report holds corner {current[0]} {current[1]} twice")
            sections[current] = []
            continue
        found = SLACK.match(line)
        if found:
            if current is None:
                raise ValueError(f"a slack line comes before any corner: {line.strip()}")
            slack = float(found.group(1))
            if (slack < 0) != (found.group(2) == "VIOLATED"):
                raise ValueError(f"the slack and its verdict disagree: {line.strip()}")
            sections[current].append(slack)

    worst = {}
    for corner in CORNERS:
        for delay in DELAYS:
            slacks = sections.get((corner, delay))
            if not slacks:
                raise ValueError(f"the report has no {delay} path at corner {corner}")
            worst[corner] = min(worst.get(corner, math.inf), *slacks)
    return worst


def violations(metrics):
    """Sum of the violation counts, from {report name: parsed JSON}."""
    total = 0
    for report, names in VIOLATIONS.items():
        if report not in metrics:
            raise ValueError(f"the flow wrote no {report}")
        for name in names:
            value = metrics[report].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{report} gives {name} as {value!r}")
            total += value
    return int(total)


def main(work):
    reports = Path(work) / "reports/ihp-sg13g2/dincap_ctrl/base"
    logs = Path(work) / "logs/ihp-sg13g2/dincap_ctrl/base"
    results = Path(work) / "results/ihp-sg13g2/dincap_ctrl/base"
    try:
        for built in ("6_final.odb", "6_final.gds"):
            if not (results / built).is_file():
                raise ValueError(f"the flow wrote no {built}")
        slack = corner_slack((reports / "6_corner_slack.rpt").read_text())
        metrics = {name: json.loads((logs / name).read_text()) for name in VIOLATIONS}
        count = violations(metrics)
    except (OSError, ValueError) as error:
        raise SystemExit(f"flow: {error}") from None

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: figures.py FLOW_WORK_FOLDER")
    main(sys.argv[1])
