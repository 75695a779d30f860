"""Figures from the tables that the benches' decks write into their run folder."""

import argparse
import os
import sys
from pathlib import Path

from . import measure, waves


def step(folder):
    table = waves.read_table(folder / "step.txt", ["time", "v(in)", "v(cs)", "i(vdd)"])
    time, vin = table["time"], table["v(in)"]
    settle = measure.settle_time(time, vin, table["v(cs)"])
    # Supply current over a quiet 200 ns that ends 50 ns before the step
    edge = measure.crossing(time, vin, (vin[0] + vin[-1]) / 2)
    supply = -measure.mean_between(time, table["i(vdd)"], edge - 250e-9, edge - 50e-9)
    return {"settle_ns": settle * 1e9, "idd_ua": supply * 1e6}


def loopgain(folder):
    names = ["frequency", "real(ac1.v(out))", "imag(ac1.v(out))", "real(ac1.v(fb))", "imag(ac1.v(fb))",
             "real(ac2.i(vprobe))", "imag(ac2.i(vprobe))"]
    table = waves.read_table(folder / "loopgain.txt", names)
    out, fb, probe = (table[f"real({name})"] + 1j * table[f"imag({name})"] for name in ("ac1.v(out)", "ac1.v(fb)", "ac2.i(vprobe)"))
    gain_db, unity, margin = measure.loop_figures(table["frequency"], measure.loop_gain(out, fb, probe))
    return {"gain_db": gain_db, "ugf_mhz": unity / 1e6, "pm_deg": margin}


def boostloop(folder):
    names = ["frequency", "real(ac1.v(boost))", "imag(ac1.v(boost))", "real(ac1.v(casc))", "imag(ac1.v(casc))",
             "real(ac2.i(vprobe))", "imag(ac2.i(vprobe))"]
    table = waves.read_table(folder / "boostloop.txt", names)
    boost, casc, probe = (table[f"real({name})"] + 1j * table[f"imag({name})"]
                          for name in ("ac1.v(boost)", "ac1.v(casc)", "ac2.i(vprobe)"))
    _, unity, margin = measure.loop_figures(table["frequency"], measure.loop_gain(boost, casc, probe))
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def startup(folder):
    table = waves.read_table(folder / "startup.txt", ["time", "v(vdd)", "i(vdd)"])
    return {"time_us": measure.startup_time(table["time"], table["v(vdd)"], -table["i(vdd)"]) * 1e6}


def bias(folder):
    table = waves.read_table(folder / "bias.txt", ["time", "v(vdd)", "i(vtail)"])
    return {"startup_us": measure.startup_time(table["time"], table["v(vdd)"], table["i(vtail)"]) * 1e6}


def range_change(folder):
    table = waves.read_table(folder / "range.txt", ["time", "v(speed)", "v(cs)"])
    recovery, excursion = measure.range_recovery(table["time"], table["v(speed)"], table["v(cs)"])
    return {"recovery_ns": recovery * 1e9, "excursion_mv": excursion * 1e3}


def noise(folder):
    table = waves.read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    return {"vn_1mhz_nv": measure.log_interpolate(table["frequency"], table["inoise_spectrum"], 1e6) * 1e9}


def psrr(folder):
    table = waves.read_table(folder / "psrr.txt", ["frequency", "real(v(cs))", "imag(v(cs))"])
    frequency = table["frequency"]
    rejection = measure.rejection_db(table["real(v(cs))"] + 1j * table["imag(v(cs))"])
    worst_db, worst_hz = measure.peak(frequency, rejection)
    return {"psrr_1khz_db": measure.interpolate_log_f(frequency, rejection, 1e3),
            "psrr_1mhz_db": measure.interpolate_log_f(frequency, rejection, 1e6),
            "psrr_worst_db": worst_db, "psrr_worst_mhz": worst_hz / 1e6}


BENCHES = {"step": step, "loopgain": loopgain, "boostloop": boostloop, "startup": startup, "noise": noise, "psrr": psrr,
           "range": range_change, "bias": bias}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m annbuf.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(folder))
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
