import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# flow/ is no package, so the script is loaded from its path.
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def make_work(tmp_path, finish="flow_finish.rpt", drc="flow_route_drc.rpt", antennas="flow_antennas.log",
              sdc="flow_final.sdc"):
    """A work folder laid out as the flow leaves it, from the cases."""
    reports = tmp_path / "reports" / flow.STAGE
    results = tmp_path / "results" / flow.STAGE
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    for case, target in ((finish, reports / "6_finish.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (antennas, reports / "drt_antennas.log"), (sdc, results / "6_final.sdc")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# Slack at each corner

def test_corner_slacks_read_each_corner():
    slacks = flow.corner_slacks(CASES / "flow_finish.rpt")
    assert slacks == {"slow": (12.3456, 0.4321), "fast": (14.0250, 0.1234)}


def test_worst_setup_from_the_first_corner_and_hold_from_the_second(tmp_path):
    _, setup, hold, _ = flow.figures(make_work(tmp_path))
    assert setup == pytest.approx(12.3456, abs=1e-6)
    assert hold == pytest.approx(0.1234, abs=1e-6)


def test_worst_setup_from_the_second_corner_and_hold_from_the_first(tmp_path):
    _, setup, hold, _ = flow.figures(make_work(tmp_path, finish="flow_finish_swapped.rpt"))
    assert setup == pytest.approx(8.5, abs=1e-6)
    assert hold == pytest.approx(0.075, abs=1e-6)


def test_negative_slack_stays_negative(tmp_path):
    _, setup, hold, _ = flow.figures(make_work(tmp_path, finish="flow_finish_negative.rpt"))
    assert setup == pytest.approx(-0.25, abs=1e-6)
    assert hold == pytest.approx(-0.0125, abs=1e-6)


@pytest.mark.parametrize("case, words", [
    ("flow_finish_no_fast.rpt", "corner fast"),
    ("flow_finish_no_hold.rpt", "worst slack min"),
    ("flow_finish_garbled.rpt", "not a number"),
    ("flow_finish_untimed.rpt", "no path is timed"),
])
def test_corner_slacks_refuse_a_broken_report(case, words):
    with pytest.raises(flow.FlowError, match=words) as caught:
        flow.corner_slacks(CASES / case)
    assert case in str(caught.value)


# Violations

def test_drc_report_counts_each_violation():
    assert flow.count_entries(CASES / "flow_route_drc.rpt", "violation type:") == 3


def test_antenna_report_counts_each_net():
    assert flow.count_entries(CASES / "flow_antennas.log", "Net:") == 2


def test_empty_report_is_clean():
    assert flow.count_entries(CASES / "flow_clean.rpt", "violation type:") == 0


def test_violations_add_drc_and_antennas(tmp_path):
    violations, _, _, _ = flow.figures(make_work(tmp_path))
    assert violations == 5
    violations, _, _, _ = flow.figures(make_work(tmp_path / "clean", drc="flow_clean.rpt", antennas="flow_clean.rpt"))
    assert violations == 0


def test_drc_report_refuses_a_stray_line():
    with pytest.raises(flow.FlowError, match="flow_route_drc_garbled.rpt:4"):
        flow.count_entries(CASES / "flow_route_drc_garbled.rpt", "violation type:")


@pytest.mark.parametrize("missing", ["finish", "drc", "antennas", "sdc"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.figures(make_work(tmp_path, **{missing: None}))


# Derates

def test_derates_of_the_final_sdc_pass():
    flow.check_derates(CASES / "flow_final.sdc")


@pytest.mark.parametrize("case, words", [
    ("flow_final_no_derate.sdc", "no early and late"),
    ("flow_final_weak_derate.sdc", "weaker"),
])
def test_derates_missing_or_weak_fail(case, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.check_derates(CASES / case)


# Running the flow

def test_cores_follow_the_cap(monkeypatch):
    monkeypatch.setenv("FLOW_CORES", "1")
    assert flow.cores() == 1
    monkeypatch.setenv("FLOW_CORES", "two")
    with pytest.raises(flow.FlowError):
        flow.cores()


def test_a_failed_flow_names_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "flow_home_failing"))
    with pytest.raises(flow.FlowError, match="make exit 2") as caught:
        flow.run_flow(tmp_path / "work", 1)
    assert str(tmp_path / "work" / "flow.log") in str(caught.value)
    assert "flow step failed" in str(caught.value)


def test_a_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="no OpenROAD flow Makefile"):
        flow.run_flow(tmp_path / "work", 1)
