# Layout inventory for the tests

import collections
import json

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# Count kit PCells by kind and size
devices = collections.Counter()
for instance in top.each_inst():
    if instance.is_pcell():
        parameters = instance.pcell_parameters_by_name()
        size = {key: str(parameters[key]) for key in ("Nx", "w", "l") if key in parameters}
        devices[json.dumps([instance.cell.pcell_declaration().name(), size], sort_keys=True)] += 1

# List pin texts of the top cell
pins = sorted({shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each() if shape.is_text()})

print("inventory = " + json.dumps({"top": top.name, "devices": devices, "pins": pins}))
