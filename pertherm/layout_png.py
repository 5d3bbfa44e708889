# ------------------------------------------------------------------------------------------
# layout_png.py   drawn cell plot for the documents
# ------------------------------------------------------------------------------------------
"""Plot a drawn cell's GDS (as written by signoff extract) into a small PNG."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds: Path, png: Path, width: int, height: int) -> None:
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, nargs=2, default=(900, 700))
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"layout_png: no layout {args.gds}", file=sys.stderr)
        return 1
    plot(args.gds, args.png, *args.size)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f"layout_png: no image written to {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
