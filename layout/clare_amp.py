#!/usr/bin/env python3
"""Draws the test mux clare_mux and the amplifier clare_ia_core and clare_ia with the helpers of clare_core.py."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from clare_core import (GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, Pen,
                        active_size, label, make_devices, place, um, write_cells)

HERE = Path(__file__).resolve().parent

# mux geometry
# The switches sit under the bus capacitor. Its top plate comes down to Metal2 through a stack
# below the bottom plate's lower edge, because no via may pass through the Metal5 plate.
MUX_CAP_SIDE = 43.9
MUX_PLATE_MARGIN = 0.6
MUX_WIDTH = 46.5
MUX_AXIS = MUX_WIDTH / 2
MUX_RAIL = (0.0, 1.2)
MUX_STACK_Y = 2.4
MUX_CAP_Y = 4.1
MUX_ROW_Y = 6.4
MUX_SOURCE_Y = 4.6
MUX_BUS_Y = 5.3
MUX_TEST_Y = 16.0
MUX_TEST_B_Y = 17.0
MUX_VDD_Y = (18.2, 19.2)
MUX_N_X = 8.0
MUX_P_X = 4.0
MUX_PLATE_TIES = (8.0, 18.0)

DEVICES = {
    "via_m2_tm1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
    "via_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    "via_m2_m5": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
    "mux_cap": ("cmim", {"w": um(MUX_CAP_SIDE), "l": um(MUX_CAP_SIDE)}),
    "mux_n": ("nmosHV", {"w": "4u", "l": "0.6u", "ng": "1"}),
    "mux_p": ("pmosHV", {"w": "8u", "l": "0.5u", "ng": "1"}),
}


def draw_mux(devices):
    mux = gdstk.Cell("clare_mux")
    pen = Pen(mux, devices)
    axis = MUX_AXIS
    width = MUX_WIDTH

    # vss rail and substrate tie along the bottom
    pen.tap(0.5, MUX_RAIL[0] + 0.35, width - 0.5, MUX_RAIL[1] - 0.35, substrate=True)
    pen.box(METAL1, 0, MUX_RAIL[0], width, MUX_RAIL[1])
    label(mux, METAL1, "vss", 0.3, sum(MUX_RAIL) / 2)

    # Transmission gates as mirror images about the axis, amp on the left and atest on the
    # right, with the two PMOS in one well around a tie on the axis.
    n_width, _ = active_size(devices["mux_n"])
    p_width, p_height = active_size(devices["mux_p"])
    n_amp = pen.device("mux_n", axis - MUX_N_X, MUX_ROW_Y)
    p_amp = pen.device("mux_p", axis - MUX_P_X, MUX_ROW_Y)
    p_atest = pen.device("mux_p", axis + MUX_P_X - p_width, MUX_ROW_Y)
    n_atest = pen.device("mux_n", axis + MUX_N_X - n_width, MUX_ROW_Y)

    # strips down to their Metal2 bars, the inputs' bars lowest
    for device, inner in ((n_amp, 1), (p_amp, 0), (p_atest, 1), (n_atest, 0)):
        device.strip_down(1 - inner, MUX_SOURCE_Y)
        pen.via1(device.strips[1 - inner], MUX_SOURCE_Y)
        device.strip_down(inner, MUX_BUS_Y)
        pen.via1(device.strips[inner], MUX_BUS_Y)
    pen.hline(METAL2, MUX_SOURCE_Y, 0, p_amp.strips[1] + 0.145, 0.29)
    pen.hline(METAL2, MUX_SOURCE_Y, p_atest.strips[0] - 0.145, width, 0.29)
    pen.hline(METAL2, MUX_BUS_Y, n_amp.strips[1] - 0.145, n_atest.strips[0] + 0.145, 0.29)
    label(mux, METAL2, "amp", 0.3, MUX_SOURCE_Y)
    label(mux, METAL2, "atest", width - 0.3, MUX_SOURCE_Y)

    # gates up to the select lines on Metal3, each line with one NMOS and one PMOS gate
    for device, line in ((n_amp, MUX_TEST_B_Y), (p_amp, MUX_TEST_Y), (p_atest, MUX_TEST_B_Y), (n_atest, MUX_TEST_Y)):
        contact_y = device.y2 + 0.45
        device.gate_up(0, contact_y)
        pen.via1(device.gate_x(0), contact_y)
        pen.vline(METAL2, device.gate_x(0), contact_y, line, 0.29)
        pen.via2(device.gate_x(0), line)
    for name, line in (("test", MUX_TEST_Y), ("test_b", MUX_TEST_B_Y)):
        pen.hline(METAL3, line, 0, width, 0.4)
        label(mux, METAL3, name, 0.3, line)

    # well, its tie on the axis and the vdd rail above the switches
    well_left, well_right = p_amp.x1 - 0.62, p_atest.x2 + 0.62
    pen.box(NWELL, well_left, MUX_ROW_Y - 0.62, well_right, MUX_ROW_Y + p_height + 0.62)
    pen.tap(axis - 0.5, MUX_ROW_Y + 0.5, axis + 0.5, MUX_ROW_Y + p_height - 0.5, substrate=False)
    pen.vline(METAL1, axis, MUX_ROW_Y + p_height - 0.6, MUX_VDD_Y[0] + 0.1, 0.6)
    pen.box(METAL1, 0, MUX_VDD_Y[0], width, MUX_VDD_Y[1])
    label(mux, METAL1, "vdd", 0.3, sum(MUX_VDD_Y) / 2)
    pen.box(THICKGATEOX, n_amp.x1 - 1.0, MUX_ROW_Y - 1.0, n_atest.x2 + 1.0, MUX_ROW_Y + p_height + 1.0)

    # bus capacitor over the switches, top plate down to the bus bar on the axis
    cap_x = axis - MUX_CAP_SIDE / 2
    place(mux, devices["mux_cap"], cap_x, MUX_CAP_Y)
    place(mux, devices["via_m2_tm1"], axis, MUX_STACK_Y)
    pen.box(TOPMETAL1, axis - 0.82, MUX_STACK_Y, axis + 0.82, MUX_CAP_Y + 0.93)
    for metal in (METAL3, METAL4):
        pen.box(metal, axis - 0.3, MUX_STACK_Y - 0.3, axis + 0.3, MUX_STACK_Y + 0.3)
    pen.vline(METAL2, axis, MUX_STACK_Y, MUX_BUS_Y, 0.29)
    label(mux, METAL2, "bus", axis, MUX_STACK_Y)

    # bottom plate down to the vss rail either side
    plate_bottom = MUX_CAP_Y - MUX_PLATE_MARGIN
    for offset in MUX_PLATE_TIES:
        for x in (axis - offset, axis + offset):
            place(mux, devices["via_m1_m5"], x, sum(MUX_RAIL) / 2)
            pen.box(METAL5, x - 0.35, sum(MUX_RAIL) / 2 - 0.305, x + 0.35, plate_bottom + 0.1)

    return mux


# Amplifier. Every size comes from cells/clare_ia.sp. A device's total width (w times m) is
# split evenly over its units, and each unit over its fingers, so new sizes only need this
# table when the split itself should change. Devices not listed are one unit with the
# netlist's ng.
IA_NETLIST = HERE.parent / "cells" / "clare_ia.sp"
IA_UNITS = {
    "xmhp": (4, 1), "xmcp": (4, 1), "xmhn": (4, 1), "xmcn": (4, 1),
    "xmhpc": (4, 2), "xmcpc": (4, 2), "xmhnc": (4, 2), "xmcnc": (4, 2),
    "xmfp": (2, 2), "xmfn": (2, 2),
    "xmsp": (2, 2), "xmsn": (2, 2),
    "xmfa": (2, 2), "xmfb": (2, 2), "xmfac": (2, 2), "xmfbc": (2, 2),
}

# Transistor rows, bottom up. A pair is drawn in common centroid (ABBA repeated), a list in
# its order. PMOS units on another bulk net get a well of their own.
IA_ROWS = (
    (("xmhp", "xmcp"),),
    (("xmhpc", "xmcpc"),),
    (("xmhnc", "xmcnc"),),
    (("xmhn", "xmcn"),),
    (["xmkp", "xmns", "xmkn"],),
    (["xmnvc", "xmnb", "xmnbc", "xmnp", "xmnpc", "xmnq", "xmnqc"],),
    (("xmfp", "xmfn"),),
    (("xmsp", "xmsn"),),
    (("xmfa", "xmfb"), ("xmfac", "xmfbc")),
    (["xmpvc", "xmpb1", "xmpb2", "xmpb3", "xmpb", "xmpq"],),
)

# R1 in the middle of the RG string, dummies at the ends. A unit that the netlist lacks
# leaves its place empty.
IA_RESISTORS = ("xrd1", "xrg1", "xrg2", "xrg3", "xrg4", "xr1a", "xr1b", "xrg5", "xrg6", "xrg7", "xrg8", "xrd2")

# row, channel and resistor geometry
TIE = 0.6
TRACK_PITCH = 0.7
TRACK_START = 0.6
DEVICE_START = 0.75
GATE_START = 1.2
ROW_GAP = 2.0
UNIT_GAP = 1.0
GROUP_GAP = 2.0
WELL_BREAK = 3.5
RISER = 0.3
TIE_REACH = 19.0
CHANNEL_PITCH = 0.8
RESISTOR_PITCH = 2.0
RESISTOR_STUB = 1.0
RESISTOR_RING = 0.8
STRAP_START = 1.0
STRAP_PITCH = 1.0


@dataclass
class Part:
    name: str
    model: str
    nets: tuple
    values: dict

    @property
    def kind(self):
        return {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(self.model, self.model)


def value(text):
    """A SPICE size in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text) * 1e6


def read_amplifier(path):
    """The ports of clare_ia and clare_ia_core, the devices of clare_ia_core on its own nets,
    and the net of clare_ia on each port of the core."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subcircuits[current]["lines"].append(words)

    top = subcircuits["clare_ia"]
    core = subcircuits["clare_ia_core"]
    instance = next(words for words in top["lines"] if words[-1] == "clare_ia_core")
    joins = dict(zip(core["ports"], instance[1:-1]))

    parts = {}
    for words in core["lines"]:
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"clare_amp: {words[0]} in clare_ia_core is not a kit device; a drawn cell has no ideal elements")
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        parts[words[0].lower()] = Part(words[0].lower(), nodes[-1], tuple(nodes[:-1]), values)
    return top["ports"], core["ports"], joins, parts


def unit_cells(parts):
    """Library entries for one unit of every MOS device, and the resistor and capacitor."""
    table = {}
    for part in parts.values():
        if part.kind in ("n", "p"):
            units, fingers = IA_UNITS.get(part.name, (1, int(part.values.get("ng", 1))))
            width = value(part.values["w"]) * int(part.values.get("m", 1)) / units
            finger = width / fingers
            if abs(finger * 200 - round(finger * 200)) > 1e-6 or (finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6):
                raise SystemExit(f"clare_amp: {part.name} gives fingers of {finger:.4f} um, off the kit's grid")
            pcell = "nmosHV" if part.kind == "n" else "pmosHV"
            table[f"{part.name}_unit"] = (pcell, {"w": um(width), "l": um(value(part.values["l"])), "ng": str(fingers)})
        elif part.kind == "rppd":
            table[f"{part.name}_unit"] = ("rppd", {"w": um(value(part.values["w"])), "l": um(value(part.values["l"])), "b": 0})
        elif part.kind == "cap_cmim":
            table[f"{part.name}_unit"] = ("cmim", {"w": um(value(part.values["w"])), "l": um(value(part.values["l"]))})
        else:
            raise SystemExit(f"clare_amp: no drawing for {part.name} ({part.model})")
    return table


def unit_sequence(group):
    """Device names of a row group, one a unit."""
    if isinstance(group, tuple):
        first, second = group
        count = IA_UNITS.get(first, (1, 1))[0]
        if count != IA_UNITS.get(second, (1, 1))[0] or count % 2:
            raise SystemExit(f"clare_amp: {first} and {second} need the same even number of units for a common centroid")
        return [first, second, second, first] * (count // 2)
    return [name for name in group for _ in range(IA_UNITS.get(name, (1, 1))[0])]


@dataclass
class Track:
    net: str
    y: float
    xs: list = field(default_factory=list)


class Channel:
    """Vertical Metal3 lines, one a net, that join the rows, the resistors and the ports."""

    def __init__(self, pen, nets, x0):
        self.pen = pen
        self.x = {net: x0 + index * CHANNEL_PITCH for index, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}
        self.right = x0 + (len(nets) - 1) * CHANNEL_PITCH

    def __contains__(self, net):
        return net in self.x

    def join_metal2(self, net, y):
        self.pen.via2(self.x[net], y)
        self.ys[net].append(y)

    def join_metal4(self, net, y):
        self.pen.via3(self.x[net], y)
        self.ys[net].append(y)

    def draw(self):
        for net, ys in self.ys.items():
            self.pen.vline(METAL3, self.x[net], min(ys) - 0.25, max(ys) + 0.25, 0.29)


class Row:
    """One row of MOS units: substrate or well ties at the bottom, source and drain tracks on
    Metal2 under the units, and gate tracks over them."""

    def __init__(self, pen, parts, groups, x0, y0):
        self.pen = pen
        names = [name for group in groups for name in (unit_sequence(group) + [None])][:-1]
        kinds = {parts[name].kind for name in names if name}
        if len(kinds) != 1:
            raise SystemExit(f"clare_amp: a row mixes NMOS and PMOS ({', '.join(n for n in names if n)})")
        self.kind = kinds.pop()

        # nets, bulk lowest
        source_drain, gates = [], []
        for name in names:
            if name:
                drain, gate, source, bulk = parts[name].nets
                for net in (bulk, source, drain):
                    if net not in source_drain:
                        source_drain.append(net)
                if gate not in gates:
                    gates.append(gate)
        bulks = [parts[name].nets[3] for name in names if name]
        source_drain.sort(key=lambda net: net not in bulks)
        self.tracks = [Track(net, y0 + TIE + TRACK_START + index * TRACK_PITCH) for index, net in enumerate(source_drain)]
        device_y = self.tracks[-1].y + DEVICE_START

        # units, with a new tie (and for PMOS a new well) where the bulk net changes
        clusters, x, previous = [], x0, None
        for name in names:
            if name is None:
                x += GROUP_GAP - UNIT_GAP
                continue
            bulk = parts[name].nets[3]
            if not clusters or (self.kind == "p" and bulk != previous):
                if clusters:
                    x = clusters[-1]["units"][-1].x2 + WELL_BREAK
                clusters.append({"bulk": bulk, "x": x, "units": []})
                x += 3 * RISER
            unit = pen.device(f"{name}_unit", x, device_y)
            unit.part = parts[name]
            clusters[-1]["units"].append(unit)
            x = unit.x2 + UNIT_GAP
            previous = bulk
        units = [unit for cluster in clusters for unit in cluster["units"]]
        self.top = max(unit.y2 for unit in units)
        self.gate_tracks = [Track(net, self.top + GATE_START + index * TRACK_PITCH) for index, net in enumerate(gates)]
        self.x1, self.x2 = x0, units[-1].x2 + 0.62
        self.y1, self.y2 = y0, self.gate_tracks[-1].y + 0.5

        # Units taller than the latch-up distance from the bottom tie get a second tie over
        # the gate tracks (LU.a in the wells, LU.b outside).
        top_tie = self.top - y0 - TIE > TIE_REACH
        well_top = self.top + 1.0
        if top_tie:
            top_tie_y = self.y2 + 0.3
            well_top = top_tie_y + TIE + 0.62
            self.y2 = well_top + 0.6

        for unit in units:
            drain, gate, source, _ = unit.part.nets
            for index, strip in enumerate(unit.strips):
                track = self.track(source if index % 2 == 0 else drain)
                unit.strip_down(index, track.y)
                pen.via1(strip, track.y)
                track.xs.append(strip)
            first, last = unit.gates[0][0], unit.gates[-1][1]
            middle = (first + last) / 2
            pen.box(GATPOLY, first, unit.y2 + 0.14, last, unit.y2 + 0.58)
            pen.poly_contact(middle, unit.y2 + 0.4)
            track = self.gate_track(gate)
            pen.vline(METAL1, middle, unit.y2 + 0.4, track.y, 0.2)
            pen.via1(middle, track.y)
            track.xs.append(middle)

        for cluster in clusters:
            left, right = cluster["x"], cluster["units"][-1].x2
            pen.tap(left, y0, right, y0 + TIE, substrate=self.kind == "n")
            track = self.track(cluster["bulk"])
            pen.vline(METAL1, left + RISER, y0 + TIE / 2, track.y, 0.29)
            pen.via1(left + RISER, track.y)
            track.xs.append(left + RISER)
            if top_tie:
                pen.tap(left, top_tie_y, right, top_tie_y + TIE, substrate=self.kind == "n")
                pen.vline(METAL1, left + RISER, y0 + TIE / 2, top_tie_y + TIE / 2, 0.29)
            if self.kind == "p":
                pen.box(NWELL, left - 0.62, y0 - 0.62, right + 0.62, well_top)
        if self.kind == "n" and len(clusters) > 1:
            raise SystemExit("clare_amp: an NMOS row has one tie")
        pen.box(THICKGATEOX, x0 - 0.7, y0 - 0.7, self.x2 + 0.7, self.top + 1.0)

    def track(self, net):
        return next(track for track in self.tracks if track.net == net)

    def gate_track(self, net):
        return next(track for track in self.gate_tracks if track.net == net)

    def draw_tracks(self, channel, right_exits):
        for track in self.tracks + self.gate_tracks:
            low, high = min(track.xs), max(track.xs)
            if track.net in channel:
                low = min(low, channel.x[track.net])
                channel.join_metal2(track.net, track.y)
            if track.net in right_exits:
                high = max(high, right_exits[track.net])
            self.pen.hline(METAL2, track.y, low - 0.145, high + 0.145, 0.29)


def resistor_ends(parts, order):
    """(bottom net, top net) of every resistor unit, so that neighbours that share a net
    share an end and units that share a net across others have it at the same end."""
    ends = {}
    for index, name in enumerate(order):
        if name not in parts:
            continue
        nets = parts[name].nets[:2]
        if set(nets) == {"vss"}:
            ends[name] = ("vss", "vss")
            continue
        earlier = [(other, ends[other]) for other in order[:index] if other in ends]
        placed = None
        for other, other_ends in reversed(earlier):
            shared = [net for net in nets if net in other_ends and net != "vss"]
            if shared:
                net = shared[0]
                placed = (net, [n for n in nets if n != net][0]) if other_ends[0] == net else \
                    ([n for n in nets if n != net][0], net)
                break
        if placed is None:
            after = parts[order[index + 1]].nets[:2] if index + 1 < len(order) and order[index + 1] in parts else ()
            shared = [net for net in nets if net in after]
            bottom = shared[0] if shared else nets[0]
            placed = (bottom, [n for n in nets if n != bottom][0])
        ends[name] = placed
    return ends


def draw_resistors(pen, devices, parts, x0, y0):
    """The resistor row inside a substrate ring; returns the outer nets' Metal4 ends and the ring's size."""
    ends = resistor_ends(parts, IA_RESISTORS)
    length = active_length(devices[f"{next(iter(ends))}_unit"])
    names = list(IA_RESISTORS)
    counts = {}
    for name in ends:
        for net in ends[name]:
            counts[net] = counts.get(net, 0) + 1
    outer = [net for net in counts if counts[net] == 1]

    stub_room = (len(outer) + 2) * RESISTOR_STUB + 0.8
    body_x = x0 + RESISTOR_RING + 1.2
    body_y = y0 + RESISTOR_RING + 0.43 + stub_room
    width = 2 * (RESISTOR_RING + 1.2) + (len(names) - 1) * RESISTOR_PITCH + 1.0
    height = 2 * (RESISTOR_RING + 0.43 + stub_room) + length

    def head(index, end):
        """Centre of a unit's head contacts."""
        return body_x + index * RESISTOR_PITCH + 0.5, body_y - 0.28 if end == 0 else body_y + length + 0.28

    for index, name in enumerate(names):
        if name in ends:
            place(pen.cell, devices[f"{name}_unit"], body_x + index * RESISTOR_PITCH, body_y)

    # ring, on vss
    pen.tap(x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + RESISTOR_RING - 0.1, substrate=True)
    pen.tap(x0 + 0.1, y0 + height - RESISTOR_RING + 0.1, x0 + width - 0.1, y0 + height - 0.1, substrate=True)
    for x in (x0 + 0.1, x0 + width - RESISTOR_RING + 0.1):
        pen.tap(x, y0 + RESISTOR_RING + 0.5, x + RESISTOR_RING - 0.2, y0 + height - RESISTOR_RING - 0.5, substrate=True)
    pen.box(METAL1, x0, y0, x0 + width, y0 + RESISTOR_RING)
    pen.box(METAL1, x0, y0 + height - RESISTOR_RING, x0 + width, y0 + height)
    pen.box(METAL1, x0, y0, x0 + RESISTOR_RING, y0 + height)
    pen.box(METAL1, x0 + width - RESISTOR_RING, y0, x0 + width, y0 + height)

    outer_at = [sum(1 for name in ends if ends[name][end] in outer) for end in (0, 1)]
    metal4 = {}
    stubs = [0, 0]
    for index, name in enumerate(names):
        if name not in ends:
            continue
        for end in (0, 1):
            net = ends[name][end]
            x, y = head(index, end)
            if net == "vss":
                ring_y = y0 + RESISTOR_RING / 2 if end == 0 else y0 + height - RESISTOR_RING / 2
                pen.vline(METAL1, x, ring_y, y, 0.96)
                continue
            neighbour = index + 1 < len(names) and names[index + 1] in ends and ends[names[index + 1]][end] == net
            if neighbour:
                pen.box(METAL1, x - 0.48, y - 0.15, x + RESISTOR_PITCH + 0.48, y + 0.15)
            partners = [other for other in range(len(names))
                        if other != index and names[other] in ends and ends[names[other]][end] == net]
            far = [other for other in partners if abs(other - index) > 1]
            if far and far[0] > index:
                # over the outer nets' stubs at this end
                other_x = head(far[0], end)[0]
                reach = (outer_at[end] + 1) * RESISTOR_STUB
                cross_y = y - reach if end == 0 else y + reach
                for joint_x in (x, other_x):
                    pen.via1(joint_x, y)
                    pen.vline(METAL2, joint_x, min(y, cross_y) - 0.145, max(y, cross_y) + 0.145, 0.29)
                pen.hline(METAL2, cross_y, x - 0.145, other_x + 0.145, 0.29)
            if net in outer:
                stubs[end] += 1
                stub_y = y - stubs[end] * RESISTOR_STUB if end == 0 else y + stubs[end] * RESISTOR_STUB
                pen.via1(x, y)
                pen.vline(METAL2, x, min(y, stub_y), max(y, stub_y), 0.29)
                pen.via2(x, stub_y)
                pen.via3(x, stub_y)
                metal4[net] = (x, stub_y)

    # ring to vss on Metal4 halfway up
    ring_x = x0 + width - RESISTOR_RING / 2
    ring_y = y0 + height / 2
    pen.stack(ring_x, ring_y)
    pen.via3(ring_x, ring_y)
    metal4["vss"] = (ring_x, ring_y)
    return metal4, width, height


def active_length(device):
    """Length of a resistor unit's body (its PolyRes marker)."""
    boxes = [p.bounding_box() for p in device.get_polygons() if (p.layer, p.datatype) == (52, 0)]
    return max(b[1][1] - b[0][1] for b in boxes)


def draw_ia_core(devices, ports, joins, parts):
    """clare_ia_core, its port labels and the straps that clare_ia draws over it."""
    ia = gdstk.Cell("clare_ia_core")
    pen = Pen(ia, devices)

    drawn = [name for row in IA_ROWS for group in row for name in (group if isinstance(group, (list, tuple)) else [group])]
    missing = sorted(name for name, part in parts.items() if part.kind in ("n", "p") and name not in drawn)
    if missing:
        raise SystemExit(f"clare_amp: no row holds {', '.join(missing)}")
    missing = sorted(name for name, part in parts.items() if part.kind == "rppd" and name not in IA_RESISTORS)
    if missing:
        raise SystemExit(f"clare_amp: the resistor row lacks {', '.join(missing)}")

    # nets that leave a row: on more than one track, or a port
    uses = {}
    for row in IA_ROWS:
        names = [name for group in row for name in unit_sequence(group)]
        source_drain = {net for name in names for net in (parts[name].nets[0], parts[name].nets[2], parts[name].nets[3])}
        gates = {parts[name].nets[1] for name in names}
        for net in list(source_drain) + list(gates):
            uses[net] = uses.get(net, 0) + 1
    ends = resistor_ends(parts, IA_RESISTORS)
    counts = {}
    for pair in ends.values():
        for net in pair:
            counts[net] = counts.get(net, 0) + 1
    for net, count in counts.items():
        if count == 1 or net == "vss":
            uses[net] = uses.get(net, 0) + 2
    for net in ports:
        uses[net] = uses.get(net, 0) + 2
    channel_nets = sorted(net for net, count in uses.items() if count > 1)

    # resistor row on the left, then the channel, then the transistor rows
    metal4, block_width, block_height = draw_resistors(pen, devices, parts, 0, 0)
    channel = Channel(pen, channel_nets, block_width + 1.2)
    x0 = channel.right + 1.5
    rows, y = [], 0.0
    for groups in IA_ROWS:
        row = Row(pen, parts, groups, x0, y)
        rows.append(row)
        y = row.y2 + ROW_GAP
    right = max(row.x2 for row in rows)

    # pbias capacitor over the top rows, with its plates taken down on the right
    cap_name = next(name for name, part in parts.items() if part.kind == "cap_cmim")
    cap = parts[cap_name]
    side = value(cap.values["w"])
    last = rows[-1]
    tracks = {track.net: track.y for track in last.tracks}
    plate_right = right
    cap_x = plate_right - 0.6 - side
    cap_y = min(tracks[net] for net in cap.nets) - 3.0
    place(ia, devices[f"{cap_name}_unit"], cap_x, cap_y)
    top_net, bottom_net = cap.nets
    bottom_x = plate_right + 1.2
    top_x = bottom_x + 1.5
    exits = {bottom_net: bottom_x, top_net: top_x}
    place(ia, devices["via_m2_m5"], bottom_x, tracks[bottom_net])
    pen.box(METAL5, plate_right - 0.5, tracks[bottom_net] - 0.3, bottom_x + 0.35, tracks[bottom_net] + 0.3)
    place(ia, devices["via_m2_tm1"], top_x, tracks[top_net])
    pen.box(TOPMETAL1, cap_x + side - 2.0, tracks[top_net] - 0.82, top_x + 0.82, tracks[top_net] + 0.82)
    for x, net in ((bottom_x, bottom_net), (top_x, top_net)):
        for metal in (METAL3, METAL4):
            pen.box(metal, x - 0.3, tracks[net] - 0.3, x + 0.3, tracks[net] + 0.3)

    for row in rows:
        row.draw_tracks(channel, exits if row is last else {})
    for net, (x, y4) in metal4.items():
        pen.hline(METAL4, y4, x, channel.x[net], 0.3)
        channel.join_metal4(net, y4)

    # Ports that clare_ia joins (Y to G, the shunt and copy sources to vss) run up the
    # channel to a strap level of their own above the rows, where clare_ia puts Metal4 across.
    groups = {}
    for net in ports:
        groups.setdefault(joins[net], []).append(net)
    straps = []
    strap_y = max(row.y2 for row in rows) + STRAP_START
    for joined in groups.values():
        if len(joined) < 2:
            continue
        for net in joined:
            channel.ys[net].append(strap_y)
        straps.append((strap_y, [channel.x[net] for net in joined]))
        strap_y += STRAP_PITCH
    channel.draw()

    labels = {top_net: (METAL2, top_x, tracks[top_net])}
    for net in ports:
        if net != top_net:
            labels[net] = (METAL3, channel.x[net], max(channel.ys[net]))
    for net, (metal, x, y) in labels.items():
        label(ia, metal, net, x, y)
    return ia, labels, straps


def draw_ia(devices, core, labels, straps, ports, joins):
    """clare_ia: the core and the straps that join its loop and source ports."""
    ia = gdstk.Cell("clare_ia")
    pen = Pen(ia, devices)
    place(ia, core, 0, 0)
    for y, xs in straps:
        for x in xs:
            pen.via3(x, y)
        pen.hline(METAL4, y, min(xs) - 0.145, max(xs) + 0.145, 0.3)
    for net in ports:
        metal, x, y = labels[next(port for port in labels if joins[port] == net)]
        label(ia, metal, net, x, y)
    return ia


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    ports, core_ports, joins, parts = read_amplifier(IA_NETLIST)
    table = dict(DEVICES)
    table.update(unit_cells(parts))
    devices = make_devices(arguments.out, table, "amp_devices")
    core, labels, straps = draw_ia_core(devices, core_ports, joins, parts)
    write_cells(arguments.out, (draw_mux(devices), core, draw_ia(devices, core, labels, straps, ports, joins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
