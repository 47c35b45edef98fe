#!/usr/bin/env python3
"""Results table of one signoff run, every row of its configuration by corner, in Markdown."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ResultsError(Exception):
    pass


def load_config(path):
    """Spec rows of a configuration and the files it includes, in the order signoff reads them."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    rows = []
    included = data.get("include")
    for name in [included] if isinstance(included, str) else included or []:
        rows += load_config(ROOT / name if not Path(name).is_absolute() else name)
    return rows + data.get("spec", [])


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def read_values(path):
    """Values of a run's spec/values.csv by row and corner; a mismatch sample counts at its corner."""
    values = {}
    sources = {}
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: not a values table (columns {reader.fieldnames})")
            for record in reader:
                corner = record["where"].split(" sample ")[0].strip()
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: row {record['row']} has value {record['value']!r}") from None
                values.setdefault((record["row"], corner), []).append(value)
                sources.setdefault(record["row"], set()).add(record["netlist"])
    except FileNotFoundError:
        raise ResultsError(f"{path} does not exist") from None
    return values, sources


def shown(numbers):
    low, high = min(numbers), max(numbers)
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def table(specs, values, sources, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source | Bench |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in specs:
        name = spec["name"]
        cells = [shown(values[(name, corner)]) if (name, corner) in values else "" for corner in corners]
        if not any(cells):
            cells = ["not run"] + [""] * (len(corners) - 1)
        source = ", ".join(sorted(sources.get(name, []))) or "none"
        bench = spec.get("figure", "").split(".")[0]
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | " + " | ".join(cells) + f" | {source} | {bench} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration, for example signoff/terda.toml")
    parser.add_argument("run", help="the run's folder, for example build/signoff/terda")
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    args = parser.parse_args(argv)
    try:
        specs = load_config(args.config)
        values, sources = read_values(Path(args.run) / "spec" / "values.csv")
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(specs, values, sources, args.corners.split()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
