#!/usr/bin/env python3
# ------------------------------------------------------------------
# flow_figures.py  Figures of the routed tdc_ctrl
# ------------------------------------------------------------------
"""The slack comes from one OpenSTA session for each corner with only that
corner's Liberty loaded. Violations count the detailed router's DRC
markers and the flow's final max slew, max capacitance and max fanout
violations.
"""

import argparse
import json
import math
import sys

# Anything beyond this is the timer's infinity: no constrained path
LARGEST_SLACK_NS = 1.0e3

ROUTE_DRC = "detailedroute__route__drc_errors"
FINAL_RULES = ("finish__timing__drv__max_slew",
               "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout")
FINAL_AREAS = (("core_area_um2",     "finish__design__core__area"),
               ("die_area_um2",      "finish__design__die__area"),
               ("std_cell_area_um2", "finish__design__instance__area__stdcell"))
CELL_COUNT = "finish__design__instance__count__stdcell"


class FigureError(Exception):
    """A report that is missing or can't be read."""


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return data


def number(table, key, source):
    if key not in table:
        raise FigureError(f"{source}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{source}: {key} is {value!r}")
    if not math.isfinite(value):
        raise FigureError(f"{source}: {key} is {value}")
    return float(value)


def count(table, key, source):
    value = number(table, key, source)
    if value < 0 or value != int(value):
        raise FigureError(f"{source}: {key} is {value}, not a count")
    return int(value)


def slack(table, key, source):
    value = number(table, key, source)
    if abs(value) >= LARGEST_SLACK_NS:
        raise FigureError(f"{source}: {key} is {value}, no constrained path")
    return value


def figures(route, final, corners):
    """Figures from the route and final metrics and the corner slacks.

    route and final are the flow's metrics tables, and corners is a list
    of tables holding corner, setup_ws and hold_ws.
    """
    if not corners:
        raise FigureError("no corner timing")
    result = {}
    setup, hold = {}, {}
    for table in corners:
        name = table.get("corner")
        if not isinstance(name, str) or not name or name in setup:
            raise FigureError(f"corner timing with name {name!r}")
        setup[name] = slack(table, "setup_ws", f"corner {name}")
        hold[name] = slack(table, "hold_ws", f"corner {name}")
    result["setup_slack_ns"] = min(setup.values())
    result["hold_slack_ns"] = min(hold.values())
    for name in setup:
        result[f"setup_slack_{name}_ns"] = setup[name]
        result[f"hold_slack_{name}_ns"] = hold[name]

    drc = count(route, ROUTE_DRC, "route metrics")
    rules = sum(count(final, key, "final metrics") for key in FINAL_RULES)
    result["violations"] = drc + rules
    result["route_drc"] = drc

    for name, key in FINAL_AREAS:
        result[name] = number(final, key, "final metrics")
    result["cell_count"] = count(final, CELL_COUNT, "final metrics")
    return result


def lines(result):
    out = []
    for name, value in result.items():
        if isinstance(value, int):
            out.append(f"{name} = {value}")
        else:
            out.append(f"{name} = {value:.4f}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed tdc_ctrl")
    parser.add_argument("--route", required=True, help="metrics of detailed routing")
    parser.add_argument("--final", required=True, help="metrics of the final report")
    parser.add_argument("--corner", action="append", default=[],
                        help="slack of one corner, once for each corner")
    args = parser.parse_args(argv)
    try:
        result = figures(load(args.route), load(args.final),
                         [load(path) for path in args.corner])
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
