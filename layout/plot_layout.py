"""Writes a PNG plot of a GDS layout in the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    parser.add_argument("--levels", type=int, default=0, help="cell levels drawn, 0 for all")
    parser.add_argument("--max-bytes", type=int, default=0, help="largest PNG allowed, 0 for no limit")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"plot_layout: {args.gds} does not exist")
    layer_props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layer_props.is_file():
        sys.exit(f"plot_layout: no layer properties at {layer_props}")

    # KLayout reports a garbled file only as a RuntimeError from the reader.
    try:
        layout = db.Layout()
        layout.read(str(args.gds))
    except RuntimeError as error:
        sys.exit(f"plot_layout: {args.gds} is not a readable GDS: {error}")
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        sys.exit(f"plot_layout: {args.gds} has no drawn top cell")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layer_props))
    if args.levels:
        view.max_hier_levels = args.levels
    else:
        view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height_px = max(120, round(args.width * box.height() / box.width()) + 40)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height_px)
    size = args.png.stat().st_size
    if args.max_bytes and size > args.max_bytes:
        sys.exit(f"plot_layout: {args.png} is {size} bytes, over {args.max_bytes}")
    print(f"wrote {args.png} ({box.width():.1f} x {box.height():.1f} um, {size} bytes)")


if __name__ == "__main__":
    main()
