#!/usr/bin/env python3
"""Runs annbuf_trim through the stock OpenROAD flow and prints its violations and worst slacks."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2") / "annbuf_trim" / "base"
CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot be read ({error.strerror})") from None


def number(text, where):
    """A plain decimal figure of a report. OpenSTA's stand-in for no timed path (1e30) is refused."""
    if not re.fullmatch(r"-?\d+(\.\d+)?", text):
        raise FlowError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"{where}: {text} means that no path is timed")
    return value


def count_entries(path, head):
    """Entries of a violation report, each a line starting with head and indented details.

    A clean run leaves the report empty, but it must exist.
    """
    count = 0
    for line_number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith(head):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{path}:{line_number}: unexpected line '{line}'")
    return count


def sections(path):
    """Sections of a flow report by title: a rule of '=', the title, a rule of '-', the body."""
    parts = re.split(r"^=+\n", read(path), flags=re.MULTILINE)
    found = {}
    for part in parts[1:]:
        title, _, body = part.partition("\n")
        found[title.strip()] = re.sub(r"^-+\n", "", body)
    return found


def corner_slacks(path, corners=CORNERS):
    """Worst setup and hold slack (ns) at each corner, from the sections that slack.tcl adds."""
    found = sections(path)
    slacks = {}
    for corner in corners:
        title = f"finish worst slack at corner {corner}"
        if title not in found:
            raise FlowError(f"{path}: no section '{title}'")
        pair = []
        for kind in ("max", "min"):
            match = re.search(rf"^worst slack {kind} (\S+)\s*$", found[title], re.MULTILINE)
            if not match:
                raise FlowError(f"{path}: section '{title}' has no worst slack {kind}")
            pair.append(number(match.group(1), f"{path}, {corner} {kind}"))
        slacks[corner] = tuple(pair)
    return slacks


def check_derates(path):
    """The final SDC must still carry the 5% early and late derates."""
    derates = dict(re.findall(r"^set_timing_derate -(early|late) (\S+)\s*$", read(path), re.MULTILINE))
    if "early" not in derates or "late" not in derates:
        raise FlowError(f"{path}: no early and late set_timing_derate")
    early = number(derates["early"], f"{path}, early derate")
    late = number(derates["late"], f"{path}, late derate")
    if early > DERATE_EARLY or late < DERATE_LATE:
        raise FlowError(f"{path}: derates {early} and {late} are weaker than {DERATE_EARLY} and {DERATE_LATE}")


def figures(work):
    """violations, setup_slack_ns, hold_slack_ns and each corner's pair, from the reports under work."""
    reports = work / "reports" / STAGE
    check_derates(work / "results" / STAGE / "6_final.sdc")
    violations = count_entries(reports / "5_route_drc.rpt", "violation type:")
    violations += count_entries(reports / "drt_antennas.log", "Net:")
    slacks = corner_slacks(reports / "6_finish.rpt")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return violations, setup, hold, slacks


def cores():
    """nproc, capped by FLOW_CORES where it is set."""
    count = len(os.sched_getaffinity(0))
    cap = os.environ.get("FLOW_CORES", "")
    if cap:
        if not cap.isdigit() or int(cap) < 1:
            raise FlowError(f"FLOW_CORES={cap} is no count of cores")
        count = min(count, int(cap))
    return count


def run_flow(work, count):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home} holds no OpenROAD flow Makefile")

    # The flow's make does not see a changed config.mk, so every run starts from an empty work folder.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Drop the calling make's flags, which would hand its command-line variables to the flow's make.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # Yosys's abc can hang on a long TMPDIR where TERM is unset, as in CI.
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={count}"]
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{tail}the flow failed (make exit {result.returncode}), see {log}")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    try:
        count = cores()
        start = time.monotonic()
        run_flow(work, count)
        elapsed = time.monotonic() - start
        violations, setup, hold, slacks = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow ran in {elapsed:.0f} s on {count} cores, reports in {work / 'reports' / STAGE}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
