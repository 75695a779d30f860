import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from annbuf import measure, trim

TIMES = trim.TIMES
SUPPLY = 1.2


def phase_offsets(times=TIMES, before=0.8e-3, zero=5.5e-3, full=-4.5e-3, slow_zero=4.3e-3, slow_full=-5.2e-3,
                  residual=0.2e-3, slow=0.5e-3):
    """Offset out - in in volts at each instant of the timeline."""
    return [(0, before), (times.mid_code, zero), (times.code_zero, full), (times.code_full, slow_zero),
            (times.slow_zero, slow_full), (times.slow_full, 0.0),
            (times.search_end, residual), (times.trimmed, slow), (times.slow, residual)]


def table(offsets=None, errors=(0.3e-3, -1.1e-3, 0.6e-3), pedestal=-2.5e-3, code=19, done=True, times=TIMES):
    time = np.linspace(0, times.stop, 200001)
    vin = np.full_like(time, trim.VCM)
    for instant, level in zip(times.samples, trim.SAMPLES):
        vin[time >= instant] = level
    offset = np.zeros_like(time)
    for instant, value in offsets or phase_offsets(times):
        offset[time >= instant] = value
    vout = vin + offset
    cs = vout.copy()
    for instant, error in zip(times.samples, errors):
        tracking = (time >= instant) & (time < instant + times.track)
        held = (time >= instant + times.track) & (time < instant + times.sample_period)
        level = vin[np.searchsorted(time, instant + 1e-9)]
        cs[tracking] = level + error
        cs[held] = level + error + pedestal
    bits = [(code >> (4 - place)) & 1 for place in range(5)]
    columns = {"time": time, "v(in)": vin, "v(out)": vout, "v(cs)": cs, "v(dvdd)": np.full_like(time, SUPPLY),
               "v(done_a)": np.where(time > times.search_end - 1e-6, SUPPLY if done else 0.0, 0.0)}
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
    assert result["slow_span_mv"] == pytest.approx(4.75, abs=0.01)
    assert result["slow_step_mv"] == pytest.approx(9.5 / 31, abs=1e-4)
    assert result["step_mismatch_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["error_mv"] == pytest.approx(1.1, abs=0.01)
    assert result["pedestal_mv"] == pytest.approx(-2.5, abs=0.01)
    assert result["gain_error_pct"] == pytest.approx(100 * (-1.1e-3 - 0.3e-3) / 0.2, abs=0.01)


def test_a_swapped_polarity_gives_a_negative_span():
    offsets = phase_offsets(zero=-4.5e-3, full=5.5e-3)
    assert trim.figures(table(offsets), nominal=True)["span_mv"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("slow_zero, slow_full, mismatch", [(5.9e-3, -4.6e-3, 5.0), (4.3e-3, -5.2e-3, 5.0), (5.5e-3, -4.5e-3, 0.0)])
def test_step_mismatch_is_a_magnitude_either_way(slow_zero, slow_full, mismatch):
    result = trim.figures(table(phase_offsets(slow_zero=slow_zero, slow_full=slow_full)), nominal=True)
    assert result["step_mismatch_pct"] == pytest.approx(mismatch, abs=0.05)


def test_a_dead_fast_span_fails():
    with pytest.raises(measure.MeasureError, match="span"):
        trim.figures(table(phase_offsets(zero=0.3e-3, full=0.3e-3)), nominal=True)


def test_residual_is_a_magnitude_and_shift_keeps_its_sign():
    times = trim.SAMPLE_TIMES
    result = trim.figures(table(phase_offsets(times, residual=-0.4e-3, slow=-0.1e-3), times=times), nominal=False)
    assert result["code"] == 19
    assert result["before_mv"] == pytest.approx(0.8, abs=0.01)
    assert result["residual_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["shift_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["span_mv"] == pytest.approx(5.0, abs=0.01)
    assert "error_mv" not in result


def test_a_sample_run_keeps_the_span_and_leaves_out_the_adc_samples():
    times = trim.SAMPLE_TIMES
    assert times.mid_code < times.code_zero < times.code_full < times.slow_zero < times.slow_full == times.handover
    assert (times.code_zero, times.slow_full) == (TIMES.code_zero, TIMES.slow_full)
    assert times.samples == [] and times.slow < times.stop <= times.slow + 0.2e-6
    assert times.stop < TIMES.stop - 1e-6
    text = trim.deck("header.spice", "cells.spice", 1, cosim="cosim.so", times=times)
    sources = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("V")}
    assert sources["Vsrc"] == str(trim.VCM)


def test_a_run_without_the_span_holds_mid_scale():
    times = trim.Timeline(nominal=False, span=False)
    assert times.code_zero == times.code_full == times.slow_full == times.handover == times.mid_code
    result = trim.figures(table(phase_offsets(times), times=times), nominal=False, times=times)
    assert "span_mv" not in result and result["before_mv"] == pytest.approx(0.8, abs=0.01)
    text = trim.deck("header.spice", "cells.spice", 1, cosim="cosim.so", times=times)
    sources = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("V")}
    assert [sources[f"Vforce_{bit}"] for bit in trim.BITS] == ["{vdd}", "0", "0", "0", "0"]


@pytest.mark.parametrize("errors", [(0.3e-3, -1.1e-3, 0.6e-3), (-1.1e-3, 0.6e-3, 0.3e-3), (0.6e-3, 0.3e-3, -1.1e-3)])
def test_error_is_the_worst_sample_in_any_order(errors):
    assert trim.figures(table(errors=errors), nominal=True)["error_mv"] == pytest.approx(1.1, abs=0.01)


def test_a_search_without_done_fails():
    with pytest.raises(measure.MeasureError, match="done"):
        trim.figures(table(done=False), nominal=True)


def pwl_level(line, instant):
    """Level of a PWL source line just before instant, with {vdd} read as 1."""
    words = line.split("pwl(")[1].rstrip(")").replace("{vdd}", "1").split()
    points = [(float(time), float(level)) for time, level in zip(words[::2], words[1::2])]
    return [level for time, level in points if time <= instant][-1]


def test_forced_codes_and_speed_in_the_deck():
    text = trim.deck("header.spice", "cells.spice", 1, cosim="cosim.so")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    instants = [TIMES.mid_code, TIMES.code_zero, TIMES.code_full, TIMES.slow_zero, TIMES.slow_full]
    codes = [sum((16 >> place) * round(pwl_level(lines[f"Vforce_{bit}"], instant - 1e-9))
                 for place, bit in enumerate(trim.BITS)) for instant in instants]
    assert codes == [16, 0, 31, 0, 31]
    speeds = [pwl_level(lines["Vspeed"], instant - 1e-9) for instant in instants]
    assert speeds == [1, 1, 1, 0, 0]
    assert pwl_level(lines["Vspeed"], TIMES.search_end - 1e-9) == 1


def test_a_relative_run_folder_gives_includes_that_ngspice_finds(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    (kit / trim.corners.STDCELLS).parent.mkdir(parents=True)
    (kit / trim.corners.STDCELLS).write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(trim.corners, "cells", lambda: "* leaf cells\n")
    (tmp_path / "cosim.so").write_bytes(b"")
    monkeypatch.setattr(trim, "COSIM", tmp_path / "cosim.so")
    monkeypatch.chdir(tmp_path)
    seen = {}

    def ngspice(command, cwd, env, stdout, **options):
        seen["folder"] = Path(cwd)
        seen["deck"] = (Path(cwd) / command[-1]).read_text()
        seen["init"] = env["SPICE_USERINIT_DIR"]
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(trim.corners.subprocess, "run", ngspice)
    trim.main(["--corner", "typ", "--seed", "4", "--folder", "build/trim/typ-4"])

    includes = [line.split('"')[1] for line in seen["deck"].splitlines() if line.startswith(".include")]
    assert len(includes) == 5
    for path in includes:
        assert (seen["folder"] / path).is_file(), path
    assert (seen["folder"] / seen["init"] / ".spiceinit").is_file()


def rtl_parameters():
    text = (trim.ROOT / "rtl" / "annbuf_trim.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text)}


@pytest.mark.parametrize("times", [trim.TIMES, trim.SAMPLE_TIMES])
def test_the_search_ends_inside_its_window(times):
    cycles = rtl_parameters()
    assert cycles["SETTLE_CYCLES"] and cycles["CLOSED_CYCLES"] and cycles["OPEN_CYCLES"] > 2
    # The start pulse is seen on the third clock edge after it (synchroniser, then the edge detector).
    first_edge = (np.ceil(times.start / trim.CLOCK - 0.5) + 0.5) * trim.CLOCK
    done = first_edge + trim.CLOCK * (2 + cycles["SETTLE_CYCLES"] + 5 * (cycles["CLOSED_CYCLES"] + cycles["OPEN_CYCLES"]))
    assert done + 0.2e-6 < times.search_end < done + 1e-6
