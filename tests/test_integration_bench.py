"""benches/integration_bench.py, the integration bench's reading of the flow's final report and of the
extracted macro: which nets the power-grid analysis found connected, its stop at PSM-0069, what it
refuses, and the macro's ports. Small logs in the final report's form stand for the flow's.

    .venv/bin/python -m pytest tests/test_integration_bench.py
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("integration_bench",
                                              ROOT / "benches" / "integration_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ir_report(net):
    return f"""\
########## IR report #################
Net              : {net}
Corner           : slow
Worstcase IR drop: 5.31e-06 V
######################################
"""


CONNECTED = "".join(f"[INFO PSM-0040] All shapes on net {net} are connected.\n" + ir_report(net)
                    for net in ("VDD", "VDDA", "VSS"))

STOPPED = ("[INFO PSM-0040] All shapes on net VDD are connected.\n" + ir_report("VDD")
           + "[WARNING PSM-0038] Unconnected shape on net VDDA at (54.400um, 50.400um) - "
             "(62.400um, 166.580um), layer: TopMetal1.\n"
           + "[WARNING PSM-0039] Unconnected instance u_adc/VDDA at location "
             "(58.400um, 108.490um).\n"
           + "[ERROR PSM-0069] Check connectivity failed on VDDA.\n"
           + "Error: final_report.tcl, 61 PSM-0069\n")


def write(tmp_path, text):
    path = tmp_path / "6_report.log"
    path.write_text(text)
    return path


def test_every_net_connected(tmp_path):
    good, bad, pins, stopped = bench.power_grid(write(tmp_path, CONNECTED))
    assert good == {"VDD", "VDDA", "VSS"}
    assert not bad and not pins and stopped is None


def test_a_stop_at_psm_0069_leaves_the_later_nets_unanalysed(tmp_path):
    good, bad, pins, stopped = bench.power_grid(write(tmp_path, STOPPED))
    assert good == {"VDD"}
    assert bad == {"VDDA"}
    assert pins == {"u_adc/VDDA"}
    assert stopped == "VDDA"


def test_a_net_with_an_unconnected_shape_is_not_good(tmp_path):
    text = ("[WARNING PSM-0038] Unconnected shape on net VSS at (1.000um, 1.000um) - "
            "(2.000um, 2.000um), layer: Metal1.\n" + ir_report("VSS"))
    good, bad, _, _ = bench.power_grid(write(tmp_path, text))
    assert not good and bad == {"VSS"}


def test_a_net_without_its_connected_line_is_not_good(tmp_path):
    good, bad, _, _ = bench.power_grid(write(tmp_path, ir_report("VDD")))
    assert not good and bad == {"VDD"}


def test_an_unknown_power_grid_message_fails(tmp_path):
    text = CONNECTED + "[WARNING PSM-0999] Something new on net VDD.\n"
    with pytest.raises(bench.BenchError, match="not understood"):
        bench.power_grid(write(tmp_path, text))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.power_grid(tmp_path / "6_report.log")


def test_subckt_ports_joins_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pyrac VIN REFP REFN CLK RST_N D0 D1\n+ D2 D3 VDDA VDDD VSS\n.ends\n")
    assert bench.subckt_ports(netlist, "pyrac") == [
        "VIN", "REFP", "REFN", "CLK", "RST_N", "D0", "D1", "D2", "D3", "VDDA", "VDDD", "VSS"]
    with pytest.raises(bench.BenchError, match="not one"):
        bench.subckt_ports(netlist, "pyrac_core")
