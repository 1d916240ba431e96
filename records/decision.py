#!/usr/bin/env python3
"""Decision time against overdrive from a make records run of records/decision_overdrive.sp."""

import argparse
import re
import sys
from pathlib import Path

import record_file
import row_table

BENCH = "decision_overdrive"
OVERDRIVES_MV = (1, 2, 5, 10, 20, 50, 100)
COMMAND = "make records (records/decision.py)"
COLUMNS = ("corner", "overdrive_mv", "outcome", "t_decide_ns")

FIGURE_LINE = re.compile(r"^(overdrive_mv|t_decide_ns|wrong_decision_mv) = (.*?)\s*$")
VOID = re.compile(r"found nothing|\bvoid|timed? ?out", re.IGNORECASE)


def check_log(text, corner):
    """signoff's own lines hold the bench's decision times and no failure."""
    lines = text.splitlines()
    for line in lines:
        if row_table.FAILURE.search(line) or VOID.search(line):
            raise ValueError(f"{corner}: {line}")
    if not any(line.startswith(f"{BENCH} {corner}: ") and "t_decide_ns=" in line for line in lines):
        raise ValueError(f"{corner}: signoff printed no decision time of {BENCH}")


def read_decisions(text, where):
    """(overdrive in mV, decision time in ns or None for a wrong decision) in printed order."""
    decisions = []
    overdrive = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], record_file.number(match[2], f"{where}: {match[1]}")
        if name == "overdrive_mv":
            if overdrive is not None:
                raise ValueError(f"{where}: overdrive {overdrive} mV has no outcome")
            overdrive = value
        elif overdrive is None:
            raise ValueError(f"{where}: {name} before any overdrive_mv")
        elif name == "t_decide_ns":
            if value <= 0:
                raise ValueError(f"{where}: decision time {value} ns at {overdrive} mV")
            decisions.append((overdrive, value))
            overdrive = None
        else:
            if value != overdrive:
                raise ValueError(f"{where}: wrong decision at {value} mV under overdrive {overdrive} mV")
            decisions.append((overdrive, None))
            overdrive = None
    if overdrive is not None:
        raise ValueError(f"{where}: overdrive {overdrive} mV has no outcome")

    wanted = sorted(sign * magnitude for magnitude in OVERDRIVES_MV for sign in (1, -1))
    found = sorted(overdrive for overdrive, _ in decisions)
    if found != wanted:
        raise ValueError(f"{where}: overdrives {found}, expected {wanted}")
    return decisions


def rows(corner, decisions):
    for overdrive, time in sorted(decisions, key=lambda decision: (abs(decision[0]), -decision[0])):
        outcome = "right" if time is not None else "wrong"
        yield [corner, f"{overdrive:g}", outcome, "" if time is None else f"{time:.3f}"]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run.toml written by record_file.py when the run began")
    parser.add_argument("--folder", required=True, help="CORNER.log and CORNER/ of the signoff sim")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--csv", required=True)
    options = parser.parse_args(arguments)

    run = record_file.read_run(options.run)
    folder = Path(options.folder)
    check_log((folder / f"{options.corner}.log").read_text(errors="replace"), options.corner)
    log = folder / options.corner / "spec" / BENCH / options.corner / "run.log"
    decisions = read_decisions(log.read_text(errors="replace"), str(log))

    head = record_file.header(run, COMMAND, [
        f"signoff sim records/decision.toml {BENCH} --corner {options.corner}, nominal devices.",
        "The seven comparators and the level shifter are simulated from their extracted layouts.",
        "Comparator 4 decides at T4 (0.76 V), after a throw-away strobe that it decided the other way.",
        "Overdrive is comparator 4's own trip point, bisected first to 0.1 mV, minus the bus.",
        "t_decide_ns runs from the strobe pin to t4, both at vdd_d/2.",
        "A wrong outcome is a decision against the overdrive's sign, which leaves no edge to time.",
    ])
    record_file.write_table(options.csv, head, COLUMNS, rows(options.corner, decisions))

    for overdrive, time in sorted(decisions):
        print(f"{overdrive:6g} mV  " + (f"{time:.3f} ns" if time is not None else "wrong decision"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        sys.exit(f"decision: {problem}")
