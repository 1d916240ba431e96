#!/usr/bin/env python3
"""Draws clare_comp, clare_lvlup, clare_ladder and the floorplan clare_core from the kit's PCells."""

import argparse
import json
import math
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

# level shifter geometry
# NMOS actives stand on one line above the vss rail and PMOS actives hang from one line below
# the supply rails, so that every source strip reaches its rail straight.
LVLUP_WIDTH = 29.6
LVLUP_HEIGHT = 9.1
LVLUP_N_Y = 1.5
LVLUP_P_TOP = 7.4
LVLUP_WELL_Y = 4.6
LVLUP_RAIL = (7.8, 8.5)
LVLUP_PULL_GATE_Y = 3.9
LVLUP_GATE_Y = 4.45
LVLUP_LOAD_GATE_Y = 6.45
LVLUP_IN_X = 1.0
LVLUP_DUMMY_X = 7.2
LVLUP_PULL_X = 9.0
LVLUP_PULL_GAP = 0.5
LVLUP_PRE_X = 20.4
LVLUP_OUT_X = (22.7, 22.3)
LVLUP_OUTB_P_X = 26.8

# floorplan
CORE_BANK_X = 8.0
CORE_MARGIN = 7.0
CORE_TRACK_PITCH = 2.0
CORE_STRAP_X = 3.0
CORE_PORTS = {"inn": "bus"}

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
    "comp_pair_half": ("pmosHV", {"w": "8u", "l": "0.5u", "ng": "2"}),
    "comp_pair_dummy": ("pmosHV", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "comp_decouple": ("pmosHV", {"w": "10u", "l": "10u", "ng": "1"}),
    "comp_source": ("pmosHV", {"w": "10u", "l": "2u", "ng": "5"}),
    "comp_latch": ("nmosHV", {"w": "4u", "l": "1u", "ng": "2"}),
    "comp_latch_dummy": ("nmosHV", {"w": "2u", "l": "1u", "ng": "1"}),
    "comp_reset": ("nmosHV", {"w": "2u", "l": "0.6u", "ng": "2"}),
    "comp_detect_n": ("nmosHV", {"w": "4u", "l": "0.6u", "ng": "2"}),
    "comp_detect_p": ("pmosHV", {"w": "1u", "l": "2u", "ng": "2"}),
    "comp_logic_n": ("nmosHV", {"w": "3u", "l": "0.6u", "ng": "3"}),
    "comp_logic_p": ("pmosHV", {"w": "6u", "l": "0.5u", "ng": "3"}),
    "comp_strobe_n": ("nmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "comp_strobe_p": ("pmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "comp_out_n": ("nmosHV", {"w": "1u", "l": "0.6u", "ng": "1"}),
    "comp_out_p": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}),
    "lvlup_in_n": ("nmosHV", {"w": "2u", "l": "0.6u", "ng": "1"}),
    "lvlup_in_p": ("pmosHV", {"w": "6u", "l": "0.5u", "ng": "3"}),
    "lvlup_pull": ("nmosHV", {"w": "8u", "l": "0.6u", "ng": "4"}),
    "lvlup_load": ("pmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "lvlup_buffer_n": ("nmosHV", {"w": "0.5u", "l": "0.6u", "ng": "1"}),
    "lvlup_buffer_p": ("pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}),
    "lvlup_pre_n": ("nmosHV", {"w": "1u", "l": "0.6u", "ng": "1"}),
    "lvlup_pre_p": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}),
    "lvlup_out_n": ("nmosHV", {"w": "4u", "l": "0.6u", "ng": "2"}),
    "lvlup_out_p": ("pmosHV", {"w": "8u", "l": "0.5u", "ng": "4"}),
    "lvlup_outb_n": ("nmosHV", {"w": "2u", "l": "0.6u", "ng": "1"}),
    "lvlup_outb_p": ("pmosHV", {"w": "4u", "l": "0.5u", "ng": "2"}),
}


def make_devices(folder, table=DEVICES, stem="devices"):
    """Runs KLayout on layout/devices.py and returns the library's cells by name."""
    spec = folder / f"{stem}.json"
    library = folder / f"{stem}.gds"
    spec.write_text(json.dumps(table, indent=1, sort_keys=True))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    subprocess.run(["klayout", "-zz", "-r", str(HERE / "devices.py"), "-rd", f"spec={spec}", "-rd", f"out={library}"],
                   check=True, env=environment)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
    missing = sorted(set(table) - set(cells))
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


class Pen:
    """Rectangles, vias, contacts, ties and kit devices drawn into one cell."""

    def __init__(self, cell, devices):
        self.cell = cell
        self.devices = devices

    def box(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def hline(self, layer, y, x1, x2, width=0.3):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y, across=False):
        half_x, half_y = (0.25, 0.145) if across else (0.145, 0.25)
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - half_x, y - half_y, x + half_x, y + half_y)
        self.box(METAL3, x - half_x, y - half_y, x + half_x, y + half_y)

    def via3(self, x, y, across=False):
        half_x, half_y = (0.25, 0.145) if across else (0.145, 0.25)
        self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL3, x - half_x, y - half_y, x + half_x, y + half_y)
        self.box(METAL4, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, x, y, across=False):
        self.via1(x, y)
        self.via2(x, y, across)

    def poly_contact(self, x, y):
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def tap(self, x1, y1, x2, y2, substrate):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(METAL1, x1, y1, x2, y2)
        if substrate:
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        columns = int((x2 - x1 - 0.14 - 0.16) / 0.4) + 1
        rows = int((y2 - y1 - 0.14 - 0.16) / 0.4) + 1
        left = (x1 + x2) / 2 - (columns - 1) * 0.2
        bottom = (y1 + y2) / 2 - (rows - 1) * 0.2
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + 0.4 * i, bottom + 0.4 * j
                self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def device(self, name, x, y):
        return Device(self, name, x, y)


class Device:
    """A placed PCell: its active area from (x, y), its source and drain strips and its gates."""

    def __init__(self, pen, name, x, y):
        self.pen = pen
        cell = pen.devices[name]
        place(pen.cell, cell, x, y)
        boxes = [(p.layer, p.datatype, p.bounding_box()) for p in cell.get_polygons()]
        active = [b for layer, datatype, b in boxes if (layer, datatype) == ACTIV]
        self.width = max(b[1][0] for b in active)
        self.height = max(b[1][1] for b in active)
        self.x1, self.y1 = x, y
        self.x2, self.y2 = x + self.width, y + self.height
        self.strips = sorted(x + (b[0][0] + b[1][0]) / 2 for layer, datatype, b in boxes
                             if (layer, datatype) == METAL1 and abs(b[1][1] - b[0][1] - self.height) < 1e-6)
        self.gates = sorted((x + b[0][0], x + b[1][0]) for layer, datatype, b in boxes
                            if (layer, datatype) == GATPOLY)

    def gate_x(self, k):
        return sum(self.gates[k]) / 2

    def strip_up(self, k, y):
        self.pen.vline(METAL1, self.strips[k], self.y2 - 0.1, y, 0.16)

    def strip_down(self, k, y):
        self.pen.vline(METAL1, self.strips[k], y, self.y1 + 0.1, 0.16)

    def gate_up(self, k, y, x=None):
        """A poly contact above gate k at height y, jogged to x if given."""
        g1, g2 = self.gates[k]
        middle = (g1 + g2) / 2
        self.pen.box(GATPOLY, middle - 0.15, self.y2, middle + 0.15, y)
        if x is not None:
            self.pen.box(GATPOLY, min(x - 0.15, g1), y - 0.15, max(x + 0.15, g2), y + 0.15)
        self.pen.poly_contact(self.gate_x(k) if x is None else x, y)

    def gate_down(self, k, y, x=None):
        g1, g2 = self.gates[k]
        middle = (g1 + g2) / 2
        self.pen.box(GATPOLY, middle - 0.15, y, middle + 0.15, self.y1)
        if x is not None:
            self.pen.box(GATPOLY, min(x - 0.15, g1), y - 0.15, max(x + 0.15, g2), y + 0.15)
        self.pen.poly_contact(self.gate_x(k) if x is None else x, y)


# cells

# comparator floorplan, shared with the core's floorplan
COMP_WIDTH = 36.0
COMP_HEIGHT = 34.2
COMP_AXIS = COMP_WIDTH / 2
COMP_TRUNKS = {
    "vss": ((0.2, 1.0), (2.4, 3.2), (19.05, 20.05)),
    "inn": ((1.4, 2.0),),
    "pbias": ((16.6, 17.2),),
    "vdd": ((17.6, 18.6), (30.0, 31.0)),
    "vdd_d": ((31.4, 32.0),),
    "strobe_b": ((32.4, 33.0),),
    "strobe": ((33.4, 34.0),),
}
COMP_INP_X = COMP_AXIS
COMP_BAR_OFFSET = 0.4
COMP_BAR_SHIFT = 0.3
COMP_LATCH_Y = 20.45
COMP_SENSE_P_TRIM = 0.5
COMP_SENSE_N_STUB = 1.3
COMP_RST_TRIM = 0.26
COMP_RESET_Y = 24.0
COMP_DETECT_P_Y = 29.1
COMP_RISER_TOP = COMP_DETECT_P_Y - 0.33
COMP_T_X = COMP_AXIS + 11.35


def draw_comp(devices):
    comp = gdstk.Cell("clare_comp")
    pen = Pen(comp, devices)
    x0 = COMP_AXIS

    # bottom ties and trunks
    pen.tap(0.5, 0.55, COMP_WIDTH - 0.5, 1.05, substrate=True)
    pen.tap(0.5, 19.3, COMP_WIDTH - 0.5, 19.8, substrate=True)
    for net, spans in COMP_TRUNKS.items():
        for y1, y2 in spans:
            pen.box(METAL3, 0, y1, COMP_WIDTH, y2)
            label(comp, METAL3, net, 0.5, (y1 + y2) / 2)
    for x in (x0 - 5.85, x0 + 5.85):
        pen.stack(x, 0.8)
        pen.via2(x, 2.8)
        pen.vline(METAL2, x, 0.8, 19.55, 0.29)
        pen.stack(x, 19.55)
    for x in (x0 - 12.0, x0 - 9.0, x0 + 9.0, x0 + 12.0):
        pen.stack(x, 0.8)
        pen.stack(x, 19.55)

    # input pair: A B, dummy, B A, each half a two-finger PCell, so that both
    # sense nodes get two end drains and the same neighbours
    halves = [pen.device("comp_pair_half", x0 - 2.90, 3.3), pen.device("comp_pair_half", x0 + 0.84, 3.3)]
    dummies = [pen.device("comp_pair_dummy", x0 + offset - 0.59, 3.3) for offset in (-3.74, 0.0, 3.74)]
    sense_p_drains = (halves[0].strips[0], halves[1].strips[2])
    sense_n_drains = (halves[0].strips[2], halves[1].strips[0])
    gates_a = (halves[0].gates[0], halves[1].gates[1])
    gates_b = (halves[0].gates[1], halves[1].gates[0])

    # inp gates joined in poly below, inn gates through Metal1 under the middle dummy
    for g1, g2 in gates_a:
        pen.box(GATPOLY, g1, 2.1, g2, 3.3)
    pen.box(GATPOLY, gates_a[0][0], 2.1, gates_a[1][1], 2.4)
    pen.poly_contact(COMP_INP_X, 2.25)
    for g1, g2 in gates_b:
        pen.box(GATPOLY, g1, 2.8, g2, 3.3)
        pen.poly_contact((g1 + g2) / 2, 2.95)
    pen.hline(METAL1, 2.95, sum(gates_b[0]) / 2, sum(gates_b[1]) / 2)

    # inp from the bottom edge, inn from its trunk
    pen.via1(COMP_INP_X, 2.25)
    pen.vline(METAL2, COMP_INP_X, 0, 2.25)
    label(comp, METAL2, "inp", COMP_INP_X, 0.1)
    pen.via1(x0, 2.95)
    pen.hline(METAL2, 2.95, x0 - 1.1, x0 + 0.145, 0.2)
    pen.vline(METAL2, x0 - 1.0, 1.45, 2.95)
    pen.via2(x0 - 1.0, 1.7)

    # Sense bars on Metal3, one each side of the pair's middle and both the full width of the
    # pair, so that each crosses every gate alike. The risers go up on Metal2 over the inn
    # gates, and each starts at the lower bar.
    # The pair's sources and dummies bring more common metal near the upper bar, and the vss
    # trunk sits under the lower one. We even the two out with trims measured on the extracted
    # cell (Magic, with coupling): the sense_p bar runs on over the outer dummies, and sense_n
    # gets a short Metal2 stub over the vdd well.
    sense_p_x, sense_n_x = x0 - 1.5, x0 + 1.5
    bar_left, bar_right = sense_p_drains[0] - 0.145, sense_p_drains[1] + 0.145
    middle = (halves[0].y1 + halves[0].y2) / 2 + COMP_BAR_SHIFT
    bars = {"sense_p": middle - COMP_BAR_OFFSET, "sense_n": middle + COMP_BAR_OFFSET}
    for drains, y in ((sense_p_drains, bars["sense_p"]), (sense_n_drains, bars["sense_n"])):
        for drain in drains:
            pen.stack(drain, y)
        pen.hline(METAL3, y, bar_left, bar_right)
    pen.hline(METAL3, bars["sense_p"], bar_left - COMP_SENSE_P_TRIM, bar_right + COMP_SENSE_P_TRIM)
    pen.via2(sense_p_x, bars["sense_p"])
    pen.via2(sense_n_x, bars["sense_n"])
    for x in (sense_p_x, sense_n_x):
        pen.vline(METAL2, x, bars["sense_p"] - 0.25, COMP_RISER_TOP)
    pen.hline(METAL2, 12.0, sense_n_x, sense_n_x + COMP_SENSE_N_STUB, 0.2)

    # pair sources and dummies on a Metal1 bar above the pair, the tail's drains on it at the middle
    pen.box(METAL1, x0 - 4.33, 8.0, x0 + 4.33, 8.5)
    for half in halves:
        half.strip_up(1, 8.1)
    for dummy in dummies:
        dummy.strip_up(0, 8.1)
        dummy.strip_up(1, 8.1)
        dummy.gate_up(0, 7.63)
        pen.vline(METAL1, dummy.gate_x(0), 7.63, 8.1, 0.3)
    pen.vline(METAL1, x0, 8.4, 14.15, 0.3)

    for side in (-1, 1):
        # MOS capacitor halves on pbias
        # They are turned a quarter, with their gate contacts toward the pair, which keeps the
        # cell 36 um wide with the pair between them.
        inner = x0 + side * 7.37
        place(comp, devices["comp_decouple"], inner, 2.45 if side < 0 else 13.13, rotation=side * -math.pi / 2)
        pen.box(GATPOLY, inner, 2.79, inner - side * 0.6, 12.79)
        contact_x = inner - side * 0.37
        y = 3.1
        while y < 12.6:
            pen.box(CONT, contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
            y += 0.5
        pen.box(METAL1, contact_x - 0.15, 2.97, contact_x + 0.15, y - 0.5 + 0.13)
        pen.via1(contact_x, 12.3)
        pen.vline(METAL2, contact_x, 12.3, 16.9)
        pen.via2(contact_x, 16.9)
        riser = x0 + side * 16.9
        for strip_y in (2.6, 12.98):
            pen.via1(riser, strip_y)
        pen.via1(x0 + side * 9.5, 12.98)
        pen.vline(METAL2, x0 + side * 9.5, 12.98, 17.75)
        pen.stack(x0 + side * 9.5, 17.75)

        # the outer riser also joins the two vdd trunks
        pen.vline(METAL2, riser, 2.6, 30.5)
        pen.stack(riser, 17.75)
        pen.via2(riser, 30.5)

        # tail source halves, drains toward the middle
        source = pen.device("comp_source", x0 - 14.5 if side < 0 else x0 + 2.3, 14.7)
        drains = source.strips[1::2] if side < 0 else source.strips[0::2]
        sources = source.strips[0::2] if side < 0 else source.strips[1::2]
        for strip in drains:
            pen.vline(METAL1, strip, 14.0, 14.8, 0.16)
        for strip in sources:
            pen.vline(METAL1, strip, 16.6, 17.6, 0.16)
        pen.box(GATPOLY, source.gates[0][0], 16.82, source.gates[-1][1], 17.22)
        strip = x0 + side * 11.97
        pen.box(CONT, strip - 0.08, 16.99, strip + 0.08, 17.15)
        pen.box(METAL1, strip - 0.15, 16.94, strip + 0.15, 17.2)
        pen.stack(strip, 17.07)

    pen.hline(METAL1, 14.15, x0 - 14.5, x0 + 14.5)
    pen.tap(x0 - 17.13, 17.5, x0 + 17.13, 18.0, substrate=False)

    # One vdd well holds the pair, the decoupling halves and the tail. Its only edge near the
    # pair runs under the fingers' ends, so every finger sees the same well.
    pen.box(NWELL, 0, 1.83, COMP_WIDTH, 18.62)

    # Cross-coupled latch. Both gates are contacted alike just above it, each with a Metal1
    # stub up under the reset's gates, and cross to the far riser on Metal2: latch_n's gate to
    # sense_p at the contacts' height and latch_p's gate to sense_n from the top of its stub.
    # The sources join the tap and the reset's source on Metal1.
    detect_y = COMP_RESET_Y + 1.85
    latch = pen.device("comp_latch", x0 - 1.53, COMP_LATCH_Y)
    latch_middle = (latch.y1 + latch.y2) / 2
    contact_y, cross_y = latch.y2 + 0.35, latch.y2 + 0.85
    for gate in (0, 1):
        latch.gate_up(gate, contact_y)
    pen.via1(latch.gate_x(1), contact_y)
    pen.hline(METAL2, contact_y, sense_p_x, latch.gate_x(1), 0.29)
    pen.via1(sense_p_x, contact_y)
    for gate in (0, 1):
        pen.vline(METAL1, latch.gate_x(gate), contact_y, cross_y, 0.3)
        pen.box(METAL1, latch.gate_x(gate) - 0.145, cross_y - 0.165, latch.gate_x(gate) + 0.145, cross_y + 0.165)

    # The sense_n crossing runs closer to the reset's gates than the sense_p one, so the
    # sense_p stub's pad reaches further under them.
    pen.box(METAL1, x0 + COMP_RST_TRIM, cross_y - 0.165, latch.gate_x(1), cross_y + 0.165)
    pen.via1(latch.gate_x(0), cross_y)
    pen.hline(METAL2, cross_y, latch.gate_x(0), sense_n_x, 0.29)
    pen.via1(sense_n_x, cross_y)
    pen.vline(METAL1, x0, 19.7, COMP_RESET_Y + 0.1, 0.16)

    reset = pen.device("comp_reset", x0 - 1.13, COMP_RESET_Y)
    rst_y = reset.y2 + 0.34
    pen.box(GATPOLY, reset.gates[0][0], reset.y2 + 0.12, reset.gates[1][1], reset.y2 + 0.49)
    pen.poly_contact(x0, rst_y)
    pen.hline(METAL1, rst_y, x0 - 2.545, x0 + 2.545)
    pen.stack(x0 - 2.4, rst_y)
    pen.stack(x0 + 2.4, rst_y)
    reset_middle = (reset.y1 + reset.y2) / 2
    pen.via1(x0, reset_middle)
    pen.vline(METAL2, x0, reset_middle, detect_y + 1.0)

    detect_n = pen.device("comp_detect_n", x0 - 1.13, detect_y)
    level_y = detect_y + 1.0
    pen.via1(x0, level_y)
    detect_p = pen.device("comp_detect_p", x0 - 2.53, COMP_DETECT_P_Y)
    detect_p.strip_up(1, 30.2)

    for side, sense_x in ((-1, sense_p_x), (1, sense_n_x)):
        edge = 0 if side < 0 else -1
        pen.hline(METAL1, latch_middle, sense_x, latch.strips[edge], 0.33)
        pen.via1(sense_x, latch_middle)
        pen.hline(METAL1, reset_middle, sense_x, reset.strips[edge], 0.33)
        pen.via1(sense_x, reset_middle)

        # detectors, gates on the sense line of their own side
        gate = 0 if side < 0 else 1
        detect_n.gate_up(gate, detect_n.y2 + 0.35)
        pen.hline(METAL1, detect_n.y2 + 0.35, sense_x, detect_n.gate_x(gate))
        pen.via1(sense_x, detect_n.y2 + 0.35)
        detect_p.gate_down(gate, COMP_RISER_TOP, x=sense_x)
        pen.via1(sense_x, COMP_RISER_TOP)
        detector_n_drain = detect_n.strips[edge]
        detector_p_drain = detect_p.strips[edge]
        detector_p_y = (detect_p.y1 + detect_p.y2) / 2
        pen.stack(detector_n_drain, level_y)
        pen.stack(detector_p_drain, detector_p_y)
        pen.vline(METAL3, detector_p_drain, level_y, detector_p_y, 0.3)
        pen.hline(METAL3, level_y, detector_n_drain, x0 + side * 5.71)

        # latch dummies at vss
        dummy = pen.device("comp_latch_dummy", x0 + side * 2.97 - 0.84, COMP_LATCH_Y)
        dummy.strip_down(0, 19.8)
        dummy.strip_down(1, 19.8)
        dummy.gate_down(0, COMP_LATCH_Y - 0.35)
        pen.vline(METAL1, dummy.gate_x(0), 19.8, COMP_LATCH_Y - 0.35, 0.3)

        # inverter from the detector and half of the NOR latch, strips counted from the middle
        logic_n = pen.device("comp_logic_n", x0 - 8.36 if side < 0 else x0 + 5.12, 20.6)
        logic_p = pen.device("comp_logic_p", x0 - 8.06 if side < 0 else x0 + 5.12, 24.7)
        n_strips = logic_n.strips[::side]
        p_strips = logic_p.strips[::side]
        joints = [(max(n[0], p[0]), min(n[1], p[1])) for n, p in zip(logic_n.gates[::side], logic_p.gates[::side])]
        for joint in joints:
            pen.box(GATPOLY, joint[0], 21.6, joint[1], 24.7)
        level_x = x0 + side * 5.71
        pen.poly_contact(level_x, 22.45)
        pen.via1(level_x, 22.45)
        pen.vline(METAL2, level_x, 22.45, level_y)
        pen.via2(level_x, level_y)
        feedback_x = x0 + side * 6.64
        pen.poly_contact(feedback_x, 23.35)
        pen.vline(METAL1, n_strips[0], 21.5, 24.8, 0.16)
        pen.hline(METAL1, 23.35, feedback_x, n_strips[0])
        cross_x = x0 + side * 8.6
        pen.box(GATPOLY, min(cross_x - 0.15, joints[2][0]), 22.3, max(cross_x + 0.15, joints[2][1]), 22.6)
        pen.poly_contact(cross_x, 22.45)
        logic_n.strip_down(logic_n.strips.index(n_strips[1]), 19.8)
        logic_n.strip_down(logic_n.strips.index(n_strips[3]), 19.8)
        logic_p.strip_up(logic_p.strips.index(p_strips[1]), 30.2)
        latch_output = n_strips[2]
        pen.vline(METAL1, latch_output, 20.28, 24.0, 0.16)
        pen.hline(METAL1, 24.0, latch_output, p_strips[3])
        pen.vline(METAL1, p_strips[3], 24.0, 24.8, 0.16)

    # q from the clear side and q_b from the set side cross on Metal3
    pen.stack(x0 - 7.23, 21.1)
    pen.hline(METAL3, 21.1, x0 - 7.23, x0 + 8.6)
    pen.vline(METAL3, x0 + 8.6, 21.1, 22.45, 0.3)
    pen.stack(x0 + 8.6, 22.45)
    pen.stack(x0 + 7.23, 20.45, across=True)
    pen.hline(METAL3, 20.45, x0 - 8.6, x0 + 11.79)
    pen.vline(METAL3, x0 - 8.6, 20.45, 22.45, 0.3)
    pen.stack(x0 - 8.6, 22.45)

    # reset inverter from strobe
    strobe_n = pen.device("comp_strobe_n", x0 - 12.0, 20.6)
    strobe_p = pen.device("comp_strobe_p", x0 - 12.0, 24.7)
    pen.box(GATPOLY, strobe_n.gates[0][0], 21.1, strobe_n.gates[0][1], 24.7)
    pen.poly_contact(strobe_n.gate_x(0), 22.9)
    pen.via1(strobe_n.gate_x(0), 22.9)
    pen.vline(METAL2, strobe_n.gate_x(0), 22.9, 33.7)
    pen.via2(strobe_n.gate_x(0), 33.7)
    strobe_n.strip_down(0, 19.8)
    strobe_p.strip_up(0, 30.2)
    pen.vline(METAL1, strobe_n.strips[1], 21.0, 24.8, 0.16)
    pen.stack(strobe_n.strips[1], 24.95)
    pen.hline(METAL3, 24.95, strobe_n.strips[1], x0 + 2.4)
    for x in (x0 - 2.4, x0 + 2.4):
        pen.vline(METAL3, x, 24.95, rst_y, 0.29)

    # output inverter on vdd_d, in a well of its own
    out_n = pen.device("comp_out_n", COMP_T_X - 0.15, 20.6)
    out_p = pen.device("comp_out_p", COMP_T_X - 0.15, 22.9)
    pen.box(GATPOLY, out_p.gates[0][0], 21.6, out_p.gates[0][1], 22.9)
    pen.poly_contact(out_p.gate_x(0), 22.25)
    pen.stack(out_p.gate_x(0), 22.25)
    pen.vline(METAL3, out_p.gate_x(0), 20.45, 22.25, 0.3)
    out_n.strip_down(1, 19.8)
    pen.vline(METAL1, out_n.strips[0], 21.5, 23.0, 0.16)
    pen.via1(COMP_T_X, 23.9)
    pen.vline(METAL2, COMP_T_X, 23.9, COMP_HEIGHT)
    label(comp, METAL2, "t", COMP_T_X, COMP_HEIGHT - 0.1)
    pen.tap(x0 + 12.9, 22.9, x0 + 13.5, 24.9, substrate=False)
    pen.hline(METAL1, 23.9, out_p.strips[1], x0 + 12.9)
    pen.stack(x0 + 13.2, 24.5)
    pen.vline(METAL2, x0 + 13.2, 24.5, 31.7)
    pen.via2(x0 + 13.2, 31.7)
    pen.box(NWELL, x0 + 10.58, 22.28, x0 + 14.12, 25.52)

    # upper wells and their tie to the top vdd trunk
    pen.tap(1.73, 30.2, COMP_WIDTH - 1.73, 30.7, substrate=False)
    pen.box(NWELL, 1.11, 28.48, COMP_WIDTH - 1.11, 31.32)
    pen.box(NWELL, 1.11, 24.0, x0 - 4.5, 28.48)
    pen.box(NWELL, x0 + 4.5, 24.0, x0 + 8.68, 28.48)
    for x in (x0, x0 - 8.5, x0 + 8.5, x0 - 14.5, x0 + 14.5):
        pen.stack(x, 30.45)

    pen.box(THICKGATEOX, 0, 0, COMP_WIDTH, COMP_HEIGHT)
    return comp


def active_size(device):
    """Width and height of a library device's active area."""
    boxes = [p.bounding_box() for p in device.get_polygons() if (p.layer, p.datatype) == ACTIV]
    return max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)


def draw_lvlup(devices):
    lvlup = gdstk.Cell("clare_lvlup")
    pen = Pen(lvlup, devices)
    width, height = LVLUP_WIDTH, LVLUP_HEIGHT

    def nmos(name, x):
        return pen.device(name, x, LVLUP_N_Y)

    def pmos(name, x):
        return pen.device(name, x, LVLUP_P_TOP - active_size(devices[name])[1])

    def centred(name, other):
        """x that centres the library device name on the placed device other."""
        return other.x1 + (other.width - active_size(devices[name])[0]) / 2

    def via_y(device):
        """Drain via height, half a micron short of the active's edge on the gate side, or mid-strip."""
        inset = max(device.height - 0.5, device.height / 2)
        return device.y1 + inset if device.y1 < LVLUP_WELL_Y else device.y2 - inset

    def drains(device, strips, x):
        """Via1 on each drain strip, joined on Metal2 as far as x."""
        y = via_y(device)
        centres = [device.strips[k] for k in strips]
        for centre in centres:
            pen.via1(centre, y)
        pen.hline(METAL2, y, min(centres + [x]) - 0.145, max(centres + [x]) + 0.145, 0.29)
        return y

    def sources(device, strips):
        for k in strips:
            if device.y1 < LVLUP_WELL_Y:
                device.strip_down(k, 1.0)
            else:
                device.strip_up(k, LVLUP_RAIL[0] + 0.1)

    def gate_bar(devices_on_bar, y, contact_x):
        """Every gate of the given devices joined by a poly bar at y, with one contact."""
        gates = [gate for device in devices_on_bar for gate in device.gates]
        for device in devices_on_bar:
            for g1, g2 in device.gates:
                if device.y1 < LVLUP_WELL_Y:
                    pen.box(GATPOLY, g1, device.y2, g2, y + 0.15)
                else:
                    pen.box(GATPOLY, g1, y - 0.15, g2, device.y1)
        pen.box(GATPOLY, min(g[0] for g in gates), y - 0.15, max(g[1] for g in gates), y + 0.15)
        pen.poly_contact(contact_x, y)

    def inverter(n, p, n_drains, p_drains, contact_x):
        """Gates on the middle bar, drains joined on a Metal2 line over the NMOS drain; returns its x."""
        gate_bar((n, p), LVLUP_GATE_Y, contact_x)
        x = n.strips[n_drains[0]]
        low, high = drains(n, n_drains, x), drains(p, p_drains, x)
        pen.vline(METAL2, x, low, high)
        sources(n, [k for k in range(len(n.strips)) if k not in n_drains])
        sources(p, [k for k in range(len(p.strips)) if k not in p_drains])
        return x

    def link(x1, x2):
        """One stage's output into the next stage's gate contact, on Metal1 along the gate bars."""
        pen.via1(x1, LVLUP_GATE_Y)
        pen.hline(METAL1, LVLUP_GATE_Y, x1, x2, 0.2)

    # rails, substrate tie along the bottom, well ties under the supply rails
    pen.tap(0.5, 0.3, width - 0.5, 0.8, substrate=True)
    pen.box(METAL1, 0, 0, width, 1.1)
    label(lvlup, METAL1, "vss", 0.3, 0.55)
    in_width = active_size(devices["lvlup_in_p"])[0]
    vdd_d_well = (LVLUP_IN_X - 0.62, LVLUP_IN_X + in_width + 0.62)
    vdd_well = (LVLUP_DUMMY_X - 0.62, LVLUP_OUTB_P_X + active_size(devices["lvlup_outb_p"])[0] + 0.62)
    for (left, right), net in ((vdd_d_well, "vdd_d"), (vdd_well, "vdd")):
        pen.box(NWELL, left, LVLUP_WELL_Y, right, height)
        pen.tap(left + 0.62, LVLUP_RAIL[0] + 0.1, right - 0.62, LVLUP_RAIL[1] - 0.1, substrate=False)
        pen.box(METAL1, left + 0.3, LVLUP_RAIL[0], right - 0.3, LVLUP_RAIL[1])
        label(lvlup, METAL1, net, left + 0.6, sum(LVLUP_RAIL) / 2)

    # input inverter on vdd_d, its PMOS in the well of its own
    in_p = pmos("lvlup_in_p", LVLUP_IN_X)
    in_n = nmos("lvlup_in_n", centred("lvlup_in_n", in_p))
    in_b_x = inverter(in_n, in_p, [1], [0, 2], in_p.gate_x(0))

    # shifter: pull-downs and loads in mirror image about the axis
    pull_width, _ = active_size(devices["lvlup_pull"])
    load_width, _ = active_size(devices["lvlup_load"])
    axis = LVLUP_PULL_X + pull_width + LVLUP_PULL_GAP / 2
    pull_b = nmos("lvlup_pull", LVLUP_PULL_X)
    pull = nmos("lvlup_pull", 2 * axis - LVLUP_PULL_X - pull_width)
    load_b = pmos("lvlup_load", LVLUP_PULL_X + (pull_width - load_width) / 2)
    load = pmos("lvlup_load", 2 * axis - load_b.x1 - load_width)
    for device in (pull_b, pull):
        sources(device, [0, 2, 4])
    sources(load_b, [0])
    sources(load, [1])

    # up on the left, up_b on the right, each from the pull-down's inner drain to the load's
    up_x, up_b_x = pull_b.strips[3], pull.strips[1]
    for device, load_device, x, strip in ((pull_b, load_b, up_x, 1), (pull, load, up_b_x, 0)):
        low = drains(device, [1, 3], x)
        high = drains(load_device, [strip], x)
        pen.vline(METAL2, x, low, high)

    # pull-down gates, in_b on Metal1 from the left, in on Metal3 from the input
    for device, gate in ((pull_b, 2), (pull, 1)):
        gate_bar((device,), LVLUP_PULL_GATE_Y, device.gate_x(gate))
    pen.via1(in_b_x, LVLUP_PULL_GATE_Y)
    pen.hline(METAL1, LVLUP_PULL_GATE_Y, in_b_x, pull_b.gate_x(2), 0.2)
    pen.stack(in_p.gate_x(0), LVLUP_GATE_Y)
    pen.stack(pull.gate_x(1), LVLUP_PULL_GATE_Y)
    pen.hline(METAL3, LVLUP_GATE_Y, 0.2, pull.gate_x(1) + 0.15)
    pen.vline(METAL3, pull.gate_x(1), LVLUP_PULL_GATE_Y, LVLUP_GATE_Y, 0.3)
    label(lvlup, METAL3, "in", 0.4, LVLUP_GATE_Y)

    # Cross-coupled load gates. up crosses on Metal1 and up_b on Metal3 over the same span,
    # because the two crossings can't share a layer.
    for device in (load_b, load):
        device.gate_down(0, LVLUP_LOAD_GATE_Y)
    pen.via1(up_x, LVLUP_LOAD_GATE_Y)
    pen.hline(METAL1, LVLUP_LOAD_GATE_Y, up_x, load.gate_x(0), 0.2)
    pen.stack(load_b.gate_x(0), LVLUP_LOAD_GATE_Y)
    pen.via2(up_b_x, LVLUP_LOAD_GATE_Y)
    pen.hline(METAL3, LVLUP_LOAD_GATE_Y, load_b.gate_x(0), up_b_x)

    # buffer on up_b and its dummy on up, mirror images
    buffer_n = nmos("lvlup_buffer_n", 2 * axis - LVLUP_DUMMY_X - active_size(devices["lvlup_buffer_n"])[0])
    buffer_p = pmos("lvlup_buffer_p", centred("lvlup_buffer_p", buffer_n))
    dummy_n = nmos("lvlup_buffer_n", LVLUP_DUMMY_X)
    dummy_p = pmos("lvlup_buffer_p", centred("lvlup_buffer_p", dummy_n))
    inverter(dummy_n, dummy_p, [0], [0], dummy_n.gate_x(0))
    drive_x = inverter(buffer_n, buffer_p, [1], [1], buffer_n.gate_x(0))
    link(up_x, dummy_n.gate_x(0))
    link(up_b_x, buffer_n.gate_x(0))

    # pre-driver and the two output buffers
    pre_n = nmos("lvlup_pre_n", LVLUP_PRE_X)
    pre_p = pmos("lvlup_pre_p", centred("lvlup_pre_p", pre_n))
    drive_b_x = inverter(pre_n, pre_p, [1], [1], pre_n.gate_x(0))
    link(drive_x, pre_n.gate_x(0))
    out_n = nmos("lvlup_out_n", LVLUP_OUT_X[0])
    out_p = pmos("lvlup_out_p", LVLUP_OUT_X[1])
    out_x = inverter(out_n, out_p, [1], [1, 3], out_p.gate_x(0))
    link(drive_b_x, out_p.gate_x(0))
    outb_p = pmos("lvlup_outb_p", LVLUP_OUTB_P_X)
    outb_n = nmos("lvlup_outb_n", centred("lvlup_outb_n", outb_p))
    out_b_x = inverter(outb_n, outb_p, [1], [1], outb_p.gate_x(0))
    link(out_x, outb_p.gate_x(0))
    label(lvlup, METAL2, "out", out_x, LVLUP_GATE_Y)
    label(lvlup, METAL2, "out_b", out_b_x, LVLUP_GATE_Y)

    pen.box(THICKGATEOX, 0, 0, width, height)
    return lvlup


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


def trunk_spans():
    """(net, y_low, y_high) of every comparator trunk, bottom up."""
    return sorted(((net, y_low, y_high) for net, spans in COMP_TRUNKS.items() for y_low, y_high in spans),
                  key=lambda span: span[1])


def port_position(cell, name):
    for text in cell.labels:
        if text.text == name:
            return tuple(text.origin)
    raise SystemExit(f"clare_core: {cell.name} has no port label {name}")


def draw_core(devices, comp, ladder):
    core = gdstk.Cell("clare_core")
    width = COMP_WIDTH
    count = len(LADDER_TAP_X)

    # ladder under the bank, tap 4 straight below comparator 4's input
    bank_x = CORE_BANK_X
    ladder_x = bank_x + 3 * width + COMP_INP_X - LADDER_TAP_X[3]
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
        end = bank_x + index * width + COMP_INP_X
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
    for net, y_low, y_high in trunk_spans():
        rect(core, METAL3, 1.0, bank_y + y_low, bank_x, bank_y + y_high)
        rect(core, METAL3, bank_end, bank_y + y_low, bank_end + CORE_MARGIN, bank_y + y_high)
        label(core, METAL3, CORE_PORTS.get(net, net), 1.5, bank_y + (y_low + y_high) / 2)

    # ladder ring to the lowest vss trunk
    _, vss_low, vss_high = next(span for span in trunk_spans() if span[0] == "vss")
    strap_y = ladder_top - LADDER_RAIL / 2
    place(core, devices["via12"], ladder_x + LADDER_RAIL / 2, strap_y)
    rect(core, METAL2, CORE_STRAP_X - 0.15, strap_y - 0.15, ladder_x + LADDER_RAIL / 2 + 0.15, strap_y + 0.15)
    rect(core, METAL2, CORE_STRAP_X - 0.15, strap_y - 0.15, CORE_STRAP_X + 0.15, bank_y + (vss_low + vss_high) / 2 + 0.15)
    place(core, devices["via23"], CORE_STRAP_X, bank_y + (vss_low + vss_high) / 2)

    # comparator outputs and the ladder's top
    t_x, t_y = port_position(comp, "t")
    for index in range(count):
        label(core, METAL2, f"d{index + 1}", bank_x + index * width + t_x, bank_y + t_y)
    label(core, METAL2, "vref", ladder_x + LADDER_VREF_X, ladder_top - 0.3)
    return core


def write_cells(folder, tops):
    """Writes each top cell with its dependencies to FOLDER/NAME.gds."""
    for top in tops:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(folder / f"{top.name}.gds"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    devices = make_devices(arguments.out)
    comp = draw_comp(devices)
    lvlup = draw_lvlup(devices)
    ladder = draw_ladder(devices)
    core = draw_core(devices, comp, ladder)

    write_cells(arguments.out, (comp, lvlup, ladder, core))
    return 0


if __name__ == "__main__":
    sys.exit(main())
