import math

import numpy as np
import pytest

from annbuf import measure


def first_order_step(rising=True, tau=5e-9, start=100e-9, stop=400e-9, points=30001):
    time = np.linspace(0, stop, points)
    low, high = 0.30, 0.40
    begin, end = (low, high) if rising else (high, low)
    edge = np.clip((time - start) / 1e-9, 0, 1)
    vin = begin + (end - begin) * edge
    settled = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    vout = begin + (end - begin) * settled
    return time, vin, vout


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_a_single_pole(rising):
    time, vin, vout = first_order_step(rising)
    # The output starts at the edge's start, half a nanosecond before its 50% point.
    expected = 5e-9 * math.log(1000) - 0.5e-9
    assert measure.settle_time(time, vin, vout) == pytest.approx(expected, rel=0.01)


def test_settle_time_scales_with_the_time_constant():
    time, vin, fast = first_order_step(tau=5e-9)
    _, _, slow = first_order_step(tau=10e-9)
    ratio = measure.settle_time(time, vin, slow) / measure.settle_time(time, vin, fast)
    assert ratio == pytest.approx((10 * math.log(1000) - 0.5) / (5 * math.log(1000) - 0.5), rel=0.01)


def test_settle_time_sees_a_late_ring():
    time, vin, vout = first_order_step()
    ring = 300e-6 * np.exp(-((time - 250e-9) / 5e-9) ** 2)
    assert measure.settle_time(time, vin, vout + ring) > 250e-9 - 100e-9


def test_settle_time_refuses_a_flat_input_and_an_unsettled_output():
    time, vin, vout = first_order_step()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(vin, 0.3), vout)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, vin, vout + 1e-3 * np.sin(2 * np.pi * time / 7e-9))


def bilateral_probe(forward, feedback, driver, load):
    """Probe readings of a loop with a transconductance forward, a gain feedback and admittances on either side."""
    out = (-forward * feedback - load) / (driver + forward * feedback + load)
    fb = out + 1
    node = 1 / (forward * feedback + driver + load)
    return out, fb, -load * node


def test_loop_gain_of_a_bilateral_break():
    rng = np.random.default_rng(3)
    for _ in range(5):
        forward, feedback, driver, load = rng.normal(size=4) + 1j * rng.normal(size=4)
        expected = forward * feedback / (driver + load)
        assert measure.loop_gain(*bilateral_probe(forward, feedback, driver, load)) == pytest.approx(expected)


def two_pole(frequency, gain=1000.0, first=1e5, second=100e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_figures_of_two_poles():
    frequency = np.logspace(2, 10, 801)
    gain_db, unity, margin = measure.loop_figures(frequency, two_pole(frequency))
    # Unity gain by bisection on the exact magnitude, then the margin from the two pole angles.
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e5) + math.atan(low / 100e6))
    assert gain_db == pytest.approx(60, abs=0.01)
    assert unity == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_figures_refuse_positive_feedback_and_a_gain_below_one():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, -two_pole(frequency))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, two_pole(frequency, gain=0.5))


def test_startup_time_from_the_supply_crossing():
    time = np.linspace(0, 20e-6, 20001)
    supply = 1.2 * np.clip(time / 1e-6, 0, 1)
    current = 280e-6 * np.where(time > 2e-6, 1 - np.exp(-(time - 2e-6) / 0.5e-6), 0)
    expected = 2e-6 + 0.5e-6 * math.log(20) - 0.9e-6
    assert measure.startup_time(time, supply, current) == pytest.approx(expected, rel=0.01)


def test_startup_time_refuses_a_dead_circuit():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(time, 1.2 * np.clip(time / 1e-6, 0, 1), np.full_like(time, 1e-9))


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.8], [0.8, -1.2, 0.3], [-1.2, 0.8, 0.3]])
def test_worst_keeps_the_largest_magnitude_in_any_order(values):
    assert measure.worst(values) == -1.2


def test_mean_between_and_value_at():
    time = np.linspace(0, 1e-6, 11)
    ramp = time * 1e6
    assert measure.mean_between(time, ramp, 0.2e-6, 0.4e-6) == pytest.approx(0.3)
    assert measure.value_at(time, ramp, 0.25e-6) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, ramp, 0.9e-6, 1.2e-6)


def test_logic_word_reads_most_significant_first_and_refuses_a_middle_level():
    assert measure.logic_word([1.2, 0, 0, 1.2, 1.2], 1.2) == 19
    assert measure.logic_word([0, 1.2, 1.2, 0, 0], 1.2) == 12
    with pytest.raises(measure.MeasureError):
        measure.logic_word([1.2, 0.6, 0, 0, 0], 1.2)


def test_log_interpolate_on_a_power_law():
    frequency = np.logspace(4, 8, 9)
    density = 10e-9 * (1e6 / frequency) ** 0.5 + 0 * frequency
    assert measure.log_interpolate(frequency, density, 3e5) == pytest.approx(10e-9 * (1e6 / 3e5) ** 0.5, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate(frequency, density, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate(frequency, -density, 1e6)


def range_edge(rising=True, bump=10e-3, tau=10e-9, stop=800e-9, points=80001):
    """Speed switching at 100 ns with a 1 ns edge, the output kicked by bump at the edge's middle and decaying."""
    time = np.linspace(0, stop, points)
    ramp = np.clip((time - 100e-9) / 1e-9, 0, 1)
    control = 1.2 * (ramp if rising else 1 - ramp)
    edge = 100.5e-9
    vout = 0.35 + np.where(time > edge, bump * np.exp(-(time - edge) / tau), 0)
    return time, control, vout


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("bump", [10e-3, -10e-3])
def test_range_recovery_of_a_single_pole(rising, bump):
    time, control, vout = range_edge(rising, bump)
    recovery, excursion = measure.range_recovery(time, control, vout)
    assert recovery == pytest.approx(10e-9 * math.log(100), rel=0.01)
    assert excursion == pytest.approx(10e-3, rel=0.01)


def test_range_recovery_scales_with_the_time_constant_and_the_band():
    time, control, vout = range_edge(tau=20e-9)
    assert measure.range_recovery(time, control, vout)[0] == pytest.approx(20e-9 * math.log(100), rel=0.01)
    assert measure.range_recovery(time, control, vout, band=1e-3)[0] == pytest.approx(20e-9 * math.log(10), rel=0.01)


def test_range_recovery_times_from_the_edge_and_ignores_what_came_before():
    time, control, vout = range_edge()
    early = vout + 50e-3 * ((time > 20e-9) & (time < 60e-9))
    recovery, excursion = measure.range_recovery(time, control, early)
    assert recovery == pytest.approx(10e-9 * math.log(100), rel=0.01)
    assert excursion == pytest.approx(10e-3, rel=0.01)
    # The same kick 200 ns after the edge moves the recovery with it.
    late = np.where(time > 300.5e-9, 10e-3 * np.exp(-(time - 300.5e-9) / 10e-9), 0)
    recovery, _ = measure.range_recovery(time, control, 0.35 + late)
    assert recovery == pytest.approx(200e-9 + 10e-9 * math.log(100), rel=0.01)


@pytest.mark.parametrize("first, second", [(4e-3, -9e-3), (-9e-3, 4e-3), (9e-3, -4e-3), (-4e-3, 9e-3)])
def test_range_excursion_keeps_the_larger_side_in_either_order(first, second):
    time, control, vout = range_edge(bump=0)
    vout = vout + first * ((time > 110e-9) & (time < 120e-9)) + second * ((time > 130e-9) & (time < 140e-9))
    _, excursion = measure.range_recovery(time, control, vout)
    assert excursion == pytest.approx(max(abs(first), abs(second)))


def test_range_recovery_of_an_undisturbed_output_is_zero():
    time, control, vout = range_edge(bump=50e-6)
    recovery, excursion = measure.range_recovery(time, control, vout)
    assert recovery == 0
    assert excursion == pytest.approx(50e-6, rel=0.01)


def double_edge(rising_first=True, first=20e-3, second=5e-3, tau=10e-9, stop=900e-9, points=90001):
    """Speed changing at 100 ns and back at 200 ns, each with a 1 ns edge, the output kicked at both edges."""
    time = np.linspace(0, stop, points)
    pulse = np.clip((time - 100e-9) / 1e-9, 0, 1) - np.clip((time - 200e-9) / 1e-9, 0, 1)
    control = 1.2 * (pulse if rising_first else 1 - pulse)
    vout = np.full_like(time, 0.35)
    for edge, bump in ((100.5e-9, first), (200.5e-9, second)):
        vout += np.where(time > edge, bump * np.exp(-(time - edge) / tau), 0)
    return time, control, vout


@pytest.mark.parametrize("rising_first", [True, False])
def test_range_recovery_of_a_double_edge_times_from_the_second(rising_first):
    time, control, vout = double_edge(rising_first)
    recovery, excursion = measure.range_recovery(time, control, vout)
    # At the second edge the first kick has decayed to 20 mV e^-10, so the second kick alone sets the time.
    expected = 10e-9 * math.log((5e-3 + 20e-3 * math.exp(-10)) / 1e-4)
    assert recovery == pytest.approx(expected, rel=0.01)
    assert excursion == pytest.approx(20e-3, rel=0.01)


@pytest.mark.parametrize("rising_first", [True, False])
def test_range_recovery_of_a_double_edge_whose_second_edge_is_quiet(rising_first):
    # A kick of 20 mV with 30 ns is 739 uV at the second edge, and 0.1 mV 60 ns later.
    time, control, vout = double_edge(rising_first, second=0, tau=30e-9)
    expected = 30e-9 * math.log(20e-3 / 1e-4) - 100e-9
    assert measure.range_recovery(time, control, vout)[0] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_range_recovery_of_a_single_edge_in_either_direction_matches_the_double_edge_code(rising):
    time, control, vout = range_edge(rising, bump=5e-3, tau=20e-9)
    recovery, excursion = measure.range_recovery(time, control, vout)
    assert recovery == pytest.approx(20e-9 * math.log(50), rel=0.01)
    assert excursion == pytest.approx(5e-3, rel=0.01)


def test_range_recovery_refuses_a_control_that_never_settles_and_a_garbled_output():
    time, control, vout = double_edge()
    with pytest.raises(measure.MeasureError, match="too soon"):
        measure.range_recovery(time, np.where(time > 880e-9, 0.0, control + 1.2 * (time > 300e-9)), vout)
    garbled = vout.copy()
    garbled[-100:] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.range_recovery(time, control, garbled)


def test_range_recovery_refuses_a_ringing_output_a_flat_control_and_a_short_run():
    time, control, vout = range_edge()
    with pytest.raises(measure.MeasureError):
        measure.range_recovery(time, control, vout + 1e-3 * np.sin(2 * np.pi * time / 7e-9))
    with pytest.raises(measure.MeasureError, match="no logic edge"):
        measure.range_recovery(time, np.full_like(control, 1.2), vout)
    short = time < 130e-9
    with pytest.raises(measure.MeasureError):
        measure.range_recovery(time[short], control[short], vout[short])
