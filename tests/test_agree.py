"""Known-answer tests of the agreement bench's search and static codes (benches/agree.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402
from pyrac import measure  # noqa: E402

TIME = np.linspace(0, 100e-9, 2001)


def comparator(trip, gain=2.0, tau=1.2e-9, start=10e-9, early=1e-3, saturation=1.2):
    """A made-up comparator: its latch difference grows as (x - trip) e^(t/tau) from start, on
    top of an early transient that does not depend on x, and saturates at the rails; the hold
    latch sets when x is above trip. Returns run(x) for find_trip and the list of trials."""
    seen = []

    def run(x):
        grow = np.where(TIME > start, np.exp((TIME - start) / tau), 1.0)
        linear = gain * (x - trip) * grow + early * np.exp(-TIME / 5e-9) * (TIME > 5e-9)
        diff = saturation * np.tanh(linear / saturation)
        seen.append(x)
        return agree.Trial(x, bool(x > trip), TIME, diff)

    return run, seen


@pytest.mark.parametrize("trip", [1.3e-3, -0.64e-3, -8e-6, 0.0, 3.7e-3, -9.1e-3])
def test_find_trip_brackets_the_trip_point(trip):
    run, seen = comparator(trip)
    middle, below, above, count = agree.find_trip(run)
    assert below <= trip < above
    assert above - below <= 2 * agree.RESOLUTION
    assert middle == pytest.approx((below + above) / 2)
    assert count == len(seen)
    # the interpolation saves most of the eleven trials that a bisection from 2 mV steps needs
    assert count <= 6


def test_find_trip_bisects_without_latch_information():
    # a latch difference that says nothing (zero until it jumps to the rails): halving only
    trip = 0.7e-3

    def run(x):
        diff = np.where(TIME > 30e-9, 1.2 if x > trip else -1.2, 0.0)
        return agree.Trial(x, bool(x > trip), TIME, diff)

    middle, below, above, count = agree.find_trip(run)
    assert below <= trip < above and above - below <= 2 * agree.RESOLUTION
    assert count == 2 + int(np.ceil(np.log2(agree.FIRST_STEP / (2 * agree.RESOLUTION))))


def test_find_trip_fails_beyond_limit():
    run, _ = comparator(50e-3)
    with pytest.raises(ValueError, match="beyond"):
        agree.find_trip(run)


def test_find_trip_fails_after_max_trials():
    run, seen = comparator(1.3e-3)
    with pytest.raises(ValueError, match="after 3 trials"):
        agree.find_trip(run, max_trials=3)
    assert len(seen) == 3


def test_interpolate_two_linear_trials():
    # no early transient, no saturation: the zero of two straight lines
    trip = 0.4e-3
    run, _ = comparator(trip, early=0.0, saturation=1e3)
    a, b = run(0.0), run(-1.0e-3)
    assert agree.interpolate(a, b) == pytest.approx(trip, abs=1e-9)
    # swapped order, same answer
    assert agree.interpolate(b, a) == pytest.approx(trip, abs=1e-9)


def test_interpolate_gives_none_when_the_trials_cannot_be_told_apart():
    a = agree.Trial(0.0, True, TIME, np.zeros(TIME.size))
    b = agree.Trial(1e-3, True, TIME, np.zeros(TIME.size))
    assert agree.interpolate(a, b) is None
    c = agree.Trial(1e-3, True, TIME, np.full(TIME.size, 1.2))
    assert agree.interpolate(a, c) is None


def test_static_codes_of_ideal_trip_points_are_the_ideal_record():
    taps = measure.ideal_taps()
    np.testing.assert_array_equal(agree.static_codes(taps, measure.REFP, measure.REFN),
                                  measure.ideal_codes())


def test_static_codes_follow_one_moved_trip_point():
    # trip 8 (tap 0.80 V) moved up by half an LSB: the samples between 0.80 and 0.8156 V fall
    # from code 8 to code 7, and no other sample moves
    taps = measure.ideal_taps()
    samples = measure.sine_samples()
    moved = taps.copy()
    moved[7] += measure.LSB / 2
    codes = agree.static_codes(moved, measure.REFP, measure.REFN)
    ideal = measure.ideal_codes()
    changed = np.flatnonzero(codes != ideal)
    expected = np.flatnonzero((samples > taps[7]) & (samples <= moved[7]))
    assert expected.size > 0
    np.testing.assert_array_equal(changed, expected)
    assert np.all(ideal[changed] == 8) and np.all(codes[changed] == 7)


@pytest.mark.parametrize("trips", [np.full(14, 0.8), np.append(measure.ideal_taps()[:-1], np.nan)])
def test_static_codes_fail_on_missing_trip_points(trips):
    with pytest.raises(ValueError):
        agree.static_codes(trips, measure.REFP, measure.REFN)


def test_bench_stops_before_simulating_without_the_model(monkeypatch, tmp_path):
    monkeypatch.setattr(agree, "MODEL_MODULES", ("pyrac.nomodel",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="pyrac.nomodel"):
        agree.main()
    assert list(tmp_path.iterdir()) == []


class FakeModel:
    """Block runs and model of a converter whose record is the ideal one, for model_side."""

    def __init__(self, late=0, convert_sndr_offset=0):
        self.late, self.shift = late, convert_sndr_offset

    def dynamic_terms(self, work_dir, header, netlist, vdd):
        return {"vdd": vdd}

    def kick(self, blocks, taps):
        return np.full(15, 1e-3)

    def convert(self, trips, blocks, rng):
        codes = measure.ideal_codes().copy()
        codes[0] += self.shift
        return codes, self.late

    def instance_sndr(self, trips, blocks, rng):
        return measure.sndr(measure.ideal_codes()), self.late


@pytest.fixture
def fake_model(monkeypatch):
    def install(model):
        monkeypatch.setitem(sys.modules, "pyrac.blockruns", model)
        monkeypatch.setitem(sys.modules, "pyrac.model", model)
        import pyrac
        monkeypatch.setattr(pyrac, "blockruns", model, raising=False)
        monkeypatch.setattr(pyrac, "model", model, raising=False)
    return install


def test_model_side_adds_the_kick_to_taps_and_offsets(fake_model):
    fake_model(FakeModel(late=2))
    taps, offsets = measure.ideal_taps(), np.linspace(-2e-3, 2e-3, 15)
    trips, kick, codes, sndr, late = agree.model_side(taps, offsets, None, None, None, 1.2, 1)
    np.testing.assert_allclose(trips, taps + offsets + 1e-3)
    np.testing.assert_allclose(kick, 1e-3)
    np.testing.assert_array_equal(codes, measure.ideal_codes())
    assert sndr == pytest.approx(measure.sndr(measure.ideal_codes())) and late == 2


def test_model_side_fails_when_convert_and_instance_sndr_disagree(fake_model):
    fake_model(FakeModel(convert_sndr_offset=1))
    with pytest.raises(ValueError, match="not model.instance_sndr"):
        agree.model_side(measure.ideal_taps(), np.zeros(15), None, None, None, 1.2, 1)
