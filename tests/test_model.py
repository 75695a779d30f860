import subprocess
from pathlib import Path

import numpy as np
import pytest

from annbuf import model, waves

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(3, 10, 141)
GM = 0.98e-3
POLE = 190e6
ROUT = 2.65e6
COUT = 2.5e-12


def gm_sweep(gm=GM, pole=POLE):
    """Branch current of the held output's source for 1 V on fb. The amplifier sinks current from out, which
    the source supplies, so the branch current is negative."""
    return -gm / (1 + 1j * FREQUENCY / pole), np.ones_like(FREQUENCY)


def output_sweep(rout=ROUT, cout=COUT):
    """Branch current of the output source for 1 V on out: the source drives the admittance."""
    return -(1 / rout + 2j * np.pi * FREQUENCY * cout), np.ones_like(FREQUENCY)


def test_gm_and_second_pole_of_a_known_response():
    gm, gm_of_f = model.transconductance(FREQUENCY, *gm_sweep())
    assert gm == pytest.approx(GM, rel=0.01)
    assert model.second_pole(FREQUENCY, gm_of_f, 33e6) == pytest.approx(POLE, rel=0.02)


def test_a_pole_twice_as_high_is_told_apart():
    _, gm_of_f = model.transconductance(FREQUENCY, *gm_sweep(pole=2 * POLE))
    assert model.second_pole(FREQUENCY, gm_of_f, 33e6) == pytest.approx(2 * POLE, rel=0.02)


def test_a_non_inverting_fb_fails():
    current, drive = gm_sweep()
    with pytest.raises(model.FitError, match="inverting"):
        model.transconductance(FREQUENCY, -current, drive)


def test_a_crossover_outside_the_sweep_fails():
    _, gm_of_f = model.transconductance(FREQUENCY, *gm_sweep())
    with pytest.raises(model.FitError, match="outside"):
        model.second_pole(FREQUENCY, gm_of_f, 20e9)


def test_rout_and_cout_of_a_known_admittance():
    rout, cout = model.output_admittance(FREQUENCY, *output_sweep())
    assert rout == pytest.approx(ROUT, rel=0.01)
    assert cout == pytest.approx(COUT, rel=0.01)
    rout, cout = model.output_admittance(FREQUENCY, *output_sweep(rout=ROUT / 2, cout=2 * COUT))
    assert rout == pytest.approx(ROUT / 2, rel=0.01)
    assert cout == pytest.approx(2 * COUT, rel=0.01)


def test_an_admittance_of_the_wrong_sign_fails():
    current, drive = output_sweep()
    with pytest.raises(model.FitError, match="conductance"):
        model.output_admittance(FREQUENCY, -current, drive)


def test_input_capacitance_of_a_known_admittance():
    current = -2j * np.pi * FREQUENCY * 60e-15 * 0.99
    assert model.input_capacitance(FREQUENCY, current, np.full_like(FREQUENCY, 0.99)) == pytest.approx(60e-15, rel=0.01)


def slew_sweep(rise=87e-6, fall=98e-6, span=0.3):
    feedback = np.linspace(model.VCM - span, model.VCM + span, 301)
    drive = model.VCM - feedback
    current = np.where(drive > 0, rise * np.tanh(GM * drive / rise), fall * np.tanh(GM * drive / fall))
    return feedback, current


def test_slew_currents_of_a_known_stage():
    rise, fall = model.slew_currents(*slew_sweep())
    assert rise == pytest.approx(87e-6, rel=0.02)
    assert fall == pytest.approx(98e-6, rel=0.02)
    rise, fall = model.slew_currents(*slew_sweep(rise=98e-6, fall=87e-6))
    assert rise == pytest.approx(98e-6, rel=0.02)
    assert fall == pytest.approx(87e-6, rel=0.02)


def test_a_swapped_stage_fails():
    feedback, current = slew_sweep()
    with pytest.raises(model.FitError, match="wrong sign"):
        model.slew_currents(feedback, -current)


def test_a_sweep_that_never_slews_fails():
    with pytest.raises(model.FitError, match="never slews"):
        model.slew_currents(*slew_sweep(rise=1e-3, fall=1e-3))


def test_offsets_and_half_unit_of_known_levels():
    lsb = 0.78e-3
    levels = {16: model.VCM - 0.2e-3, 0: model.VCM - 0.2e-3 + 16 * lsb, 31: model.VCM - 0.2e-3 - 15 * lsb}
    vos, found = model.offsets(levels)
    assert vos == pytest.approx(-0.2e-3, abs=1e-6)
    assert found == pytest.approx(lsb, rel=0.001)
    assert model.half_unit(levels[16], levels[16] + lsb / 2, lsb) == pytest.approx(0.5)


def test_a_swapped_code_or_half_unit_fails():
    lsb = 0.78e-3
    with pytest.raises(model.FitError, match="higher code"):
        model.offsets({16: model.VCM, 0: model.VCM - 16 * lsb, 31: model.VCM + 15 * lsb})
    with pytest.raises(model.FitError, match="half-LSB"):
        model.half_unit(model.VCM, model.VCM - lsb / 2, lsb)


def test_zero_current_level():
    feedback = np.linspace(0.31, 0.39, 801)
    assert model.zero_current(feedback, -GM * (feedback - 0.3512)) == pytest.approx(0.3512, abs=1e-6)
    with pytest.raises(model.FitError, match="sign"):
        model.zero_current(feedback, np.full_like(feedback, 1e-6))


def test_threshold_and_swing_of_known_curves():
    level = np.linspace(0.1, 1.1, 1001)
    assert model.threshold(level, 1.2 / (1 + np.exp(-(level - 0.43) / 0.005)), 1.2) == pytest.approx(0.43, abs=1e-3)
    level = np.linspace(0, 1.2, 241)
    pull_up = 80e-6 / (1 + np.exp((level - 1.1) / 0.01))
    pull_down = -80e-6 / (1 + np.exp((0.05 - level) / 0.01))
    assert model.swing(level, pull_up) == pytest.approx(1.1, abs=2e-3)
    assert model.swing(level, pull_down) == pytest.approx(0.05, abs=2e-3)


def test_settle_error_in_both_orders():
    assert model.settle_error(30e-9, 25e-9) == pytest.approx(20.0)
    assert model.settle_error(25e-9, 30e-9) == pytest.approx(100 / 6)
    worse_rise = model.worst_error({"rise": 30e-9, "fall": 26e-9}, {"rise": 25e-9, "fall": 25e-9})
    worse_fall = model.worst_error({"rise": 26e-9, "fall": 30e-9}, {"rise": 25e-9, "fall": 25e-9})
    assert worse_rise == pytest.approx(20.0) and worse_fall == pytest.approx(20.0)
    with pytest.raises(model.FitError, match="edges"):
        model.worst_error({"rise": 30e-9}, {"rise": 25e-9, "fall": 25e-9})


def test_a_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no number"):
        model.ac_table(CASES / "model_gm_garbled.txt", ["i(vout)", "v(fb)"])
    with pytest.raises(waves.WaveError, match="missing"):
        model.fit(tmp_path, 1.2, {"fast": 33e6, "slow": 10e6})


def test_a_garbled_or_incomplete_fit_file_fails(tmp_path):
    with pytest.raises(model.FitError, match="cannot read"):
        model.read_parameters(CASES / "model_fit_garbled.txt")
    with pytest.raises(model.FitError, match="has no lsb"):
        model.read_parameters(CASES / "model_fit_missing.txt")
    with pytest.raises(model.FitError, match="missing"):
        model.read_parameters(tmp_path / "model_fit.txt")


def test_a_bench_deck_gets_its_instance_and_params():
    deck = model.from_bench(model.STEP_DECK, Path("h.spice"), Path("c.spice"), {"falling": 1},
                            replace=model.MODEL_INSTANCE, osdi=Path("a.osdi"), model=Path("m.spice"))
    assert "\nNbuffer vdd 0 in out " in deck and "annbuf_fit" in deck
    assert "\nXdut " not in deck
    assert deck.index(".param speed=1 falling=0") < deck.index(".param falling=1") < deck.index("\n.end\n")
    assert "pre_osdi a.osdi" in deck
    with pytest.raises(model.FitError, match="Xnone"):
        model.from_bench(model.STEP_DECK, Path("h.spice"), Path("c.spice"), {}, replace={"Xnone": "R1 a b 1"})


MODEL_DECK = """* annbuf_va in closed and open loop
.model buffer annbuf_va vos=2m lsb=0.8m vth=0.3
.model lower annbuf_va vos=-2m lsb=0.8m vth=0.3
Vdd vdd 0 1.2
Vin in 0 0.35
Vlow low 0 0
Vhigh high 0 1.2
Vtrim trim 0 pwl(0 0 2u 0 2.001u 1.2)
Vopen open 0 pwl(0 0 3u 0 3.001u 1.2)
Vcode code 0 pwl(0 0 1u 0 1.001u 1.2 2u 1.2 2.001u 0)
N1 vdd 0 in out speed trim open high code code code code cmp buffer
N2 vdd 0 in out2 speed trim open high code code code code cmp2 lower
Vspeed speed 0 1.2
.control
pre_osdi {osdi}
tran 1n 5u
set wr_singlescale
set wr_vecnames
wrdata model.txt v(out) v(cmp) v(out2) v(cmp2)
.endc
.end
"""


def test_the_model_in_a_tiny_deck(tmp_path):
    osdi = tmp_path / "annbuf.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / "model.sp").write_text(MODEL_DECK.replace("{osdi}", str(osdi)))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = waves.read_table(tmp_path / "model.txt", ["time", "v(out)", "v(cmp)", "v(out2)", "v(cmp2)"])

    def at(name, instant):
        return float(np.interp(instant, table["time"], table[name]))

    # closed loop: code 16, then code 31, then code 16 with the half-LSB unit
    assert at("v(out)", 0.9e-6) - 0.35 == pytest.approx(2e-3, abs=20e-6)
    assert at("v(out)", 1.9e-6) - 0.35 == pytest.approx(2e-3 - 15 * 0.8e-3, abs=20e-6)
    assert at("v(out)", 2.9e-6) - 0.35 == pytest.approx(2e-3 + 0.4e-3, abs=20e-6)
    assert at("v(cmp)", 1.9e-6) < 0.05 and at("v(cmp)", 2.9e-6) > 1.15

    # open loop: out runs to the rail of the offset's sign and stays inside the supply
    assert 0.9 < at("v(out)", 4.9e-6) < 1.2 and at("v(cmp)", 4.9e-6) > 1.15
    assert 0 < at("v(out2)", 4.9e-6) < 0.2 and at("v(cmp2)", 4.9e-6) < 0.05


def test_the_sweep_table_lists_misses_and_failures():
    rows = [(0.30, 0.40, 0, 1000, 994.0, 28.2e-9), (0.25, 0.45, 1, 10000, 9940.0, 55.0e-9),
            (0.30, 0.40, 1, 300, None, "the signal never leaves the band, so nothing settled")]
    lines = model.sweep_table(rows).splitlines()
    assert lines[2] == "| 0.300 to 0.400 V | rising | 1 kOhm | 0.994 kOhm | 28.2 ns | yes |"
    assert lines[3] == "| 0.450 to 0.250 V | falling | 10 kOhm | 9.94 kOhm | 55.0 ns | no |"
    assert lines[4].startswith("| 0.400 to 0.300 V | falling | 0.3 kOhm | | failed: ") and lines[4].endswith("| no |")
