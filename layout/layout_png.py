# Picture of the drawn leaves side by side, in the kit's layer colours, its longer side `pixels` long.
# klayout -zz -r layout/layout_png.py -rd gds="build/layout/annbuf_ota.gds build/layout/annbuf_dac.gds" -rd png=doc/annbuf_layout.png

import os

import pya

files = (globals().get("gds") or "build/layout/annbuf_ota.gds").split()
png = globals().get("png") or "doc/annbuf_layout.png"
pixels = int(globals().get("pixels") or 1200)
gap = 10.0

# Every leaf's own cells carry its name as a prefix, so the files read into one layout without clashes.
# Kit standard cells appear once, whichever leaf brings them.
layout = pya.Layout()
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.SkipNewCell
tops = []
for path in files:
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path, options)
    new_tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(new_tops) != 1:
        raise RuntimeError(f"{path} brought {len(new_tops)} new top cells")
    tops.append(new_tops[0])

sheet = layout.create_cell("leaves")
x = 0.0
for cell in tops:
    box = cell.dbbox()
    sheet.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + gap

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "leaves"
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().cell("leaves").dbbox()
scale = pixels / max(box.width(), box.height())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, round(scale * box.width()), round(scale * box.height()))
print(f"wrote {png}: " + ", ".join(cell.name for cell in tops) + " from left to right")
