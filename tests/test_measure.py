"""Known-answer tests of pyrac.measure (PYRAC specification, "Tests of the
measurement code"; PYRAC architecture, "Measurement definitions")."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pyrac import measure as m
from pyrac.measure import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
LSB = m.LSB
TAPS = m.REFN + LSB * np.arange(1, 16)       # ideal taps 1 .. 15


# ---------------------------------------------------------------------------
# DNL and INL with one shifted step

@pytest.mark.parametrize("j, x", [(6, 0.25), (2, -0.4), (14, 0.125)])
def test_dnl_inl_one_interior_step_moved(j, x):
    # Ideal trip points, T_j moved by x LSB; T1 and T15 stay, so LSB' = LSB.
    trips = TAPS.copy()
    trips[j - 1] += x * LSB
    r = m.dnl_inl(trips)
    dnl_hand = np.zeros(14)
    dnl_hand[j - 2] = +x        # DNL_{j-1} = (T_j - T_{j-1})/LSB - 1 = +x
    dnl_hand[j - 1] = -x        # DNL_j = (T_{j+1} - T_j)/LSB - 1 = -x
    inl_hand = np.zeros(15)
    inl_hand[j - 1] = x         # INL_j = (T_j - T1)/LSB - (j - 1) = x
    np.testing.assert_allclose(r["dnl"], dnl_hand, atol=1e-12)
    np.testing.assert_allclose(r["inl"], inl_hand, atol=1e-12)
    assert r["dnl_lsb"] == pytest.approx(abs(x), abs=1e-12)
    assert r["inl_lsb"] == pytest.approx(abs(x), abs=1e-12)
    assert r["lsb_v"] == pytest.approx(LSB, rel=1e-12)
    assert r["gain"] == pytest.approx(1.0, abs=1e-12)
    assert r["offset_v"] == pytest.approx(0.0, abs=1e-15)


def test_dnl_inl_endpoint_moved():
    # T15 moved by x LSB: LSB' = LSB (14 + x)/14. By hand:
    # DNL_k = 14/(14 + x) - 1 = -x/(14 + x) for k = 1..13,
    # DNL_14 = 14 (1 + x)/(14 + x) - 1 = 13 x/(14 + x),
    # INL_k = (k - 1) 14/(14 + x) - (k - 1) = -(k - 1) x/(14 + x), k = 1..14, INL_15 = 0.
    x = 0.35
    trips = TAPS.copy()
    trips[14] += x * LSB
    r = m.dnl_inl(trips)
    dnl_hand = np.full(14, -x / (14 + x))
    dnl_hand[13] = 13 * x / (14 + x)
    inl_hand = -np.arange(15) * x / (14 + x)
    inl_hand[14] = 0.0
    np.testing.assert_allclose(r["dnl"], dnl_hand, atol=1e-12)
    np.testing.assert_allclose(r["inl"], inl_hand, atol=1e-12)
    assert r["dnl_lsb"] == pytest.approx(13 * x / (14 + x), abs=1e-12)
    assert r["inl_lsb"] == pytest.approx(13 * x / (14 + x), abs=1e-12)
    assert r["gain"] == pytest.approx((14 + x) / 14, rel=1e-12)


def test_dnl_inl_gain_and_offset_of_endpoint_line():
    # A straight line of trip points: DNL = INL = 0; gain and offset as made.
    gain, offset = 0.97, -4.0e-3
    trips = (m.REFN + LSB + offset) + gain * LSB * np.arange(15)
    r = m.dnl_inl(trips)
    assert r["dnl_lsb"] < 1e-12 and r["inl_lsb"] < 1e-12
    assert r["gain"] == pytest.approx(gain, rel=1e-12)
    assert r["offset_v"] == pytest.approx(offset, abs=1e-15)
    assert r["offset_lsb"] == pytest.approx(offset / LSB, rel=1e-12)


def test_dnl_inl_refuses_missing_trip_point():
    trips = TAPS.copy()
    trips[7] = np.nan
    with pytest.raises(ValueError, match="missing"):
        m.dnl_inl(trips)
    with pytest.raises(ValueError):
        m.dnl_inl(TAPS[:14])


# ---------------------------------------------------------------------------
# Trip points from the ramp

def _ramp():
    # 1/8 LSB per clock from REFN - 0.5 LSB to REFP + 0.5 LSB.
    vin = m.REFN + LSB * (-0.5 + np.arange(137) / 8)
    # Comparator k trips 1/16 LSB above tap k: between two ramp steps, so
    # the midpoint of its 0 -> 1 step is exactly its trip point.
    true = TAPS + LSB / 16
    therm = (vin[:, None] > true[None, :]).astype(int)
    return vin, true, therm


def test_trip_points_ideal_ramp():
    vin, true, therm = _ramp()
    trips, nonmono = m.trip_points(vin, therm)
    np.testing.assert_allclose(trips, true, atol=1e-12)
    assert nonmono == 0


def test_trip_points_bubble_and_comparator_that_never_trips():
    vin, true, therm = _ramp()
    # One bubble: at the step just below T3, t[4] reads 1 while t[3] is 0.
    i = int(np.flatnonzero(vin < true[2])[-1])
    assert therm[i, 2] == 0 and therm[i, 3] == 0
    therm[i, 3] = 1
    # Comparator 15 never trips (the top one, so the thermometer stays
    # monotone above T14 and the bubble is the only non-monotone step).
    therm[:, 14] = 0
    trips, nonmono = m.trip_points(vin, therm)
    assert nonmono == 1
    assert math.isnan(trips[14])
    # t[4] went 0 -> 1 twice; the LAST rise is its true trip point.
    np.testing.assert_allclose(trips[:14], true[:14], atol=1e-12)
    # A lower comparator that never trips, 11, also leaves every step above
    # T12 non-monotone (t[11] = 0 under t[12] = 1).
    therm[:, 10] = 0
    trips, nonmono = m.trip_points(vin, therm)
    assert math.isnan(trips[10]) and math.isnan(trips[14])
    assert nonmono == 1 + np.count_nonzero(vin > true[11])


def test_trip_points_last_rise_counts():
    vin, true, therm = _ramp()
    # Comparator 9 falls back to 0 for two steps above T10 (chatter): its last
    # 0 -> 1 step is then after them; each of those steps is non-monotone.
    i = int(np.flatnonzero(vin > true[9])[0])
    therm[i:i + 2, 8] = 0
    trips, nonmono = m.trip_points(vin, therm)
    assert nonmono == 2
    assert trips[8] == pytest.approx(0.5 * (vin[i + 1] + vin[i + 2]), abs=1e-15)


def test_trip_points_stuck_high_and_bad_input():
    vin, true, therm = _ramp()
    therm[:, 0] = 1                     # comparator 1 high from the start
    trips, _ = m.trip_points(vin, therm)
    assert math.isnan(trips[0])
    with pytest.raises(ValueError, match="0 and 1"):
        m.trip_points(vin, therm * 1.2)  # latch voltages, not thresholded
    with pytest.raises(ValueError):
        m.trip_points(vin[::-1], therm)  # falling ramp


# ---------------------------------------------------------------------------
# SNDR of an ideally quantized sine

# Exact figure for the record of PYRAC architecture, "Measurement definitions":
# 64 samples, fin = 31/64 fs, full scale 0.25 V about 0.8 V, phase pi/64,
# ideal 4-bit quantizer. Derived below by a least-squares sine fit in the time
# domain (independent of the FFT): 26.105175245809725 dB.
SNDR_IDEAL_DB = 26.105175245809725


def _sndr_by_sine_fit(codes):
    # Reconstruct the code voltages, fit a sine at the known frequency by least
    # squares (cos, sin, constant); signal power = (a^2 + b^2)/2, noise and
    # distortion = mean square of the residual. With coherent sampling this is
    # the FFT definition, computed without an FFT.
    n = np.arange(codes.size)
    v = m.REFN + (codes + 0.5) * LSB
    w = 2 * np.pi * 31 * n / 64
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    resid = v - basis @ coef
    return 10 * np.log10(0.5 * (coef[0] ** 2 + coef[1] ** 2) / np.mean(resid ** 2))


def test_sndr_ideal_quantizer():
    # The ideal quantizer, written here without pyrac: code = number of taps
    # below the sample.
    n = np.arange(64)
    v = 0.8 + 0.25 * np.sin(2 * np.pi * 31 * n / 64 + np.pi / 64)
    codes = np.array([int(np.sum(x > TAPS)) for x in v])
    np.testing.assert_array_equal(m.ideal_codes(), codes)
    assert codes.min() == 0 and codes.max() == 15
    # no sample near a tap, so the codes cannot hang on rounding
    assert np.min(np.abs(v[:, None] - TAPS[None, :])) > 0.05 * LSB

    independent = _sndr_by_sine_fit(codes)
    assert independent == pytest.approx(SNDR_IDEAL_DB, abs=1e-9)
    assert m.sndr(codes) == pytest.approx(independent, abs=1e-9)

    # Against 6.02 N + 1.76 = 25.84 dB: that formula takes the error as uniform
    # over +-LSB/2 and independent from sample to sample. Here the record's
    # half-wave symmetry (sample i + 32 is the mirror of sample i about
    # mid-scale, and the quantizer is odd about it) and quarter-wave symmetry
    # (the phases pi - theta are also in the record) leave only 16 independent
    # error values. For a uniform error Var(e^2)/E(e^2)^2 = (4/45)/(1/9) = 0.8,
    # so the mean of e^2 over 16 of them spreads by sqrt(0.8/16) = 22 %, about
    # 0.9 dB one sigma. 2 dB is a little over two sigma; the figure found is
    # 0.26 dB above the formula.
    ideal = 6.02 * 4 + 1.76
    assert abs(m.sndr(codes) - ideal) < 2.0


def test_sndr_sees_a_wrong_code_and_refuses_bad_codes():
    codes = m.ideal_codes()
    bad = codes.copy()
    bad[5] = min(15, bad[5] + 3)
    assert m.sndr(bad) < SNDR_IDEAL_DB - 3
    assert m.sndr(bad) == pytest.approx(_sndr_by_sine_fit(bad), abs=1e-9)
    with pytest.raises(ValueError):
        m.sndr(np.append(codes[:-1], 16))
    with pytest.raises(ValueError):
        m.sndr(codes + 0.5)


# ---------------------------------------------------------------------------
# Kickback

def test_missing_codes():
    # a full ramp shows every code; take 7 and 12 out and they are the missing ones
    full = np.repeat(np.arange(16), 8)
    assert m.missing_codes(full) == []
    holed = full[(full != 7) & (full != 12)]
    assert m.missing_codes(holed) == [7, 12]
    with pytest.raises(ValueError):
        m.missing_codes(np.array([0, 16]))
    with pytest.raises(ValueError):
        m.missing_codes(np.array([0.5, 1.0]))
    with pytest.raises(ValueError):
        m.missing_codes(np.array([], dtype=int))


def test_kick_lsb():
    settled = TAPS.copy()
    before = np.tile(TAPS, (3, 1))
    before[1, 14] += 0.07 * LSB
    before[2, 3] -= 0.09 * LSB
    assert m.kick_lsb(before, settled) == pytest.approx(0.09, rel=1e-9)
    kick, cycle, tap = m.kick_worst(before, settled)
    assert (cycle, tap) == (2, 3) and kick == pytest.approx(0.09, rel=1e-9)
    # the larger kick first in row order, then last
    before[0, 7] += 0.12 * LSB
    assert m.kick_worst(before, settled)[1:] == (0, 7)
    before[0, 7] = TAPS[7]
    before[2, 14] += 0.12 * LSB
    assert m.kick_worst(before, settled)[1:] == (2, 14)
    before[0, 0] = np.nan
    with pytest.raises(ValueError):
        m.kick_lsb(before, settled)


# ---------------------------------------------------------------------------
# Worst-corner picking

def test_worst_max_limit_both_orders():
    vals = [("tt", 0.21), ("slow", 0.38), ("fast", 0.12)]
    assert m.worst(dict(vals), "max") == ("slow", 0.38)
    assert m.worst(dict(vals[::-1]), "max") == ("slow", 0.38)
    assert m.worst(vals[::-1], "max") == ("slow", 0.38)


def test_worst_min_limit_both_orders():
    vals = [("tt", 25.1), ("slow", 23.9), ("fast", 24.6)]
    assert m.worst(dict(vals), "min") == ("slow", 23.9)
    assert m.worst(dict(vals[::-1]), "min") == ("slow", 23.9)
    # the extreme first and last, so order matters if the picking is wrong
    vals = [("fast", 24.6), ("tt", 25.1), ("slow", 23.9)]
    assert m.worst(vals, "min") == ("slow", 23.9)
    assert m.worst(vals[::-1], "min") == ("slow", 23.9)
    assert m.worst(vals, "max") == ("tt", 25.1)
    assert m.worst(vals[::-1], "max") == ("tt", 25.1)


def test_worst_tie_returns_the_first_corner_given():
    assert m.worst([("tt", 0.3), ("slow", 0.3), ("fast", 0.1)], "max") == ("tt", 0.3)
    assert m.worst([("fast", 0.1), ("slow", 0.3), ("tt", 0.3)], "max") == ("slow", 0.3)


def test_worst_nan_or_missing_is_an_error():
    for bad in (float("nan"), np.nan, None, "0.1"):
        with pytest.raises(ValueError):
            m.worst({"tt": 0.1, "slow": bad, "fast": 0.2}, "max")
    with pytest.raises(ValueError):
        m.worst({}, "max")
    with pytest.raises(ValueError):
        m.worst({"tt": 0.1}, "at_most")


# ---------------------------------------------------------------------------
# ngspice raw files: whole, and truncated

RC_TAU = 1e3 * 1e-12                       # R1 C1 of the deck


def _run_ngspice(tmp_path, fmt):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file test cannot run")
    run = Path(tmp_path).resolve() / fmt
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run))
    env.pop("SPICE_ASCIIRAWFILE", None)
    if fmt == "ascii":
        env["SPICE_ASCIIRAWFILE"] = "1"
    raw = run / "rc_pulse.raw"
    proc = subprocess.run([exe, "-b", "-r", str(raw), str(CASES / "rc_pulse.cir")],
                          cwd=run, env=env, capture_output=True, text=True,
                          timeout=300)
    if proc.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice failed ({proc.returncode}):\n{proc.stdout}\n{proc.stderr}")
    head = raw.read_bytes()[:2000]
    marker = b"Values:\n" if fmt == "ascii" else b"Binary:\n"
    assert marker in head, f"ngspice wrote no {fmt} raw file"
    return raw


def _ramp_response(t, t0, tr):
    x = np.maximum(t - t0, 0.0)
    return (x - RC_TAU * (1 - np.exp(-x / RC_TAU))) / tr


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_whole_file_reads(tmp_path, fmt):
    raw = _run_ngspice(tmp_path, fmt)
    plots = m.read_raw_all(raw)
    assert [p["plotname"] for p in plots] == ["AC Analysis", "Transient Analysis"]
    with pytest.raises(ValueError, match="2 plots"):
        m.read_raw(raw)

    ac = m.read_raw(raw, "ac analysis")
    assert ac["names"] == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert ac["data"].dtype == complex and ac["data"].shape == (7, 4)
    f = m.vector(ac, "frequency").real
    np.testing.assert_allclose(f, np.logspace(6, 9, 7), rtol=1e-12)
    np.testing.assert_allclose(m.vector(ac, "v(out)"),
                               1 / (1 + 2j * np.pi * f * RC_TAU), atol=1e-12)

    tr = m.read_raw(raw, "Transient Analysis")
    assert tr["names"] == ["time", "v(in)", "v(out)", "i(v1)"]
    assert tr["data"].dtype == float and tr["data"].shape[1] == 4
    npoints = int(open(raw, "rb").read().split(b"No. Points:")[2].split()[0])
    assert tr["data"].shape[0] == npoints
    t = m.vector(tr, "time")
    assert t[0] == 0 and t[-1] == pytest.approx(40e-9, rel=1e-12)
    assert np.all(np.diff(t) > 0)
    assert m.vector(tr, "v(in)").max() == pytest.approx(1.0, abs=1e-12)
    # v(out) against the RC's response to the pulse's 1 ns rising ramp at 1 ns;
    # trapezoidal steps of at most 0.1 ns and linear reading between points
    # keep the difference below 1e-3.
    at = np.array([3e-9, 5e-9, 8e-9, 11.9e-9])
    want = _ramp_response(at, 1e-9, 1e-9) - _ramp_response(at, 2e-9, 1e-9)
    got = m.sample_at(t, m.vector(tr, "v(out)"), at)
    np.testing.assert_allclose(got, want, atol=1e-3)


def test_raw_binary_and_ascii_agree(tmp_path):
    b = m.read_raw_all(_run_ngspice(tmp_path, "binary"))
    a = m.read_raw_all(_run_ngspice(tmp_path, "ascii"))
    for pb, pa in zip(b, a):
        assert pb["names"] == pa["names"] and pb["data"].shape == pa["data"].shape
        # ascii holds 16 significant digits; the AC scale's imaginary part is
        # not a value, so compare real parts there.
        np.testing.assert_allclose(pa["data"][:, 1:], pb["data"][:, 1:],
                                   rtol=1e-14, atol=1e-20)
        np.testing.assert_allclose(pa["data"][:, 0].real, pb["data"][:, 0].real,
                                   rtol=1e-14)


def _cuts(buf, fmt):
    """Copies of a whole raw file, each cut short in one way, with the words
    the reader's error must carry."""
    marker = b"Values:\n" if fmt == "ascii" else b"Binary:\n"
    data2 = buf.rindex(marker) + len(marker)        # data of the last plot
    data1 = buf.index(marker) + len(marker)         # data of the first plot
    head2 = buf.index(b"Title:", 1)                 # header of the second plot
    return {
        "mid data, last plot": (buf[:data2 + (len(buf) - data2) // 2], "truncated"),
        "mid data, first plot": (buf[:data1 + (head2 - data1) // 2], "truncated"),
        "last byte missing": (buf[:-1], "truncated"),
        "no data section": (buf[:data2], "truncated"),
        "header without its data marker": (buf[:buf.rindex(marker)], "header cut short"),
        "inside the first header, at No. Points":
            (buf[:buf.index(b"No. Points:") + 5], "header cut short"),
        "inside the first header, among Variables":
            (buf[:buf.index(b"v(out)")], "header cut short"),
        "inside the second header":
            (buf[:buf.index(b"No. Variables:", head2) + 7], "header cut short"),
    }


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_truncated_file_fails(tmp_path, fmt):
    whole = _run_ngspice(tmp_path, fmt)
    buf = whole.read_bytes()
    assert len(m.read_raw_all(whole)) == 2
    for what, (cut, words) in _cuts(buf, fmt).items():
        path = tmp_path / f"cut-{fmt}.raw"
        path.write_bytes(cut)
        assert len(cut) < len(buf)
        with pytest.raises(RawFileError, match=words):
            m.read_raw_all(path)
            pytest.fail(f"{fmt}, cut {what}: read without error")
        with pytest.raises(RawFileError, match=words):
            m.read_raw(path, -1)


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_header_promising_more_points_fails(tmp_path, fmt):
    buf = _run_ngspice(tmp_path, fmt).read_bytes()
    i = buf.rindex(b"No. Points:")
    j = buf.index(b"\n", i)
    n = int(buf[i + 11:j])
    path = tmp_path / "more.raw"
    path.write_bytes(buf[:i] + f"No. Points: {n + 1}".encode() + buf[j:])
    with pytest.raises(RawFileError, match="truncated"):
        m.read_raw_all(path)
    # and one promising fewer leaves bytes that begin no header
    path.write_bytes(buf[:i] + f"No. Points: {n - 1}".encode() + buf[j:])
    with pytest.raises(RawFileError):
        m.read_raw_all(path)
