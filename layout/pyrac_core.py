"""PYRAC core layout: writes build/gds/pyrac_core.gds (cell pyrac_core).

cells/pyrac_core.sp drawn: the clock buffer (layout/pyrac_clkbuf.py) in a column X_ARRAY wide at the
array's slice-1 (refn) end, and the array (layout/pyrac_array.py) with its origin at (X_ARRAY, 0); the
core is as high as the array and shares the macro's origin. In the column: ck rises on Metal2 to the
array's ck bus and joins it on Metal3 at its left end; ckb rises on Metal2 to the core's top edge at
X_CKB, toward the encoder's clock pin; vin, vdd, the four vss buses (Metal3) and refn (Metal2) run on
to the core's left edge, and the buffer's supplies come from them (its tie strip under the first vss
bus, a Metal2 strap up from its N-well tie to the vdd bus). Two Metal4 lines 1.6 um wide rise from the
top vss bus over the end dummies to the top edge, where the encoder's vss straps land.

The macro's side pins and supply straps come from its pin list (cells/pyrac.pins). vin, refn, clk and
refp reach their pins on Metal3 at the left and right edges; vdd and vss rise to TopMetal1 straps as
high as the core over the clock column and the left dummy, which hold no other TopMetal1, each
joined down to its Metal3 buses (and the vss lines on Metal4) by via stacks. The column carries the
kit's no-fill layers as the slices do, so the whole core is one no-fill region (design review MR2).
Every port is labelled on metal in this top cell. Also prints the core's own density of the filled
layers inside that region, for the datasheet.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pyrac_slice import L, ROOT, nofill_shapes, snap  # noqa: E402
import pyrac_clkbuf as cb  # noqa: E402

sys.path.insert(0, str(ROOT))
from pyrac import pins as pinlist  # noqa: E402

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
PIN_WIDTH = {"analog": 1.0, "signal": 0.2}   # a pin across its edge
PIN_LENGTH = 1.0               # every signal pin of the macro, from its edge (layout/pyrac.py)
PIN_STUB = 2.0                 # a side pin's Metal3 from the edge, and its Via2 onto Metal2
PIN_CUT = PIN_LENGTH + 0.3     # no cut, and no other Metal3, nearer the edge than this
STRAP_WIDTH = 8.0              # the supplies' TopMetal1 straps
CORE_NET = {"VDDA": "vdd", "VSS": "vss"}     # the macro's supplies strapped over the core
STRAP_BUSES = {"vdd": ("vdd",), "vss": ("vss0", "vss1", "vss1b")}   # the buses under each strap's stacks
# via stacks: (cut, its side, pitch, enclosure by the metal below, by the metal above)
CUTS = {"via2": (0.19, 0.41, 0.05, 0.05), "via3": (0.19, 0.41, 0.05, 0.05),
        "via4": (0.19, 0.41, 0.05, 0.05), "topvia1": (0.42, 0.84, 0.10, 0.42)}
# the layers whose fill the no-fill layers keep out, and whose own density the datasheet gives
DENSITY = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
           "Metal4": (50, 0), "Metal5": (67, 0)}


def cut_grid(layer, x0, y0, x1, y1, inset=None):
    """[(layer, x0, y0, x1, y1)] of a grid of cuts over the box, each enclosed by inset (default:
    the metal below's)."""
    size, pitch, below, _ = CUTS[layer]
    inset = below if inset is None else inset
    for lo, hi in ((x0, x1), (y0, y1)):
        assert hi - lo >= size + 2 * inset - 1e-9, f"{layer}: no room for a cut over {lo:g} .. {hi:g}"
    nx = int((x1 - x0 - 2 * inset - size) / pitch + 1e-9) + 1
    ny = int((y1 - y0 - 2 * inset - size) / pitch + 1e-9) + 1
    xs = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    ys = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    return [(layer, xs + i * pitch - size / 2, ys + j * pitch - size / 2, xs + i * pitch + size / 2,
             ys + j * pitch + size / 2) for i in range(nx) for j in range(ny)]


def stack(x0, x1, y0, y1, lo):
    """[(layer, x0, y0, x1, y1)] of a via stack from the Metal3 or Metal4 box (x0..x1, y0..y1) up
    to a TopMetal1 strap over it: each metal between drawn as the box; TopVia1 kept as far inside
    the box's sides as TopMetal1's enclosure asks."""
    levels = ["m3", "m4", "m5"][["m3", "m4"].index(lo):]
    shapes = []
    for lower, upper in zip(levels, levels[1:]):
        shapes.append((upper, x0, y0, x1, y1))
        shapes += cut_grid(f"via{lower[1]}", x0 + 0.1, y0, x1 - 0.1, y1)
    _, _, below, above = CUTS["topvia1"]
    shapes += cut_grid("topvia1", x0 + above - below, y0, x1 - above + below, y1)
    return shapes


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
    # (vin's stops short of the edge, where its pin's own Metal3 takes over)
    for name, (y0, y1) in BUS.items():
        if name != "ck":
            box("m3", PIN_CUT if name == "vin" else 0, y0, X_ARRAY, y1)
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

    # side pins and supply straps, from the macro's pin list
    macro_pins = pinlist.read()
    side = [p for p in macro_pins if p.edge in ("left", "right")]
    straps = [p for p in macro_pins if p.edge == "strap" and p.name in CORE_NET]
    pin_ports = {}
    for pin in side:
        net = pin.name.lower()
        x_edge, inward = (0.0, 1) if pin.edge == "left" else (width, -1)
        half = PIN_WIDTH[pin.use] / 2
        y0, y1 = pin.offset - half, pin.offset + half
        x_in = x_edge + inward * PIN_STUB
        box("m3", min(x_edge, x_in), y0, max(x_edge, x_in), y1)
        if net == "vin":
            # the pin overlaps the vin bus's end: Metal3 throughout
            assert y0 < BUS["vin"][1] and BUS["vin"][0] < y1, "VIN's pin misses the vin bus"
        elif net in ("refn", "refp"):
            # Via2 down onto the reference strap (Metal2) under the pin
            assert REF_Y[0] <= y0 and y1 <= REF_Y[1], f"{pin.name}'s pin is not over its strap"
            x_cut = x_edge + inward * PIN_CUT
            for shape in cut_grid("via2", min(x_cut, x_in), y0, max(x_cut, x_in), y1):
                box(*shape)
        elif net == "clk":
            # Via2 at the stub's end, Metal2 down to the clock buffer's clk line
            assert pin.edge == "left"
            via(x_in, pin.offset, "m2", "m3")
            box("m2", x_in - 0.15, y_g - 0.15, x_in + 0.15, pin.offset + 0.2)
        else:
            sys.exit(f"pyrac_core: no side pin {pin.name} in the core")
        pin_ports[net] = (x_edge + inward * 0.3, pin.offset, f"{pin.edge} edge, Metal3, y {y0:.2f} .. {y1:.2f}")
    for pin in straps:
        net = CORE_NET[pin.name]
        x0, x1 = pin.offset - STRAP_WIDTH / 2, pin.offset + STRAP_WIDTH / 2
        box("tm1", x0, 0, x1, height)
        for bus in STRAP_BUSES[net]:
            for shape in stack(x0, x1, *BUS[bus], "m3"):
                box(*shape)
        for x in X_VSS_M4:
            if net == "vss" and x0 < x < x1:
                for shape in stack(x - VSS_M4_W / 2, x + VSS_M4_W / 2, BUS["vss2"][1] + 0.5, height - 0.2, "m4"):
                    box(*shape)
        pin_ports.setdefault(net, (pin.offset, height / 2, []))
        pin_ports[net][2].append(f"TopMetal1 strap x {x0:.2f} .. {x1:.2f}, full height")

    # ports, on metal in this top cell
    ports = []

    def port(name, layer, x, y, where):
        label(name, layer, x, y)
        ports.append((name, layer, where))

    for net in ("vin", "refn", "clk", "refp"):
        x, y, where = pin_ports[net]
        port(net, "m3", x, y, where)
    for net in ("vdd", "vss"):
        x, y, where = pin_ports[net]
        for pin in straps:
            if CORE_NET[pin.name] == net:
                label(net, "tm1", pin.offset, y)
        ports.append((net, "tm1", "; ".join(where)))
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
