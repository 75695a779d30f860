"""Model bench: fits model/annbuf.va to block runs of the buffer and compares its step with the transistors'."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners, measure, post, trim, waves

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "annbuf.va"
STEP_DECK = ROOT / "benches" / "step.sp"
LOOP_DECK = ROOT / "benches" / "loopgain.sp"
VCM = 0.35
RANGES = {"fast": 1, "slow": 0}
BITS = trim.BITS
CODES = (16, 0, 31)
MODEL_INSTANCE = {"Xdut": "Nbuffer vdd 0 in out speed trim open code4 code3 code2 code1 code0 cmp annbuf_fit"}
SLEW_SPAN = 0.3
OFFSET_SPAN = 0.04
# gm rout against the loop-gain run's DC gain, in dB
GAIN_TOLERANCE = 1.0
SWEEP_STEPS = ((0.34, 0.36), (0.325, 0.375), (0.30, 0.40), (0.25, 0.45))
SWEEP_SOURCES = (300, 1000, 3000, 10000)
SETTLE_LIMIT = 50e-9
# rppd 1 um wide: 260 Ohm/sq over the drawn length plus 35 Ohm at each head (the kit's rzspec), typical
SHEET = 260
HEADS = 70


class FitError(Exception):
    """A block run that gives no sensible parameter."""


# Fit arithmetic

def transconductance(frequency, current, drive):
    """Low-frequency gm (S) and the complex Gm(f), from the current into the held output per volt on fb.

    The feedback terminal is the inverting input, so a positive gm pulls out down as fb rises.
    """
    gm_of_f = -np.asarray(current) / np.asarray(drive)
    gm = gm_of_f[0].real
    if gm <= 0 or abs(np.angle(gm_of_f[0], deg=True)) > 10:
        raise FitError(f"the transconductance at {frequency[0]:.3g} Hz is {gm_of_f[0]:.3g} S, so fb is not the inverting input")
    return gm, gm_of_f


def second_pole(frequency, gm_of_f, crossover):
    """The single pole (Hz) that gives Gm(f) its phase lag at the loop's crossover (Hz)."""
    if not frequency[0] < crossover < frequency[-1]:
        raise FitError(f"the crossover {crossover:.3g} Hz lies outside the sweep")
    phase = np.unwrap(np.angle(gm_of_f))
    lag = -float(np.interp(math.log10(crossover), np.log10(frequency), phase))
    if not 0 < lag < math.pi / 2:
        raise FitError(f"Gm lags by {math.degrees(lag):.3g} deg at the crossover, which no single pole gives")
    return crossover / math.tan(lag)


def output_admittance(frequency, current, drive, band=(1e6, 20e6)):
    """Output resistance (Ohm) at the lowest frequency and capacitance (F) over band, from the held output.

    current is the source's branch current, which flows into the source at out, so the current into the
    amplifier is its negative.
    """
    admittance = -np.asarray(current) / np.asarray(drive)
    conductance = admittance[0].real
    if conductance <= 0:
        raise FitError(f"the output conductance at {frequency[0]:.3g} Hz is {conductance:.3g} S")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise FitError("the sweep has too few points in the capacitance band")
    capacitance = admittance[inside].imag / (2 * np.pi * frequency[inside])
    if np.any(capacitance <= 0):
        raise FitError("the output admittance is not capacitive in the band")
    return 1 / conductance, float(np.median(capacitance))


def input_capacitance(frequency, current, voltage, band=(1e6, 20e6)):
    """Capacitance (F) at in, from the source's branch current and v(in) with the loop's nodes driven alike."""
    admittance = -np.asarray(current) / np.asarray(voltage)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise FitError("the sweep has too few points in the capacitance band")
    capacitance = float(np.median(admittance[inside].imag / (2 * np.pi * frequency[inside])))
    if capacitance < 0:
        raise FitError(f"the input capacitance is {capacitance:.3g} F")
    return capacitance


def slew_currents(feedback, current, vcm=VCM):
    """Largest current that the input stage sources into out (rise) and sinks from it (fall), in A.

    Out is held and fb swept, so fb below in drives out up and the current into out is the source's
    branch current.
    """
    drive = vcm - np.asarray(feedback)
    current = np.asarray(current)
    if drive.min() > -0.1 or drive.max() < 0.1:
        raise FitError("the fb sweep does not reach 100 mV either side of in")
    rise = float(current[drive > 0].max())
    fall = float(-current[drive < 0].min())
    if rise <= 0 or fall <= 0:
        raise FitError(f"the input stage gives {rise:.3g} A up and {fall:.3g} A down, so it has the wrong sign")

    # Slewing means the stage has lost nearly all its gain by the ends of the sweep
    slope = np.gradient(current, drive)
    middle = slope[np.argmin(np.abs(drive))]
    for name, ends in (("rise", drive > 0.9 * drive.max()), ("fall", drive < 0.9 * drive.min())):
        if np.mean(slope[ends]) > 0.1 * middle:
            raise FitError(f"the {name} current still grows at the end of the sweep, so it never slews")
    return rise, fall


def zero_current(feedback, current):
    """The fb level (V) at which the held output takes no current, the closed-loop level of out."""
    feedback, current = np.asarray(feedback), np.asarray(current)
    sign = np.sign(current)
    if sign[0] == sign[-1] or 0 in sign[[0, -1]]:
        raise FitError("the output current does not change sign over the fb sweep")
    return measure.crossing(feedback, current, 0.0)


def offsets(levels, vcm=VCM):
    """vos and lsb in V from the closed-loop levels of out {code: V} at codes 16, 0 and 31, trim low."""
    lsb = (levels[0] - levels[31]) / 31
    if lsb <= 0:
        raise FitError(f"out moves by {lsb * 1e3:.3g} mV a code, so a higher code does not lower out")
    return levels[16] - vcm, lsb


def half_unit(low, high, lsb):
    """The half-LSB unit's step of out, in LSB, from the levels at code 16 with trim low and high.

    The model takes it as +0.5, so anything far from that fails the fit.
    """
    share = (high - low) / lsb
    if not 0.3 < share < 0.7:
        raise FitError(f"the half-LSB unit moves out by {share:.3g} LSB instead of +0.5")
    return share


def threshold(level, output, supply):
    """Slicer threshold (V): out where cmp crosses half the supply, rising."""
    return measure.crossing(np.asarray(level), np.asarray(output), supply / 2, rising=True)


def swing(level, current, vcm=VCM):
    """Level of out (V) where the held output's current, swept outwards from vcm, falls to half its value at vcm.

    A positive current at vcm pulls up, so that sweep reads the top of the swing, and a negative one the bottom.
    """
    level, current = np.asarray(level), np.asarray(current)
    reference = float(np.interp(vcm, level, current))
    if abs(reference) < 1e-7:
        raise FitError("the held output takes no current at vcm")
    share = current / reference
    try:
        if reference > 0:
            return measure.crossing(level, share, 0.5, rising=False, start=vcm)
        return -measure.crossing(-level[::-1], share[::-1], 0.5, rising=False, start=-vcm)
    except measure.MeasureError:
        raise FitError("the output current never falls to half over the swing sweep") from None


def settle_error(model, transistors):
    """100 |model - transistors| / transistors, in percent."""
    if transistors <= 0:
        raise FitError(f"the transistors settle in {transistors:.3g} s")
    return 100 * abs(model - transistors) / transistors


def worst_error(model, transistors):
    """The larger settle_error over the edges of two {edge: seconds} tables."""
    if set(model) != set(transistors) or not model:
        raise FitError(f"the model has edges {sorted(model)} and the transistors {sorted(transistors)}")
    return max(settle_error(model[edge], transistors[edge]) for edge in model)


# Decks

def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(os.environ["PDK_ROOT"]) / corners.STDCELLS}"']


def from_bench(deck, header, netlist, params, replace=None, osdi=None, model=None):
    """A bench deck of benches/ as a deck of its own: absolute includes, the corner's files, params last.

    replace maps the first word of a line (Xdut, Xsource) to the line that takes its place. signoff puts a
    bench's parameters after the deck, and the last .param wins, so this does the same.
    """
    text = deck.read_text()
    text = re.sub(r"^\.include\s+(\S+)", lambda match: f'.include "{(deck.parent / match.group(1)).resolve()}"', text, flags=re.M)
    title, body = text.split("\n", 1)
    for word, line in (replace or {}).items():
        body, count = re.subn(rf"^{re.escape(word)}\s.*$", lambda match: line, body, flags=re.M)
        if count != 1:
            raise FitError(f"{deck} has {count} lines that start with {word} instead of one")
    if osdi is not None:
        body = body.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    head = [title, *includes(header, netlist)]
    if model is not None:
        head.append(f'.include "{model}"')
    tail = [f".param {name}={value}" for name, value in params.items()]
    body = body.rstrip()
    if not body.endswith(".end"):
        raise FitError(f"{deck} does not end with .end")
    return "\n".join(head) + "\n" + body[:-len(".end")] + "\n".join(tail) + "\n.end\n"


def block_deck(header, netlist, supply):
    """Out and fb held apart by sources, with every analysis that the fit needs, in both ranges."""
    lines = [
        "* annbuf model fit, amplifier with out and fb held",
        *includes(header, netlist),
        f'.include "{ROOT / "spice" / "annbuf.spice"}"',
        f'.include "{ROOT / "benches" / "bench_env.spice"}"',
        "",
        "Vdd vdd 0 {vdd}",
        "Vlogic dvdd 0 {vdd}",
        f"Vsrc src 0 {VCM} ac 0",
        "Xsource src in 0 bench_source",
        "",
        "* control pins through kit inverters, code 16",
        f"Vspeed speed_in 0 {supply}",
        "Vtrim trim_in 0 0",
        "Vopen open_in 0 0",
        *(f"V{bit} {bit}_in 0 {supply if bit == 'code4' else 0}" for bit in BITS),
        *(f"X{pin} {pin}_in {pin} dvdd 0 bench_logic" for pin in ("speed", "trim", "open", *BITS)),
        "",
        "Xdut vdd 0 in out fb speed trim open code4 code3 code2 code1 code0 cmp boost boost annbuf_core",
        f"Vout out 0 {VCM} ac 0",
        f"Vfb fb 0 {VCM} ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, speed in RANGES.items():
        lines += [
            f"alter @vspeed[dc]={speed * supply}",
            "alter @vfb[acmag]=1",
            "ac dec 20 1k 10g",
            f"wrdata gm_{name}.txt real(i(vout)) imag(i(vout)) real(v(fb)) imag(v(fb))",
            "alter @vfb[acmag]=0",
            "alter @vout[acmag]=1",
            "ac dec 20 1k 10g",
            f"wrdata rout_{name}.txt real(i(vout)) imag(i(vout)) real(v(out)) imag(v(out))",
            "alter @vout[acmag]=0",
            f"dc vfb {VCM - SLEW_SPAN} {VCM + SLEW_SPAN} 2m",
            f"wrdata slew_{name}.txt i(vout)",
        ]
        for code in CODES:
            lines += [f"alter @v{bit}[dc]={supply if code & (16 >> place) else 0}" for place, bit in enumerate(BITS)]
            lines += [f"dc vfb {VCM - OFFSET_SPAN} {VCM + OFFSET_SPAN} 0.1m",
                      f"wrdata offset_{name}_{code}.txt i(vout) i(vdd)"]
        lines += [f"alter @v{bit}[dc]={supply if bit == 'code4' else 0}" for bit in BITS]
    lines += [
        "* both ends of the swing, fast range",
        f"alter @vspeed[dc]={supply}",
        f"alter @vfb[dc]={VCM - 0.1}",
        f"dc vout 0 {supply} 5m",
        "wrdata swing_high.txt i(vout)",
        f"alter @vfb[dc]={VCM + 0.1}",
        f"dc vout 0 {supply} 5m",
        "wrdata swing_low.txt i(vout)",
        f"alter @vfb[dc]={VCM}",
        "* input capacitance, with in, out and fb moving together as in closed loop",
        "alter @vsrc[acmag]=1",
        "alter @vout[acmag]=1",
        "alter @vfb[acmag]=1",
        "ac dec 20 1k 10g",
        "wrdata cin.txt real(i(vsrc)) imag(i(vsrc)) real(v(in)) imag(v(in))",
        "alter @vsrc[acmag]=0",
        "alter @vout[acmag]=0",
        "alter @vfb[acmag]=0",
        "* half-LSB unit and slicer, trim high",
        f"alter @vtrim[dc]={supply}",
        f"dc vfb {VCM - OFFSET_SPAN} {VCM + OFFSET_SPAN} 0.1m",
        "wrdata offset_trim_16.txt i(vout)",
        f"dc vout 0.1 {supply - 0.1} 1m",
        "wrdata slicer.txt v(cmp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_card(parameters):
    """The fitted parameters as a .model line for annbuf_va."""
    pairs = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model annbuf_fit annbuf_va {pairs}\n"


def read_parameters(path):
    """name = value lines of a fit file, back into a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    parameters = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+.0-9eE]+)\s*", line)
        if not match:
            raise FitError(f"{path}: cannot read {line!r}")
        parameters[match.group(1)] = float(match.group(2))
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)}")
    return parameters


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))


PARAMETERS = ("gm_fast", "gm_slow", "islew_rise_fast", "islew_fall_fast", "islew_rise_slow", "islew_fall_slow",
              "rout_fast", "rout_slow", "cout", "cin", "fp2_fast", "fp2_slow", "vzero", "swing_low", "swing_high",
              "vos", "vshift", "lsb", "lsb_slow", "vth", "idd_fast", "idd_slow")


# Runs

def simulate(folder, deck_text, name="run.sp", environment=None):
    """ngspice in folder on one deck; a failed run raises FitError with the log's first errors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck_text)
    try:
        corners.ngspice(folder, name, environment)
    except corners.SpiceError as error:
        raise FitError(str(error)) from None


def ac_table(path, names):
    table = waves.read_table(path, ["frequency", *(f"{part}({name})" for name in names for part in ("real", "imag"))])
    return table["frequency"], [table[f"real({name})"] + 1j * table[f"imag({name})"] for name in names]


def fit(folder, supply, crossovers):
    """Parameters of annbuf_va, in SI units, from the block run in folder and the loop's crossover (Hz) in
    each range."""
    found = {}
    for name in RANGES:
        frequency, (current, drive) = ac_table(folder / f"gm_{name}.txt", ["i(vout)", "v(fb)"])
        gm, gm_of_f = transconductance(frequency, current, drive)
        found[f"gm_{name}"] = gm
        found[f"fp2_{name}"] = second_pole(frequency, gm_of_f, crossovers[name])
        frequency, (current, drive) = ac_table(folder / f"rout_{name}.txt", ["i(vout)", "v(out)"])
        found[f"rout_{name}"], found[f"cout_{name}"] = output_admittance(frequency, current, drive)
        table = waves.read_table(folder / f"slew_{name}.txt", ["v-sweep", "i(vout)"])
        found[f"islew_rise_{name}"], found[f"islew_fall_{name}"] = slew_currents(table["v-sweep"], table["i(vout)"])
        levels = {}
        for code in CODES:
            table = waves.read_table(folder / f"offset_{name}_{code}.txt", ["v-sweep", "i(vout)", "i(vdd)"])
            levels[code] = zero_current(table["v-sweep"], table["i(vout)"])
            if code == 16:
                found[f"idd_{name}"] = -float(np.interp(levels[code], table["v-sweep"], table["i(vdd)"]))
        found[f"vos_{name}"], found[f"lsb_{name}"] = offsets(levels)
        if name == "fast":
            table = waves.read_table(folder / "offset_trim_16.txt", ["v-sweep", "i(vout)"])
            found["half_unit"] = half_unit(levels[16], zero_current(table["v-sweep"], table["i(vout)"]), found["lsb_fast"])

    frequency, (current, voltage) = ac_table(folder / "cin.txt", ["i(vsrc)", "v(in)"])
    high = waves.read_table(folder / "swing_high.txt", ["v-sweep", "i(vout)"])
    low = waves.read_table(folder / "swing_low.txt", ["v-sweep", "i(vout)"])
    slicer = waves.read_table(folder / "slicer.txt", ["v-sweep", "v(cmp)"])
    parameters = {name: found[name] for name in PARAMETERS if name in found}
    parameters |= {
        "cout": found["cout_fast"], "cin": input_capacitance(frequency, current, voltage), "vzero": VCM,
        "swing_low": swing(low["v-sweep"], low["i(vout)"]),
        "swing_high": supply - swing(high["v-sweep"], high["i(vout)"]),
        "vos": found["vos_fast"], "vshift": found["vos_slow"] - found["vos_fast"], "lsb": found["lsb_fast"],
        "vth": threshold(slicer["v-sweep"], slicer["v(cmp)"], supply),
    }
    return {name: parameters[name] for name in PARAMETERS}


def compile_model(folder):
    """OpenVAF on model/annbuf.va into the run folder, so that a run never takes a stale library."""
    osdi = Path(folder) / "annbuf.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("openvaf is not installed") from None
    if done.returncode != 0 or not osdi.is_file():
        raise FitError(f"openvaf failed on {SOURCE}: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def run_all(jobs, runs):
    """Each (folder, deck) at most jobs at a time; every failure is raised after all have ended."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, folder, deck, environment=environment) for folder, deck, environment in runs]
    errors = [str(future.exception()) for future in futures if future.exception()]
    if errors:
        raise FitError("; ".join(errors))


def step_figures(folder):
    try:
        return post.step(Path(folder))
    except (waves.WaveError, measure.MeasureError) as error:
        raise FitError(f"{folder}: {error}") from None


def check(folder, header, netlist, supply, environment, jobs=1):
    """Fit at this corner, then the model and the transistors in the step bench. Returns the figures."""
    folder = Path(folder)
    osdi = compile_model(folder)
    edges = {"rise": 0, "fall": 1}
    runs = [(folder / "block", block_deck(header, netlist, supply), environment)]
    runs += [(folder / f"loop_{name}", from_bench(LOOP_DECK, header, netlist, {"speed": speed, "closed": 1, "vcm": VCM}), environment)
             for name, speed in RANGES.items()]
    runs += [(folder / f"transistor_{edge}", from_bench(STEP_DECK, header, netlist, {"speed": 1, "falling": falling}), environment)
             for edge, falling in edges.items()]
    run_all(jobs, runs)

    loops = {}
    for name in RANGES:
        try:
            loops[name] = post.loopgain(folder / f"loop_{name}")
        except (waves.WaveError, measure.MeasureError) as error:
            raise FitError(f"loop gain, {name} range: {error}") from None
    try:
        parameters = fit(folder / "block", supply, {name: loops[name]["ugf_mhz"] * 1e6 for name in RANGES})
    except (waves.WaveError, measure.MeasureError) as error:
        raise FitError(f"fit: {error}") from None
    for name in RANGES:
        gain = 20 * math.log10(parameters[f"gm_{name}"] * parameters[f"rout_{name}"])
        if abs(gain - loops[name]["gain_db"]) > GAIN_TOLERANCE:
            raise FitError(f"gm rout gives {gain:.4g} dB in the {name} range, the loop gain {loops[name]['gain_db']:.4g} dB")
    write_parameters(folder / "model_fit.txt", parameters)
    card = folder / "annbuf_fit.spice"
    card.write_text(model_card(parameters))

    runs = [(folder / f"model_{edge}", from_bench(STEP_DECK, header, netlist, {"speed": 1, "falling": falling},
                                                  replace=MODEL_INSTANCE, osdi=osdi, model=card), environment)
            for edge, falling in edges.items()]
    run_all(jobs, runs)

    model = {edge: step_figures(folder / f"model_{edge}")["settle_ns"] for edge in edges}
    transistors = {edge: step_figures(folder / f"transistor_{edge}")["settle_ns"] for edge in edges}
    return {
        "settle_ns": max(model.values()),
        "transistor_settle_ns": max(transistors.values()),
        "settle_error_pct": worst_error(model, transistors),
        "model_rise_ns": model["rise"], "model_fall_ns": model["fall"],
        "transistor_rise_ns": transistors["rise"], "transistor_fall_ns": transistors["fall"],
        "gm_us": parameters["gm_fast"] * 1e6, "rout_mohm": parameters["rout_fast"] * 1e-6,
        "gain_db": 20 * math.log10(parameters["gm_fast"] * parameters["rout_fast"]),
        "loop_gain_db": loops["fast"]["gain_db"], "ugf_mhz": loops["fast"]["ugf_mhz"],
        "islew_rise_ua": parameters["islew_rise_fast"] * 1e6, "islew_fall_ua": parameters["islew_fall_fast"] * 1e6,
        "cout_pf": parameters["cout"] * 1e12, "cin_ff": parameters["cin"] * 1e15, "fp2_mhz": parameters["fp2_fast"] * 1e-6,
        "gm_slow_us": parameters["gm_slow"] * 1e6, "rout_slow_mohm": parameters["rout_slow"] * 1e-6,
        "islew_rise_slow_ua": parameters["islew_rise_slow"] * 1e6, "islew_fall_slow_ua": parameters["islew_fall_slow"] * 1e6,
        "fp2_slow_mhz": parameters["fp2_slow"] * 1e-6, "lsb_uv": parameters["lsb"] * 1e6, "vth_mv": parameters["vth"] * 1e3,
        "idd_ua": parameters["idd_fast"] * 1e6, "idd_slow_ua": parameters["idd_slow"] * 1e6,
    }


def source_length(resistance):
    """Drawn length (um) of a 1 um wide rppd for resistance at res_typ."""
    return (resistance - HEADS) * 1.006 / SHEET


def sweep(folder, header, netlist, environment, card, osdi, jobs=1):
    """The fitted model in the step bench over step size, direction and source resistance, fast range.

    Each row is (low, high, falling, nominal source in Ohm, source in Ohm at this corner, settling in s or
    None with the reason).
    """
    folder = Path(folder)
    runs, cases = [], []
    for low, high in SWEEP_STEPS:
        for falling in (0, 1):
            for resistance in SWEEP_SOURCES:
                name = f"sweep_{1e3 * low:.0f}_{1e3 * high:.0f}_{'fall' if falling else 'rise'}_{resistance}"
                length = source_length(resistance)
                replace = MODEL_INSTANCE | {
                    "Xsource": f"XRsource src in 0 rppd w=1u l={length:.4g}u b=0 m=1\n"
                               f"Icheck 0 rcheck 10u\nXRcheck rcheck 0 0 rppd w=1u l={length:.4g}u b=0 m=1",
                    "wrdata": "wrdata step.txt v(in) v(cs) i(Vdd) v(rcheck)",
                }
                params = {"speed": 1, "falling": falling, "vlow": low, "vhigh": high}
                runs.append((folder / name, from_bench(STEP_DECK, header, netlist, params, replace=replace, osdi=osdi, model=card), environment))
                cases.append((name, low, high, falling, resistance))
    try:
        run_all(jobs, runs)
        failure = None
    except FitError as error:
        failure = error
    rows = []
    for name, low, high, falling, resistance in cases:
        try:
            table = waves.read_table(folder / name / "step.txt", ["time", "v(in)", "v(cs)", "v(rcheck)"])
            actual = float(np.mean(table["v(rcheck)"])) / 10e-6
            settle = measure.settle_time(table["time"], table["v(in)"], table["v(cs)"])
            if abs(table["v(in)"][-1] - (low if falling else high)) > 1e-3:
                raise measure.MeasureError(f"the input ends at {table['v(in)'][-1]:.4g} V")
        except (waves.WaveError, measure.MeasureError) as error:
            rows.append((low, high, falling, resistance, None, str(error)))
            continue
        rows.append((low, high, falling, resistance, actual, settle))
    return rows, failure


def sweep_table(rows):
    lines = ["| Step | Direction | Source, nominal | Source at this corner | Settling to 0.1% | Within 50 ns |",
             "|---|---|---|---|---|---|"]
    for low, high, falling, resistance, actual, settle in rows:
        step = f"{low:.3f} to {high:.3f} V" if not falling else f"{high:.3f} to {low:.3f} V"
        direction = "falling" if falling else "rising"
        nominal = f"{resistance / 1e3:g} kOhm"
        if actual is None:
            lines.append(f"| {step} | {direction} | {nominal} | | failed: {settle} | no |")
        else:
            lines.append(f"| {step} | {direction} | {nominal} | {actual / 1e3:.3g} kOhm | {settle * 1e9:.1f} ns | "
                         f"{'yes' if settle <= SETTLE_LIMIT else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.model")
    parser.add_argument("--corner", help="a corner of the limits file, for a run outside signoff")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time (default 1)")
    parser.add_argument("--sweep", action="store_true", help="after the fit, sweep step and source resistance through the model")
    args = parser.parse_args(argv)

    if args.corner:
        try:
            supply = corners.corner(args.corner)["vdd"]
            folder = Path(args.folder or ROOT / "build" / "model" / args.corner).resolve()
            header, netlist, environment = corners.local_run(folder, args.corner)
        except corners.CornerError as error:
            print(f"model: {error}", file=sys.stderr)
            return 2
    else:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            parser.error(f"give --corner, or run under signoff ({', '.join(missing)} unset)")
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        supply = float(os.environ["SIGNOFF_VDD"])
        environment = os.environ

    try:
        figures = check(folder, header, netlist, supply, environment, args.jobs)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not args.sweep:
        return 0

    rows, failure = sweep(folder / "sweep", header, netlist, environment, folder / "annbuf_fit.spice", folder / "annbuf.osdi", args.jobs)
    text = sweep_table(rows)
    (folder / "sweep.md").write_text(text + "\n")
    print(text)
    if failure is not None:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
