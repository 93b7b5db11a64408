# adds EXTBlock (111/0) over the pSD of every rppd that Magic wrote without it
# run as: klayout -b -r layout/extblock.py -rd gds=CELL.gds
import sys
import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

fixed = 0
for cell in layout.each_cell():
    shapes = cell.shapes
    if shapes(polyres).is_empty() or shapes(salblock).is_empty() or shapes(psd).is_empty():
        continue
    if not shapes(extblock).is_empty():
        continue
    shapes(extblock).insert(pya.Region(shapes(psd)).merged())
    fixed += 1

layout.write(gds)
print(f"extblock: {fixed} cells")
