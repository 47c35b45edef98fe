#!/usr/bin/env python3
"""vss drop across the drawn core from the ir_drop bench's operating point: ir_drop.py [RUN_DIR]."""

import os
import re
import sys
from pathlib import Path

RAW = "ir_drop_op.raw"
CORE = "xfix.xdut.xpath1.xcore."
VC = "xfix.xdut.xpath1.vc"
# The fixture puts the package between ground and the die, so the core's vss port lands on the
# die's vss pad, not on ground.
PORT = "xfix.die_vss"
# A line more than this under vc means the drivers did not reach code 4.
LINE_TOLERANCE_V = 0.05


class DropError(Exception):
    pass


def read_raw_point(text):
    """Node voltages and branch currents of the first point of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Variables:")
        values_at = next(i for i, line in enumerate(lines) if line.strip() == "Values:")
    except StopIteration:
        raise DropError("no Variables or Values section: not an ASCII raw file") from None
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise DropError(f"garbled variable line {line!r}")
        name = fields[1].lower()
        match = re.fullmatch(r"v\((.+)\)", name)
        names.append(match.group(1) if match else name)
    if not names:
        raise DropError("the raw file lists no variables")
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) == 0 and len(fields) == 2:
            fields = fields[1:]
        if len(fields) != 1:
            if len(numbers) >= len(names):
                break
            raise DropError(f"garbled value line {line!r}")
        try:
            numbers.append(float(fields[0].split(",")[0]))
        except ValueError:
            raise DropError(f"value {fields[0]!r} is not a number") from None
        if len(numbers) == len(names):
            break
    if len(numbers) != len(names):
        raise DropError(f"{len(names)} variables but {len(numbers)} values")
    return dict(zip(names, numbers))


def vss_drop(values, core=CORE, reference=PORT):
    """Largest rise of the core's vss net over its port, in volts, and the node where it is.

    Every piece of the net counts. The current enters the net at the common-source sources,
    so the largest rise is at one of them. reference is the node the port lands on, or None
    for ground.
    """
    pattern = re.compile(re.escape(core) + r"vss(__\S+)?$")
    pieces = {name: value for name, value in values.items() if pattern.match(name)}
    if not pieces:
        raise DropError(f"no piece of {core}vss in the operating point")
    if reference is None:
        port = 0.0
    elif reference in values:
        port = values[reference]
    else:
        raise DropError(f"reference node {reference} is not in the operating point")
    node = max(pieces, key=lambda name: pieces[name])
    return pieces[node] - port, node


def check_code4(values, core=CORE, vc=VC):
    line = core + "cg4"
    for name in (line, vc):
        if name not in values:
            raise DropError(f"{name} is not in the operating point")
    if values[vc] < 0.5 or values[vc] - values[line] > LINE_TOLERANCE_V:
        raise DropError(
            f"cg4 at {values[line]:.3f} V against vc {values[vc]:.3f} V: the path is not at code 4")


def main(argv):
    run_dir = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_raw_point((run_dir / RAW).read_text())
        check_code4(values)
        drop, node = vss_drop(values)
    except (OSError, DropError) as error:
        print(f"ir_drop.py: {error}", file=sys.stderr)
        return 1
    print(f"largest vss rise at {node}")
    print(f"ir_drop_mv = {drop * 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
