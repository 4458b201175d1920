"""The integration bench: the MCU-side top with the macro through the stock flow to its final report
(flow/integration/run.sh), then, from the flow's logs and its final database: the routing and antenna
violations, the macro's supply pins that have no net or whose net the power-grid analysis did not
find connected, and the setup and hold slack from D0..D3 to the MCU's registers at slow and fast
(benches/integration_sta.tcl, in the flow's OpenROAD).

The final report stops at the first net whose connectivity check fails (PSM-0069): that stop is
read as the analysis finding that net unconnected, and the nets after it as not analysed. Any other
failure of the flow, a missing log or section, or a line that is not understood fails the bench.

The macro's pins are the pin list's (cells/pyrac.pins), and under signoff they must be the ports of
the drawn macro as signoff extracted it ($SIGNOFF_NETLIST): the supply pins counted are the drawn
macro's own.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from pyrac import pins as pinlist
from pyrac.flowreports import BenchError, metric, read_text

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "integration" / "run.sh"
CONFIG = ROOT / "flow" / "integration" / "config.mk"
STA = ROOT / "benches" / "integration_sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "pyrac_mcu"
CORNERS = ("slow", "fast")
BITS = 4

PSM_CONNECTED = re.compile(r"\[INFO PSM-0040\] All shapes on net (\S+) are connected\.$")
PSM_SHAPE = re.compile(r"\[WARNING PSM-0038\] Unconnected shape on net (\S+) at ")
PSM_NODE = re.compile(r"\[WARNING PSM-0\d+\] Unconnected node on net (\S+) at ")
PSM_INSTANCE = re.compile(r"\[WARNING PSM-0039\] Unconnected instance (\S+) at ")
PSM_FAILED = re.compile(r"\[ERROR PSM-0069\] Check connectivity failed on (\S+)\.$")
PSM_ANY = re.compile(r"\[(INFO|WARNING|ERROR) PSM-\d+\]")
IR_NET = re.compile(r"Net\s+:\s+(\S+)$")
FINAL_STOP = re.compile(r"Error: final_report\.tcl, \d+ PSM-0069$")


def power_grid(report):
    """What the final report's power-grid analysis found, net by net, from its log:
    (nets analysed with every shape connected, nets found unconnected, instance pins found
    unconnected, the net whose check stopped the report or None). Messages before a net's result
    belong to that net; a PSM message of any other kind is not understood and fails."""
    good, bad, pins = set(), set(), set()
    connected, pending, stopped = set(), [], None
    for line in read_text(report).splitlines():
        line = line.strip()
        if found := PSM_CONNECTED.match(line):
            connected.add(found.group(1))
        elif found := PSM_SHAPE.match(line) or PSM_NODE.match(line):
            bad.add(found.group(1))
            pending.append(line)
        elif found := PSM_INSTANCE.match(line):
            pins.add(found.group(1))
            pending.append(line)
        elif found := PSM_FAILED.match(line):
            bad.add(found.group(1))
            stopped = found.group(1)
            pending = []
        elif PSM_ANY.search(line):
            raise BenchError(f"{report}: a power-grid message not understood: {line}")
        elif found := IR_NET.match(line):
            net = found.group(1)
            if net in connected and not pending and net not in bad:
                good.add(net)
            else:
                bad.add(net)
            pending = []
        if stopped is not None:
            break
    if pending:
        raise BenchError(f"{report}: unconnected shapes after the last net's result: {pending}")
    return good, bad, pins, stopped


def subckt_ports(netlist, name):
    """The ports of subcircuit NAME in a SPICE netlist, continuation lines joined."""
    lines = []
    for line in read_text(netlist).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split()[2:] for line in lines
             if line.split()[:2] == [".subckt", name] or line.split()[:2] == [".SUBCKT", name]]
    if len(found) != 1:
        raise BenchError(f"{netlist}: {len(found)} subcircuits {name}, not one")
    return [port for port in found[0] if "=" not in port]


def sta(work, supplies):
    """The supply pins' nets and the paths through D0..D3, from benches/integration_sta.tcl in the
    stock flow's OpenROAD on the final database."""
    env = dict(os.environ, PYRAC_SUPPLY_PINS=" ".join(supplies))
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"PYRAC_ROOT={ROOT}", f"WORK_HOME={work}", "run", f"RUN_SCRIPT={STA}",
               "RUN_LOG_NAME_STEM=7_integration_sta"]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (work / "integration_sta.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    if done.returncode != 0 or "integration_sta done" not in lines:
        raise BenchError(f"benches/integration_sta.tcl did not finish; its log is "
                         f"{work / 'integration_sta.log'}")
    nets, paths, macros = {}, {}, []
    for line in lines:
        fields = line.split()
        if line.startswith("macro "):
            if len(fields) != 2:
                raise BenchError(f"integration_sta: a macro line not understood: {line}")
            macros.append(fields[1])
        elif line.startswith("supply "):
            if len(fields) != 3 or fields[1] not in supplies or fields[1] in nets:
                raise BenchError(f"integration_sta: a supply line not understood: {line}")
            nets[fields[1]] = None if fields[2] == "-" else fields[2]
        elif line.startswith("path "):
            if len(fields) != 8 or fields[1] not in ("setup", "hold") or fields[2] not in CORNERS:
                raise BenchError(f"integration_sta: a path line not understood: {line}")
            check, corner, bit, start, end, register, slack = fields[1:]
            try:
                key, slack = (check, corner, int(bit)), float(slack)
            except ValueError:
                raise BenchError(f"integration_sta: a path line not understood: {line}") from None
            if key in paths or register != "register" or not end.endswith("/D"):
                raise BenchError(f"integration_sta: not one path from D{bit} to a register's D: "
                                 f"{line}")
            paths[key] = (start, end, slack)
    if len(macros) != 1:
        raise BenchError(f"integration_sta: macro lines {macros}, not one")
    if set(nets) != set(supplies):
        raise BenchError(f"integration_sta: supply pins {sorted(nets)}, not {sorted(supplies)}")
    return macros[0], nets, paths


def slacks(paths):
    """The worst slack of each check at each corner, over four paths from four bits to four
    registers."""
    out = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            found = [paths.get((check, corner, bit)) for bit in range(BITS)]
            if None in found:
                raise BenchError(f"no {check} path at {corner} from each of D0..D{BITS - 1}")
            if len({end for _, end, _ in found}) != BITS:
                raise BenchError(f"the {check} paths at {corner} do not end at {BITS} registers")
            out[f"{check}_slack_{corner}"] = min(slack for _, _, slack in found)
    return out


def figures(work, failed):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route = logs / "5_2_route.json"
    report = logs / "6_report.log"
    if failed:
        # the one stop that is a finding: the final report's connectivity check on a supply net,
        # its only error
        errors = [line.strip() for line in read_text(report).splitlines()
                  if "[ERROR " in line or line.startswith("Error:")]
        if len(errors) != 2 or not PSM_FAILED.match(errors[0]) or not FINAL_STOP.match(errors[1]):
            raise BenchError("the flow failed, and not at its final report's connectivity check")
    pins = pinlist.read()
    supplies = list(dict.fromkeys(pin.name for pin in pins if pin.supply))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        ports = subckt_ports(Path(netlist), "pyrac")
        if sorted(ports) != sorted({pin.name for pin in pins}):
            raise BenchError(f"the extracted macro's ports {ports} are not the pin list's")
    else:
        print("integration bench: no extracted netlist ($SIGNOFF_NETLIST): the macro's pins are "
              "the pin list's", file=sys.stderr)
    good, bad, psm_pins, stopped = power_grid(report)
    instance, nets, paths = sta(work, supplies)

    unconnected = []
    for pin in supplies:
        net = nets[pin]
        if net is None:
            unconnected.append(f"{pin}: no net")
        elif f"{instance}/{pin}" in psm_pins:
            unconnected.append(f"{pin}: the power-grid analysis found {instance}/{pin} unconnected")
        elif net in bad:
            unconnected.append(f"{pin}: the power-grid analysis found its net {net} unconnected")
        elif net not in good:
            unconnected.append(f"{pin}: its net {net} was not analysed")
    if stopped is not None:
        print(f"integration bench: the final report stopped at PSM-0069 on {stopped}",
              file=sys.stderr)
    for line in unconnected:
        print(f"integration bench: {line}", file=sys.stderr)

    values = {
        "route_violations": int(metric(route, "detailedroute__route__drc_errors")),
        "antenna_violations": int(metric(route, "detailedroute__antenna__violating__nets")),
        "antenna_pins": int(metric(route, "detailedroute__antenna__violating__pins")),
        "unconnected_supply_pins": len(unconnected),
    }
    values.update(slacks(paths))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's WORK_HOME, a folder ending in /integration "
                        "(default $SIGNOFF_DIR/integration)")
    args = parser.parse_args(argv)
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "integration"
    else:
        print("integration bench: no working folder (--work or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    if not os.environ.get("FLOW_HOME"):
        print("integration bench: FLOW_HOME is not set", file=sys.stderr)
        return 1

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = work.parent / "integration_flow.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        done = subprocess.run([str(RUN), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    try:
        values = figures(work, done.returncode != 0)
    except BenchError as error:
        print(f"integration bench: {error}; the flow's log is {log}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"core_minutes = {core_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
