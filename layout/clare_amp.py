#!/usr/bin/env python3
"""Draws the test mux clare_mux and the amplifier clare_ia with the helpers of clare_core.py."""

import argparse
import sys
from pathlib import Path

import gdstk

from clare_core import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, Pen, active_size,
                        label, make_devices, place, um)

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    devices = make_devices(arguments.out, DEVICES, "amp_devices")
    for top in (draw_mux(devices),):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(arguments.out / f"{top.name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
