import math
import shutil
from pathlib import Path

import pytest

from annbuf import measure, post, waves

CASES = Path(__file__).parent / "cases"


def test_booster_loop_of_two_poles():
    # 30 / ((1 + s / 5 MHz) (1 + s / 200 MHz)) behind unequal admittances on either side of the break
    figures = post.boostloop(CASES / "boostloop_two_pole")
    assert figures["ugf_mhz"] == pytest.approx(126.63, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(59.92, abs=0.2)


def test_booster_loop_refuses_positive_feedback():
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        post.boostloop(CASES / "boostloop_positive")


@pytest.mark.parametrize("name", ["boostloop_garbled", "no_such_run"])
def test_booster_loop_refuses_a_broken_table(name):
    with pytest.raises(waves.WaveError):
        post.boostloop(CASES / name)


def test_booster_loop_command_fails_on_a_garbled_table(capsys):
    assert post.main(["boostloop", str(CASES / "boostloop_garbled")]) == 1
    assert "no number" in capsys.readouterr().err


def test_range_prints_recovery_and_excursion(tmp_path, capsys):
    shutil.copy(CASES / "range_rising.txt", tmp_path / "range.txt")
    assert post.main(["range", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["recovery_ns"]) == pytest.approx(10 * math.log(100), rel=0.02)
    assert float(figures["excursion_mv"]) == pytest.approx(10, rel=0.06)


@pytest.mark.parametrize("case", ["range_no_cs.txt", None])
def test_range_fails_on_a_missing_column_or_file(tmp_path, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "range.txt")
    assert post.main(["range", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
