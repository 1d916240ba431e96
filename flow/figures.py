#!/usr/bin/env python3
"""Figures of the routed encoder from the reports that flow/run_flow.sh collects."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA reports a slack of 1e30 where no path ends
NO_PATH = 1e29


class FigureError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its last count in the log."""
    records = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            records += 1
        elif not re.match(r"\s+(srcs|bbox|comment)\b", line) and line.strip():
            raise FigureError(f"DRC report line {number} is not understood: {line.strip()}")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError("the detailed routing log gives no violation count")
    if int(counts[-1]) != records:
        raise FigureError(f"the DRC report holds {records} violations but the router's last count was {counts[-1]}")
    return records


def one_value(text, name, source):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise FigureError(f"{source}: expected one '{name} = ...' line, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FigureError(f"{source}: {name} is not a number: {values[0]}")
    return float(values[0])


def corner_timing(text, source):
    """Setup and hold slack in ns and the derate in percent that timing.tcl applied at one corner."""
    for kind in ("unannotated", "partially unannotated"):
        counts = re.findall(rf"(?m)^Found (\d+) {kind} drivers\.", text)
        if len(counts) != 1 or counts[0] != "0":
            raise FigureError(f"{source}: parasitics do not cover every driver ({kind}: {counts or 'no count'})")
    timing = {name: one_value(text, name, source) for name in ("setup_slack_ns", "hold_slack_ns", "derate_pct")}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(timing[name]) >= NO_PATH:
            raise FigureError(f"{source}: no path is timed for {name}")
    if timing["derate_pct"] <= 0:
        raise FigureError(f"{source}: no derate was applied")
    return timing


def worst_slack(timing):
    return min(timing["setup_slack_ns"], timing["hold_slack_ns"])


def common_derate(timings):
    derates = {timing["derate_pct"] for timing in timings.values()}
    if len(derates) != 1:
        raise FigureError(f"the corners were timed with different derates: {sorted(derates)}")
    return derates.pop()


def design_power(text):
    """Internal, switching, leakage and total power in W from OpenSTA's report_power -format json."""
    try:
        total = json.loads(text)["Total"]
        power = {part: float(total[part]) for part in ("internal", "switching", "leakage", "total")}
    except (ValueError, KeyError, TypeError) as error:
        raise FigureError(f"power report not understood: {error}") from None
    if any(math.isnan(value) or value < 0 for value in power.values()):
        raise FigureError(f"power report has a negative or missing part: {power}")
    if power["total"] <= 0:
        raise FigureError("power report gives no power")
    parts = power["internal"] + power["switching"] + power["leakage"]
    if abs(parts - power["total"]) > 0.01 * power["total"]:
        raise FigureError(f"power parts add up to {parts:g} W, not the total {power['total']:g} W")
    return power


def nominal_voltage(liberty):
    values = re.findall(rf"(?m)^\s*nom_voltage\s*:\s*({NUMBER})\s*;", liberty)
    if len(set(values)) != 1:
        raise FigureError(f"expected one nom_voltage in the Liberty, found {values or 'none'}")
    volts = float(values[0])
    if volts <= 0:
        raise FigureError(f"nom_voltage {volts} V is not a supply")
    return volts


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", required=True, action="append", metavar="CORNER=LOG")
    parser.add_argument("--power", required=True, metavar="JSON")
    parser.add_argument("--power-liberty", required=True)
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(read_text(options.drc_report), read_text(options.route_log))
        timings = {}
        for item in options.timing:
            corner, separator, path = item.partition("=")
            if not separator or not corner or corner in timings:
                raise FigureError(f"--timing takes CORNER=LOG once for each corner, not {item}")
            timings[corner] = corner_timing(read_text(path), path)
        derate = common_derate(timings)
        power = design_power(read_text(options.power))
        volts = nominal_voltage(read_text(options.power_liberty))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {violations}")
    for corner, timing in timings.items():
        print(f"slack_{corner}_setup_ns = {timing['setup_slack_ns']:.4f}")
        print(f"slack_{corner}_hold_ns = {timing['hold_slack_ns']:.4f}")
        print(f"slack_{corner}_ns = {worst_slack(timing):.4f}")
    print(f"derate_pct = {derate:g}")
    for part in ("internal", "switching", "total"):
        print(f"power_{part}_uw = {power[part] * 1e6:.4g}")
    print(f"power_leakage_nw = {power['leakage'] * 1e9:.4g}")
    print(f"idd_d_est_ua = {power['total'] / volts * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
