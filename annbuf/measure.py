"""Figures of the annbuf benches, from sampled waveforms and AC sweeps."""

import numpy as np


class MeasureError(Exception):
    """The waveform does not show what the figure needs."""


def crossing(time, value, level, rising=None, start=0.0):
    """First time at or after start where value crosses level, interpolated; rising None takes either way."""
    above = value >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        edges = edges[above[edges + 1] == rising]
    edges = edges[time[edges + 1] >= start]
    if edges.size == 0:
        raise MeasureError(f"the signal never crosses {level:.6g}")
    index = edges[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def last_exit(time, value, target, band, start):
    """Time after start at which value last leaves target +- band, interpolated on the band's edge."""
    after = time >= start
    outside = np.abs(value - target) > band
    outside &= after
    if not outside.any():
        raise MeasureError("the signal never leaves the band, so nothing settled")
    index = np.flatnonzero(outside)[-1]
    if index == len(time) - 1:
        raise MeasureError("the signal is still outside the band at the end of the run")
    edge = target + band * np.sign(value[index] - target)
    share = (edge - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def final_value(time, value, window):
    """Mean over the last window seconds of the run."""
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few samples at the end of the run")
    return float(np.mean(value[tail]))


def settle_time(time, vin, vout, fraction=1e-3, window=20e-9):
    """Settling of vout to fraction of the input step, from the input's 50% crossing (seconds)."""
    start, end = vin[0], vin[-1]
    step = end - start
    if abs(step) < 10e-3:
        raise MeasureError(f"the input moves by {step * 1e3:.3g} mV, which is no step")
    middle = crossing(time, vin, start + step / 2, rising=step > 0)
    target = final_value(time, vout, window)
    return last_exit(time, vout, target, fraction * abs(step), middle) - middle


def range_recovery(time, control, vout, band=1e-4, window=50e-9):
    """Recovery of vout after the range changes: seconds from the last edge of control (its 50% crossing) to the
    last exit from band around the final value, and the largest distance from that value after the first edge
    (volts). control may change and change back, so its levels are taken as its lowest and highest values."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low < 0.5:
        raise MeasureError(f"the control moves by {high - low:.3g} V, which is no logic edge")
    middle = (low + high) / 2
    above = control >= middle
    flips = np.flatnonzero(above[1:] != above[:-1])
    first, last = (crossing(time, control, middle, start=time[index + 1]) for index in (flips[0], flips[-1]))
    if time[-1] - window <= last:
        raise MeasureError("the run ends too soon after the last edge for a final value")
    target = final_value(time, vout, window)
    excursion = float(np.max(np.abs(vout[time >= first] - target)))
    # An output that never leaves the band has recovered at the edge.
    if np.max(np.abs(vout[time >= last] - target)) <= band:
        return 0.0, excursion
    return last_exit(time, vout, target, band, last) - last, excursion


def loop_gain(voltage_out, voltage_fb, current_probe):
    """Loop gain by Middlebrook's method, from an injection between out and fb.

    voltage_out and voltage_fb come from the run with the series source (v(fb) - v(out) = 1), current_probe is
    i(Vprobe) from the run with 1 A injected into out. ngspice's branch current flows from fb to out inside the
    source, so the current into the feedback side is -i(Vprobe).
    """
    voltage_gain = -voltage_out / voltage_fb
    into_feedback = -current_probe
    current_gain = (1 - into_feedback) / into_feedback
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def loop_figures(frequency, gain):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (degrees) of a loop gain sweep."""
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs rising frequencies")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, so the loop is not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls below 1")
    index = below[0] - 1
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = -log_m[0] / (log_m[1] - log_m[0])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return 20 * np.log10(magnitude[0]), unity, margin


def log_interpolate(frequency, density, at):
    """A spectral density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("the density has a value of zero or less")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def rejection_db(response):
    """Gain from a 1 V supply ripple to the output in dB; more negative is better rejection."""
    magnitude = np.abs(response)
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the supply response has a zero or an invalid point")
    return 20 * np.log10(magnitude)


def interpolate_log_f(frequency, value, at):
    """A value at one frequency, interpolated linearly in value against log frequency."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs rising frequencies")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), value))


def peak(frequency, value):
    """Largest value of a sweep and its frequency; a peak at the sweep's top end is an error, since it may go on rising."""
    if len(frequency) < 3:
        raise MeasureError("the sweep is too short")
    index = int(np.argmax(value))
    if index == len(value) - 1:
        raise MeasureError(f"the largest value lies at the end of the sweep ({frequency[-1]:.3g} Hz)")
    return float(value[index]), float(frequency[index])


def startup_time(time, supply, current, level=0.9, fraction=0.05, window=1e-6):
    """Time from the supply's level crossing to the current's last exit from fraction of its final value."""
    rail = final_value(time, supply, window)
    ready = crossing(time, supply, level * rail, rising=True)
    final = final_value(time, current, window)
    if abs(final) < 1e-6:
        raise MeasureError(f"the final current is {final * 1e6:.3g} uA, so the circuit never started")
    try:
        settled = last_exit(time, current, final, fraction * abs(final), 0.0)
    except MeasureError as error:
        if "never leaves" in str(error):
            return 0.0
        raise
    return max(0.0, settled - ready)


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def value_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"the instant {instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, value))


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("there is nothing to take the worst of")
    return max(values, key=abs)


def logic_word(levels, supply):
    """Integer from analog logic levels, most significant first; a level between the rails is an error."""
    word = 0
    for level in levels:
        if 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"a logic level of {level:.3g} V is neither 0 nor 1")
        word = 2 * word + (level >= 0.5 * supply)
    return word
