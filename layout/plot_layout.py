"""Error amplifier layout picture"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 500
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CAPTION = (63, 0)
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), CAPTION}

view = lay.LayoutView()
for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
                   "apply-text-trans": "true", "text-color": "#000000"}.items():
    view.set_config(key, value)
view.load_layout(gds)
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()

# caption naming this script
caption = db.DText(f"error_amp, {box.width():.0f} x {box.height():.0f} um; drawn by layout/plot_layout.py",
                   db.DTrans(box.left, box.bottom - 3.0))
caption.size = 2.0
top.shapes(layout.layer(*CAPTION)).insert(caption)

# Hide implants, markers and labels, which cover the devices at this size.
view.load_layer_props(lyp)
view.add_missing_layers()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    layers.next()
view.max_hier()

frame = box.enlarged(1.0, 1.0)
frame.bottom -= 4.0
view.zoom_box(frame)
height = int(width * frame.height() / frame.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
