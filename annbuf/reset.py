"""Reset test: annbuf_trim in Icarus, with every input at 0, 1, X and Z around reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The testbench goes first, because its timescale then carries over to the RTL.
SOURCES = (ROOT / "verif" / "annbuf_trim_reset_tb.sv", ROOT / "rtl" / "annbuf_trim.sv")
SUMMARY = ("scenarios", "wrong", "unknown")
LINE = re.compile(r"^(\w+) = (\d+)$")


class ResetError(Exception):
    """A test that could not be compiled, run or read."""


def summary(text):
    """The counts at the end of the simulation's output. Each must be there exactly once, and scenarios above 0."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in SUMMARY:
            if match.group(1) in found:
                raise ResetError(f"{match.group(1)} is given twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise ResetError(f"the simulation printed no {', '.join(missing)}")
    if found["scenarios"] == 0:
        raise ResetError("the simulation ran no scenario")
    return found


def run(folder):
    """Compile and simulate in folder; the summary, or ResetError."""
    binary = folder / "reset.vvp"
    binary.unlink(missing_ok=True)
    steps = (("compile", ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, SOURCES)]),
             ("simulate", ["vvp", "-n", str(binary)]))
    text = ""
    for name, command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ResetError(f"{command[0]} could not start: {error}") from None
        text += done.stdout + done.stderr
        (folder / "reset.log").write_text(text)
        if done.returncode != 0:
            raise ResetError(f"{name} failed (exit {done.returncode}); see {folder / 'reset.log'}")
    if re.search(r"^(ERROR|FATAL|VVP error)", text, re.MULTILINE):
        raise ResetError(f"the simulation reported an error; see {folder / 'reset.log'}")
    return summary(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.reset")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/reset)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = run(folder)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for line in (folder / "reset.log").read_text().splitlines():
        if re.match(r"\w+: ", line) and not line.endswith(": 0 outputs unknown"):
            print(line)
    for name in ("scenarios", "unknown", "wrong"):
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
