#!/usr/bin/env python3
"""Table of the rows that signoff sim judged, one log BENCH.CORNER.log for each bench and corner."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(
    rf"^row (?P<row>\w+), (?P<status>met|missed)(?: on the [^:]+)?: (?P<value>{NUMBER})"
    rf"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
)
FAILURE = re.compile(r"(?i)\berror\b|\bfailed\b|not measured|gave no value")


def bench_and_corner(path):
    parts = Path(path).name.split(".")
    if len(parts) != 3 or parts[2] != "log" or not all(parts[:2]):
        raise ValueError(f"log name is not BENCH.CORNER.log: {path}")
    return parts[0], parts[1]


def read_log(text, corner):
    """Rows judged at the corner, and the lines that say a run failed."""
    rows = []
    failures = []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                failures.append(f"unread row line: {line}")
                continue
            if re.split(r"[\s,]", match["where"])[0] != corner:
                failures.append(f"row judged at another corner: {line}")
                continue
            rows.append({
                "row": match["row"],
                "status": match["status"],
                "value": float(match["value"]),
                "unit": match["unit"] or "",
                "limit": match["limit"],
                "where": match["where"].strip(),
            })
        elif FAILURE.search(line):
            failures.append(line)
    if not rows and not failures:
        failures.append("no row was judged")
    return rows, failures


def table(paths):
    """Printed lines, whether every row was met, and whether every run ran."""
    lines = [f"{'bench':14} {'corner':16} {'row':50} {'figure':>12} {'unit':6} {'limit':26} status"]
    met = True
    ran = True
    for path in sorted(paths):
        bench, corner = bench_and_corner(path)
        rows, failures = read_log(Path(path).read_text(), corner)
        for row in rows:
            where = row["where"][len(corner):].strip(" ,")
            name = row["row"] + (f" ({where})" if where else "")
            lines.append(
                f"{bench:14} {corner:16} {name:50} {row['value']:12.5g} {row['unit']:6} {row['limit']:26} {row['status']}"
            )
            met &= row["status"] == "met"
        for failure in failures:
            lines.append(f"{bench:14} {corner:16} FAILED {failure}")
            ran = False
    return lines, met, ran


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--allow-missed", action="store_true", help="a missed row is a result, not a failure")
    options = parser.parse_args(arguments)
    lines, met, ran = table(options.logs)
    print("\n".join(lines))
    return 0 if ran and (met or options.allow_missed) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        sys.exit(f"row_table: {problem}")
