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
LADDER_HEIGHT = 41.8
LADDER_CAP_Y = 2.2
LADDER_CAP_STACK_Y = 20.8
LADDER_MIDDLE_RAIL_Y = 22.2
LADDER_TAP_UNITS = (2, 5, 8, 11, 14, 17, 20)
LADDER_WIDTH = 2 * LADDER_BODY_X + (LADDER_UNITS - 1) * LADDER_PITCH + LADDER_UNIT_WIDTH


def um(value):
    return f"{value:.3f}u"


def ladder_gap_x(unit):
    """Centre of the gap between ladder units unit and unit + 1."""
    return LADDER_BODY_X + unit * LADDER_PITCH + LADDER_UNIT_WIDTH + (LADDER_PITCH - LADDER_UNIT_WIDTH) / 2


LADDER_VREF_X = ladder_gap_x(0)
LADDER_TAP_X = tuple(ladder_gap_x(unit) for unit in LADDER_TAP_UNITS)

# floorplan
CORE_BANK_X = 8.0
CORE_MARGIN = 7.0
CORE_TRACK_PITCH = 2.0
CORE_STRAP_X = 3.0
CORE_PORTS = {"inn": "bus"}

# Comparator interface assumed until draw_comp exports its own: 40 um wide, trunks from the
# bottom (vss, bus, vss, pbias, vdd) and at the top (vdd_d, strobe, strobe_b), inp and t on
# Metal2 at the bottom and top edges.
STAND_IN_HEIGHT = 60.0
STAND_IN_INTERFACE = {
    "width": 40.0,
    "trunks": {"vss": [(1.0, 2.0), (3.6, 4.6)], "inn": (2.5, 3.1), "pbias": (6.0, 6.6), "vdd": (8.0, 10.0),
               "vdd_d": (52.0, 53.0), "strobe": (55.0, 55.6), "strobe_b": (56.1, 56.7)},
    "inp_x": 12.0,
    "t_x": 30.0,
}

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


def comp_interface():
    """The comparator's floorplan interface, and whether it is the stand-in."""
    try:
        interface = {"width": COMP_WIDTH, "trunks": COMP_TRUNKS, "inp_x": COMP_INP_X, "t_x": COMP_T_X}
    except NameError:
        return STAND_IN_INTERFACE, True
    return interface, False


def trunk_spans(trunks):
    """(net, y_low, y_high) for every trunk, a net may have several."""
    spans = []
    for net, value in trunks.items():
        for y_low, y_high in (value if isinstance(value, list) else [value]):
            spans.append((net, y_low, y_high))
    return sorted(spans, key=lambda span: span[1])


def draw_stand_in(interface):
    comp = gdstk.Cell("clare_comp_stand_in")
    width = interface["width"]
    for net, y_low, y_high in trunk_spans(interface["trunks"]):
        rect(comp, METAL3, 0, y_low, width, y_high)
        label(comp, METAL3, net, width / 2, (y_low + y_high) / 2)
    rect(comp, METAL2, interface["inp_x"] - 0.15, 0, interface["inp_x"] + 0.15, 4.0)
    rect(comp, METAL2, interface["t_x"] - 0.15, STAND_IN_HEIGHT - 4.0, interface["t_x"] + 0.15, STAND_IN_HEIGHT)
    label(comp, METAL2, "inp", interface["inp_x"], 0.5)
    label(comp, METAL2, "t", interface["t_x"], STAND_IN_HEIGHT - 0.5)
    return comp


def port_position(cell, name, fallback):
    for text in cell.labels:
        if text.text == name:
            return tuple(text.origin)
    return fallback


def draw_core(devices, comp, ladder):
    core = gdstk.Cell("clare_core")
    interface, stand_in = comp_interface()
    if stand_in:
        comp = draw_stand_in(interface)
    width = interface["width"]
    height = comp.bounding_box()[1][1]
    count = len(LADDER_TAP_X)

    # ladder under the bank, tap 4 straight below comparator 4's input
    bank_x = CORE_BANK_X
    ladder_x = bank_x + 3 * width + interface["inp_x"] - LADDER_TAP_X[3]
    ladder_top = LADDER_HEIGHT
    bank_y = ladder_top + (count // 2 + 1) * CORE_TRACK_PITCH + CORE_TRACK_PITCH
    place(core, ladder, ladder_x, 0)
    for index in range(count):
        place(core, comp, bank_x + index * width, bank_y)
    bank_end = bank_x + count * width

    # Tap fan-out. The outer taps jog lowest, so no jog crosses another tap's Metal2.
    verticals = []
    for index, tap_x in enumerate(LADDER_TAP_X):
        start = ladder_x + tap_x
        end = bank_x + index * width + interface["inp_x"]
        track = ladder_top + CORE_TRACK_PITCH * (1 + count // 2 - abs(index - count // 2))
        if abs(start - end) < 0.01:
            rect(core, METAL2, start - 0.15, ladder_top - 0.3, start + 0.15, bank_y + 0.3)
            verticals.append((start, ladder_top, bank_y))
        else:
            rect(core, METAL2, start - 0.15, ladder_top - 0.3, start + 0.15, track + 0.15)
            rect(core, METAL3, min(start, end) - 0.15, track - 0.15, max(start, end) + 0.15, track + 0.15)
            rect(core, METAL2, end - 0.15, track - 0.15, end + 0.15, bank_y + 0.3)
            for x in (start, end):
                place(core, devices["via23"], x, track)
            verticals += [(start, ladder_top, track), (end, track, bank_y)]
        label(core, METAL2, f"tap{index + 1}", start, ladder_top + 0.3)
    for first, second in ((a, b) for a in verticals for b in verticals if a < b):
        if abs(first[0] - second[0]) < 1.0 and first[1] < second[2] and second[1] < first[2]:
            raise SystemExit(f"clare_core: tap verticals at x = {first[0]:.2f} and {second[0]:.2f} collide")

    # trunks past both ends of the bank, labelled on the left
    for net, y_low, y_high in trunk_spans(interface["trunks"]):
        rect(core, METAL3, 1.0, bank_y + y_low, bank_x, bank_y + y_high)
        rect(core, METAL3, bank_end, bank_y + y_low, bank_end + CORE_MARGIN, bank_y + y_high)
        label(core, METAL3, CORE_PORTS.get(net, net), 1.5, bank_y + (y_low + y_high) / 2)

    # ladder ring to the lowest vss trunk
    _, vss_low, vss_high = next(span for span in trunk_spans(interface["trunks"]) if span[0] == "vss")
    strap_y = ladder_top - LADDER_RAIL / 2
    place(core, devices["via12"], ladder_x + LADDER_RAIL / 2, strap_y)
    rect(core, METAL2, CORE_STRAP_X - 0.15, strap_y - 0.15, ladder_x + LADDER_RAIL / 2 + 0.15, strap_y + 0.15)
    rect(core, METAL2, CORE_STRAP_X - 0.15, strap_y - 0.15, CORE_STRAP_X + 0.15, bank_y + (vss_low + vss_high) / 2 + 0.15)
    place(core, devices["via23"], CORE_STRAP_X, bank_y + (vss_low + vss_high) / 2)

    # comparator outputs and the ladder's top
    t_x, t_y = port_position(comp, "t", (interface["t_x"], height - 0.1))
    for index in range(count):
        label(core, METAL2, f"d{index + 1}", bank_x + index * width + t_x, bank_y + t_y)
    label(core, METAL2, "vref", ladder_x + LADDER_VREF_X, ladder_top - 0.3)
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
