#!/usr/bin/env python3
"""Draws clare_comp, clare_ladder and the floorplan clare_core from the kit's PCells."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# device library: our name -> (kit PCell, parameters as strings with units)
DEVICES = {
    "via12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "via23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}


def make_devices(folder):
    """Runs KLayout on layout/devices.py and returns the library's cells by name."""
    spec = folder / "devices.json"
    library = folder / "devices.gds"
    spec.write_text(json.dumps(DEVICES, indent=1, sort_keys=True))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    subprocess.run(["klayout", "-zz", "-r", str(HERE / "devices.py"), "-rd", f"spec={spec}", "-rd", f"out={library}"],
                   check=True, env=environment)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
    missing = sorted(set(DEVICES) - set(cells))
    if missing:
        raise SystemExit(f"clare_core: the device library lacks {', '.join(missing)}")
    return cells


# drawing helpers

def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def label(cell, metal, name, x, y):
    """A port label on metal, as LVS wants it in the top cell."""
    layer, datatype = TEXT[metal]
    cell.add(gdstk.Label(name, (x, y), layer=layer, datatype=datatype))


# cells

def draw_comp(devices):
    comp = gdstk.Cell("clare_comp")
    return comp


def draw_ladder(devices):
    ladder = gdstk.Cell("clare_ladder")
    return ladder


def draw_core(devices, comp, ladder):
    core = gdstk.Cell("clare_core")
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    devices = make_devices(arguments.out)
    comp = draw_comp(devices)
    ladder = draw_ladder(devices)
    core = draw_core(devices, comp, ladder)

    for top in (comp, ladder, core):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(arguments.out / f"{top.name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
