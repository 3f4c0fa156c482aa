# plot.py: a PNG of a drawn cell from its GDS (KLayout's Python module).
#   $PYTHON_EXE layout/plot.py build/layout/core.gds layout/core.png [size_px: the longer side] [x0 y0 x1 y1 um]
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
# the layers that show the structure: wells, diffusion, poly, resistor implant, metals, MIM
shown = {(64, 20): "#80c080", (65, 20): "#40a040", (66, 20): "#d04040", (69, 20): "#4060ff",
         (70, 20): "#c040c0", (71, 20): "#20c0c0", (72, 20): "#c0a020", (89, 44): "#ff8000",
         (67, 20): "#808080", (68, 20): "#6080ff"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in shown:
        lp.fill_color = lp.frame_color = int(shown[key][1:], 16)
        lp.dither_pattern = 5
        lp.visible = True
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
if len(sys.argv) > 7:
    import klayout.db as db
    x0, y0, x1, y1 = map(float, sys.argv[4:8])
    view.zoom_box(db.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
cell = view.active_cellview().cell
bb = cell.dbbox()
# width_px is the longer side
size = width
if bb.height() > bb.width():
    width = max(100, int(size * bb.width() / bb.height()))
height = max(100, int(width * bb.height() / max(bb.width(), 1e-3)))
view.save_image(png, width, height)
print(f"{png}: {bb.width():.1f} x {bb.height():.1f} um")
