import numpy as np
import pytest

from annbuf import hold, measure, trim, waves

TIMES = hold.TIMES
SUPPLY = 1.2
CASES = trim.ROOT / "tests" / "cases"


def search_table(code=19, residual=-0.3e-3):
    time = np.linspace(0, TIMES.stop, 20001)
    vin = np.full_like(time, trim.VCM)
    offset = np.where(time < TIMES.search_end, 1.0e-3, residual)
    columns = {"time": time, "v(in)": vin, "v(out)": vin + offset, "v(cs)": vin + offset,
               "v(dvdd)": np.full_like(time, SUPPLY), "v(done_a)": np.where(time > TIMES.start + 1e-6, SUPPLY, 0.0)}
    for place, bit in enumerate(trim.BITS):
        columns[f"v({bit}_a)"] = np.full_like(time, SUPPLY * ((code >> (4 - place)) & 1))
    return columns


def held_table(offset, code=19, end=TIMES.handover):
    time = np.linspace(0, end, 2001)
    vin = np.full_like(time, trim.VCM)
    # a 5 mV error before the window, which must not reach the figure
    vout = vin + np.where(time < end - TIMES.window - 10e-9, 5e-3, offset)
    columns = {"time": time, "v(in)": vin, "v(out)": vout, "v(dvdd)": np.full_like(time, SUPPLY)}
    for place, bit in enumerate(trim.BITS):
        columns[f"v({bit})"] = np.full_like(time, SUPPLY * ((code >> (4 - place)) & 1))
    return columns


def held_tables(cold, warm, hot, **options):
    return {-20: held_table(cold, **options), 27: held_table(warm, **options), 105: held_table(hot, **options)}


def test_figures_of_a_known_hold():
    result = hold.figures(search_table(), held_tables(0.4e-3, -0.3e-3, -0.9e-3))
    assert result["code"] == 19
    assert result["search_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert result["offset_cold_mv"] == pytest.approx(0.4, abs=1e-3)
    assert result["offset_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert result["offset_hot_mv"] == pytest.approx(-0.9, abs=1e-3)
    assert result["residual_mv"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("cold, hot", [(0.7e-3, -0.2e-3), (-0.2e-3, 0.7e-3), (-0.7e-3, 0.2e-3)])
def test_residual_is_the_worse_temperature_in_either_order(cold, hot):
    result = hold.figures(search_table(), held_tables(cold, 0.0, hot))
    assert result["residual_mv"] == pytest.approx(0.7, abs=1e-3)


def test_the_offset_at_27_c_is_no_part_of_the_residual():
    result = hold.figures(search_table(), held_tables(0.1e-3, 2.0e-3, -0.2e-3))
    assert result["residual_mv"] == pytest.approx(0.2, abs=1e-3)


def test_a_held_pass_with_another_code_fails():
    held = held_tables(0.1e-3, 0.0, 0.2e-3)
    held[105] = held_table(0.2e-3, code=18)
    with pytest.raises(measure.MeasureError, match="code 18"):
        hold.figures(search_table(), held)


def test_a_missing_temperature_fails():
    held = held_tables(0.1e-3, 0.0, 0.2e-3)
    del held[-20]
    with pytest.raises(measure.MeasureError, match="-20 C"):
        hold.figures(search_table(), held)


def test_a_held_pass_cut_short_fails():
    held = held_tables(0.1e-3, 0.0, 0.2e-3)
    held[-20] = held_table(0.1e-3, end=TIMES.handover - 0.3e-6)
    with pytest.raises(measure.MeasureError, match="handover"):
        hold.figures(search_table(), held)


def test_a_search_without_done_fails():
    search = search_table()
    search["v(done_a)"] = np.zeros_like(search["time"])
    with pytest.raises(measure.MeasureError, match="done"):
        hold.figures(search, held_tables(0.1e-3, 0.0, 0.2e-3))


def test_a_garbled_or_missing_table_fails():
    with pytest.raises(waves.WaveError, match="no number"):
        waves.read_table(CASES / "hold_garbled.txt", ["time", *hold.HELD_TABLE])
    with pytest.raises(waves.WaveError, match="missing"):
        waves.read_table(CASES / "hold_absent.txt", ["time", *hold.HELD_TABLE])


def test_the_control_block_holds_the_found_code_at_each_temperature():
    lines = hold.control()
    assert lines[0] == "option temp=27" and lines[1] == "run"
    temps = [int(line.split("=")[1]) for line in lines if line.startswith("option temp=")]
    assert temps == [27, 27, -20, 105]
    assert sum(line.startswith("alter vforce_") for line in lines) == len(trim.BITS)
    # the alters come before the first held pass, and every held pass ends at the handover
    first_pass = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert max(index for index, line in enumerate(lines) if line.startswith("alter ")) < first_pass
    assert all(line.split()[2] == f"{TIMES.handover:.6g}" for line in lines if line.startswith("tran "))
    assert not any(line.startswith(("reset", "alterparam", "source")) for line in lines)
    assert not any(">" in line or "<" in line for line in lines)
