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
    """Slacks in ns with and without the derate, the Liberty and the electrical violators at one corner."""
    for kind in ("unannotated", "partially unannotated"):
        counts = re.findall(rf"(?m)^Found (\d+) {kind} drivers\.", text)
        if len(counts) != 1 or counts[0] != "0":
            raise FigureError(f"{source}: parasitics do not cover every driver ({kind}: {counts or 'no count'})")
    names = ("setup_slack_ns", "hold_slack_ns", "setup_slack_underated_ns", "hold_slack_underated_ns")
    timing = {name: one_value(text, name, source) for name in names}
    for name in names:
        if abs(timing[name]) >= NO_PATH:
            raise FigureError(f"{source}: no path is timed for {name}")
    libraries = re.findall(r"(?m)^liberty: (\S+)\s*$", text)
    if len(libraries) != 1:
        raise FigureError(f"{source}: expected the log to name one Liberty file, found {len(libraries)}")
    timing["liberty"] = libraries[0]
    timing["violators"] = {check: violators(text, check, source) for check in ELECTRICAL}
    return timing


# OpenSTA's report_check_types -violators, one table a check between timing.tcl's markers
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
VIOLATOR = re.compile(rf"\S+(\s+{NUMBER}){{2,3}}\s+\(VIOLATED\)")


def violators(text, check, source):
    sections = re.findall(rf"(?ms)^begin {check} violators\n(.*?)^end {check} violators$", text)
    if len(sections) != 1:
        raise FigureError(f"{source}: expected one {check} violator list, found {len(sections)}")
    title = check.replace("_", " ")
    count = 0
    for line in sections[0].splitlines():
        line = line.strip()
        if VIOLATOR.fullmatch(line):
            count += 1
        elif line and line != title and not line.startswith("Pin ") and not re.fullmatch(r"-+", line):
            raise FigureError(f"{source}: {check} violator line not understood: {line}")
    return count


def worst_slack(timing, suffix=""):
    return min(timing[f"setup_slack{suffix}_ns"], timing[f"hold_slack{suffix}_ns"])


# Derate factors as write_sdc gives them back. A line with no type applies to cell and
# net delays, and one with no -clock, -data, -rise or -fall to every path and edge.
DERATE_TYPES = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}


def derate_factors(sdc, source):
    """Early and late factor of cell and net delays: the weakest over clock and data paths and both edges."""
    if "write_sdc" not in sdc or not re.search(r"(?m)^create_clock\b", sdc):
        raise FigureError(f"{source}: not a set of constraints written by write_sdc")
    factors = {(kind, side, path, edge): 1.0 for kind in ("cell", "net", "check") for side in ("early", "late")
               for path in ("clock", "data") for edge in ("rise", "fall")}
    lines = re.findall(r"(?m)^\s*set_timing_derate\b(.*)$", sdc)
    if not lines:
        raise FigureError(f"{source}: no set_timing_derate in the written constraints")
    for line in lines:
        words = line.split()
        kinds = [DERATE_TYPES[word] for word in words if word in DERATE_TYPES] or ["cell", "net"]
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        paths = [word[1:] for word in words if word in ("-clock", "-data")] or ["clock", "data"]
        edges = [word[1:] for word in words if word in ("-rise", "-fall")] or ["rise", "fall"]
        values = [word for word in words if not word.startswith("-")]
        known = set(DERATE_TYPES) | {"-early", "-late", "-clock", "-data", "-rise", "-fall"}
        if len(sides) != 1 or len(values) != 1 or not re.fullmatch(NUMBER, values[0]) \
                or any(word.startswith("-") and word not in known for word in words):
            raise FigureError(f"{source}: derate not understood: set_timing_derate{line}")
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[kind, sides[0], path, edge] = float(values[0])
    weakest = {}
    for kind in ("cell", "net"):
        early = [value for key, value in factors.items() if key[:2] == (kind, "early")]
        late = [value for key, value in factors.items() if key[:2] == (kind, "late")]
        weakest[kind, "early"] = max(early)
        weakest[kind, "late"] = min(late)
    return weakest


def derate_margin(factors):
    """Smallest margin in percent over cell and net delays: one less the early factor, or the late factor less one."""
    margins = [1.0 - factor if side == "early" else factor - 1.0 for (_, side), factor in factors.items()]
    return round(100.0 * min(margins), 6)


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


def pairs(items, option):
    found = {}
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or not corner or corner in found:
            raise FigureError(f"{option} takes CORNER=FILE once for each corner, not {item}")
        found[corner] = path
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", required=True, action="append", metavar="CORNER=LOG")
    parser.add_argument("--sdc", required=True, action="append", metavar="CORNER=SDC",
                        help="the constraints that timing.tcl wrote after the derate")
    parser.add_argument("--power", required=True, metavar="JSON")
    parser.add_argument("--power-liberty", required=True)
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(read_text(options.drc_report), read_text(options.route_log))
        logs, constraints = pairs(options.timing, "--timing"), pairs(options.sdc, "--sdc")
        if set(logs) != set(constraints):
            raise FigureError(f"timing logs for {sorted(logs)} but written constraints for {sorted(constraints)}")
        timings = {corner: corner_timing(read_text(path), path) for corner, path in logs.items()}
        factors = {corner: derate_factors(read_text(path), path) for corner, path in constraints.items()}
        power = design_power(read_text(options.power))
        volts = nominal_voltage(read_text(options.power_liberty))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {violations}")
    for corner, timing in timings.items():
        print(f"timing at {corner}: {timing['liberty']}")
        for suffix in ("", "_underated"):
            print(f"slack_{corner}_setup{suffix}_ns = {timing[f'setup_slack{suffix}_ns']:.4f}")
            print(f"slack_{corner}_hold{suffix}_ns = {timing[f'hold_slack{suffix}_ns']:.4f}")
            print(f"slack_{corner}{suffix}_ns = {worst_slack(timing, suffix):.4f}")
    for kind in ("cell", "net"):
        for side in ("early", "late"):
            weakest = max if side == "early" else min
            print(f"derate_{kind}_{side} = {weakest(factor[kind, side] for factor in factors.values()):.4f}")
    print(f"derate_pct = {min(derate_margin(factor) for factor in factors.values()):g}")
    for check in ELECTRICAL:
        print(f"{check}_violators = {sum(timing['violators'][check] for timing in timings.values())}")
    print(f"electrical_violations = {sum(sum(timing['violators'].values()) for timing in timings.values())}")
    for part in ("internal", "switching", "total"):
        print(f"power_{part}_uw = {power[part] * 1e6:.4g}")
    print(f"power_leakage_nw = {power['leakage'] * 1e9:.4g}")
    print(f"idd_d_est_ua = {power['total'] / volts * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
