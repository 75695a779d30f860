import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)


def write(path, shapes):
    """A one-cell GDS from (layer name, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("annbuf_test")
    for name, left, bottom, right, top_edge in shapes:
        index = layout.layer(*check_rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(tmp_path, shapes, capsys):
    status = check_rules.main([str(write(tmp_path / "case.gds", shapes))])
    return status, capsys.readouterr().out


def nplus_and_tie(distance):
    """A 1 um N+ square whose far edge lies distance um from a 1 um substrate tie."""
    return [("Activ", 0, 0, 1, 1), ("Activ", distance, 0, distance + 1, 1), ("pSD", distance - 0.2, -0.2, distance + 1.2, 1.2)]


def line_pair(layer, width, length, space, neighbour=0.2):
    """A wide line and a narrow neighbour beside it over the same run."""
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + neighbour, length)]


CLEAN = {
    "LU.b": nplus_and_tie(19.9),
    "M1.e": line_pair("Metal1", 0.4, 2.0, 0.23),
    "M2.e": line_pair("Metal2", 0.5, 2.0, 0.25),
    "M5.e": line_pair("Metal5", 0.5, 2.0, 0.25),
    "M3.f": line_pair("Metal3", 10.5, 11.0, 0.62),
    "TM2.bR": line_pair("TopMetal2", 6.0, 60.0, 5.1, neighbour=2.0),
}

BROKEN = {
    "LU.b": nplus_and_tie(20.1),
    "M1.e": line_pair("Metal1", 0.4, 2.0, 0.21),
    "M2.e": line_pair("Metal2", 0.5, 2.0, 0.23),
    "M5.e": line_pair("Metal5", 0.5, 2.0, 0.23),
    "M1.f": line_pair("Metal1", 10.5, 11.0, 0.58),
    "M3.f": line_pair("Metal3", 10.5, 11.0, 0.58),
    "TM2.bR": line_pair("TopMetal2", 6.0, 60.0, 4.9, neighbour=2.0),
}


def test_a_clean_layout_passes(tmp_path, capsys):
    shapes = []
    for offset, case in enumerate(CLEAN.values()):
        shapes += [(name, left, bottom + 100 * offset, right, top + 100 * offset) for name, left, bottom, right, top in case]
    status, out = run(tmp_path, shapes, capsys)
    assert status == 0, out
    assert "0 violations" in out


@pytest.mark.parametrize("rule", sorted(BROKEN))
def test_each_rule_broken_by_a_little_fails(tmp_path, capsys, rule):
    status, out = run(tmp_path, BROKEN[rule], capsys)
    assert status == 1
    flagged = [line for line in out.splitlines() if line.split()[0] in check_rules.ALL_RULES]
    assert flagged and {line.split()[0] for line in flagged} == {rule}, out
    assert " um" in flagged[0] and "box (" in flagged[0]


def test_the_violation_is_placed_and_measured(tmp_path, capsys):
    status, out = run(tmp_path, BROKEN["M1.e"], capsys)
    line = next(line for line in out.splitlines() if line.startswith("M1.e"))
    assert "Metal1 8/0" in line and "space 0.210 um" in line
    assert "(0.400, 0.000; 0.610, 2.000) um" in line


def test_the_far_part_of_an_nplus_area_is_reported(tmp_path, capsys):
    # The area reaches the tie's range, so only its far strip breaks LU.b.
    shapes = [("Activ", -0.1, 0, 1, 1), ("Activ", 20, 0, 21, 1), ("pSD", 19.8, -0.2, 21.2, 1.2)]
    status, out = run(tmp_path, shapes, capsys)
    assert status == 1
    line = next(line for line in out.splitlines() if line.startswith("LU.b"))
    assert "Activ 1/0" in line and "(-0.100, " in line and "; 0.0" in line


def test_nplus_in_a_well_and_narrow_lines_are_not_checked(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2),
              *line_pair("Metal1", 0.3, 5.0, 0.18), *((name, l, b + 10, r, t + 10) for name, l, b, r, t in line_pair("Metal2", 0.5, 1.0, 0.21))]
    status, out = run(tmp_path, shapes, capsys)
    assert status == 0, out


def test_a_missing_gds_fails(tmp_path, capsys):
    assert check_rules.main([str(tmp_path / "none.gds")]) != 0
    assert "missing" in capsys.readouterr().err


def test_an_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file " * 8)
    assert check_rules.main([str(path)]) != 0
    assert "not a readable GDS" in capsys.readouterr().err


def test_an_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert check_rules.main([str(path)]) != 0


def test_two_wide_lines_facing_each_other_are_checked(tmp_path, capsys):
    status, out = run(tmp_path, [("Metal4", 0, 0, 0.5, 2), ("Metal4", 0.73, 0, 1.23, 2)], capsys)
    assert status == 1 and "M4.e Metal4 50/0: space 0.230 um" in out
    status, out = run(tmp_path, [("Metal4", 0, 0, 0.5, 2), ("Metal4", 0.74, 0, 1.24, 2)], capsys)
    assert status == 0, out
