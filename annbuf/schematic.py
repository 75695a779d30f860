"""make schematic-figures: every binding row on the schematics of all leaves, for the datasheet's side-by-side column."""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

from .runs import CONFIGS, CORNERS, DatasheetError, figure, read_figures, read_rows, read_values, worst

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "schematic_figures.csv"
# The logic benches have no netlist, and the model bench compares the model with the extraction by its definition.
SKIPPED = {"model", "logic", "reset", "flow"}


def binding(rows):
    return [row for row in rows if ("max" in row or "min" in row) and not row.get("stretch")]


def config_rows(name):
    return read_rows(ROOT / "signoff" / f"{name}.limits.toml", ROOT / "signoff" / f"{name}.toml")


def benches(rows):
    return sorted({row["figure"].split(".")[0] for row in binding(rows)} - SKIPPED)


def run(out, jobs, names=CONFIGS):
    """signoff sim --schematic for each configuration's benches at the three corners, nominal runs only."""
    for name in names:
        command = ["signoff", "sim", f"signoff/{name}.toml", *benches(config_rows(name)), "--schematic",
                   "--samples", "0", "-j", str(jobs), "--out", str(Path(out) / name)]
        print(" ".join(command), flush=True)
        log = Path(out) / f"{name}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
        # signoff sim also exits non-zero for a missed row, which is a figure like any other
        lines = log.read_text(errors="replace").strip().splitlines()
        if status and not (lines and lines[-1].startswith("Not a sign-off.")):
            raise DatasheetError(f"signoff sim of {name} failed, see {log}")


def nominal(out, name, row):
    """A sampled row's figure from the nominal run of its command bench at each of its corners."""
    bench, name_in_log = row["figure"].split(".")
    entries = []
    for corner in row.get("corners", CORNERS):
        log = Path(out) / name / "spec" / bench / corner / "command.log"
        if log.is_file():
            entries.append((f"{corner} nominal", figure(read_figures(log), name_in_log, log), row.get("unit", "")))
    return entries


def collect(out, configs):
    """The worst schematic figure of every binding row, as (config, row, value, unit, where). A row with mismatch
    samples takes its nominal runs, and one that also sets bench parameters has none and is left out."""
    lines = []
    for name, rows in configs:
        values = read_values(Path(out) / name / "spec" / "values.csv")
        for row in binding(rows):
            if row["figure"].split(".")[0] in SKIPPED:
                continue
            if "samples" in row:
                if row.get("at"):
                    continue
                entries = nominal(out, name, row)
            else:
                entries = values.get(row["name"], [])
            if not entries:
                raise DatasheetError(f"the schematic runs of {name} give no figure for {row['name']}")
            where, value, unit = worst(row, entries)
            lines.append((name, row["name"], value, unit, where))
    return lines


def netlists(out, name):
    """The netlist column of a run's values, which must be the schematic on every line."""
    path = Path(out) / name / "spec" / "values.csv"
    with open(path, newline="") as stream:
        kinds = {record.get("netlist") for record in csv.DictReader(stream)}
    if kinds != {"schematic"}:
        raise DatasheetError(f"{path} holds netlists {sorted(map(str, kinds))}, not the schematic alone")


def write(path, lines, label):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {label}\n")
        writer = csv.writer(stream)
        writer.writerow(("config", "row", "value", "unit", "where"))
        writer.writerows(lines)


def read(path=FIGURES):
    """doc/schematic_figures.csv as ({(config, row): (value, unit, where)}, the run that made it)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make schematic-figures")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith("# "):
        raise DatasheetError(f"{path} does not name the run that made it")
    figures = {}
    for record in csv.DictReader(text[1:]):
        try:
            figures[(record["config"], record["row"])] = (float(record["value"]), record["unit"], record["where"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable line {record}") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures, text[0][2:]


def label(out):
    """The runs' time span, from their tables, and the commit whose files they simulated."""
    stamps = [(Path(out) / name / "spec" / "values.csv").stat().st_mtime for name in CONFIGS]
    first, last = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
                   for stamp in (min(stamps), max(stamps)))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "xschem", "spice", "benches",
                            "signoff", "annbuf", "rtl", "model"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (f"Generated by make schematic-figures (annbuf/schematic.py): signoff sim --schematic --samples 0 at typ, slow"
            f" and fast, runs ending from {first} to {last} on the circuits of commit {commit or 'unknown'}"
            + (" with uncommitted changes" if dirty else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.schematic")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--collect-only", action="store_true", help="read the runs already in --out")
    parser.add_argument("--configs", default=",".join(CONFIGS), help="configurations to run, with commas between")
    args = parser.parse_args(argv)
    try:
        if not args.collect_only:
            run(args.out, args.jobs, [name for name in args.configs.split(",") if name])
        for name in CONFIGS:
            netlists(args.out, name)
        lines = collect(args.out, [(name, config_rows(name)) for name in CONFIGS])
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"schematic-figures: {error}", file=sys.stderr)
        return 1
    write(FIGURES, lines, label(args.out))
    print(f"wrote {FIGURES} with {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
