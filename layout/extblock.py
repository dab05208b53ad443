# Adds EXTBlock (111/0) around every rppd body, which Magic's GDS lacks.
# klayout -zz -rd source=IN.gds -rd target=OUT.gds -rd top=CELL -r layout/extblock.py
import pya

layout = pya.Layout()
layout.read(source)
cell = layout.cell(top)
poly = pya.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
marker = pya.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
bodies = poly.interacting(marker) + marker
# The kit's rule asks for 0.18 um around the poly, heads included.
block = bodies.sized(180).sized(160).sized(-160)
cell.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
