import os

import pya

side = os.environ.get("UNIT_SIDE", "7.45u")
output = os.environ.get("UNIT_GDS", "build/pcell/cmim_unit.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

pcell = layout.create_cell("cmim", "SG13_dev", {"w": side, "l": side})
if pcell is None:
    raise SystemExit("cmim PCell not found in SG13_dev")

top = layout.create_cell("cmim_unit")
top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
top.flatten(True)

os.makedirs(os.path.dirname(output), exist_ok=True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(output, options)
print("cmim unit", side, "written to", output)
