#!/usr/bin/env python3
# ==============================================================================================
# figures.py                                   Flow figures from the per-step figure logs
# ==============================================================================================

import argparse
import math
import re
import sys

TIMING_NAMES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
)
LAYOUT_NAMES = (
    "drc_violations",
    "antenna_violations",
    "cells",
    "area_um2",
    "die_area_um2",
)
COUNT_NAMES = {
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "drc_violations",
    "antenna_violations",
    "cells",
}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class FigureError(Exception):
    pass


def read_figures(path, names):
    """The named figures of one log, each exactly once; other lines are ignored."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")

    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match or (match.group(1) not in names and match.group(1) != "corner"):
            continue
        name, text = match.groups()
        if name in figures:
            raise FigureError(f"{path}: {name} printed twice")
        if name == "corner":
            figures[name] = text
            continue
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number: {text}")
        if not math.isfinite(value):
            raise FigureError(f"{path}: {name} is not finite: {text}")
        if name in COUNT_NAMES and (value < 0 or value != int(value)):
            raise FigureError(f"{path}: {name} is not a count: {text}")
        figures[name] = int(value) if name in COUNT_NAMES else value

    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return figures


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text}")
    return corner, path


def combine(timing_logs, layout_log):
    """Printed lines: the worst slack of all corners, violations summed over corners."""
    if not timing_logs:
        raise FigureError("no timing log")
    corners = [corner for corner, _ in timing_logs]
    if len(set(corners)) != len(corners):
        raise FigureError(f"a corner is given twice: {' '.join(corners)}")

    timing = {}
    for corner, path in timing_logs:
        figures = read_figures(path, TIMING_NAMES)
        if figures.get("corner") != corner:
            raise FigureError(f"{path}: corner {figures.get('corner')}, expected {corner}")
        timing[corner] = figures
    layout = read_figures(layout_log, LAYOUT_NAMES)

    lines = []

    # per corner
    for corner in corners:
        for name in ("setup_slack", "hold_slack"):
            lines.append((f"{name}_{corner}_ns", f"{timing[corner][name + '_ns']:.3f}"))
        for name in ("max_slew", "max_capacitance", "max_fanout"):
            lines.append((f"{name}_{corner}_violations", str(timing[corner][name + "_violations"])))

    # worst and totals
    setup = min(timing[corner]["setup_slack_ns"] for corner in corners)
    hold  = min(timing[corner]["hold_slack_ns"] for corner in corners)
    electrical = layout["antenna_violations"] + sum(
        timing[corner][name]
        for corner in corners
        for name in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))

    lines.append(("setup_slack_ns", f"{setup:.3f}"))
    lines.append(("hold_slack_ns", f"{hold:.3f}"))
    lines.append(("drc_violations", str(layout["drc_violations"])))
    lines.append(("antenna_violations", str(layout["antenna_violations"])))
    lines.append(("electrical_violations", str(electrical)))
    lines.append(("cells", str(layout["cells"])))
    lines.append(("area_um2", f"{layout['area_um2']:.1f}"))
    lines.append(("die_area_um2", f"{layout['die_area_um2']:.1f}"))
    return lines


def main():
    parser = argparse.ArgumentParser(description="Flow figures from the per-step figure logs")
    parser.add_argument("--timing", action="append", type=corner_argument, default=[],
                        metavar="CORNER=FILE", help="figure log of figures.tcl's timing step")
    parser.add_argument("--layout", required=True, metavar="FILE",
                        help="figure log of figures.tcl's layout step")
    arguments = parser.parse_args()
    try:
        lines = combine(arguments.timing, arguments.layout)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
