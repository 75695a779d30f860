# Picture of a GDS in the kit's layer colours, its longer side `pixels` long.
# klayout -zz -r layout/layout_png.py -rd gds=build/layout/annbuf_ota.gds -rd png=doc/annbuf_ota_layout.png

import os

import pya

gds = globals().get("gds") or "build/layout/annbuf_ota.gds"
png = globals().get("png") or "doc/annbuf_ota_layout.png"
pixels = int(globals().get("pixels") or 1000)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
scale = pixels / max(box.width(), box.height())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, round(scale * box.width()), round(scale * box.height()))
