#!/usr/bin/env python3
"""Shift of the trip points of comparators 1 and 7 when the floorplan's coupling capacitors are left out."""

import re
import sys
from pathlib import Path

LIMIT_MV = 2.0
NAMES = ("trip1_v", "trip7_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_trips(text):
    """The trip points that one signoff sim log prints for its single run."""
    lines = [line for line in text.splitlines() if re.match(r"^trip_\w+ \S+: ", line)]
    if len(lines) != 1:
        raise ValueError(f"expected one result line, found {len(lines)}")
    figures = dict(re.findall(rf"(\w+)=({NUMBER})(?:,|$)", lines[0]))
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in: {lines[0]}")
    return {name: float(figures[name]) for name in NAMES}


def shifts_mv(coupled, uncoupled):
    return {name: (coupled[name] - uncoupled[name]) * 1e3 for name in NAMES}


def main(arguments):
    if len(arguments) != 2:
        raise ValueError("usage: coupling_shift.py COUPLED.log UNCOUPLED.log")
    coupled, uncoupled = (read_trips(Path(path).read_text()) for path in arguments)
    shifts = shifts_mv(coupled, uncoupled)
    print(f"{'comparator':12} {'coupled (V)':>12} {'uncoupled (V)':>14} {'shift (mV)':>11}")
    for name in NAMES:
        print(f"{name[4]:12} {coupled[name]:12.5f} {uncoupled[name]:14.5f} {shifts[name]:11.2f}")
    worst = max(abs(shift) for shift in shifts.values())
    verdict = "met" if worst < LIMIT_MV else "MISSED"
    print(f"coupling_shift_mv = {worst:.2f} (under {LIMIT_MV:g}) {verdict}")
    return 0 if worst < LIMIT_MV else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        sys.exit(f"coupling_shift: {problem}")
