import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("check_fingers", ROOT / "layout" / "check_fingers.py")
check_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_fingers)


def run(drawn, capsys):
    status = check_fingers.main(["mirror", str(CASES / "fingers_schematic.spice"), str(CASES / drawn),
                                 "--kit-cells", str(CASES / "fingers_kit_cells.spice")])
    return status, capsys.readouterr()


def test_the_same_fingers_pass(capsys):
    status, output = run("fingers_drawn.spice", capsys)
    assert status == 0
    assert "mirror, 8 fingers in 4 kinds, 0 differences" in output.out


def test_a_finger_split_in_four_fails(capsys):
    status, output = run("fingers_drawn_split.spice", capsys)
    assert status == 1
    assert "sg13_lv_nmos l=4u: 2 fingers in the schematic, 5 drawn" in output.out


def test_a_narrower_finger_fails():
    schematic = {("sg13_lv_nmos", 4.0): [8.0, 8.0]}
    assert check_fingers.compare(schematic, {("sg13_lv_nmos", 4.0): [8.0, 7.9]}) == []
    differences = check_fingers.compare(schematic, {("sg13_lv_nmos", 4.0): [8.0, 7.5]})
    assert differences == ["sg13_lv_nmos l=4u: finger widths 1 x 8u in the schematic are drawn as 1 x 7.5u"]
    assert check_fingers.compare({("sg13_lv_nmos", 4.0): [7.5, 8.0]}, schematic) != []


@pytest.mark.parametrize("drawn", ["fingers_drawn_garbled.spice", "no_such.spice"])
def test_an_unreadable_netlist_fails(drawn, capsys):
    status, output = run(drawn, capsys)
    assert status == 2
    assert "check_fingers:" in output.err


def test_a_missing_cell_fails(capsys):
    status = check_fingers.main(["other", str(CASES / "fingers_schematic.spice"), str(CASES / "fingers_drawn.spice"),
                                 "--kit-cells", str(CASES / "fingers_kit_cells.spice")])
    assert status == 2
