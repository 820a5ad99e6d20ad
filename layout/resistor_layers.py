# ----------------------------------------------------------------------
# resistor_layers.py    implant blocks over Magic's poly resistors
# ----------------------------------------------------------------------
import sys

import klayout.db as db

source, target, expected = sys.argv[1], sys.argv[2], int(sys.argv[3])

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
gatpoly  = layout.layer(5, 0)
nsd      = layout.layer(7, 0)
extblock = layout.layer(111, 0)
polyres  = layout.layer(128, 0)

# bodies by kind
# Magic writes rppd and rhigh with the same layers, so the kind is taken
# from the name of the generated cell that holds the body.
bodies = {"rppd": db.Region(), "rhigh": db.Region()}
shapes = top.begin_shapes_rec(polyres)
while not shapes.at_end():
    kind = shapes.cell().name.split("_")[0]
    if kind not in bodies:
        sys.exit(f"PolyRes in cell {shapes.cell().name}, not in a rppd or rhigh cell")
    bodies[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
    shapes.next()

# blocks over body and heads
heads = db.Region(top.begin_shapes_rec(gatpoly))
for kind, body in bodies.items():
    body.merge()
    block = (body + heads.interacting(body)).sized(round(0.18 / layout.dbu)).merged()
    top.shapes(extblock).insert(block)
    if kind == "rhigh":
        top.shapes(nsd).insert(block)

layout.write(target)

counts = {kind: body.count() for kind, body in bodies.items()}
print(" ".join(f"{kind} {count}" for kind, count in counts.items()))
if sum(counts.values()) != expected:
    sys.exit(f"found {sum(counts.values())} resistor bodies, expected {expected}")
