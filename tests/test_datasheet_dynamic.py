import pytest

from annbuf import datasheet, plots, runs

VALUES = {
    "psrr_1khz": [("typ", -85.9, "dB"), ("slow", -84.0, "dB"), ("fast", -80.1, "dB")],
    "psrr_1mhz": [("typ", -62.0, "dB")],
    "psrr_worst": [("typ", -22.8, "dB")],
    "range_change": [("typ code=0 rising=1", 61.0, "ns"), ("slow code=31 rising=1", 88.0, "ns"),
                     ("slow code=0 rising=0", 40.0, "ns")],
    "range_excursion": [("slow code=31 rising=1", 14.0, "mV"), ("slow code=0 rising=0", 3.0, "mV")],
    "offset_held": [("typ, sample 3", 0.74, "mV"), ("typ", 0.21, "mV")],
}


def write_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_dynamic_section_takes_the_worst_and_the_model_slew(tmp_path):
    write_log(tmp_path / "model" / "typ", {"islew_rise_ua": 90.0, "islew_fall_ua": 45.0, "cout_pf": 2.5})
    text = datasheet.dynamic_section(VALUES, tmp_path)
    typ = next(line for line in text.splitlines() if line.startswith("| typ"))
    assert "| -85.9 dB | -62 dB | -22.8 dB |" in typ
    # 90 uA and 45 uA into 2.5 pF plus the 2 pF sample
    assert "| 20 / 10 V/us |" in typ
    slow = next(line for line in text.splitlines() if line.startswith("| slow"))
    assert "88 ns (slow, code 31, speed rising)" in slow and "| 14 mV |" in slow


def test_worst_entry_in_both_orders():
    entries = {"row": [("typ", 1.0, ""), ("slow", 3.0, ""), ("fast", 2.0, "")]}
    assert datasheet.worst_entry(entries, "row")[0] == "slow"
    entries["row"].reverse()
    assert datasheet.worst_entry(entries, "row")[0] == "slow"
    assert datasheet.worst_entry(entries, "row", largest=False)[0] == "typ"
    assert datasheet.worst_entry(entries, "row", corner="fast")[1] == 2.0
    assert datasheet.worst_entry(entries, "other") is None


def hold_runs(tmp_path):
    write_log(tmp_path / "hold" / "typ", {"code": 16, "offset_cold_mv": 0.1, "offset_mv": 0.05, "offset_hot_mv": -0.2,
                                         "residual_mv": 0.2})
    write_log(tmp_path / "hold" / "typ_sample_2", {"code": 13, "offset_cold_mv": 0.6, "offset_mv": 0.2,
                                                  "offset_hot_mv": -0.74, "residual_mv": 0.74})
    return tmp_path


def test_hold_section_and_plot(tmp_path):
    spec = hold_runs(tmp_path)
    assert [sample for sample, _ in runs.hold_samples(spec)] == [0, 2]
    text = datasheet.hold_section(spec)
    assert "| sample 2 | 13 | 0.6 mV | 0.2 mV | -0.74 mV | 0.74 mV |" in text
    assert "switch closed (hold bench, fast range, 0.35 V in)" in text
    plots.hold(spec, tmp_path / "hold.png", "test run")
    assert (tmp_path / "hold.png").stat().st_size > 1000


def test_hold_section_refuses_a_missing_figure_or_run(tmp_path):
    with pytest.raises(runs.DatasheetError):
        runs.hold_samples(tmp_path)
    write_log(tmp_path / "hold" / "typ", {"code": 16, "offset_mv": 0.05, "residual_mv": 0.2})
    with pytest.raises(runs.DatasheetError):
        runs.hold_samples(tmp_path)


def trim_samples(spec, shifts):
    for corner, values in shifts.items():
        for sample, shift in enumerate(values, start=1):
            write_log(spec / "trim" / f"{corner}_sample_{sample}", {"code": 16, "shift_mv": shift})
    return spec


def test_usage_names_the_worst_recovery_and_hold(tmp_path):
    spec = trim_samples(tmp_path, {"typ": [0.5, -0.5, 1.0], "slow": [0.1, 0.2]})
    text = datasheet.usage_section(VALUES, spec)
    assert "88 ns after speed changes at worst (slow, code 31, speed rising)" in text
    assert "within 0.74 mV from -20 to 105 C over the 10 mismatch samples" in text
    assert "Hold the ADC's sampling switch open from start to done." in text
    assert "not measured" in datasheet.usage_section({}, spec)


@pytest.mark.parametrize("order", [("typ", "fast"), ("fast", "typ")])
def test_usage_takes_the_widest_shift_in_either_order(tmp_path, order):
    shifts = {"typ": [0.2, -0.2, 0.1], "fast": [2.0, -1.0, 4.0]}
    spec = trim_samples(tmp_path, {corner: shifts[corner] for corner in order})
    text = datasheet.usage_section(VALUES, spec)
    # fast: mean 1.667 mV, 3 sigma 3 * 2.517 mV
    assert "1.67 mV mean and 7.55 mV at 3 sigma at worst (fast, 3 mismatch samples" in text


def test_usage_refuses_a_run_without_trim_samples(tmp_path):
    (tmp_path / "trim").mkdir()
    with pytest.raises(runs.DatasheetError):
        datasheet.usage_section(VALUES, tmp_path)
