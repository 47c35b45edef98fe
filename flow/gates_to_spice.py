#!/usr/bin/env python3
"""Routed gate netlist of kit cells to a SPICE subcircuit through Yosys, for example:
flow/gates_to_spice.py 6_final.v sg13g2_stdcell.v sg13g2_stdcell.spice out.spice --top terda_sequencer
"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SUPPLY = "vdd_logic"
GROUND = "vss"
CELL_SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# kit cells

def read_cell_pins(path):
    """Pin order of every subcircuit in a SPICE library."""
    cells = {}
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def verilog_stubs(text):
    """Port order of every module of the kit's Verilog, and the modules as bare blackboxes.

    Yosys cannot parse the kit's specify blocks and unnamed primitive instances, so only the
    header and the port directions of each module are kept.
    """
    ports, stubs = {}, []
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", text, re.M | re.S):
        name, header, body = match.groups()
        ports[name] = [port.strip() for port in header.split(",") if port.strip()]
        directions = re.findall(r"^\s*((?:input|output|inout)\b[^;]*;)", body, re.M)
        stubs.append(f"module {name} ({', '.join(ports[name])});\n" + "\n".join(directions) + "\nendmodule\n")
    if not ports:
        raise NetlistError("no module in the kit's Verilog")
    return ports, "\n".join(stubs)


def physical_only(cells):
    """Cells with no function: fill, decap and tap have supply pins only, antenna cells a diode."""
    return sorted(name for name, pins in cells.items()
                  if set(pins) <= set(CELL_SUPPLY_PINS) or "antenna" in name)


# Yosys

def name_open_pins(text):
    """Each empty pin connection, .Q(), given a net of its own.

    write_spice puts a pin that Yosys holds as unconnected on the negative rail, which would
    short an unused output to vss. A named net is declared implicitly.
    """
    count = 0

    def named(match):
        nonlocal count
        count += 1
        name = f"unconnected_{count}"
        while re.search(rf"\b{name}\b", text):
            name += "_"
        return f".{match.group(1)}({name})"

    return re.sub(r"\.(\w+)\(\s*\)", named, text)


def write_spice(netlist, stubs, top, dropped):
    """The top module as Yosys writes it, physical-only cells deleted, constants on the rails."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "cells.v").write_text(stubs)
        (folder / "netlist.v").write_text(name_open_pins(Path(netlist).read_text()))
        deletes = " ".join(f"t:{cell}" for cell in dropped)
        script = [
            "read_verilog -lib cells.v",
            "read_verilog netlist.v",
            f"hierarchy -check -top {top}",
            # without the top mark write_spice writes the top module as a subcircuit too
            f"setattr -mod -unset top {top}",
            "stat",
        ]
        if deletes:
            script.append(f"delete {deletes}")
        script.append(f"write_spice -big_endian -pos {SUPPLY} -neg {GROUND} out.spice")
        (folder / "convert.ys").write_text("\n".join(script) + "\n")
        result = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "convert.ys"], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            found = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
            raise NetlistError(f"yosys failed on {netlist}: {' '.join(found) or 'no error line'}")
        return (folder / "out.spice").read_text()


# supply pins

def add_supplies(text, top, verilog_ports, cells, subckt, port_order=None):
    """Yosys's subcircuit of `top` with the two supply pins on it and on every instance."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", top]]
    if len(starts) != 1:
        raise NetlistError(f"yosys wrote {len(starts)} subcircuits {top}")
    first = starts[0]
    ends = [index for index in range(first, len(lines)) if lines[index].split()[:1] == [".ENDS"]]
    if not ends:
        raise NetlistError(f"subcircuit {top} has no .ENDS")

    pins = lines[first].split()[2:]
    if port_order is not None:
        if sorted(port_order) != sorted(pins):
            missing = sorted(set(pins) ^ set(port_order))
            raise NetlistError(f"ports of {top} differ from the order asked for: {' '.join(missing)}")
        pins = list(port_order)
    if SUPPLY in pins or GROUND in pins:
        raise NetlistError(f"{top} has a port named {SUPPLY} or {GROUND}")

    # write_spice joins the two names of an assigned net by a 0 V source, so those nets are merged
    body = [line.split() for line in lines[first + 1:ends[0]]]
    body = [words for words in body if words and not words[0].startswith("*")]
    nets = {}

    def find(node):
        while nets.get(node, node) != node:
            node = nets[node]
        return node

    rails = {SUPPLY, GROUND}
    for words in body:
        if words[0].upper().startswith("V"):
            if len(words) != 5 or words[3:] != ["DC", "0"]:
                raise NetlistError(f"{top}: element {' '.join(words)} is not a kit cell")
            first_net, second_net = find(words[1]), find(words[2])
            if first_net == second_net:
                continue
            kept = [net for net in (first_net, second_net) if net in rails or net in pins]
            if len(kept) == 2:
                raise NetlistError(f"{top}: {first_net} and {second_net} are joined")
            keep = kept[0] if kept else second_net
            nets[first_net if keep == second_net else second_net] = keep

    output = [f".subckt {subckt} {' '.join(pins)} {SUPPLY} {GROUND}"]
    counts = {}
    for words in body:
        if words[0].upper().startswith("V"):
            continue
        if not words[0].upper().startswith("X"):
            raise NetlistError(f"{top}: element {words[0]} is not a kit cell")
        cell, nodes = words[-1], [find(node) for node in words[1:-1]]
        if cell not in cells or cell not in verilog_ports:
            raise NetlistError(f"{top}: cell {cell} is not in the kit's SPICE and Verilog")
        signal_pins = [pin for pin in cells[cell] if pin not in CELL_SUPPLY_PINS]
        if cells[cell][-2:] != list(CELL_SUPPLY_PINS) or signal_pins != verilog_ports[cell]:
            raise NetlistError(f"{cell}: Verilog ports {verilog_ports[cell]} do not match the SPICE pins {cells[cell]}")
        if len(nodes) != len(signal_pins):
            raise NetlistError(f"{top}: {words[0]} ({cell}) has {len(nodes)} nodes for {len(signal_pins)} pins")
        output.append(f"{words[0]} {' '.join(nodes)} {SUPPLY} {GROUND} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise NetlistError(f"{top} holds no cell")
    output.append(f".ends {subckt}")
    return output, counts


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("netlist")
    arguments.add_argument("verilog", help="Verilog of the kit's cells")
    arguments.add_argument("library", help="SPICE of the kit's cells")
    arguments.add_argument("output")
    arguments.add_argument("--top", required=True)
    arguments.add_argument("--subckt", help="subcircuit name (default TOP_gates)")
    arguments.add_argument("--ports", help="port order of the subcircuit, as Yosys names the bits")
    options = arguments.parse_args(argv)

    subckt = options.subckt or f"{options.top}_gates"
    try:
        cells = read_cell_pins(options.library)
        verilog_ports, stubs = verilog_stubs(Path(options.verilog).read_text())
        if not Path(options.netlist).is_file():
            raise NetlistError(f"{options.netlist}: not found")
        dropped = physical_only(cells)
        raw = write_spice(options.netlist, stubs, options.top, dropped)
        order = options.ports.split() if options.ports else None
        lines, counts = add_supplies(raw, options.top, verilog_ports, cells, subckt, order)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    header = [
        f"* {subckt}: {sum(counts.values())} kit cells of {options.top}, written by flow/gates_to_spice.py",
        f"* from {Path(options.netlist).name} through Yosys write_spice, without physical-only cells",
    ]
    Path(options.output).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
