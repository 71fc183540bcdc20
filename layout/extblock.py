import sys

import klayout.db as db

# magic writes its rppd cells without EXTBlock (111/0), and the kit's decks see no resistor
# without it, so each cell gets its poly grown by 0.18 um (Rppd.d) with gaps under 0.31 um
# closed (EXTB.b)
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
enclosure = int(round(0.18 / layout.dbu))
notch = int(round(0.155 / layout.dbu))

resistors = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    poly = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
    block = poly.merged().sized(enclosure).sized(notch).sized(-notch)
    cell.shapes(extblock).insert(block)
    resistors += 1

if resistors == 0:
    sys.exit(f"{source}: no rppd cell")
layout.write(target)
