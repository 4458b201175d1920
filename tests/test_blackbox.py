"""The macro's Verilog black box, rtl/pyrac.v, against the pin list."""

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pyrac import pins

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "rtl/pyrac_blackbox.py"
VERILOG = ROOT / "rtl/pyrac.v"
TOP = ROOT / "tests/cases/pyrac_blackbox_top.v"

spec = importlib.util.spec_from_file_location("pyrac_blackbox", GENERATOR)
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH: this check cannot run"
    return path


def expected_ports(power):
    return [(name, direction, 1) for name, direction, use in pins.ports(pins.read())
            if power or use not in ("power", "ground")]


# generated file up to date

def test_verilog_is_the_generators_output():
    run = subprocess.run([sys.executable, str(GENERATOR), "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_check_fails_on_a_stale_file(tmp_path, monkeypatch):
    stale = tmp_path / "pyrac.v"
    stale.write_text(VERILOG.read_text().replace("D3", "D4"))
    monkeypatch.setattr(generator, "VERILOG", stale)
    with pytest.raises(SystemExit) as stop:
        generator.main(["--check"])
    assert stop.value.code and "\n" not in str(stop.value.code)


# Icarus compiles an instance

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["signals", "power_pins"])
def test_icarus_compiles_an_instance(defines, tmp_path):
    run = subprocess.run([need("iverilog"), "-g2012", "-Wall", *defines, "-s", "pyrac_blackbox_top",
                          "-o", str(tmp_path / "top.vvp"), str(VERILOG), str(TOP)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


# yosys reads the pin list's ports

@pytest.mark.parametrize("power", [False, True], ids=["signals", "power_pins"])
def test_yosys_ports_are_the_pin_lists(power, tmp_path):
    netlist = tmp_path / "pyrac.json"
    define = "-DUSE_POWER_PINS " if power else ""
    run = subprocess.run([need("yosys"), "-q", "-p", f"read_verilog {define}{VERILOG}; write_json {netlist}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    module = json.loads(netlist.read_text())["modules"]["pyrac"]
    assert int(module["attributes"]["blackbox"], 2) == 1
    ports = [(name, port["direction"], len(port["bits"])) for name, port in module["ports"].items()]
    assert ports == expected_ports(power)


# known-bad pin lists

def edit(text, name, change):
    lines = text.splitlines(keepends=True)
    row = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
    lines[row] = change(lines[row])
    return "".join(lines)


@pytest.mark.parametrize("name, change", [
    ("D2", lambda line: ""),
    ("D3", lambda line: line.replace("output", "input ")),
    ("REFN", lambda line: line.replace("input ", "output")),
], ids=["D2_missing", "D3_input", "REFN_output"])
def test_a_changed_pin_list_changes_the_verilog(name, change):
    text = pins.PINS.read_text()
    changed = edit(text, name, change)
    assert changed != text
    assert generator.blackbox(changed) != generator.blackbox(text)
