import math

import numpy as np
import pytest

from annbuf import measure, post, waves

BOOST_NAMES = ["frequency", "real(ac1.v(boost))", "imag(ac1.v(boost))", "real(ac1.v(casc))", "imag(ac1.v(casc))",
               "real(ac2.i(vprobe))", "imag(ac2.i(vprobe))"]


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def booster_run(folder, sign=1.0, driver=1.0, load=0.25):
    """The two probe runs of a loop 30 / ((1 + s / 5 MHz) (1 + s / 200 MHz)) behind unequal admittances on either
    side of the break, as the boostloop deck writes them."""
    frequency = np.logspace(2, 10, 321)
    s = 2j * np.pi * frequency
    loop = sign * 30 / ((1 + s / (2 * np.pi * 5e6)) * (1 + s / (2 * np.pi * 200e6)))
    forward = loop * (driver + load)
    boost = (-forward - load) / (driver + forward + load)
    casc = boost + 1
    probe = -load / (forward + driver + load)
    folder.mkdir(parents=True, exist_ok=True)
    columns = [frequency]
    for value in (boost, casc, probe):
        columns += [value.real, value.imag]
    write_table(folder / "boostloop.txt", BOOST_NAMES, columns)
    return folder


def test_booster_loop_of_two_poles(tmp_path):
    figures = post.boostloop(booster_run(tmp_path))
    assert figures["ugf_mhz"] == pytest.approx(126.63, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(59.92, abs=0.2)


def test_booster_loop_refuses_positive_feedback(tmp_path):
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        post.boostloop(booster_run(tmp_path, sign=-1.0))


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[150].split()
    fields[3] = fields[3].replace("e", "x")
    lines[150] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_booster_loop_refuses_a_broken_table(tmp_path):
    folder = booster_run(tmp_path / "run")
    garble(folder / "boostloop.txt")
    with pytest.raises(waves.WaveError):
        post.boostloop(folder)
    with pytest.raises(waves.WaveError):
        post.boostloop(tmp_path / "no_such_run")


def test_booster_loop_command_fails_on_a_garbled_table(tmp_path, capsys):
    folder = booster_run(tmp_path)
    garble(folder / "boostloop.txt")
    assert post.main(["boostloop", str(folder)]) == 1
    assert "no number" in capsys.readouterr().err


def range_run(folder, with_cs=True):
    """speed rising at 100 ns with a 1 ns edge, and cs kicked by 10 mV that decays with 10 ns."""
    time = np.linspace(0, 600e-9, 6001)
    speed = 1.2 * np.clip((time - 100e-9) / 1e-9, 0, 1)
    cs = 0.35 + np.where(time > 100.5e-9, 10e-3 * np.exp(-(time - 100.5e-9) / 10e-9), 0)
    if with_cs:
        write_table(folder / "range.txt", ["time", "v(speed)", "v(cs)"], [time, speed, cs])
    else:
        write_table(folder / "range.txt", ["time", "v(speed)"], [time, speed])


def test_range_prints_recovery_and_excursion(tmp_path, capsys):
    range_run(tmp_path)
    assert post.main(["range", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["recovery_ns"]) == pytest.approx(10 * math.log(100), rel=0.01)
    assert float(figures["excursion_mv"]) == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("with_file", [True, False])
def test_range_fails_on_a_missing_column_or_file(tmp_path, capsys, with_file):
    if with_file:
        range_run(tmp_path, with_cs=False)
    assert post.main(["range", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("rising_first", [True, False])
def test_range_times_a_double_edge_from_the_second(tmp_path, capsys, rising_first):
    time = np.linspace(0, 600e-9, 6001)
    pulse = np.clip((time - 100e-9) / 1e-9, 0, 1) - np.clip((time - 200e-9) / 1e-9, 0, 1)
    speed = 1.2 * (pulse if rising_first else 1 - pulse)
    cs = 0.35 + np.where(time > 100.5e-9, 8e-3 * np.exp(-(time - 100.5e-9) / 10e-9), 0)
    cs += np.where(time > 200.5e-9, 3e-3 * np.exp(-(time - 200.5e-9) / 10e-9), 0)
    write_table(tmp_path / "range.txt", ["time", "v(speed)", "v(cs)"], [time, speed, cs])
    assert post.main(["range", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["recovery_ns"]) == pytest.approx(10 * math.log(30), rel=0.01)
    assert float(figures["excursion_mv"]) == pytest.approx(8, rel=0.01)


def test_range_fails_on_a_garbled_table(tmp_path, capsys):
    range_run(tmp_path)
    lines = (tmp_path / "range.txt").read_text().splitlines()
    lines[1500] = lines[1500].replace("e", "x")
    (tmp_path / "range.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["range", str(tmp_path)]) == 1
    assert "no number" in capsys.readouterr().err


def bias_run(folder, ramp=1e-6, delay=2e-6, final=50e-6):
    """A supply ramp to 1.2 V, and a tail current that rises with a 0.5 us time constant from delay after the
    supply reaches 90%."""
    time = np.linspace(0, ramp + 20e-6, 20001)
    supply = 1.2 * np.clip(time / ramp, 0, 1)
    ready = 0.9 * ramp
    current = final * np.where(time > ready + delay, 1 - np.exp(-(time - ready - delay) / 0.5e-6), 0)
    write_table(folder / "bias.txt", ["time", "v(vdd)", "i(vtail)"], [time, supply, current])


def test_bias_times_the_tail_current_from_the_supply(tmp_path, capsys):
    bias_run(tmp_path)
    assert post.main(["bias", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # within 5% of final 0.5 us * ln(20) after the delay
    assert float(figures["startup_us"]) == pytest.approx(2 + 0.5 * math.log(20), rel=0.01)


def test_bias_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["bias", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_bias_fails_on_a_garbled_table(tmp_path, capsys):
    bias_run(tmp_path)
    lines = (tmp_path / "bias.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x")
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["bias", str(tmp_path)]) == 1
    assert "no number" in capsys.readouterr().err


def test_bias_fails_when_the_tail_never_starts(tmp_path, capsys):
    bias_run(tmp_path, final=1e-9)
    assert post.main(["bias", str(tmp_path)]) == 1
    assert "never started" in capsys.readouterr().err
