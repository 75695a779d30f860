"""Corners of the limits file, and the headers, cells and ngspice runs of the project's own benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "annbuf.limits.toml"
CELLS = ("annbuf_bias", "annbuf_ota", "annbuf_dac", "annbuf_fbsw", "annbuf_slicer")
DRAWN = ("annbuf_ota",)
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|[Tt]imestep too small|doAnalyses:")


class CornerError(Exception):
    """A corner that the limits file does not define."""


class SpiceError(Exception):
    """An ngspice run that exited with an error or logged one."""


def table():
    with open(LIMITS, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def corner(name):
    known = table()
    if name not in known:
        raise CornerError(f"unknown corner {name}; the corners are {', '.join(known)}")
    return known[name]


def header(name, seed=None):
    """Model sections, options, temperature and vdd of a corner, as signoff's header gives them."""
    entry = corner(name)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1} method=gear reltol=1e-4 rshunt=1e11",
              f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def cells():
    """The leaf netlists in one text: the drawn amplifier from its extraction, the other blocks from make netlist."""
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / ("extracted" if cell in DRAWN else "xschem") / f"{cell}.spice"
        if not path.is_file():
            raise CornerError(f"{path} is missing; run make {'extract' if cell in DRAWN else 'netlist'}")
        parts.append(path.read_text())
    return "\n".join(parts)


def spiceinit(folder):
    """A start-up file for ngspice in folder: the kit's models compiled for OSDI, one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi")))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def local_run(folder, corner, seed=None):
    """Header, cells and start-up file for a run outside signoff.

    The paths are made absolute because ngspice runs inside the folder and would not find a relative include.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.spice"
    models.write_text(header(corner, seed))
    netlist = folder / "cells.spice"
    netlist.write_text(cells())
    spiceinit(folder)
    return models, netlist, os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def log_errors(log):
    """Error lines of an ngspice log. A missing log is an error too."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return [f"{log} is missing"]
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def ngspice(folder, deck, environment=None):
    """ngspice -b on deck, a file in folder, with its log beside it. The log's path, or SpiceError."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment or os.environ)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {folder / deck} (exit {done.returncode}): {'; '.join(errors[:3])}; see {log}")
    return log
