# =====================================================================================================
# extblock.py: adds EXTBlock over rppd resistors in Magic's GDS
# =====================================================================================================
# Usage: extblock.py IN.gds OUT.gds
import sys

import klayout.db as db

PSD, EXTBLOCK = (14, 0), (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
psd, block = layout.layer(*PSD), layout.layer(*EXTBLOCK)
done = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.begin_shapes_rec(psd))
        if region.is_empty():
            sys.exit(f"extblock: rppd cell {cell.name} has no pSD")
        cell.shapes(block).insert(region.merged())
        done += 1
if not done:
    sys.exit("extblock: no rppd cell found")
layout.write(sys.argv[2])
print(f"extblock: EXTBlock drawn in {done} rppd cells")
