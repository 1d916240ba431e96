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
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# ladder geometry
# The row pitch is a third of the cap pitch, so that every tap line runs straight down to the
# centre of its own MIM capacitor.
LADDER_UNITS = 32
LADDER_UNIT_WIDTH = 2.0
LADDER_UNIT_LENGTH = 14.0
LADDER_CAP_SIDE = 16.9
LADDER_CAP_PITCH = 18.9
LADDER_PITCH = LADDER_CAP_PITCH / 3
LADDER_TIE = 0.8
LADDER_RAIL = 1.0
LADDER_BODY_X = 2.3
LADDER_BODY_Y = 25.0
LADDER_WIDTH = 201.9
LADDER_HEIGHT = 41.8
LADDER_CAP_Y = 2.2
LADDER_CAP_STACK_Y = 20.8
LADDER_MIDDLE_RAIL_Y = 22.2
LADDER_TAP_UNITS = (2, 5, 8, 11, 14, 17, 20)


def um(value):
    return f"{value:.3f}u"


def ladder_gap_x(unit):
    """Centre of the gap between ladder units unit and unit + 1."""
    return LADDER_BODY_X + unit * LADDER_PITCH + LADDER_UNIT_WIDTH + (LADDER_PITCH - LADDER_UNIT_WIDTH) / 2


LADDER_VREF_X = ladder_gap_x(0)
LADDER_TAP_X = tuple(ladder_gap_x(unit) for unit in LADDER_TAP_UNITS)

# device library: our name -> (kit PCell, parameters as strings with units)
DEVICES = {
    "via12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "via23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "ladder_unit": ("rhigh", {"w": um(LADDER_UNIT_WIDTH), "l": um(LADDER_UNIT_LENGTH), "b": 0}),
    "ladder_cap": ("cmim", {"w": um(LADDER_CAP_SIDE), "l": um(LADDER_CAP_SIDE)}),
    "ladder_tie_long": ("ptap1", {"w": um(LADDER_WIDTH - 0.2), "l": um(LADDER_TIE)}),
    "ladder_tie_middle": ("ptap1", {"w": um(LADDER_WIDTH - 2 * (LADDER_RAIL + 0.4)), "l": um(LADDER_TIE)}),
    "ladder_tie_side": ("ptap1", {"w": um(LADDER_TIE), "l": um(LADDER_HEIGHT - 2 * (LADDER_RAIL + 0.4))}),
    "via_m2_tm1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
    "via_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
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
    cell.add(gdstk.Label(name, (x, y), layer=layer, texttype=datatype))


# cells

def draw_comp(devices):
    comp = gdstk.Cell("clare_comp")
    return comp


def draw_ladder(devices):
    ladder = gdstk.Cell("clare_ladder")
    pitch = LADDER_PITCH
    width = LADDER_UNIT_WIDTH
    bottom = LADDER_BODY_Y
    top = LADDER_BODY_Y + LADDER_UNIT_LENGTH
    last = LADDER_UNITS - 1

    def unit_x(unit):
        return LADDER_BODY_X + unit * pitch

    def pad(cell, unit, end, x_low=None, x_high=None):
        """Metal1 over the head contacts of a unit's bottom or top end."""
        y_low, y_high = (bottom - 0.41, bottom - 0.15) if end == "bottom" else (top + 0.15, top + 0.41)
        x_low = unit_x(unit) + 0.02 if x_low is None else x_low
        x_high = unit_x(unit) + width - 0.02 if x_high is None else x_high
        rect(cell, METAL1, x_low, y_low, x_high, y_high)
        return (y_low + y_high) / 2

    # resistor row, dummies at both ends
    for unit in range(LADDER_UNITS):
        place(ladder, devices["ladder_unit"], unit_x(unit), bottom)

    # series joins at alternate ends
    for unit in range(1, last - 1):
        end = "top" if unit % 2 else "bottom"
        pad(ladder, unit, end, x_high=unit_x(unit + 1) + width - 0.02)

    # substrate ring and the rail between row and capacitors
    rail = LADDER_RAIL
    place(ladder, devices["ladder_tie_long"], 0.1, 0.1)
    place(ladder, devices["ladder_tie_long"], 0.1, LADDER_HEIGHT - rail + 0.1)
    place(ladder, devices["ladder_tie_side"], 0.1, rail + 0.4)
    place(ladder, devices["ladder_tie_side"], LADDER_WIDTH - rail + 0.1, rail + 0.4)
    place(ladder, devices["ladder_tie_middle"], rail + 0.4, LADDER_MIDDLE_RAIL_Y + 0.1)
    rect(ladder, METAL1, 0, 0, LADDER_WIDTH, rail)
    rect(ladder, METAL1, 0, LADDER_HEIGHT - rail, LADDER_WIDTH, LADDER_HEIGHT)
    rect(ladder, METAL1, 0, 0, rail, LADDER_HEIGHT)
    rect(ladder, METAL1, LADDER_WIDTH - rail, 0, LADDER_WIDTH, LADDER_HEIGHT)
    rect(ladder, METAL1, 0, LADDER_MIDDLE_RAIL_Y, LADDER_WIDTH, LADDER_MIDDLE_RAIL_Y + rail)

    # dummies and the ladder's foot to vss
    for unit, end in ((0, "bottom"), (0, "top"), (last, "bottom"), (last, "top"), (last - 1, "bottom")):
        if end == "bottom":
            rect(ladder, METAL1, unit_x(unit) + 0.02, LADDER_MIDDLE_RAIL_Y + rail - 0.2, unit_x(unit) + width - 0.02, bottom - 0.15)
        else:
            rect(ladder, METAL1, unit_x(unit) + 0.02, top + 0.15, unit_x(unit) + width - 0.02, LADDER_HEIGHT - rail + 0.2)

    # vref into unit 1, up to the top edge
    y = pad(ladder, 1, "bottom", x_low=LADDER_VREF_X - 0.2)
    place(ladder, devices["via12"], LADDER_VREF_X, y)
    rect(ladder, METAL2, LADDER_VREF_X - 0.15, y - 0.15, LADDER_VREF_X + 0.15, LADDER_HEIGHT)
    label(ladder, METAL2, "vref", LADDER_VREF_X, LADDER_HEIGHT - 0.5)

    # taps and their capacitors
    # A capacitor's top plate (TopMetal1) is the tap, and comes down a stack beyond the bottom
    # plate's edge, because no via may pass through the Metal5 plate.
    for index, (unit, x) in enumerate(zip(LADDER_TAP_UNITS, LADDER_TAP_X), start=1):
        end = "top" if unit % 2 else "bottom"
        y = (top + 0.28) if end == "top" else (bottom - 0.28)
        place(ladder, devices["via12"], x, y)
        rect(ladder, METAL2, x - 0.15, LADDER_CAP_STACK_Y - 0.15, x + 0.15, LADDER_HEIGHT)
        label(ladder, METAL2, f"t{index}", x, LADDER_HEIGHT - 0.5)

        cap_x = x - LADDER_CAP_SIDE / 2
        place(ladder, devices["ladder_cap"], cap_x, LADDER_CAP_Y)
        place(ladder, devices["via_m2_tm1"], x, LADDER_CAP_STACK_Y)
        rect(ladder, TOPMETAL1, x - 0.82, LADDER_CAP_Y + LADDER_CAP_SIDE - 0.4, x + 0.82, LADDER_CAP_STACK_Y)
        for metal in (METAL3, METAL4):
            rect(ladder, metal, x - 0.3, LADDER_CAP_STACK_Y - 0.3, x + 0.3, LADDER_CAP_STACK_Y + 0.3)

        # bottom plate down to the ring
        for offset in (-5.0, 5.0):
            place(ladder, devices["via_m1_m5"], x + offset, rail / 2)
            rect(ladder, METAL5, x + offset - 0.35, rail / 2 - 0.305, x + offset + 0.35, LADDER_CAP_Y)

    label(ladder, METAL1, "vss", rail / 2, LADDER_HEIGHT - rail / 2)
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
