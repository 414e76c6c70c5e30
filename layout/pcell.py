import os

import pya

name = os.environ["PCELL"]
library = os.environ.get("PCELL_LIBRARY", "SG13_dev")
output = os.environ["PCELL_GDS"]
params = dict(item.split("=", 1) for item in os.environ.get("PCELL_PARAMS", "").split())
top_name = os.path.splitext(os.path.basename(output))[0]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

pcell = layout.create_cell(name, library, params)
if pcell is None:
    raise SystemExit(f"{name} PCell not found in {library}")

top = layout.create_cell(top_name)
top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
top.flatten(True)

# Labels and pin shapes of the PCell would name nets inside the cells that place it, so they are dropped.
for index in layout.layer_indexes():
    shapes = top.shapes(index)
    if layout.get_info(index).datatype == 2:
        shapes.clear()
        continue
    for shape in list(shapes.each(pya.Shapes.STexts)):
        shapes.erase(shape)

os.makedirs(os.path.dirname(output), exist_ok=True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(output, options)
print(name, " ".join(f"{key}={value}" for key, value in params.items()), "written to", output)
