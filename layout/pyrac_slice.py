"""PYRAC slice layout: writes build/gds/pyrac_slice.gds (cell pyrac_slice).

One of fifteen identical slices (PYRAC architecture, Layout). Bottom to top: the ladder segment
under Ctap; the bus band (vin, vss); the comparator, mirror-symmetric about the slice's vertical
axis x = XC (side A, inp/xa/la/outp, on the left; side B on the right); the hold latch under Cvin;
t and tb leave on the top edge. The kit's PCells (SG13_dev) are read into build/layout by
layout/kit_cells.py through KLayout; this script places and wires them with plain shapes.

The same placement also gives the array's end dummy (cell pyrac_slice_dummy, build/layout): the
comparator's and hold latch's devices where the slice has them, with their gate contacts, wells and
ties, and the buses, but no ladder segment, no capacitors and none of the slice's wiring; each row's
devices lie under one Metal1 plate on its rail, every NMOS terminal on vss and every PMOS terminal on
vdd, so each dummy device is off and shorted (design review L2).

Coordinates are um. Each half of the comparator is drawn in u, the distance from the axis, so the
mirror pair of every device and wire is the same call with side s = -1 (A) or +1 (B).
"""
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

# ---- device sizes: W, L in um (the drawn W of a finger device is its total) ---------------------
PAIR_W, PAIR_L = 6.0, 2.0      # XMinp, XMinn (pyrac_comparator): one PAIR_W/2 finger of each in each island
TAIL_W, TAIL_L = 0.4, 1.5      # XMtail, XMtail2 (pyrac_comparator): two in series, one Activ on the axis
LATN_W, LATN_L = 4.0, 1.5      # XMln1, XMln2 (pyrac_comparator)
LATP_W, LATP_L = 1.5, 1.5      # XMlp1, XMlp2 (pyrac_comparator)
PRE_W, PRE_L = 0.5, 0.13       # XMpa, XMpb, XMpxa, XMpxb (pyrac_comparator)
INVP_W, INVP_L = 0.15, 2.0     # XMop, XMnp (pyrac_comparator)
INVN_W, INVN_L = 2.0, 0.13     # XMon, XMnn (pyrac_comparator)
NORN_W, NORN_L = 0.3, 0.13     # XMq1, XMq2, XMb1, XMb2 (pyrac_holdlatch)
NORP_W, NORP_L = 0.6, 0.3      # XMq3, XMq4, XMb3, XMb4 (pyrac_holdlatch)
RSEG_W, RSEG_L = 3.0, 8.47     # XRseg (pyrac_slice), one discrete rhigh per slice (design review L1)
CAP_SIDE = 36.5                # XCtap, XCvin (pyrac_slice), cap_cmim 2.0 pF each
# the kit's PCells draw a narrow finger that is no multiple of 10 nm without contacts
for _w in (PAIR_W / 2, TAIL_W, LATN_W, LATP_W, PRE_W, INVP_W, INVN_W, NORN_W, NORP_W):
    assert abs(_w * 100 - round(_w * 100)) < 1e-6, f"finger width {_w} um: not on a 10 nm step"

# ---- rules built in as design constants (SG13G2 layout rules) -----------------------------------
M1_WIDE_SPACE = 0.22   # M1.e: Metal1 beside a line wider than 0.3 um over more than 1 um
MX_WIDE_SPACE = 0.24   # M2.e..M5.e: Metal2-5 beside a line wider than 0.39 um over more than 1 um
BUS_GAP = 0.5          # buses (0.8 to 1 um wide) keep this from any other metal: over both rules above
assert BUS_GAP > max(M1_WIDE_SPACE, MX_WIDE_SPACE)
LU_TIE_MAX = 20.0      # LU.b: every N+ region within 20 um of a substrate tie (checked below)
GRID = 0.005
# a gate's Metal1 pad is inset from the poly edges so that the diffusion strips (0.11 um from the
# gate) may run past it at the wide-metal spacing
PAD_INSET = M1_WIDE_SPACE - 0.11 + 0.01

# ---- floorplan -----------------------------------------------------------------------------------
W = 40.0               # slice pitch, set by the capacitors (MIM 36.5 um, Metal5 plate 37.7 um)
XC = W / 2             # the comparator's axis of symmetry
D_IN = 1.2             # inp (A) and inn (B) run on Metal4 at XC -+ D_IN, vss shields at XC, XC -+ 2 D_IN
U_VIN = 17.2           # vin on Metal4 from Cvin's two plate taps down to the vin bus, at XC -+ U_VIN
U_VSS = 15.0           # vss on Metal4 joining the vss buses and both bottom plates, at XC -+ U_VSS

ROOT = Path(__file__).resolve().parent.parent
LIB_GDS = ROOT / "build/layout/pyrac_slice_devices.gds"
OUT_GDS = ROOT / "build/gds/pyrac_slice.gds"
DUMMY_GDS = ROOT / "build/layout/pyrac_slice_dummy.gds"

L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "m1": (8, 0), "via1": (19, 0),
     "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
     "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
# the kit's layers that keep the chip's fill out (design review MR2; sg13g2.lyp): Activ.nofill and
# GatPoly.nofill for the front end's fill, and NoMetFiller for the fill of Metal1 to Metal5, TopMetal1
# and TopMetal2, which the kit's metal fill macros keep out of as they keep out of each metal's own
# nofill. Each Metal*.nofill layer, read by Magic as an obstruction on its metal's plane, took most of
# the wiring capacitance out of signoff's extraction (design notes); NoMetFiller is no electrical layer
# for Magic.
NOFILL = {"Activ": (1, 23), "GatPoly": (5, 23), "NoMetFiller": (160, 0)}
NOFILL_GAP = 0.5       # between the GatPoly no-fill boxes of neighbouring slices (nofill_shapes)
NOFILL_HOLE = 0.5      # Activ's no-fill keeps this clear of GatPoly (nofill_shapes)
POLYRES = (128, 0)     # the rhigh body's marker (the body has no GatPoly)


def um(v):
    return f"{v:g}u"


def nofill_shapes(cell, x0, x1, y1, keep_out=()):
    """The no-fill layers (NOFILL) over the box x0..x1, 0..y1 of a flat cell.

    GatPoly's stops NOFILL_GAP / 2 short of each side edge: one GatPoly no-fill region may span at
    most 400 um (GFil.i), and the array is 680 um wide. Activ's leaves holes NOFILL_HOLE around the
    cell's GatPoly and PolyRes and around each keep_out box (x0, y0, x1, y1: a resistor that the level
    above places there): Magic reads Activ's no-fill as an obstruction on its active plane, which
    holds poly and the rhigh body too, and there it cut gates and resistors out of the extraction.
    The kit's Activ and GatPoly fill (its sg13g2_filler_ActGatP macro) places either filler only
    outside both layers' no-fill and keep-out regions, so the gaps (under Activ's no-fill) and the
    holes (under GatPoly's) get none."""
    out = []
    for name, (layer, dtype) in NOFILL.items():
        inset = NOFILL_GAP / 2 if name == "GatPoly" else 0.0
        region = gdstk.rectangle((x0 + inset, 0), (x1 - inset, y1), layer=layer, datatype=dtype)
        if name != "Activ":
            out.append(region)
            continue
        boxes = list(keep_out) + [(a, b, c, d) for (a, b), (c, d) in (
            p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) in (L["poly"], POLYRES))]
        holes = [gdstk.rectangle((snap(a - NOFILL_HOLE), snap(b - NOFILL_HOLE)),
                                 (snap(c + NOFILL_HOLE), snap(d + NOFILL_HOLE))) for a, b, c, d in boxes]
        out += gdstk.boolean(region, holes, "not", layer=layer, datatype=dtype)
    return out


# every kit device that the slice draws: cell name -> PCell and its parameters
DEVICES = {
    "pair_island": ("nmos", {"w": um(PAIR_W), "l": um(PAIR_L), "ng": "2"}),
    "pair_dummy": ("nmos", {"w": um(PAIR_W / 2), "l": um(PAIR_L), "ng": "1"}),
    "tail": ("nmos", {"w": um(2 * TAIL_W), "l": um(TAIL_L), "ng": "2"}),   # middle diffusion: tail1
    "latn": ("nmos", {"w": um(LATN_W), "l": um(LATN_L), "ng": "1"}),
    "latp": ("pmos", {"w": um(LATP_W), "l": um(LATP_L), "ng": "1"}),
    "pre": ("pmos", {"w": um(PRE_W), "l": um(PRE_L), "ng": "1"}),
    "invp": ("pmos", {"w": um(INVP_W), "l": um(INVP_L), "ng": "1"}),
    "invn": ("nmos", {"w": um(INVN_W), "l": um(INVN_L), "ng": "1"}),
    "norn": ("nmos", {"w": um(2 * NORN_W), "l": um(NORN_L), "ng": "2"}),
    "norp": ("pmos", {"w": um(2 * NORP_W), "l": um(NORP_L), "ng": "2"}),
    "rseg": ("rhigh", {"w": um(RSEG_W), "l": um(RSEG_L), "b": "0"}),
    "cap": ("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)}),
}
# substrate and N-well ties, strips 1 um across (ntap1 1 um wide: NBL.a); w runs along x
TIE_STRIPS = {"ptap_bus": ("ptap1", W - 7.0), "ptap_top": ("ptap1", W - 7.0), "ntap_vdd": ("ntap1", W - 7.0)}


def kit_cells(cells, lib_gds):
    """The PCells {name: [pcell, params]} written into lib_gds by layout/kit_cells.py through
    KLayout, one at a time, and read back. The kit's PCell library writes each module it preprocesses
    to one fixed name in the temporary folder and removes it after loading, so two builds at once (the
    planted faults' copies) can load each other's half-written file: each run gets a folder of its own."""
    lib_gds.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="pyrac-kit-") as own_tmp:
        env = dict(os.environ, TMPDIR=own_tmp,
                   KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout/kit_cells.py"), str(lib_gds)],
                       input=json.dumps(cells), text=True, check=True, env=env)
    return gdstk.read_gds(str(lib_gds))


def read_kit_devices():
    """Each PCell into build/layout/pyrac_slice_devices.gds, and the tail's middle diffusion opened."""
    cells = {name: [pcell, params] for name, (pcell, params) in DEVICES.items()}
    cells.update({name: [pcell, {"w": um(w), "l": "1u"}] for name, (pcell, w) in TIE_STRIPS.items()})
    lib = kit_cells(cells, LIB_GDS)
    out = {}
    for cell in lib.cells:
        cell.remove(*cell.labels)          # the kit's text (sub!, well, device names) is no port here
        if cell.name == "tail":            # the series pair's middle diffusion stays uncontacted
            xs = sorted({round(p.bounding_box()[0][0], 3) for p in cell.polygons if (p.layer, p.datatype) == L["m1"]})
            mid = [p for p in cell.polygons if (p.layer, p.datatype) in (L["m1"], L["cont"], (8, 2))
                   and xs[0] + 0.2 < p.bounding_box()[0][0] < xs[-1] - 0.2]
            cell.remove(*mid)
        cell.name = "pyrac_slice_" + cell.name
        out[cell.name[len("pyrac_slice_"):]] = cell
    return out


top = gdstk.Cell("pyrac_slice")
WIRING = True          # False while the dummy's devices are placed: only these layers are drawn
DEVICE_LAYERS = ("poly", "cont", "nwell", "psd")


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def box(layer, x0, y0, x1, y1):
    if not WIRING and layer not in DEVICE_LAYERS:
        return
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))


def X(s, u):
    return XC + s * u


def ubox(layer, s, u0, u1, y0, y1):
    box(layer, X(s, u0), y0, X(s, u1), y1)


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lo, hi, pad=0.40):
    """Via stack from metal lo to metal hi at (x, y), with a square pad on every metal between."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1):
        cut(f"via{i + 1}", x, y, 0.19)
    for i in range(i0, i1 + 1):
        if METALS[i] == "m1":       # on a 0.16 um strip: 0.01 um beside the cut, 0.05 um at its ends
            box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            cut(METALS[i], x, y, pad)


def label(text, layer, x, y):
    if not WIRING:
        return
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=L[layer][0], texttype=25))


class Mos:
    """A kit MOS cell placed in u: inner Activ edge at u_in, Activ bottom at y0, side s.

    The PCell's leftmost diffusion is the outer one on either side (the B side is mirrored), so the
    strips are listed outer first and the gates likewise, all in u."""

    def __init__(self, cell, s, u_in, y0, place=True):
        self.cell, self.s, self.y0 = cell, s, y0
        act = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["activ"]]
        self.width = max(b[1][0] for b in act)
        self.top = y0 + max(b[1][1] for b in act)
        self.u_in, self.u_out = u_in, u_in + self.width
        m1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["m1"]]
        strips = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in m1})
        self.strip_mid = y0 + (m1[0][0][1] + m1[0][1][1]) / 2
        gates = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in
                        (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["poly"])})
        self.strips = [self.u_out - (a + b) / 2 for a, b in strips]          # centres, outer first
        self.gates = [(self.u_out - b, self.u_out - a) for a, b in gates]   # (inner, outer) edges
        if not place:
            return
        if s < 0:
            top.add(gdstk.Reference(cell, (snap(XC - self.u_out), snap(y0))))
        else:
            top.add(gdstk.Reference(cell, (snap(XC + self.u_out), snap(y0)), rotation=3.141592653589793,
                                    x_reflection=True))

    def strip(self, k, y):
        """Extend diffusion strip k (0 = outer) in Metal1 from its middle to y."""
        u = self.strips[k]
        ubox("m1", self.s, u - 0.08, u + 0.08, self.strip_mid, y)

    def gate_pad(self, k, side, inset=PAD_INSET):
        """Contacts on gate k's poly beyond the Activ ('top' or 'bottom'), Metal1 inset from the gate
        edges so that strips may run past it. Returns the Metal1 pad (u0, u1, y0, y1)."""
        g0, g1 = self.gates[k]
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.y0
        if g1 - g0 < 0.5:
            gc = (g0 + g1) / 2
            g0, g1, inset = gc - 0.15, gc + 0.15, 0.0
        ubox("poly", self.s, g0, g1, edge + sign * 0.10, edge + sign * 0.50)
        n = max(1, int((g1 - g0 - 0.34 + 0.2) / 0.36))
        span = (n - 1) * 0.36
        for i in range(n):
            cut("cont", X(self.s, (g0 + g1) / 2 - span / 2 + i * 0.36), edge + sign * 0.35, 0.16)
        pad = (g0 + inset, g1 - inset, edge + sign * 0.19, edge + sign * 0.51)
        m1 = (min(pad[0], (g0 + g1) / 2 - 0.16), max(pad[1], (g0 + g1) / 2 + 0.16))
        ubox("m1", self.s, m1[0], m1[1], pad[2], pad[3])
        return (m1[0], m1[1], min(pad[2], pad[3]), max(pad[2], pad[3]))

    def gate_jog(self, k, side, u_pad, dy=0.35):
        """Gate k's poly taken beyond the Activ by dy and sideways to a contact at u_pad, clear of the
        device's strips (for short gates whose strips leave on the same side). Returns the pad's y."""
        g0, g1 = self.gates[k]
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.y0
        yc = edge + sign * dy
        ubox("poly", self.s, g0, g1, edge, yc + sign * 0.10)
        ubox("poly", self.s, min(g0, u_pad), max(g1, u_pad), yc - 0.10, yc + 0.10)
        ubox("poly", self.s, u_pad - 0.15, u_pad + 0.15, yc - 0.15, yc + 0.15)
        cut("cont", X(self.s, u_pad), yc, 0.16)
        ubox("m1", self.s, u_pad - 0.16, u_pad + 0.16, yc - 0.16, yc + 0.16)
        return yc


def both(fn):
    """Draw fn(s) on side A (s = -1) and its mirror image on side B (s = +1)."""
    for s in (-1, 1):
        fn(s)


def draw(dev, dummy=False):
    """The slice, or with dummy its end dummy for the array (module docstring)."""
    global top, WIRING
    top = gdstk.Cell("pyrac_slice_dummy" if dummy else "pyrac_slice")
    WIRING = not dummy

    # ================= ladder segment under Ctap (L1: one discrete rhigh, joined by metal) ===========
    # rhigh turned to run along x: tap_lo's contact on the left, the head contact (tap) on the right.
    r_top = 1.5 + RSEG_W
    # the PCell's contact bars lie 0.15 to 0.41 um beyond each end of the body; the head contact is
    # centred under the inn line
    r_x0 = XC + D_IN - (RSEG_L + 0.28)
    if not dummy:
        top.add(gdstk.Reference(dev["rseg"], (snap(r_x0), snap(r_top)), rotation=-3.141592653589793 / 2))
    tail_c = (r_x0 - 0.41, r_x0 - 0.15)           # contact Metal1 of each end, in x
    head_c = (r_x0 + RSEG_L + 0.15, r_x0 + RSEG_L + 0.41)
    y_r0, y_r1 = r_top - RSEG_W + 0.02, r_top - 0.02
    for yy in [y_r0 + 0.2 + 0.45 * i for i in range(int((y_r1 - y_r0 - 0.3) / 0.45) + 1)]:
        cut("via1", sum(tail_c) / 2, yy, 0.19)
    box("m2", 0, y_r0, tail_c[1] + 0.05, y_r1)                   # tap_lo: to the left edge
    y_cur = y_r0 + (RSEG_W - 0.04) * 0.45                        # the current path: lower part
    for yy in [y_r0 + 0.2 + 0.45 * i for i in range(int((y_cur - y_r0 - 0.3) / 0.45) + 1)]:
        cut("via1", sum(head_c) / 2, yy, 0.19)
    box("m2", head_c[0] - 0.05, y_r0, W, y_cur)                  # tap: to the right edge
    label("tap_lo", "m2", 0.3, (y_r0 + y_r1) / 2)
    label("tap", "m2", W - 0.3, (y_r0 + y_cur) / 2)
    # the stub: from the head contact's upper end, off the current path, up to inn and Ctap
    y_stub = y_r1 - 0.25
    cut("via1", sum(head_c) / 2, y_stub, 0.19)
    via(XC + D_IN, y_stub, "m2", "m4")
    box("m2", min(head_c[0] - 0.05, XC + D_IN - 0.2), y_stub - 0.2, max(head_c[1] + 0.05, XC + D_IN + 0.2),
        y_stub + 0.2)

    # ================= capacitors: Ctap over the ladder, Cvin over the hold latch =====================
    cap_x0 = XC - CAP_SIDE / 2
    ctap_y0 = 1.0
    if not dummy:
        top.add(gdstk.Reference(dev["cap"], (snap(cap_x0), snap(ctap_y0))))
    ctap_plate_top = ctap_y0 + CAP_SIDE + 0.6

    # ================= bus band: vin (shielded from ck by vss), vss with the substrate tie ============
    y_tab = ctap_plate_top + 0.6 + 0.4                           # Ctap's top plate tap: Metal5 island
    y_vin = (y_tab + 0.63 + BUS_GAP + 0.5)                       # vin bus centre (1 um wide)
    y_vss0 = y_vin + 1.0 + BUS_GAP                               # vss bus centre, over the ptap strip
    # Ctap top plate: TopMetal1 tab out of the plate, TopVia1 on a Metal5 island, down to inn (Metal4)
    box("tm1", XC + D_IN - 0.82, ctap_y0 + CAP_SIDE - 1.0, XC + D_IN + 0.82, y_tab + 0.63)
    cut("topvia1", XC + D_IN, y_tab, 0.42)
    cut("m5", XC + D_IN, y_tab, 0.80)
    cut("via4", XC + D_IN, y_tab, 0.19)
    cut("m4", XC + D_IN, y_tab, 0.40)

    box("m3", 0, y_vin - 0.5, W, y_vin + 0.5)
    label("vin", "m3", 0.3, y_vin)
    box("m3", 0, y_vss0 - 0.5, W, y_vss0 + 0.5)
    label("vss", "m3", 0.3, y_vss0)
    ptap_w = TIE_STRIPS["ptap_bus"][1]
    top.add(gdstk.Reference(dev["ptap_bus"], (snap(XC - ptap_w / 2), snap(y_vss0 - 0.5))))
    for u in (9.5, 4.0):
        for s in (-1, 1):
            via(X(s, u), y_vss0, "m1", "m3")

    # ================= comparator: input pair, two islands (L5) ========================================
    y_gA, y_gB = y_vss0 + 0.5 + BUS_GAP + 0.25, y_vss0 + 0.5 + BUS_GAP + 0.85   # gate straps inp, inn
    yP = y_gB + 0.15 + 0.55                                      # pair Activ bottom
    u_dum_in = 0.5
    w_dum = Mos(dev["pair_dummy"], -1, 0, 0, place=False).width
    w_isl = Mos(dev["pair_island"], -1, 0, 0, place=False).width
    u_isl = u_dum_in + w_dum + 0.3
    u_dum_out = u_isl + w_isl + 0.3
    islands = {}
    y_ptap_top = y_vss0 + 0.42

    def pair_half(s):
        isl = islands[s] = Mos(dev["pair_island"], s, u_isl, yP)
        # gates: outer = inp (A), inner = inn (B) in both islands (ABBA across the axis)
        for k, yv in ((0, y_gA), (1, y_gB)):
            isl.gate_pad(k, "bottom")
            g = sum(isl.gates[k]) / 2
            ubox("m1", s, g - 0.25, g + 0.25, y_gA - 0.25, yP - 0.19)
            cut("via1", X(s, g), yv, 0.19)
        # dummies at both ends: gate, source and drain on vss, a solid Metal1 down to the ptap strip
        for u0 in (u_dum_in, u_dum_out):
            d = Mos(dev["pair_dummy"], s, u0, yP)
            d.gate_pad(0, "bottom")
            # ... and up beside the drains' strips to the upper strap shield, alike at both ends
            ubox("m1", s, d.strips[1] - 0.08, d.strips[0] + 0.08, y_ptap_top - 0.3, yP + PAIR_W / 2 + 3.2)
    both(pair_half)
    u_gA = sum(islands[-1].gates[0]) / 2
    for yv in (y_gA, y_gB):                                      # equal straps for inp and inn
        box("m2", X(-1, u_gA + 0.25), yv - 0.15, X(1, u_gA + 0.25), yv + 0.15)

    # drains and tail source: straps of equal length above the pair, in the order vss, xa, tail, xb,
    # vss, so that xa and xb have the same neighbours (L5)
    y_sh0, y_xa, y_tl, y_xb, y_sh1 = (yP + PAIR_W / 2 + 0.6 * i for i in range(1, 6))
    y_strip_top = y_xb + 0.25

    def pair_drains(s):
        isl = islands[s]
        for k, yv in ((0, y_xa), (1, y_tl), (2, y_xb)):
            isl.strip(k, y_strip_top)
            via(X(s, isl.strips[k]), yv, "m1", "m2", pad=0.29)
    both(pair_drains)
    u_xa = islands[-1].strips[0]
    for yv in (y_xa, y_xb, y_tl):
        box("m2", X(-1, u_xa + 0.2), yv - 0.15, X(1, u_xa + 0.2), yv + 0.15)
    u_sh = u_dum_out + w_dum / 2                                 # the shields end on the outer dummies
    for yv in (y_sh0, y_sh1):
        box("m2", X(-1, u_sh + 0.2), yv - 0.15, X(1, u_sh + 0.2), yv + 0.15)
        for s in (-1, 1):
            cut("via1", X(s, u_sh), yv, 0.19)

    # inp and inn: a matched pair on Metal4 from the vin bus up to the gate straps, vss on each side
    y_m4_top = y_gB + 0.3
    box("m4", XC - D_IN - 0.2, y_vin - 0.2, XC - D_IN + 0.2, y_m4_top)     # inp, from vin
    box("m4", XC + D_IN - 0.2, y_stub - 0.2, XC + D_IN + 0.2, y_m4_top)    # inn, from the tap's stub
    via(XC - D_IN, y_vin, "m3", "m4")
    via(XC - D_IN, y_gA, "m2", "m4")
    via(XC + D_IN, y_gB, "m2", "m4")
    for x in (XC - 2 * D_IN, XC, XC + 2 * D_IN):
        box("m4", x - 0.2, ctap_plate_top - 1.2, x + 0.2, y_m4_top)
        via(x, y_vss0, "m3", "m4")
        via(x, ctap_plate_top - 0.8, "m4", "m5")

    # ================= comparator: tail on the axis, latch NMOS, output inverter NMOS =================
    yL = y_sh1 + 0.6
    # tail: the series pair on one Activ along the axis, drain (tail) down to its strap, source up to
    # vss, both gates (ck) joined by poly beside the middle diffusion (tail1) and contacted on each side
    t_ref = dev["tail"]
    top.add(gdstk.Reference(t_ref, (snap(XC + TAIL_W / 2), snap(yL)), rotation=3.141592653589793 / 2))
    t_dev = Mos(t_ref, -1, 0, 0, place=False)
    t_len = t_dev.width
    t_gates = [(t_len - b, t_len - a) for a, b in t_dev.gates]    # local x, i.e. y above yL
    tail_top = yL + t_len
    box("m1", XC - 0.15, y_tl - 0.25, XC + 0.15, yL + 0.23)                 # drain
    cut("via1", XC, y_tl, 0.19)
    row_l_top = yL + max(t_len, LATN_W, INVN_W)
    # above the NMOS: ck, then la and lb between two vss buses (the same neighbours for both)
    y_ck = row_l_top + 0.55 + BUS_GAP + 0.4
    y_vss1 = y_ck + 0.4 + BUS_GAP + 0.4
    box("m1", XC - 0.15, tail_top - 0.23, XC + 0.15, y_vss1 + 0.2)          # source
    via(XC, y_vss1, "m1", "m3")
    y_tg = yL + t_len / 2

    u_tc = TAIL_W / 2 + 0.26                                    # Cnt.e: 0.14 um from the Activ

    def tail_gate(s):
        ubox("poly", s, TAIL_W / 2 + 0.10, u_tc + 0.15, yL + min(t_gates)[0], yL + max(t_gates)[1])
        ubox("poly", s, TAIL_W / 2 + 0.10, u_tc + 0.15, y_tg - 0.15, y_tg + 0.15)
        cut("cont", X(s, u_tc), y_tg, 0.16)
        ubox("m1", s, u_tc - 0.16, u_tc + 0.16, y_tg - 0.16, y_tg + 0.16)
    both(tail_gate)

    # latch NMOS: inner edge near the axis, its source strip (dropping to the xa/xb strap) kept
    # clear of the pair's strips, which rise to the straps from below
    w_ln = Mos(dev["latn"], -1, 0, 0, place=False).width
    u_ln = 1.6
    while min(abs(u_ln + w_ln - 0.15 - u) for u in islands[-1].strips) < 0.5:
        u_ln += 0.05
    lat_n, inv_n = {}, {}
    y_la, y_lb = y_vss1 + 0.4 + BUS_GAP + 0.15, y_vss1 + 0.4 + BUS_GAP + 0.75    # la and lb links, Metal3
    y_vss1b = y_lb + 0.15 + BUS_GAP + 0.4
    yPL = y_vss1b + 0.4 + 0.85                                 # PMOS Activ bottom
    u_pre = 0.3
    # top of the PMOS row, the precharge's bar (la, lb) above it, then the N-well tie under vdd
    pl_top = yPL + max(LATP_W, PRE_W, 0.3)
    y_vdd = pl_top + 0.6 + 0.18 + 0.5 + 0.1

    def nmos_half(s):
        ln = lat_n[s] = Mos(dev["latn"], s, u_ln, yL)
        # source: xa (A) or xb (B), down to its strap; both drops as long as xa's
        ln.strip(0, y_xa - 0.25)
        via(X(s, ln.strips[0]), y_xa if s < 0 else y_xb, "m1", "m2", pad=0.29)
        ln.gate_pad(0, "top")
    both(nmos_half)
    u_lsrc = lat_n[-1].strips[0]

    # PMOS row: precharge of la, latch PMOS, precharge of xa (over the latch NMOS source), inverter PMOS
    lat_p, pre_a, pre_x, inv_p = {}, {}, {}, {}
    w_pre = Mos(dev["pre"], -1, 0, 0, place=False).width
    # the precharge of xa (xb) beside the latch PMOS, its inner strip over the latch NMOS source if room
    u_prex = max(u_lsrc - 0.15, u_ln + Mos(dev["latp"], -1, 0, 0, place=False).width + 0.7)
    u_inv = u_prex + w_pre + 0.7

    def inverters(s):
        n = inv_n[s] = Mos(dev["invn"], s, u_inv, yL)
        p = inv_p[s] = Mos(dev["invp"], s, u_inv, yPL)
        # drain (inner strips) joined straight up; source of the NMOS up to vss
        n.strip(1, yPL + 0.15)
        n.strip(0, y_vss1 + 0.2)
        via(X(s, n.strips[0]), y_vss1, "m1", "m3")
        # gate: the NMOS gate jogs outward past its source strip, the PMOS gate has its pad inset
        u_jog = n.u_out + 0.35
        yj = n.gate_jog(0, "top", u_jog)
        pp = p.gate_pad(0, "bottom")
        ubox("m1", s, u_jog - 0.16, u_jog + 0.16, yj, pp[2] + 0.1)
        ubox("m1", s, pp[0], max(pp[1], u_jog + 0.16), pp[2], pp[3])   # below the PMOS strips
    both(inverters)

    def pmos_half(s):
        lp = lat_p[s] = Mos(dev["latp"], s, u_ln, yPL)
        ln = lat_n[s]
        # drain la (lb): inner strips joined, on up to the precharge's bar
        ubox("m1", s, lp.strips[1] - 0.08, lp.strips[1] + 0.08, ln.y0, pl_top + 0.6)
        # gate lb (la): the two inset pads joined
        gp_n = (ln.gates[0][0] + PAD_INSET, ln.gates[0][1] - PAD_INSET)
        gp_p = (lp.gates[0][0] + PAD_INSET, lp.gates[0][1] - PAD_INSET)
        lp.gate_pad(0, "bottom")
        ubox("m1", s, max(gp_n[0], gp_p[0]), min(gp_n[1], gp_p[1]), ln.top + 0.3, yPL - 0.3)
        # source to vdd
        lp.strip(0, y_vdd)
        # precharge of la: drain (outer strip) to the la bar, source (inner) to vdd, gate ck (bottom)
        pa = pre_a[s] = Mos(dev["pre"], s, u_pre, yPL)
        pa.strip(0, pl_top + 0.6)
        ubox("m1", s, pa.strips[0] - 0.08, lp.strips[1] + 0.08, pl_top + 0.3, pl_top + 0.6)
        pa.strip(1, y_vdd)
        pg = pa.gate_pad(0, "bottom")
        # ck: one Metal2 line from the tail's gate pad up to this precharge's gate pad, via the ck bus
        uc = (pg[0] + pg[1]) / 2
        ubox("m2", s, uc - 0.15, uc + 0.15, y_tg - 0.15, (pg[2] + pg[3]) / 2 + 0.15)
        ubox("m1", s, u_tc - 0.16, uc + 0.16, y_tg - 0.16, y_tg + 0.16)
        cut("via1", X(s, uc), y_tg, 0.19)
        cut("via1", X(s, uc), (pg[2] + pg[3]) / 2, 0.19)
        via(X(s, uc), y_ck, "m2", "m3")
        # precharge of xa (xb): inner strip down to the latch NMOS source, stepping out above its gate pad
        px = pre_x[s] = Mos(dev["pre"], s, u_prex, yPL)
        ln = lat_n[s]
        y_step = ln.top + 0.35
        ubox("m1", s, ln.strips[0] - 0.08, ln.strips[0] + 0.08, ln.strip_mid, y_step + 0.15)
        ubox("m1", s, ln.strips[0] - 0.08, px.strips[1] + 0.08, y_step - 0.15, y_step + 0.15)
        ubox("m1", s, px.strips[1] - 0.08, px.strips[1] + 0.08, y_step - 0.15, px.strip_mid)
        px.strip(0, y_vdd)
        u_jog = px.u_out + 0.35
        yj = px.gate_jog(0, "bottom", u_jog)
        ubox("m2", s, u_jog - 0.15, u_jog + 0.15, y_ck, yj + 0.15)
        cut("via1", X(s, u_jog), yj, 0.19)
        via(X(s, u_jog), y_ck, "m2", "m3")
        # inverter PMOS source to vdd
        inv_p[s].strip(0, y_vdd)
    both(pmos_half)

    # the latch's cross-coupling: la from side A's drains to side B's gates and the A inverter, and back
    def cross(s, yv):
        lp, ln_other = lat_p[s], lat_n[-s]
        u_d = lp.strips[1]
        u_g_other = (max(ln_other.gates[0][0], lat_p[-s].gates[0][0]) +
                     min(ln_other.gates[0][1], lat_p[-s].gates[0][1])) / 2
        u_inv_g = inv_n[s].u_out + 0.35
        via(X(s, u_d), yv, "m1", "m3")
        via(X(-s, u_g_other), yv, "m1", "m3")
        via(X(s, u_inv_g), yv, "m1", "m3")
        box("m3", X(s, u_inv_g + 0.2), yv - 0.15, X(-s, u_g_other + 0.2), yv + 0.15)
    cross(-1, y_la)
    cross(1, y_lb)

    box("m3", 0, y_vss1 - 0.4, W, y_vss1 + 0.4)
    box("m3", 0, y_vss1b - 0.4, W, y_vss1b + 0.4)
    box("m3", 0, y_ck - 0.4, W, y_ck + 0.4)
    label("ck", "m3", 0.3, y_ck)

    # ================= vdd: N-well tie strip under the vdd bus, one N-well for both PMOS rows ==========
    ntap_w = TIE_STRIPS["ntap_vdd"][1]
    top.add(gdstk.Reference(dev["ntap_vdd"], (snap(XC - ntap_w / 2), snap(y_vdd - 0.5))))
    box("m3", 0, y_vdd - 0.5, W, y_vdd + 0.5)
    label("vdd", "m3", 0.3, y_vdd)
    for u in (3.0, inv_p[-1].strips[1] + 1.2):      # clear of the s (r) line crossing on Metal2
        for s in (-1, 1):
            via(X(s, u), y_vdd, "m1", "m3")

    # ================= hold latch: two NOR2, PMOS below (series), NMOS above (parallel) ================
    yHP = y_vdd + 0.5 + 0.55
    w_norp = Mos(dev["norp"], -1, 0, 0, place=False).width
    u_h = inv_p[-1].strips[1] - (w_norp + 0.35)                # the s (r) input pad over the inverter's drain
    norp, norn = {}, {}
    y_cvin0 = pl_top + 0.6 + 0.5 + 0.6                         # Cvin's MIM above the la bar, Metal5 0.5 clear
    H = snap(y_cvin0 + CAP_SIDE + 0.6 + 0.4)
    y_jog = yHP + NORP_W + 0.45
    yHN = y_jog + 1.1
    y_out = yHN + max(NORN_W, 0.3) + 0.3
    y_q, y_qb = y_out + 0.6, y_out + 1.2
    y_vss2 = y_qb + 0.15 + BUS_GAP + 0.5

    def nor_half(s):
        p = norp[s] = Mos(dev["norp"], s, u_h, yHP)
        n = norn[s] = Mos(dev["norn"], s, u_h, yHN)
        # gates: PMOS and NMOS poly meet on a bar in the gap; s (outer) jogs out, the cross input in
        u_s, u_x = max(p.u_out, n.u_out) + 0.35, u_h - 0.35
        for k, u_pad in ((0, u_s), (1, u_x)):
            p.gate_jog(k, "top", u_pad, dy=y_jog - p.top)
            gn = n.gates[k]
            # (the dummy's NMOS gates stop short of the bar, on a bar of their own below the Activ)
            ubox("poly", s, gn[0], gn[1], n.y0 - 0.6 if dummy else y_jog, n.y0)
            ubox("poly", s, min(gn[0], u_pad), max(gn[1], u_pad), y_jog - 0.10, y_jog + 0.10)
        if dummy:
            ubox("poly", s, n.gates[0][0], n.gates[1][1], n.y0 - 0.6, n.y0 - 0.3)
            cut("cont", X(s, (sum(n.gates[0]) + sum(n.gates[1])) / 4), n.y0 - 0.45, 0.16)
        # output: PMOS inner strip and NMOS middle strip, by a Metal1 step above the pads
        p.strip(2, y_jog + 0.6)
        n.strip(1, y_jog + 0.35)
        ubox("m1", s, p.strips[2] - 0.08, n.strips[1] + 0.08, y_jog + 0.35, y_jog + 0.6)
        n.strip(1, y_out + 0.1)
        via(X(s, n.strips[1]), y_out, "m1", "m2", pad=0.29)
        ubox("m2", s, n.strips[1] - 0.15, n.strips[1] + 0.15, y_out, H)   # t (tb) to the top edge
        # PMOS source down to the vdd strip, NMOS sources up to the ptap strip
        p.strip(0, y_vdd)
        n.strip(0, y_vss2)
        n.strip(2, y_vss2)
        # s (r): Metal2 from the inverter's drain up to the outer pad
        ui = inv_p[s].strips[1]
        inv_p[s].strip(1, inv_p[s].top + 0.45)
        via(X(s, ui), inv_p[s].top + 0.35, "m1", "m2", pad=0.29)
        ubox("m2", s, ui - 0.15, ui + 0.15, inv_p[s].top + 0.35, y_jog + 0.15)
        ubox("m2", s, min(ui, u_s) - 0.15, max(ui, u_s) + 0.15, y_jog - 0.15, y_jog + 0.15)
        cut("via1", X(s, u_s), y_jog, 0.19)
        # cross input: Metal2 from its pad up to the cross link
        ubox("m2", s, u_x - 0.15, u_x + 0.15, y_jog - 0.15, y_q if s < 0 else y_qb)
        cut("via1", X(s, u_x), y_jog, 0.19)
    both(nor_half)
    # q (side B's output) to side A's cross input, qb (side A's output) to side B's: Metal3 links
    for s, yv in ((1, y_q), (-1, y_qb)):
        uo, ux = norn[s].strips[1], norp[-s].u_in - 0.35
        via(X(s, uo), yv, "m2", "m3")
        via(X(-s, ux), yv, "m2", "m3")
        box("m3", X(s, uo + 0.2), yv - 0.15, X(-s, ux + 0.2), yv + 0.15)
    label("t", "m2", X(1, norn[1].strips[1]), H - 0.3)
    label("tb", "m2", X(-1, norn[-1].strips[1]), H - 0.3)

    ptap2_w = TIE_STRIPS["ptap_top"][1]
    top.add(gdstk.Reference(dev["ptap_top"], (snap(XC - ptap2_w / 2), snap(y_vss2 - 0.5))))
    box("m3", 0, y_vss2 - 0.5, W, y_vss2 + 0.5)
    for u in (1.0, max(norn[-1].u_out, norp[-1].u_out) + 0.8):   # clear of t, tb and the cross drops
        for s in (-1, 1):
            via(X(s, u), y_vss2, "m1", "m3")

    # one pSD over the comparator's PMOS row (the PCells' own would leave notches under 0.31 um: pSD.b)
    u_psd = inv_p[-1].u_out + 0.18
    box("psd", XC - u_psd, yPL - 0.3, XC + u_psd, pl_top + 0.3)
    # N-well over both PMOS rows and the tie
    u_nw = max(inv_p[-1].u_out, norp[-1].u_out, TIE_STRIPS["ntap_vdd"][1] / 2) + 0.45
    box("nwell", XC - u_nw, yPL - 0.45, XC + u_nw, yHP + NORP_W + 0.4)
    assert yHN - (yHP + NORP_W + 0.4) >= 0.31 + 0.1                          # NW.d

    # Cvin: over the hold latch, its top plate tapped at both lower corners down to the vin bus
    if not dummy:
        top.add(gdstk.Reference(dev["cap"], (snap(cap_x0), snap(y_cvin0))))
    y_tab2 = y_cvin0 - 0.6 - 0.6 - 0.4
    for s in (-1, 1):
        x = X(s, U_VIN)
        box("tm1", x - 0.82, y_tab2 - 0.63, x + 0.82, y_cvin0 + 1.0)
        cut("topvia1", x, y_tab2, 0.42)
        cut("m5", x, y_tab2, 0.80)
        via(x, y_tab2, "m4", "m5")
        box("m4", x - 0.35, y_vin - 0.2, x + 0.35, y_tab2 + 0.2)
        via(x, y_vin, "m3", "m4")
    # vss on Metal4 joins the vss buses and both bottom plates
    for s in (-1, 1):
        x = X(s, U_VSS)
        box("m4", x - 0.35, ctap_plate_top - 1.2, x + 0.35, y_vss2 + 0.5)
        for yv in (y_vss0, y_vss1, y_vss1b, y_vss2):
            via(x, yv, "m3", "m4")
        via(x, ctap_plate_top - 0.8, "m4", "m5")
        via(x, y_vss2, "m4", "m5")
    for u in (4.0, 9.0):
        for s in (-1, 1):
            via(X(s, u), y_vss2, "m3", "m5")

    # ================= latch-up: every N+ region within LU_TIE_MAX of a substrate tie ===================
    ties = [y_vss0, y_vss2]
    for name, y0, y1 in (("pair", yP, yP + PAIR_W / 2), ("latch NMOS", yL, row_l_top), ("NOR NMOS", yHN, yHN + NORN_W)):
        dist = min(max(0.0, y0 - (t + 0.5), (t - 0.5) - y1) for t in ties)
        assert dist < LU_TIE_MAX, f"{name}: {dist:.1f} um from a substrate tie (LU.b)"

    if dummy:
        # the dummy's rails: the buses, and a Metal1 plate over each row's devices and gate contacts,
        # joined to its tie strip and by via stacks to its bus (rows of one type share a plate)
        WIRING = True
        for yb, hw in ((y_vin, 0.5), (y_vss0, 0.5), (y_ck, 0.4), (y_vss1, 0.4), (y_vss1b, 0.4), (y_vdd, 0.5),
                       (y_vss2, 0.5)):
            box("m3", 0, yb - hw, W, yb + hw)
        u_nor = max(norp[-1].u_out, norn[-1].u_out) + 0.35 + 0.16           # the NOR's outer gate pad
        u_n = max(u_dum_out + w_dum, inv_n[-1].u_out + 0.35 + 0.16) + 0.15
        u_p = max(inv_p[-1].u_out, u_nor) + 0.15
        box("m1", XC - u_n, y_vss0 - 0.3, XC + u_n, y_vss1 + 0.4)       # pair, tail, latch and inverter NMOS
        box("m1", XC - u_p, yPL - 0.55, XC + u_p, y_jog + 0.16)          # both PMOS rows and the N-well tie
        box("m1", XC - u_nor, yHN - 0.6, XC + u_nor, y_vss2 + 0.3)      # NOR NMOS, above the PMOS plate
        assert (yHN - 0.6) - (y_jog + 0.16) >= M1_WIDE_SPACE                 # M1.e between the plates
        cut("cont", XC, y_tg, 0.16)        # the tail pair's middle diffusion (uncontacted in the slice) to vss
        for yb in (y_vss0, y_vss1, y_vdd, y_vss2):
            for u in (2.0, 6.0):
                for s in (-1, 1):
                    via(X(s, u), yb, "m1", "m3")

    top.flatten()
    # ================= no fill (MR2): the kit's no-fill layers over the whole pitch box ==============
    # The comparator, the stubs and the ladder lie inside it; the boxes of slices and dummies tile edge
    # to edge, so the array is one no-fill region (nofill_shapes).
    # the segment's footprint stays clear in the dummy too, where the array places Rtop
    seg = (r_x0 - 0.43, r_top - RSEG_W, r_x0 + RSEG_L + 0.43, r_top)
    for poly in nofill_shapes(top, 0, W, H, keep_out=[seg]):
        top.add(poly)

    lib = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    lib.add(top)
    out = DUMMY_GDS if dummy else OUT_GDS
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"{top.name}: {W:g} x {H:g} um -> {out.relative_to(ROOT)}")
    if dummy:
        return
    # where the ports meet the slice's edges, for the array that tiles it
    x_t, x_tb = X(1, norn[1].strips[1]), X(-1, norn[-1].strips[1])
    for port, edge, layer, a, b in (
            ("tap_lo", "left", "Metal2", y_r0, y_r1), ("tap", "right", "Metal2", y_r0, y_cur),
            ("vin", "left, right", "Metal3", y_vin - 0.5, y_vin + 0.5),
            ("vss", "left, right", "Metal3", y_vss0 - 0.5, y_vss0 + 0.5),
            ("ck", "left, right", "Metal3", y_ck - 0.4, y_ck + 0.4),
            ("vss", "left, right", "Metal3", y_vss1 - 0.4, y_vss1 + 0.4),
            ("vss", "left, right", "Metal3", y_vss1b - 0.4, y_vss1b + 0.4),
            ("vdd", "left, right", "Metal3", y_vdd - 0.5, y_vdd + 0.5),
            ("vss", "left, right", "Metal3", y_vss2 - 0.5, y_vss2 + 0.5),
            ("tb", "top", "Metal2", x_tb - 0.15, x_tb + 0.15), ("t", "top", "Metal2", x_t - 0.15, x_t + 0.15)):
        print(f"  {port:7s} {edge:12s} {layer}  {'x' if edge == 'top' else 'y'} {snap(a):7.3f} .. {snap(b):7.3f}")


def main():
    dev = read_kit_devices()
    draw(dev)
    draw(dev, dummy=True)


if __name__ == "__main__":
    sys.exit(main())
