# magic writes rppd without EXTBlock (111/0); the kit draws it over the resistor's pSD
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(number):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, 0)))


bodies = region(128) & region(28) & region(14)
block = region(14).merged().interacting(bodies)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print("extblock: %d shapes over %d rppd bodies" % (block.count(), bodies.count()))
