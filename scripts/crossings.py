#!/usr/bin/env python3
"""Runs of the TERDA benches at the crossings of the specification's ranges, and their table."""

import argparse
import datetime
import json
import os
import re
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

# columns of the spec/table.md that signoff sim leaves in its --out folder
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingsError(Exception):
    pass


def bench_names(config):
    """Benches of one configuration file that take a corner; its includes hold no benches."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{config}: {error}") from None
    return [bench["name"] for bench in data.get("bench", []) if "no_corners" not in bench]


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
    return {
        "command": " ".join(command),
        "exit": os.waitstatus_to_exitcode(status),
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
    failures = []

    def log(text):
        with lock:
            print(text, flush=True)

    # one worker thread per job, each running one signoff sim at a time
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

def read_stamp(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None
    except json.JSONDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None
    for key in ("exit", "commit", "cpu_s", "started"):
        if key not in record:
            raise CrossingsError(f"{path}: no {key}")
    return record


def read_verdicts(path):
    """signoff's rows from a spec/table.md: one dict a row, keyed by the table's columns."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise CrossingsError(f"{shown(path)}: not found") from None

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingsError(f"{shown(path)}: {line!r} is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_COLUMNS:
        raise CrossingsError(f"{shown(path)}: header is not {' | '.join(TABLE_COLUMNS)}")
    if not all(re.fullmatch(r"-+", cell) for cell in cells(lines[1])):
        raise CrossingsError(f"{shown(path)}: no rule under the header")
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(TABLE_COLUMNS):
            raise CrossingsError(f"{shown(path)}: {len(values)} cells in {line!r}")
        row = dict(zip(TABLE_COLUMNS, values))
        if not row["Row"] or not row["Status"]:
            raise CrossingsError(f"{shown(path)}: a row without its name or status")
        rows.append(row)
    if not rows:
        raise CrossingsError(f"{shown(path)}: no row")
    return rows


def run_conditions(folder):
    """signoff's own words for a corner, from the title of a deck it ran there, and the logic supply."""
    for deck in sorted(Path(folder).glob("spec/*/*/run.sp")):
        lines = deck.read_text(errors="replace").splitlines()
        if lines and lines[0].startswith("* run at "):
            logic = next((line.split("=", 1)[1] for line in lines if line.startswith(".param vdd_logic=")), "")
            return lines[0][len("* run at "):], logic
    return None


def crossing_runs(benches, corners, folder):
    """One entry a bench and crossing: its stamp, signoff's rows, and why it failed if it did."""
    runs = []
    for bench in benches:
        for corner in corners:
            out = folder / bench / corner
            stamp = read_stamp(folder / bench / f"{corner}.json")
            run = {"bench": bench, "corner": corner, "stamp": stamp, "rows": [], "problems": []}
            if stamp is None:
                if out.exists():
                    run["problems"].append("the run did not finish")
                    runs.append(run)
                continue
            try:
                run["rows"] = read_verdicts(out / "spec" / "table.md")
            except CrossingsError as error:
                run["problems"].append(f"no verdict from signoff ({error})")
            if stamp["exit"] != 0:
                run["problems"].append(f"signoff sim exited {stamp['exit']}")
            runs.append(run)
    return runs


# document

def rst_table(header, rows):
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule, ""]


def commit_text(stamp):
    return stamp["commit"] + (" with local changes" if stamp.get("changed") else "")


def paragraph(text):
    return [*textwrap.wrap(text, 100), ""]


def document(config, benches, corners, folder, mismatch_folder):
    """The document's lines, and the failures that make the table command exit non-zero."""
    runs = crossing_runs(benches, corners, folder)
    lines = [
        ".. Generated by scripts/crossings.py from the runs of make crossings and make mismatch, do not edit.",
        "",
        "Runs at the crossings of the ranges",
        "===================================",
        "",
    ]
    lines += paragraph(
        "The CI corners hold the specification at tt, ss_cold and ff_hot. Before they count as closed, every"
        " bench is run once more where the ranges cross: slow and cold, fast and slow silicon hot at the low"
        " supply, each process corner with the passives of the other extreme, slow and cold at the high RF"
        " supply, and the skewed corners sf and fs at their worst supply and temperature. Each run is"
        f" ``signoff sim {config} BENCH --corner CROSSING --samples 0`` into its own folder under"
        f" {CROSSINGS_FOLDER}, and every verdict below is the one signoff wrote there. The reason for each"
        f" crossing is given beside it in {config}."
    )
    lines += paragraph(
        "``make crossings`` runs every bench of signoff/terda.toml at every crossing, two at a time."
        " ``BENCHES`` narrows the benches, ``CROSSINGS`` the crossings and ``JOBS`` sets how many runs go at"
        " once, for example ``make crossings BENCHES=\"wakeup gain\" JOBS=2``. A later run of a subset"
        " replaces only its own run folders, and this document is written again from all of them."
        " ``make mismatch SAMPLES=250 JOBS=2`` runs the gain bench over a mismatch run at tt."
    )

    # crossings, in signoff's words
    lines += ["Crossings", "---------", ""]
    table = []
    for corner in corners:
        found = next((run_conditions(folder / bench / corner) for bench in benches
                      if run_conditions(folder / bench / corner)), None)
        conditions, logic = found or ("not run", "")
        table.append([corner, conditions, f"{logic} V" if logic else ""])
    lines += rst_table(["Crossing", "Process, vdd, temperature and passives", "vdd_logic"], table)

    # stamps
    lines += ["Benches run", "-----------", ""]
    failures = []
    if runs:
        table = []
        for run in runs:
            stamp = run["stamp"]
            if stamp is None:
                table.append([run["bench"], run["corner"], "none", "", "", "did not finish"])
                continue
            table.append([run["bench"], run["corner"], commit_text(stamp), stamp["started"],
                          f"{stamp['cpu_s'] / 60:.1f}", str(stamp["exit"])])
        lines += rst_table(["Bench", "Crossing", "Commit", "Started", "CPU minutes", "Exit"], table)
        changed = sorted({path for run in runs if run["stamp"] for path in run["stamp"].get("changed", [])})
        if changed:
            lines += paragraph(f"Runs with local changes had uncommitted changes to {', '.join(changed)}.")
    missing = [bench for bench in benches if not any(run["bench"] == bench for run in runs)]
    if missing:
        lines += paragraph(f"Not run at the crossings yet: {', '.join(missing)}.")

    # signoff's verdicts
    lines += ["Verdicts", "--------", ""]
    rows = [[run["bench"], run["corner"], row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Status"]]
            for run in runs for row in run["rows"]]
    if rows:
        lines += paragraph(
            "Each row and its status are copied from the spec/table.md that signoff sim left in the run's"
            " folder. Worst is the worst value the bench printed at that crossing."
        )
        lines += rst_table(["Bench", "Crossing", "Row", "Limit", "Worst", "Unit", "Status"], rows)
    else:
        lines += paragraph("No bench has been run at the crossings yet.")
    for run in runs:
        for problem in run["problems"]:
            failures.append(f"{run['bench']} at {run['corner']}: {problem}")
    if failures:
        lines += ["Runs that failed:", ""] + [f"- {failure}" for failure in failures] + [""]
    elif rows:
        lines += paragraph("Every run finished with exit 0 and left its verdicts.")

    # mismatch
    lines += ["Gain spread over a longer mismatch run", "--------------------------------------", ""]
    stamp = read_stamp(mismatch_folder.parent / f"{mismatch_folder.name}.json")
    if stamp is None:
        lines += paragraph("``make mismatch`` has not been run yet.")
    else:
        lines += paragraph(
            f"``make mismatch`` ran ``{stamp['command']}`` on {commit_text(stamp)}, started {stamp['started']},"
            f" with fixed seeds. signoff sim exited {stamp['exit']} after {stamp['cpu_s'] / 60:.1f} CPU minutes."
            " The rows are signoff's, with the least and greatest value over the samples."
        )
        try:
            verdicts = read_verdicts(mismatch_folder / "spec" / "table.md")
            table = [[row["Row"], row["Limit"], row["Least"], row["Greatest"], row["Unit"], row["Status"]]
                     for row in verdicts]
            lines += rst_table(["Row", "Limit", "Least", "Greatest", "Unit", "Status"], table)
        except CrossingsError as error:
            failures.append(f"mismatch run: no verdict from signoff ({error})")
            lines += paragraph(f"The mismatch run left no verdict from signoff ({error}).")
        if stamp["exit"] != 0:
            failures.append(f"mismatch run: signoff sim exited {stamp['exit']}")
    return lines, failures


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    benches = commands.add_parser("benches", help="print the benches of a configuration file")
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

    table = commands.add_parser("table", help="write the crossings document from the runs' stamps and verdicts")
    table.add_argument("config")
    table.add_argument("--benches", required=True)
    table.add_argument("--corners", required=True)
    table.add_argument("--folder", default=str(CROSSINGS_FOLDER))
    table.add_argument("--mismatch", default=str(MISMATCH_FOLDER))
    table.add_argument("--output", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "benches":
            print(" ".join(bench_names(args.config)))
            return 0
        if args.command == "mismatch":
            return 1 if run_mismatch(Path(args.config), args.samples, args.jobs, ROOT / args.folder) else 0
        if args.command == "run":
            failures = run_all(Path(args.config), args.benches.split(), args.corners.split(), args.jobs,
                               ROOT / args.folder)
            if failures:
                print(f"crossings: {len(failures)} runs failed: {', '.join(failures)}", file=sys.stderr)
                return 1
            return 0
        lines, failures = document(args.config, args.benches.split(), args.corners.split(),
                                   ROOT / args.folder, ROOT / args.mismatch)
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("\n".join(lines).rstrip() + "\n")
        for failure in failures:
            print(f"crossings: {failure}", file=sys.stderr)
        return 1 if failures else 0
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
