"""PYRAC macro layout: writes build/gds/pyrac.gds (cell pyrac).

The core (layout/pyrac_core.py: the array with the clock buffer at its slice-1 end) at the origin,
and the encoder as the stock flow routed it (build/gds/pyrac_encoder.gds, a strip as wide as the
core) above it, GAP higher (PYRAC architecture, Macro). Each therm pin of the encoder lies straight
over its slice's t and its clk pin over the core's ckb, so one straight Metal2 wire joins each pair;
the encoder's two vss straps (Metal4) land straight over the core's two vss lines.

The macro's pins are its pin list's (cells/pyrac.pins), each drawn as a pin shape on its metal and
labelled on it in this top cell, and nothing else is labelled here, since Magic's abstract makes
every top label a pin: the signal pins PIN_LENGTH deep from their edge, over the core's side pins
and the encoder's top pins; the supplies as TopMetal1 straps the macro's whole height, over the
core's straps (VDDA, VSS) and joined down to the encoder's Metal4 straps (VDDD, VSS) by via stacks.
The macro bench probes t1..t15 by their schematic names. The flow's own cells (its VIA_* cells) are
renamed with a pyrac_ prefix, so that no merge into an SoC's GDS matches them by name; the kit's
standard cells keep theirs.

Each position is read from the two cells' own labels and pin shapes, never typed in twice: the
core's labels (texttype 25 on the metal's layer) and the encoder's pin shapes (datatype 2) with
their names (datatype 25), as the flow writes them.
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pyrac_core import CORE_NET, PIN_LENGTH, PIN_WIDTH, STRAP_WIDTH, stack  # noqa: E402
from pyrac_slice import L  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pyrac import pins as pinlist  # noqa: E402

CORE_GDS = ROOT / "build/gds/pyrac_core.gds"
ENC_GDS = ROOT / "build/gds/pyrac_encoder.gds"
OUT_GDS = ROOT / "build/gds/pyrac.gds"
ABSTRACT_TCL = ROOT / "build/layout/pyrac_abstract.tcl"

GAP = 2.0              # core top edge to the encoder's die: room for nothing but the straight wires
T_WIDTH = 0.3          # the core's t and ckb lines (Metal2)
VSS_WIDTH = 1.6        # the core's vss lines and the encoder's vss straps (Metal4)
GRID = 0.005
PIN_OVERLAP = 0.4      # a joining wire ends this far into its pin: the flow's own wire leaves the pin's top
EDGE = 1.0             # a label this near the core's top edge marks a line that leaves it there
METAL = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL_TYPE, PIN_TYPE = 25, 2
# the encoder's ports that are the macro's top-edge pins (flow/pins.tcl places them)
ENC_PORTS = {"RST_N": "rst_n", "D0": "code[0]", "D1": "code[1]", "D2": "code[2]", "D3": "code[3]"}
# the supply straps' nets in the encoder
ENC_SUPPLIES = {"VDDD": "vddd", "VSS": "vss"}
KIT_PREFIX = "sg13g2_"  # the kit's standard cells, which keep their names
# A TopMetal2 line over a capacitor's top plate couples a step into its tap: a 2.2 um stripe across
# Ctap gives 4.6 fF, 3.3 mV (0.107 LSB) into 1.8 pF at 1.32 V (datasheet). The LEF keeps TopMetal2
# this far beyond the plates.
TM2_KEEPOUT = 2.0
MAGIC_LAYER = {"Metal2": "m2", "Metal3": "m3"}
SLIVER = 0.01          # the abstract's cut at a signal pin's inner end


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def read_cell(path, name):
    lib = gdstk.read_gds(str(path))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        sys.exit(f"pyrac: {path} holds no cell {name}")
    return cells[name], lib


def labels(cell):
    """{text: [(x, y, layer)]} of a cell's own labels."""
    found = {}
    for lab in cell.labels:
        found.setdefault(lab.text, []).append((lab.origin[0], lab.origin[1], lab.layer))
    return found


def pin_shapes(cell):
    """{name: (layer, (x0, y0, x1, y1))} of the encoder's pins: each label on a pin shape."""
    shapes = [(p.layer, p.bounding_box()) for p in cell.polygons if p.datatype == PIN_TYPE]
    pins = {}
    for lab in cell.labels:
        x, y = lab.origin
        hits = [(layer, box) for layer, box in shapes if layer == lab.layer and
                box[0][0] - 1e-3 <= x <= box[1][0] + 1e-3 and box[0][1] - 1e-3 <= y <= box[1][1] + 1e-3]
        if hits:
            layer, box = hits[0]
            pins.setdefault(lab.text, []).append((layer, (box[0][0], box[0][1], box[1][0], box[1][1])))
    return pins


def one(found, name, what):
    if name not in found or not found[name]:
        sys.exit(f"pyrac: {what} has no {name}")
    return found[name]


def main():
    core, core_lib = read_cell(CORE_GDS, "pyrac_core")
    enc, enc_lib = read_cell(ENC_GDS, "pyrac_encoder")
    (cx0, cy0), (cx1, cy1) = core.bounding_box()
    (ex0, ey0), (ex1, ey1) = enc.bounding_box()
    assert abs(cx0) < 1e-6 and abs(cy0) < 1e-6, "the core's origin is not its lower left corner"
    y_enc = snap(cy1 + GAP - ey0)            # the encoder's die bottom GAP over the core's top edge
    enc_bottom, enc_top = y_enc + ey0, y_enc + ey1
    core_ports, enc_pins = labels(core), pin_shapes(enc)

    top = gdstk.Cell("pyrac")
    top.add(gdstk.Reference(core, (0, 0)))
    top.add(gdstk.Reference(enc, (0, y_enc)))

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=0))

    def pin_box(text, layer, x0, y0, x1, y1):
        """A pin: its shape on the metal's pin datatype, over metal, labelled there."""
        box(layer, x0, y0, x1, y1)
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=PIN_TYPE))
        top.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=PIN_TYPE))

    # t1..t15 and ckb: the core's line at its top edge, straight up into the encoder's pin
    joins = [(f"t{k}", f"therm[{k}]") for k in range(1, 16)] + [("ckb", "clk")]
    for net, pin in joins:
        top_end = [p for p in one(core_ports, net, "the core") if cy1 - EDGE <= p[1] <= cy1]
        if len(top_end) != 1:
            sys.exit(f"pyrac: the core's {net} is not labelled once at its top edge")
        x, _, layer = top_end[0]
        (player, (px0, py0, px1, py1)), = one(enc_pins, pin, "the encoder")
        if player != layer or layer != METAL["Metal2"]:
            sys.exit(f"pyrac: {net} and {pin} are not both on Metal2")
        if not (enc_bottom - 1e-3 <= py0 + y_enc <= enc_bottom + 1e-3):
            sys.exit(f"pyrac: the encoder's {pin} is not on its bottom edge")
        x0, x1 = min(x - T_WIDTH / 2, px0), max(x + T_WIDTH / 2, px1)
        if x1 - x0 > 1.0:
            sys.exit(f"pyrac: {pin} is {x1 - x0:.2f} um across from {net}: not straight over it")
        box(layer, x0, cy1 - T_WIDTH, x1, py0 + y_enc + PIN_OVERLAP)

    # vss: the core's two Metal4 lines up into the encoder's vss straps
    # (the flow labels one strap of each net; every strap is a Metal4 pin shape, and LVS tells the nets)
    one(enc_pins, "vss", "the encoder")
    vss_straps = [(b[0][0], b[0][1], b[1][0], b[1][1]) for b in
                  (p.bounding_box() for p in enc.polygons if (p.layer, p.datatype) == (METAL["Metal4"], PIN_TYPE))]
    for x, y, layer in one(core_ports, "vss", "the core"):
        if not cy1 - EDGE <= y <= cy1:
            continue
        if layer != METAL["Metal4"]:
            sys.exit("pyrac: the core's vss at its top edge is not on Metal4")
        over = [b for b in vss_straps if b[0] - 1e-3 <= x - VSS_WIDTH / 2 and x + VSS_WIDTH / 2 <= b[2] + 1e-3
                and abs(b[1] + y_enc - enc_bottom) < 0.01]
        if not over:
            sys.exit(f"pyrac: no vss strap of the encoder reaches its bottom edge over x = {x:g}")
        box(layer, x - VSS_WIDTH / 2, cy1 - 1.0, x + VSS_WIDTH / 2, enc_bottom + 1.0)

    # the macro's pins, from its pin list
    width, height = cx1, enc_top
    enc_m4 = [(b[0][0], b[0][1] + y_enc, b[1][0], b[1][1] + y_enc) for b in
              (p.bounding_box() for p in enc.polygons if (p.layer, p.datatype) == (METAL["Metal4"], PIN_TYPE))]
    macro_pins = pinlist.read()
    slivers = []
    for pin in macro_pins:
        layer = METAL[pin.layer]
        if pin.edge == "strap":
            x0, x1 = pin.offset - STRAP_WIDTH / 2, pin.offset + STRAP_WIDTH / 2
            core_strap = [p for p in core_ports.get(CORE_NET.get(pin.name), [])
                          if p[2] == layer and abs(p[0] - pin.offset) < 1e-3]
            if pin.name in CORE_NET and not core_strap:
                sys.exit(f"pyrac: the core has no {pin.name} strap at x = {pin.offset:g}")
            if pin.name in ENC_SUPPLIES:
                # the encoder's Metal4 strap under it, from the core's top edge (the vss joins) or
                # the encoder's bottom to its top, stacked up to TopMetal1
                under = [b for b in enc_m4 if b[0] < pin.offset < b[2] and abs(b[3] - enc_top) < 1e-3
                         and abs(b[1] - enc_bottom) < 1e-3]
                if len(under) != 1:
                    sys.exit(f"pyrac: no one Metal4 strap of the encoder under {pin.name} at x = {pin.offset:g}")
                (sx0, _, sx1, _), = under
                y_low = cy1 + 0.2 if pin.name == "VSS" else enc_bottom + 0.2
                for shape in stack(sx0, sx1, y_low, enc_top - 0.2, "m4"):
                    box(L[shape[0]][0], *shape[1:])
            pin_box(pin.name, layer, x0, 0, x1, height)
            continue
        half = PIN_WIDTH[pin.use] / 2
        if pin.edge in ("left", "right"):
            x_edge, inward = (0.0, 1) if pin.edge == "left" else (width, -1)
            port = [p for p in core_ports.get(pin.name.lower(), []) if p[2] == layer
                    and abs(p[0] - x_edge) < 0.5 and abs(p[1] - pin.offset) < 1e-3]
            if not port:
                sys.exit(f"pyrac: the core's {pin.name.lower()} is not at its pin on the {pin.edge} edge")
            x_in = x_edge + inward * PIN_LENGTH
            pin_box(pin.name, layer, min(x_edge, x_in), pin.offset - half, max(x_edge, x_in), pin.offset + half)
            x_cut = x_in + (0 if inward > 0 else -SLIVER)
            slivers.append((pin.layer, x_cut, pin.offset - 3 * half - 1.0, x_cut + SLIVER, pin.offset + 3 * half + 1.0))
        elif pin.edge == "top":
            (player, (px0, py0, px1, py1)), = one(enc_pins, ENC_PORTS[pin.name], "the encoder")
            if (player != layer or abs(py1 + y_enc - height) > 1e-3 or abs((px0 + px1) / 2 - pin.offset) > 1e-3
                    or abs(py1 - py0 - PIN_LENGTH) > 1e-3 or abs(px1 - px0 - 2 * half) > 1e-3):
                sys.exit(f"pyrac: the encoder's {ENC_PORTS[pin.name]} is not the {pin.name} pin of the list")
            pin_box(pin.name, layer, pin.offset - half, height - PIN_LENGTH, pin.offset + half, height)
            y_cut = height - PIN_LENGTH - SLIVER
            slivers.append((pin.layer, pin.offset - 0.3, y_cut, pin.offset + 0.3, y_cut + SLIVER))
        else:
            sys.exit(f"pyrac: no {pin.edge} edge pins in the macro")

    # for Magic's abstract (layout/pyrac_lef.tcl): a sliver cut from the metal at each signal pin's
    # inner end, where Magic would otherwise take the wire beyond it into the pin, and TopMetal2 over
    # the core's plates, which its abstract writes as obstruction
    flat = core.copy("pyrac_core_flat", deep_copy=True)
    flat.flatten()
    straps = [(p.offset - STRAP_WIDTH / 2, p.offset + STRAP_WIDTH / 2) for p in macro_pins if p.edge == "strap"]
    plates = [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == L["tm1"]]
    plates = [b for b in plates if not any(x0 - 1e-3 <= b[0][0] and b[1][0] <= x1 + 1e-3 for x0, x1 in straps)]
    kx0 = max(0.0, min(b[0][0] for b in plates) - TM2_KEEPOUT)
    ky0 = max(0.0, min(b[0][1] for b in plates) - TM2_KEEPOUT)
    kx1 = min(width, max(b[1][0] for b in plates) + TM2_KEEPOUT)
    ky1 = min(height, max(b[1][1] for b in plates) + TM2_KEEPOUT)
    lines = ["# Written by layout/pyrac.py from build/gds/pyrac.gds and cells/pyrac.pins, for layout/pyrac_lef.tcl."]
    lines += [f"box values {snap(a)}um {snap(b)}um {snap(c)}um {snap(d)}um\nerase {MAGIC_LAYER[name]}"
              for name, a, b, c, d in slivers]
    lines.append(f"box values {snap(kx0)}um {snap(ky0)}um {snap(kx1)}um {snap(ky1)}um\npaint m7")
    ABSTRACT_TCL.parent.mkdir(parents=True, exist_ok=True)
    ABSTRACT_TCL.write_text("\n".join(lines) + "\n")

    # the flow's own cells renamed (the encoder and the kit's standard cells keep their names)
    for cell in top.dependencies(True):
        if not cell.name.startswith(("pyrac", KIT_PREFIX)):
            cell.name = "pyrac_" + cell.name

    lib = gdstk.Library("pyrac", unit=1e-6, precision=1e-9)
    names = set()
    for cell in [top] + top.dependencies(True):
        if cell.name in names:
            continue
        names.add(cell.name)
        lib.add(cell)
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT_GDS))
    (_, _), (w, h) = top.bounding_box()
    print(f"pyrac: {w:g} x {h:g} um ({w * h / 1e6:.4f} mm2): core {cx1:g} x {cy1:g} um, encoder "
          f"{ex1 - ex0:g} x {ey1 - ey0:g} um {GAP:g} um above it -> {OUT_GDS.relative_to(ROOT)}")
    print(f"  TopMetal2 keep-out x {kx0:g} .. {kx1:g}, y {ky0:g} .. {ky1:g}; pin cuts -> {ABSTRACT_TCL.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
