"""The PYRAC encoder: RTL build, synthesis without latches, d_cosim in ngspice
against the bit-true model, and the model on known cases.

Run from anywhere with the project's Python:
    .venv/bin/python -m pytest tests/test_encoder.py
A missing make, iverilog, yosys or ngspice fails these tests: none is skipped.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pyrac.encoder import (N, bits_from_mask, encode, encode_array,  # noqa: E402
                           thermometer)

VVP = ROOT / "build" / "rtl" / "pyrac_encoder.vvp"
INC = ROOT / "benches" / "encoder_cosim.inc"
DECK = ROOT / "tests" / "cases" / "encoder_cosim.sp"
RUN = ROOT / "build" / "encoder" / "test_cosim"

# Timing of tests/cases/encoder_cosim.sp
PERIOD = 200e-9
EDGE = 150e-9          # ckb rises at EDGE + n PERIOD
READ_AFTER = 30e-9     # d3..d0 read this long after an edge
READ_BEFORE = 2e-9     # and this long before the next edge


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH: this check cannot run"
    return path


def make(target):
    need("make")
    run = subprocess.run(["make", "-f", "rtl/rtl.mk", target], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"make {target} failed:\n{run.stdout}\n{run.stderr}"
    return run


# (a) RTL

def test_rtl_builds_the_icarus_image():
    need("iverilog")
    make("rtl")
    assert VVP.is_file(), f"{VVP} was not built"


def test_rtl_synthesises_without_latch():
    need("yosys")
    make("rtl-synth")
    stat = (ROOT / "build" / "rtl" / "pyrac_encoder_stat.txt").read_text()
    assert "DLATCH" not in stat.upper()
    assert "$_DFF_P_" in stat, "the output register is missing"


# (b) d_cosim in ngspice against the model

def run_cosim():
    need("ngspice")
    need("iverilog")
    make("rtl")
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text("set num_threads=1\n")
    # Hand run: replace $ROOT as the sign-off tool does, in a local copy of the
    # include that the deck then reads.
    inc = INC.read_text()
    assert '"$ROOT/build/rtl/pyrac_encoder.vvp"' in inc
    (RUN / "encoder_cosim.inc").write_text(inc.replace("$ROOT", str(ROOT)))
    deck = DECK.read_text()
    include = "$ROOT/benches/encoder_cosim.inc"
    assert include in deck
    deck = deck.replace(include, str(RUN / "encoder_cosim.inc"))
    (RUN / "encoder_cosim.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    data = RUN / "encoder_cosim.dat"
    data.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "encoder_cosim.sp"], cwd=RUN,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (RUN / "ngspice.log").write_text(log)
    assert run.returncode == 0, log
    for bad in ("rror", "Cannot open", "failed", "in the past", "impossible"):
        assert bad not in log, f"ngspice printed '{bad}':\n{log}"
    assert data.is_file(), log
    names = data.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(data, skiprows=1)
    return {name: table[:, i] for i, name in enumerate(names)}, log


def value_at(wave, t, when):
    return float(np.interp(when, t, wave))


def test_cosim_codes_follow_the_model():
    w, log = run_cosim()
    t = w["time"]
    vdd = float(np.max(w["v(ckb)"]))
    assert abs(vdd - 1.2) < 1e-9
    bits = lambda when, names: [int(value_at(w[n], t, when) > vdd / 2) for n in names]
    tnames = [f"v(t{k})" for k in range(1, N + 1)]
    dnames = ["v(d3)", "v(d2)", "v(d1)", "v(d0)"]

    # ckb edges as the deck drew them
    ckb = w["v(ckb)"] > vdd / 2
    rises = t[1:][ckb[1:] & ~ckb[:-1]]
    assert len(rises) == 8, rises

    seen, previous = [], None
    for n, edge in enumerate(rises):
        assert abs(edge - (EDGE + n * PERIOD)) < 2e-9
        therm = bits(edge, tnames)
        want = encode(therm)
        seen.append(therm)
        # full logic levels once settled
        for name in dnames:
            v = value_at(w[name], t, edge + READ_AFTER)
            assert min(abs(v), abs(v - vdd)) < 1e-3 * vdd, (n, name, v)
        d = bits(edge + READ_AFTER, dnames)
        got = 8 * d[0] + 4 * d[1] + 2 * d[2] + d[3]
        assert got == want, (n, "".join(map(str, therm)), got, want)
        # the register holds the last code while t has already changed
        if previous is not None:
            d = bits(edge - READ_BEFORE, dnames)
            held = 8 * d[0] + 4 * d[1] + 2 * d[2] + d[3]
            assert held == previous, (n, held, previous)
        previous = want

    # the deck covers what it claims: all zero, all one, bubbles below and above
    assert thermometer(0) in seen and thermometer(15) in seen
    bubble_below = [1] * 10 + [0] * 5
    bubble_below[3] = 0
    bubble_above = thermometer(5)
    bubble_above[8] = 1
    assert bubble_below in seen and bubble_above in seen
    assert [encode(p) for p in seen] == [0, 1, 8, 10, 5, 15, 3, 0]

    # the digital code bits are printable (eprint in the deck)
    assert "enc_d0" in log and "enc_d3" in log


# (c) the model on known cases

def test_model_thermometer_of_k_ones_gives_k():
    for k in range(N + 1):
        assert encode(thermometer(k)) == k
        assert encode((1 << k) - 1) == k          # the same as an int mask


def test_model_all_zero_and_all_one():
    assert encode([0] * N) == 0
    assert encode([1] * N) == 15
    assert encode(0) == 0
    assert encode(0x7FFF) == 15


def test_model_bubble_below_the_edge_is_corrected():
    # a single 0 at tj under k ones, two or more places below the top one
    for k in range(3, N + 1):
        for j in range(1, k - 1):
            t = thermometer(k)
            t[j - 1] = 0
            assert encode(t) == k, (k, j)


def test_model_bubble_above_the_edge_is_corrected():
    # a single 1 at tj over k ones, three or more places above the top one
    for k in range(0, N - 2):
        for j in range(k + 3, N + 1):
            t = thermometer(k)
            t[j - 1] = 1
            assert encode(t) == k, (k, j)


def test_model_wrong_bit_next_to_the_edge_moves_the_code_by_one():
    # maj() outvotes a bit only where both neighbours agree: a wrong bit just
    # under or over the top one lands between the two codes
    for k in range(2, N + 1):
        t = thermometer(k)
        t[k - 2] = 0                               # t[k-1] = 0
        assert encode(t) == k - 1, k
    for k in range(0, N - 1):
        t = thermometer(k)
        t[k + 1] = 1                               # t[k+2] = 1
        assert encode(t) == k + 1, k


def test_model_worked_case_by_hand():
    # t1..t15 = 111011111100000: c4 = maj(1, 0, 1) = 1, top of c at 10
    assert encode([1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]) == 10
    # two runs of ones: h = {3, 12}, code = 3 | 12 = 15 (OR of the ROM rows)
    assert encode([1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0]) == 15


def test_model_vectorised_form_matches_encode():
    masks = np.arange(1 << N)
    codes = encode_array(bits_from_mask(masks))
    assert codes.shape == masks.shape
    assert all(codes[m] == encode(int(m)) for m in range(0, 1 << N, 37))
    assert list(encode_array(np.array([thermometer(k) for k in range(16)]))) == list(range(16))


def test_model_rejects_what_is_not_a_thermometer():
    for bad in ([0] * 14, [0] * 16, [2] + [0] * 14, 1 << N, -1):
        with pytest.raises(ValueError):
            encode(bad)
