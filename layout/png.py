"""Render the drawn mixer to a small PNG for the docs: build/gds/hoplin.gds -> docs/layout.png.

Run with $PYTHON_EXE (KLayout's Python module): `make layout-png`. Layers are drawn with the
kit's own layer properties (sg13g2.lyp), all hierarchy levels shown, zoomed to the cell.
The PNG is generated; this script is its generator.
"""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/hoplin.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"png: {GDS} is missing (run make gds first)")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 700)
print(f"png: wrote {PNG}")
