#!/usr/bin/env python3
"""Offset samples and sigmas of the comparator and the amplifier from a make records run."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import record_file
import row_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MINIMUM_SAMPLES = 30
COMMAND = "make records (records/sigmas.py)"

# figures of each bench, with the row of signoff/clare.toml that judges each one's sigma
FIGURES = {
    "comp_offset": {"vos_t1_mv": "latch_offset_t1", "vos_t4_mv": "latch_offset_t4", "vos_t7_mv": "latch_offset_t7"},
    "ia_offset": {"ia_offset_mv": "ia_offset_sigma"},
}
COLUMNS = ("corner", "sample", "vos_t1_mv", "vos_t4_mv", "vos_t7_mv", "ia_offset_mv")
# record keys, sigma then mean, of each figure
SUMMARY = (
    ("ia_offset_sigma_mv", "ia_offset_mean_mv", "ia_offset_mv"),
    ("comp_offset_sigma_t1_mv", "comp_offset_mean_t1_mv", "vos_t1_mv"),
    ("comp_offset_sigma_t4_mv", "comp_offset_mean_t4_mv", "vos_t4_mv"),
    ("comp_offset_sigma_t7_mv", "comp_offset_mean_t7_mv", "vos_t7_mv"),
)

FIGURE_LINE = re.compile(r"^(\w+) = (.*?)\s*$")
SAMPLES_WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


def read_figures(text, names, where):
    """Each named figure printed exactly once in a run's log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{where}: {match[1]} printed twice")
        found[match[1]] = record_file.number(match[2], f"{where}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    return found


def read_samples(spec, bench, corner, names):
    """Figures of samples 1 to N of a bench at a corner, from each run's log."""
    folder = Path(spec) / bench
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match[1]) for match in (pattern.match(path.name) for path in folder.glob(f"{corner}_sample_*")) if match)
    if not numbers:
        raise ValueError(f"{folder}: no samples at {corner}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    samples = []
    for number in numbers:
        log = folder / f"{corner}_sample_{number}" / "run.log"
        samples.append(read_figures(log.read_text(errors="replace"), names, str(log)))
    return samples


def mean_and_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise ValueError("a sigma needs two samples at least")
    return statistics.mean(values), statistics.stdev(values)


def check_rows(text, corner, expected):
    """Compare our sigmas with the rows that signoff judged on the same samples."""
    rows, failures = row_table.read_log(text, corner)
    if failures:
        raise ValueError(f"{corner}: signoff sim did not run cleanly: {failures[0]}")
    judged = {row["row"]: row for row in rows}
    for name, (sigma, count) in expected.items():
        if name not in judged:
            raise ValueError(f"{corner}: signoff judged no row {name}")
        match = SAMPLES_WHERE.match(judged[name]["where"])
        if not match or match[1] != corner:
            raise ValueError(f"{corner}: row {name} is not a sigma at {corner}: {judged[name]['where']}")
        if int(match[2]) != count:
            raise ValueError(f"{corner}: row {name} counted {match[2]} samples, the logs hold {count}")
        if not math.isclose(judged[name]["value"], sigma, rel_tol=1e-4, abs_tol=1e-4):
            raise ValueError(f"{corner}: row {name} gives sigma {judged[name]['value']}, the samples {sigma:.6g}")


def read_corner(folder, corner, samples_wanted):
    """Samples of both benches at a corner, checked against signoff's own sigma rows."""
    spec = Path(folder) / corner / "spec"
    by_bench = {bench: read_samples(spec, bench, corner, names) for bench, names in FIGURES.items()}
    counts = {bench: len(samples) for bench, samples in by_bench.items()}
    for bench, count in counts.items():
        if count < MINIMUM_SAMPLES or count != samples_wanted:
            raise ValueError(f"{corner}: {count} samples of {bench}, expected {samples_wanted} (at least {MINIMUM_SAMPLES})")
    count = samples_wanted

    merged = [{} for _ in range(count)]
    for samples in by_bench.values():
        for sample, figures in zip(merged, samples):
            sample.update(figures)

    expected = {}
    for names in FIGURES.values():
        for figure, row in names.items():
            expected[row] = (mean_and_sigma([sample[figure] for sample in merged])[1], count)
    check_rows((Path(folder) / f"{corner}.log").read_text(errors="replace"), corner, expected)
    return merged


def summary(samples):
    """Means and sigmas of one corner, under the record's key names."""
    values = {"samples": len(samples)}
    for sigma_key, mean_key, figure in SUMMARY:
        mean, sigma = mean_and_sigma([sample[figure] for sample in samples])
        values[sigma_key] = sigma
        values[mean_key] = mean
    return values


def notes(samples_wanted):
    return [
        f"{samples_wanted} fixed-seed mismatch samples at each corner, from",
        f"signoff sim signoff/clare.toml comp_offset ia_offset --corner CORNER --samples {samples_wanted}.",
        "The comparator under test is simulated from its extracted layout, the rest of its bank as two",
        "merged groups in the deck, and the amplifier from its extracted layout.",
        "Sigma is the sample standard deviation (n - 1). Offsets are in mV.",
    ]


def toml_text(run, corners, samples_wanted):
    lines = [record_file.header(run, COMMAND, notes(samples_wanted)), f'run = "{run["run"]}"']
    for corner, samples in corners.items():
        lines.append(f"\n[{corner}]")
        for key, value in summary(samples).items():
            lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    return "\n".join(lines) + "\n"


def csv_rows(corners):
    for corner, samples in corners.items():
        for number, sample in enumerate(samples, 1):
            yield [corner, number] + [f"{sample[column]:.6g}" for column in COLUMNS[2:]]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run.toml written by record_file.py when the run began")
    parser.add_argument("--folder", required=True, help="CORNER.log and CORNER/ of each signoff sim")
    parser.add_argument("--samples", type=int, default=MINIMUM_SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--toml", required=True)
    parser.add_argument("--csv", required=True)
    options = parser.parse_args(arguments)
    if options.samples < MINIMUM_SAMPLES:
        raise ValueError(f"{options.samples} samples asked for, at least {MINIMUM_SAMPLES} are needed")

    run = record_file.read_run(options.run)
    corners = {corner: read_corner(options.folder, corner, options.samples) for corner in options.corners.split(",")}

    toml = toml_text(run, corners, options.samples)
    head = record_file.header(run, COMMAND, notes(options.samples) + [
        "Comparator and amplifier figures on one line come from separate benches that share the sample number.",
    ])
    record_file.write_table(options.csv, head, COLUMNS, csv_rows(corners))
    Path(options.toml).write_text(toml)

    print(f"{'corner':8} {'n':>3} {'IA mean':>8} {'IA sigma':>8}   T1, T4, T7 sigma (mV)")
    for corner, samples in corners.items():
        values = summary(samples)
        print(f"{corner:8} {values['samples']:3} {values['ia_offset_mean_mv']:8.2f} {values['ia_offset_sigma_mv']:8.2f}   "
              f"{values['comp_offset_sigma_t1_mv']:.2f}, {values['comp_offset_sigma_t4_mv']:.2f}, {values['comp_offset_sigma_t7_mv']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        sys.exit(f"sigmas: {problem}")
