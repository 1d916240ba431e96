#!/usr/bin/env python3
"""CLARE model bench, run by signoff as a command bench."""

import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import clare_model  # noqa: E402

DECKS = Path(__file__).resolve().parent
FIGURE = re.compile(r"^([a-z_0-9]+) = (.+)$")

# bench constants, as in the channel benches
VREF_SOURCE_V = 1.2
VREF_RESISTANCE_OHM = 500.0
TESTER_OHM = 1e3

# transistor searches: +-4.8 mV at the output around the model in 3 steps, then, for a
# trip in the window's outer steps, +-19.2 mV in 5; that is wider than the 12 mV row, so a
# trip outside it reads as a miss and never as a pass
SEARCH_SPAN_V = 4.8e-3
SEARCH_STEPS = 3


class BenchError(Exception):
    pass


def parse_figures(text):
    """Lines "name = v1 v2 ..." from ngspice's echo, in order. A line whose values do not
    all read as numbers is left out, so a figure that a later step needs fails there."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values = [float(word) for word in match.group(2).split()]
        except ValueError:
            continue
        figures.append((match.group(1), values))
    return figures


def one(figures, name):
    found = [values for key, values in figures if key == name]
    if len(found) != 1 or len(found[0]) != 1:
        raise BenchError(f"expected one value of {name}, found {found}")
    return found[0][0]


def rows(figures, name, width):
    found = [values for key, values in figures if key == name]
    if any(len(values) != width for values in found):
        raise BenchError(f"{name}: expected {width} values a line")
    return found


def read_operating_point(raw_text):
    """Node voltages of an ASCII raw file, leaving out devices' internal nodes."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"operating point file unreadable: {error}")
    names = [lines[names_at + i].split()[1] for i in range(count)]
    values = [float(line.split()[-1]) for line in lines[values_at:values_at + count]]
    if len(values) != count:
        raise BenchError("operating point file is short")
    return {name: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def inside_cells(voltages):
    """Nodes inside subcircuits. The comparator deck switches its top-level nodes between
    stiff sources and shared nets with 1 mOhm links, and a .nodeset that holds both ends of
    such a link apart can stop the operating point."""
    return {name: value for name, value in voltages.items() if "." in name}


def first_line_and_body(deck):
    text = deck.read_text()
    title, _, body = text.partition("\n")
    return title, body


class Simulator:
    def __init__(self, workdir, header, netlist):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist

    def compose(self, name, deck, params=(), nodeset=None, control=None, channel=False):
        title, body = first_line_and_body(DECKS / deck)
        if control is not None:
            body = body[:body.index(".control")] + control + "\n.end\n"
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if channel:
            lines.append(f".include {ROOT / 'cells' / 'clare_channel.sp'}")
        lines += list(params)
        if nodeset is not None:
            lines.append(f".include {nodeset}")
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body)
        return path

    def run(self, name, deck, **options):
        path = self.compose(name, deck, **options)
        log = self.workdir / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                    stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text()
        errors = [line for line in text.splitlines()
                  if line.startswith("error") or line.startswith("Error") or "fatal" in line.lower()]
        if result.returncode != 0 or errors:
            raise BenchError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
        return parse_figures(text)

    def nodesets(self, name, deck, changes=((),), inside_only=False, **options):
        """Operating points of the deck's circuit, one for each list of alter commands, written
        as .nodeset lines for its searches."""
        control = ["set num_threads=1", "set filetype=ascii"]
        for index, alters in enumerate(changes):
            control += list(alters) + ["op", f"write {name}_{index}.raw all", "destroy all"]
        self.run(name, deck, control=".control\n" + "\n".join(control) + "\n.endc", **options)
        paths = []
        for index in range(len(changes)):
            voltages = read_operating_point((self.workdir / f"{name}_{index}.raw").read_text())
            if inside_only:
                voltages = inside_cells(voltages)
            path = self.workdir / f"{name}_{index}.inc"
            path.write_text("".join(f".nodeset {node}={value:.9g}\n" for node, value in voltages.items()))
            paths.append(path)
        return paths


def fit_line(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y - slope * mean_x, slope


def blocks_from(ladder, ia, comp, pair):
    ratios = tuple(one(ladder, f"tap_ratio_{k}") for k in range(1, 8))
    ladder_current = one(ladder, "ladder_current")

    points = rows(ia, "ia_point", 3)
    if len(points) < 3:
        raise BenchError("too few amplifier points")
    inputs = [p[0] for p in points]
    offset, slope = fit_line(inputs, [p[1] - VREF_SOURCE_V for p in points])
    current0, current_slope = fit_line(inputs, [p[2] for p in points])
    linearity = max(abs(p[1] - VREF_SOURCE_V - offset - slope * p[0]) for p in points)

    comps = sorted(rows(comp, "comp", 5))
    if [int(c[0]) for c in comps] != list(range(7)):
        raise BenchError("comparator block: expected seven taps")
    onset = sum(c[4] for c in comps) / 7

    output_resistance = one(ia, "ia_output_resistance")
    blocks = clare_model.Blocks(
        vref_source_v=VREF_SOURCE_V,
        vref_resistance_ohm=VREF_RESISTANCE_OHM,
        ladder_resistance_ohm=VREF_SOURCE_V / ladder_current,
        tap_ratio=ratios,
        ia_gain=-slope,
        ia_offset_v=offset,
        ia_vref_current_a=current0,
        ia_vref_slope_a_per_v=current_slope,
        ia_output_resistance_ohm=output_resistance,
        comp_offset_v=tuple(c[1] for c in comps),
        residue_v={"normal": tuple(c[2] for c in comps), "test": tuple(c[3] for c in comps)},
        # the test gate's resistance is in the comparator block's mux, not carried here
        bus_source_ohm={"normal": output_resistance, "test": TESTER_OHM},
        ia_noise_v=one(ia, "ia_noise"),
        # white density over an integration of length T has a bandwidth of 1/(2T)
        comp_noise_v=one(pair, "pair_noise_density") * (1 / (2 * onset)) ** 0.5,
    )
    return blocks, linearity, onset


def search_params(mode, centers, span, gain):
    test = mode == "test"
    params = [
        f".param atest_v={centers[0] if test else 0.6:.6f} test_on={1 if test else 0} "
        f"vin_dc={0 if test else centers[0]:.6f}",
        f".csparam test_mode={1 if test else 0}",
        f".csparam span={span if test else span / gain:.6g}",
        f".csparam steps={SEARCH_STEPS}",
    ]
    params += [f".csparam center_{k + 1}={value:.6f}" for k, value in enumerate(centers)]
    return params


def transistor_trips(figures):
    # the search must report how many windows it widened
    one(figures, "widened")
    found = sorted(rows(figures, "trip", 2))
    if [int(t[0]) for t in found] != list(range(7)):
        raise BenchError("trip search: expected seven comparators")
    return [t[1] for t in found]


def worst_distance(model_test, model_normal, transistor_test, transistor_normal, gain):
    """Largest distance at the amplifier output over both modes and all seven taps."""
    test = [abs(m - t) for m, t in zip(model_test, transistor_test)]
    normal = [gain * abs(m - t) for m, t in zip(model_normal, transistor_normal)]
    return max(test + normal), test, normal


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; this bench runs under signoff", file=sys.stderr)
        return 2
    sim = Simulator(workdir, header, netlist)

    try:
        # block simulations
        ladder = sim.run("ladder", "ladder.sp")
        ia = sim.run("ia", "ia.sp")
        output_resistance = one(ia, "ia_output_resistance")
        comp_params = [f".param r_out={output_resistance:.6g}"]
        comp_nodeset, = sim.nodesets("comp_op", "comp.sp", inside_only=True, params=comp_params)
        comp = sim.run("comp", "comp.sp", params=comp_params, nodeset=comp_nodeset)
        pair = sim.run("pair_noise", "pair_noise.sp")
        blocks, linearity, onset = blocks_from(ladder, ia, comp, pair)

        # model
        channel = clare_model.Channel(blocks)
        model = channel.trip_points()

        # transistors
        # one operating point for each mode, both from the test mode's parameters
        params = {mode: search_params(mode, model[mode], SEARCH_SPAN_V, blocks.ia_gain)
                  for mode in clare_model.MODES}
        normal = ["alter vtest dc = 0", "alter vatest dc = 0.6", f"alter vdiff dc = {model['normal'][0]:.6f}"]
        test_nodeset, normal_nodeset = sim.nodesets("trips_op", "trips.sp", changes=((), normal),
                                                    params=params["test"], channel=True)
        found = {}
        for mode, nodeset in (("test", test_nodeset), ("normal", normal_nodeset)):
            figures = sim.run(f"trips_{mode}", "trips.sp", params=params[mode], nodeset=nodeset, channel=True)
            found[mode] = transistor_trips(figures)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    worst, test_distance, normal_distance = worst_distance(
        model["test"], model["normal"], found["test"], found["normal"], blocks.ia_gain)

    # block parameters, from this corner's simulations
    print(f"ia_gain = {blocks.ia_gain:.5f}")
    print(f"ia_offset_mv = {blocks.ia_offset_v * 1e3:.3f}")
    print(f"ia_linearity_mv = {linearity * 1e3:.3f}")
    print(f"ia_output_resistance_kohm = {blocks.ia_output_resistance_ohm / 1e3:.2f}")
    print(f"ia_noise_mv = {blocks.ia_noise_v * 1e3:.4f}")
    print(f"comp_noise_mv_estimate = {blocks.comp_noise_v * 1e3:.4f}")
    print(f"comp_integration_ns = {onset * 1e9:.2f}")
    for k in range(7):
        print(f"tap_v = {channel.tap(k):.5f}")
    for k in range(7):
        print(f"comp_offset_mv = {blocks.comp_offset_v[k] * 1e3:.2f}")
    for mode in clare_model.MODES:
        for k in range(7):
            print(f"residue_{mode}_mv = {blocks.residue_v[mode][k] * 1e3:.2f}")

    # trip points, model against transistors
    for k in range(7):
        print(f"trip_test_model_v = {model['test'][k]:.5f}")
        print(f"trip_test_transistor_v = {found['test'][k]:.5f}")
    for k in range(7):
        print(f"trip_normal_model_mv = {model['normal'][k] * 1e3:.4f}")
        print(f"trip_normal_transistor_mv = {found['normal'][k] * 1e3:.4f}")
    for k in range(7):
        print(f"trip_tissue_model_kohm = {model['tissue'][k] / 1e3:.3f}")
    print(f"trip_err_test_mv = {max(test_distance) * 1e3:.2f}")
    print(f"trip_err_normal_mv = {max(normal_distance) * 1e3:.2f}")
    print(f"trip_err_mv = {worst * 1e3:.2f}")
    print(f"boundary_err_mv = {channel.boundary_error_v() * 1e3:.2f}")

    # for make records, which reads this run's parameters and trip points
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "blocks": dataclasses.asdict(blocks),
        "model": model,
        "transistor": found,
    }
    (workdir / "model_run.json").write_text(json.dumps(record, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
