"""Corners of the limits file, and the kit's model sections for runs made outside signoff."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "annbuf.limits.toml"
CELLS = ("annbuf_bias", "annbuf_ota", "annbuf_dac", "annbuf_fbsw", "annbuf_slicer")
DRAWN = ("annbuf_ota",)


class CornerError(Exception):
    """A corner that the limits file does not define."""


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
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1} method=gear reltol=1e-4 rshunt=1e12",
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
