# Layout plots of the drawn detectors
#
# Renders each detector's GDS, as layout/detectors.py draws it, to a small PNG
# with the kit's layer colours. `make plots` runs it and writes
# doc/img/CELL_layout.png; the committed PNGs are its output.

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
ROOT = Path(__file__).resolve().parent.parent

# Drawn layers only: no pins, texts or markers
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (125, 0), (126, 0), (31, 0), (36, 0)}


def plot(gds, png, width):
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}: run make layout first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"{gds.stem}: {box.width():.1f} um x {box.height():.1f} um, wrote {png} ({width} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description="Render the drawn detectors to PNG.")
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("cells", nargs="*", default=["peak_detector", "trough_detector"])
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        plot(Path(arguments.layout) / f"{cell}.gds", out / f"{cell}_layout.png", arguments.width)


if __name__ == "__main__":
    main()
