"""make datasheet: doc/datasheet.md from the last sign-off run and its plots."""

import argparse
import datetime
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, plots, schematic, trim, waves
from .runs import (CONFIGS, CORNERS, DatasheetError, figure, hold_samples, read_figures, read_pending, read_rows,
                   read_values, run_folders, worst)

ROOT = Path(__file__).resolve().parent.parent
PLOTS = {
    "step": "datasheet_step.png",
    "loopgain": "datasheet_loopgain.png",
    "offset": "datasheet_offset.png",
    "hold": "datasheet_hold.png",
}
# the ADC's sampling capacitor, which the output slews together with the amplifier's own capacitance
SAMPLE_PF = 2.0
WORDS = {
    "speed=1": "fast range", "speed=0": "slow range", "falling=0": "rising", "falling=1": "falling",
    "closed=1": "switch closed", "closed=0": "switch open", "rising=1": "speed rising", "rising=0": "speed falling",
}
# A second edge of the range bench reads after the first, whatever the order of the parameters.
LAST_WORDS = {"double=0": "single edge", "double=1": "and back 100 ns later"}
SOURCES = {
    "logic": "RTL in Verilator, around the model",
    "reset": "RTL in Icarus",
    "flow": "routed trim logic (OpenROAD)",
}
# Benches with no corner of the limits file, which signoff files under the typical corner
NO_CORNER = {"logic": "no corner", "reset": "no corner", "flow": "the flow's slow and fast corners"}
# The trim bench holds its input at trim.VCM and opens the ADC's switch from before start until after done, and
# the residual depends on both (see usage_section).
TRIM_INPUT = f"{trim.VCM:g} V in"
TRIM_CONDITIONS = f"{TRIM_INPUT}, switch open during the search"
# The conditions of a figure that its where does not name
CONDITIONS = {"trim.residual_mv": TRIM_CONDITIONS}
# The status of rows met at the bench's conditions and missed at others that the sign-off does not run. Runs of the
# trim bench on the schematics with its input moved to 0.25 V, outside the sign-off, left more than 0.5 mV on some
# mismatch samples at the slow corner, through the search's decision bias (doc/notes.md, "Logic bench decisions near
# a code boundary").
MISSED_ELSEWHERE = {"offset_after_trim_stretch": f"met at {TRIM_INPUT}, missed at 0.25 V in (slow)"}


def describe(where):
    """A where of signoff's table in words, for example "slow falling=0 speed=1" as "slow, rising, fast range"."""
    parts, last = [], []
    for word in where.replace(",", "").split():
        if word in LAST_WORDS:
            last.append(LAST_WORDS[word])
        elif word in WORDS:
            parts.append(WORDS[word])
        elif word.startswith("vcm="):
            parts.append(f"{word[4:]} V in")
        elif word.startswith("ramp_us="):
            parts.append(f"{word[8:]} us ramp")
        elif word.startswith("code="):
            parts.append(f"code {word[5:]}")
        elif parts and parts[-1] == "sample":
            parts[-1] = f"sample {word}"
        else:
            parts.append(word)
    return ", ".join(parts + last)


CELL_LINE = re.compile(r"^\* (annbuf_\w+)(, extracted by Magic)?$")


def source(spec, bench):
    """Where a bench's figures come from, read from the cells that its first run simulated."""
    if bench in SOURCES:
        return SOURCES[bench]
    cells = run_folders(spec, bench)[0] / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells} is missing, so the netlist of bench {bench} is unknown")
    found = [CELL_LINE.match(line) for line in cells.read_text(errors="replace").splitlines()]
    extracted = {match[1]: bool(match[2]) for match in found if match}
    if not extracted:
        raise DatasheetError(f"{cells} names no cell of the buffer")
    drawn = sorted(cell for cell, flag in extracted.items() if flag)
    drafted = sorted(cell for cell, flag in extracted.items() if not flag)
    if not drafted:
        netlist = "extracted layout"
    elif not drawn:
        netlist = "schematic"
    else:
        netlist = f"extracted {', '.join(drawn)}, schematic {', '.join(drafted)}"
    return f"model against the {netlist}" if bench == "model" else netlist


def identity(run):
    """The run's date and verdict, and the commit whose files it simulated (or the files that differ)."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing; run make signoff first")
    data = json.loads(report.read_text())
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    # Only committed sources are compared, because the built netlists and GDS differ from build to build.
    tracked = set(subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True).stdout.split())
    changed = []
    for name, digest in data.get("inputs", {}).items():
        path = (ROOT / name).resolve()
        relative = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else name
        if relative not in tracked:
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return {"date": date, "verdict": data.get("verdict", "unknown"), "commit": commit or "unknown", "changed": changed}


def run_name(ident):
    return f"sign-off run of {ident['date']} on commit {ident['commit']}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


# sections

def rows_section(configs, pending, sheet=None):
    """One line for every row with a limit, of each configuration given as (name, rows, values, spec folder), beside
    the same row on the schematics where sheet (schematic.read) gives it."""
    lines = []
    for config, rows, values, spec in configs:
        lines += _row_lines(config, rows, values, pending, spec, sheet[0] if sheet else {})
    text = table(("Row", "Limit", "Worst", "Where", "From", "Status", "On the schematics"), lines)
    text += ("\n\nEach worst figure is taken over the three corners and, where a row has them, over its mismatch samples."
             " The From column gives the netlist that was simulated.")
    if any(line[5].startswith(tuple(MISSED_ELSEWHERE.values())) for line in lines):
        text += (" A status that names another input level comes from runs of the trim bench on the schematics at that"
                 " level outside the sign-off, which this run does not repeat.")
    if sheet:
        text += (" The last column gives the same row with every leaf simulated from its schematic, from the nominal runs"
                 " alone (no mismatch samples) at the three corners. " + sheet[1] + ".")
    return text


def _row_lines(config, rows, values, pending, spec, sheet):
    lines = []
    for row in rows:
        name = row["name"]
        if "max" not in row and "min" not in row:
            continue
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        unit = row.get("unit", "")
        entry = worst(row, values.get(name, []))
        key = f"{config}:spec:{name}"
        bench = row["figure"].split(".")[0]
        if entry is None:
            figure, where, origin = "not measured", "", ""
        else:
            figure, where, origin = f"{number(entry[1])} {unit}".strip(), describe(entry[0]), source(spec, bench)
            where = NO_CORNER.get(bench, where)
            if row["figure"] in CONDITIONS:
                where = f"{where}, {CONDITIONS[row['figure']]}"
        if key in pending:
            status = "open, see below"
        elif entry is None:
            status = "not measured"
        else:
            met = entry[1] <= row["max"] if "max" in row else entry[1] >= row["min"]
            status = "met" if met else "missed"
            if met and name in MISSED_ELSEWHERE:
                status = MISSED_ELSEWHERE[name]
            status += " (stretch)" if row.get("stretch") else ""
        drafted = sheet.get((config, name))
        beside = f"{number(drafted[0])} {drafted[1]} ({describe(drafted[2])})".strip() if drafted else "not run"
        lines.append((row["about"], f"{limit} {unit}".strip(), figure, where, origin, status, beside))
    return lines


def spread(entries, unit, scale=1.0):
    values = [value * scale for _, value, _ in entries]
    return f"{number(min(values))} to {number(max(values))} {unit}" if values else "not measured"


def shift_samples(spec, corner):
    """shift_mv of the trim bench's mismatch samples at one corner."""
    runs = [folder for folder in run_folders(spec, "trim") if re.fullmatch(rf"{corner}_sample_\d+", folder.name)]
    return [figure(read_figures(folder / "command.log"), "shift_mv", folder / "command.log") for folder in runs]


def reported_section(values, spec):
    def logged(bench, folder, name):
        path = Path(spec) / bench / folder / ("post.log" if bench == "step" else "command.log")
        return figure(read_figures(path), name, path)

    lines = []
    for corner in CORNERS:
        before = [value for where, value, _ in values.get("offset_before_trim", []) if where.startswith(corner)]
        shifts = shift_samples(spec, corner)
        noise = [value for where, value, _ in values.get("noise_1mhz", []) if where.startswith(corner)]
        lines.append((
            corner,
            f"{number(before[0])} mV" if before else "not measured",
            f"{number(np.mean(shifts))} mV, 3 sigma {number(3 * np.std(shifts, ddof=1))} mV" if len(shifts) > 1 else "not measured",
            f"{number(logged('trim', corner, 'gain_error_pct'))}%",
            f"{number(noise[0])} nV/rtHz" if noise else "not measured",
            f"{number(logged('trim', corner, 'pedestal_mv'))} mV",
            f"{number(logged('step', f'{corner}_falling_0_speed_1', 'idd_ua'))} uA",
            f"{number(logged('step', f'{corner}_falling_0_speed_0', 'idd_ua'))} uA",
        ))
    text = table(("Corner", "Offset before trim (sigma, code 16)", "Offset shift, fast to slow range (mean)",
                  "Static gain error, 0.25 to 0.45 V", "Input noise at 1 MHz", "Pedestal of the ADC's switch",
                  "Supply, fast range", "Supply, slow range"), lines)
    return text + (
        "\n\nThe offsets before trim and the shifts come from the mismatch samples of the trim bench (10 a corner), the"
        " gain error and the pedestal from its nominal run. The noise is an estimate from .noise in the fast range with"
        " the 1 kOhm source included, because ngspice has no periodic noise analysis. The pedestal is the step that"
        " the switch's own charge injection adds to the 2 pF after the sample, a property of the ADC's switch that no"
        " row bounds. Supply currents are the mean over a quiet 200 ns of the step bench with the code at 16.")


def worst_entry(values, row, corner=None, largest=True):
    """The entry of a row with the largest (or smallest) value, at one corner or over all."""
    entries = [entry for entry in values.get(row, []) if corner is None or entry[0].startswith(corner)]
    if not entries:
        return None
    return (max if largest else min)(entries, key=lambda entry: entry[1])


def dynamic_section(values, spec):
    """Supply rejection, the range change and the slew rates at each corner."""
    lines = []
    for corner in CORNERS:
        psrr = {row: worst_entry(values, row, corner) for row in ("psrr_1khz", "psrr_1mhz", "psrr_worst")}
        recovery = worst_entry(values, "range_change", corner)
        excursion = worst_entry(values, "range_excursion", corner)
        fit = Path(spec) / "model" / corner / "command.log"
        slew = "not measured"
        if fit.is_file():
            figures = read_figures(fit)
            load = figure(figures, "cout_pf", fit) + SAMPLE_PF
            slew = (f"{number(figure(figures, 'islew_rise_ua', fit) / load)} / "
                    f"{number(figure(figures, 'islew_fall_ua', fit) / load)} V/us")
        peak = Path(spec) / "psrr" / corner / "post.log"
        at = f" at {number(figure(read_figures(peak), 'psrr_worst_mhz', peak))} MHz" if peak.is_file() else ""
        lines.append((
            corner,
            *(f"{number(psrr[row][1])} dB" if psrr[row] else "not measured" for row in ("psrr_1khz", "psrr_1mhz")),
            f"{number(psrr['psrr_worst'][1])} dB{at}" if psrr["psrr_worst"] else "not measured",
            f"{number(recovery[1])} ns ({describe(recovery[0])})" if recovery else "not measured",
            f"{number(excursion[1])} mV" if excursion else "not measured",
            slew,
        ))
    text = table(("Corner", "Supply rejection, 1 kHz", "1 MHz", "Worst", "Recovery after a range change (worst)",
                  "Excursion on the 2 pF (worst)", "Slew rate, rising / falling, fast range"), lines)
    return text + (
        "\n\nSupply rejection is out over a ripple on vdd with the loop closed, the fast range and the switch closed on"
        " 2 pF (psrr bench). The range change holds 0.35 V at the input through 1 kOhm, switch closed, and moves speed"
        " up or down with the code forced at 0, 16 and 31, once alone and once with a second edge back 100 ns later"
        " (range bench). The recovery runs from speed's last edge to the last exit of the sampling capacitor from"
        " 0.1 mV around its final value. The slew rates come from the model's"
        " fit at each corner, its slewing currents over its output capacitance plus the 2 pF behind the switch.")


def hold_section(spec):
    runs = hold_samples(spec)
    lines = [("nominal" if sample == 0 else f"sample {sample}", f"{figures['code']:.0f}",
              *(f"{number(figures[name])} mV" for name in ("offset_cold_mv", "offset_mv", "offset_hot_mv", "residual_mv")))
             for sample, figures in runs]
    text = table(("Run, typ", "Code found at 27 C", "Offset at -20 C", "Offset at 27 C", "Offset at 105 C",
                  "Worst magnitude, -20 and 105 C"), lines)
    return text + (
        "\n\nThe search runs at 27 C on the whole buffer with the ADC's switch open, then its code is held and out - in"
        " is taken at -20 and 105 C with the same mismatch draw and the switch closed (hold bench, fast range,"
        f" {TRIM_INPUT}).")


def usage_section(values, spec):
    recovery = worst_entry(values, "range_change")
    held = worst_entry(values, "offset_held")
    wait = (f"The output is back within 0.1 mV of its final value {number(recovery[1])} ns after speed changes at"
            f" worst ({describe(recovery[0])}), so the ADC should wait that long, rounded up, before it samples."
            if recovery else "The range change was not measured in this run.")
    hold = (f"A code found at 27 C keeps the offset within {number(held[1])} mV from -20 to 105 C over the 10 mismatch"
            " samples at the typical corner, so one search at power-up serves the whole temperature"
            " range. Run the search again after a supply or reference change, or when the ADC's own calibration asks"
            " for it." if held else "The temperature hold was not measured in this run.")
    shifts = {corner: shift_samples(spec, corner) for corner in CORNERS}
    shifts = {corner: values for corner, values in shifts.items() if len(values) > 1}
    if shifts:
        worst_corner = max(shifts, key=lambda corner: abs(np.mean(shifts[corner])) + 3 * np.std(shifts[corner], ddof=1))
        spread = shifts[worst_corner]
        slow = (f"The search runs in the fast range, and the slow range applies the same code. The settled output in the"
                f" slow range therefore moves by the shift between ranges, {number(np.mean(spread))} mV mean and"
                f" {number(3 * np.std(spread, ddof=1))} mV at 3 sigma at worst ({worst_corner}, {len(spread)} mismatch"
                " samples of the trim bench, which estimate a sigma only to about 25%), on top of the fast range's"
                " residual. Use the fast range where the offset matters.")
    else:
        slow = "The shift between ranges was not measured in this run."
    return "\n\n".join([
        "Hold rst_n low until clk runs, then release it on a clock edge, because annbuf_trim has no reset"
        " synchroniser of its own. Raise start for at least two clocks. The search raises trim within three clocks, so"
        " the buffer runs in its fast range with the slicer powered whatever speed says, and it raises done 14.9 us later on"
        " the 10 MHz clock. The code is then held until the next start. Hold the ADC's sampling switch open from start"
        " to done. The loop is opened for every bit, and with the switch closed the 2 pF slows the open-loop output,"
        " so at 0.25 V in and the slow corner the search can end one code low and leave more than 1.0 mV.",
        hold, slow, wait])


def plots_section(ident, layout_png):
    captions = {
        "step": "Step response on the sampling capacitor, fast range, 0.30 to 0.40 V through 1 kOhm, at the three corners.",
        "loopgain": "Loop gain at the typical corner, fast range, 0.35 V in, with the ADC's switch closed on 2 pF and open.",
        "offset": f"Offset before trim (code 16) and after trim, fast range, {TRIM_CONDITIONS}, for each mismatch sample at each corner.",
        "hold": "Offset with the code found at 27 C held, at -20, 27 and 105 C, for each mismatch sample at the typical corner.",
    }
    text = []
    for name, png in PLOTS.items():
        text += [f"![{name}]({png})", "", f"{captions[name]} From the {run_name(ident)}.", ""]
    text += [f"![layout]({layout_png})", "",
             "The drawn leaves, rendered by make layout from the GDS that each layout/LEAF.tcl draws in Magic: annbuf_ota"
             " on the left, then annbuf_bias, annbuf_dac, annbuf_fbsw and annbuf_slicer."]
    return "\n".join(text)


def logic_section(values):
    def figure(row, unit=""):
        entries = values.get(row)
        return f"{number(entries[0][1])} {unit}".strip() if entries else "not measured"

    lines = [
        ("Logic bench: failed checks", figure("logic_bench")),
        ("Logic bench: offsets tried", figure("logic_cases")),
        ("Reset test: outputs unknown after reset", figure("logic_reset")),
        ("Flow: routing and DRC violations", figure("flow_violations")),
        ("Flow: worst setup slack, slow and fast corners, 5% derate", figure("flow_setup", "ns")),
        ("Flow: worst hold slack, slow and fast corners, 5% derate", figure("flow_hold", "ns")),
    ]
    return table(("Check", "Figure"), lines) + (
        "\n\nThe logic bench runs the search in Verilator against the Verilog-A model of the buffer, for offsets"
        " inside and beyond the DAC's span and with the slicer's threshold at both ends of its measured range. The"
        " reset test runs the RTL in Icarus. The flow takes annbuf_trim through the kit's OpenROAD flow.")


def model_section(spec):
    runs = {corner: read_figures(Path(spec) / "model" / corner / "command.log")
            for corner in CORNERS if (Path(spec) / "model" / corner).is_dir()}
    if not runs:
        return "The model bench has no run in this sign-off."
    names = list(next(iter(runs.values())))
    lines = [(name, *(number(figures[name]) if name in figures else "not printed" for figures in runs.values()))
             for name in names]
    return table(("Figure", *runs), lines) + (
        "\n\nEach parameter is fitted from block simulations of the extracted amplifier at that corner, in the same"
        " run. settle_ns is the model's fast-range settling in the step bench's environment and transistor_settle_ns"
        " that of the transistors.")


def layout_section(runs):
    """DRC, LVS and extraction of each drawn leaf, with its area, from the leaves' own sign-off runs."""
    lines = []
    for config in CONFIGS[1:]:
        report = Path(runs) / config / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report} is missing; run make signoff first")
        data = json.loads(report.read_text())
        status = [data["checks"].get(check, {}).get("status", "not run") for check in ("drc", "lvs", "pex")]
        area = data.get("figures", {}).get(f"{config}.area_um2")
        lines.append((config, *status, f"{number(area)} um2" if area else "not given"))
    return table(("Leaf", "DRC", "LVS", "Extraction", "Area"), lines) + (
        "\n\nEach leaf is checked in its own configuration (signoff/LEAF.toml) with the PDK's KLayout rules, matched"
        " against its schematic by Magic and netgen, and extracted for every bench. Our own rule script checks LU.b and"
        " the wide-line spacing rules on each GDS in make rules.")


def pending_section(pending):
    lines = [(key, reason) for key, reason in pending.items()]
    if not lines:
        return "No item is open."
    return "These items are open in signoff/pending:\n\n" + table(("Item", "Reason"), lines)


def diagram(readme):
    """The block diagram, taken from the README's first code block so that it is kept in one place."""
    blocks = re.findall(r"^```\n(.*?)^```", Path(readme).read_text(), re.S | re.M)
    if not blocks:
        raise DatasheetError(f"{readme} has no block diagram")
    return blocks[0].rstrip("\n")


def build(runs, template, readme, pending_path, layout_png, sheet_path):
    spec = Path(runs) / "annbuf" / "spec"
    ident = identity(Path(runs) / "annbuf")
    configs = [(name, read_rows(ROOT / "signoff" / f"{name}.limits.toml", ROOT / "signoff" / f"{name}.toml"),
                read_values(Path(runs) / name / "spec" / "values.csv"), Path(runs) / name / "spec") for name in CONFIGS]
    values = configs[0][2]
    pending = read_pending(pending_path)
    generated = (f"Generated by make datasheet (annbuf/datasheet.py and annbuf/plots.py) from the {run_name(ident)},"
                 f" whose verdict was SIGNOFF {ident['verdict']}. Edit the generator or doc/datasheet.md.in, not this file.")
    if ident["changed"]:
        generated += " The run simulated other versions of " + ", ".join(ident["changed"]) + " than the commit holds."
    sections = {
        "generated": generated,
        "diagram": diagram(readme),
        "rows": rows_section(configs, pending, schematic.read(sheet_path)),
        "reported": reported_section(values, spec),
        "dynamic": dynamic_section(values, spec),
        "hold": hold_section(spec),
        "usage": usage_section(values, spec),
        "plots": plots_section(ident, layout_png),
        "logic": logic_section(values),
        "model": model_section(spec),
        "layout": layout_section(runs),
        "pending": pending_section(pending),
    }
    text = Path(template).read_text()
    for key, value in sections.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"{template} names sections that the generator lacks: {', '.join(left)}")
    return text, ident


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.datasheet")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="folder of the sign-off runs of every configuration")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        text, ident = build(args.runs, ROOT / "doc" / "datasheet.md.in", ROOT / "README.md",
                            ROOT / "signoff" / "pending", "annbuf_layout.png", schematic.FIGURES)
        label = run_name(ident)
        spec = Path(args.runs) / "annbuf" / "spec"
        plots.step(spec, out.parent / PLOTS["step"], label)
        plots.loopgain(spec, out.parent / PLOTS["loopgain"], label)
        plots.offset(spec, out.parent / PLOTS["offset"], label)
        plots.hold(spec, out.parent / PLOTS["hold"], label)
    except (DatasheetError, waves.WaveError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"wrote {out} and its plots from the {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
