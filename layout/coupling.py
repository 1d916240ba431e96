#!/usr/bin/env python3
"""Extracts clare_core with coupling capacitance in Magic and prints the trunk and tap capacitances."""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

NETS = ["bus", "strobe", "strobe_b", "pbias"] + [f"tap{k}" for k in range(1, 8)]
GROUND = "vss"
# Magic's name for the substrate, which every cell ties to vss
SUBSTRATE = "sub"
SUPPLIES = ("vdd", "vdd_d")
OTHER = "other"

# cell port -> core net, for comparator k and for the ladder
COMP_PORTS = {"inn": "bus", "inp": "tap{k}", "t": "d{k}"}
LADDER_PORTS = {f"t{k}": f"tap{k}" for k in range(1, 8)}

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
extract do coupling
extract no resistance
ext2spice cthresh 0
ext2spice hierarchy off
extract all
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem"; exit 1 }} else {{ puts "EXTRACTED" }}
quit -noprompt
"""


class CouplingError(Exception):
    """An extraction that can't be read."""


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip())
    if not match:
        raise CouplingError(f"'{text}' is no capacitance")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_capacitors(text, aliases=None):
    """Capacitance in F between net pairs, keyed by sorted (net, net), from a SPICE netlist."""
    aliases = aliases or {}
    pairs = defaultdict(float)
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CouplingError(f"line {number} is no capacitor: {line.strip()}")
        first, second = (aliases.get(net, net) for net in fields[1:3])
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads(fields[3])
        count += 1
    if not count:
        raise CouplingError("the netlist holds no capacitor")
    return dict(pairs)


def classify(pairs, nets):
    """Per net of interest: capacitance to ground, to each other such net, to the supplies and the rest."""
    table = {net: defaultdict(float) for net in nets}
    for (first, second), value in pairs.items():
        for net, far in ((first, second), (second, first)):
            if net not in table:
                continue
            if far == GROUND or far in nets or far in SUPPLIES:
                table[net][far] += value
            else:
                table[net][OTHER] += value
    return table


def rename(pairs, ports):
    renamed = defaultdict(float)
    for (first, second), value in pairs.items():
        first, second = ports.get(first, first), ports.get(second, second)
        if first != second:
            renamed[tuple(sorted((first, second)))] += value
    return renamed


def difference(total, parts):
    result = defaultdict(float, total)
    for part in parts:
        for key, value in part.items():
            result[key] -= value
    return dict(result)


def flatten(source, cell_name, target):
    """One flat cell with only the labels of its own top level."""
    library = gdstk.read_gds(str(source))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise CouplingError(f"{source} has no cell {cell_name}")
    top = cells[cell_name]
    flat = top.copy(cell_name, deep_copy=True).flatten()
    for text in flat.labels:
        flat.remove(text)
    flat.add(*[text.copy() for text in top.labels])
    output = gdstk.Library(unit=library.unit, precision=library.precision)
    output.add(flat)
    output.write_gds(str(target))


def extract(source, cell_name, folder):
    """Runs Magic on the flattened cell and returns its capacitor pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell_name}.gds"
    spice = folder / f"{cell_name}.spice"
    flatten(source, cell_name, gds)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell_name, spice=spice.resolve()))
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with open(folder / "extract.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    if done.returncode != 0 or "EXTRACTED" not in (folder / "extract.log").read_text():
        raise CouplingError(f"Magic failed on {cell_name}, see {folder / 'extract.log'}")
    if not spice.is_file():
        raise CouplingError(f"Magic wrote no {spice}")
    return read_capacitors(spice.read_text(), {SUBSTRATE: GROUND})


def children(source, cell_name):
    """Names and instance counts of the blocks placed in the top cell, vias aside."""
    library = gdstk.read_gds(str(source))
    top = next(cell for cell in library.cells if cell.name == cell_name)
    counts = defaultdict(int)
    for reference in top.references:
        if reference.cell.name.startswith("clare_"):
            counts[reference.cell.name] += 1
    return dict(counts)


def report(title, table, nets):
    print(f"{title}, fF")
    columns = [GROUND] + nets + list(SUPPLIES) + [OTHER]
    for net in nets:
        values = ", ".join(f"{far} {table[net][far] * 1e15:.3f}" for far in columns if abs(table[net].get(far, 0.0)) >= 5e-19)
        print(f"  {net}: {values}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="clare_core")
    parser.add_argument("--out", type=Path, default=Path("build/coupling"))
    options = parser.parse_args(arguments)

    try:
        core = extract(options.gds, options.cell, options.out / options.cell)
        placed = children(options.gds, options.cell)
        parts = []
        for name, count in sorted(placed.items()):
            cell = extract(options.gds, name, options.out / name)
            if name == "clare_ladder":
                parts.append(rename(cell, LADDER_PORTS))
                continue
            for k in range(1, count + 1):
                ports = {port: net.format(k=k) for port, net in COMP_PORTS.items()}
                parts.append(rename(cell, ports))
    except (CouplingError, OSError, subprocess.TimeoutExpired) as error:
        print(f"coupling: {error}")
        return 1

    print(f"coupling: Magic, flat {options.cell} from {options.gds}; cells {', '.join(f'{name} x{count}' for name, count in sorted(placed.items()))}")
    report("whole core", classify(core, NETS), NETS)
    report("added by the floorplan (core less its cells)", classify(difference(core, parts), NETS), NETS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
