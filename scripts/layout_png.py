"""Small PNG plots of the drawn slice, array and macro, in the kit's layer colours, for the datasheet.

Run with the KLayout Python ($PYTHON_EXE) from the project's root, after `make macro`:
    $PYTHON_EXE scripts/layout_png.py
writes doc/layout_slice.png, doc/layout_array.png and doc/layout_macro.png from build/gds (every level of the hierarchy,
whole cell in view, white background, no grid or labels).
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# cell, GDS, PNG, width and height in pixels (about the cell's aspect: slice 40 x 103 um, array 680 x 103 um,
# macro 696 x 116 um)
PLOTS = [("pyrac_slice", "build/gds/pyrac_slice.gds", "doc/layout_slice.png", 400, 1000),
         ("pyrac_array", "build/gds/pyrac_array.gds", "doc/layout_array.png", 2000, 320),
         ("pyrac", "build/gds/pyrac.gds", "doc/layout_macro.png", 2000, 360)]
MAX_BYTES = 150_000


def plot(cell, gds, png, width, height):
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(ROOT / gds), True)
    view.load_layer_props(str(LYP))
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    out = ROOT / png
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    size = out.stat().st_size
    print(f"{cell}: {out.relative_to(ROOT)}, {width} x {height} px, {size / 1000:.0f} kB")
    return size <= MAX_BYTES


def main():
    ok = [plot(*p) for p in PLOTS]
    if not all(ok):
        sys.exit(f"layout_png: a plot is over {MAX_BYTES // 1000} kB")


if __name__ == "__main__":
    main()
