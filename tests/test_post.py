import pytest

from annbuf import measure, post, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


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
