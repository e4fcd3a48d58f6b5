import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
from PIL import Image

WIDTH_PX = 1400
LEFT_END_COLUMNS = 5
HIDDEN = {(189, 4), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (8, 2), (10, 2), (30, 2), (67, 2)}


def render(view, box, height_px, path):
    view.zoom_box(box)
    view.save_image(path, WIDTH_PX, height_px)


gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

layout = view.cellview(0).layout()
bbox = layout.top_cell().dbbox()
pitch = layout.cell("dp_array_column").dbbox().width()
with tempfile.TemporaryDirectory() as folder:
    whole = os.path.join(folder, "whole.png")
    render(view, bbox, round(WIDTH_PX * bbox.height() / bbox.width()), whole)
    end = os.path.join(folder, "end.png")
    box = db.DBox(bbox.left, bbox.bottom, bbox.left + LEFT_END_COLUMNS * pitch, bbox.top)
    render(view, box, round(WIDTH_PX * box.height() / box.width()), end)
    rows = [Image.open(whole).convert("RGB"), Image.open(end).convert("RGB")]
    sheet = Image.new("RGB", (WIDTH_PX, sum(row.height for row in rows) + 10), "white")
    sheet.paste(rows[0], (0, 0))
    sheet.paste(rows[1], (0, rows[0].height + 10))
    sheet.quantize(colors=64).save(png, optimize=True)
