"""Writes doc/datasheet.md and its curves from a whole run (`make signoff`, or `make test`).

Every figure comes from the run's spec/values.csv, report.json and run folders, or from the
200-instance offset run (`make offset200`); a missing file, row or figure stops the script.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pyrac import measure, pins, printed  # noqa: E402

CONFIGS = ("pyrac", "pyrac_slice", "pyrac_array", "pyrac_top")
CORNERS = ("tt", "slow", "fast", "slow_hot")
CORNER_WORDS = {
    "tt": "tt, 1.2 V, 27 C",
    "slow": "ss, 1.08 V, 0 C, wcs passives",
    "fast": "ff, 1.32 V, 70 C, bcs passives",
    "slow_hot": "ss, 1.08 V, 70 C, wcs passives",
}
EXTRACTED = "extracted"
BUDGET_CORE_MINUTES = 215      # PYRAC architecture, Simulation budget, with the drawn macro
SPECTRUM_FLOOR_DB = -100
PIN_FUNCTION = {
    "VIN": "input, REFN to REFP full scale (0.55 to 1.05 V)",
    "REFP": "upper reference, 1.05 V; sources the ladder current",
    "REFN": "lower reference, 0.55 V; sinks the ladder current",
    "CLK": "conversion clock, 1 MHz, high for the 100 ns evaluation",
    "RST_N": "clears the encoder's output register to 0, low active, asynchronous",
    "D0": "output code, least significant bit",
    "D1": "output code",
    "D2": "output code",
    "D3": "output code, most significant bit",
    "VDDA": "the core: comparators, hold latches, clock buffer; 1.08 to 1.32 V",
    "VDDD": "the encoder; VDDA's range, the same regulator's output in the MCU",
    "VSS": "one ground for the core and the encoder (both tap the substrate)",
}
# TopMetal2 over a capacitor's top plate (TopMetal1 over the whole plate): the kit's Magic extraction
# rules, maximum corner, TopMetal2 over TopMetal1; the cmim's area capacitance and its bcs factor
# (the kit's cornerCAP.lib); the platform's TopMetal2 stripe; the plate's side (layout/pyrac_slice.py).
TM2_AREA_AF_UM2 = 14.261
TM2_FRINGE_AF_UM = 46.744
CMIM_FF_UM2, CMIM_BCS = 1.5, 0.9
TM2_STRIPE_UM = 2.2
PLATE_UM = 36.5
VDD_MAX, LSB_MV, KICK_LSB = 1.32, 31.25, 0.1
STDCELL_LIBS = {"the kit": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
                "the stock flow's platform": "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}


class DatasheetError(RuntimeError):
    """An input that the datasheet needs is missing or unreadable."""


# whole run

def whole_run(folder):
    """Commit, cores, start, end and each configuration's processor and elapsed time."""
    path = folder / "whole-run.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (the Makefile's signoff target writes it)")
    run = {"configs": {}}
    for line in path.read_text().splitlines():
        key, _, rest = line.partition(" ")
        if key in ("commit", "cores", "start", "end"):
            run[key] = rest
        elif key == "config":
            m = re.match(r"signoff/(\S+)\.toml user ([0-9.]+) system ([0-9.]+) elapsed ([0-9.]+)$", rest)
            if not m:
                raise DatasheetError(f"{path}: unreadable line {line!r}")
            run["configs"][m.group(1)] = {"cpu_s": float(m.group(2)) + float(m.group(3)),
                                          "elapsed_s": float(m.group(4))}
        elif not line.startswith("Command exited with non-zero status"):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
    for key in ("commit", "cores", "start", "end"):
        if key not in run:
            raise DatasheetError(f"{path}: no {key} line (an unfinished run?)")
    missing = [c for c in CONFIGS if c not in run["configs"]]
    if missing:
        raise DatasheetError(f"{path}: no time for {missing}")
    return run


def values(folder, config):
    """spec/values.csv of one configuration: {row: [(where, value, unit)]}."""
    path = folder / config / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {rec.get('row')} has no number: {rec}") from None
            rows.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"]))
    return rows


def report(folder, config):
    path = folder / config / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return json.loads(path.read_text())


def figures(run_folder):
    """Every 'name = number' line of a run folder's logs (pyrac.printed); a later line wins."""
    try:
        return printed.figures(run_folder)
    except printed.PrintedError as error:
        raise DatasheetError(str(error)) from None


def required(run_folder, names):
    """Every figure of a run folder's logs, failing unless each of names is there and finite."""
    try:
        return printed.required(run_folder, names)
    except printed.PrintedError as error:
        raise DatasheetError(str(error)) from None


def figure(run_folder, name):
    return required(run_folder, [name])[name]


DENSITY_LAYERS = ("activ", "gatpoly", "metal1", "metal2", "metal3", "metal4", "metal5")


def built_figures(path, names):
    """'name = number' figures of a file that `make macro` or the layout scripts wrote in build/."""
    try:
        return printed.required(path.parent, names, (path.name,))
    except printed.PrintedError as error:
        raise DatasheetError(str(error)) from None


def lef_outline(path):
    """(width, height) of the macro's LEF, its SIZE line."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (`make macro` writes it)")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not m:
        raise DatasheetError(f"{path}: no SIZE line")
    return float(m.group(1)), float(m.group(2))


def lef_obstruction(path, layer):
    """[(x0, y0, x1, y1)] of the LEF's OBS rectangles on one layer."""
    rects, inside, on_layer = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["END"]:
            break
        elif inside and words[:1] == ["LAYER"]:
            on_layer = words[1] == layer
        elif inside and on_layer and words[:1] == ["RECT"]:
            rects.append(tuple(float(v) for v in words[1:5]))
    return rects


def tm2_coupling():
    """A TopMetal2 stripe across Ctap's plate: its coupling in fF, and the step it puts on the tap at
    the fast corner (bcs cmim, highest supply) in mV."""
    c_ff = (TM2_STRIPE_UM * PLATE_UM * TM2_AREA_AF_UM2 + 2 * PLATE_UM * TM2_FRINGE_AF_UM) / 1000
    ctap_ff = PLATE_UM ** 2 * CMIM_FF_UM2 * CMIM_BCS
    return c_ff, ctap_ff, 1000 * VDD_MAX * c_ff / (ctap_ff + c_ff)


def gds_cells(path):
    """(the kit's standard cells, the macro's own cells) by name in the macro's GDS; any other name
    stops the script."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (`make macro` writes it)")
    names = [c.name for c in gdstk.read_gds(str(path)).cells]
    other = [n for n in names if not n.startswith(("pyrac", "sg13g2_"))]
    if other:
        raise DatasheetError(f"{path}: cells neither the kit's nor the macro's own: {', '.join(other)}")
    return sorted(n for n in names if n.startswith("sg13g2_")), sorted(n for n in names if n.startswith("pyrac"))


def lib_revision(path):
    """The revision and date lines of a Liberty file, as the kit writes them."""
    lib = Path(os.path.expandvars(path))
    if not lib.is_file():
        raise DatasheetError(f"{path}: missing")
    head = lib.read_text(errors="replace")[:4000]
    rev = re.search(r'revision\s*:\s*"\$Revision:\s*([^$]+?)\s*\$"', head)
    date = re.search(r'date\s*:\s*"\$Date:\s*([^$]+?)\s*\$"', head)
    if not rev or not date:
        raise DatasheetError(f"{path}: no revision or date")
    return rev.group(1), date.group(1)


LIB_CORNERS = {"typ": "tt, 1.20 V, 25 C", "slow": "ss, 1.08 V, 125 C", "fast": "ff, 1.32 V, -40 C"}
LIB_SLEW_INDEX, LIB_LOAD_INDEX = 2, 1     # the Liberty's third transition point and second load
LIB_SIGNOFF_ITEMS = 12                     # failed items and notes shown for each check


def liberty_figures(lib_dir):
    """Timing of the macro's Liberty (`make lib`) at each corner: D from CLK's fall and RST_N's
    clear (least and greatest over D0..D3), RST_N's recovery and removal, at the index points
    LIB_SLEW_INDEX (transition) and LIB_LOAD_INDEX (load); the pin capacitances."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "liberty"))
    import pyrac_lib  # noqa: E402
    out = {}
    for corner in LIB_CORNERS:
        path = lib_dir / f"pyrac_{corner}.lib"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing (make lib)")
        cell = pyrac_lib.one(pyrac_lib.one(pyrac_lib.parse(path.read_text()), "library"), "cell", "pyrac")
        pins_ = {p[1][0]: p for p in pyrac_lib.find(cell, "pin")}
        slew = pyrac_lib.SLEWS[LIB_SLEW_INDEX]
        load = pyrac_lib.LOADS[LIB_LOAD_INDEX]

        def at(t, table, i, j):
            return pyrac_lib.numbers(t, table)[i * len(pyrac_lib.SLEWS) + j]

        f = {"slew": slew, "load_ff": load * 1e3}
        for key, related, ttype, tables in (("clk", "CLK", "falling_edge", ("cell_rise", "cell_fall")),
                                            ("clear", "RST_N", "clear", ("cell_fall",))):
            for table in tables:
                vals = [at(pyrac_lib.timing(pins_[f"D{b}"], related, ttype), table, LIB_SLEW_INDEX, LIB_LOAD_INDEX)
                        for b in range(4)]
                f[f"{key}_{table}"] = (min(vals), max(vals))
        for ttype in ("recovery_falling", "removal_falling"):
            f[ttype] = at(pyrac_lib.timing(pins_["RST_N"], "CLK", ttype), "rise_constraint",
                          LIB_SLEW_INDEX, LIB_SLEW_INDEX)
        for name in ("CLK", "RST_N", "VIN"):
            f[f"cap_{name}"] = float(pins_[name][2]["capacitance"])
        f["pulse_high"] = float(pins_["CLK"][2]["min_pulse_width_high"])
        f["pulse_low"] = float(pins_["CLK"][2]["min_pulse_width_low"])
        f["max_cap"] = float(pins_["D0"][2]["max_capacitance"])
        out[corner] = f
    return out


def lib_costs(lib_dir):
    """Processor time (core-minutes) of each corner's clock-buffer run in `make lib`."""
    out = {}
    for corner in LIB_CORNERS:
        path = lib_dir / f"{corner}.time"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing (make lib)")
        m = re.search(r"user ([0-9.]+) system ([0-9.]+) elapsed ([0-9.]+)", path.read_text())
        if not m:
            raise DatasheetError(f"{path}: unreadable")
        out[corner] = (float(m.group(1)) + float(m.group(2))) / 60
    return out


def lib_signoff(folder):
    """The kind models run of the Liberty (`make lib-signoff`): its run record, each check's line and
    the verdict, or None when no run is there. A run with no end line is unfinished."""
    record, log = folder / "run.txt", folder / "signoff.log"
    if not record.is_file():
        return None
    run = {"lines": [], "verdict": None}
    for line in record.read_text().splitlines():
        key, _, rest = line.partition(" ")
        if key in ("commit", "start", "end", "exit"):
            run[key] = rest
        elif key == "user":
            m = re.match(r"([0-9.]+) system ([0-9.]+) elapsed ([0-9.]+)", rest)
            if not m:
                raise DatasheetError(f"{record}: unreadable line {line!r}")
            run["cpu_min"] = (float(m.group(1)) + float(m.group(2))) / 60
            run["elapsed_min"] = float(m.group(3)) / 60
    if log.is_file():
        shown = 0
        for line in log.read_text().splitlines():
            if re.match(r"(PASS|FAIL|OPEN|N/A|ERROR|SKIP)\s", line):
                run["lines"].append(line.strip())
                shown, more = 0, 0
            elif re.match(r"\s+(fail|note:)", line) and run["lines"]:
                shown += 1
                if shown <= LIB_SIGNOFF_ITEMS:
                    run["lines"].append("    " + line.strip())
                elif shown == LIB_SIGNOFF_ITEMS + 1:
                    run["lines"].append("    (more items in build/lib-signoff/signoff.log)")
            elif line.startswith("SIGNOFF "):
                run["verdict"] = line.strip()
    return run


def liberty_section(w, lib_dir, lib_signoff_dir, progress=None):
    """The Liberty's timing at each corner, and its kind models run's verdict and cost."""
    lib = liberty_figures(lib_dir)
    cost = lib_costs(lib_dir)
    t = lib["typ"]
    w("## Digital timing (Liberty)")
    w("")
    w("build/lib/pyrac_typ.lib, pyrac_slow.lib and pyrac_fast.lib (`make lib`), at the kit's standard-cell")
    w("conditions (" + "; ".join(f"{c} {words}" for c, words in LIB_CORNERS.items()) + "), which lie")
    w("outside the converter's 0 to 70 C: only the digital timing is given there. Each is the routed")
    w("encoder's timing model, written by the flow's STA at that corner's library of the kit, with the")
    w("clock buffer's CLK-to-ckb delay added in front of its clock; that delay and the pin capacitances")
    w("are measured by one run of liberty/clk_ckb.sp a corner on the extracted macro (" +
      ", ".join(f"{c} {m:.1f}" for c, m in cost.items()) + " core-minutes in the run of `make lib`")
    w("that built these files). D0 to D3 change after CLK's fall and RST_N's fall; VIN, REFP and REFN")
    w("are inputs with no timing. Figures at a CLK or RST_N transition of "
      f"{t['slew']:g} ns (20 to 80 %) and a load of {t['load_ff']:.1f} fF on D, least to greatest over D0 to D3:")
    w("")
    w("| parameter | " + " | ".join(LIB_CORNERS) + " | unit |")
    w("|---|---|---|---|---|")

    def span(key, corner):
        lo, hi = lib[corner][key]
        return f"{lo:.3f} to {hi:.3f}"

    w("| CLK falling to D rising | " + " | ".join(span("clk_cell_rise", c) for c in LIB_CORNERS) + " | ns |")
    w("| CLK falling to D falling | " + " | ".join(span("clk_cell_fall", c) for c in LIB_CORNERS) + " | ns |")
    w("| RST_N falling to D falling (clear) | " + " | ".join(span("clear_cell_fall", c) for c in LIB_CORNERS) + " | ns |")
    w("| RST_N rising, recovery before CLK falling | " + " | ".join(f"{lib[c]['recovery_falling']:.3f}" for c in LIB_CORNERS) + " | ns |")
    w("| RST_N rising, removal after CLK falling | " + " | ".join(f"{lib[c]['removal_falling']:.3f}" for c in LIB_CORNERS) + " | ns |")
    w("| CLK pulse width, high, least | " + " | ".join(f"{lib[c]['pulse_high']:g}" for c in LIB_CORNERS) + " | ns |")
    w("| CLK pulse width, low, least | " + " | ".join(f"{lib[c]['pulse_low']:g}" for c in LIB_CORNERS) + " | ns |")
    w("| CLK capacitance | " + " | ".join(f"{lib[c]['cap_CLK'] * 1e3:.2f}" for c in LIB_CORNERS) + " | fF |")
    w("| RST_N capacitance | " + " | ".join(f"{lib[c]['cap_RST_N'] * 1e3:.2f}" for c in LIB_CORNERS) + " | fF |")
    w("| VIN capacitance (charge over a rail-to-rail step) | " + " | ".join(f"{lib[c]['cap_VIN']:.1f}" for c in LIB_CORNERS) + " | pF |")
    w("| D load, greatest | " + " | ".join(f"{lib[c]['max_cap'] * 1e3:g}" for c in LIB_CORNERS) + " | fF |")
    w("")
    w("The pulse widths are those the converter is characterised at (the evaluation and the")
    w("precharge of the specification's clock), not the least the circuit tolerates. A negative")
    w("recovery or removal means that RST_N may rise that long after (recovery) or before (removal)")
    w("CLK's fall.")
    w("")
    run = lib_signoff(lib_signoff_dir)
    w("The Liberty's check is signoff's kind models (liberty/pyrac_lib.toml, `make lib-signoff`, outside")
    w("CI). No check of the project's own compares the Liberty with a bench. Its first run, on commit")
    w("f8446a2, stopped every arcs deck at signoff's time-out of a simulation and gave no arcs verdict")
    w("(design notes, the Liberty's first kind models run); the configuration now has patience 4.")
    w("")
    if run is None:
        w("No run of `make lib-signoff` is recorded in " + str(lib_signoff_dir) + ".")
    else:
        where = f"commit {run.get('commit', '?')}, started {run.get('start', '?')}"
        if "end" not in run:
            w(f"The run of `make lib-signoff` ({where}) had not finished when this datasheet was written.")
            if progress:
                w(f"How far it had got: {progress}")
            w("The checks that had reported by then:")
        else:
            w(f"The run of `make lib-signoff` ({where}, ended {run['end']}): "
              f"{run.get('cpu_min', float('nan')):.1f} core-minutes, {run.get('elapsed_min', float('nan')):.1f} minutes elapsed; "
              f"its verdict: {run['verdict'] or 'none printed'}.")
        w("")
        w("```")
        for line in run["lines"]:
            w(line)
        w("```")
    w("")


def run_dir(folder, config, bench, where):
    path = folder / config / "spec" / bench / where
    if not path.is_dir():
        raise DatasheetError(f"{path}: missing run folder")
    return path


# the table of characteristics

# (parameter, configuration, row, view, note)
CHARACTERISTICS = [
    ("Power, 1 MS/s, full-scale sine near Nyquist", "pyrac", "power", EXTRACTED, ""),
    ("Comparator offset sigma, tap 15, 40 instances", "pyrac", "offset_sigma", EXTRACTED, "slice"),
    ("DNL, largest", "pyrac", "dnl", EXTRACTED, "array, 2 instances a corner"),
    ("INL, largest", "pyrac", "inl", EXTRACTED, "array, 2 instances a corner"),
    ("Missing codes over the ramp", "pyrac", "missing_codes", EXTRACTED, "array, through the encoder"),
    ("Decision, 1 mV beyond the trip point, all taps", "pyrac", "decision", EXTRACTED, "slice"),
    ("Kickback left at the next evaluation, ramp", "pyrac", "kickback", EXTRACTED, "array"),
    ("Kickback left at the next evaluation, short bench", "pyrac_array", "kickback", EXTRACTED, "array"),
    ("SNDR, 64-sample sine near Nyquist, transistors", "pyrac", "sndr_transistor", EXTRACTED,
     "array, through the encoder"),
    ("SNDR, 5th percentile of 200 instances", "pyrac", "sndr_model", "model",
     "block runs on the extracted slice"),
    ("SNDR, model against transistors", "pyrac", "sndr_agree", "model and extracted",
     "same record and instance"),
    ("Input-referred noise (.noise estimate)", "pyrac", "noise", EXTRACTED, "slice, stretch row"),
    ("Leakage from VDDA, CLK stopped low (the encoder's VDDD not included)", "pyrac", "leakage",
     EXTRACTED, "array, stretch row"),
    ("Encoder failures, every thermometer pattern and the reset test", "pyrac", "encoder", "RTL",
     "Icarus"),
    ("Encoder patterns compared", "pyrac", "encoder_patterns", "RTL", "Icarus"),
    ("Encoder setup slack, worst of slow and fast", "pyrac", "flow_setup", "routed",
     "stock OpenROAD flow"),
    ("Encoder hold slack, worst of slow and fast", "pyrac", "flow_hold", "routed",
     "stock OpenROAD flow"),
    ("Encoder routing, antenna and DRC violations", "pyrac", "flow_violations", "routed",
     "stock OpenROAD flow"),
    ("SNDR, 64-sample sine near Nyquist, the drawn macro", "pyrac_top", "sndr_transistor", EXTRACTED,
     "macro flat: core and routed encoder, codes at D[3:0]"),
    ("Samples whose code differs from the encoder model's", "pyrac_top", "macro_code_differences",
     EXTRACTED, "macro, the routed encoder against pyrac.encoder"),
    ("Integration run: routing violations", "pyrac_top", "integration_route_violations", "integration",
     "the MCU-side top, stock flow"),
    ("Integration run: antenna violations", "pyrac_top", "integration_antenna_violations", "integration",
     "the MCU-side top, stock flow"),
    ("Integration run: the macro's supply pins unconnected or not analysed", "pyrac_top",
     "integration_unconnected_supplies", "integration", "the final report's power-grid analysis"),
    ("Integration run: setup slack, D to the MCU's registers, slow", "pyrac_top", "integration_setup_slow",
     "integration", "the macro's Liberty"),
    ("Integration run: hold slack, D to the MCU's registers, slow", "pyrac_top", "integration_hold_slow",
     "integration", "the macro's Liberty"),
    ("Integration run: setup slack, D to the MCU's registers, fast", "pyrac_top", "integration_setup_fast",
     "integration", "the macro's Liberty"),
    ("Integration run: hold slack, D to the MCU's registers, fast", "pyrac_top", "integration_hold_fast",
     "integration", "the macro's Liberty"),
]


# rows that signoff runs once, at no process corner of its own
NO_CORNER = {
    "encoder": "no corner: a logic simulation",
    "encoder_patterns": "no corner: a logic simulation",
    "flow_setup": "the kit's slow and fast libraries, 5 % derate",
    "flow_hold": "the kit's slow and fast libraries, 5 % derate",
    "flow_violations": "the routed die",
    "integration_route_violations": "the routed top",
    "integration_antenna_violations": "the routed top",
    "integration_unconnected_supplies": "VDD, VDDA and VSS of the top",
    "integration_setup_slow": "the kit's slow library (1.08 V, 125 C)",
    "integration_hold_slow": "the kit's slow library (1.08 V, 125 C)",
    "integration_setup_fast": "the kit's fast library (1.32 V, -40 C)",
    "integration_hold_fast": "the kit's fast library (1.32 V, -40 C)",
}


def spec_rows(*files):
    """The [[spec]] rows of the locked limits file and of the configuration beside it (the project's
    own rows, such as the macro's code differences): {name: dict} (tomllib, Python 3.11)."""
    import tomllib
    rows = {}
    for f in files:
        rows.update({s["name"]: s for s in tomllib.loads(Path(f).read_text()).get("spec", [])})
    return rows


def characteristic(rows_by_config, specs, config, row):
    if row not in rows_by_config[config]:
        raise DatasheetError(f"{config}: no value of row {row} in values.csv")
    entries = rows_by_config[config][row]
    vals = np.array([v for _, v, _ in entries])
    unit = entries[0][2]
    tt = [v for w, v, _ in entries if w == "tt" or w.startswith("tt ") or w.startswith("tt,")]
    typ = float(np.mean(tt)) if tt else None
    spec = specs[config][row]
    limit = ("at most " + fmt(spec["max"])) if "max" in spec else ("at least " + fmt(spec["min"]))
    corners = spec.get("corners", ["tt", "slow", "fast", "slow_hot"])
    samples = spec.get("samples")
    over = ", ".join(corners) + (f"; {samples} instances" if samples else "")
    if spec.get("statistic"):
        over = f"tt; {spec['statistic']} of {samples} instances"
    over = NO_CORNER.get(row, over)
    return {"min": float(vals.min()), "typ": typ, "max": float(vals.max()), "unit": unit,
            "limit": limit, "over": over, "n": len(vals), "stretch": spec.get("stretch", False)}


def fmt(x, digits=4):
    if x is None:
        return "-"
    if float(x) == int(x) and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.{digits}g}"


# curves

def ramp_lines(folder):
    """Trip points, DNL and INL of the ramp instance with the largest |DNL| or |INL|."""
    worst = None
    for path in sorted((folder / "pyrac" / "spec" / "ramp").glob("*")):
        f = figures(path)
        trips = [f.get(f"trip{k}_mv") for k in range(1, 16)]
        if any(t is None for t in trips):
            raise DatasheetError(f"{path}: a trip point is missing")
        line = measure.dnl_inl(np.array(trips) * 1e-3)
        score = max(line["dnl_lsb"], line["inl_lsb"])
        if worst is None or score > worst[0]:
            worst = (score, path.name, line)
    if worst is None:
        raise DatasheetError("no ramp run folder")
    return worst[1], worst[2]


def decision_by_tap(folder):
    out = {}
    for corner in CORNERS:
        log = run_dir(folder, "pyrac", "decision", corner) / "run.log"
        taps = {}
        for line in log.read_text().splitlines():
            m = re.match(r"^tap (\d+) trip_minus_tap_v (\S+) tresolve_ns (\S+)$", line.strip())
            if m:
                taps[int(m.group(1))] = float(m.group(3))
        if sorted(taps) != list(range(1, 16)):
            raise DatasheetError(f"{log}: decision times of taps {sorted(taps)}, not 1 to 15")
        out[corner] = [taps[k] for k in range(1, 16)]
    return out


def offsets_200(folder):
    runs = sorted((folder / "spec" / "offset").glob("tt_sample_*"))
    if len(runs) != 200:
        raise DatasheetError(f"{folder}: {len(runs)} offset runs, not 200")
    return np.array([figure(r, "offset_mv") for r in runs])


def codes_line(run_folder, label):
    for name in ("post.log", "command.log", "run.log"):
        path = run_folder / name
        if path.is_file():
            for line in path.read_text().splitlines():
                if line.startswith(label + ":"):
                    codes = [int(c) for c in line.split(":", 1)[1].split()]
                    if len(codes) != measure.SNDR_POINTS:
                        raise DatasheetError(f"{path}: {len(codes)} codes under {label!r}")
                    return np.array(codes)
    raise DatasheetError(f"{run_folder}: no line {label!r}")


def spectrum_db(codes):
    v = measure.REFN + (codes + 0.5) * measure.LSB
    p = np.abs(np.fft.rfft(v - v.mean())) ** 2
    full = (len(codes) * (measure.REFP - measure.REFN) / 4) ** 2
    return 10 * np.log10(np.maximum(p, 1e-30) / full)


def finish(fig, ax, xlabel, ylabel, title, path, legend=True):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    if legend:
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_all(out_dir, ramp, decisions, offsets, transistor_codes, model_codes):
    out_dir.mkdir(parents=True, exist_ok=True)
    small = dict(figsize=(5.5, 3.2), dpi=90)

    name, line = ramp
    fig, ax = plt.subplots(**small)
    ax.step(np.arange(1, 15) + 0.5, line["dnl"], where="mid", label="DNL")
    ax.plot(np.arange(1, 16), line["inl"], "o-", ms=3, label="INL")
    ax.axhline(0.5, color="grey", lw=0.8, ls="--")
    ax.axhline(-0.5, color="grey", lw=0.8, ls="--")
    finish(fig, ax, "trip point k", "LSB", f"DNL and INL, ramp {name.replace('_', ' ')} (largest)",
           out_dir / "datasheet_dnl_inl.png")

    fig, ax = plt.subplots(**small)
    bins = np.arange(len(transistor_codes) // 2 + 1)
    # a bin of the odd-symmetric record can be exactly empty: drawn at the floor
    ax.plot(bins, np.maximum(spectrum_db(transistor_codes), SPECTRUM_FLOOR_DB), "o-", ms=3,
            label="transistors")
    ax.plot(bins, np.maximum(spectrum_db(model_codes), SPECTRUM_FLOOR_DB), "s--", ms=3, label="model")
    ax.set_ylim(SPECTRUM_FLOOR_DB - 5, 5)
    finish(fig, ax, "bin (fs / 64)", "dBFS", "64-sample spectrum, tt, first instance",
           out_dir / "datasheet_spectrum.png")

    fig, ax = plt.subplots(**small)
    for corner, times in decisions.items():
        ax.plot(np.arange(1, 16), times, "o-", ms=3, label=corner)
    ax.axhline(50, color="grey", lw=0.8, ls="--", label="limit")
    finish(fig, ax, "tap k", "ns", "Decision, 1 mV beyond the trip point", out_dir / "datasheet_decision.png")

    fig, ax = plt.subplots(**small)
    ax.hist(offsets, bins=20)
    finish(fig, ax, "offset at tap 15, mV", "instances",
           f"Offset, 200 instances: sigma {offsets.std(ddof=1):.2f} mV", out_dir / "datasheet_offset.png",
           legend=False)


# shares of the run's processor time

def elapsed_minutes(run_folder):
    times = [p.stat().st_mtime for p in run_folder.rglob("*") if p.is_file() and not p.is_symlink()]
    return (max(times) - min(times)) / 60 if times else 0.0


def shares(folder):
    """Each bench's and fault's minutes: the span of file times in each run folder, summed.

    A fault's share is its patch and build (patch.log.cmd to build.log, or to patch.log for a fault
    with nothing to build) and its benches' run folders.
    """
    out = {}
    for config in CONFIGS:
        spec = folder / config / "spec"
        for bench in sorted(p for p in spec.glob("*") if p.is_dir()):
            out[f"{config}: {bench.name}"] = sum(elapsed_minutes(r) for r in bench.glob("*") if r.is_dir())
        faults = folder / config / "faults"
        for fault in sorted(p for p in faults.glob("*") if p.is_dir()):
            end = "build.log" if (fault / "build.log.cmd").is_file() else "patch.log"
            build = [fault / n for n in ("patch.log.cmd", end)]
            if not all(b.is_file() for b in build):
                raise DatasheetError(f"{fault}: no patch.log.cmd or {end}")
            minutes = (build[1].stat().st_mtime - build[0].stat().st_mtime) / 60
            minutes += sum(elapsed_minutes(r) for r in fault.glob("run/spec/*/*") if r.is_dir())
            out[f"{config}: fault {fault.name}"] = minutes
    return out


# the document

def write(args):
    folder = Path(args.signoff)
    run = whole_run(folder)
    rows = {c: values(folder, c) for c in CONFIGS}
    reports = {c: report(folder, c) for c in CONFIGS}
    specs = {c: spec_rows(f"signoff/{c}.limits.toml", f"signoff/{c}.toml") for c in CONFIGS}
    name = f"the whole run of {run['start']} to {run['end'].split(' ', 1)[1]}, commit {run['commit']}"

    power = required(run_dir(folder, "pyrac", "power", "tt"),
                     ("power_uw", "ladder_uw", "refp_uw", "refn_uw", "slices_uw", "clkbuf_uw", "iref_ua"))
    cin_keys = ("cin_low_pf", "cin_high_pf")
    kick = [required(run_dir(folder, "pyrac_array", "kick", corner), cin_keys) for corner in CORNERS]
    cin = {key: [k[key] for k in kick] for key in cin_keys}
    flow = required(run_dir(folder, "pyrac", "flow", "tt"), ("cells", "cell_area_um2", "drc_density_markers"))
    macro = required(run_dir(folder, "pyrac_top", "macro", "tt"), ("ckb_rise_ns", "ckb_lead_ns", "encoder_uw"))
    built = Path(args.built)
    loads = built_figures(built / "macro_loads.txt", [f"load_t{k}_ff" for k in range(1, 16)] + ["load_ckb_ff"])
    density = built_figures(built / "layout/pyrac_core_density.txt", [f"density_{n}_pct" for n in DENSITY_LAYERS])
    lef_size = lef_outline(built / "lef/pyrac.lef")
    pin_rows = pins.read()
    agree_run = run_dir(folder, "pyrac", "agree", "tt_sample_1")
    transistor_codes = codes_line(agree_run, "codes")
    model_codes = codes_line(agree_run, "model codes")
    ramp = ramp_lines(folder)
    decisions = decision_by_tap(folder)
    offsets = offsets_200(Path(args.offset200))
    plot_all(Path(args.plots), ramp, decisions, offsets, transistor_codes, model_codes)

    table = []
    for label, config, row, view, note in CHARACTERISTICS:
        c = characteristic(rows, specs, config, row)
        table.append((label, c, view, note, config))

    figs = {}
    for config in CONFIGS:
        figs.update(reports[config].get("figures", {}))
    for key in ("pyrac_slice.area_um2", "pyrac_array.area_um2", "pyrac_core.area_um2", "pyrac.area_um2",
                "pyrac_clkbuf.area_um2"):
        if key not in figs:
            raise DatasheetError(f"report.json: no figure {key}")
    verdicts = {c: reports[c]["verdict"] for c in CONFIGS}
    cpu = {c: run["configs"][c]["cpu_s"] / 60 for c in CONFIGS}
    total_cpu = sum(cpu.values())
    lib_cost = lib_costs(built / "lib")
    parts = shares(folder)

    lines = []
    w = lines.append
    w("# PYRAC datasheet")
    w("")
    w(f"Generated by scripts/datasheet.py from {name} (`make test`, {run['cores']} cores), and from")
    w("the 200-instance offset run named under its curve. Edit the script, not this file.")
    w("")
    w("## Description")
    w("")
    w("PYRAC is a 4-bit flash analog-to-digital converter macro for IHP SG13G2 (sg13_lv devices, 1.2 V")
    w("core). It converts at 1 MS/s for under 12 uW, as the always-available converter beside an MCU's")
    w("comparators and wake-up logic. Fifteen clocked, precharged comparators compare the input with")
    w("the taps of an rhigh ladder between REFN and REFP. Each tap leaves the ladder on a side stub")
    w("decoupled by a cap_cmim capacitor, and a capacitor of the same size on VIN in every slice makes")
    w("VIN dip as much as the taps when the comparators start. Each comparator sets an SR hold latch, a")
    w("clock buffer of plain inverters drives them, and a synthesised encoder with three-input bubble")
    w("correction registers the 4-bit code. The macro is drawn whole: the core (the array with the clock")
    w("buffer at its slice-1 end) on VDDA, and the encoder placed and routed by the stock flow as a strip")
    w("over the array on its own supply VDDD, each thermometer wire running straight up into its pin.")
    w("")
    w("```")
    w("REFP -+- Rtop -+- tap15 ... tap2 -+- R2 -+- tap1 -+- R1 -+- REFN")
    w("              |                  |      |        |      |")
    w("VIN  --------- slice15 ........ slice2 ......  slice1    |      slice k: segment Rk, stub, Ctap k,")
    w("CLK  - clkbuf -ck--------------------------------------- +      Cvin k, comparator k, hold latch k")
    w("              -ckb -> encoder register")
    w("t[15:1] -> encoder (on VDDD): majority-of-3 bubble fix, one-hot, ROM, register on ckb -> D[3:0]")
    w("```")
    w("")
    w("## Pins")
    w("")
    w("Every pin comes from one list, cells/pyrac.pins, which the layout's pin shapes and labels, the")
    w("LEF, the encoder's top pins and the Verilog black box take. The offset is the pin's centre from")
    w("the macro's origin (its lower left corner) along its edge, or a strap's centre line.")
    w("")
    w("| pin | direction | use | domain | layer | edge | offset, um | function |")
    w("|---|---|---|---|---|---|---|---|")
    for pin in pin_rows:
        w(f"| {pin.name} | {pin.direction} | {pin.use} | {pin.domain} | {pin.layer} | {pin.edge} | "
          f"{pin.offset:.2f} | {PIN_FUNCTION[pin.name]} |")
    w("")
    w(f"The outline is {lef_size[0]:g} um x {lef_size[1]:g} um (build/lef/pyrac.lef, `make macro`). Each")
    w("signal pin is 1.0 um long from its edge, on the layer whose preferred direction leaves that edge")
    w("(Metal3 at the sides, Metal2 at the top), 1.0 um wide for the analog pins and 0.2 um for the")
    w("digital ones, and no obstruction lies over it. Each supply is a TopMetal1 strap 8 um wide and the")
    w("macro's whole height.")
    w("")
    w("## Integration")
    w("")
    w("The views are built by `make macro`: build/gds/pyrac.gds, and build/lef/pyrac.lef, Magic's")
    w("abstract of it (pins as their shapes, every other metal that the macro uses as obstruction, no")
    w("obsolete statement). rtl/pyrac.v is the black box, generated from the pin list by")
    w("rtl/pyrac_blackbox.py, with the supplies as ports only under `USE_POWER_PINS`.")
    w("")
    w("Placement. Place the macro unrotated and unmirrored (R0) with its origin on a 3.36 um grid. Every")
    w("signal pin's centre is on that grid from the origin, and 3.36 um is a multiple of the stock")
    w("0.42 um Metal2 and Metal3 pitch and of the encoder's 0.48 um, so the pins fall on the SoC's")
    w("tracks. The outline is no multiple of 3.36 um, so a mirrored macro's pins would fall off them.")
    w("")
    w("Supplies. VDDA, VDDD and VSS reach TopMetal1 as straps in the bands that hold no other TopMetal1:")
    w("VDDA over the clock buffer's column, VDDD and VSS over the left dummy slice. Via stacks join them")
    w("down to the core's Metal3 buses and vss lines and to the encoder's Metal4 straps. An SoC's")
    w("TopMetal2 stripes land on them through TopVia2 (a macro grid connecting TopMetal2 to TopMetal1).")
    w("VDDA is the analog supply: it must not be joined to the digital VDD by a global connection rule,")
    w("while VDDD may be (it is the same regulator's output as the MCU's core supply).")
    w("")
    c_ff, ctap_ff, dv_mv = tm2_coupling()
    keepout = lef_obstruction(built / "lef/pyrac.lef", "TopMetal2")
    if len(keepout) != 1:
        raise DatasheetError("build/lef/pyrac.lef: not one TopMetal2 obstruction")
    (kx0, ky0, kx1, ky1), = keepout
    verdict = "fails" if dv_mv / LSB_MV > KICK_LSB else "passes"
    w(f"What may cross. A TopMetal2 line over a capacitor couples into its top plate, which is the tap")
    w(f"(Ctap) or VIN (Cvin). A {TM2_STRIPE_UM:g} um stripe (the platform's) across Ctap's {PLATE_UM:g} um")
    w(f"plate couples {c_ff:.2f} fF (the kit's TopMetal2 to TopMetal1 area and fringe capacitance, maximum")
    w(f"corner), and a {VDD_MAX:g} V step on it moves the tap by {dv_mv:.2f} mV ({dv_mv / LSB_MV:.3f} LSB) with")
    w(f"Ctap at its bcs value of {ctap_ff / 1000:.2f} pF. That {verdict} the 0.1 LSB of the kickback row,")
    w(f"so the LEF obstructs TopMetal2 over x {kx0:g} to {kx1:g} um, y {ky0:g} to {ky1:g} um (the")
    w("fifteen slices' capacitors with 2 um beyond). TopMetal2 may cross the macro over the clock column,")
    w("the left dummy, the right dummy and the encoder's strip. Metal1 to TopMetal1 are obstructed over")
    w("the extent that the macro uses on each (TopMetal1: the capacitors).")
    w("")
    kit_cells, own_cells = gds_cells(built / "gds/pyrac.gds")
    w(f"GDS cell names. build/gds/pyrac.gds holds {len(own_cells)} cells of the macro's own, each named")
    w(f"pyrac or pyrac_* (the flow's via cells renamed pyrac_VIA_*), and {len(kit_cells)} of the kit's")
    w("standard cells under their own names, so a merge matches only the kit's cells. The standard")
    w("cells come from the kit's sg13g2_stdcell.gds (the stock flow's platform holds the same file);")
    w("the typical Liberty's revision in each:")
    w("")
    w("| Liberty, typical | revision | date |")
    w("|---|---|---|")
    for where, path in STDCELL_LIBS.items():
        rev, date = lib_revision(path)
        w(f"| {where} | {rev} | {date} |")
    w("")
    w("## Operating conditions")
    w("")
    w("| parameter | min | typ | max | unit |")
    w("|---|---|---|---|---|")
    w("| supply VDDA | 1.08 | 1.2 | 1.32 | V |")
    w("| supply VDDD (every corner sets it equal to VDDA) | 1.08 | 1.2 | 1.32 | V |")
    w("| temperature | 0 | 27 | 70 | C |")
    w("| REFP | | 1.05 | | V |")
    w("| REFN | | 0.55 | | V |")
    w("| source impedance of REFP, REFN, VIN and CLK (as simulated) | | 1 | | kohm |")
    w("| clock frequency | | 1 | | MHz |")
    w("| clock high (evaluation) | | 100 | | ns |")
    w("")
    w("The four corners of every table below are tt (" + CORNER_WORDS["tt"] + "), slow ("
      + CORNER_WORDS["slow"] + "), fast (" + CORNER_WORDS["fast"] + ") and slow_hot ("
      + CORNER_WORDS["slow_hot"] + ").")
    w("")
    w("## Timing")
    w("")
    w("```")
    w("          |<-------------------------- 1 us ------------------------->|")
    w("CLK   ____/‾‾‾‾‾‾‾‾\\_________________________________________________/‾‾‾‾")
    w("           evaluate              precharge, 900 ns")
    w("          |<100 ns>|")
    w("ckb   ‾‾‾‾\\________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\\____")
    w("t[15:1] ==X=== decision of sample n, held for the period =======================X==")
    w("D[3:0] ============X=========== code of sample n ====================================X")
    w("                   ^ ckb rises: the register takes t, about 100 ns after the edge")
    w("```")
    w("")
    w("The input is sampled within a few ns of CLK's rising edge n (the comparators' aperture). Each")
    w("comparator decides and its hold latch settles within the 100 ns evaluation (the decision row")
    w("below); ckb, taken from the clock buffer's first inverter, rises before the comparators")
    w("precharge, and the encoder registers the code then. The code of sample n is valid from that")
    w("edge, about 100 ns after CLK's rising edge n plus the register's clock-to-output delay, until")
    w("the same edge one period later. RST_N low clears D to 0 at once, whatever the clock does.")
    w("")
    liberty_section(w, built / "lib", Path(args.lib_signoff), args.lib_signoff_progress)
    w("## Electrical characteristics")
    w("")
    w(f"Figures from {name}; min and max over the corners and instances in 'over', typ the mean at")
    w("tt. 'extracted' is the drawn cells as Magic extracts them (capacitance only): the slice, the")
    w("array and the clock buffer under the core's schematic, or for the macro's rows the whole macro")
    w("flat, its encoder as the routed standard cells; 'model' is pyrac.model from block runs of the")
    w("extracted slice at the same corner; 'RTL' and 'routed' are the encoder in Icarus and after the")
    w("stock OpenROAD flow; 'integration' is the integration run (flow/integration/, doc/integration.md):")
    w("the macro's views beside four MCU registers through the stock flow, no hand edit.")
    w("")
    w("| parameter | min | typ | max | unit | limit | over | from | note |")
    w("|---|---|---|---|---|---|---|---|---|")
    for label, c, view, note, config in table:
        status = ""
        if c["stretch"]:
            status = " (stretch)"
        conf = "" if config == "pyrac" else f", {config}.toml"
        w(f"| {label} | {fmt(c['min'])} | {fmt(c['typ'])} | {fmt(c['max'])} | {c['unit']} | "
          f"{c['limit']}{status} | {c['over']} | {view} | {note}{conf} |")
    w("")
    w("With CLK stopped high the precharge devices are off with VDDA across them, and the leakage")
    w("misses the stretch limit by far, so stop CLK low.")
    w("")
    w("| further figure | min | typ | max | unit | over | from |")
    w("|---|---|---|---|---|---|---|")
    for key, label in (("cin_low_pf", "clock held low (precharge)"),
                       ("cin_high_pf", "clock held high (evaluation)")):
        v = cin[key]
        w(f"| VIN capacitance at 1 MHz, vin at tap 8, {label} | {min(v):.2f} | {v[0]:.2f} | "
          f"{max(v):.2f} | pF | four corners | extracted, pyrac_array.toml kick bench |")
    w(f"| reference current from REFP | | {power['iref_ua']:.3f} | | uA | tt | extracted, power bench |")
    w(f"| area, slice | | {figs['pyrac_slice.area_um2']:.0f} | | um2 | | layout |")
    w(f"| area, array (15 slices, Rtop, two end dummies) | | {figs['pyrac_array.area_um2']:.0f} | | "
      "um2 | | layout |")
    w(f"| area, encoder cells ({int(flow['cells'])} cells) | | {flow['cell_area_um2']:.0f} | | um2 | | "
      "routed |")
    w(f"| area, clock buffer | | {figs['pyrac_clkbuf.area_um2']:.0f} | | um2 | | layout |")
    w(f"| area, core (array and clock buffer's column) | | {figs['pyrac_core.area_um2']:.0f} | | um2 | | layout |")
    w(f"| area, macro ({lef_size[0]:g} um x {lef_size[1]:g} um outline) | | {figs['pyrac.area_um2']:.0f} | | "
      "um2 | | layout |")
    t_loads = [loads[f"load_t{k}_ff"] for k in range(1, 16)]
    w(f"| load on t1..t15 beyond the array: wire to the encoder and its pin | {min(t_loads):.1f} | | "
      f"{max(t_loads):.1f} | fF | the fifteen t | extracted macro, `make macro`; benches carry 42 fF |")
    w(f"| load on ckb beyond the clock buffer: core wire, encoder's clock net | | {loads['load_ckb_ff']:.1f} | | fF"
      " | | extracted macro, `make macro`; benches carry 35 fF |")
    w(f"| ckb rise, 10 to 90 % of VDDA, slowest of the 64 evaluations | | {macro['ckb_rise_ns']:.2f} | | ns | tt | "
      "extracted macro, macro bench |")
    w(f"| ckb's rising edge ahead of ck's falling edge (50 %), least of the 64 | | {macro['ckb_lead_ns']:.2f} | | ns | tt | "
      "extracted macro, macro bench |")
    w(f"| encoder power from VDDD, the same sine | | {macro['encoder_uw']:.2f} | | uW | tt | extracted macro, "
      "macro bench |")
    w("")
    w("Power by block at tt (power bench, extracted):")
    w("")
    w("| block | power, uW |")
    w("|---|---|")
    w(f"| ladder (REFP {power['refp_uw']:.2f} uW, REFN {power['refn_uw']:.2f} uW) | {power['ladder_uw']:.2f} |")
    w(f"| comparators and hold latches | {power['slices_uw']:.2f} |")
    w(f"| clock buffer | {power['clkbuf_uw']:.2f} |")
    w(f"| total, the power row | {power['power_uw']:.2f} |")
    w("")
    w("REFN's term is negative because REFN sinks the ladder current; the row nets the pins. The")
    w("encoder's power is outside the row.")
    w("")
    w("The flow's own DRC flags the kit's chip-level density rules on the encoder's die (a strip")
    w("696 um x 11.34 um over the core) alone")
    w(f"({int(flow['drc_density_markers'])} markers); they are not counted in the violations row and")
    w("are left to the chip's fill.")
    w("")
    w("## No-fill region")
    w("")
    w("The whole core (x 0 to 696 um, y 0 to 102.84 um from the macro's lower left corner: every slice,")
    w("both end dummies and the clock buffer's column) is drawn with the kit's no-fill layers:")
    w("Activ.nofill and GatPoly.nofill, and NoMetFiller for Metal1 to TopMetal2, so the chip's fill keeps")
    w("out of the comparators, the tap stubs and the ladder, where offset, kickback and DNL were signed")
    w("off on an extraction without fill. The core's own density there (layout/pyrac_core.py):")
    w("")
    w("| layer | " + " | ".join(n.replace("metal", "Metal").replace("activ", "Activ").replace("gatpoly", "GatPoly")
                            for n in DENSITY_LAYERS) + " |")
    w("|---|" + "---|" * len(DENSITY_LAYERS))
    w("| density, % | " + " | ".join(f"{density[f'density_{n}_pct']:.1f}" for n in DENSITY_LAYERS) + " |")
    w("")
    w("The chip's density rules hold over windows far larger than the core, so the fill around the")
    w("macro must make up for these figures. The encoder's strip is no no-fill region.")
    w("")
    w("## Curves")
    w("")
    w("![DNL and INL](datasheet_dnl_inl.png)")
    w("")
    w(f"DNL and INL of the ramp instance with the largest of them ({ramp[0].replace('_', ' ')}), by")
    w("the endpoint line, extracted array, from the whole run.")
    w("")
    w("![Spectrum](datasheet_spectrum.png)")
    w("")
    w("The 64-sample record through the encoder, transistors (extracted array) and the model of the")
    w("same instance, from the agreement bench of the whole run (tt, first instance); empty bins are")
    w(f"drawn at {SPECTRUM_FLOOR_DB} dBFS.")
    w("")
    w("![Decision time](datasheet_decision.png)")
    w("")
    w("Decision time against tap at the four corners, extracted slice, from the whole run.")
    w("")
    w("![Offset](datasheet_offset.png)")
    w("")
    w(f"Offset at tap 15 of 200 fixed-seed instances of the extracted slice at tt ({args.offset200_name}).")
    w("")
    w("![Slice layout](layout_slice.png)")
    w("")
    w("![Array layout](layout_array.png)")
    w("")
    w("![Macro layout](layout_macro.png)")
    w("")
    w("The macro: the core below (clock buffer's column at the left, the array), the encoder's strip")
    w("above, joined by fifteen straight t wires, ckb and two vss lines.")
    w("")
    w("## Verification cost")
    w("")
    w(f"The whole run's `signoff run`s took {total_cpu:.1f} core-minutes (user and system time of each),")
    w(f"against the budget's {BUDGET_CORE_MINUTES} for the whole `make test`; the builds before them (the")
    w("layout, the encoder's flow, the macro's extraction, the Liberty) and pytest are not counted here.")
    w(f"Of those builds, `make lib`'s three clock-buffer runs took {sum(lib_cost.values()):.1f} core-minutes ("
      + ", ".join(f"{c} {m:.1f}" for c, m in lib_cost.items()) + "). Verdicts: "
      + ", ".join(f"{c} {verdicts[c]}" for c in CONFIGS) + ".")
    w("")
    w("| configuration | core-minutes | elapsed minutes |")
    w("|---|---|---|")
    for c in CONFIGS:
        w(f"| {c} | {cpu[c]:.1f} | {run['configs'][c]['elapsed_s'] / 60:.1f} |")
    w("")
    w("Each bench's and fault's share: the span from the first to the last file written in each of its")
    w("run folders, summed over its runs. Each run is one single-threaded ngspice, Icarus or flow job,")
    w("so the sum approximates its core-minutes:")
    w("")
    w("| part | minutes |")
    w("|---|---|")
    for part, minutes in parts.items():
        w(f"| {part} | {minutes:.1f} |")
    rest = total_cpu - sum(parts.values())
    if rest >= 0:
        w(f"| the rest: netlists, extraction, LVS, DRC and signoff's own work, by difference | {rest:.1f} |")
        w("")
    else:
        w("")
        w(f"The spans add up to {-rest:.1f} minutes more than the processor time: more jobs ran at once than the")
        w("machine has cores, so a span holds waiting as well as work.")
        w("")
    Path(args.out).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--offset200", default="build/offset200")
    parser.add_argument("--offset200-name", required=True,
                        help="the 200-instance run's name, as the datasheet gives it")
    parser.add_argument("--built", default="build",
                        help="the build folder of the same run: macro_loads.txt, lef/, layout/")
    parser.add_argument("--lib-signoff", default="build/lib-signoff",
                        help="the Liberty's kind models run (`make lib-signoff`): run.txt, signoff.log")
    parser.add_argument("--lib-signoff-progress",
                        help="for a kind models run not finished: how far it got, as read from its run folder")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args()
    try:
        write(args)
    except (DatasheetError, measure.RawFileError, ValueError) as err:
        raise SystemExit(f"datasheet: {err}")


if __name__ == "__main__":
    main()
