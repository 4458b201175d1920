"""PYRAC core layout: writes build/gds/pyrac_core.gds (cell pyrac_core).

cells/pyrac_core.sp drawn: the clock buffer (layout/pyrac_clkbuf.py) in a column X_ARRAY wide at the
array's slice-1 (refn) end, and the array (layout/pyrac_array.py) with its origin at (X_ARRAY, 0); the
core is as high as the array. In the column: ck rises on Metal2 to the array's ck bus and joins it
on Metal3 at its left end; ckb rises on Metal2 to the core's top edge at X_CKB, toward the encoder's
clock pin; vin, vdd, the four vss buses (Metal3) and refn (Metal2) run on to the core's left edge,
and the buffer's supplies come from them (its tie strip under the first vss bus, a Metal2 strap up
from its N-well tie to the vdd bus). Two Metal4 lines 1.6 um wide rise from the top vss bus over the
end dummies to the top edge, where the encoder's vss straps land. The column carries the kit's
no-fill layers as the slices do, so the whole core is one no-fill region (design review MR2). Every
port is labelled on metal in this top cell. Also prints the core's own density of the filled
layers inside that region, for the datasheet.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pyrac_slice import L, ROOT, nofill_shapes, snap  # noqa: E402
import pyrac_clkbuf as cb  # noqa: E402

ARRAY_GDS = ROOT / "build/gds/pyrac_array.gds"
OUT_GDS = ROOT / "build/gds/pyrac_core.gds"
DENSITY_TXT = ROOT / "build/layout/pyrac_core_density.txt"   # the same figures, one 'name = number' a line

X_ARRAY = 16.0         # the clock column's width; the array's origin is at (X_ARRAY, 0)
W_SLICE = 40.0
N_SLICE = 15
# the array's edges (layout/pyrac_array.py prints them): Metal3 buses, y spans
BUS = {"vin": (40.23, 41.23), "vss0": (41.73, 42.73), "ck": (56.49, 57.29), "vss1": (57.79, 58.59),
       "vss1b": (60.49, 61.29), "vdd": (64.52, 65.52), "vss2": (70.67, 71.67)}
REF_Y = (1.52, 4.48)   # refn (left edge) and refp (right edge), Metal2
T_X = (25.19, 25.49)   # t_k on the array's top edge, Metal2, at k W_SLICE + T_X
Y_CLKBUF = BUS["vss0"][0]      # the buffer's substrate tie strip (its y 0..1) under the first vss bus
X_CKB = cb.X_CKB               # ckb's Metal2 line, centred at x 8.0
X_VSS_M4 = (36.0, 676.0)       # vss on Metal4 to the top edge, over the two end dummies
VSS_M4_W = 1.6
# the layers whose fill the no-fill layers keep out, and whose own density the datasheet gives
DENSITY = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
           "Metal4": (50, 0), "Metal5": (67, 0)}


def main():
    lib_a = gdstk.read_gds(str(ARRAY_GDS))
    array = {c.name: c for c in lib_a.cells}["pyrac_array"]
    lib_b = gdstk.read_gds(str(cb.OUT_GDS))
    clkbuf = {c.name: c for c in lib_b.cells}["pyrac_clkbuf"]
    (_, _), (ax1, height) = array.bounding_box()
    width = X_ARRAY + ax1
    assert abs(width - 696.0) < 1e-6 and abs(height - 102.84) < 1e-6, (width, height)

    top = gdstk.Cell("pyrac_core")

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=L[layer][0],
                                datatype=L[layer][1]))

    def cut(layer, x, y, size):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(x, y, lo, hi):
        """Via stack from metal lo to metal hi at (x, y), 0.4 um pads between (Metal1's on a strip)."""
        names = ["m1", "m2", "m3", "m4"]
        i0, i1 = names.index(lo), names.index(hi)
        for i in range(i0, i1):
            cut(f"via{i + 1}", x, y, 0.19)
        for i in range(i0, i1 + 1):
            cut(names[i], x, y, 0.40)

    def label(text, layer, x, y):
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=L[layer][0], texttype=25))

    top.add(gdstk.Reference(clkbuf, (0, Y_CLKBUF)))
    top.add(gdstk.Reference(array, (X_ARRAY, 0)))
    yc = lambda lo_hi: (lo_hi[0] + lo_hi[1]) / 2  # noqa: E731
    y_g = Y_CLKBUF + cb.Y_G

    # the buses on through the column to the left edge; refn likewise
    for name, (y0, y1) in BUS.items():
        if name != "ck":
            box("m3", 0, y0, X_ARRAY, y1)
    box("m2", 0, REF_Y[0], X_ARRAY, REF_Y[1])
    # the buffer's vss: via stacks from its tie strip (under the first vss bus) up to the bus
    for x in (3.5, 7.0, 11.0):
        via(x, yc(BUS["vss0"]), "m1", "m3")
    # the buffer's vdd: a Metal2 strap from its N-well tie up to the vdd bus
    y_ntap = Y_CLKBUF + cb.Y_NTAP + 0.5
    via(cb.X_VDD, y_ntap, "m1", "m2")
    box("m2", cb.X_VDD - 0.15, y_ntap, cb.X_VDD + 0.15, yc(BUS["vdd"]))
    via(cb.X_VDD, yc(BUS["vdd"]), "m2", "m3")
    # ck: Metal2 up from the buffer's pad to the ck bus's height, then Metal3 onto the bus's left end
    box("m2", cb.X_CK - 0.15, y_g, cb.X_CK + 0.15, yc(BUS["ck"]))
    via(cb.X_CK, yc(BUS["ck"]), "m2", "m3")
    box("m3", cb.X_CK - 0.4, BUS["ck"][0], X_ARRAY, BUS["ck"][1])
    # ckb: Metal2 up from the buffer's pad to the top edge
    box("m2", X_CKB - 0.15, y_g, X_CKB + 0.15, height)
    # vss on Metal4 from the top vss bus to the top edge, over each end dummy
    for x in X_VSS_M4:
        box("m4", x - VSS_M4_W / 2, BUS["vss2"][0], x + VSS_M4_W / 2, height)
        for dx in (-0.5, 0.0, 0.5):
            for yv in (yc(BUS["vss2"]) - 0.22, yc(BUS["vss2"]) + 0.22):
                cut("via3", x + dx, yv, 0.19)
    # the column's no-fill layers, drawn as each slice draws its own
    column = gdstk.Cell("column")
    column.add(gdstk.Reference(clkbuf, (0, Y_CLKBUF)))
    column.flatten()
    for poly in nofill_shapes(column, 0, X_ARRAY, height):
        top.add(poly)

    # ports, on metal in this top cell
    ports = []

    def port(name, layer, x, y, where):
        label(name, layer, x, y)
        ports.append((name, layer, where))

    for name, key in (("vin", "vin"), ("vss", "vss0"), ("vdd", "vdd")):
        port(name, "m3", 0.3, yc(BUS[key]), f"left edge x 0, Metal3, y {BUS[key][0]:.2f} .. {BUS[key][1]:.2f}")
    port("refn", "m2", 0.3, yc(REF_Y), f"left edge x 0, Metal2, y {REF_Y[0]:.2f} .. {REF_Y[1]:.2f}")
    port("clk", "m2", 0.3, y_g, f"left edge x 0, Metal2, y {y_g - 0.15:.2f} .. {y_g + 0.15:.2f}")
    port("refp", "m2", width - 0.3, yc(REF_Y),
         f"right edge x {width:g}, Metal2, y {REF_Y[0]:.2f} .. {REF_Y[1]:.2f}")
    port("ckb", "m2", X_CKB, height - 0.3,
         f"top edge y {height:g}, Metal2, x {X_CKB - 0.15:.2f} .. {X_CKB + 0.15:.2f} (from y {y_g - 0.2:.2f})")
    for x in X_VSS_M4:
        port("vss", "m4", x, height - 0.3, f"top edge, Metal4, x {x - VSS_M4_W / 2:.2f} .. {x + VSS_M4_W / 2:.2f} "
             f"(from y {BUS['vss2'][0]:.2f})")
    for k in range(1, N_SLICE + 1):
        x0 = X_ARRAY + k * W_SLICE + T_X[0]
        port(f"t{k}", "m2", x0 + 0.15, height - 0.3, f"top edge, Metal2, x {x0:.2f} .. {x0 + 0.3:.2f}")

    lib = gdstk.Library("pyrac_core", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT_GDS))
    print(f"pyrac_core: {width:g} x {height:g} um (clock column {X_ARRAY:g} um, array at ({X_ARRAY:g}, 0)) "
          f"-> {OUT_GDS.relative_to(ROOT)}")
    for name, layer, where in ports:
        print(f"  {name:5s} {where}")
    line, percent = density_line(top, width, height)
    print(line)
    DENSITY_TXT.parent.mkdir(parents=True, exist_ok=True)
    DENSITY_TXT.write_text("".join(f"density_{name.lower()}_pct = {v:.2f}\n" for name, v in percent.items()))


def density_line(top, width, height):
    """The core's own density of each filled layer inside its no-fill region (the whole core): the
    printed line, and {layer: percent}."""
    flat = top.copy("pyrac_core_flat", deep_copy=True)
    flat.flatten()
    region = gdstk.rectangle((0, 0), (width, height))
    area = width * height
    percent = {}
    for name, (layer, dtype) in DENSITY.items():
        polys = [p for p in flat.polygons if (p.layer, p.datatype) == (layer, dtype)]
        merged = gdstk.boolean(polys, [region], "and", layer=layer, datatype=dtype)
        percent[name] = 100 * sum(p.area() for p in merged) / area
    return (f"core density inside its no-fill region ({width:g} x {height:g} um, the whole core): "
            + ", ".join(f"{name} {v:.1f} %" for name, v in percent.items())), percent


if __name__ == "__main__":
    sys.exit(main())
