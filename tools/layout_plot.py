# ============================================================================
# layout_plot.py    PNG of a drawn cell from its GDS
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def draw(gds, png, size, layers=None):
    if not gds.exists():
        raise SystemExit(f"no layout: {gds}")
    if not LAYER_PROPERTIES.exists():
        raise SystemExit(f"the kit's layer properties are missing: {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    if layers:
        shown = set(layers)
        for layer in view.each_layer():
            layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in shown
        view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG of each cell's GDS.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--size", type=int, default=900, help="longer side in pixels")
    parser.add_argument("--layers", help="only these GDS layers, as 68/20,69/20")
    args = parser.parse_args(argv)
    layers = args.layers.split(",") if args.layers else None
    for cell in args.cells:
        box = draw(Path(args.gds) / f"{cell}.gds", Path(args.out) / f"layout_{cell}.png", args.size, layers)
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
