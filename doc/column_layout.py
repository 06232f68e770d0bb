"""Generates doc/column_layout.png from the built column GDS (KLayout's Python)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=ROOT / "build/layout/santrip_column.gds", type=Path)
    parser.add_argument("--output", default=ROOT / "doc/column_layout.png", type=Path)
    parser.add_argument("--height", default=1200, type=int, help="image height in pixels")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"column_layout: {arguments.gds} is missing, run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"column_layout: {LAYER_PROPERTIES} is missing")

    # Load the column with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Size the image to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    width = max(1, round(arguments.height * box.width() / box.height()))
    print(f"column_layout: {box.width():.1f} um by {box.height():.1f} um, {width} by {arguments.height} pixels")

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(arguments.output), width, arguments.height, 0, 0, 0, db.DBox(), False)
    print(f"column_layout: wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
