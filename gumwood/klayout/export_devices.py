# run by klayout -zz with -rd spec=FILE; writes each device of the list as one flat cell
import json

import pya

spec = json.loads(open(spec).read())  # noqa: F821 (spec is set by -rd)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev library did not load; KLAYOUT_PATH must hold the kit's klayout folder")

for device in spec["devices"]:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    if pcell is None:
        raise SystemExit(f"SG13_dev has no PCell {device['pcell']}")
    top = layout.create_cell(device["name"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"{device['name']}: the PCell drew nothing")

    # only the plainly named flat cell goes out
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(f"{spec['folder']}/{device['name']}.gds", options)
    print(f"exported {device['name']} {top.bbox()}")
