# Layout picture of the core

import sys

import klayout.lay as lay

# Draw every layer of the GDS, all levels of hierarchy, fitted to the picture
gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 900)
print(f"layout_plot: {gds} drawn into {png}")
