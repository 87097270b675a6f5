# adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote:
# Magic's writer leaves it out, and without it the resistor is no device.
# Drawn as Magic's own rule has it: the resistor's poly grown by 0.18 um.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if polyres.is_empty():
    sys.exit(0)
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = (polyres + poly.interacting(polyres)).merged()
block = body.sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock: {block.count()} shapes added to {path}")
