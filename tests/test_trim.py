import numpy as np
import pytest

from annbuf import measure, trim

TIMES = trim.TIMES
SUPPLY = 1.2


def phase_offsets(before=0.8e-3, zero=5.5e-3, full=-4.5e-3, residual=0.2e-3, slow=0.5e-3):
    """Offset out - in in volts at each instant of the timeline."""
    return [(0, before), (TIMES.mid_code, zero), (TIMES.code_zero, full), (TIMES.code_full, 0.0),
            (TIMES.search_end, residual), (TIMES.trimmed, slow), (TIMES.slow, residual)]


def table(offsets=None, errors=(0.3e-3, -1.1e-3, 0.6e-3), pedestal=-2.5e-3, code=19, done=True):
    time = np.linspace(0, TIMES.stop, 200001)
    vin = np.full_like(time, trim.VCM)
    for instant, level in zip(TIMES.samples, trim.SAMPLES):
        vin[time >= instant] = level
    offset = np.zeros_like(time)
    for instant, value in offsets or phase_offsets():
        offset[time >= instant] = value
    vout = vin + offset
    cs = vout.copy()
    for instant, error in zip(TIMES.samples, errors):
        tracking = (time >= instant) & (time < instant + TIMES.track)
        held = (time >= instant + TIMES.track) & (time < instant + TIMES.sample_period)
        level = vin[np.searchsorted(time, instant + 1e-9)]
        cs[tracking] = level + error
        cs[held] = level + error + pedestal
    bits = [(code >> (4 - place)) & 1 for place in range(5)]
    columns = {"time": time, "v(in)": vin, "v(out)": vout, "v(cs)": cs, "v(dvdd)": np.full_like(time, SUPPLY),
               "v(done_a)": np.where(time > TIMES.search_end - 1e-6, SUPPLY if done else 0.0, 0.0)}
    for bit, level in zip(trim.BITS, bits):
        columns[f"v({bit}_a)"] = np.full_like(time, SUPPLY * level)
    return columns


def test_figures_of_a_known_run():
    result = trim.figures(table(), nominal=True)
    assert result["code"] == 19
    assert result["before_mv"] == pytest.approx(0.8, abs=0.01)
    assert result["residual_mv"] == pytest.approx(0.2, abs=0.01)
    assert result["shift_mv"] == pytest.approx(0.3, abs=0.01)
    # Half the change of out - in from code 0 to code 31, positive when a higher code lowers out.
    assert result["span_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["error_mv"] == pytest.approx(1.1, abs=0.01)
    assert result["pedestal_mv"] == pytest.approx(-2.5, abs=0.01)
    assert result["gain_error_pct"] == pytest.approx(100 * (-1.1e-3 - 0.3e-3) / 0.2, abs=0.01)


def test_a_swapped_polarity_gives_a_negative_span():
    offsets = phase_offsets(zero=-4.5e-3, full=5.5e-3)
    assert trim.figures(table(offsets), nominal=True)["span_mv"] == pytest.approx(-5.0, abs=0.01)


def test_residual_is_a_magnitude_and_shift_keeps_its_sign():
    result = trim.figures(table(phase_offsets(residual=-0.4e-3, slow=-0.1e-3)), nominal=False)
    assert result["residual_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["shift_mv"] == pytest.approx(0.3, abs=0.01)
    assert "error_mv" not in result and "span_mv" not in result


@pytest.mark.parametrize("errors", [(0.3e-3, -1.1e-3, 0.6e-3), (-1.1e-3, 0.6e-3, 0.3e-3), (0.6e-3, 0.3e-3, -1.1e-3)])
def test_error_is_the_worst_sample_in_any_order(errors):
    assert trim.figures(table(errors=errors), nominal=True)["error_mv"] == pytest.approx(1.1, abs=0.01)


def test_a_search_without_done_fails():
    with pytest.raises(measure.MeasureError, match="done"):
        trim.figures(table(done=False), nominal=True)


def test_forced_codes_in_the_deck():
    text = trim.deck("header.spice", "cells.spice", 1, cosim="cosim.so")
    levels = {}
    for bit in trim.BITS:
        line = next(line for line in text.splitlines() if line.startswith(f"Vforce_{bit} "))
        words = line.split("pwl(")[1].rstrip(")").split()
        levels[bit] = [words[1], words[-3], words[-1]]
    codes = [sum((16 >> place) * (levels[bit][phase] != "0") for place, bit in enumerate(trim.BITS)) for phase in range(3)]
    assert codes == [16, 0, 31]
