"""Add the nSD and EXTBlock layers that Magic leaves out of rhigh resistors."""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
added = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh_"):
        continue
    # The kit's PCell draws both layers over the same area as pSD
    region = db.Region(cell.shapes(psd))
    for target in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*target)).insert(region)
    added += 1
layout.write(path)
print(f"rhigh_layers: {added} resistor cells in {path}")
