"""Datasheet plots from the run folders of a sign-off run."""

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, waves  # noqa: E402
from .runs import CORNERS, DatasheetError, hold_samples, read_figures  # noqa: E402

COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 3.6)


def _save(figure, png, label):
    figure.text(0.99, 0.01, f"From the {label}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=90)
    plt.close(figure)


def step(spec, png, label):
    """v(cs) around the rising step, fast range, at each corner, with the 0.1% band of the typical run."""
    figure, (whole, detail) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        table = waves.read_table(Path(spec) / "step" / f"{corner}_falling_0_speed_1" / "step.txt", ["time", "v(in)", "v(cs)"])
        time, vin, vcs = table["time"], table["v(in)"], table["v(cs)"]
        edge = measure.crossing(time, vin, (vin[0] + vin[-1]) / 2)
        final = measure.final_value(time, vcs, 20e-9)
        shown = (time > edge - 10e-9) & (time < edge + 100e-9)
        settle = measure.settle_time(time, vin, vcs)
        whole.plot((time[shown] - edge) * 1e9, vcs[shown], color=COLOURS[corner], label=f"{corner}, {settle * 1e9:.1f} ns")
        detail.plot((time[shown] - edge) * 1e9, (vcs[shown] - final) * 1e3, color=COLOURS[corner])
    band = 0.1  # 0.1% of the 100 mV step, in mV
    for level in (band, -band):
        detail.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    detail.axvline(50, color="0.5", linestyle=":", linewidth=0.8)
    detail.set_ylim(-5 * band, 5 * band)
    whole.set(xlabel="time from the input's edge (ns)", ylabel="v(cs) (V)", title="0.30 to 0.40 V, fast range")
    detail.set(xlabel="time from the input's edge (ns)", ylabel="v(cs) - final (mV)", title="0.1% band and 50 ns")
    whole.legend(fontsize=7, title="settling to 0.1%", title_fontsize=7)
    _save(figure, png, label)


def loopgain(spec, png, label, corner="typ"):
    """Magnitude and phase of the loop gain, switch closed and open."""
    names = ["frequency", "real(ac1.v(out))", "imag(ac1.v(out))", "real(ac1.v(fb))", "imag(ac1.v(fb))",
             "real(ac2.i(vprobe))", "imag(ac2.i(vprobe))"]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for closed, style in ((1, "-"), (0, "--")):
        table = waves.read_table(Path(spec) / "loopgain" / f"{corner}_closed_{closed}_speed_1_vcm_0.35" / "loopgain.txt", names)
        out, fb, probe = (table[f"real({name})"] + 1j * table[f"imag({name})"] for name in ("ac1.v(out)", "ac1.v(fb)", "ac2.i(vprobe)"))
        gain = measure.loop_gain(out, fb, probe)
        gain_db, unity, margin = measure.loop_figures(table["frequency"], gain)
        words = "switch closed" if closed else "switch open"
        magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), style, color="tab:blue",
                           label=f"{words}: {gain_db:.1f} dB, {unity / 1e6:.0f} MHz, {margin:.1f} deg")
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), style, color="tab:blue")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-120, color="0.5", linestyle=":", linewidth=0.8)
    magnitude.set(ylabel="|T| (dB)", title=f"{corner}, fast range, 0.35 V in")
    phase.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)")
    magnitude.legend(fontsize=7)
    _save(figure, png, label)


def offset(spec, png, label):
    """Offset at code 16 and after trim for every mismatch sample."""
    figure, axes = plt.subplots(figsize=SIZE)
    found = False
    for place, corner in enumerate(CORNERS):
        samples = sorted((int(match[1]), folder) for folder in (Path(spec) / "trim").glob(f"{corner}_sample_*")
                         if (match := re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)))
        if not samples:
            continue
        found = True
        figures = [read_figures(folder / "command.log") for _, folder in samples]
        missing = [folder for (_, folder), entry in zip(samples, figures) if not {"before_mv", "residual_mv"} <= set(entry)]
        if missing:
            raise DatasheetError(f"{missing[0] / 'command.log'} prints no before_mv or residual_mv")
        index = np.array([number for number, _ in samples]) + 11 * place
        axes.plot(index, [entry["before_mv"] for entry in figures], "o", color=COLOURS[corner], mfc="none",
                  label=f"{corner}, before trim")
        axes.plot(index, [entry["residual_mv"] for entry in figures], "s", color=COLOURS[corner], ms=4,
                  label=f"{corner}, after trim (magnitude)")
    if not found:
        raise DatasheetError(f"{Path(spec) / 'trim'} holds no mismatch sample")
    for level in (1.0, -1.0):
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes.set(xlabel="mismatch sample (typ 1-10, slow 12-21, fast 23-32)", ylabel="offset, out - in (mV)")
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.45 * (high - low))
    axes.legend(fontsize=6, ncol=3, loc="upper center")
    _save(figure, png, label)


def hold(spec, png, label, corner="typ"):
    """Offset against temperature with the code found at 27 C held, one line a run."""
    figure, axes = plt.subplots(figsize=SIZE)
    temperatures = (-20, 27, 105)
    labelled = False
    for sample, figures in hold_samples(spec, corner):
        offsets = [figures[name] for name in ("offset_cold_mv", "offset_mv", "offset_hot_mv")]
        if sample == 0:
            style = dict(color="k", linewidth=1.6, label="nominal")
        else:
            style = dict(color="tab:blue", alpha=0.5, linewidth=0.9, label=None if labelled else "mismatch samples")
            labelled = True
        axes.plot(temperatures, offsets, "o-", ms=3, **style)
    for level in (1.0, -1.0):
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes.set(xlabel="temperature (C)", ylabel="offset, out - in (mV)", title=f"{corner}, code found at 27 C and held")
    axes.legend(fontsize=7)
    _save(figure, png, label)
