"""Logic bench: the trim search in Verilator around the buffer's Verilog-A model, from reset to done."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import string
import sys
from pathlib import Path

import numpy as np

from . import corners, measure, trim, waves

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "verif" / "logic.sp"
SLICER_DECK = ROOT / "verif" / "slicer.sp"
MODEL = ROOT / "build" / "model" / "annbuf.osdi"
SLICER = ROOT / "build" / "xschem" / "annbuf_slicer.spice"
CLOCK = trim.CLOCK
OUTPUTS = ("trim", "open", "done", *trim.BITS)
COLUMNS = ["time", "v(dvdd)", "v(in)", "v(out)", "v(rst_n)", "v(start)", *(f"v({name}_a)" for name in OUTPUTS)]

# The smallest LSB that the specification's 8 mV span allows, so that every decision has the least overdrive
LSB = 16e-3 / 31
MID_SCALE = 16
TOP = 31

# Search timing in clocks, as the architecture gives it
SETTLE = 6
CLOSED = 2
OPEN = 26
STEPS = 5
# start passes two synchroniser flops and an edge detector before trim rises
LATENCY = (2, 4)
TOLERANCE = 5e-9

# Each code's offset sits off its centre by one of these fractions of an LSB, in turn, on both sides
NUDGES = (-0.35, 0.3, -0.2, 0.1, 0.0, -0.1, 0.2, -0.3, 0.35)
# Where the offset lies this close (in LSB) to a decision point, the model's decision rests on the
# approximations of decision_offset, so either code beside that point is a right answer.
GUARD = 0.1
VA = ROOT / "model" / "annbuf.va"
PARAMETER = re.compile(r"^\s*parameter real (\w+) = ([-+0-9.eE]+)", re.MULTILINE)
# Offsets in LSB from code 16: the last codes inside the span, then beyond it
EDGES = (-40.0, -24.0, -17.0, -16.4, 15.4, 16.0, 24.0, 40.0)


class BenchError(Exception):
    """A run that could not be made or read."""


@dataclasses.dataclass(frozen=True)
class Timeline:
    """Instants of one run in seconds."""

    reset: float = 0.45e-6
    start: float = 0.75e-6
    pulse: float = 0.3e-6
    hold: float = 1.5e-6
    window: float = 0.5e-6

    @property
    def search(self):
        """Longest time from start to done."""
        return (LATENCY[1] + SETTLE + STEPS * (CLOSED + OPEN)) * CLOCK

    @property
    def stop(self):
        return round(self.start + self.search + self.hold, 12)


TIMES = Timeline()


def offsets(lsb=LSB):
    """Input offsets of the cases in V: one for every code, then the edges of the span and beyond."""
    inside = [(code - MID_SCALE + NUDGES[code % len(NUDGES)]) * lsb for code in range(TOP + 1)]
    return inside + [edge * lsb for edge in EDGES]


def model_parameters(path=VA):
    """Default parameters of the buffer's model, which the logic bench leaves as they are but for vos, lsb and vth."""
    try:
        found = {name: float(value) for name, value in PARAMETER.findall(Path(path).read_text())}
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    missing = [name for name in ("gm_fast", "rout_fast", "cout", "vzero") if name not in found]
    if missing:
        raise BenchError(f"{path} gives no default for {', '.join(missing)}")
    return found


def decision_offset(threshold, parameters, level=trim.VCM):
    """Offset, with the trial code, that an open phase needs to carry out to the slicer's threshold in time.

    Open loop, out leaves its closed-loop level (the input plus that offset) towards vzero + A vd with the time
    constant rout cout, and the search keeps the cmp of two clocks before open falls. So a bit is kept where the
    offset exceeds this figure, not zero, and the search nulls the input to it. With the threshold 0.12 V above
    the input it is about 0.3 LSB.
    """
    gain = parameters["gm_fast"] * parameters["rout_fast"]
    share = 1 - math.exp(-(OPEN - 2) * CLOCK / (parameters["rout_fast"] * parameters["cout"]))
    return (threshold - level * (1 - share) - parameters["vzero"] * share) / (1 - share + gain * share)


def expected_code(offset, lsb=LSB, decision=0.0):
    """Codes a right search may end on, and whether the offset lies inside the DAC's span.

    Trial code c, with the half-LSB unit on, leaves offset - lsb (c - 16.5), and its bit is kept where that
    exceeds the decision offset. The search therefore ends on the greatest such code, which is the code nearest
    to zero offset when the decision offset is zero. Near a decision point the neighbour is accepted too.
    """
    position = MID_SCALE + 0.5 + (offset - decision) / lsb
    code = min(max(math.ceil(position) - 1, 0), TOP)
    codes = {code}
    point = round(position)
    if 0 < point <= TOP and abs(position - point) < GUARD:
        codes |= {point - 1, point}
    return codes, 0 <= position <= TOP + 1


def edges(time, value, level):
    """Rising and falling crossings of level, interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (level - value[index]) / (value[index + 1] - value[index])
    instants = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return instants[rising], instants[~rising]


def _clocks(span):
    return f"{span / CLOCK:.2f} clocks"


def _near(span, clocks):
    return abs(span - clocks * CLOCK) <= TOLERANCE


def undefined(time, value, supply, after, longest=TOLERANCE):
    """Whether value rests between the logic levels for longer than longest after the instant after."""
    middle = (value > 0.2 * supply) & (value < 0.8 * supply) & (time >= after)
    if not middle.any():
        return False
    change = np.diff(middle.astype(int))
    starts = list(np.flatnonzero(change == 1) + 1)
    ends = list(np.flatnonzero(change == -1) + 1)
    if middle[0]:
        starts.insert(0, 0)
    if middle[-1]:
        ends.append(len(time) - 1)
    return any(time[end] - time[begin] > longest for begin, end in zip(starts, ends))


def check(table, offset, lsb=LSB, times=TIMES, decision=0.0):
    """Failed checks of one run, each a short sentence; an empty list is a pass."""
    time = table["time"]
    supply = measure.final_value(time, table["v(dvdd)"], times.window)
    level = 0.5 * supply
    signal = {name: table[f"v({name}_a)"] for name in OUTPUTS}
    released = edges(time, table["v(rst_n)"], level)[0]
    started = edges(time, table["v(start)"], level)[0]
    if released.size != 1 or started.size != 1 or started[0] < released[0]:
        raise BenchError("the run does not release reset once and then start once")
    released, started = released[0], started[0]
    failures = []

    unknown = [name for name in OUTPUTS if undefined(time, signal[name], supply, released)]
    if unknown:
        failures.append(f"{', '.join(unknown)} neither 0 nor 1 after reset")

    def word(instant):
        try:
            return measure.logic_word([measure.value_at(time, signal[bit], instant) for bit in trim.BITS], supply)
        except measure.MeasureError:
            return None

    idle = [name for name in ("trim", "open", "done") if measure.value_at(time, signal[name], started) > level]
    if idle or word(started) != MID_SCALE:
        failures.append(f"not idle at code {MID_SCALE} when start rose")

    rises, falls = {}, {}
    for name in OUTPUTS:
        rising, falling = edges(time, signal[name], level)
        rises[name], falls[name] = rising[rising > released], falling[falling > released]

    # done once, trim from the search's start to done
    done = raised = None
    if rises["done"].size == 1 and not falls["done"].size:
        done = rises["done"][0]
    else:
        failures.append(f"done rose {rises['done'].size} and fell {falls['done'].size} times, not once and never")
    if rises["trim"].size == 1 and falls["trim"].size == 1:
        raised, lowered = rises["trim"][0], falls["trim"][0]
        if not LATENCY[0] * CLOCK - TOLERANCE <= raised - started <= LATENCY[1] * CLOCK + TOLERANCE:
            failures.append(f"trim rose {_clocks(raised - started)} after start")
        if done is not None and abs(lowered - done) > TOLERANCE:
            failures.append(f"trim fell {_clocks(lowered - done)} after done rose")
    else:
        failures.append(f"trim rose {rises['trim'].size} and fell {falls['trim'].size} times, not once each")

    # open, two clocks closed and 26 open a bit
    opened, closed = rises["open"], falls["open"]
    if opened.size != STEPS or closed.size != STEPS or np.any(closed < opened):
        failures.append(f"open rose {opened.size} and fell {closed.size} times, not {STEPS}")
    elif raised is not None and done is not None:
        lows = np.concatenate(([opened[0] - raised - SETTLE * CLOCK], opened[1:] - closed[:-1]))
        highs = closed - opened
        wrong = [f"bit {4 - step} closed {_clocks(low)}" for step, low in enumerate(lows) if not _near(low, CLOSED)]
        wrong += [f"bit {4 - step} open {_clocks(high)}" for step, high in enumerate(highs) if not _near(high, OPEN)]
        if abs(closed[-1] - done) > TOLERANCE:
            wrong.append(f"the last bit ended {_clocks(closed[-1] - done)} after done")
        if wrong:
            failures.append("open out of pattern: " + ", ".join(wrong))

    # code held after done
    if done is not None:
        moved = [bit for bit in trim.BITS if np.any(np.concatenate((rises[bit], falls[bit])) > done + TOLERANCE)]
        if moved:
            failures.append(f"code moved after done ({', '.join(moved)})")

    # result
    code = word(time[-1])
    expected, inside = expected_code(offset, lsb, decision)
    if code not in expected:
        failures.append(f"ended on code {'X' if code is None else code}, expected {' or '.join(map(str, sorted(expected)))}")
    start = time[-1] - times.window
    residual = measure.mean_between(time, table["v(out)"], start, time[-1]) - measure.mean_between(time, table["v(in)"], start, time[-1])
    if inside and abs(residual - decision) > (0.5 + GUARD) * lsb:
        failures.append(f"residual {residual * 1e3:+.3f} mV, beyond half an LSB of the decision offset {decision * 1e3:+.3f} mV")
    return failures


def slicer_threshold(table, supply):
    """Input level at which cmp crosses half the supply, rising with out."""
    return measure.crossing(table["v-sweep"], table["v(cmp)"], 0.5 * supply, rising=True)


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    deck: str
    table: str
    columns: list


def _fill(template, **fields):
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (OSError, KeyError, ValueError) as error:
        raise BenchError(f"{template}: {error}") from None


def case_deck(header, offset, threshold, table, lsb=LSB, times=TIMES):
    vdd = "{vdd}"
    return _fill(DECK, header=header, root=ROOT, stdcells=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / corners.STDCELLS,
                 model=MODEL, level=trim.VCM, offset=f"{offset:.6g}", lsb=f"{lsb:.6g}", threshold=f"{threshold:.6g}",
                 reset=trim.step_source("Vreset", "reset_in", 0, [(times.reset, vdd)]),
                 start=trim.step_source("Vstart", "start_in", 0, [(times.start, vdd), (times.start + times.pulse, 0)]),
                 search="\n".join(trim.cosim_lines(trim.COSIM)), stop=f"{times.stop:.6g}", table=table,
                 columns=" ".join(COLUMNS[1:]))


def simulate(folder, run, environment):
    """One ngspice run; its table, or BenchError when it can't run."""
    (folder / f"{run.name}.sp").write_text(run.deck)
    try:
        corners.ngspice(folder, f"{run.name}.sp", environment)
    except corners.SpiceError as error:
        raise BenchError(str(error)) from None
    return collect(folder, run)


def collect(folder, run):
    """The table of a finished run."""
    try:
        return waves.read_table(folder / run.table, run.columns)
    except waves.WaveError as error:
        raise BenchError(str(error)) from None


def _setup(folder):
    """Header of the cases and the environment of ngspice, under signoff or outside it."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), os.environ.copy()
    header = folder / "header.spice"
    header.write_text(corners.header("typ"))
    corners.spiceinit(folder)
    return header, os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.logic")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for path, target in ((MODEL, "model"), (trim.COSIM, "cosim"), (SLICER, "netlist")):
        if not path.is_file():
            print(f"logic: {path} is missing; run make {target}", file=sys.stderr)
            return 1
    header, environment = _setup(folder)

    # slicer threshold at the three corners
    names = list(corners.table())
    runs = []
    for name in names:
        corner_header = folder / f"slicer_{name}.spice"
        corner_header.write_text(corners.header(name))
        runs.append(Run(f"slicer_{name}", _fill(SLICER_DECK, header=corner_header, slicer=SLICER, table=f"slicer_{name}.txt"),
                        f"slicer_{name}.txt", ["v-sweep", "v(cmp)"]))
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            tables = list(pool.map(lambda run: simulate(folder, run, environment), runs))
        thresholds = {name: slicer_threshold(table, corners.corner(name)["vdd"]) for name, table in zip(names, tables)}
    except (BenchError, measure.MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    ends = (min(thresholds.values()), max(thresholds.values()))

    # the cases, each at both ends of the threshold's range
    try:
        parameters = model_parameters()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    cases = offsets()
    runs = []

    def evaluate(entry):
        _, offset, threshold, run = entry
        return check(simulate(folder, run, environment), offset, decision=decision_offset(threshold, parameters))

    try:
        for number, offset in enumerate(cases):
            for end, threshold in zip(("low", "high"), ends):
                name = f"case{number:02d}_{end}"
                deck = case_deck(header, offset, threshold, f"{name}.txt")
                runs.append((number, offset, threshold, Run(name, deck, f"{name}.txt", COLUMNS)))
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(evaluate, runs))
    except (BenchError, measure.MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    lines = []
    for (number, offset, threshold, run), failures in zip(runs, results):
        if failures:
            lines.append(f"case {number} ({offset * 1e3:+.3f} mV, slicer at {threshold:.3f} V): {'; '.join(failures)}")
    (folder / "logic.log").write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(line)
    for name in names:
        print(f"slicer_{name}_v = {thresholds[name]:.6g}")
    for end, threshold in zip(("low", "high"), ends):
        print(f"decision_{end}_mv = {decision_offset(threshold, parameters) * 1e3:.4g}")
    print(f"failures = {sum(len(failures) for failures in results)}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
