# ============================================================================
# plot_routed.py            routed logic drawn by KLayout in batch mode
# ============================================================================
# klayout -b -r doc/plots/plot_routed.py -rd gds=GDS -rd lyp=LYP -rd out=PNG

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(out, 900, 900, 0, 0, 0, pya.DBox(), True)
