"""Draws doc/tsense_core_layout.png from build/layout/tsense_core.gds (run with $PYTHON_EXE after make layout)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/tsense_core.gds"
PNG = "doc/tsense_core_layout.png"


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, 560)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
