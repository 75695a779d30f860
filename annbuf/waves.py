"""Tables written by ngspice's wrdata, with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A table that is missing, empty or not what the bench wrote."""


def read_table(path, names):
    """Columns of a wrdata file as {name: array}, the scale first. Every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path} has rows of another width than its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is no number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)}; it has {', '.join(header)}")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveError(f"{path}: the scale {header[0]} runs backwards")
    return {name: columns[name.lower()] for name in names}
