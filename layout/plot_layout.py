#!/usr/bin/env python3
# layout picture of a GDS

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: needs the klayout module (run it with $PYTHON_EXE)")

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="pixels a side")
    args = parser.parse_args()

    # view the whole cell in the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.zoom_fit()
    box = view.box()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))

    view.save_image(args.png, args.size, args.size)
    print(f"plot_layout: wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
