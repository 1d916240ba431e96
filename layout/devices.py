# Device library from the kit's PCells, one cell a device, for layout/clare_core.py.
# Run by KLayout: klayout -zz -r layout/devices.py -rd spec=SPEC.json -rd out=DEVICES.gds
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"

with open(spec) as handle:  # noqa: F821 (set by -rd)
    devices = json.load(handle)

# The kit's PCells are made one at a time and copied into plain cells under our own names,
# so that the GDS holds no PCell context and gdstk reads it as it is.
for name, (pcell, parameters) in sorted(devices.items()):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"devices: the kit has no PCell {pcell}")
    device = layout.create_cell(name)
    device.copy_tree(variant)

for index in list(layout.each_top_cell()):
    if layout.cell(index).name not in devices:
        layout.delete_cell_rec(index)

layout.write(out)  # noqa: F821 (set by -rd)
