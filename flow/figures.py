#!/usr/bin/env python3
"""Figures of the routed needa_ctrl

    python3 flow/figures.py WORK     WORK is the work area that flow/flow.sh filled
"""

import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = os.path.join("sky130hd", "needa_ctrl", "base")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# A slack beyond this means that no path was timed (the timer's infinity)
SLACK_BOUND_NS = 1e3


class FigureError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FigureError(f"missing {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def one_match(pattern, text, what):
    """The one group of the one line that matches pattern."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"expected one line for {what}, found {len(found)}")
    return found[0]


def router_violations(log_path, report_path):
    """The detailed router's last count, or its report's entries if more."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.\s*$", read_text(log_path), flags=re.MULTILINE)
    if not counts:
        raise FigureError(f"no violation count in {log_path}")
    listed = len(re.findall(r"violation type", read_text(report_path)))
    return max(int(counts[-1]), listed)


def klayout_violations(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FigureError(f"no count in {path}")
    return int(text)


def named_count(text, name):
    return int(one_match(rf"^{name} = (\d+)\s*$", text, name))


def corner_figure(text, corner, name):
    value = one_match(rf"^corner {corner}: {name} = ({NUMBER})\s*$", text, f"{name} at {corner}")
    return float(value)


def figures(work):
    """Every figure of the work area, in print order; fails on a missing or garbled report."""
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    routing = read_text(os.path.join(work, "routing.log"))
    route = router_violations(os.path.join(logs, "5_2_route.log"), os.path.join(reports, "5_route_drc.rpt"))
    klayout = klayout_violations(os.path.join(reports, "6_drc_count.rpt"))
    antenna = named_count(routing, "antenna_violations")
    unrouted = named_count(routing, "unrouted_nets")

    setup, hold, electrical = {}, {}, 0
    for corner in CORNERS:
        text = read_text(os.path.join(work, f"timing_{corner}.log"))
        for name in ("unannotated_drivers", "constraint_problems"):
            if corner_figure(text, corner, name) != 0:
                raise FigureError(f"{name} at {corner} is not 0 (timing_{corner}.log)")
        setup[corner] = corner_figure(text, corner, "setup_slack_ns")
        hold[corner] = corner_figure(text, corner, "hold_slack_ns")
        for name, value in (("setup", setup[corner]), ("hold", hold[corner])):
            if abs(value) > SLACK_BOUND_NS:
                raise FigureError(f"no {name} path timed at {corner} (slack {value:g} ns)")
        electrical += int(corner_figure(text, corner, "electrical_violations"))

    result = [
        ("setup_slack_ns", min(setup.values())),
        ("hold_slack_ns", min(hold.values())),
        ("violations", route + klayout + antenna + unrouted),
    ]
    result += [(f"setup_slack_{c}_ns", setup[c]) for c in CORNERS]
    result += [(f"hold_slack_{c}_ns", hold[c]) for c in CORNERS]
    result += [
        ("route_drc_violations", route),
        ("klayout_drc_violations", klayout),
        ("antenna_violations", antenna),
        ("unrouted_nets", unrouted),
        ("electrical_violations", electrical),
    ]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
