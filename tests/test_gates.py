"""Tests of the gate netlist to SPICE converter."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "gates_to_spice.py"

sys.path.insert(0, str(ROOT / "flow"))
from gates_to_spice import read_cell_pins, verilog_stubs  # noqa: E402


def run(netlist, output, top="small", verilog=CASES / "gates_cells.v", ports=None):
    command = [sys.executable, str(SCRIPT), str(netlist), str(verilog), str(CASES / "gates_cells.spice"),
               str(output), "--top", top]
    if ports is not None:
        command += ["--ports", ports]
    return subprocess.run(command, capture_output=True, text=True)


def convert(tmp_path, text=None, **options):
    netlist = tmp_path / "small.v"
    netlist.write_text(text if text is not None else (CASES / "gates_small.v").read_text())
    output = tmp_path / "small.spice"
    result = run(netlist, output, **options)
    return result, output


def instances(output):
    return [line.split() for line in output.read_text().splitlines() if line.startswith("X")]


def by_cell(output, cell):
    return [words[1:-1] for words in instances(output) if words[-1] == cell]


def test_pin_order_is_read_across_continuation_lines():
    cells = read_cell_pins(CASES / "gates_cells.spice")
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_kit_verilog_gives_ports_without_its_bodies():
    ports, stubs = verilog_stubs((CASES / "gates_cells.v").read_text())
    assert ports["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE"]
    assert ports["sg13g2_fill_1"] == []
    assert "specify" not in stubs and "ihp_dff_r" not in stubs


def test_small_netlist_gives_the_known_subcircuit(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "gates_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


def test_pins_go_by_name_with_supplies_and_constants_on_the_rails(tmp_path):
    result, output = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    # nand2 lists Y B A in the netlist and Y A B in the kit
    assert by_cell(output, "sg13g2_nand2_1") == [["ready", "data.0", "data.1", "vdd_logic", "vss"]]
    assert by_cell(output, "sg13g2_lgcp_1") == [["gated", "clk", "vdd_logic", "vdd_logic", "vss"]]
    # an assign to a port names the net after the port, and an open output gets a net of its own
    flops = sorted(by_cell(output, "sg13g2_dfrbpq_1"))
    assert flops[0] == ["q.0", "gated", "ready", "rst_n", "vdd_logic", "vss"]
    assert flops[1][0].startswith("unconnected") and flops[1][2] == "vss"


def test_swapped_pins_change_the_result(tmp_path):
    text = (CASES / "gates_small.v").read_text()
    swapped = text.replace(".B(data[1]),\n    .A(data[0])", ".B(data[0]),\n    .A(data[1])")
    assert swapped != text
    result, output = convert(tmp_path, swapped)
    assert result.returncode == 0, result.stderr
    assert by_cell(output, "sg13g2_nand2_1")[0][1:3] == ["data.1", "data.0"]


def test_physical_only_cells_are_dropped(tmp_path):
    result, output = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    cells = {words[-1] for words in instances(output)}
    assert "sg13g2_fill_1" not in cells and "sg13g2_decap_4" not in cells
    assert len(instances(output)) == 7
    assert output.read_text().startswith("* small_gates: 7 kit cells of small")


def test_ports_are_put_in_the_order_asked_for(tmp_path):
    order = "ready spare q.0 q.1 data.0 data.1 rst_n clk"
    result, output = convert(tmp_path, ports=order)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[2] == f".subckt small_gates {order} vdd_logic vss"

    result, output = convert(tmp_path, ports="ready spare q.0 q.1 data.0 data.1 rst_n")
    assert result.returncode != 0
    assert "clk" in result.stderr


def test_verilog_and_spice_pin_orders_must_agree(tmp_path):
    verilog = tmp_path / "cells.v"
    verilog.write_text((CASES / "gates_cells.v").read_text().replace(
        "module sg13g2_nand2_1 (Y, A, B);", "module sg13g2_nand2_1 (Y, B, A);"))
    result = run(CASES / "gates_small.v", tmp_path / "out.spice", verilog=verilog)
    assert result.returncode != 0
    assert "sg13g2_nand2_1" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_unknown_cell_fails(tmp_path):
    result = run(CASES / "gates_unknown_cell.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "sg13g2_inv_8" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("netlist", ["gates_garbled.v", "no_such_netlist.v"])
def test_garbled_or_missing_netlist_fails(tmp_path, netlist):
    result = run(CASES / netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("old, new", [
    (".Y(q[1])", ".Z(q[1])"),                      # pin the cell does not have
    ("assign ready = _0_;", "assign ready = rst_n;"),  # two ports joined
])
def test_bad_connections_fail(tmp_path, old, new):
    text = (CASES / "gates_small.v").read_text()
    assert old in text
    result, output = convert(tmp_path, text.replace(old, new, 1))
    assert result.returncode != 0
    assert not output.exists()


def test_missing_top_fails(tmp_path):
    result = run(CASES / "gates_small.v", tmp_path / "out.spice", top="other")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
