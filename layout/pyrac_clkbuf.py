"""PYRAC clock buffer layout: writes build/gds/pyrac_clkbuf.gds (cell pyrac_clkbuf).

Draws cells/pyrac_clkbuf.sp: I1 (clk -> ckb) on the left, I2 (ckb -> ck) on the right, each an
NMOS under its PMOS with the gates joined by poly in the gap between them. Bottom to top: the
substrate tie strip (vss, Metal1), the NMOS row, the gate contacts and the ckb link (Metal1) in the
gap, the PMOS row in one N-well, the N-well tie strip (vdd, Metal1). clk enters on Metal2 from the
left edge; ckb and ck leave on Metal2 pads at X_CKB and X_CK. The kit's PCells (SG13_dev) are read
into build/layout by layout/kit_cells.py through KLayout; this script places and wires them with
plain shapes. The core (layout/pyrac_core.py) places this cell in its left column, its tie strip
under the array's first vss bus, and joins vdd, vss, ck and ckb there.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pyrac_slice import L, ROOT, kit_cells, snap  # noqa: E402

# ---- device sizes (cells/pyrac_clkbuf.sp): W, L in um, sg13_lv, one finger each ------------------
N1_W, N1_L = 0.5, 0.13         # XM1n
P1_W, P1_L = 1.0, 0.13         # XM1p
N2_W, N2_L = 1.0, 0.13         # XM2n
P2_W, P2_L = 4.0, 0.3          # XM2p

LIB_GDS = ROOT / "build/layout/pyrac_clkbuf_devices.gds"
OUT_GDS = ROOT / "build/gds/pyrac_clkbuf.gds"


def um(v):
    return f"{v:g}u"


DEVICES = {
    "n1": ("nmos", {"w": um(N1_W), "l": um(N1_L), "ng": "1"}),
    "p1": ("pmos", {"w": um(P1_W), "l": um(P1_L), "ng": "1"}),
    "n2": ("nmos", {"w": um(N2_W), "l": um(N2_L), "ng": "1"}),
    "p2": ("pmos", {"w": um(P2_W), "l": um(P2_L), "ng": "1"}),
    # tie strips, 1 um across (ntap1 1 um wide: NBL.a); w runs along x
    "ptap": ("ptap1", {"w": "10.5u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "9u", "l": "1u"}),
}

# ---- floorplan (um, the cell's own origin) --------------------------------------------------------
WIDTH = 16.0           # the core's clock column
X_I1, X_I2 = 5.0, 10.0 # NMOS Activ left edges of I1 and I2
Y_N = 2.0              # NMOS Activ bottom, 1 um above the substrate tie strip (y 0..1)
Y_P = 4.4              # PMOS Activ bottom: the N-well 0.31 um below it is 1.09 um above the NMOS (NW.d)
Y_G = 3.7              # gate contacts and the ckb link, midway in the gap
X_PTAP, X_NTAP = 2.5, 2.5
Y_NTAP = Y_P + P2_W + 0.8   # N-well tie strip bottom, 0.5 um above the PMOS pSD
X_CLK_VIA = 4.2        # clk: Metal2 from the left edge to here, Via1 down to I1's gate pad
X_CKB = 8.0            # ckb's Via1 and Metal2 pad on the link (the core's ckb line is centred here)
X_CK = 12.0            # ck's Via1 and Metal2 pad on I2's output tab
X_VDD = 3.0            # the core's vdd strap lands on the N-well tie strip here
LU_TIE_MAX = 20.0      # LU.b: every N+ region within 20 um of a substrate tie


def read_kit_devices():
    """Each PCell into build/layout/pyrac_clkbuf_devices.gds (pyrac_slice.kit_cells)."""
    out = {}
    for cell in kit_cells({name: [pcell, params] for name, (pcell, params) in DEVICES.items()}, LIB_GDS).cells:
        cell.remove(*cell.labels)          # the kit's text is no port here
        out[cell.name] = cell
        cell.name = "pyrac_clkbuf_" + cell.name
    return out


top = gdstk.Cell("pyrac_clkbuf")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=L[layer][0], texttype=25))


class Dev:
    """A kit MOS cell placed unrotated with its Activ's lower left at (x, y): strips (Metal1 x
    spans, source first) and the gate's centre in x."""

    def __init__(self, cell, x, y):
        self.y0 = y
        act = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["activ"]]
        self.top = y + max(b[1][1] for b in act)
        m1 = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in
                     (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["m1"])})
        self.strips = [(x + a, x + b) for a, b in m1]
        g = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["poly"]]
        self.gate = x + (g[0][0][0] + g[0][1][0]) / 2
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def strip_to(self, k, y):
        """Diffusion strip k (0 = source, left) extended in Metal1 to y."""
        a, b = self.strips[k]
        box("m1", a, min(y, self.y0 + 0.1), b, max(y, self.top - 0.1))


def gate_centre(cell):
    g = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["poly"]]
    return (g[0][0][0] + g[0][1][0]) / 2


def inverter(dev, nname, pname, x):
    """NMOS at x under its PMOS (gates aligned), gates joined through the gap and contacted left of
    the gate at Y_G; sources to the tie strips, drains joined across the gap. Returns (n, p)."""
    n = Dev(dev[nname], x, Y_N)
    p = Dev(dev[pname], n.gate - gate_centre(dev[pname]), Y_P)
    n.strip_to(0, 0.5)                                  # source down to the substrate tie strip
    p.strip_to(0, Y_NTAP + 0.5)                         # source up to the N-well tie strip
    # drains: one Metal1 box across the gap from the NMOS strip to the PMOS strip
    box("m1", min(n.strips[1][0], p.strips[1][0]), n.top - 0.1, max(n.strips[1][1], p.strips[1][1]), p.y0 + 0.1)
    # gate: poly (the short gate's length) through the gap, a pad left of it with one contact
    g = n.gate
    box("poly", g - N1_L / 2, n.top, g + N1_L / 2, p.y0)
    box("poly", g - 0.48, Y_G - 0.18, g + N1_L / 2, Y_G + 0.18)
    cut("cont", g - 0.30, Y_G, 0.16)
    box("m1", g - 0.46, Y_G - 0.16, g - 0.14, Y_G + 0.16)
    return n, p


def via1(x, y):
    cut("via1", x, y, 0.19)
    cut("m2", x, y, 0.40)


def main():
    dev = read_kit_devices()
    top.add(gdstk.Reference(dev["ptap"], (X_PTAP, 0)))
    top.add(gdstk.Reference(dev["ntap"], (X_NTAP, snap(Y_NTAP))))
    n1, p1 = inverter(dev, "n1", "p1", X_I1)
    n2, p2 = inverter(dev, "n2", "p2", X_I2)

    # clk: Metal2 from the left edge, Via1 onto a Metal1 link to I1's gate pad
    box("m1", X_CLK_VIA - 0.2, Y_G - 0.16, n1.gate - 0.14, Y_G + 0.16)
    via1(X_CLK_VIA, Y_G)
    box("m2", 0, Y_G - 0.15, X_CLK_VIA + 0.2, Y_G + 0.15)
    label("clk", "m2", 0.3, Y_G)
    # ckb: I1's drains to I2's gate pad on one Metal1 link, with its Metal2 pad at X_CKB
    box("m1", n1.strips[1][0], Y_G - 0.16, n2.gate - 0.14, Y_G + 0.16)
    assert n1.strips[1][1] + 0.3 < X_CKB < n2.gate - 0.46 - 0.3
    via1(X_CKB, Y_G)
    label("ckb", "m2", X_CKB, Y_G)
    # ck: I2's drains out to the right on a Metal1 tab, its Metal2 pad at X_CK
    box("m1", min(n2.strips[1][0], p2.strips[1][0]), Y_G - 0.16, X_CK + 0.2, Y_G + 0.16)
    via1(X_CK, Y_G)
    label("ck", "m2", X_CK, Y_G)
    # supplies on the tie strips' Metal1
    label("vss", "m1", 7.0, 0.5)
    label("vdd", "m1", 7.0, Y_NTAP + 0.5)
    # one N-well over both PMOS and the N-well tie; 0.31 um clear of the NMOS Activ (NW.d)
    nw = (X_NTAP - 0.5, Y_P - 0.31, X_NTAP + 9.0 + 0.5, Y_NTAP + 1.0 + 0.24)
    box("nwell", *nw)
    assert nw[1] - max(n1.top, n2.top) >= 0.31 + 0.1
    # latch-up: every N+ region within LU_TIE_MAX of the substrate tie strip (y 0..1)
    assert max(n1.top, n2.top) - 1.0 < LU_TIE_MAX
    assert max(p.strips[1][1] for p in (p1, p2)) < WIDTH

    lib = gdstk.Library("pyrac_clkbuf", unit=1e-6, precision=1e-9)
    top.flatten()
    lib.add(top)
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT_GDS))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pyrac_clkbuf: {x1 - x0:.2f} x {y1 - y0:.2f} um (column {WIDTH:g} um) -> {OUT_GDS.relative_to(ROOT)}")
    print(f"  clk left edge Metal2 y {Y_G:.2f}; ckb, ck Metal2 pads at x {X_CKB:g}, {X_CK:g}, y {Y_G:.2f}; "
          f"vss tie strip y 0 .. 1, vdd tie strip y {Y_NTAP:.2f} .. {Y_NTAP + 1:.2f}")


if __name__ == "__main__":
    sys.exit(main())
