"""PYRAC array layout: writes build/gds/pyrac_array.gds (cell pyrac_array).

Fifteen slices (layout/pyrac_slice.py) tiled by abutment at the slice's pitch, slice 1 at the left
(the refn end), between two end dummies (design review L2), so that the end slices see the same
neighbours as the middle ones (PYRAC architecture, Layout). The slices chain the ladder by
abutment: tap of slice k meets tap_lo of slice k+1 on Metal2 at their shared edge; the buses vin,
vss, ck and vdd run through every slice and both dummies on Metal3. Rtop, one discrete rhigh of
the schematic's W and L (L1), lies in the right dummy where each slice has its segment, so the
sixteen segments sit alike; metal joins it from slice 15's tap to the REFP strap on the right edge,
and the REFN strap runs through the left dummy from slice 1's tap_lo to the left edge. The slice
and the dummy stay subcells; every port of the schematic is labelled on metal in the top cell.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pyrac_slice import (D_IN, DUMMY_GDS, L, LIB_GDS, OUT_GDS as SLICE_GDS, ROOT, RSEG_L, RSEG_W, W,  # noqa: E402
                         XC, snap)

N_SLICE = 15
OUT_GDS = ROOT / "build/gds/pyrac_array.gds"


def one_cell(path, name):
    cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
    return cells[name]


def main():
    slice_ = one_cell(SLICE_GDS, "pyrac_slice")
    dummy = one_cell(DUMMY_GDS, "pyrac_slice_dummy")
    rtop = one_cell(LIB_GDS, "rseg").copy("pyrac_array_rtop")
    rtop.remove(*rtop.labels)                   # the kit's text is no port here
    ports = {}                                  # the slice's port labels: name -> [(x, y, layer), ...]
    for lab in slice_.labels:
        ports.setdefault(lab.text, []).append((lab.origin[0], lab.origin[1], lab.layer))

    top = gdstk.Cell("pyrac_array")

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=L[layer][0],
                                datatype=L[layer][1]))

    def label(text, x, y, layer):
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=25))

    # dummy, slices 1..15, dummy: slice k's left edge at k W
    top.add(gdstk.Reference(dummy, (0, 0)))
    for k in range(1, N_SLICE + 1):
        top.add(gdstk.Reference(slice_, (k * W, 0)))
    x_rd = (N_SLICE + 1) * W                   # the right dummy's left edge
    top.add(gdstk.Reference(dummy, (x_rd, 0)))
    width = x_rd + W

    # Rtop in the right dummy, placed and contacted as the slice places its segment (run along x,
    # the tail contact on the left, the head on the right): one discrete rhigh, joined by metal (L1)
    r_top = 1.5 + RSEG_W
    r_x0 = x_rd + XC + D_IN - (RSEG_L + 0.28)
    top.add(gdstk.Reference(rtop, (snap(r_x0), snap(r_top)), rotation=-3.141592653589793 / 2))
    tail_c = (r_x0 - 0.41, r_x0 - 0.15)
    head_c = (r_x0 + RSEG_L + 0.15, r_x0 + RSEG_L + 0.41)
    y_r0, y_r1 = r_top - RSEG_W + 0.02, r_top - 0.02
    for yy in [y_r0 + 0.2 + 0.45 * i for i in range(int((y_r1 - y_r0 - 0.3) / 0.45) + 1)]:
        for c in (tail_c, head_c):
            x = sum(c) / 2
            box("via1", x - 0.095, yy - 0.095, x + 0.095, yy + 0.095)
    box("m2", x_rd, y_r0, tail_c[1] + 0.05, y_r1)           # tap15: from slice 15's tap at the shared edge
    box("m2", head_c[0] - 0.05, y_r0, width, y_r1)          # REFP strap, to the right edge
    # REFN strap: through the left dummy from slice 1's tap_lo (the same Metal2 span) to the left edge
    (_, y_lo, m2), = ports["tap_lo"]
    assert abs(y_lo - (y_r0 + y_r1) / 2) < 0.01, "tap_lo is not where the slice draws its segment"
    box("m2", 0, y_r0, W, y_r1)
    # the straps are the dummies' only Metal2 below the buses, so no wide-metal neighbour (Mx.e);
    # Rtop is no N+ Activ, so it needs no substrate tie of its own (LU.b; the dummies carry theirs)

    # ports, labelled on metal in the top cell: the buses at the left edge (at the slice's own label
    # places, which the dummy's buses share), refn and refp at the ends, t1..t15 on the top edge
    for name in ("vin", "ck", "vdd", "vss"):
        x, y, layer = min(ports[name], key=lambda p: p[1])
        label(name, x, y, layer)
    label("refn", 0.3, y_lo, m2)
    label("refp", width - 0.3, y_lo, m2)
    (x_t, y_t, m2_t), = ports["t"]
    for k in range(1, N_SLICE + 1):
        label(f"t{k}", k * W + x_t, y_t, m2_t)

    lib = gdstk.Library("pyrac_array", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT_GDS))
    y1 = top.bounding_box()[1][1]
    print(f"pyrac_array: {width:g} x {y1:g} um (slice pitch {W:g} um, {N_SLICE} slices, two dummies) "
          f"-> {OUT_GDS.relative_to(ROOT)}")
    for name, where in (("refn", f"left edge, Metal2, y {y_r0:.3f} .. {y_r1:.3f}"),
                        ("refp", f"right edge, Metal2, y {y_r0:.3f} .. {y_r1:.3f}"),
                        ("t1..t15", f"top edge, Metal2, x = k {W:g} + {x_t - 0.15:.3f} .. {x_t + 0.15:.3f}")):
        print(f"  {name:8s} {where}")


if __name__ == "__main__":
    sys.exit(main())
