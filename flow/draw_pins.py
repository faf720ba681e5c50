import sys

import klayout.db as db

# li1 and met1 to met5 of sky130, drawing and pin datatypes
METALS = (67, 68, 69, 70, 71, 72)
DRAWING = 20
PIN = 16

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

copied = 0
for metal in METALS:
    pin = layout.find_layer(metal, PIN)
    if pin is None:
        continue
    shapes = top.shapes(pin)
    top.shapes(layout.layer(metal, DRAWING)).insert(shapes)
    copied += shapes.size()

if not copied:
    sys.exit(f"{source}: no pin shapes in {top.name}")
layout.write(target)
print(f"{top.name}: {copied} pin shapes drawn on their metal")
