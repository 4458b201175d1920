"""scripts/macro_loads.py, the t and ckb loads of the drawn macro against the benches' (design review
MR4): SPICE numbers, the capacitance summed on a net of an extracted netlist, the bench's capacitors,
and what it refuses. Small netlists stand for signoff's extractions.

    .venv/bin/python -m pytest tests/test_macro_loads.py
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("macro_loads", ROOT / "scripts" / "macro_loads.py")
macro_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_loads)

EXTRACTED = """\
* pyrac, extracted
.subckt pyrac VIN VSS
X0 t1 xcore_ck VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 t1 VSS 2.5f
C1 t1 t2 1e-15
C2 ckb VSS 0.5f
+
C3 t2 VSS 3fF
.ends
"""


def test_values_in_farads():
    assert macro_loads.value("1.5f") == pytest.approx(1.5e-15)
    assert macro_loads.value("2e-15") == pytest.approx(2e-15)
    assert macro_loads.value("3fF") == pytest.approx(3e-15)
    assert macro_loads.value("0.1p") == pytest.approx(1e-13)
    with pytest.raises(macro_loads.LoadError):
        macro_loads.value("w=1u")


def test_net_caps_counts_a_coupling_on_both_nets(tmp_path):
    path = tmp_path / "pyrac.spice"
    path.write_text(EXTRACTED)
    caps = macro_loads.net_caps(path)
    assert caps["t1"] == pytest.approx(3.5e-15)
    assert caps["t2"] == pytest.approx(4e-15)
    assert caps["ckb"] == pytest.approx(0.5e-15)
    assert "xcore_ck" not in caps


def test_an_extraction_without_capacitors_is_refused(tmp_path):
    path = tmp_path / "pyrac.spice"
    path.write_text(".subckt pyrac a b\nX0 a b b b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(macro_loads.LoadError):
        macro_loads.net_caps(path)
    with pytest.raises(macro_loads.LoadError):
        macro_loads.net_caps(tmp_path / "missing.spice")


def test_the_benches_carry_every_t_and_ckb():
    loads = macro_loads.bench_loads()
    for net in macro_loads.NETS:
        assert loads[net] > 0, net
