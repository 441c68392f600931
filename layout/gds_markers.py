# ------------------------------------------------------------------ gds_markers.py
# Adds the rhigh marker layers that Magic leaves out of its GDS

import sys

import klayout.db as db

PSD       = (14, 0)
SALBLOCK  = (28, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

psd      = layout.layer(*PSD)
salblock = layout.layer(*SALBLOCK)
nsd      = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

# the kit's rhigh carries nSD over its pSD, and EXTBlock over body and heads
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
if not resistors:
    sys.exit(f"{path}: no rhigh cell found")
for cell in resistors:
    heads = db.Region(cell.shapes(psd))
    body = db.Region(cell.shapes(salblock))
    if heads.is_empty() or body.is_empty():
        sys.exit(f"{path}: {cell.name} has no pSD or SalBlock")
    cell.shapes(nsd).insert(heads)
    cell.shapes(extblock).insert((heads + body).merged())

layout.write(path)
print(f"{path}: markers added to {len(resistors)} rhigh cells")
