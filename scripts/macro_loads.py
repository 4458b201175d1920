"""The loads where the core meets the encoder, from the drawn macro's extraction (design review MR4).

    macro_loads.py [--extracted build/extracted]

Each t_k and ckb of the macro carries, beyond the pin of the extracted cell that drives it (the
array's t_k, the clock buffer's ckb), the core's and the top's wire to the encoder, the encoder's
routing, and the input pins of the encoder's cells. The benches carry that load as capacitors
(benches/encoder_load.inc: Cenc1..Cenc15 on t1..t15 and Cckb on ckb), so each must be at least:

    load = C(net in pyrac.spice) - C(net in the driving cell's own spice) + sum of the cells' pin C

C(net) sums every extracted capacitor with a terminal on the net (to ground and to other nets, a
coupling counted whole); the driving cell's own share is already in the benches' extracted cell. The
pin capacitance of each encoder cell input on the net is the largest of the kit's slow, typical and
fast Liberty files. Prints each load beside the benches' value and exits 1 when one exceeds it.
The extractions are signoff's (`signoff extract signoff/pyrac_top.toml pyrac pyrac_array
pyrac_clkbuf`, run by `make macro` before this script).
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOAD_INC = ROOT / "benches/encoder_load.inc"
ENC_SPICE = ROOT / "build/cells/pyrac_encoder.sp"
LIBS = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / name
        for name in ("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib",
                     "sg13g2_stdcell_fast_1p32V_m40C.lib")]
CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
# net in the macro -> (driving cell, its port), encoder port that the net enters
NETS = {**{f"t{k}": ("pyrac_array", f"t{k}", f"therm[{k}]") for k in range(1, 16)},
        "ckb": ("pyrac_clkbuf", "ckb", "clk")}


class LoadError(RuntimeError):
    pass


def value(text):
    """A SPICE number (1.5e-15, 1.5f, 1.5fF) in farads."""
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnAFPN]?)F?", text.strip())
    if not m:
        raise LoadError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2).lower(), 1.0)


def logical_lines(path):
    """A SPICE file's lines with continuations joined and comments dropped."""
    if not path.is_file():
        raise LoadError(f"{path} is missing")
    out = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line)
    return out


def net_caps(path):
    """{net: farads} summed over every capacitor of an extracted netlist with a terminal on the net."""
    caps, count = {}, 0
    for line in logical_lines(path):
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4 and "=" not in words[3]:
            c = value(words[3])
            count += 1
            for net in set(words[1:3]):
                caps[net.lower()] = caps.get(net.lower(), 0.0) + c
    if count == 0:
        raise LoadError(f"{path}: no capacitor (an extraction without parasitics?)")
    return caps


def pin_caps():
    """{(cell, pin): farads}, the largest of the three Liberty files."""
    found = {}
    for lib in LIBS:
        if not lib.is_file():
            raise LoadError(f"{lib} is missing")
        cell = pin = None
        for line in lib.read_text(errors="replace").splitlines():
            if m := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
                cell, pin = m.group(1), None
            elif m := re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line):
                pin = m.group(1)
            elif pin and (m := re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", line)):
                c = float(m.group(1)) * 1e-12                 # the kit's Liberty: pF
                found[(cell, pin)] = max(found.get((cell, pin), 0.0), c)
                pin = None
    if not found:
        raise LoadError("no pin capacitance read from the Liberty files")
    return found


def cdl_pins():
    """{cell: [pins in CDL order]} of the kit's standard cells."""
    pins = {}
    for line in logical_lines(CDL):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def encoder_pin_loads(port_of_net):
    """{encoder port: farads} of the cell inputs on each port's net in the encoder's generated SPICE."""
    order, caps = cdl_pins(), pin_caps()
    loads = {port: 0.0 for port in port_of_net}
    for line in logical_lines(ENC_SPICE):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        cell, nets = words[-1], words[1:-1]
        if cell not in order or len(order[cell]) != len(nets):
            raise LoadError(f"{ENC_SPICE}: {words[0]} is no kit cell with {len(nets)} pins")
        for pin, net in zip(order[cell], nets):
            if net in loads and (cell, pin) in caps:
                loads[net] += caps[(cell, pin)]
    return loads


def bench_loads():
    """{net: farads} of the capacitors in benches/encoder_load.inc."""
    loads = {}
    for line in logical_lines(LOAD_INC):
        words = line.split()
        if words[0][0] in "cC":
            loads[words[1].lower()] = value(words[3])
    return loads


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    args = ap.parse_args(argv)
    try:
        macro = net_caps(args.extracted / "pyrac.spice")
        own = {cell: net_caps(args.extracted / f"{cell}.spice") for cell in ("pyrac_array", "pyrac_clkbuf")}
        pins = encoder_pin_loads({port for _, _, port in NETS.values()})
        bench = bench_loads()
        print("net   macro fF  driver's own fF  encoder pins fF  load fF  benches fF")
        over = []
        for net, (cell, port, enc_port) in NETS.items():
            for what, table, key in (("the macro", macro, net), (cell, own[cell], port)):
                if key not in table:
                    raise LoadError(f"{what}'s extraction has no net {key}")
            if net not in bench:
                raise LoadError(f"{LOAD_INC} carries no load on {net}")
            load = macro[net] - own[cell][port] + pins[enc_port]
            print(f"{net:5s} {macro[net] * 1e15:8.2f}  {own[cell][port] * 1e15:15.2f}  {pins[enc_port] * 1e15:15.2f}"
                  f"  {load * 1e15:7.2f}  {bench[net] * 1e15:10.2f}")
            print(f"load_{net}_ff = {load * 1e15:.3f}")
            if load > bench[net]:
                over.append(net)
    except LoadError as error:
        sys.exit(f"macro_loads: {error}")
    if over:
        sys.exit(f"macro_loads: the extracted load exceeds the benches' on {', '.join(over)} "
                 f"({LOAD_INC.relative_to(ROOT)})")
    print("macro_loads: every t and ckb load is within the benches'")


if __name__ == "__main__":
    main()
