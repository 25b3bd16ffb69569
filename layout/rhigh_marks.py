# Adds the nSD and EXTBlock layers that Magic leaves out of rhigh resistors, in place

# Magic's rhigh cells are named rhigh_*. Both layers go over the cell's pSD, EXTBlock widened
# by 0.02 um a side, as the kit's own PCell draws them.

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
WIDEN_UM = 0.02

if len(sys.argv) != 2:
    sys.exit("usage: rhigh_marks.py GDS")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)
widen = int(round(WIDEN_UM / layout.dbu))

marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh_"):
        continue
    region = db.Region(cell.shapes(psd))
    if region.is_empty():
        sys.exit(f"rhigh_marks.py: {cell.name} has no pSD")
    cell.shapes(nsd).insert(region)
    cell.shapes(extblock).insert(region.sized(widen, 0))
    marked += 1

layout.write(path)
print(f"rhigh_marks.py: {marked} rhigh cells marked in {path}")
