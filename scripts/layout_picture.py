# Picture of both ends of the drawn tdc_line, left end above the right end.
# klayout -zz -r scripts/layout_picture.py -rd gds=GDS -rd out=PNG [-rd span=UM]
import pya

LAYERS = [
    ("NWell", 31, 0, 0x88c0ff, 3),
    ("Activ", 1, 0, 0x00cc66, 0),
    ("GatPoly", 5, 0, 0xff3333, 0),
    ("Cont", 6, 0, 0x000000, 0),
    ("Metal1", 8, 0, 0x3355ff, 5),
    ("Via1", 19, 0, 0x000000, 0),
    ("Metal2", 10, 0, 0xcc8800, 5),
    ("Via2", 29, 0, 0x000000, 0),
    ("Metal3", 30, 0, 0xaa00cc, 5),
    ("Via3", 49, 0, 0x000000, 0),
    ("Metal4", 50, 0, 0x008888, 5),
    ("Via4", 66, 0, 0x000000, 0),
    ("Metal5", 67, 0, 0x00aa00, 5),
]
PIXELS_PER_UM = 16

gds = globals().get("gds")
out = globals().get("out")
span = float(globals().get("span", "80"))
if not gds or not out:
    raise SystemExit("usage: -rd gds=GDS -rd out=PNG [-rd span=UM]")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
if box.width() < 2 * span:
    raise SystemExit(f"{gds}: {box.width():.1f} um wide, less than two spans of {span} um")

# the two ends, clipped and stacked
left = layout.clip(top.cell_index(), pya.DBox(box.left, box.bottom, box.left + span, box.top))
right = layout.clip(top.cell_index(), pya.DBox(box.right - span, box.bottom, box.right, box.top))
ends = layout.create_cell("tdc_line_ends")
gap = 0.25 * box.height()
ends.insert(pya.DCellInstArray(left, pya.DTrans(0, 0)))
shift = pya.DVector(-(box.right - span - box.left), -(box.height() + gap))
ends.insert(pya.DCellInstArray(right, pya.DTrans(shift)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.cellview(index).cell = ends
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for name, number, datatype, color, pattern in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

frame = ends.dbbox().enlarged(0.5, 0.5)
view.zoom_box(frame)
width = int(frame.width() * PIXELS_PER_UM)
height = int(frame.height() * PIXELS_PER_UM)
view.save_image(out, width, height)
print(f"{out}: {width} x {height} px, {span} um at each end of {gds}")
