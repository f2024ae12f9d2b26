# ==============================================================================
# extblock.py   EXTBlock over the rppd resistors of a Magic GDS
# ==============================================================================
import sys
import pya

POLY     = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_NM  = 180

# Magic writes no EXTBlock for rppd, so the kit's decks see no resistor there.
# It is drawn over each resistor's whole poly, grown by the amount Magic's own
# output rule uses.
path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
poly     = layout.layer(*POLY)
polyres  = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    heads = pya.Region(cell.shapes(poly)).interacting(bodies)
    block = (heads + bodies).merged().sized(int(GROW_NM / (layout.dbu * 1000)))
    cell.shapes(extblock).insert(block)
    count += bodies.count()

if count == 0:
    sys.exit(f"{path}: no rppd body found")
layout.write(path)
print(f"{path}: EXTBlock on {count} resistor bodies")
