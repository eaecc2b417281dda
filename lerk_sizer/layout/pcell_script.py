# Kit PCell devices for KLayout

import json
import sys
import tempfile

import pya

with open(request) as handle:
    devices = json.load(handle)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("error: the SG13_dev PCell library is not loaded; check KLAYOUT_PATH", file=sys.stderr)
    sys.exit(1)

print(f"temporary folder {tempfile.gettempdir()}")

layout = pya.Layout()
layout.technology_name = "sg13g2"

for device in devices:
    cell = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    if cell is None:
        print(f"error: SG13_dev has no PCell {device['pcell']}", file=sys.stderr)
        sys.exit(1)

    # Flatten the variant into a plain cell under the requested name
    plain = layout.create_cell(device["name"])
    plain.copy_tree(cell)
    if plain.bbox().empty():
        print(f"error: PCell {device['pcell']} drew nothing for {device['name']}", file=sys.stderr)
        sys.exit(1)

    print(f"device {device['name']}: {device['pcell']} {device['params']}")

# Keep only the plain cells, so the file holds no PCell context
keep = {device["name"] for device in devices}
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in keep]:
    layout.delete_cell(index)

layout.write(output)
