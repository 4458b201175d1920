"""Known-answer tests of pyrac.tables and of the error budget's formulas; one short ngspice run."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pyrac import tables

ROOT = Path(__file__).resolve().parents[1]


def load_budget():
    spec = importlib.util.spec_from_file_location("error_budget", ROOT / "scripts" / "error_budget.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_vt_constant_current_on_exponential():
    # ID = 1 uA x exp((VGS - 0.4)/0.05) for W/L = 10: 100 nA x 10 = 1 uA is reached at 0.4 V
    vgs = np.linspace(0, 1.2, 241)
    i_d = 1e-6 * np.exp((vgs - 0.4) / 0.05)
    assert tables.vt_cc(vgs, i_d, 10.0, 1.0) == pytest.approx(0.4, abs=1e-9)


def test_vt_constant_current_outside_sweep_fails():
    vgs = np.linspace(0, 1.2, 25)
    with pytest.raises(ValueError):
        tables.vt_cc(vgs, 1e-12 * np.ones_like(vgs) + 1e-15 * vgs, 1.0, 1.0)


def test_crossing_interpolates_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert tables.crossing(t, v, 0.6, rising=True) == pytest.approx(0.6)
    assert tables.crossing(t, v, 0.6, rising=False) == pytest.approx(2.4)
    with pytest.raises(ValueError):
        tables.crossing(t, v, 0.6, rising=True, after=1.0)


def test_budget_formulas():
    eb = load_budget()
    # slowest ladder mode: 1/(2(1 - cos(pi/16))) = 26.03
    assert eb.tau1(4000.0, 2.0) == pytest.approx(26.03 * 8.0, rel=1e-3)
    # mid tap of a 16-segment ladder: LSB x sigma_R x 2
    assert eb.tap_sigma(0.01, 8) == pytest.approx(31.25 * 0.01 * 2)
    # residual by hand: tau1 = 300 ns, Q/Ctap = 50 mV, T = 1 us, Th = 100 ns
    want = 1.27 * 50 * (math.exp(-3) - math.exp(-10 / 3)) / (1 - math.exp(-10 / 3))
    assert eb.residual(100.0, 2.0, 300.0) == pytest.approx(want)
    # square cmim of 2 pF at 1.5 fF/um2 and 0.04 fF/um
    s = eb.cmim_side(2000.0, 1.5, 0.04)
    assert 1.5 * s * s + 0.16 * s == pytest.approx(2000.0)


def test_budget_reads_kit_coefficients():
    k = load_budget().read_kit()
    for key in ("avt_nmos", "avt_pmos", "smm_rsh", "carea_cap_typ", "cjsw", "cox_n"):
        assert k[key] > 0
    assert k["carea_cap_wcs"] > k["carea_cap_typ"] > k["carea_cap_bcs"]
    assert k["rsh_res_wcs"] > k["rsh_res_typ"] > k["rsh_res_bcs"]


def test_ngspice_sweep_nmos(tmp_path):
    sw = tables.mos_sweep(tmp_path, "nmos", "tt", 0.0, ls=(1.0,))
    r = sw[1.0]
    gmid = r["gm"] / r["id"]
    assert 20 < gmid.max() < 40                      # weak inversion: 1/(n UT)
    assert 0.05 < tables.vt_cc(r["vgs"], r["id"], 1.0, 1.0) < 0.6
    m = r["id"] > 1e-8
    g_num = np.gradient(r["id"], r["vgs"])
    assert np.max(np.abs(g_num[m][1:-1] / r["gm"][m][1:-1] - 1)) < 0.03
    assert np.all(r["cgg_tot"] > r["cgg"])           # overlaps included


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(RuntimeError):
        tables.run_deck(tmp_path, "broken", "* broken\nX1 a b nosuchsubckt\n.control\nop\n"
                        "wrdata out.dat v(a)\n.endc\n.end\n", ["out.dat"])
