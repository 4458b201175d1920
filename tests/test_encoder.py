"""The PYRAC encoder: RTL build, synthesis without latches, d_cosim in ngspice
against the bit-true model, the model on known cases, its table and the
encoder bench's reading of it, and the flow bench's readers of the flow's reports.

Run from anywhere with the project's Python:
    .venv/bin/python -m pytest tests/test_encoder.py
A missing make, iverilog, yosys or ngspice fails these tests: none is skipped.
"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pyrac.encoder import (N, bits_from_mask, encode, encode_array,  # noqa: E402
                           main, thermometer, write_table)

VVP = ROOT / "build" / "rtl" / "pyrac_encoder.vvp"
INC = ROOT / "benches" / "encoder_cosim.inc"
DECK = ROOT / "tests" / "cases" / "encoder_cosim.sp"
RUN = ROOT / "build" / "encoder" / "test_cosim"

# Timing of tests/cases/encoder_cosim.sp
PERIOD = 200e-9
EDGE = 150e-9          # ckb rises at EDGE + n PERIOD
READ_AFTER = 30e-9     # d3..d0 read this long after an edge
READ_BEFORE = 2e-9     # and this long before the next edge
RESET = (1250e-9, 1300e-9)   # rst_n low between edges 5 and 6, ckb low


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
    # flip-flops on the rising edge with an asynchronous active-low clear to 0
    assert "$_DFF_PN0_" in stat, "the output register with its asynchronous clear is missing"
    assert "$_DFF_P_ " not in stat and "$_SDFF" not in stat, "a register without the asynchronous clear"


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

    # rst_n as the deck drew it: low from 0, released before the first edge, low again between edges
    rst = w["v(rst_n)"] > vdd / 2
    assert not rst[0]
    falls = t[1:][~rst[1:] & rst[:-1]]
    assert len(falls) == 1 and abs(falls[0] - RESET[0]) < 2e-9, falls

    def code_at(when):
        d = bits(when, dnames)
        return 8 * d[0] + 4 * d[1] + 2 * d[2] + d[3]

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
        # the register holds the last code while t has already changed, or 0 after a reset
        if previous is not None:
            held = code_at(edge - READ_BEFORE)
            cleared = rises[n - 1] < RESET[0] < edge
            assert held == (0 if cleared else previous), (n, held, previous)
        previous = want

    # the clear between edges: code 15 before, 0 from a few ns after rst_n falls, with ckb low
    assert code_at(RESET[0] - 5e-9) == 15
    assert not value_at(w["v(ckb)"], t, RESET[0]) > vdd / 2
    for when in np.arange(RESET[0] + 10e-9, RESET[1], 10e-9):
        assert code_at(when) == 0, when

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


# (d) the model's table and the encoder bench's reading of it

def mask_of(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def test_table_holds_every_pattern_in_mask_order(tmp_path):
    path = tmp_path / "table.hex"
    main(["--table", str(path)])
    text = path.read_text()
    assert text.endswith("\n")
    lines = text.split("\n")[:-1]
    assert len(lines) == 1 << N
    assert all(len(line) == 1 and line in "0123456789abcdef" for line in lines)
    assert lines[0] == "0" and lines[0x7FFF] == "f"
    assert lines[(1 << 8) - 1] == "8"
    assert lines[mask_of([1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0])] == "a"
    assert lines[mask_of([1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0])] == "f"
    assert lines[mask_of([0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])] == "1"


def load_bench(name="encoder_bench"):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_rejects_a_missing_short_long_or_garbled_table(tmp_path):
    need("iverilog")
    need("vvp")
    bench = load_bench()
    image = bench.compile_bench(bench.EXHAUSTIVE, tmp_path / "exhaustive.vvp", tmp_path)
    good = tmp_path / "good.hex"
    write_table(good)
    assert bench.exhaustive(image, good, tmp_path)[0] == (1 << N, 0)

    lines = good.read_text().splitlines(keepends=True)
    assert lines[100] == "7\n"
    cases = {
        "short": lines[:-1],
        "long": lines + ["0\n"],
        "garbled": lines[:100] + ["g\n"] + lines[101:],
        "two digits": lines[:100] + ["07\n"] + lines[101:],
        "no last newline": lines[:-1] + [lines[-1].strip()],
    }
    for name, content in cases.items():
        bad = tmp_path / f"{name}.hex"
        bad.write_text("".join(content))
        with pytest.raises(bench.BenchError):
            bench.exhaustive(image, bad, tmp_path)
    with pytest.raises(bench.BenchError):
        bench.exhaustive(image, tmp_path / "missing.hex", tmp_path)

    # a wrong code is a comparison that fails, once
    wrong = tmp_path / "wrong.hex"
    wrong.write_text("".join(lines[:100] + ["5\n"] + lines[101:]))
    assert bench.exhaustive(image, wrong, tmp_path)[0] == (1 << N, 1)


def test_bench_rejects_unparsed_or_unfinished_output():
    bench = load_bench()
    forms = bench.EXHAUSTIVE_LINES
    done = "exhaustive patterns 32768 failures 0\nexhaustive end\n"
    assert bench.parse(done, forms, "exhaustive") == (32768, 0)
    failed = "exhaustive fail registered pattern 00000063 code 7 want 5\n" \
             "exhaustive patterns 32768 failures 1\nexhaustive end\n"
    assert bench.parse(failed, forms, "exhaustive") == (32768, 1)
    for bad in ("",
                "exhaustive patterns 32768 failures 0\n",
                done + "WARNING: a message\n",
                "a message\n" + done,
                "exhaustive patterns 32768 failures 1\nexhaustive end\n",
                done + done):
        with pytest.raises(bench.BenchError):
            bench.parse(bad, forms, "exhaustive")


# (e) the flow bench's readers

LYRDB_ITEM = "<item><category>'{}'</category><cell>pyrac_encoder</cell><values>" \
             "<value>polygon: (0,0;0,160;160,160;160,0)</value></values></item>\n"


def test_flow_bench_reads_metrics_and_rejects_garbled_ones(tmp_path):
    flow = load_bench("flow_bench")
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 42.5, "finish__timing__hold__ws": "n/a"}')
    assert flow.metric(path, "finish__timing__setup__ws") == 42.5
    for key in ("finish__timing__hold__ws", "finish__timing__drv__max_slew"):
        with pytest.raises(flow.BenchError):
            flow.metric(path, key)
    path.write_text('{"finish__timing__setup__ws": 42.5')
    with pytest.raises(flow.BenchError):
        flow.metric(path, "finish__timing__setup__ws")
    with pytest.raises(flow.BenchError):
        flow.metric(tmp_path / "missing.json", "finish__timing__setup__ws")


def test_flow_bench_counts_drc_markers_by_rule(tmp_path):
    flow = load_bench("flow_bench")
    deck = tmp_path / "deck.lydrc"
    deck.write_text('if $densityRules\n\t-> do\n\t    M1_density.ext_without_density(0.35 .. 0.6)\n'
                    '\tend.().output("M1.j/k", "Global Metal1 density")\nend\n'
                    '-> do\n    M1_Nsram.ext_space(0.18.um)\nend.().output("M1.b", "Metal1 space")\n')
    assert flow.density_rules(deck) == {"M1.j/k"}
    lyrdb, count = tmp_path / "6_drc.lyrdb", tmp_path / "6_drc_count.rpt"
    lyrdb.write_text("<items>\n" + LYRDB_ITEM.format("M1.j/k") + LYRDB_ITEM.format("M1.b") + "</items>\n")
    count.write_text("2\n")
    assert flow.drc_markers(lyrdb, count) == ["M1.j/k", "M1.b"]
    for bad in ("3\n", "", "two\n"):
        count.write_text(bad)
        with pytest.raises(flow.BenchError):
            flow.drc_markers(lyrdb, count)
    count.write_text("1\n")
    lyrdb.write_text("<items>\n<item><values><value>x</value></values></item>\n</items>\n")
    with pytest.raises(flow.BenchError):
        flow.drc_markers(lyrdb, count)
    with pytest.raises(flow.BenchError):
        flow.drc_markers(tmp_path / "missing.lyrdb", count)
    deck.write_text('-> do\n    M1_Nsram.ext_space(0.18.um)\nend.().output("M1.b", "Metal1 space")\n')
    with pytest.raises(flow.BenchError):
        flow.density_rules(deck)
