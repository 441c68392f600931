# ------------------------------------------------------------------ gds_markers.py
# Adds the rhigh and rppd marker layers that Magic leaves out of its GDS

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
# the kit's rppd carries EXTBlock over body and heads as well
resistors = [cell for cell in layout.each_cell() if cell.name.startswith(("rhigh", "rppd"))]
if not resistors:
    sys.exit(f"{path}: no rhigh or rppd cell found")
for cell in resistors:
    heads = db.Region(cell.shapes(psd))
    body = db.Region(cell.shapes(salblock))
    if heads.is_empty() or body.is_empty():
        sys.exit(f"{path}: {cell.name} has no pSD or SalBlock")
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(heads)
    cell.shapes(extblock).insert((heads + body).merged())

layout.write(path)
print(f"{path}: markers added to {len(resistors)} resistor cells")
