"""Plot a GDS cell with the kit's layer colours"""

import argparse
import os
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--height", type=int, default=1400, help="image height in pixels")
    args = parser.parse_args()

    # Find the kit's layer properties
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot: the klayout module is missing, run this script with $PYTHON_EXE")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot: PDK_ROOT is not set")
    properties = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in (args.gds, properties):
        if not path.is_file():
            sys.exit(f"plot: {path} is missing")

    # Load the layout and show every level of the hierarchy
    print(f"plot: reading {args.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio in the image
    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.height() <= 0:
        sys.exit(f"plot: {args.gds} has an empty top cell")
    width = max(100, round(args.height * box.width() / box.height()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), width, args.height)
    print(f"plot: wrote {args.png} ({width} x {args.height} pixels, cell {box.width():.2f} x "
          f"{box.height():.2f} um)", flush=True)


if __name__ == "__main__":
    main()
