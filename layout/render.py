"""Renders the drawn core (build/layout/core.gds) to doc/core_layout.png; doc/layout.md.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/core.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/core_layout.png"
    if not gds.is_file():
        sys.exit(f"render: no {gds}: run `make layout` first")
    colours = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not colours.is_file():
        sys.exit(f"render: no layer colours at {colours}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 700)
    print(f"render: wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
