#!/usr/bin/env python3
"""Own check that a drawn leaf has the schematic's finger widths, which LVS does not compare."""

# LVS merges parallel fingers and compares total widths, so a device drawn as four 2 um fingers matches a
# schematic device of one 8 um finger. The two differ in threshold by tens of mV at long L, which moved the
# DAC's reference by 15%. This script compares the fingers of each model and length instead.

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
TOLERANCE = 0.02
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# resistors and capacitors, whose sizes LVS compares in full
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}


class NetlistError(Exception):
    """A netlist that can't be read."""


def microns(text):
    match = re.fullmatch(r"([-+.0-9e]+)([unm]?)", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is no length")
    try:
        return float(match[1]) * SCALE[match[2]]
    except ValueError:
        raise NetlistError(f"{text!r} is no length") from None


def lines_of(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(path):
    """{name: [lines]} of every .subckt in a netlist."""
    found, name = {}, None
    for line in lines_of(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def fingers(lines, library, path):
    """{(model, length): [finger width, ...]} of the MOS devices, kit cells expanded, shorted dummies left out."""
    found = defaultdict(list)
    for line in lines:
        if not line.startswith(("X", "x")):
            continue
        match = MOS.match(line)
        if match:
            *nets, model, rest = match.groups()
            if len(set(nets)) == 1:
                continue
            values = dict(PARAMETER.findall(rest))
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{path}: {line.strip()!r} has no w or l")
            count = int(values.get("ng", "1")) * int(values.get("m", "1"))
            width, length = microns(values["w"]), microns(values["l"])
            found[(model.lower(), round(length, 3))] += [width / int(values.get("ng", "1"))] * count
            continue
        words = line.split()
        if PASSIVES & {word.lower() for word in words}:
            continue
        cell = words[-1]
        if cell in library:
            for key, widths in fingers(library[cell], library, path).items():
                found[key] += widths
        else:
            raise NetlistError(f"{path}: {line.strip()!r} is neither a MOS device nor a kit cell")
    return found


def compare(schematic, drawn):
    """Each model and length whose fingers differ, as a line of text."""
    differences = []
    for key in sorted(set(schematic) | set(drawn)):
        wanted, got = sorted(schematic.get(key, [])), sorted(drawn.get(key, []))
        model, length = key
        if len(wanted) != len(got):
            differences.append(f"{model} l={length:g}u: {len(wanted)} fingers in the schematic, {len(got)} drawn "
                               f"(widths {describe(wanted)} against {describe(got)})")
            continue
        far = [(a, b) for a, b in zip(wanted, got) if abs(a - b) > TOLERANCE * a]
        if far:
            differences.append(f"{model} l={length:g}u: finger widths {describe([a for a, _ in far])} in the schematic "
                               f"are drawn as {describe([b for _, b in far])}")
    return differences


def describe(widths):
    counts = defaultdict(int)
    for width in widths:
        counts[round(width, 3)] += 1
    return ", ".join(f"{count} x {width:g}u" for width, count in sorted(counts.items())) or "none"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/check_fingers.py")
    parser.add_argument("cell")
    parser.add_argument("schematic", help="xschem netlist of the cell")
    parser.add_argument("extracted", help="Magic's extraction of the cell")
    parser.add_argument("--kit-cells", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS))
    args = parser.parse_args(argv)
    try:
        library = subcircuits(args.kit_cells)
        schematic_cells, drawn_cells = subcircuits(args.schematic), subcircuits(args.extracted)
        for path, cells in ((args.schematic, schematic_cells), (args.extracted, drawn_cells)):
            if args.cell not in cells:
                raise NetlistError(f"{path} has no subcircuit {args.cell}")
        schematic = fingers(schematic_cells[args.cell], library, args.schematic)
        drawn = fingers(drawn_cells[args.cell], library, args.extracted)
    except NetlistError as error:
        print(f"check_fingers: {error}", file=sys.stderr)
        return 2
    if not schematic:
        print(f"check_fingers: {args.schematic} holds no MOS device in {args.cell}", file=sys.stderr)
        return 2
    differences = compare(schematic, drawn)
    for line in differences:
        print(f"{args.cell}: {line}")
    total = sum(len(widths) for widths in schematic.values())
    print(f"check_fingers: {args.cell}, {total} fingers in {len(schematic)} kinds, {len(differences)} differences")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
