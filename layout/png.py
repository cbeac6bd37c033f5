# Writes a PNG picture of a layout: generates doc/ovelta_ota_layout.png and
# doc/ovelta_fir_layout.png from build/layout/*.gds (make layout-png).
#   klayout -zz -rd gds=build/layout/ovelta_ota.gds -rd png=doc/ovelta_ota_layout.png -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
