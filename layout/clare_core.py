#!/usr/bin/env python3
"""Draws clare_comp, clare_ladder and the floorplan clare_core from the kit's PCells."""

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
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# device library: our name -> (kit PCell, parameters as strings with units)
DEVICES = {
    "via12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "via23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "comp_pair_half": ("pmosHV", {"w": "8u", "l": "0.5u", "ng": "2"}),
    "comp_pair_dummy": ("pmosHV", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "comp_decouple": ("pmosHV", {"w": "10u", "l": "10u", "ng": "1"}),
    "comp_source": ("pmosHV", {"w": "10u", "l": "2u", "ng": "5"}),
    "comp_switch": ("pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}),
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
COMP_T_X = COMP_AXIS + 11.35


def draw_comp(devices):
    comp = gdstk.Cell("clare_comp")
    x0 = COMP_AXIS

    def box(layer, x1, y1, x2, y2):
        rect(comp, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def hline(layer, y, x1, x2, width=0.3):
        box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(layer, x, y1, y2, width=0.2):
        box(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(x, y):
        box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL1, x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(x, y, across=False):
        half_x, half_y = (0.25, 0.145) if across else (0.145, 0.25)
        box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL2, x - half_x, y - half_y, x + half_x, y + half_y)
        box(METAL3, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(x, y, across=False):
        via1(x, y)
        via2(x, y, across)

    def poly_contact(x, y):
        box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def tap(x1, y1, x2, y2, substrate):
        box(ACTIV, x1, y1, x2, y2)
        box(METAL1, x1, y1, x2, y2)
        if substrate:
            box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        columns = int((x2 - x1 - 0.14 - 0.16) / 0.4) + 1
        rows = int((y2 - y1 - 0.14 - 0.16) / 0.4) + 1
        left = (x1 + x2) / 2 - (columns - 1) * 0.2
        bottom = (y1 + y2) / 2 - (rows - 1) * 0.2
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + 0.4 * i, bottom + 0.4 * j
                box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    class Device:
        """A placed PCell: its active area from (x, y), its source and drain strips and its gates."""

        def __init__(self, name, x, y):
            cell = devices[name]
            place(comp, cell, x, y)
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
            vline(METAL1, self.strips[k], self.y2 - 0.1, y, 0.16)

        def strip_down(self, k, y):
            vline(METAL1, self.strips[k], y, self.y1 + 0.1, 0.16)

        def gate_up(self, k, y, x=None):
            """A poly contact above gate k at height y, jogged to x if given."""
            g1, g2 = self.gates[k]
            middle = (g1 + g2) / 2
            box(GATPOLY, middle - 0.15, self.y2, middle + 0.15, y)
            if x is not None:
                box(GATPOLY, min(x - 0.15, g1), y - 0.15, max(x + 0.15, g2), y + 0.15)
            poly_contact(self.gate_x(k) if x is None else x, y)

        def gate_down(self, k, y, x=None):
            g1, g2 = self.gates[k]
            middle = (g1 + g2) / 2
            box(GATPOLY, middle - 0.15, y, middle + 0.15, self.y1)
            if x is not None:
                box(GATPOLY, min(x - 0.15, g1), y - 0.15, max(x + 0.15, g2), y + 0.15)
            poly_contact(self.gate_x(k) if x is None else x, y)

    # bottom ties and trunks
    tap(0.5, 0.55, COMP_WIDTH - 0.5, 1.05, substrate=True)
    tap(0.5, 19.3, COMP_WIDTH - 0.5, 19.8, substrate=True)
    for net, spans in COMP_TRUNKS.items():
        for y1, y2 in spans:
            box(METAL3, 0, y1, COMP_WIDTH, y2)
            label(comp, METAL3, net, 0.5, (y1 + y2) / 2)
    for x in (x0 - 5.85, x0 + 5.85):
        stack(x, 0.8)
        via2(x, 2.8)
        vline(METAL2, x, 0.8, 19.55, 0.29)
        stack(x, 19.55)
    for x in (x0 - 12.0, x0 - 9.0, x0 + 9.0, x0 + 12.0):
        stack(x, 0.8)
        stack(x, 19.55)

    # input pair: A B, dummy, B A, each half a two-finger PCell, so that both
    # sense nodes get two end drains and the same neighbours
    halves = [Device("comp_pair_half", x0 - 2.90, 3.3), Device("comp_pair_half", x0 + 0.84, 3.3)]
    dummies = [Device("comp_pair_dummy", x0 + offset - 0.59, 3.3) for offset in (-3.74, 0.0, 3.74)]
    sense_p_drains = (halves[0].strips[0], halves[1].strips[2])
    sense_n_drains = (halves[0].strips[2], halves[1].strips[0])
    gates_a = (halves[0].gates[0], halves[1].gates[1])
    gates_b = (halves[0].gates[1], halves[1].gates[0])

    # inp gates joined in poly below, inn gates through Metal1 under the middle dummy
    for g1, g2 in gates_a:
        box(GATPOLY, g1, 2.1, g2, 3.3)
    box(GATPOLY, gates_a[0][0], 2.1, gates_a[1][1], 2.4)
    poly_contact(COMP_INP_X, 2.25)
    for g1, g2 in gates_b:
        box(GATPOLY, g1, 2.8, g2, 3.3)
        poly_contact((g1 + g2) / 2, 2.95)
    hline(METAL1, 2.95, sum(gates_b[0]) / 2, sum(gates_b[1]) / 2)

    # inp from the bottom edge, inn from its trunk
    via1(COMP_INP_X, 2.25)
    vline(METAL2, COMP_INP_X, 0, 2.25)
    label(comp, METAL2, "inp", COMP_INP_X, 0.1)
    via1(x0, 2.95)
    hline(METAL2, 2.95, x0 - 1.1, x0 + 0.145, 0.2)
    vline(METAL2, x0 - 1.0, 1.45, 2.95)
    via2(x0 - 1.0, 1.7)

    # sense bars on Metal2, then a line each side up to the detectors
    sense_p_x, sense_n_x = x0 - 1.5, x0 + 1.5
    for drain in sense_p_drains:
        via1(drain, 4.05)
    hline(METAL2, 4.05, sense_p_drains[0] - 0.145, sense_p_drains[1] + 0.145)
    for drain in sense_n_drains:
        via1(drain, 6.3)
    hline(METAL2, 6.3, sense_n_drains[0] - 0.145, sense_n_x + 0.1)

    # The sense_n line runs on below its bar, so that both lines cross about the same length
    # of inn gate.
    vline(METAL2, sense_p_x, 3.9, 28.77)
    vline(METAL2, sense_n_x, 4.41, 28.77)

    # the pair's own well on common, tied at its top, dummies shorted to it
    tap(x0 - 4.33, 8.0, x0 + 4.33, 8.5, substrate=False)
    box(NWELL, x0 - 4.95, 2.68, x0 + 4.95, 9.12)
    for half in halves:
        half.strip_up(1, 8.1)
    for dummy in dummies:
        dummy.strip_up(0, 8.1)
        dummy.strip_up(1, 8.1)
        dummy.gate_up(0, 7.63)
        vline(METAL1, dummy.gate_x(0), 7.63, 8.1, 0.3)

    # tail switch
    # strobe_b comes down on both sides of the sense lines, so that its edge couples into both alike.
    switch = Device("comp_switch", x0 - 0.59, 11.6)
    switch.strip_down(0, 8.4)
    switch.strip_up(1, 14.15)
    switch.gate_up(0, 12.94)
    stack(x0, 12.94, across=True)
    hline(METAL3, 12.94, x0 - 3.0, x0 + 3.0)
    for x in (x0 - 3.0, x0 + 3.0):
        via2(x, 12.94)
        vline(METAL2, x, 12.94, 32.7)
        via2(x, 32.7)

    for side in (-1, 1):
        # MOS capacitor halves on pbias
        # They are turned a quarter, with their gate contacts toward the pair, which keeps the
        # cell 36 um wide with the pair's own well between them.
        inner = x0 + side * 7.37
        place(comp, devices["comp_decouple"], inner, 2.45 if side < 0 else 13.13, rotation=side * -math.pi / 2)
        box(GATPOLY, inner, 2.79, inner - side * 0.6, 12.79)
        contact_x = inner - side * 0.37
        y = 3.1
        while y < 12.6:
            box(CONT, contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
            y += 0.5
        box(METAL1, contact_x - 0.15, 2.97, contact_x + 0.15, y - 0.5 + 0.13)
        via1(contact_x, 12.3)
        vline(METAL2, contact_x, 12.3, 16.9)
        via2(contact_x, 16.9)
        riser = x0 + side * 16.9
        for strip_y in (2.6, 12.98):
            via1(riser, strip_y)
        via1(x0 + side * 9.5, 12.98)
        vline(METAL2, x0 + side * 9.5, 12.98, 17.75)
        stack(x0 + side * 9.5, 17.75)

        # the outer riser also joins the two vdd trunks
        vline(METAL2, riser, 2.6, 30.5)
        stack(riser, 17.75)
        via2(riser, 30.5)

        # tail source halves, drains toward the middle
        source = Device("comp_source", x0 - 14.5 if side < 0 else x0 + 2.3, 14.7)
        drains = source.strips[1::2] if side < 0 else source.strips[0::2]
        sources = source.strips[0::2] if side < 0 else source.strips[1::2]
        for strip in drains:
            vline(METAL1, strip, 14.0, 14.8, 0.16)
        for strip in sources:
            vline(METAL1, strip, 16.6, 17.6, 0.16)
        box(GATPOLY, source.gates[0][0], 16.82, source.gates[-1][1], 17.22)
        strip = x0 + side * 11.97
        box(CONT, strip - 0.08, 16.99, strip + 0.08, 17.15)
        box(METAL1, strip - 0.15, 16.94, strip + 0.15, 17.2)
        stack(strip, 17.07)

    hline(METAL1, 14.15, x0 - 14.5, x0 + 14.5)
    tap(x0 - 17.13, 17.5, x0 + 17.13, 18.0, substrate=False)
    box(NWELL, 0, 1.83, x0 - 6.75, 18.62)
    box(NWELL, x0 + 6.75, 1.83, COMP_WIDTH, 18.62)
    box(NWELL, 0, 10.92, COMP_WIDTH, 18.62)

    # cross-coupled latch
    # The lower cross wire sees the tap and so carries more load. It is sense_n, which
    # evens out the longer sense_p bar in the pair.
    latch = Device("comp_latch", x0 - 1.53, 20.8)
    latch.gate_up(1, 23.15)
    hline(METAL1, 23.15, latch.gate_x(1), latch.strips[0], 0.2)
    latch.strip_up(0, 23.3)
    latch.gate_down(0, 20.45)
    hline(METAL1, 20.45, latch.strips[2], latch.gate_x(0), 0.2)
    latch.strip_down(2, 20.3)
    via1(x0, 19.55)
    vline(METAL2, x0, 19.55, 26.7)
    via1(x0, 21.8)

    reset = Device("comp_reset", x0 - 1.13, 23.8)
    box(GATPOLY, reset.gates[0][0], 24.92, reset.gates[1][1], 25.3)
    poly_contact(x0, 25.15)
    hline(METAL1, 25.15, x0 - 2.545, x0 + 2.545)
    stack(x0 - 2.4, 25.15)
    stack(x0 + 2.4, 25.15)
    via1(x0, 24.3)

    detect_n = Device("comp_detect_n", x0 - 1.13, 25.7)
    via1(x0, 26.7)
    detect_p = Device("comp_detect_p", x0 - 2.53, 29.1)
    detect_p.strip_up(1, 30.2)

    for side, sense_x in ((-1, sense_p_x), (1, sense_n_x)):
        edge = 0 if side < 0 else -1
        hline(METAL1, 21.8, sense_x, latch.strips[edge], 0.33)
        via1(sense_x, 21.8)
        hline(METAL1, 24.3, sense_x, reset.strips[edge], 0.33)
        via1(sense_x, 24.3)

        # detectors, gates on the sense line of their own side
        gate = 0 if side < 0 else 1
        detect_n.gate_up(gate, 28.05)
        hline(METAL1, 28.05, sense_x, detect_n.gate_x(gate))
        via1(sense_x, 28.05)
        detect_p.gate_down(gate, 28.77, x=sense_x)
        via1(sense_x, 28.77)
        detector_n_drain = detect_n.strips[edge]
        detector_p_drain = detect_p.strips[edge]
        stack(detector_n_drain, 26.7)
        stack(detector_p_drain, 29.35)
        vline(METAL3, detector_p_drain, 26.7, 29.35, 0.3)
        hline(METAL3, 26.7, detector_n_drain, x0 + side * 5.71)

        # latch dummies at vss
        dummy = Device("comp_latch_dummy", x0 + side * 2.97 - 0.84, 20.8)
        dummy.strip_down(0, 19.8)
        dummy.strip_down(1, 19.8)
        dummy.gate_down(0, 20.45)
        vline(METAL1, dummy.gate_x(0), 19.8, 20.45, 0.3)

        # inverter from the detector and half of the NOR latch, strips counted from the middle
        logic_n = Device("comp_logic_n", x0 - 8.36 if side < 0 else x0 + 5.12, 20.6)
        logic_p = Device("comp_logic_p", x0 - 8.06 if side < 0 else x0 + 5.12, 24.7)
        n_strips = logic_n.strips[::side]
        p_strips = logic_p.strips[::side]
        joints = [(max(n[0], p[0]), min(n[1], p[1])) for n, p in zip(logic_n.gates[::side], logic_p.gates[::side])]
        for joint in joints:
            box(GATPOLY, joint[0], 21.6, joint[1], 24.7)
        level_x = x0 + side * 5.71
        poly_contact(level_x, 22.45)
        via1(level_x, 22.45)
        vline(METAL2, level_x, 22.45, 26.7)
        via2(level_x, 26.7)
        feedback_x = x0 + side * 6.64
        poly_contact(feedback_x, 23.35)
        vline(METAL1, n_strips[0], 21.5, 24.8, 0.16)
        hline(METAL1, 23.35, feedback_x, n_strips[0])
        cross_x = x0 + side * 8.6
        box(GATPOLY, min(cross_x - 0.15, joints[2][0]), 22.3, max(cross_x + 0.15, joints[2][1]), 22.6)
        poly_contact(cross_x, 22.45)
        logic_n.strip_down(logic_n.strips.index(n_strips[1]), 19.8)
        logic_n.strip_down(logic_n.strips.index(n_strips[3]), 19.8)
        logic_p.strip_up(logic_p.strips.index(p_strips[1]), 30.2)
        latch_output = n_strips[2]
        vline(METAL1, latch_output, 20.28, 24.0, 0.16)
        hline(METAL1, 24.0, latch_output, p_strips[3])
        vline(METAL1, p_strips[3], 24.0, 24.8, 0.16)

    # q from the clear side and q_b from the set side cross on Metal3
    stack(x0 - 7.23, 21.1)
    hline(METAL3, 21.1, x0 - 7.23, x0 + 8.6)
    vline(METAL3, x0 + 8.6, 21.1, 22.45, 0.3)
    stack(x0 + 8.6, 22.45)
    stack(x0 + 7.23, 20.45, across=True)
    hline(METAL3, 20.45, x0 - 8.6, x0 + 11.79)
    vline(METAL3, x0 - 8.6, 20.45, 22.45, 0.3)
    stack(x0 - 8.6, 22.45)

    # reset inverter from strobe
    strobe_n = Device("comp_strobe_n", x0 - 12.0, 20.6)
    strobe_p = Device("comp_strobe_p", x0 - 12.0, 24.7)
    box(GATPOLY, strobe_n.gates[0][0], 21.1, strobe_n.gates[0][1], 24.7)
    poly_contact(strobe_n.gate_x(0), 22.9)
    via1(strobe_n.gate_x(0), 22.9)
    vline(METAL2, strobe_n.gate_x(0), 22.9, 33.7)
    via2(strobe_n.gate_x(0), 33.7)
    strobe_n.strip_down(0, 19.8)
    strobe_p.strip_up(0, 30.2)
    vline(METAL1, strobe_n.strips[1], 21.0, 24.8, 0.16)
    stack(strobe_n.strips[1], 24.95)
    hline(METAL3, 24.95, strobe_n.strips[1], x0 - 2.4)
    vline(METAL3, x0 - 2.4, 24.95, 25.15, 0.29)

    # output inverter on vdd_d, in a well of its own
    out_n = Device("comp_out_n", COMP_T_X - 0.15, 20.6)
    out_p = Device("comp_out_p", COMP_T_X - 0.15, 22.9)
    box(GATPOLY, out_p.gates[0][0], 21.6, out_p.gates[0][1], 22.9)
    poly_contact(out_p.gate_x(0), 22.25)
    stack(out_p.gate_x(0), 22.25)
    vline(METAL3, out_p.gate_x(0), 20.45, 22.25, 0.3)
    out_n.strip_down(1, 19.8)
    vline(METAL1, out_n.strips[0], 21.5, 23.0, 0.16)
    via1(COMP_T_X, 23.9)
    vline(METAL2, COMP_T_X, 23.9, COMP_HEIGHT)
    label(comp, METAL2, "t", COMP_T_X, COMP_HEIGHT - 0.1)
    tap(x0 + 12.9, 22.9, x0 + 13.5, 24.9, substrate=False)
    hline(METAL1, 23.9, out_p.strips[1], x0 + 12.9)
    stack(x0 + 13.2, 24.5)
    vline(METAL2, x0 + 13.2, 24.5, 31.7)
    via2(x0 + 13.2, 31.7)
    box(NWELL, x0 + 10.58, 22.28, x0 + 14.12, 25.52)

    # upper wells and their tie to the top vdd trunk
    tap(1.73, 30.2, COMP_WIDTH - 1.73, 30.7, substrate=False)
    box(NWELL, 1.11, 28.4, COMP_WIDTH - 1.11, 31.32)
    box(NWELL, 1.11, 24.0, x0 - 4.5, 28.4)
    box(NWELL, x0 + 4.5, 24.0, x0 + 8.68, 28.4)
    for x in (x0, x0 - 8.5, x0 + 8.5, x0 - 14.5, x0 + 14.5):
        stack(x, 30.45)

    box(THICKGATEOX, 0, 0, COMP_WIDTH, COMP_HEIGHT)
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
