# Render a block's GDS to a PNG for its report: the top cell, every level, the kit's layer
# colours (sky130A.lyp), a white background.
#   klayout -b -r flow/layout_png.py -rd gds=FILE -rd top=CELL -rd out=FILE.png [-rd width=1200]
import os
import klayout.db as db
import klayout.lay as lay

gds, top, out = gds, top, out  # noqa: F821 (set by -rd)
w = int(globals().get("width", "1200"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "false")
i = v.load_layout(gds, True)
v.load_layer_props(lyp)
cv = v.cellview(i)
cv.cell = cv.layout().cell(top)
v.max_hier()
v.zoom_fit()
bb = cv.cell.dbbox()
h = max(200, int(w * bb.height() / max(bb.width(), 1e-9)))
v.save_image(out, w, h)
print(f"wrote {out} ({w}x{h})")
