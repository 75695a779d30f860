import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from annbuf import logic, trim

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2
CLOCK = logic.CLOCK
STEP = 1e-9


def edge(clocks):
    """Instant at which an output launched by clock edge number clocks reaches the analog side."""
    return 50e-9 + clocks * CLOCK + 1.5e-9


def search(code, open_clocks=26, closed_clocks=2, done_edges=(), late_change=None):
    """Output events of a search that ends on code: {name: [(instant, level)]}.

    start rises at 751 ns, so trim rises on clock edge 10. done_edges adds (instant, level) events to done, and
    late_change flips code0 at that instant.
    """
    events = {name: [] for name in logic.OUTPUTS}
    events["code4"].append((edge(0), 1))
    clock = 10
    events["trim"].append((edge(clock), 1))
    clock += logic.SETTLE + closed_clocks
    value, trial = 16, 16
    while trial:
        events["open"].append((edge(clock), 1))
        clock += open_clocks
        events["open"].append((edge(clock), 0))
        if value > code:
            value &= ~trial
        trial >>= 1
        value |= trial
        for place, bit in enumerate(trim.BITS):
            events[bit].append((edge(clock), (value >> (4 - place)) & 1))
        if trial:
            clock += closed_clocks
    events["trim"].append((edge(clock), 0))
    events["done"].append((edge(clock), 1))
    events["done"] += list(done_edges)
    if late_change is not None:
        events["code0"].append((late_change, 1 - (value & 1)))
    return events


def table(events, residual=0.0, times=logic.TIMES):
    """A run's table with 1 ns samples, the input at 0.35 V and out at residual from it after done."""
    time = np.arange(0, times.stop, STEP)
    columns = {"time": time, "v(dvdd)": np.full_like(time, SUPPLY), "v(in)": np.full_like(time, trim.VCM)}
    columns["v(rst_n)"] = np.where(time > times.reset + 1e-9, SUPPLY, 0.0)
    columns["v(start)"] = np.where((time > times.start + 1e-9) & (time < times.start + times.pulse + 1e-9), SUPPLY, 0.0)
    for name in logic.OUTPUTS:
        level = np.zeros_like(time)
        for instant, value in sorted(events[name]):
            level[time > instant] = SUPPLY * value
        columns[f"v({name}_a)"] = level
    done = min(instant for instant, value in events["done"] if value)
    columns["v(out)"] = trim.VCM + np.where(time > done, residual, 0.0)
    return columns


def offset_for(code, nudge=0.1):
    return (code - 16 + nudge) * logic.LSB


# Expected code

def test_the_nearest_code_changes_at_half_an_lsb():
    lsb = logic.LSB
    assert logic.expected_code(4.3 * lsb) == ({20}, True)
    assert logic.expected_code(4.7 * lsb) == ({21}, True)
    assert logic.expected_code(-4.3 * lsb) == ({12}, True)
    assert logic.expected_code(-4.7 * lsb) == ({11}, True)


def test_either_code_is_right_next_to_a_decision_point():
    lsb = logic.LSB
    assert logic.expected_code(4.49 * lsb) == ({20, 21}, True)
    assert logic.expected_code(4.53 * lsb) == ({20, 21}, True)
    assert logic.expected_code(-4.55 * lsb) == ({11, 12}, True)


def test_the_decision_offset_moves_the_code_down():
    lsb = logic.LSB
    assert logic.expected_code(3.7 * lsb) == ({20}, True)
    assert logic.expected_code(3.7 * lsb, decision=0.25 * lsb) == ({19, 20}, True)
    assert logic.expected_code(3.7 * lsb, decision=0.5 * lsb) == ({19}, True)
    assert logic.expected_code(3.7 * lsb, decision=-1.0 * lsb) == ({21}, True)


def test_offsets_beyond_the_span_saturate():
    lsb = logic.LSB
    assert logic.expected_code(15.3 * lsb) == ({31}, True)
    assert logic.expected_code(15.7 * lsb) == ({31}, False)
    assert logic.expected_code(-16.3 * lsb) == ({0}, True)
    assert logic.expected_code(-16.7 * lsb) == ({0}, False)
    assert logic.expected_code(1.0) == ({31}, False)
    assert logic.expected_code(-1.0) == ({0}, False)


PARAMETERS = {"gm_fast": 1e-3, "rout_fast": 2e6, "cout": 2e-12, "vzero": 0.35}


def test_the_decision_offset_of_a_known_buffer():
    # A = 2000 and tau = 4 us, so 2.4 us of the open window carry out 1 - exp(-0.6) of the way.
    share = 1 - np.exp(-0.6)
    expected = 0.1 / (1 - share + 2000 * share)
    assert logic.decision_offset(0.45, PARAMETERS, level=0.35) == pytest.approx(expected, rel=1e-9)
    assert logic.decision_offset(0.25, PARAMETERS, level=0.35) == pytest.approx(-expected, rel=1e-9)
    assert logic.decision_offset(0.35, PARAMETERS, level=0.35) == pytest.approx(0, abs=1e-12)
    slower = PARAMETERS | {"cout": 4e-12}
    assert logic.decision_offset(0.45, slower, level=0.35) > 1.5 * expected


def test_model_parameters_are_read_from_the_model(tmp_path):
    parameters = logic.model_parameters()
    assert parameters["gm_fast"] > 0 and parameters["cout"] > 0
    partial = tmp_path / "partial.va"
    partial.write_text("    parameter real gm_fast = 1e-3 from (0:inf);\n    parameter real cout = 2e-12;\n")
    with pytest.raises(logic.BenchError, match="rout_fast"):
        logic.model_parameters(partial)
    with pytest.raises(logic.BenchError):
        logic.model_parameters(tmp_path / "missing.va")


def test_the_cases_reach_every_code_both_signs_and_beyond_the_span():
    offsets = logic.offsets()
    codes = [logic.expected_code(offset) for offset in offsets]
    assert len(offsets) >= 32
    assert set().union(*(expected for expected, _ in codes)) == set(range(32))
    assert {min(expected) for expected, _ in codes} == set(range(32))
    assert min(offsets) < 0 < max(offsets)
    outside = [offset for offset, (_, inside) in zip(offsets, codes) if not inside]
    assert min(outside) < 0 < max(outside)
    # The cases sit on both sides of their code's centre.
    nudges = np.array(offsets[:32]) / logic.LSB - np.arange(32) + 16
    assert nudges.min() < -0.3 and nudges.max() > 0.3


# Checks on a synthetic run

def test_a_right_search_passes():
    assert logic.check(table(search(20), residual=0.05e-3), offset_for(20)) == []
    assert logic.check(table(search(0), residual=-0.1e-3), offset_for(0, -0.2)) == []
    assert logic.check(table(search(31), residual=4e-3), 20 * logic.LSB) == []


def test_a_wrong_final_code_fails():
    failures = logic.check(table(search(19), residual=0.57e-3), offset_for(20))
    assert any("ended on code 19, expected 20" in failure for failure in failures)
    assert any("residual +0.570 mV" in failure for failure in failures)


def test_a_search_that_stops_short_of_saturation_fails():
    failures = logic.check(table(search(30)), 20 * logic.LSB)
    assert failures == ["ended on code 30, expected 31"]


def test_the_residual_is_held_to_half_an_lsb():
    half = 0.5 * logic.LSB
    assert logic.check(table(search(20), residual=0.9 * half), offset_for(20)) == []
    assert logic.check(table(search(20), residual=-0.9 * half), offset_for(20)) == []
    assert logic.check(table(search(20), residual=1.4 * half), offset_for(20))
    assert logic.check(table(search(20), residual=-1.4 * half), offset_for(20))


def test_done_raised_twice_fails():
    finish = edge(156)
    events = search(20, done_edges=[(finish + CLOCK, 0), (finish + 2 * CLOCK, 1)])
    failures = logic.check(table(events), offset_for(20))
    assert failures == ["done rose 2 and fell 1 times, not once and never"]


@pytest.mark.parametrize("clocks", [25, 27])
def test_open_held_too_long_or_too_short_fails(clocks):
    failures = logic.check(table(search(20, open_clocks=clocks)), offset_for(20))
    assert len(failures) == 1
    assert f"bit 4 open {clocks:.2f} clocks" in failures[0] and f"bit 0 open {clocks:.2f} clocks" in failures[0]


def test_a_closed_phase_of_three_clocks_fails():
    failures = logic.check(table(search(20, closed_clocks=3)), offset_for(20))
    assert len(failures) == 1 and "bit 3 closed 3.00 clocks" in failures[0]


def test_a_code_that_moves_after_done_fails():
    failures = logic.check(table(search(20, late_change=edge(160))), offset_for(21, -0.1))
    assert "code moved after done (code0)" in failures


def test_an_output_left_between_the_levels_fails():
    columns = table(search(20))
    middle = (columns["time"] > 3e-6) & (columns["time"] < 3.05e-6)
    columns["v(open_a)"][middle] = 0.5 * SUPPLY
    assert "open neither 0 nor 1 after reset" in logic.check(columns, offset_for(20))


def test_a_search_before_start_fails():
    events = search(20)
    events["trim"] = [(edge(5), 1), *events["trim"][1:]]
    failures = logic.check(table(events), offset_for(20))
    assert any(failure.startswith("trim rose -") and failure.endswith("clocks after start") for failure in failures)


def test_a_run_without_reset_or_start_cannot_be_judged():
    columns = table(search(20))
    columns["v(start)"] = np.zeros_like(columns["time"])
    with pytest.raises(logic.BenchError):
        logic.check(columns, offset_for(20))


# Slicer threshold

def test_the_slicer_threshold_is_where_cmp_rises_through_half_the_supply():
    sweep = np.arange(0.1, 0.8, 1e-4)
    cmp = SUPPLY / (1 + np.exp(-(sweep - 0.4321) / 2e-3))
    assert logic.slicer_threshold({"v-sweep": sweep, "v(cmp)": cmp}, SUPPLY) == pytest.approx(0.4321, abs=2e-4)
    with pytest.raises(logic.measure.MeasureError):
        logic.slicer_threshold({"v-sweep": sweep, "v(cmp)": SUPPLY - cmp}, SUPPLY)


# Runs that can't be read

def run_in(folder, log, table_file=None):
    run = logic.Run("case00_low", "", "case00_low.txt", logic.COLUMNS)
    shutil.copy(CASES / log, folder / "case00_low.log")
    if table_file:
        shutil.copy(CASES / table_file, folder / "case00_low.txt")
    return run


def test_a_garbled_table_fails(tmp_path):
    run = run_in(tmp_path, "logic_clean.log", "logic_garbled.txt")
    with pytest.raises(logic.BenchError, match="no number"):
        logic.collect(tmp_path, run)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.collect(tmp_path, run_in(tmp_path, "logic_clean.log"))


def fake_ngspice(monkeypatch, log, code):
    """ngspice that writes a case's log and exits with code."""
    def run(command, cwd, stdout, **options):
        stdout.write((CASES / log).read_text())
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(logic.corners.subprocess, "run", run)


def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    run = logic.Run("case00_low", "* deck\n", "case00_low.txt", logic.COLUMNS)
    shutil.copy(CASES / "logic_garbled.txt", tmp_path / "case00_low.txt")
    fake_ngspice(monkeypatch, "logic_error.log", 0)
    with pytest.raises(logic.BenchError, match="couldn't be loaded"):
        logic.simulate(tmp_path, run, {})
    fake_ngspice(monkeypatch, "logic_clean.log", 1)
    with pytest.raises(logic.BenchError, match="exit 1"):
        logic.simulate(tmp_path, run, {})


def test_a_missing_log_fails(tmp_path):
    assert logic.corners.log_errors(tmp_path / "none.log") == [f"{tmp_path / 'none.log'} is missing"]


def test_a_missing_model_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "annbuf.osdi")
    assert logic.main(["--folder", str(tmp_path)]) == 1
    assert "run make model" in capsys.readouterr().err
