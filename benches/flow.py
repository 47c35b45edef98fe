#!/usr/bin/env python3
"""Flow bench: the sequencer through ORFS into $SIGNOFF_DIR, then its slack and route figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
LIBERTY = {
    "slow": PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "ihp-sg13g2/terda_sequencer/base"


class FlowError(Exception):
    pass


def parse_timing(text):
    """Corner name, worst setup and worst hold slack from one OpenSTA session's log."""
    corners = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    setup = re.findall(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    hold = re.findall(r"^worst slack min (\S+)\s*$", text, re.MULTILINE)
    if len(corners) != 1 or len(setup) != 1 or len(hold) != 1:
        raise FlowError("timing log needs one corner, one setup and one hold line")
    slacks = []
    for value in (setup[0], hold[0]):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack {value!r} is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack {value} means nothing was timed")
        slacks.append(slack)
    return corners[0], slacks[0], slacks[1]


def parse_route(text):
    """DRC violations left after the last detailed routing iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    return int(counts[-1])


def worst(timings):
    """Worst setup and hold slack over the corners, from (corner, setup, hold) tuples."""
    if len(timings) < 2 or len({corner for corner, _, _ in timings}) != len(timings):
        raise FlowError("need each corner exactly once, and at least two")
    return min(setup for _, setup, _ in timings), min(hold for _, _, hold in timings)


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    try:
        run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], out / "flow.log")
        results = work / "results" / DESIGN

        timings = []
        for corner, liberty in LIBERTY.items():
            environment = dict(os.environ, TERDA_RESULTS=str(results), TERDA_CORNER=corner,
                               TERDA_LIBERTY=str(liberty),
                               TERDA_SDC=str(ROOT / "flow" / "constraint.sdc"))
            log = out / f"timing_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                 str(ROOT / "flow" / "timing.tcl")], log, environment)
            found = parse_timing(log.read_text())
            if found[0] != corner:
                raise FlowError(f"{log} reports corner {found[0]}")
            timings.append(found)
        setup, hold = worst(timings)
        violations = parse_route((work / "logs" / DESIGN / "5_2_route.log").read_text())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, corner_setup, corner_hold in timings:
        print(f"setup_slack_{corner}_ns = {corner_setup:.3f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
