from pathlib import Path

import numpy as np
import pytest

from annbuf import datasheet, plots, runs, waves

CASES = Path(__file__).parent / "cases"
SETTLE = {"name": "settle_fast", "about": "Fast settling", "figure": "step.settle_ns", "max": 50, "unit": "ns"}
GAIN = {"name": "dc_gain", "about": "DC gain", "figure": "loopgain.gain_db", "min": 55, "unit": "dB"}


def test_figures_of_a_log():
    figures = runs.read_figures(CASES / "datasheet_command.log")
    assert figures == {"code": 18, "before_mv": 1.96365, "residual_mv": 0.411044, "shift_mv": -0.633403}


@pytest.mark.parametrize("name", ["datasheet_command_garbled.log", "datasheet_command_empty.log", "no_such.log"])
def test_a_bad_log_fails(name):
    with pytest.raises(runs.DatasheetError):
        runs.read_figures(CASES / name)


def test_values_by_row():
    values = runs.read_values(CASES / "datasheet_values.csv")
    assert [value for _, value, _ in values["settle_fast"]] == [27.8, 42.5, 16.9]
    assert values["offset_before_trim"] == [("typ, sigma of 10 samples", 1.35, "mV")]


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_columns.csv", "no_such.csv"])
def test_a_bad_table_fails(name):
    with pytest.raises(runs.DatasheetError):
        runs.read_values(CASES / name)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_in_both_orders(order):
    entries = [("typ", 27.8, "ns"), ("slow", 42.5, "ns"), ("fast", 16.9, "ns")][::order]
    assert datasheet.worst(SETTLE, entries)[0] == "slow"
    assert datasheet.worst(GAIN, entries)[0] == "fast"
    assert datasheet.worst({"name": "reported"}, entries) is None


def test_where_in_words():
    assert datasheet.describe("slow falling=0 speed=1") == "slow, rising, fast range"
    assert datasheet.describe("fast closed=0 speed=0 vcm=0.25") == "fast, switch open, slow range, 0.25 V in"
    assert datasheet.describe("typ speed=0 sample 2") == "typ, slow range, sample 2"
    assert datasheet.describe("slow code=31 double=1 rising=1") == "slow, code 31, speed rising, and back 100 ns later"
    assert datasheet.describe("slow double=0 code=0 rising=0") == "slow, code 0, speed falling, single edge"


def run_folder(tmp_path, bench, extracted):
    folder = tmp_path / "spec" / bench / "typ_falling_0_speed_1"
    folder.mkdir(parents=True)
    marker = "* annbuf_ota, extracted by Magic" if extracted else "* annbuf_ota"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{marker}\n.subckt annbuf_ota a b\n.ends\n")
    return tmp_path / "spec"


@pytest.mark.parametrize("extracted, words", [(True, "extracted amplifier, other blocks schematic"), (False, "schematic")])
def test_source_reads_the_simulated_cells(tmp_path, extracted, words):
    spec = run_folder(tmp_path, "step", extracted)
    assert datasheet.source(spec, "step") == words
    assert datasheet.source(spec, "logic") == "RTL in Verilator, around the model"


def test_source_without_a_run_fails(tmp_path):
    with pytest.raises(runs.DatasheetError):
        datasheet.source(tmp_path / "spec", "step")


def test_row_status(tmp_path):
    spec = run_folder(tmp_path, "step", True)
    run_folder(tmp_path / "gain", "loopgain", True)
    (spec / "loopgain").symlink_to(tmp_path / "gain" / "spec" / "loopgain")
    values = {"settle_fast": [("typ", 27.8, "ns"), ("slow", 52.5, "ns")], "dc_gain": [("fast", 58.2, "dB")]}
    text = datasheet.rows_section([("annbuf", [SETTLE, GAIN], values, spec)], {})
    assert "| 52.5 ns | slow |" in text and "| missed |" in text
    pending = {"annbuf:spec:dc_gain": "the reason"}
    text = datasheet.rows_section([("annbuf", [GAIN], values, spec)], pending)
    assert "open, see below" in text and "| met |" not in text


def test_step_plot_of_a_missing_run_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        plots.step(tmp_path, tmp_path / "step.png", "test run")


def test_step_plot_of_a_known_step(tmp_path):
    folder = tmp_path / "step"
    time = np.linspace(0, 400e-9, 4001)
    vin = 0.30 + 0.10 * np.clip((time - 100e-9) / 1e-9, 0, 1)
    vcs = 0.30 + 0.10 * np.where(time > 100e-9, 1 - np.exp(-(time - 100e-9) / 5e-9), 0)
    for corner in runs.CORNERS:
        (folder / f"{corner}_falling_0_speed_1").mkdir(parents=True)
        rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vin, vcs))
        (folder / f"{corner}_falling_0_speed_1" / "step.txt").write_text("time v(in) v(cs)\n" + rows + "\n")
    plots.step(tmp_path, tmp_path / "step.png", "test run")
    assert (tmp_path / "step.png").stat().st_size > 1000
