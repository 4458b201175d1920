"""The macro's pin list and its reader."""
import pytest

from pyrac import pins

GOOD = """
# name direction use domain layer edge offset
VIN   input  analog VDDA Metal3    left  40.32
D0    output signal VDDD Metal2    top   110.88
VDDA  inout  power  VDDA TopMetal1 strap 8.0
VDDD  inout  power  VDDD TopMetal1 strap 24.0
VSS   inout  ground VSS  TopMetal1 strap 36.0
VSS   inout  ground VSS  TopMetal1 strap 676.0
"""


def test_reads_rows_in_order():
    rows = pins.parse(GOOD)
    assert [p.name for p in rows] == ["VIN", "D0", "VDDA", "VDDD", "VSS", "VSS"]
    assert rows[0] == pins.Pin("VIN", "input", "analog", "VDDA", "Metal3", "left", 40.32)
    assert pins.ports(rows) == [("VIN", "input", "analog"), ("D0", "output", "signal"),
                                ("VDDA", "inout", "power"), ("VDDD", "inout", "power"),
                                ("VSS", "inout", "ground")]


@pytest.mark.parametrize("old, new", [
    ("left  40.32", "left  40.33"),                   # off the 3.36 um grid
    ("Metal3    left", "Metal2    left"),             # a side pin on the vertical layer
    ("Metal2    top", "Metal3    top"),               # a top pin on the horizontal layer
    ("output signal VDDD", "output signal VDDX"),     # a domain that is no supply
    ("D0    output", "D0    outward"),                # an unknown direction
    ("TopMetal1 strap 24.0", "TopMetal1 top 24.0"),   # a supply as a signal pin
    ("analog VDDA Metal3    left  40.32", "analog VDDA Metal3 left"),   # a field missing
])
def test_refuses_a_bad_row(old, new):
    assert old in GOOD
    with pytest.raises(pins.PinError):
        pins.parse(GOOD.replace(old, new, 1))


def test_refuses_a_signal_twice():
    with pytest.raises(pins.PinError):
        pins.parse(GOOD + "D0 output signal VDDD Metal2 top 120.96\n")


def test_refuses_an_empty_or_missing_list(tmp_path):
    with pytest.raises(pins.PinError):
        pins.parse("# only a comment\n")
    with pytest.raises(pins.PinError):
        pins.read(tmp_path / "absent.pins")


def test_project_list_is_whole():
    rows = pins.read()
    names = {p.name for p in rows}
    assert names == {"VIN", "REFP", "REFN", "CLK", "RST_N", "D0", "D1", "D2", "D3", "VDDA", "VDDD", "VSS"}
    assert {p.name for p in rows if p.edge == "strap"} == {"VDDA", "VDDD", "VSS"}
