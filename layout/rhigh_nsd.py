import sys

import klayout.db as db

POLYRES = (128, 0)
NSD = (7, 0)
GROW_UM = 0.18  # nSD over the resistor body, as the kit's PCell draws it

# Magic writes rhigh without its nSD layer, and without it the resistor reads
# back as rppd, so nSD is drawn here over every rhigh body of the GDS.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(*POLYRES)
nsd = layout.layer(*NSD)
grow = int(round(GROW_UM / layout.dbu))
cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
if not cells or polyres is None:
    sys.exit(f"{path}: no rhigh cell with a PolyRes body")
for cell in cells:
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"{path}: {cell.name} has no PolyRes body")
    cell.shapes(nsd).insert(body.sized(grow))
layout.write(path)
print(f"{path}: nSD drawn over {len(cells)} rhigh cells")
