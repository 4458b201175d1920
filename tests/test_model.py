"""Known-answer tests of the converter model (pyrac.model) and of the block runs' readers
(pyrac.blockruns, benches/model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from pyrac import blockruns, measure, model
from pyrac.blockruns import BlockRunError

ROOT = Path(__file__).resolve().parent.parent
LSB = measure.LSB
TAPS = measure.ideal_taps()
GRID = np.arange(0, 41) * 0.25e-9          # charge grid, 0 to 10 ns


def table(q_tap=lambda d: 0 * GRID, q_vin=lambda d: 0 * GRID, k=8):
    """One comparator's charge table over its whole scale, charges given as functions of delta."""
    ds = np.arange(1 - k, N_TAPS - k + 1, dtype=float)
    return ds, np.array([q_tap(d) for d in ds]), np.array([q_vin(d) for d in ds])


N_TAPS = 15


def blocks(**over):
    """A converter with no errors: ideal taps, no kick, no noise, samples at the clock edge."""
    b = {"refp_v": measure.REFP, "refn_v": measure.REFN, "rsrc_ohm": 1000.0, "lsb_v": LSB,
         "r_seg_ohm": 4000.0, "r_seg_coef": np.array([0.0, 4000.0]), "sigma_r": 0.0,
         "c_tap_f": 2e-12, "c_vin_f": 2e-12, "t_ap_s": np.zeros(15), "sigma_n_v": 0.0,
         "t0_s": np.full(15, 20e-9), "tau_s": 1e-9, "od_ref_v": 1e-3, "window_s": 100e-9,
         "q_time_s": GRID, "q_tables": [table(k=k) for k in range(1, 16)],
         "os_coef": np.zeros(3), "os_sigma_v": 0.0}
    b.update(over)
    return b


# ---------------------------------------------------------------------------
# conversion of the record

def test_instance_without_errors_gives_the_ideal_sndr():
    sndr, late = model.instance_sndr(TAPS, blocks(), np.random.default_rng(1))
    assert round(sndr, 3) == 26.105
    assert sndr == pytest.approx(measure.sndr(measure.ideal_codes()), abs=1e-12)
    assert late == 0


@pytest.mark.parametrize("k, x", [(8, 0.4), (3, -0.7), (15, 0.3), (1, -0.25)])
def test_moved_trip_point_changes_exactly_its_codes(k, x):
    trips = TAPS.copy()
    trips[k - 1] += x * LSB
    # no vin low pass here (c_vin 0): vin is the source's sine
    codes, _ = model.convert(trips, blocks(c_vin_f=0.0), np.random.default_rng(1))
    vin = measure.sine_samples()
    lo, hi = sorted((TAPS[k - 1], trips[k - 1]))
    between = (vin > lo) & (vin <= hi)
    assert between.any(), "the record must cross the moved span"
    expect = measure.ideal_codes() - np.sign(x) * between
    np.testing.assert_array_equal(codes, expect)


def test_sampling_instant_shifts_the_sine():
    # comparator k sampling t_ap later sees the sine 2 pi fin t_ap further on
    t_ap = np.linspace(0, 30e-9, 15)
    v = model.inputs(blocks(t_ap_s=t_ap, c_vin_f=0.0))
    n = np.arange(64)[:, None]
    want = 0.8 + 0.25 * np.sin(2 * np.pi * 31 / 64 * n + math.pi / 64 + 2 * np.pi * model.F_IN * t_ap)
    np.testing.assert_allclose(v, want, atol=1e-12)


def test_vin_low_pass_lags_and_shrinks_the_sine():
    # rsrc 1 kohm and 15 x 2 pF: tau 30 ns; at 484.375 kHz w tau = 0.0913, so the sine is 0.41 %
    # smaller and lags by 5.22 degrees, the same as sampling 29.9 ns earlier
    v = model.inputs(blocks())
    w_tau = 2 * np.pi * model.F_IN * 30e-12 * 1000
    assert w_tau == pytest.approx(0.0913, abs=1e-4)
    n = np.arange(64)[:, None]
    # every comparator alike (t_ap 0): one column repeated fifteen times
    want = np.repeat(0.8 + 0.25 / math.sqrt(1 + w_tau**2) * np.sin(
        2 * np.pi * 31 / 64 * n + math.pi / 64 - math.atan(w_tau)), 15, axis=1)
    np.testing.assert_allclose(v, want, atol=1e-12)
    assert math.atan(w_tau) / (2 * np.pi * model.F_IN) == pytest.approx(29.9e-9, rel=2e-3)


def test_late_decision_is_counted():
    # tau 10 ns, t0 20 ns: a decision is late below 1 mV x exp(-8) = 0.34 uV of overdrive
    b = blocks(tau_s=10e-9, c_vin_f=0.0)
    vin = measure.sine_samples()
    trips = TAPS.copy()
    trips[7] = vin[5] - 0.1e-6           # sample 5 overdrives comparator 8 by 0.1 uV
    _, late = model.convert(trips, b, np.random.default_rng(1))
    od = np.abs(vin[:, None] - trips[None, :])
    assert late == np.count_nonzero(od < 1e-3 * math.exp(-8)) >= 1


# ---------------------------------------------------------------------------
# the 5th percentile

def test_p5_picks_the_11th_lowest_ascending_and_descending():
    values = 20.0 + 0.01 * np.arange(200) ** 1.5       # unequal
    assert model.p5(values) == values[10]
    assert model.p5(values[::-1]) == values[10]
    rng = np.random.default_rng(3)
    assert model.p5(rng.permutation(values)) == values[10]


@pytest.mark.parametrize("bad", [np.arange(199.0), np.arange(201.0),
                                 np.where(np.arange(200) == 7, np.nan, np.arange(200.0))])
def test_p5_raises_on_other_counts_and_nan(bad):
    with pytest.raises(ValueError):
        model.p5(bad)


# ---------------------------------------------------------------------------
# ladder and offsets

def test_loaded_taps_with_rsrc_at_both_ends():
    r = np.full(16, 4000.0)
    taps = model.loaded_taps(r, 1.05, 0.55, 1000.0)
    assert taps[0] == pytest.approx(0.55 + 0.5 * 5000 / 66000, abs=1e-12)
    assert taps[14] == pytest.approx(1.05 - 0.5 * 5000 / 66000, abs=1e-12)
    np.testing.assert_allclose(model.loaded_taps(r, 1.05, 0.55, 0.0), TAPS, atol=1e-12)


def test_tap_sigma_of_an_unloaded_ladder():
    # rsrc 0: sigma_k = LSB sigma_R sqrt(k (16 - k) / 16)
    b = blocks(rsrc_ohm=0.0, sigma_r=0.01)
    k = np.arange(1, 16)
    np.testing.assert_allclose(model.tap_sigma(b), LSB * 0.01 * np.sqrt(k * (16 - k) / 16), rtol=1e-4)


def test_offset_fit_pools_one_sigma():
    v = np.repeat(TAPS, 3)
    coef = np.array([0.02, -0.01, 3e-3])
    res = np.tile([-1e-3, 0.0, 1e-3], 15)
    got, sigma = model.offset_fit(v, np.polyval(coef, v) + res)
    np.testing.assert_allclose(got, coef, atol=1e-9)
    assert sigma == pytest.approx(math.sqrt(30 * 1e-6 / 42), rel=1e-9)


# ---------------------------------------------------------------------------
# the kick

def test_step_response_of_one_rc():
    # a constant current I drawn from t = 0 out of R || C: v(t) = -I R (1 - exp(-t / RC))
    r, c, i = 2000.0, 1e-12, 5e-6
    q = i * GRID
    for t in (0.1e-9, 1.3e-9, 6.05e-9):
        v = model.step_response([[1 / r]], [c], GRID, q[None, :], t)[0]
        assert v == pytest.approx(-i * r * (1 - math.exp(-t / (r * c))), rel=1e-9)


def test_kick_sign_and_size_from_vin_dip():
    # only the vin sides draw: 15 comparators at I each into rsrc || 15 Cvin. VIN dips by
    # 15 I rsrc (1 - exp(-t / (rsrc 15 Cvin))) at t_ap; the comparator must see vin that much
    # higher to trip: kick = +dip.
    i = 1e-6
    t_ap = np.full(15, 4e-9)
    b = blocks(t_ap_s=t_ap, q_tables=[table(q_vin=lambda d: i * GRID, k=k) for k in range(1, 16)])
    dip = 15 * i * 1000 * (1 - math.exp(-4e-9 / (1000 * 15 * 2e-12)))
    np.testing.assert_allclose(model.kick(b, TAPS), dip, rtol=1e-9)
    assert dip > 0


def test_kick_sign_and_size_from_tap_dip():
    # only tap 8 draws (a charge step at the start); the ladder's response is the comparator's
    # trip point moving down by the tap's dip: kick_8 = dv_tap8 < 0
    q = np.where(GRID > 0, 20e-15, 0.0)

    def qt(k):
        return lambda d: q if (k == 8 and d == 0) else 0 * GRID

    b = blocks(t_ap_s=np.full(15, 0.25e-9), q_tables=[table(q_tap=qt(k), k=k) for k in range(1, 16)])
    kick = model.kick(b, TAPS)
    g, c = model.ladder_network(b)
    tap8 = np.zeros((15, GRID.size))
    tap8[7] = q
    assert kick[7] == pytest.approx(model.step_response(g, c, GRID, tap8, 0.25e-9)[7], rel=1e-12)
    # a charge step seen after one grid step: nearly the whole q / Ctap, a dip
    assert -20e-15 / 2e-12 < kick[7] < -0.95 * 20e-15 / 2e-12
    assert np.all(np.delete(kick, 7) <= 0)


def test_kick_reads_charges_at_the_taps_distance():
    # charges linear in delta: the vin side of comparator j draws (1 + delta/10) q0 at the edge
    t_ap = np.full(15, 1e-9)
    q0 = np.where(GRID > 0, 1e-15, 0.0)
    b = blocks(t_ap_s=t_ap, q_tables=[table(q_vin=lambda d: (1 + d / 10) * q0, k=k) for k in range(1, 16)])
    k = np.arange(1, 16)
    total = np.array([np.sum(1 + (kk - k) / 10) for kk in k]) * 1e-15
    tau = 1000 * 15 * 2e-12
    # the step is drawn over the first 0.25 ns at a constant current
    h = 0.25e-9
    dip = total / h * 1000 * (1 - math.exp(-h / tau)) * math.exp(-(1e-9 - h) / tau)
    np.testing.assert_allclose(model.kick(b, TAPS), dip, rtol=1e-9)


def test_kick_raises_outside_the_charge_runs():
    b = blocks()
    far = TAPS.copy()
    far[14] += 2 * LSB
    with pytest.raises(ValueError):
        model.kick(b, far)


# ---------------------------------------------------------------------------
# block runs: missing or garbled figures raise

def test_printed_value_missing_raises():
    out = ["i(vlo0) = 6.9e-06\n"]
    assert blockruns._printed(out, ["i(vlo0)"])[0] == 6.9e-06
    with pytest.raises(BlockRunError):
        blockruns._printed(out, ["i(vlo0)", "i(vlo1)"])


@pytest.mark.parametrize("line", ["i(vlo0) = 6.9e-0.6\n", "i(vlo0) = nan\n", "i(vlo0) = \n",
                                  "i(vlo0) = inf\n"])
def test_printed_value_garbled_raises(line):
    with pytest.raises(BlockRunError):
        blockruns._printed([line], ["i(vlo0)"])


def fake_plot(drop=None, garble=None):
    """A transient of the 45-slice block where every slice's outp rises 20 ns after its ck."""
    t = np.linspace(0, 60e-9, 601)
    vdd = 1.2
    cols = {"time": t, "v(vdd)": np.full_like(t, vdd)}
    for g in range(3):
        cols[f"v(ck{g})"] = np.where(t > 6e-9, vdd, 0.0)
    for j in range(45):
        cols[f"v(x{j}.outp)"] = np.where(t > 26e-9, vdd, 0.0)
        cols[f"v(x{j}.outn)"] = np.zeros_like(t)
        cols[f"v(x{j}.xcmp_la)"] = np.where(t > 26e-9, 0.0, vdd)
        cols[f"v(x{j}.xcmp_lb)"] = np.full_like(t, vdd)
    if garble:
        cols[garble] = cols[garble].copy()
        cols[garble][300] = np.nan
    if drop:
        del cols[drop]
    return {"names": list(cols), "data": np.stack(list(cols.values()), axis=1)}


class FakeBlock(blockruns.Block):
    def __init__(self):
        self.names = {n: f"xcmp_{n}" for n in ("la", "lb", "xa", "xb")}


def test_decisions_read_from_a_whole_plot():
    dec, tdec = FakeBlock().decisions(fake_plot())
    assert np.all(dec == 1)
    np.testing.assert_allclose(tdec, 20e-9, atol=0.2e-9)


@pytest.mark.parametrize("drop, garble", [("v(x17.outn)", None), ("v(ck2)", None),
                                          (None, "v(x3.outp)")])
def test_decisions_with_a_missing_or_garbled_vector_raise(drop, garble):
    with pytest.raises(BlockRunError):
        FakeBlock().decisions(fake_plot(drop, garble))


def test_charge_tables_lacking_a_delta_raise():
    k = blockruns.slice_taps()
    q = np.zeros((2, 45, GRID.size))
    runs = [(kk, d, GRID * 0, GRID * 0) for kk in range(1, 16) for d in blockruns.delta_grid(kk)]
    assert len(blockruns.charge_tables(k, q, runs)) == 15
    with pytest.raises(BlockRunError):
        blockruns.charge_tables(k, q, runs[:-1])


def test_decision_fit_known_answer_and_too_few_points():
    k = blockruns.slice_taps()
    trips = measure.REFN + k * LSB
    trials = []
    for od in (8e-3, -4e-3, 2e-3, -1.5e-3, 0.5e-3):
        tdec = 15e-9 + 0.01e-9 * k + 1.5e-9 * np.log(1e-3 / abs(od))
        trials.append((trips + od, None, tdec, None))
    t0, tau, used = blockruns.decision_fit(trials, trips, k)
    assert tau == pytest.approx(1.5e-9, rel=1e-9)
    np.testing.assert_allclose(t0, 15e-9 + 0.01e-9 * np.arange(1, 16), rtol=1e-9)
    assert used == 180                   # 0.5 mV is outside the fit's range
    with pytest.raises(BlockRunError):
        blockruns.decision_fit(trials[:1], trips, k)


def test_bench_prints_no_figure_that_is_nan():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import model as bench
    finally:
        sys.path.pop(0)
    b = blocks(sigma_r=0.01, os_sigma_v=2e-3, noise_v=1e-4, t_int_s=10e-9, fit_points=100,
               transients=14, q_c=np.full(15, 8e-15), sigma_n_v=1e-4)
    result = model.run(b, np.random.default_rng(1))
    labels = dict(bench.figures(b, result))
    assert labels["sndr_p5_db"] == result["sndr_p5_db"]
    b["c_vin_f"] = math.nan
    with pytest.raises(ValueError):
        bench.figures(b, result)
