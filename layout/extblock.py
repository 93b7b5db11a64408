# magic writes rppd without its EXTBlock (111/0): add it over the pSD of each
# poly resistor under a salicide block, as the kit's rppd cell draws it
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
salblock = pya.Region(top.begin_shapes_rec(layout.layer(28, 0)))
psd = pya.Region(top.begin_shapes_rec(layout.layer(14, 0)))
bodies = psd.interacting(salblock.interacting(poly))

extblock = pya.Region()
for body in bodies.each_merged():
    extblock.insert(body.bbox())
top.shapes(layout.layer(111, 0)).insert(extblock.merged())

layout.write(gds)
print(f"extblock: {extblock.count()} rppd bodies in {gds}")
