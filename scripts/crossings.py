#!/usr/bin/env python3
"""Runs of the TERDA benches at the crossings of the specification's ranges, and their tables."""

import argparse
import csv
import datetime
import json
import math
import os
import statistics
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS_FOLDER = Path("build/crossings")
MISMATCH_FOLDER = Path("build/mismatch")


class CrossingsError(Exception):
    pass


# configuration

def load_config(path):
    """Read a configuration with its includes, as lists of corners, benches and rows."""
    path = Path(path)
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    seen = set()

    def visit(file):
        file = (ROOT / file) if not file.is_absolute() else file
        if file in seen:
            raise CrossingsError(f"{file}: included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise CrossingsError(f"{file}: not found") from None
        except tomllib.TOMLDecodeError as error:
            raise CrossingsError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(Path(include))
        for key in merged:
            merged[key].extend(data.get(key, []))

    visit(path)
    return merged


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    return [cell["name"] for cell in config["cell"] if cell.get("layout") or cell.get("extracted")]


def bench_names(config):
    return [bench["name"] for bench in config["bench"]]


def corner_rows(config):
    """Rows judged on a single corner run: every row with a figure of a bench, no mismatch rows."""
    benches = set(bench_names(config))
    rows = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench in benches and "samples" not in row:
            rows.append(row)
    return rows


# runs

def git_state():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else None

    commit = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no") or ""
    return {
        "commit": commit.strip() if commit else "unknown",
        "changed": sorted(line[3:] for line in changed.splitlines() if line.strip()),
    }


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def timed_run(command, output):
    """Run a command into a log file; its exit status, CPU seconds of its whole tree and wall seconds."""
    started = time.time()
    with open(output, "w") as file:
        process = subprocess.Popen(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return {
        "command": " ".join(command),
        "exit": process.returncode,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.time() - started, 1),
        "started": datetime.datetime.fromtimestamp(started, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }


def run_one(config, bench, corner, folder, log):
    out = folder / bench / corner
    stamp = folder / bench / f"{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    stamp.unlink(missing_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", "0", "--out", shown(out), "-j", "1"]
    state = git_state()
    record = {"bench": bench, "corner": corner, **timed_run(command, folder / bench / f"{corner}.out"), **state}
    stamp.write_text(json.dumps(record, indent=1) + "\n")
    log(f"{bench} {corner}: exit {record['exit']}, {record['cpu_s']:.0f} s CPU")
    return record


def run_all(config, benches, corners, jobs, folder):
    if jobs < 1:
        raise CrossingsError(f"JOBS={jobs} must be at least 1")
    work = [(bench, corner) for bench in benches for corner in corners]
    lock = threading.Lock()

    def log(text):
        with lock:
            print(text, flush=True)

    # one worker thread per job, each running one signoff sim at a time
    failures = []

    def worker():
        while True:
            with lock:
                if not work:
                    return
                bench, corner = work.pop(0)
            record = run_one(config, bench, corner, folder, log)
            if record["exit"] != 0:
                with lock:
                    failures.append(f"{bench} {corner}")

    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return failures



def run_mismatch(config, samples, jobs, folder):
    if samples < 1:
        raise CrossingsError(f"SAMPLES={samples} must be at least 1")
    stamp = folder.parent / f"{folder.name}.json"
    stamp.unlink(missing_ok=True)
    command = ["signoff", "sim", str(config), "gain", "--corner", "tt",
               "--samples", str(samples), "--out", shown(folder), "-j", str(jobs)]
    state = git_state()
    folder.parent.mkdir(parents=True, exist_ok=True)
    record = {"samples": samples, **timed_run(command, folder.parent / f"{folder.name}.out"), **state}
    stamp.write_text(json.dumps(record, indent=1) + "\n")
    print(f"mismatch: exit {record['exit']}, {record['cpu_s']:.0f} s CPU", flush=True)
    return record["exit"]


# reading runs

def read_values(path):
    """Rows of a values.csv that signoff sim leaves: {(row, where): ([values], {netlists})}."""
    values = {}
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrossingsError(f"{path}: header is {reader.fieldnames}, expected row, where, value")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    value = math.nan
                entry = values.setdefault((line["row"], line["where"]), ([], set()))
                entry[0].append(value)
                entry[1].add(line.get("netlist") or "unknown")
    except FileNotFoundError:
        return None
    return values


def read_stamp(path):
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except json.JSONDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None
    for key in ("exit", "commit", "cpu_s"):
        if key not in record:
            raise CrossingsError(f"{path}: no {key}")
    return record


def judge(row, values):
    """Worst value of a row and whether every value lies within its limits."""
    low, high = row.get("min"), row.get("max")
    if not values or not all(math.isfinite(value) for value in values):
        return None, "failure"
    inside = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    if low is not None and high is not None:
        worst = max(values, key=lambda value: max(low - value, value - high))
    elif low is not None:
        worst = min(values)
    elif high is not None:
        worst = max(values)
    else:
        return max(values), "recorded"
    return worst, "pass" if inside else "miss"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none (recorded)"


def crossing_results(config, corners, folder):
    """One entry per row and crossing, and one per bench and crossing."""
    rows = corner_rows(config)
    results, runs = [], []
    for bench in bench_names(config):
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
        for corner in corners:
            stamp = read_stamp(folder / bench / f"{corner}.json")
            values = read_values(folder / bench / corner / "spec" / "values.csv")
            runs.append({"bench": bench, "corner": corner, "stamp": stamp})
            if stamp is None:
                # a run folder without its stamp is a run that never finished
                if (folder / bench / corner).exists():
                    results.extend({"row": row, "corner": corner, "value": None, "status": "failure",
                                    "count": 0, "stamp": None, "note": "run did not finish",
                                    "netlist": "none"} for row in bench_rows)
                continue
            entries = []
            for row in bench_rows:
                found, netlists = (values or {}).get((row["name"], corner), ([], set()))
                worst, status = judge(row, found)
                note = "" if found else "no figure printed"
                entries.append({"row": row, "corner": corner, "value": worst, "status": status,
                                "count": len(found), "stamp": stamp, "note": note,
                                "netlist": ", ".join(sorted(netlists)) or "none"})
            # a run that exits non-zero and misses no row failed for its own reason
            if stamp["exit"] != 0 and not any(entry["status"] == "miss" for entry in entries):
                for entry in entries:
                    entry["status"] = "failure"
                    entry["note"] = ", ".join(filter(None, [entry["note"], f"signoff sim exited {stamp['exit']}"]))
            results.extend(entries)
    return results, runs


def read_mismatch(folder):
    """Step and code 4 gain figures of each sample of the gain bench's mismatch run."""
    stamp = read_stamp(folder.parent / f"{folder.name}.json")
    if stamp is None:
        return None
    # signoff names a sample's folder CORNER_sample_SEED; the plain tt run is no sample
    logs = sorted((folder / "spec" / "gain").glob("*_sample_*/run.log"),
                  key=lambda log: (len(log.parent.name), log.parent.name))
    samples, incomplete = [], []
    for log in logs:
        steps, tops = [], []
        for line in log.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                try:
                    value = float(fields[2])
                except ValueError:
                    continue
                if fields[0] == "step_db":
                    steps.append(value)
                elif fields[0] == "max_gain_900_db":
                    tops.append(value)
        if len(steps) == 8 and len(tops) == 1 and all(map(math.isfinite, steps + tops)):
            samples.append({"name": log.parent.name, "steps": steps, "top": tops[0]})
        else:
            incomplete.append(log.parent.name)
    return {"stamp": stamp, "runs": len(logs), "samples": samples, "incomplete": incomplete}


# document

def rst_table(header, rows):
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule, ""]


def passives(corner):
    kinds = {corner.get(key) for key in ("res", "cap", "hbt")}
    if kinds == {None}:
        return "typical"
    return ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))


def commit_text(stamp):
    return stamp["commit"] + (" with local changes" if stamp.get("changed") else "")


def write_document(config, config_path, corners, folder, mismatch_folder, output):
    results, runs = crossing_results(config, corners, folder)
    corner_entries = {corner["name"]: corner for corner in config["corner"]}
    lines = [
        ".. Generated by scripts/crossings.py from the runs of make crossings and make mismatch, do not edit.",
        "",
        "Runs at the crossings of the ranges",
        "===================================",
        "",
        "The CI corners hold the specification at tt, ss_cold and ff_hot. Before they count as closed,",
        "every bench is run once more where the ranges cross: slow and cold, fast and slow silicon hot at",
        "the low supply, and each process corner with the passives of the other extreme. Each run is",
        f"``signoff sim {config_path} BENCH --corner CROSSING --samples 0`` into its own folder",
        "under build/crossings.",
        "",
        "``make crossings`` runs every bench of signoff/terda.toml at every crossing, two at a time.",
        "``BENCHES`` narrows the benches, ``CROSSINGS`` the crossings and ``JOBS`` sets how many runs",
        "go at once, for example ``make crossings BENCHES=\"wakeup gain\" JOBS=2``. A later run of a",
        "subset replaces only its own run folders, and this document is written again from all of them.",
        "``make mismatch SAMPLES=250 JOBS=2`` runs the gain bench over a mismatch run at tt.",
        "",
    ]

    # crossings
    table = []
    for name in corners:
        corner = corner_entries[name]
        logic = corner.get("params", {}).get("vdd_logic", "")
        table.append([name, corner.get("process", ""), f"{corner['vdd']:g} V", f"{logic:g} V" if logic != "" else "",
                      f"{corner['temp']:g} C", passives(corner)])
    lines += ["Crossings", "---------", ""]
    lines += rst_table(["Crossing", "Process", "vdd", "vdd_logic", "Temperature", "Passives"], table)
    if "ss_cold" in corners:
        lines += ["ss_cold is a CI corner and is run here again, so the table stands on its own.", ""]
    if "ss_lowv_hot" in corners:
        lines += [
            "ss_lowv_hot takes the wcs passives. Of the two choices they give the larger divider resistance",
            "and filter capacitance, so the slower vc and the slower wake-up.",
            "",
        ]

    # which benches ran
    lines += ["Benches run", "-----------", ""]
    table, missing = [], []
    states = {}
    for bench in bench_names(config):
        done = [run for run in runs if run["bench"] == bench and run["stamp"] is not None]
        if not done:
            missing.append(bench)
            continue
        commits = sorted({commit_text(run["stamp"]) for run in done})
        for run in done:
            states.setdefault(commit_text(run["stamp"]), set()).update(run["stamp"].get("changed", []))
        failed = [run["corner"] for run in done if run["stamp"]["exit"] != 0]
        table.append([
            bench,
            f"{len(done)} of {len(corners)}",
            ", ".join(commits),
            f"{sum(run['stamp']['cpu_s'] for run in done) / 60:.1f}",
            ", ".join(failed) if failed else "none",
        ])
    if table:
        lines += rst_table(["Bench", "Crossings", "Commit", "CPU minutes", "Non-zero exit"], table)
    if missing:
        lines += [f"Not run at the crossings yet: {', '.join(missing)}.", ""]
    for state, changed in sorted(states.items()):
        if changed:
            text = f"The runs on {state} had uncommitted changes to {', '.join(sorted(changed))}."
            lines += [*textwrap.wrap(text, 100), ""]

    # results
    lines += ["Results", "-------", ""]
    if results:
        lines += [
            "A row passes when every value that its bench printed at the crossing lies within the row's",
            "limit. A run that failed or printed no figure for a row shows as a failure.",
            "",
        ]
        drawn = drawn_cells(config)
        if drawn and all(entry["netlist"] in ("schematic", "none") for entry in results):
            text = (f"Every figure simulates the drawn {', '.join(drawn)} as extracted (capacitance only)"
                    " and the other blocks as schematics (kit devices with estimated junction areas and"
                    " wire loads), none the model. signoff names such a mixed netlist schematic in the"
                    " Netlist column.")
            lines += [*textwrap.wrap(text, 100), ""]
        elif all(entry["netlist"] in ("schematic", "none") for entry in results):
            lines += [
                "Every figure is from the schematic (kit devices with estimated junction areas and wire",
                "loads), none from an extracted layout or the model.",
                "",
            ]
        table = []
        for entry in results:
            row = entry["row"]
            note = []
            if row.get("stretch"):
                note.append("stretch")
            if row.get("corners"):
                note.append(f"row binds at {', '.join(row['corners'])}")
            if entry["note"]:
                note.append(entry["note"])
            value = "no figure" if entry["value"] is None else f"{entry['value']:.4g}"
            if entry["count"] > 1 and entry["value"] is not None:
                value += f" (worst of {entry['count']})"
            table.append([row["name"], entry["corner"], value, limit_text(row),
                          entry["status"], "; ".join(note) or "", entry["netlist"],
                          commit_text(entry["stamp"]) if entry["stamp"] else "none"])
        lines += rst_table(["Row", "Crossing", "Value", "Limit", "Result", "Note", "Netlist", "Commit"], table)
        misses = [entry for entry in results if entry["status"] not in ("pass", "recorded")]
        if misses:
            lines += ["Rows missed or failed:", ""]
            lines += [f"- {entry['row']['name']} at {entry['corner']}: {entry['status']}"
                      + ("" if entry["value"] is None else f", {entry['value']:.4g} against {limit_text(entry['row'])}")
                      + (f" ({entry['note']})" if entry["note"] else "")
                      for entry in misses]
            lines += [""]
        else:
            lines += ["Every row of the benches run passes at every crossing run.", ""]
    else:
        lines += ["No bench has been run at the crossings yet.", ""]

    # mismatch
    lines += ["Gain spread over a longer mismatch run", "--------------------------------------", ""]
    mismatch = read_mismatch(mismatch_folder)
    if mismatch is None:
        lines += ["``make mismatch`` has not been run yet.", ""]
    else:
        stamp = mismatch["stamp"]
        count = len(mismatch["samples"])
        lines += [
            f"``make mismatch`` ran ``{stamp['command']}`` on {commit_text(stamp)},",
            "with " + ("the drawn core extracted," if drawn_cells(config) else "the schematic,"),
            f"and fixed seeds at tt. Of the {stamp['samples']} samples asked for, {mismatch['runs']} left a run log and",
            f"{count} printed all eight steps and the code 4 gain. signoff sim exited {stamp['exit']} after",
            f"{stamp['cpu_s'] / 60:.1f} CPU minutes.",
            "",
        ]
        if mismatch["incomplete"]:
            lines += [f"Samples without every figure (counted as failures): {', '.join(mismatch['incomplete'])}.", ""]
        if count != stamp["samples"] or stamp["exit"] != 0:
            lines += ["The run is incomplete, so the spread below is a failure and not a result.", ""]
        if count:
            names = ["max_gain_900_db, code 4 at 900 MHz"]
            names += [f"step_db, code {step - 1} to {step} at 500 MHz" for step in range(1, 5)]
            names += [f"step_db, code {step - 1} to {step} at 900 MHz" for step in range(1, 5)]
            columns = [[sample["top"] for sample in mismatch["samples"]]]
            columns += [[sample["steps"][index] for sample in mismatch["samples"]] for index in range(8)]
            table = []
            for name, values in zip(names, columns):
                sigma = statistics.stdev(values) if len(values) > 1 else math.nan
                table.append([name, f"{min(values):.3f}", f"{max(values):.3f}",
                              f"{statistics.fmean(values):.3f}", f"{sigma:.4f}"])
            lines += rst_table(["Figure (dB)", "Min", "Max", "Mean", "Sigma"], table)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines).rstrip() + "\n")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    benches = commands.add_parser("benches", help="print the benches of a configuration")
    benches.add_argument("config")

    run = commands.add_parser("run", help="run benches at corners, one signoff sim each")
    run.add_argument("config")
    run.add_argument("--benches", required=True)
    run.add_argument("--corners", required=True)
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--folder", default=str(CROSSINGS_FOLDER))

    mismatch = commands.add_parser("mismatch", help="run the gain bench over a mismatch run at tt")
    mismatch.add_argument("config")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--jobs", type=int, default=2)
    mismatch.add_argument("--folder", default=str(MISMATCH_FOLDER))

    table = commands.add_parser("table", help="write the crossings document")
    table.add_argument("config")
    table.add_argument("--corners", required=True)
    table.add_argument("--folder", default=str(CROSSINGS_FOLDER))
    table.add_argument("--mismatch", default=str(MISMATCH_FOLDER))
    table.add_argument("--output", required=True)

    args = parser.parse_args(argv)
    try:
        config = load_config(args.config)
        if args.command == "benches":
            print(" ".join(bench_names(config)))
            return 0
        if args.command == "mismatch":
            return 1 if run_mismatch(Path(args.config), args.samples, args.jobs, ROOT / args.folder) else 0
        corners = args.corners.split()
        known = {corner["name"] for corner in config["corner"]}
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise CrossingsError(f"{args.config}: no corner {', '.join(unknown)}")
        if args.command == "run":
            names = args.benches.split()
            missing = [name for name in names if name not in bench_names(config)]
            if missing:
                raise CrossingsError(f"{args.config}: no bench {', '.join(missing)}")
            failures = run_all(Path(args.config), names, corners, args.jobs, ROOT / args.folder)
            if failures:
                print(f"crossings: {len(failures)} runs failed: {', '.join(failures)}", file=sys.stderr)
                return 1
            return 0
        write_document(config, args.config, corners, ROOT / args.folder, ROOT / args.mismatch, Path(args.output))
        return 0
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
