"""The flow bench: flow/run.sh, then slack and violations from the flow's own final reports."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from pyrac.flowreports import BenchError, metric, read_text

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "pyrac_encoder"
TIMEOUT = 1800      # seconds for the whole flow
CLOCK = "create_clock -name ckb -period 1000.0000 -waveform {100.0000 1000.0000} [get_ports {clk}]"
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


def density_rules(deck):
    """Names of the rules that the kit's deck runs only with $densityRules: the chip's density after
    fill, global and in 800 um windows, which the encoder's strip (696 um x 11.34 um) cannot meet on
    its own."""
    names, inside = [], False
    for line in read_text(deck).splitlines():
        if line.startswith("if $densityRules"):
            inside = True
        elif inside and line.startswith("end"):
            inside = False
        elif inside:
            names += re.findall(r'\.output\("([^"]+)"', line)
    if not names:
        raise BenchError(f"{deck}: no density rules found")
    return set(names)


def drc_markers(lyrdb, count_file):
    """Markers by rule from the flow's KLayout DRC database, checked against its own count."""
    text = read_text(lyrdb)
    items = re.findall(r"<item>(.*?)</item>", text, re.S)
    rules = []
    for item in items:
        found = re.search(r"<category>'?([^<']+)'?</category>", item)
        if found is None:
            raise BenchError(f"{lyrdb}: an item without its rule")
        rules.append(found.group(1))
    count = read_text(count_file).strip()
    if not count.isdigit() or int(count) != text.count("<value>"):
        raise BenchError(f"{count_file} says {count!r}, {lyrdb} holds {text.count('<value>')} values")
    if len(rules) != int(count):
        raise BenchError(f"{lyrdb}: {len(rules)} items for {count} markers")
    return rules


def figures(work, deck):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    # the clock and derates that the final report timed, both corners
    sdc = read_text(results / "6_final.sdc")
    for line in (CLOCK,) + DERATES:
        if line not in sdc.splitlines():
            raise BenchError(f"6_final.sdc lacks: {line}")
    finish = read_text(reports / "6_finish.rpt")
    for corner in ("slow", "fast"):
        if f"Corner: {corner}" not in finish:
            raise BenchError(f"6_finish.rpt has no path at the {corner} corner")

    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    read_text(reports / "5_route_drc.rpt")
    rules = drc_markers(reports / "6_drc.lyrdb", reports / "6_drc_count.rpt")
    density = density_rules(deck)
    routing = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    drc = sum(rule not in density for rule in rules)
    return {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
        "violations": int(routing + antenna + drc),
        "routing_drc": int(routing),
        "antenna_nets": int(antenna),
        "drc_markers": drc,
        "drc_density_markers": len(rules) - drc,
        "cells": int(metric(final, "finish__design__instance__count__stdcell")),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's WORK_HOME (default $SIGNOFF_DIR/flow)")
    args = parser.parse_args(argv)
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        print("flow bench: no working folder (--work or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = work.parent / "flow.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            done = subprocess.run([str(RUN), str(work)], cwd=ROOT, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            print(f"flow bench: the flow ran out of its {TIMEOUT} s", file=sys.stderr)
            return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        print(f"flow bench: flow/run.sh exited with {done.returncode}; its log is {log}",
              file=sys.stderr)
        return 1
    try:
        values = figures(work, deck)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    core_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"core_minutes = {core_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
