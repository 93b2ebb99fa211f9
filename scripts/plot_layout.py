"""Generates doc/ladder_layout.png from the built ladder layout (make plot-layout).

Usage: plot_layout.py LAYOUT.gds OUT.png, run with the KLayout Python module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

WIDTH_PX = 900
# kit layers shown, as GDS layer/datatype: wells, diffusion, poly, li, metals 1 to 4, MIM, labels off
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (93, 44), (94, 20), (95, 20)}


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file() or gds.stat().st_size == 0:
        fail(f"no layout at {gds}; run make layout first")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        fail("the klayout module is missing; run this with $PYTHON_EXE")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        fail(f"{gds} has no single, non-empty top cell")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = tops[0].dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 0, 0, box, False)
    if not png.is_file() or png.stat().st_size == 0:
        fail(f"KLayout wrote no image to {png}")
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
