import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*GATPOLY)
body = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)
grow = round(ENCLOSURE_UM / layout.dbu)

# Magic writes an rppd without EXTBlock, and neither the DRC deck nor the extraction then sees a
# resistor. The block covers the resistor's poly with 0.18 um to spare.
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    cell.shapes(block).insert(region.merged().sized(grow))

layout.write(path)
