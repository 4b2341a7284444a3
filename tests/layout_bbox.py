# Layout bounding boxes for the tests

import os

import pya

# Read each file's top cell outline
for path in gds.split(os.pathsep):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"bbox {top.name} {box.width():.4f} {box.height():.4f} {path}")
