"""Tests of the gate netlist to SPICE converter."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "gates_to_spice.py"

sys.path.insert(0, str(ROOT / "flow"))
from gates_to_spice import NetlistError, convert, read_cell_pins, read_modules  # noqa: E402


def run(netlist, output, top="small"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(CASES / "gates_cells.spice"),
         str(output), "--top", top],
        capture_output=True, text=True)


def small(text=None):
    cells = read_cell_pins(CASES / "gates_cells.spice")
    modules = read_modules(text or (CASES / "gates_small.v").read_text())
    return convert(modules["small"], cells, "small_gates")


def test_pin_order_is_read_across_continuation_lines():
    cells = read_cell_pins(CASES / "gates_cells.spice")
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_small_netlist_gives_the_known_subcircuit(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "gates_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


def test_pins_go_by_name_and_constants_to_the_rails():
    lines = {line.split()[0]: line.split() for line in small() if line.startswith("x")}
    # nand2 lists Y B A in the Verilog and Y A B in the kit
    assert lines["x_1_"][1:4] == ["ready", "data_0", "data_1"]
    assert lines["xclock_gate"][1:4] == ["gated", "clk", "vdd_logic"]
    assert lines["x_3_"][3] == "vss"
    assert lines["x_3_"][1].startswith("unconnected")
    # an assign to a port names the internal net after the port
    assert lines["x_2_"][1:3] == ["q_1", "q_0"]


def test_swapped_pins_change_the_result():
    text = (CASES / "gates_small.v").read_text()
    swapped = text.replace(".B(data[1]),\n    .A(data[0])", ".B(data[0]),\n    .A(data[1])")
    assert swapped != text
    lines = {line.split()[0]: line.split() for line in small(swapped) if line.startswith("x")}
    assert lines["x_1_"][2:4] == ["data_1", "data_0"]


def test_unknown_cell_fails(tmp_path):
    result = run(CASES / "gates_unknown_cell.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "sg13g2_inv_8" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_netlist_fails(tmp_path):
    result = run(CASES / "gates_garbled.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("old, new", [
    (".Y(q[1])", ".Z(q[1])"),                      # pin the cell does not have
    (".Y(q[1])", ""),                              # pin left out
    (".A(\\stage.held[1] ),\n", "\\stage.held[1] ,\n"),  # connection by position
    (".D(_0_)", ".D(data)"),                       # two bits on one pin
    ("assign ready = _0_;", "assign ready = rst_n;"),  # two ports joined
    ("wire _0_;", ""),                             # undeclared net
])
def test_bad_connections_fail(old, new):
    text = (CASES / "gates_small.v").read_text()
    assert old in text
    with pytest.raises(NetlistError):
        small(text.replace(old, new, 1))


def test_missing_top_fails(tmp_path):
    result = run(CASES / "gates_small.v", tmp_path / "out.spice", top="other")
    assert result.returncode != 0
