"""The macro's pin list (cells/pyrac.pins): one row a pin shape, read and checked.

Every view that names the macro's pins takes them from here: the layout's pin shapes and labels,
the LEF's directions and uses, the Verilog black box and the Liberty. A supply strapped more than
once has a row for each strap.
"""
from typing import NamedTuple
from pathlib import Path

PINS = Path(__file__).resolve().parent.parent / "cells/pyrac.pins"
COLUMNS = ("name", "direction", "use", "domain", "layer", "edge", "offset")
DIRECTIONS = {"input", "output", "inout"}
USES = {"signal", "analog", "power", "ground"}
# the layer whose preferred direction leaves each edge (vertical Metal2, horizontal Metal3)
EDGE_LAYER = {"top": "Metal2", "bottom": "Metal2", "left": "Metal3", "right": "Metal3", "strap": "TopMetal1"}
GRID = 3.36            # pin centres: a multiple of the stock 0.42 um and the encoder's 0.48 um tracks


class PinError(ValueError):
    pass


class Pin(NamedTuple):
    name: str
    direction: str
    use: str
    domain: str
    layer: str
    edge: str
    offset: float

    @property
    def supply(self):
        return self.use in ("power", "ground")


def parse(text, where="pin list"):
    """[Pin] of a pin list's text, in its order; raises PinError on any row it cannot take."""
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PinError(f"{where}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            row["offset"] = float(row["offset"])
        except ValueError:
            raise PinError(f"{where}:{number}: offset {row['offset']!r} is not a number") from None
        pin = Pin(**row)
        check(pin, f"{where}:{number}")
        pins.append(pin)
    if not pins:
        raise PinError(f"{where}: no pins")
    first = {}
    for pin in pins:
        other = first.setdefault(pin.name, pin)
        if other is not pin and not (pin.supply and other[:-1] == pin[:-1]):
            raise PinError(f"{where}: {pin.name} is listed twice, and not as straps of one supply")
    for pin in pins:
        if pin.domain not in {p.name for p in pins if p.supply}:
            raise PinError(f"{where}: {pin.name}'s domain {pin.domain} is no supply of the list")
    return pins


def check(pin, where):
    if pin.direction not in DIRECTIONS:
        raise PinError(f"{where}: direction {pin.direction!r}")
    if pin.use not in USES:
        raise PinError(f"{where}: use {pin.use!r}")
    if pin.edge not in EDGE_LAYER:
        raise PinError(f"{where}: edge {pin.edge!r}")
    if pin.supply != (pin.edge == "strap"):
        raise PinError(f"{where}: {pin.name} is a {pin.use} pin on edge {pin.edge}")
    if pin.layer != EDGE_LAYER[pin.edge]:
        raise PinError(f"{where}: {pin.name} on {pin.layer}, not {EDGE_LAYER[pin.edge]}, leaves the {pin.edge} edge")
    if not pin.supply and abs(pin.offset / GRID - round(pin.offset / GRID)) > 1e-6:
        raise PinError(f"{where}: {pin.name} at {pin.offset} um is off the {GRID} um grid")


def read(path=PINS):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def ports(pins):
    """The macro's ports in the list's order, each once: [(name, direction, use)]."""
    seen, out = set(), []
    for pin in pins:
        if pin.name not in seen:
            seen.add(pin.name)
            out.append((pin.name, pin.direction, pin.use))
    return out
