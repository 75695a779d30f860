from pathlib import Path

import pytest

from annbuf import reset

CASES = Path(__file__).resolve().parent / "cases"
RTL = reset.SOURCES[1]


def test_the_summary_of_a_clean_run():
    assert reset.summary((CASES / "reset_output.txt").read_text()) == {"scenarios": 13, "wrong": 0, "unknown": 0}


def test_counts_are_read_as_printed():
    counts = reset.summary("power_up: code is xxxxx at 6000 ps\nscenarios = 3\nunknown = 2\nwrong = 1\n")
    assert counts == {"scenarios": 3, "wrong": 1, "unknown": 2}


@pytest.mark.parametrize("name", ["reset_cut.txt", "reset_garbled.txt"])
def test_a_missing_or_garbled_summary_fails(name):
    with pytest.raises(reset.ResetError, match="printed no .*unknown"):
        reset.summary((CASES / name).read_text())


def test_a_count_given_twice_or_no_scenario_fails():
    with pytest.raises(reset.ResetError, match="twice"):
        reset.summary("scenarios = 2\nunknown = 0\nunknown = 1\nwrong = 0\n")
    with pytest.raises(reset.ResetError, match="no scenario"):
        reset.summary("scenarios = 0\nunknown = 0\nwrong = 0\n")


def test_a_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset, "SOURCES", (CASES / "reset_broken.sv", RTL))
    with pytest.raises(reset.ResetError, match="compile failed"):
        reset.run(tmp_path)


def test_the_design_leaves_no_output_unknown(tmp_path):
    counts = reset.run(tmp_path)
    assert counts["unknown"] == 0 and counts["wrong"] == 0 and counts["scenarios"] >= 10


def test_a_register_left_out_of_the_reset_is_found(tmp_path, monkeypatch):
    reset_branch = "            done  <= 1'b0;\n        end else begin\n"
    text = RTL.read_text()
    assert text.count(reset_branch) == 1
    mutant = tmp_path / "annbuf_trim.sv"
    mutant.write_text(text.replace(reset_branch, "        end else begin\n"))
    monkeypatch.setattr(reset, "SOURCES", (reset.SOURCES[0], mutant))
    assert reset.run(tmp_path)["unknown"] >= 1
