# ------------------------------------------------------------------------------
# flow_reports.py
# Slack, routing and design-rule figures of the sequencer flow
# ------------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")
RULE_LINE  = re.compile(r"^violators (\S+) (\S+)$")
RULES      = ("max_slew", "max_capacitance", "max_fanout")
DRC_METRIC = "detailedroute__route__drc_errors"

# OpenSTA gives 1e30 where no path ends, which is no slack at all.
UNCONSTRAINED = 1e20


def parse_slacks(text):
    """Worst slack in ns for each corner and check; every pair exactly once."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        corner, check, text_value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"unknown corner or check in line: {line!r}")
        if (corner, check) in slacks:
            raise ValueError(f"{corner} {check} slack is given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"not a number in line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise ValueError(f"no timed path in line: {line!r}")
        slacks[(corner, check)] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"slack missing: {', '.join(missing)}")
    return slacks


def least_slack(slacks, check):
    """Least slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def route_violations(metrics):
    """Violations left by the last iteration of the detailed router."""
    if DRC_METRIC not in metrics:
        raise ValueError(f"metric {DRC_METRIC} is missing")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"metric {DRC_METRIC} is not a count: {value!r}")
    return value


def design_rule_violators(text):
    """Pins over Liberty's slew, capacitance and fanout limits; every rule
    exactly once."""
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RULE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        rule, text_value = match.groups()
        if rule not in RULES:
            raise ValueError(f"unknown rule in line: {line!r}")
        if rule in counts:
            raise ValueError(f"{rule} violators are given twice")
        if not text_value.isdigit():
            raise ValueError(f"not a count in line: {line!r}")
        counts[rule] = int(text_value)

    missing = [rule for rule in RULES if rule not in counts]
    if missing:
        raise ValueError(f"violators missing: {', '.join(missing)}")
    return counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m biaxel.flow_reports SLACK_FILE ROUTE_METRICS RULES_FILE",
              file=sys.stderr)
        return 2
    try:
        slacks = parse_slacks(Path(argv[0]).read_text())
        violations = route_violations(json.loads(Path(argv[1]).read_text()))
        violators = design_rule_violators(Path(argv[2]).read_text())
    except (OSError, ValueError) as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = least_slack(slacks, "setup")
    hold, hold_corner = least_slack(slacks, "hold")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"design_rule_violators = {sum(violators.values())}")
    print(f"least setup slack at {setup_corner}, least hold slack at {hold_corner}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
