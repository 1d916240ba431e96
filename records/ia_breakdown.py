#!/usr/bin/env python3
"""Amplifier output offset with the mismatch of one device group at a time."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import record_file
import row_table
import sigmas

CELL = Path("cells/clare_ia.sp")
BENCH = Path("benches/ia_offset.sp")
DECKS = Path("build/ia_breakdown/decks")
BENCH_NAME = "ia_offset_group"
ROW = "ia_offset_group_sigma"
FIGURE = "ia_offset_mv"
CONFIGS = {"installed": "records/ia_breakdown.toml", "kit_update": "records/ia_breakdown_kit.toml"}

# device groups by instance name; bias takes every device of the cell that no other group names
GROUPS = {
    "followers": ("xmfp", "xmfn"),
    "x_sources": ("xmsp", "xmsn"),
    "sinks": ("xmkp", "xmkn", "xmns"),
    "shunts_copies": ("xmhp", "xmhpc", "xmhn", "xmhnc", "xmcp", "xmcpc", "xmcn", "xmcnc"),
    "fold_mirror": ("xmfa", "xmfac", "xmfb", "xmfbc"),
    "resistors": ("xr1a", "xr1b", "xrg1", "xrg2", "xrg3", "xrg4", "xrg5", "xrg6", "xrg7", "xrg8", "xrd1", "xrd2"),
}
# whole cell on, and the whole cell off (what the ladder and the mux leave)
ALL = "all"
NONE = "none"

DEVICE = re.compile(r"^(x\w+)\s.*\s(sg13_hv_nmos|sg13_hv_pmos|rppd)\s", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"\bclare_ia(_core)?\b")
COPY_NAME = "clare_ia_breakdown"


def devices(text):
    """Instance names of the cell's MOS and rppd devices, in order."""
    names = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = DEVICE.match(line + " ")
        if not match:
            continue
        if number + 1 < len(lines) and lines[number + 1].startswith("+"):
            raise ValueError(f"{CELL}: {match[1]} continues on the next line, which this script does not read")
        names.append(match[1].lower())
    if len(set(names)) != len(names):
        raise ValueError(f"{CELL}: an instance name is used twice")
    return names


def groups_of(names):
    """Every group's instance names, bias being the rest of the cell's devices."""
    named = [name for members in GROUPS.values() for name in members]
    unknown = sorted(set(named) - set(names))
    if unknown:
        raise ValueError(f"{CELL} has no {', '.join(unknown)}")
    if len(set(named)) != len(named):
        raise ValueError("a device is in two groups")
    groups = {group: tuple(members) for group, members in GROUPS.items()}
    groups["bias"] = tuple(name for name in names if name not in named)
    groups[ALL] = tuple(names)
    groups[NONE] = ()
    return groups


def cell_copy(text, on):
    """The cell under another name, with mm_ok=0 on every device outside the group."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line + " ")
        if match and match[1].lower() not in on:
            line = line.rstrip() + " mm_ok=0"
        lines.append(SUBCIRCUIT.sub(lambda found: COPY_NAME + (found[1] or ""), line))
    return "\n".join(lines) + "\n"


def deck_copy(text, cell_file):
    """The offset bench on the copy of the cell."""
    lines = text.splitlines()
    body = []
    swapped = 0
    for line in lines[1:]:
        if line.lower().startswith("xdut ") and line.rstrip().endswith(" clare_ia"):
            line = line.rstrip()[: -len("clare_ia")] + COPY_NAME
            swapped += 1
        body.append(line)
    if swapped != 1:
        raise ValueError(f"{BENCH}: expected one xdut line on clare_ia, found {swapped}")
    return "\n".join([lines[0] + f", {cell_file}", f".include {cell_file}"] + body) + "\n"


def write_decks(groups):
    cell = CELL.read_text()
    bench = BENCH.read_text()
    DECKS.mkdir(parents=True, exist_ok=True)
    for group, on in groups.items():
        cell_file = f"clare_ia_{group}.sp"
        (DECKS / cell_file).write_text(cell_copy(cell, set(on)))
        (DECKS / f"ia_offset_{group}.sp").write_text(deck_copy(bench, cell_file))


def simulate(config, group, corner, samples, jobs, folder):
    """signoff sim on one group's deck; its printed log."""
    out = Path(folder) / group
    command = ["signoff", "sim", config, BENCH_NAME, "-D", f"group={group}", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{group}.log").write_text(log)
    return log


def group_offsets(folder, group, corner, samples, log):
    """Offsets of each sample, after checking them against the sigma that signoff judged."""
    spec = Path(folder) / group / "spec"
    values = [sample[FIGURE] for sample in sigmas.read_samples(spec, BENCH_NAME, corner, (FIGURE,))]
    if len(values) != samples:
        raise ValueError(f"{group}: {len(values)} samples, expected {samples}")
    rows, failures = row_table.read_log(log, corner)
    if failures:
        raise ValueError(f"{group}: signoff sim did not run cleanly: {failures[0]}")
    judged = {row["row"]: row["value"] for row in rows}
    sigma = sigmas.mean_and_sigma(values)[1]
    if ROW not in judged or abs(judged[ROW] - sigma) > 1e-4 * max(1.0, sigma):
        raise ValueError(f"{group}: signoff judged {judged.get(ROW)}, the samples give {sigma:.6g}")
    return values


def shares(offsets):
    """Mean, sigma and share of the whole cell's variance of each group."""
    total = sigmas.mean_and_sigma(offsets[ALL])[1]
    table = {}
    for group, values in offsets.items():
        mean, sigma = sigmas.mean_and_sigma(values)
        table[group] = {"mean": mean, "sigma": sigma, "share": (sigma / total) ** 2}
    return table


def rows_of(groups, table):
    for group, figures in table.items():
        members = " ".join(groups[group]) if group not in (ALL, NONE) else group
        yield [group, f"{figures['sigma']:.3f}", f"{figures['mean']:.3f}", f"{figures['share']:.3f}", members]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", choices=sorted(CONFIGS), default="installed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/ia_breakdown/runs")
    parser.add_argument("--csv", help="record file to write")
    options = parser.parse_args(arguments)
    if options.samples < sigmas.MINIMUM_SAMPLES:
        raise ValueError(f"{options.samples} samples asked for, at least {sigmas.MINIMUM_SAMPLES} are needed")

    run = record_file.describe()
    groups = groups_of(devices(CELL.read_text()))
    write_decks(groups)
    folder = Path(options.folder) / options.kit / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    offsets = {}
    for group in groups:
        log = simulate(CONFIGS[options.kit], group, options.corner, options.samples, options.jobs, folder)
        offsets[group] = group_offsets(folder, group, options.corner, options.samples, log)
    table = shares(offsets)

    device_groups = [group for group in groups if group not in (ALL, NONE)]
    summed = sum(table[group]["sigma"] ** 2 for group in device_groups) + table[NONE]["sigma"] ** 2
    total = table[ALL]["sigma"]
    print(f"{'group':14} {'sigma':>8} {'mean':>8} {'share':>6}")
    for group, figures in table.items():
        print(f"{group:14} {figures['sigma']:8.3f} {figures['mean']:8.3f} {figures['share']:6.3f}")
    print(f"groups and the rest summed: {summed ** 0.5:.3f} mV sigma against {total:.3f} mV for the whole cell")

    if options.csv:
        command = (f"make ia_breakdown (records/ia_breakdown.py --kit {options.kit} --corner {options.corner} "
                   f"--samples {options.samples} --csv {options.csv})")
        head = record_file.header(run, command, [
            f"{options.samples} fixed-seed mismatch samples at {options.corner} for each group, from",
            f"signoff sim {CONFIGS[options.kit]} {BENCH_NAME} -D group=GROUP --corner {options.corner}"
            f" --samples {options.samples} on the deck that the script makes for each group.",
            "Every amplifier device outside the group has mm_ok=0. 'all' has every device on, 'none' every one off,",
            "which leaves the ladder's and the mux's mismatch and the pbias capacitor's.",
            "Share is the group's variance over that of 'all'. Offsets are in mV.",
            f"Summed variance of the groups and 'none': {summed ** 0.5:.3f} mV sigma, against {total:.3f} mV for 'all'.",
        ])
        record_file.write_table(options.csv, head, ("group", "sigma_mv", "mean_mv", "share", "devices"),
                                rows_of(groups, table))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, subprocess.CalledProcessError) as problem:
        sys.exit(f"ia_breakdown: {problem}")
