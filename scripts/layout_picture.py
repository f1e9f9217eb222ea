# Picture of a region of the drawn tdc_line, for the documentation.
# klayout -zz -r scripts/layout_picture.py -rd gds=GDS -rd out=PNG -rd region=x1,y1,x2,y2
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
]

gds = globals().get("gds")
out = globals().get("out")
region = globals().get("region")
if not gds or not out or not region:
    raise SystemExit("usage: -rd gds=GDS -rd out=PNG -rd region=x1,y1,x2,y2")
x1, y1, x2, y2 = (float(value) for value in region.split(","))

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

for name, layer, datatype, color, pattern in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

# width set by the region's aspect, 20 pixels per um
width = int((x2 - x1) * 20)
height = int((y2 - y1) * 20)
view.zoom_box(pya.DBox(x1, y1, x2, y2))
view.save_image(out, width, height)
print(f"{out}: {width} x {height} px of ({x1}, {y1}) to ({x2}, {y2}) um in {gds}")
