"""Readers of a sign-off run: bench logs, the values table, the configurations and the open items."""

import csv
import re
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
# the buffer, then each drawn leaf
CONFIGS = ("annbuf", "annbuf_ota", "annbuf_bias", "annbuf_dac", "annbuf_fbsw", "annbuf_slicer")
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)$")


class DatasheetError(Exception):
    """A sign-off run, table or log that the datasheet needs and can't read."""


def read_figures(path):
    """The "name = value" lines of a bench's log. A log with none, or with an unreadable value, is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}: {line.strip()!r} holds no number") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def worst(row, entries):
    """The entry that is worst for the row's limit: the greatest under a max, the least under a min."""
    if not entries:
        return None
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    return None


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


def read_values(path):
    """spec/values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make signoff first")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record['row']} at {record['where']} holds {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_rows(*configs):
    rows = []
    for config in configs:
        with open(config, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def run_folders(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{Path(spec) / bench} holds no run")
    return folders


def hold_samples(spec, corner="typ"):
    """(sample, figures) of the hold bench's runs at one corner, nominal first as sample 0."""
    runs = []
    for folder in sorted((Path(spec) / "hold").glob(f"{corner}*")):
        match = re.fullmatch(rf"{corner}(?:_sample_(\d+))?", folder.name)
        if match and folder.is_dir():
            runs.append((int(match[1] or 0), read_figures(folder / "command.log")))
    if not runs:
        raise DatasheetError(f"{Path(spec) / 'hold'} holds no run at {corner}")
    for sample, figures in runs:
        missing = {"code", "offset_cold_mv", "offset_mv", "offset_hot_mv", "residual_mv"} - set(figures)
        if missing:
            raise DatasheetError(f"hold run {corner} sample {sample} prints no {', '.join(sorted(missing))}")
    return sorted(runs, key=lambda run: run[0])
