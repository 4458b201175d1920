"""The encoder bench: rtl/pyrac_encoder.sv in Icarus against the model's table, and its reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from pyrac.encoder import N, write_table

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pyrac_encoder.sv"
EXHAUSTIVE = ROOT / "benches" / "encoder_exhaustive_tb.sv"
RESET = ROOT / "benches" / "encoder_reset_tb.sv"
PATTERNS = 1 << N
SHOWN = 20          # failure lines that each testbench prints at most
TIMEOUT = 600       # seconds for one compile or one testbench


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran out of its {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}:\n{output}")
    return output


def compile_bench(testbench, image, workdir):
    """iverilog -g2012 -Wall; any message, warnings included, fails."""
    output = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(testbench), str(RTL)],
                 workdir)
    if output.strip():
        raise BenchError(f"iverilog printed, compiling {testbench.name}:\n{output}")
    return image


# Every line a testbench prints, and nothing else.
EXHAUSTIVE_LINES = {
    "fail": re.compile(r"exhaustive fail (held|registered) pattern [0-9a-f]{8} code [0-9a-fxz] want [0-9a-f]"),
    "total": re.compile(r"exhaustive patterns (\d+) failures (\d+)"),
    "end": re.compile(r"exhaustive end"),
}
RESET_LINES = {
    "fail": re.compile(r"reset fail [a-z0-9 ,-]+ at +\d+ ns: code [01xz]{4}"),
    "total": re.compile(r"reset checks (\d+) failures (\d+)"),
    "end": re.compile(r"reset end"),
}


def parse(output, forms, name):
    """(count, failures) from a testbench's output: its fail lines, one total, then its end line."""
    lines = output.splitlines()
    kinds = []
    for line in lines:
        kind = next((k for k, form in forms.items() if form.fullmatch(line)), None)
        if kind is None:
            raise BenchError(f"{name}: unparsed line {line!r}")
        kinds.append(kind)
    if kinds[-2:] != ["total", "end"] or kinds.count("total") != 1 or kinds.count("end") != 1:
        raise BenchError(f"{name}: did not reach its end:\n{output}")
    count, failures = (int(g) for g in forms["total"].fullmatch(lines[-2]).groups())
    if kinds.count("fail") != min(failures, SHOWN):
        raise BenchError(f"{name}: {kinds.count('fail')} fail lines for {failures} failures")
    return count, failures


def exhaustive(image, table, workdir):
    output = run([tool("vvp"), "-n", str(image), f"+table={table}"], workdir)
    return parse(output, EXHAUSTIVE_LINES, "exhaustive"), output


def reset(image, workdir):
    output = run([tool("vvp"), "-n", str(image)], workdir)
    return parse(output, RESET_LINES, "reset"), output


def bench(workdir):
    workdir = Path(workdir).resolve()
    table = workdir / "encoder_table.hex"
    if write_table(table) != PATTERNS:
        raise BenchError("the model's table is not every pattern")
    (patterns, exhaustive_failures), log = exhaustive(
        compile_bench(EXHAUSTIVE, workdir / "exhaustive.vvp", workdir), table, workdir)
    sys.stdout.write(log)
    (checks, reset_failures), log = reset(
        compile_bench(RESET, workdir / "reset.vvp", workdir), workdir)
    sys.stdout.write(log)
    return {"failures": exhaustive_failures + reset_failures,
            "patterns": patterns,
            "reset_checks": checks}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="working folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir or not Path(args.dir).is_dir():
        print("encoder bench: no working folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        figures = bench(args.dir)
    except BenchError as error:
        print(f"encoder bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"encoder bench: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
