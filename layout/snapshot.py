# renders a drawn cell for the docs, on white: klayout -b -r layout/snapshot.py -rd gds=CELL.gds -rd png=CELL.png
# in a pair each unit is marked by the base net that its metal reaches, A on bp and B on bn
import os
import pya

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_DATATYPE = 25
UNITS = {"bp": "A", "bn": "B"}
MARK_LAYER = (1000, 0)
MARK_BACK_LAYER = (1001, 0)
MARK_HEIGHT = 2.0


def unit_marks(layout):
    """(x, y, mark) of each npn13G2 in the top cell whose base bar reaches the port bp or bn"""
    top = layout.top_cell()
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    metals = []
    for index, (layer, datatype) in enumerate(METALS):
        metal = l2n.make_layer(layout.layer(layer, datatype), "metal%d" % index)
        label = l2n.make_text_layer(layout.layer(layer, LABEL_DATATYPE), "label%d" % index)
        l2n.connect(metal)
        l2n.connect(metal, label)
        metals.append(metal)
    for index, (layer, datatype) in enumerate(VIAS):
        via = l2n.make_layer(layout.layer(layer, datatype), "via%d" % index)
        l2n.connect(via)
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    l2n.extract_netlist()
    marks = []
    for instance in top.each_inst():
        if instance.cell.name != "npn13G2":
            continue
        origin = instance.dcplx_trans.disp
        # the kit cell's base is a metal1 bar 1.02 to 1.26 um under its origin
        net = l2n.probe_net(metals[0], pya.DPoint(origin.x, origin.y - 1.14))
        if net is not None and net.name in UNITS:
            marks.append((origin.x, origin.y, UNITS[net.name]))
    return marks


def draw_text(layout, cell, text, x, y, height):
    """text as polygons centred on x, y, with a white box behind it"""
    glyphs = pya.TextGenerator.default_generator().text(text, layout.dbu, height)
    box = glyphs.bbox()
    move = pya.Trans(int(round(x / layout.dbu)) - box.center().x, int(round(y / layout.dbu)) - box.center().y)
    cell.shapes(layout.layer(*MARK_LAYER)).insert(glyphs.transformed(move))
    margin = int(round(0.3 * height / layout.dbu))
    cell.shapes(layout.layer(*MARK_BACK_LAYER)).insert(box.transformed(move).enlarged(margin, margin))


def mark_style(layout, layer, colour):
    style = pya.LayerPropertiesNode()
    style.source_layer = layer[0]
    style.source_datatype = layer[1]
    style.fill_color = colour
    style.frame_color = colour
    style.dither_pattern = 0
    style.name = "marks"
    return style


view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
layout = view.cellview(0).layout()
top = layout.top_cell()
ports = set()
for index in layout.layer_indexes():
    ports.update(shape.text_string for shape in top.shapes(index).each(pya.Shapes.STexts))
marks = unit_marks(layout)
counts = [sum(1 for _, _, mark in marks if mark == unit) for unit in UNITS.values()]
if set(UNITS) <= ports and (counts[0] == 0 or counts[0] != counts[1]):
    raise RuntimeError("%s: a pair with %d units traced to bp and %d to bn" % (gds, counts[0], counts[1]))
if marks:
    for x, y, mark in marks:
        draw_text(layout, top, mark, x, y, MARK_HEIGHT)
    bbox = top.dbbox()
    draw_text(layout, top, "A on bp, B on bn", bbox.left + 9 * MARK_HEIGHT, bbox.top + MARK_HEIGHT, MARK_HEIGHT)
    # the marks drawn last, over the layout
    view.insert_layer(view.end_layers(), mark_style(layout, MARK_BACK_LAYER, 0xffffff))
    view.insert_layer(view.end_layers(), mark_style(layout, MARK_LAYER, 0x000000))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 560, 0, 0, 0, pya.DBox(), False)
