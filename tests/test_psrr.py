import numpy as np
import pytest

from annbuf import measure, post, waves


def supply_response(frequency, floor=10 ** (-86 / 20), zero=1e6, peak_hz=150e6, peak_db=-22.0):
    """A rejection that rises 20 dB a decade from a floor, with a resonant bump near peak_hz."""
    rising = floor * np.abs(1 + 1j * frequency / zero)
    bump = 10 ** (peak_db / 20) / (1 + (np.log10(frequency / peak_hz) / 0.1) ** 4)
    return rising + bump


def test_rejection_of_a_known_response():
    frequency = np.logspace(2, 9, 281)
    rejection = measure.rejection_db(supply_response(frequency))
    assert measure.interpolate_log_f(frequency, rejection, 1e3) == pytest.approx(-86.0, abs=0.05)
    assert measure.interpolate_log_f(frequency, rejection, 1e7) == pytest.approx(-86.0 + 20.04, abs=0.2)
    worst, at = measure.peak(frequency, rejection)
    assert at == pytest.approx(150e6, rel=0.1)
    assert worst == pytest.approx(-22.0, abs=1.0)


def test_peak_takes_the_largest_in_either_order():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    assert measure.peak(frequency, np.array([-80.0, -30.0, -60.0, -40.0, -70.0])) == (-30.0, 1e4)
    assert measure.peak(frequency, np.array([-80.0, -40.0, -60.0, -30.0, -70.0])) == (-30.0, 1e6)


def test_a_peak_at_the_end_of_the_sweep_or_a_dead_output_fails():
    frequency = np.logspace(2, 9, 29)
    with pytest.raises(measure.MeasureError):
        measure.peak(frequency, np.linspace(-90, -10, 29))
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(np.zeros(5))
    with pytest.raises(measure.MeasureError):
        measure.interpolate_log_f(frequency, np.zeros(29), 10.0)


def test_post_reads_the_bench_table(tmp_path):
    frequency = np.logspace(2, 9, 281)
    response = supply_response(frequency)
    rows = ["frequency real(v(cs)) imag(v(cs))"]
    rows += [f"{f:.9e} {r:.9e} {0.0:.9e}" for f, r in zip(frequency, response)]
    (tmp_path / "psrr.txt").write_text("\n".join(rows) + "\n")
    figures = post.psrr(tmp_path)
    assert figures["psrr_1khz_db"] == pytest.approx(-86.0, abs=0.05)
    assert figures["psrr_worst_mhz"] == pytest.approx(150, rel=0.1)


def test_post_refuses_a_garbled_table(tmp_path):
    (tmp_path / "psrr.txt").write_text("frequency real(v(cs)) imag(v(cs))\n100 1e-4\n1000 2e-4 0\n")
    with pytest.raises(waves.WaveError):
        post.psrr(tmp_path)
