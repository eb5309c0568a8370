"""Draw a small picture of the core layout for the documentation.

Generated file: doc/core_layout.png, from build/extracted/core.gds (make layout extracted)
with the kit's KLayout layer colours. Run with $PYTHON_EXE, which has the klayout module.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default="build/extracted/core.gds")
    parser.add_argument("png", nargs="?", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot_layout: error: {args.gds} is missing; run make layout extracted", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"plot_layout: error: no layer properties at {LAYERS}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png}, {args.width} x {height} pixels, core {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
