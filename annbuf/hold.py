"""Temperature hold: the trim search at 27 C, then its code held at -20 and 105 C, in one ngspice session."""

import argparse
import sys

from . import corners, measure, trim, waves

SEARCH_TEMP = 27
HELD_TEMPS = {"offset_mv": 27, "offset_cold_mv": -20, "offset_hot_mv": 105}
TIMES = trim.Timeline(nominal=False, span=False)
HELD_TABLE = ["v(in)", "v(out)", "v(dvdd)", *(f"v({bit})" for bit in trim.BITS)]


def held_file(temp):
    return f"held_{temp}.txt".replace("-", "m")


def control(times=TIMES):
    """Search at 27 C, then one short pass a temperature with the search's code on the forced inputs.

    option temp and alter leave the parsed deck alone, so every pass sees the mismatch draw of the first. The
    comparison is written gt, because ngspice takes > in a control line as a redirection to a file.
    The held passes end at the handover, while the multiplexers still pass the forced code.
    """
    lines = [f"option temp={SEARCH_TEMP}", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata search.txt " + " ".join(trim.TABLE), "",
             "* the search's code onto the forced inputs",
             f"meas tran supply find v(dvdd) at={times.trimmed:.6g}"]
    for bit in trim.BITS:
        lines += [f"meas tran found_{bit} find v({bit}_a) at={times.trimmed:.6g}",
                  f"let level_{bit} = supply * (found_{bit} gt (0.5 * supply))",
                  f"alter vforce_{bit} dc = $&level_{bit}"]
    for temp in HELD_TEMPS.values():
        lines += ["", f"option temp={temp}", f"tran 2n {times.handover:.6g} 0 5n",
                  f"wrdata {held_file(temp)} " + " ".join(HELD_TABLE)]
    return lines


def figures(search, held, times=TIMES):
    """Signed offsets in mV of the held code at each temperature, and the worse of the cold and hot ones.

    search is the search pass's table, held maps a temperature to its held pass's table. A held pass whose code
    differs from the search's is an error, because the hold would then be of another code.
    """
    found = trim.figures(search, nominal=False, times=times)
    result = {"code": found["code"], "search_mv": offset(search, times.trimmed - times.window, times.trimmed)}
    for name, temp in HELD_TEMPS.items():
        if temp not in held:
            raise measure.MeasureError(f"there is no held pass at {temp} C")
        table = held[temp]
        time = table["time"]
        supply = measure.final_value(time, table["v(dvdd)"], times.window)
        code = measure.logic_word([measure.final_value(time, table[f"v({bit})"], times.window) for bit in trim.BITS], supply)
        if code != found["code"]:
            raise measure.MeasureError(f"the pass at {temp} C held code {code}, the search found {found['code']}")
        end = time[-1]
        if abs(end - times.handover) > 1e-9:
            raise measure.MeasureError(f"the pass at {temp} C ends at {end * 1e6:.4g} us, not at the handover")
        result[name] = offset(table, end - times.window, end)
    result["residual_mv"] = max(abs(result["offset_cold_mv"]), abs(result["offset_hot_mv"]))
    return result


def offset(table, start, end):
    """Mean of out - in in mV between start and end."""
    time = table["time"]
    return 1e3 * (measure.mean_between(time, table["v(out)"], start, end) - measure.mean_between(time, table["v(in)"], start, end))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.hold")
    parser.add_argument("--corner", help="a corner of the limits file, for a run outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more); none for the nominal run")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, environment, _ = trim.run_setup(parser, args, "hold")
    except corners.CornerError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    def evaluate():
        search = waves.read_table(folder / "search.txt", ["time", *trim.TABLE])
        held = {temp: waves.read_table(folder / held_file(temp), ["time", *HELD_TABLE]) for temp in HELD_TEMPS.values()}
        return figures(search, held)

    return trim.simulate("hold", folder, lambda: trim.deck(header, netlist, 1, times=TIMES, control=control()),
                         environment, evaluate)

if __name__ == "__main__":
    sys.exit(main())
