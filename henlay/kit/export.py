"""Kit PCell exporter."""

# Runs inside the KLayout binary (klayout -zz -r), where the kit's SG13_dev library is
# loaded from KLAYOUT_PATH. The request file names each variant's cell name, device and
# PCell parameters; each variant is written to OUT/NAME.gds as one top cell NAME.

import json
import sys

import pya

request = json.loads(open(request_file).read())     # noqa: F821, set by -rd
failed = 0
for entry in request["variants"]:
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(entry["name"])
    device = layout.create_cell(entry["device"], "SG13_dev", entry["params"])
    if device is None:
        print(f"export: no PCell {entry['device']} in SG13_dev", flush=True)
        failed += 1
        continue
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        print(f"export: {entry['name']} is empty", flush=True)
        failed += 1
        continue
    layout.write(f"{request['out']}/{entry['name']}.gds")
    print(f"exported {entry['name']}", flush=True)
sys.exit(1 if failed else 0)
