#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist: merge_fingers.py IN OUT."""

import re
import sys
from collections import OrderedDict

# Magic writes every finger as a device of its own, and a PSP instance costs the same
# whatever its width, so the extracted core simulated six times slower than the schematic.
# Fingers with the same nets, length and finger width become one instance with ng fingers
# and the summed junction areas and perimeters. Capacitors and all other lines pass through.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def joined_lines(text):
    """Netlist lines with '+' continuations folded in, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"device line too short: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter {field!r} has no value")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return name, drain, gate, source, bulk, model, params


def merge(text):
    lines = joined_lines(text)
    output = []
    groups = OrderedDict()
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1] in "xX" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_device(line)
            if spice_number(params.get("m", "1")) != 1:
                raise NetlistError(f"{name}: a multiplier m is not expected from the extraction")
            if drain == gate == source == bulk:
                continue
            width = spice_number(params["w"])
            fingers = int(round(spice_number(params.get("ng", "1"))))
            length = params["l"]
            key = (model, spice_number(length), gate, bulk, frozenset((drain, source)),
                   round(width / fingers * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "params": params, "width": 0.0, "fingers": 0,
                               "terminals": OrderedDict(), "line": len(output)}
                output.append(None)
            group = groups[key]
            group["width"] += width
            group["fingers"] += fingers
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                sums = group["terminals"].setdefault(net, {"area": 0.0, "perimeter": 0.0, "count": 0})
                sums["area"] += spice_number(params.get(area, "0"))
                sums["perimeter"] += spice_number(params.get(perimeter, "0"))
                sums["count"] += 1
        else:
            output.append(line)

    for (model, _, gate, bulk, nets, _), group in groups.items():
        terminals = group["terminals"]
        if len(nets) == 1:
            (net,) = nets
            drain = source = net
            drain_sums = source_sums = {
                "area": terminals[net]["area"] / 2, "perimeter": terminals[net]["perimeter"] / 2}
        else:
            drain, source = sorted(nets, key=lambda net: (-terminals[net]["count"], net))
            drain_sums, source_sums = terminals[drain], terminals[source]
        params = OrderedDict(group["params"])
        params["w"] = f"{group['width']:.6g}"
        params["ng"] = str(group["fingers"])
        params["ad"] = f"{drain_sums['area']:.6g}"
        params["pd"] = f"{drain_sums['perimeter']:.6g}"
        params["as"] = f"{source_sums['area']:.6g}"
        params["ps"] = f"{source_sums['perimeter']:.6g}"
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{key}={value}" for key, value in params.items()]
        output[group["line"]] = " ".join(fields)
    return "\n".join(output) + "\n", len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged, devices = merge(text)
        if devices == 0:
            raise NetlistError(f"{argv[1]} holds no MOS device")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {argv[1]}\n")
        handle.write(merged)
    print(f"merge_fingers.py: {devices} MOS instances written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
