"""Trim bench: the whole buffer from a supply ramp through the offset search to three ADC samples, in one transient."""

import argparse
import dataclasses
import os
import resource
import sys
from pathlib import Path

from . import corners, measure, waves

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "annbuf_trim_cosim.so"
VCM = 0.35
SAMPLES = (0.25, 0.45, 0.35)
BITS = ("code4", "code3", "code2", "code1", "code0")
CLOCK = 100e-9


@dataclasses.dataclass(frozen=True)
class Timeline:
    """Phases of the run in seconds. Each DC figure is the mean over the 200 ns before the end of its phase.

    The span's two codes run in the fast range, then in the slow range. A mismatch sample leaves out the ADC
    samples but keeps the span, because the span must reach its limit on every die. span False leaves out the
    span too (the hold bench, which needs only the search).
    """

    nominal: bool = True
    span: bool = True
    ramp: float = 1e-6
    reset: float = 1.5e-6
    mid_code: float = 2.0e-6
    code_phase: float = 0.5e-6
    start_delay: float = 0.2e-6
    # done rises 14.85 us after start with the search's cycle counts, so 0.35 us are spare
    search: float = 15.2e-6
    recovery: float = 0.6e-6
    slow_phase: float = 0.8e-6
    sample_delay: float = 0.5e-6
    sample_period: float = 0.4e-6
    track: float = 60e-9
    window: float = 200e-9

    @property
    def code_zero(self):
        return _instant(self.mid_code + self.code_phase * self.span)

    @property
    def code_full(self):
        return _instant(self.code_zero + self.code_phase * self.span)

    @property
    def slow_zero(self):
        return _instant(self.code_full + self.code_phase * self.span)

    @property
    def slow_full(self):
        return _instant(self.slow_zero + self.code_phase * self.span)

    @property
    def handover(self):
        return self.slow_full

    @property
    def start(self):
        return _instant(self.handover + self.start_delay)

    @property
    def search_end(self):
        return _instant(self.start + self.search)

    @property
    def trimmed(self):
        return _instant(self.search_end + self.recovery)

    @property
    def slow(self):
        return _instant(self.trimmed + self.slow_phase)

    @property
    def samples(self):
        if not self.nominal:
            return []
        return [_instant(self.slow + self.sample_delay + index * self.sample_period) for index in range(len(SAMPLES))]

    @property
    def stop(self):
        # A sample run ends 100 ns after its last window, so that rounding never puts the window past the end.
        return _instant(self.samples[-1] + self.sample_period if self.nominal else self.slow + 100e-9)


def _instant(time):
    return round(time, 12)


TIMES = Timeline()
SAMPLE_TIMES = Timeline(nominal=False)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def step_source(name, node, start, changes, edge=1e-9):
    """A PWL source that holds start and moves to each (time, level) with 1 ns edges."""
    if not changes:
        return f"{name} {node} 0 {start}"
    points, level = [(0, start)], start
    for time, new in changes:
        points += [(time, level), (time + edge, new)]
        level = new
    return f"{name} {node} 0 {pwl(points)}"


TABLE = ["v(in)", "v(out)", "v(cs)", "v(dvdd)", "v(done_a)", *(f"v({bit}_a)" for bit in BITS)]
CONTROL = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata trim.txt " + " ".join(TABLE)]


def deck(header, netlist, search_speed, cosim=COSIM, times=TIMES, control=CONTROL):
    """The whole run as an ngspice deck. The supply ramps from zero, so nothing rests on an operating point.

    control holds the lines of the .control block, so that another bench can run more passes in the same session.
    """
    vdd = "{vdd}"
    lines = [
        "* annbuf trim search, whole buffer",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "annbuf.spice"}"',
        f'.include "{ROOT / "benches" / "bench_env.spice"}"',
        f'.include "{Path(os.environ["PDK_ROOT"]) / corners.STDCELLS}"',
        "",
        "* supplies",
        f"Vdd vdd 0 pwl(0 0 {times.ramp:.6g} {vdd})",
        f"Vlogic dvdd 0 pwl(0 0 {times.ramp:.6g} {vdd})",
        "",
        "* input and its 1 kOhm source",
        step_source("Vsrc", "src", VCM, list(zip(times.samples, SAMPLES))),
        "Xsource src in 0 bench_source",
        "",
        "* reset, start and speed through kit inverters",
        step_source("Vreset", "reset_in", 0, [(times.reset, vdd)]),
        "Xreset reset_in rst_n dvdd 0 bench_logic",
        step_source("Vstart", "start_in", 0, [(times.start, vdd), (times.start + 300e-9, 0)]),
        "Xstart start_in start dvdd 0 bench_logic",
        step_source("Vspeed", "speed_in", 0, [(times.ramp, vdd), *([(times.code_full, 0)] if times.span else []),
                                              (times.handover, vdd if search_speed else 0),
                                              (times.search_end, vdd), (times.trimmed, 0), (times.slow, vdd)]),
        "Xspeed speed_in speed dvdd 0 bench_logic",
        "",
        "* forced codes (16, then 0 and 31 for the span in each range), then the search's own code, through kit multiplexers",
        step_source("Vselect", "select_in", 0, [(times.handover, vdd)]),
        "Xselect select_in select dvdd 0 bench_logic",
    ]
    for place, bit in enumerate(BITS):
        weight = 16 >> place
        levels = [vdd if code & weight else 0 for code in (16, 0, 31)]
        changes = [(times.mid_code, levels[1]), (times.code_zero, levels[2]),
                   (times.code_full, levels[1]), (times.slow_zero, levels[2])] if times.span else []
        lines += [step_source(f"Vforce_{bit}", f"force_in_{bit}", levels[0], changes),
                  f"Xforce_{bit} force_in_{bit} force_{bit} dvdd 0 bench_logic",
                  f"Xmux_{bit} {bit} force_{bit} search_{bit} select dvdd 0 sg13g2_mux2_1"]
    lines += [
        "",
        "* trim search in Verilator",
        *cosim_lines(cosim),
        "Xtrim trim_a trim dvdd 0 bench_logic",
        "Xopen open_a open dvdd 0 bench_logic",
        *(f"Xsearch_{bit} {bit}_a search_{bit} dvdd 0 bench_logic" for bit in BITS),
        "",
        "Xdut vdd 0 in out speed trim open code4 code3 code2 code1 code0 cmp annbuf",
        "",
        "* ADC switch: closed, open for the search, then three samples of 60 ns in a nominal run",
        step_source("Vhold", "hold_in", 0, _hold_changes(times)),
        "Xadc out cs hold_in dvdd 0 bench_adc",
        "",
        f".tran 2n {times.stop:.6g} 0 5n",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _hold_changes(times):
    changes = [(times.handover, "{vdd}"), (times.search_end, 0), (times.trimmed, "{vdd}")]
    for instant in times.samples:
        changes += [(instant, 0), (instant + times.track, "{vdd}")]
    return changes


def cosim_lines(cosim):
    """The search as a d_cosim instance, between explicit bridges so that no default 1 ns delay hides in them.

    The 10 MHz clock reaches nothing but the search, so it is a digital oscillator. Through kit inverters its
    edges took about 80% of the run's CPU time.
    """
    outputs = ["done", *BITS, "open", "trim"]
    return [
        f'.model trim_logic d_cosim simulation="{cosim}"',
        ".model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=1e-9 t_fall=1e-9)",
        f".model clock_source d_osc(cntl_array=[0 1] freq_array=[{1 / CLOCK:.6g} {1 / CLOCK:.6g}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-10 fall_delay=1e-10)",
        "Vclock clock_control 0 0.5",
        "Aclock clock_control clock_d clock_source",
        "Xcmp cmp cmp_buffered dvdd 0 bench_logic",
        "Ainputs [cmp_buffered start rst_n] [cmp_d start_d rst_n_d] to_logic",
        "Asearch [cmp_d start_d rst_n_d clock_d] [" + " ".join(f"{name}_d" for name in outputs) + "] trim_logic",
        "Aoutputs [" + " ".join(f"{name}_d" for name in outputs) + "] [" + " ".join(f"{name}_a" for name in outputs) + "] to_analog",
    ]


def figures(table, nominal, times=None):
    """Offsets in mV (out - in), the chosen code and the sampling errors, from the run's table."""
    times = times or Timeline(nominal)
    time = table["time"]
    supply = measure.final_value(time, table["v(dvdd)"], times.window)

    def offset(end):
        start = end - times.window
        return 1e3 * (measure.mean_between(time, table["v(out)"], start, end) - measure.mean_between(time, table["v(in)"], start, end))

    if measure.value_at(time, table["v(done_a)"], times.search_end) < 0.5 * supply:
        raise measure.MeasureError(f"the search had not raised done by {times.search_end * 1e6:.3g} us")
    code = measure.logic_word([measure.value_at(time, table[f"v({bit}_a)"], times.trimmed) for bit in BITS], supply)
    residual = offset(times.trimmed)
    result = {
        "code": code,
        "before_mv": offset(times.mid_code),
        "residual_mv": abs(residual),
        "shift_mv": offset(times.slow) - residual,
    }
    if times.span:
        fast = (offset(times.code_zero) - offset(times.code_full)) / 2
        slow = (offset(times.slow_zero) - offset(times.slow_full)) / 2
        if abs(fast) < 1e-3:
            raise measure.MeasureError(f"the fast range's span is {fast:.3g} mV, so no step ratio")
        result |= {
            "span_mv": fast,
            "slow_span_mv": slow,
            "slow_step_mv": 2 * slow / 31,
            "step_mismatch_pct": abs(100 * (slow / fast - 1)),
        }
    if nominal:
        errors, held, inputs, pedestals = [], [], [], []
        for instant in times.samples:
            read = instant + times.track - 0.5e-9
            held.append(measure.value_at(time, table["v(cs)"], read))
            inputs.append(measure.value_at(time, table["v(in)"], read))
            errors.append(1e3 * (held[-1] - inputs[-1]))
            after = measure.value_at(time, table["v(cs)"], instant + times.sample_period - 20e-9)
            pedestals.append(1e3 * (after - held[-1]))
        low, high = SAMPLES.index(0.25), SAMPLES.index(0.45)
        result |= {
            "error_mv": abs(measure.worst(errors)),
            "pedestal_mv": measure.worst(pedestals),
            "gain_error_pct": 100 * ((held[high] - held[low]) / (inputs[high] - inputs[low]) - 1),
        }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.trim")
    parser.add_argument("--corner", help="a corner of the limits file, for a run outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more); none for the nominal run")
    parser.add_argument("--speed", type=int, choices=(0, 1), help="speed pin during the search (default 1)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, environment, seed = run_setup(parser, args, "trim")
    except corners.CornerError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    speed = args.speed if args.speed is not None else int(float(os.environ.get("SIGNOFF_SPEED", "1")))

    times = Timeline(nominal=seed is None)

    def evaluate():
        table = waves.read_table(folder / "trim.txt", ["time", *TABLE])
        return figures(table, nominal=seed is None, times=times)

    return simulate("trim", folder, lambda: deck(header, netlist, speed, times=times), environment, evaluate)


def simulate(bench, folder, make_deck, environment, evaluate):
    """Write the bench's deck into folder, run ngspice on it and print the figures that evaluate takes from the
    run, with the CPU seconds. The exit status, non-zero on any failure."""
    if not COSIM.is_file():
        print(f"{bench}: {COSIM} is missing; run make cosim", file=sys.stderr)
        return 1
    (folder / f"{bench}.sp").write_text(make_deck())
    try:
        corners.ngspice(folder, f"{bench}.sp", environment)
    except corners.SpiceError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = evaluate()
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_setup(parser, args, bench):
    """Run folder, header, cells, environment and seed, from --corner and --seed or from signoff's variables."""
    if args.corner:
        try:
            corners.corner(args.corner)
        except corners.CornerError as error:
            parser.error(str(error))
        folder = Path(args.folder or ROOT / "build" / bench / f"{args.corner}-{args.seed or 'nominal'}")
        header, netlist, environment = corners.local_run(folder, args.corner, args.seed)
        return folder.resolve(), header, netlist, environment, args.seed
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        parser.error(f"give --corner, or run under signoff ({', '.join(missing)} unset)")
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    return folder, header, netlist, os.environ, seed


if __name__ == "__main__":
    sys.exit(main())
