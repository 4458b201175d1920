"""PYRAC's crossing trials: the table of doc/crossings.md from the runs of `make crossings`.

    crossings.py start --runs DIR --command "make crossings"   before the runs: when, which commit
    crossings.py check --runs DIR --name C/BENCH               before and after each run: what moved
    crossings.py table --runs DIR --out doc/crossings.md       after them: the table

`make crossings` runs each short bench once at each crossing corner of scripts/crossings.toml with
`signoff sim scripts/crossings.toml BENCH --corner C -j 1 --out DIR/C/BENCH`, its output in
DIR/C/BENCH.log and its exit status in DIR/C/BENCH.rc. The figure of a run is the row's value in its
spec/values.csv where the converter's limits have a row for it, otherwise the 'name = value' line
that the bench printed (run.log, post.log). A run that printed no figure, crashed, or that signoff
reports as failed is a failure in the table, never a pass or a blank; so is a run before or after
which a source file differed from the start (the shared tree changed under it). Limits come from the locked
limits files; the design targets are the architecture's (TARGETS below).
"""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pyrac import printed  # noqa: E402
CONFIG = "scripts/crossings.toml"
CORNERS = ["slow", "ff_lowv", "ff_wcs", "ss_bcs"]
BENCHES = ["decision", "kick", "noise", "leakage"]
# the locked limits files whose rows judge these benches' figures
LIMITS = ["signoff/pyrac.limits.toml", "signoff/pyrac_array.limits.toml"]
# design targets, tighter than the rows (PYRAC architecture): decision, Layout (L3), 42 ns at every
# corner with the estimated wire loads; kick, Error budget, residual kickback 1.0 mV = 0.032 LSB;
# noise, Error budget, comparator noise 0.6 mV. Leakage has none beyond its stretch row.
TARGETS = {"decision": 42.0, "kick": 1.0e-3 / 31.25e-3, "noise": 0.6}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


# what the runs read: a file of these that changes while they run fails the run
SOURCES = ["cells", "pyrac", "benches/decision.sp", "benches/kick.sp", "benches/kick_post.py",
           "benches/noise.sp", "benches/leakage.sp", "benches/slice_in_array.inc", "signoff/pyrac.toml",
           "signoff/pyrac.limits.toml", "signoff/pyrac_array.limits.toml", CONFIG]
# and the drawn cells that the configuration extracts (built, so ignored by git)
BUILT = "build/gds"


def hashes():
    """{path: sha256} of the sources' files, tracked or not (git's ignores apply), and the built GDS."""
    paths = git("ls-files", "--cached", "--others", "--exclude-standard", "--", *SOURCES).split()
    paths += [str(path.relative_to(ROOT)) for path in (ROOT / BUILT).glob("*.gds")]
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest()
            for path in sorted(set(paths)) if (ROOT / path).is_file()}


def digest(table, source):
    """One short hash over the files of a source (a file or a folder) in a {path: sha256} table."""
    text = "".join(f"{path} {sha}\n" for path, sha in sorted(table.items())
                   if path == source or path.startswith(source + "/"))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def start(runs, command):
    """Record when the runs start and on which sources."""
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    stamp = {
        "utc": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "--short", "HEAD").strip(),
        "changed": changed,
        "command": command,
        "hashes": hashes(),
    }
    Path(runs).mkdir(parents=True, exist_ok=True)
    (Path(runs) / "start.json").write_text(json.dumps(stamp, indent=1) + "\n")


def moved_since_start(runs):
    """The source files whose content differs from the start's."""
    before, now = json.loads((Path(runs) / "start.json").read_text())["hashes"], hashes()
    return sorted(path for path in {*before, *now} if before.get(path) != now.get(path))


def check(runs, name):
    """Add to DIR/C/BENCH.moved the files that differ from the start, now."""
    with open(Path(runs) / f"{name}.moved", "a") as stream:
        stream.writelines(f"{path}\n" for path in moved_since_start(runs))


def rows_by_bench():
    """{bench: (row, figure)} from the locked limits files' rows."""
    found = {}
    for path in LIMITS:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench in BENCHES:
                found[bench] = (row, figure)
    missing = [bench for bench in BENCHES if bench not in found]
    if missing:
        raise SystemExit(f"no row in {LIMITS} for the benches {missing}")
    return found


def corners():
    """{name: corner} of the crossing configuration and the files it includes."""
    found, path = {}, ROOT / CONFIG
    while path:
        data = tomllib.loads(path.read_text())
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
        path = ROOT / data["include"] if "include" in data else None
    return found


def printed_value(folder, figure):
    """The last 'figure = number' that the run's logs hold (pyrac.printed), or None."""
    try:
        return printed.figures(folder, ("run.log", "post.log")).get(figure)
    except printed.PrintedError:
        return None


def netlists(runs, corner, bench):
    """What signoff sim says it simulated ('Schematic of ...', 'Configured netlists'), or '?'."""
    log = runs / corner / f"{bench}.log"
    found = re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", log.read_text(errors="replace")) if log.exists() else None
    return found[1] if found else "?"


def result(runs, corner, bench, row, figure):
    """(value or None, what failed or '') of one run."""
    log, rc = runs / corner / f"{bench}.log", runs / corner / f"{bench}.rc"
    moved = runs / corner / f"{bench}.moved"
    if not log.exists() or not rc.exists() or not moved.exists():
        return None, "not run"
    if files := sorted(set(moved.read_text().split())):
        return None, f"sources changed around the run: {', '.join(files)}"
    text = log.read_text(errors="replace")
    summary = next((line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if summary is None:
        last = [line for line in text.splitlines() if line.strip()]
        return None, "signoff sim: " + (last[-1] if last else f"no output, exit {rc.read_text().strip()}")
    said = summary.split(":", 1)[1].strip()
    if not re.search(rf"(?:^|, ){re.escape(figure)}=", said):
        return None, said
    spec = runs / corner / bench / "spec"
    values = spec / "values.csv"
    if values.exists():
        with values.open() as stream:
            for line in csv.DictReader(stream):
                if line["row"] == row["name"] and line["where"] == corner:
                    return float(line["value"]), ""
    value = printed_value(spec / bench / corner, figure)
    if value is None:
        return None, f"{figure} is in signoff's summary but in no log of {spec / bench / corner}"
    return value, ""


def number(value):
    return f"{value:.4g}"


def table(runs, out):
    runs = Path(runs)
    stamp_path = runs / "start.json"
    if not stamp_path.exists():
        raise SystemExit(f"{stamp_path} is missing: the runs were not started by `crossings.py start`")
    stamp = json.loads(stamp_path.read_text())
    rows, where = rows_by_bench(), corners()
    failures = 0
    moved = moved_since_start(runs)
    lines = [
        "# PYRAC crossing trials",
        "",
        f"Run of {stamp['utc']} to {datetime.datetime.now(datetime.timezone.utc):%H:%M} UTC, by `{stamp['command']}`, on commit {stamp['commit']}"
        + (f" with uncommitted changes in {len(stamp['changed'])} files ({', '.join(stamp['changed'])})."
           if stamp["changed"] else ", the tree clean."),
        "Content of what the runs read, at the start (sha256 over the files, first 12 digits): "
        + ", ".join(f"{source} {digest(stamp['hashes'], source)}" for source in [*SOURCES, BUILT]) + ".",
        f"Each bench ran once at each crossing: `signoff sim {CONFIG} BENCH --corner CORNER -j 1`, on the",
        "netlists that signoff names in the last column ('Configured netlists': the drawn cells' extraction),",
        "nominal devices (no mismatch sample). The limits",
        "are the locked rows' (pyrac.limits.toml; kick: the array's kickback row, pyrac_array.limits.toml);",
        "the design targets are PYRAC architecture's (decision: Layout, L3; kick and noise: Error budget).",
        "A run that gave no figure is a failure, with signoff's words. Not a sign-off: outside CI.",
        *([f"WARNING: these files changed while the runs went on, so the runs may differ in them: {', '.join(moved)}."]
          if moved else ["No source file changed while the runs went on."]),
        "",
        "| crossing | process, supply, temperature, passives |",
        "|---|---|",
    ]
    for name in CORNERS:
        c = where.get(name)
        lines.append(f"| {name} | " + (f"{c['process']}, {c['vdd']} V, {c['temp']} C, {c.get('res', 'typ')} passives |"
                                        if c else f"not in {CONFIG} |"))
    lines += ["", "| crossing | bench | figure | value | limit | design target | row | target | netlists |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for bench in BENCHES:
            row, figure = rows[bench]
            unit = row.get("unit", "")
            stretch = " (stretch)" if row.get("stretch") else ""
            limit = " and ".join(f"{word} {number(row[key])} {unit}".strip()
                                 for key, word in (("min", "at least"), ("max", "at most")) if key in row)
            target = TARGETS.get(bench)
            value, failed = result(runs, corner, bench, row, figure)
            target_text = f"at most {number(target)} {unit}" if target is not None else "none set"
            if failed:
                failures += 1
                cells = ["FAILED: " + failed.replace("|", "/"), "FAILED", "FAILED"]
            else:
                met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
                cells = [f"{number(value)} {unit}", ("pass" if met else "MISS") + stretch,
                         "-" if target is None else ("met" if value <= target else "MISSED")]
            lines.append(f"| {corner} | {bench} | {figure} | {cells[0]} | {limit}{stretch} | {target_text} | "
                         f"{cells[1]} | {cells[2]} | {netlists(runs, corner, bench)} |")
    lines += ["", f"{failures} of {len(CORNERS) * len(BENCHES)} runs gave no figure."
              if failures else f"Every one of the {len(CORNERS) * len(BENCHES)} runs gave its figure.", ""]
    Path(out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("step", choices=["start", "check", "table"])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--name", help="check: the run, CORNER/BENCH")
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args()
    if args.step == "start":
        start(args.runs, args.command)
        return 0
    if args.step == "check":
        check(args.runs, args.name)
        return 0
    return table(args.runs, args.out)


if __name__ == "__main__":
    sys.exit(main())
