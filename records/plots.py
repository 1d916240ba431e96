#!/usr/bin/env python3
"""Datasheet figures drawn from the committed record files."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import decision  # noqa: E402
import model_records  # noqa: E402
import record_file  # noqa: E402
import sigmas  # noqa: E402

SIZE_INCHES = (6, 4)
DPI = 100
MAXIMUM_BYTES = 100_000
TAPS = (("vos_t1_mv", "T1, 1.12 V"), ("vos_t4_mv", "T4, 0.76 V"), ("vos_t7_mv", "T7, 0.40 V"))


def footnote(figure, run, text):
    """Source line under the axes, and the share of the height that it takes."""
    lines = textwrap.wrap(f"Run {run}. {text}", 110)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    return 0.02 + 0.03 * len(lines)


# offset samples

def read_offsets(path):
    """Comparator offsets by corner, from offset_samples.csv."""
    run, rows = record_file.read_table(path, sigmas.COLUMNS)
    offsets = {}
    for number, row in enumerate(rows, 1):
        corner = row["corner"]
        if not corner:
            raise ValueError(f"{path}: row {number} has no corner")
        values = offsets.setdefault(corner, {column: [] for column, _ in TAPS})
        for column, _ in TAPS:
            values[column].append(record_file.number(row[column], f"{path}: row {number} {column}"))
    missing = [corner for corner in sigmas.CORNERS if corner not in offsets]
    if missing:
        raise ValueError(f"{path}: no samples at {', '.join(missing)}")
    for corner, values in offsets.items():
        if len(values[TAPS[0][0]]) < sigmas.MINIMUM_SAMPLES:
            raise ValueError(f"{path}: {len(values[TAPS[0][0]])} samples at {corner}, at least {sigmas.MINIMUM_SAMPLES} are needed")
    return run, offsets


def offset_histograms(records):
    run, offsets = read_offsets(Path(records) / "offset_samples.csv")
    samples = {len(values[TAPS[0][0]]) for values in offsets.values()}
    figure, axes = plt.subplots(1, len(TAPS), figsize=SIZE_INCHES, dpi=DPI, sharey=True)

    for axis, (column, label) in zip(axes, TAPS):
        every = [value for values in offsets.values() for value in values[column]]
        low, high = min(every), max(every)
        step = (high - low) / 12 or 1.0
        bins = [low + index * step for index in range(13)]
        for corner, values in offsets.items():
            axis.hist(values[column], bins=bins, histtype="step", linewidth=1.2, label=corner)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("offset (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("samples", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.91), ncol=len(labels), fontsize=7, frameon=False)

    count = "/".join(str(value) for value in sorted(samples))
    figure.suptitle(f"Comparator offset without trim, {count} mismatch samples a corner", fontsize=10)
    bottom = footnote(figure, run, "Comparator from its extracted layout, each trip point searched to 0.1 mV.")
    figure.tight_layout(rect=(0, bottom, 1, 0.9))
    return figure


# decision time

def read_decisions(path):
    """(overdrive, time or None) of one corner, from decision_overdrive.csv."""
    run, rows = record_file.read_table(path, decision.COLUMNS)
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise ValueError(f"{path}: one corner expected, found {sorted(corners)}")
    decisions = []
    for number, row in enumerate(rows, 1):
        overdrive = record_file.number(row["overdrive_mv"], f"{path}: row {number} overdrive_mv")
        if row["outcome"] == "right":
            time = record_file.number(row["t_decide_ns"], f"{path}: row {number} t_decide_ns")
        elif row["outcome"] == "wrong" and row["t_decide_ns"] == "":
            time = None
        else:
            raise ValueError(f"{path}: row {number} has outcome {row['outcome']!r} and time {row['t_decide_ns']!r}")
        decisions.append((overdrive, time))
    return run, corners.pop(), decisions


def decision_overdrive(records):
    run, corner, decisions = read_decisions(Path(records) / "decision_overdrive.csv")
    figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)

    for sign, label, marker in ((1, "bus below trip point, t4 rises", "o"), (-1, "bus above trip point, t4 falls", "s")):
        points = sorted((abs(overdrive), time) for overdrive, time in decisions if overdrive * sign > 0 and time is not None)
        axis.plot([point[0] for point in points], [point[1] for point in points], marker=marker, markersize=4, label=label)
    axis.set_xscale("log")
    axis.set_xlabel("overdrive, |trip point - bus| (mV)", fontsize=8)
    axis.set_ylabel("strobe pin to t4 (ns)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, frameon=False)

    axis.set_title(f"Decision time of comparator 4 at T4 against overdrive, {corner}", fontsize=10)
    wrong = [f"{overdrive:g} mV" for overdrive, time in decisions if time is None]
    text = "Comparators and level shifter from their extracted layouts, nominal devices."
    if wrong:
        text += f" Decided against the overdrive at {', '.join(wrong)}, not timed."
    bottom = footnote(figure, run, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


# model against tissue resistance

def amp_tissue(records):
    run, channels, trips = model_records.load_channels(records)
    amp_run, points = record_file.read_table(Path(records) / "channel_amp.csv", model_records.AMP_COLUMNS)
    channel = channels["tt"]
    figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)

    tissue = [step * 500.0 for step in range(301)]
    axis.plot([t / 1e3 for t in tissue], [channel.amp_for_tissue(t) for t in tissue], linewidth=1.2,
              label="model, amp at the strobe")
    for k in range(7):
        axis.axhline(channel.tap(k), color="0.6", linewidth=0.6, linestyle="--")
        axis.text(151, channel.tap(k), f"T{k + 1}", fontsize=6, va="center")
    crossings = [(record_file.number(t["trip_tissue_transistor_kohm"], "trip"), channel.tap(int(t["comparator"]) - 1))
                 for t in trips if t["corner"] == "tt"]
    axis.plot([c[0] for c in crossings], [c[1] for c in crossings], "x", markersize=6, color="C3",
              label="transistors, trip points (model bench)")
    axis.plot([record_file.number(p["tissue_ohm"], "tissue") / 1e3 for p in points],
              [record_file.number(p["amp_v"], "amp") for p in points], "o", markersize=4, color="C2",
              label="transistors, channel at the code centres")
    axis.set_xlim(0, 155)
    axis.set_xlabel("tissue resistance (kOhm)", fontsize=8)
    axis.set_ylabel("amplifier output (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, frameon=False, loc="upper right")
    axis.set_title("Amplifier output against tissue resistance with the taps, tt", fontsize=10)
    runs = run if amp_run == run else f"{run} and {amp_run}"
    bottom = footnote(figure, runs, "Every analog block from its extracted layout. "
                      "The line is the model.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


def wrong_code(records):
    run, rows = record_file.read_table(Path(records) / "model_curves.csv", model_records.CURVE_COLUMNS)
    figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    tissue = [record_file.number(row["tissue_ohm"], "tissue") / 1e3 for row in rows]
    floor = 1e-12
    for corner in model_records.CORNERS:
        chance = [max(floor, record_file.number(row[f"p_wrong_{corner}"], "p_wrong")) for row in rows]
        axis.plot(tissue, chance, linewidth=0.9, label=corner)
    axis.set_yscale("log")
    axis.set_ylim(floor, 2)
    axis.set_xlabel("tissue resistance (kOhm)", fontsize=8)
    axis.set_ylabel("chance of a wrong decision", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, frameon=False, ncol=4, loc="lower center")
    axis.set_title("Chance of a wrong code against tissue resistance, from the model", fontsize=10)
    bottom = footnote(figure, run, "From the model with the model bench's nominal parameters and the mismatch "
                      f"records' sigmas; values under {floor:g} are drawn at {floor:g}.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


def trip_points(records):
    run, trips = record_file.read_table(Path(records) / "model_trips.csv", model_records.TRIP_COLUMNS)
    _, channels, _ = model_records.load_channels(records)
    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, sharey=True)
    for axis, mode in zip(axes, ("test", "normal")):
        for index, corner in enumerate(model_records.CORNERS):
            mine = sorted((t for t in trips if t["corner"] == corner), key=lambda t: int(t["comparator"]))
            gain = channels[corner].b.ia_gain
            if mode == "test":
                distance = [(record_file.number(t["trip_test_model_v"], "model")
                             - record_file.number(t["trip_test_transistor_v"], "transistor")) * 1e3 for t in mine]
            else:
                distance = [gain * (record_file.number(t["trip_normal_model_mv"], "model")
                                    - record_file.number(t["trip_normal_transistor_mv"], "transistor")) for t in mine]
            axis.plot([int(t["comparator"]) + 0.08 * (index - 1.5) for t in mine], distance, "o", markersize=3,
                      label=corner)
        for limit in (-12, 12):
            axis.axhline(limit, color="C3", linewidth=0.8)
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.set_xticks(range(1, 8))
        axis.set_xlabel("comparator", fontsize=8)
        axis.set_title("through atest (test mode)" if mode == "test" else "through the amplifier (normal mode)",
                       fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("model - transistors at the output (mV)", fontsize=8)
    axes[1].legend(fontsize=7, frameon=False)
    figure.suptitle("Trip points of the model against the transistors, both modes", fontsize=10)
    bottom = footnote(figure, run, "Transistor trip points bisected with a real strobe edge in the channel; "
                      "normal mode referred to the output by the measured gain. Row limit 12 mV.")
    figure.tight_layout(rect=(0, bottom, 1, 0.95))
    return figure


PLOTS = {
    "offset_histograms": offset_histograms,
    "decision_overdrive": decision_overdrive,
    "amp_tissue": amp_tissue,
    "wrong_code": wrong_code,
    "trip_points": trip_points,
}


def draw(name, records, out):
    figure = PLOTS[name](records)
    path = Path(out) / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAXIMUM_BYTES:
        raise ValueError(f"{path}: {size} bytes, more than {MAXIMUM_BYTES}")
    return path


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", default="records", help="folder of the committed record files")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("names", nargs="*", help=f"default: every plot ({', '.join(sorted(PLOTS))})")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.names if name not in PLOTS]
    if unknown:
        raise ValueError(f"no plot {', '.join(unknown)}")
    for name in options.names or sorted(PLOTS):
        print(f"wrote {draw(name, options.records, options.out)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        sys.exit(f"plots: {problem}")
