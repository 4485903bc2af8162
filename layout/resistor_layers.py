"""Add the resistor marker layers that Magic leaves out of its GDS."""
# Magic writes the kit's rppd and rhigh without EXTBlock (111/0), and rhigh
# without nSD (7/0). The kit's own cells draw EXTBlock over the pSD and
# SalBlock of the resistor, and an rhigh's nSD over its pSD.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

count = 0
for cell in layout.each_cell():
    name = cell.name.lower()
    if not (name.startswith("rhigh") or name.startswith("rppd")):
        continue
    implant = db.Region(cell.shapes(psd))
    cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
    if name.startswith("rhigh"):
        cell.shapes(nsd).insert(implant.merged())
    count += 1

layout.write(path)
print(f"resistor layers: {count} resistor cells in {path}")
