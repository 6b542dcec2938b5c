# Picture of the drawn core
#
# Writes a small PNG of build/layout/vsps_core.gds with the kit's layer
# colours. Run by `make picture`:
#   klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
import os
import klayout.lay as lay

gds = globals().get("gds", "build/layout/vsps_core.gds")
png = globals().get("png", "doc/vsps_core.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("inst-label-font", "0")
view.set_config("cell-box-visible", "false")
view.save_image(png, 900, 700)
print(f"wrote {png}")
