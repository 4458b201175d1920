"""PYRAC's offset with its spread: doc/offset-200.md from the 200-sample run of `make offset200`.

    offset_spread.py RUN_FOLDER --out doc/offset-200.md

RUN_FOLDER is the --out folder of `signoff sim signoff/pyrac.toml offset --corner tt --samples 200`.
Each sample's run.log holds the bench's 'offset_mv = N' (tap 15, the row's figure) and the records at
taps 8 and 1. The sigma of the row is signoff's (spec/values.csv); beside it this script gives the
mean, the sample standard deviation of the same values, and the 95 % interval of a sigma estimated
from n normal samples: s sqrt((n - 1) / chi2(0.975, n - 1)) .. s sqrt((n - 1) / chi2(0.025, n - 1)),
and where a 40-sample estimate, the row's own count, of that sigma falls. A sample without a figure,
or a run whose sigma differs from the values read here, stops the script.
"""

import argparse
import csv
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pyrac import printed  # noqa: E402
FIGURES = ("offset_mv", "offset8_mv", "offset1_mv")   # taps 15, 8 and 1


def sample_values(run):
    """{figure: [value of each sample]} from every sample's run.log, in sample order."""
    folders = sorted((run / "spec" / "offset").glob("tt_sample_*"),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"offset_spread: no sample folders under {run}/spec/offset")
    values = {name: [] for name in FIGURES}
    for folder in folders:
        try:
            found = printed.required(folder, FIGURES, ("run.log",))
        except printed.PrintedError as error:
            sys.exit(f"offset_spread: {error}")
        for name in FIGURES:
            values[name].append(found[name])
    return {name: np.array(v) for name, v in values.items()}


def signoff_sigma(run):
    with open(run / "spec" / "values.csv", newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["row"] == "offset_sigma"]
    if len(rows) != 1:
        sys.exit("offset_spread: spec/values.csv has no single offset_sigma row")
    return float(rows[0]["value"]), rows[0]["where"]


def interval(s, n, level=0.95):
    """The interval of the true sigma given a sample sigma s of n normal samples."""
    a = (1 - level) / 2
    return (s * np.sqrt((n - 1) / stats.chi2.ppf(1 - a, n - 1)),
            s * np.sqrt((n - 1) / stats.chi2.ppf(a, n - 1)))


def spread(sigma, n, level=0.95):
    """Where the sample sigma of n normal samples falls, given the true sigma."""
    a = (1 - level) / 2
    return (sigma * np.sqrt(stats.chi2.ppf(a, n - 1) / (n - 1)),
            sigma * np.sqrt(stats.chi2.ppf(1 - a, n - 1) / (n - 1)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "offset-200.md")
    args = ap.parse_args(argv)
    vals = sample_values(args.run)
    n = vals["offset_mv"].size
    sigma, where = signoff_sigma(args.run)
    s15 = float(np.std(vals["offset_mv"], ddof=1))
    s15_pop = float(np.std(vals["offset_mv"], ddof=0))
    if min(abs(sigma - s15), abs(sigma - s15_pop)) > 1e-6 * max(sigma, 1e-9):
        sys.exit(f"offset_spread: signoff's sigma {sigma} is neither standard deviation of the "
                 f"values read ({s15}, {s15_pop})")
    lo, hi = interval(sigma, n)
    lo40, hi40 = spread(sigma, 40)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout",
                            "signoff"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    o = [f"# PYRAC comparator offset, {n} fixed-seed mismatch instances at tt",
         "",
         f"Written by scripts/offset_spread.py from `make offset200` (`signoff sim signoff/pyrac.toml "
         f"offset --corner tt --samples 200`), {when}, commit {commit}"
         f"{' with uncommitted changes under cells, benches, layout or signoff' if dirty else ''}; "
         f"signoff: {where}. The slice is the one that the configuration gives (extracted where "
         f"drawn). Offset: the trip point minus the tap, by bisection to 15 uV (PYRAC architecture, "
         f"Measurement definitions).",
         "",
         "| tap | mean mV | sigma mV | least mV | greatest mV |",
         "|---|---|---|---|---|"]
    for name, tap in zip(FIGURES, (15, 8, 1)):
        v = vals[name]
        o.append(f"| {tap} | {v.mean():+.3f} | {np.std(v, ddof=1):.3f} | {v.min():+.3f} | "
                 f"{v.max():+.3f} |")
    o += ["",
          f"The row's figure, tap 15: sigma {sigma:.3f} mV of {n} samples (signoff's). Its 95 % "
          f"interval for normal samples is {lo:.2f} to {hi:.2f} mV; a 40-sample estimate, the row's "
          f"count, of the same sigma would fall within about {lo40:.2f} to {hi40:.2f} mV "
          f"(chi-square interval of a sample sigma). The row's limit is 3.5 mV; the design target "
          f"before layout 2.9 mV and the error budget's 2.2 mV.",
          ""]
    args.out.write_text("\n".join(o))
    print(f"offset sigma {sigma:.3f} mV of {n} samples, 95 % {lo:.2f} .. {hi:.2f} mV -> {args.out}")


if __name__ == "__main__":
    main()
