"""PYRAC macro layout: writes build/gds/pyrac.gds (cell pyrac).

The core (layout/pyrac_core.py: the array with the clock buffer at its slice-1 end) at the origin,
and the encoder as the stock flow routed it (build/gds/pyrac_encoder.gds, a strip as wide as the
core) above it, GAP higher (PYRAC architecture, Macro). Each therm pin of the encoder lies straight
over its slice's t and its clk pin over the core's ckb, so one straight Metal2 wire joins each pair;
the encoder's two vss straps (Metal4) land straight over the core's two vss lines. The macro's pins
are labelled on metal at its outline: VIN, CLK, REFN, VDD and VSS at the core's left edge, REFP at
its right edge, RST_N and D0..D3 on the encoder's pins at the top edge, VDDD on a vddd strap's top
end. Only the pins are labelled in the top cell, since Magic's abstract makes every top label a pin;
the macro bench probes t1..t15 by their schematic names.

Each position is read from the two cells' own labels and pin shapes, never typed in twice: the
core's labels (texttype 25 on the metal's layer) and the encoder's pin shapes (datatype 2) with
their names (datatype 25), as the flow writes them.
"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CORE_GDS = ROOT / "build/gds/pyrac_core.gds"
ENC_GDS = ROOT / "build/gds/pyrac_encoder.gds"
OUT_GDS = ROOT / "build/gds/pyrac.gds"

GAP = 2.0              # core top edge to the encoder's die: room for nothing but the straight wires
T_WIDTH = 0.3          # the core's t and ckb lines (Metal2)
VSS_WIDTH = 1.6        # the core's vss lines and the encoder's vss straps (Metal4)
GRID = 0.005
PIN_OVERLAP = 0.4      # a joining wire ends this far into its pin: the flow's own wire leaves the pin's top
EDGE = 1.0             # a label this near the core's top edge marks a line that leaves it there
METAL = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL_TYPE, PIN_TYPE = 25, 2
# the macro's pins: name -> (the core's or the encoder's port, which cell)
CORE_PINS = {"VIN": "vin", "REFP": "refp", "REFN": "refn", "CLK": "clk", "VDD": "vdd", "VSS": "vss"}
ENC_PINS = {"RST_N": "rst_n", "D0": "code[0]", "D1": "code[1]", "D2": "code[2]", "D3": "code[3]"}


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

    def label(text, x, y, layer):
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=LABEL_TYPE))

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

    # the macro's pins at its outline
    for pin, port in CORE_PINS.items():
        at_edge = [p for p in one(core_ports, port, "the core") if abs(p[0] - cx0) < 0.5 or abs(p[0] - cx1) < 0.5]
        if not at_edge:
            sys.exit(f"pyrac: the core's {port} is not labelled at its left or right edge")
        x, y, layer = at_edge[0]
        label(pin, x, y, layer)
    for pin, port in ENC_PINS.items():
        (layer, (px0, py0, px1, py1)), = one(enc_pins, port, "the encoder")
        if abs(py1 + y_enc - enc_top) > 1e-3:
            sys.exit(f"pyrac: the encoder's {port} is not on its top edge")
        label(pin, (px0 + px1) / 2, py1 + y_enc - 0.1, layer)
    vddd = [b for layer, b in enc_pins.get("vddd", []) if abs(b[3] + y_enc - enc_top) < 1e-3]
    if not vddd:
        sys.exit("pyrac: no vddd strap of the encoder reaches its top edge")
    (vx0, _, vx1, vy1) = min(vddd)
    layer = [lay for lay, b in enc_pins["vddd"] if b == min(vddd)][0]
    label("VDDD", (vx0 + vx1) / 2, vy1 + y_enc - 0.5, layer)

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


if __name__ == "__main__":
    sys.exit(main())
