# EXTBlock for the rppd loads

import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py IN.gds OUT.gds")

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC deck needs
# around every rppd body. Draw it over each poly piece (GatPoly and PolyRes)
# that carries SalBlock, heads included, grown by 0.2 um and closed across the
# narrow gaps of the array.
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
poly += db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly.merge()
salblock = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
bodies = poly.interacting(salblock)
if bodies.is_empty():
    sys.exit("extblock: no rppd body found")

extblock = bodies.sized(0.45 / layout.dbu).sized(-0.25 / layout.dbu).merged()
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(sys.argv[2])
print(f"extblock: {bodies.count()} bodies, {extblock.count()} EXTBlock shapes")
